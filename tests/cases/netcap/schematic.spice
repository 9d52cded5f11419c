** small core for the net table tests
.subckt small VDD VSS A B C
XN1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XC1 C VSS sky130_fd_pr__cap_mim_m3_1 W=3.65 L=3.65 MF=1 m=1
.ends
