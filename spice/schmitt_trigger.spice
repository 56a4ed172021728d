* schmitt_trigger
.subckt schmitt_trigger a b
R1 a b 1k
.ends
