* extracted without capacitance
.subckt small VDD VSS A B C
X0 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 C VSS sky130_fd_pr__cap_mim_m3_1 l=3.65 w=3.65
.ends small
