* a Cw line with three fields
.subckt small VDD VSS A B C
Cw0 A VSS 1e-15
Cw1 B 3e-15
.ends small
