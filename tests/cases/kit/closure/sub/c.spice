* leaf of the .lib section
.param c=1
