* A and B, smaller first
.subckt small VDD VSS A B C
Cw0 A VSS 1e-15
Cw1 B VSS 3e-15
.ends small
