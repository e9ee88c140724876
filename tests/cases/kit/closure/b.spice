* leaf
.param leaf=1
