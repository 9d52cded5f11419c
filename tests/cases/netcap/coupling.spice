* A couples to B, and the extraction has a net E that the schematic lacks
.subckt small VDD VSS A B
Cw0 A B 1.5e-15
Cw1 A VSS 0.5e-15
Cw2 e VDD 0.25e-15
.ends small
