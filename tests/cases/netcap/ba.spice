* A and B, larger first
.subckt small VDD VSS A B C
Cw0 B VSS 3e-15
Cw1 A VSS 1e-15
.ends small
