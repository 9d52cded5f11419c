* a Cw line whose value is no number
.subckt small VDD VSS A B C
Cw0 A VSS 1e-15
Cw1 B VSS 3x-15
.ends small
