* level above the leaf cells
.subckt top a b
xleaf a b leaf
.ends

* a copy of the leaf that the sign-off netlist supplies
.subckt leaf a b
r1 a b 1
.ends
