* stand-in for the sign-off netlist
.subckt leaf a b
r1 a b 10
.ends
