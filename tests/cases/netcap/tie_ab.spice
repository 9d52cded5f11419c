* A and B equal, A first
.subckt small VDD VSS A B C
Cw0 A VSS 2e-15
Cw1 B VSS 2e-15
.ends small
