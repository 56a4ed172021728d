* output_mirror
.subckt output_mirror a b
R1 a b 1k
.ends
