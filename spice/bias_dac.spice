* bias_dac
.subckt bias_dac a b
R1 a b 1k
.ends
