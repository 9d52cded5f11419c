* A and B equal, B first
.subckt small VDD VSS A B C
Cw0 B VSS 2e-15
Cw1 A VSS 2e-15
.ends small
