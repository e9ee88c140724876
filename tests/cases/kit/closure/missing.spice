* includes a file that does not exist
.include "sub/nothere.spice"
