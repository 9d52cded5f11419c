v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {ipin.sym} -400 -10 0 0 {name=p4 lab=VB1 sim_pinnumber=4}
C {ipin.sym} -400 20 0 0 {name=p5 lab=VBR sim_pinnumber=5}
C {ipin.sym} -400 50 0 0 {name=p6 lab=VB3 sim_pinnumber=6}
C {ipin.sym} -400 80 0 0 {name=p7 lab=FRST sim_pinnumber=7}
C {opin.sym} -400 110 0 0 {name=p8 lab=SPIKE sim_pinnumber=8}
T {core} -80 -160 0 0 0.4 0.4 {}
C {pdm_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -80 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -55 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} -100 -5 0 0 {name=l4 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -100 20 0 0 {name=l5 sig_type=std_logic lab=VBR}
C {lab_pin.sym} -100 45 0 0 {name=l6 sig_type=std_logic lab=VB3}
C {lab_pin.sym} -100 70 0 0 {name=l7 sig_type=std_logic lab=FRST}
C {lab_pin.sym} 100 0 0 1 {name=l8 sig_type=std_logic lab=SPIKE}
T {photodiode stand-in, 10 um x 10 um} 200 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=100 perim=40 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=IN}
