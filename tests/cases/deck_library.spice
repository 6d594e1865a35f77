* stand-in for a kit library
.subckt libcell y a
r1 y a 2
.ends
