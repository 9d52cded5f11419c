v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -200 80 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {ipin.sym} -200 120 0 0 {name=p4 lab=VB1 sim_pinnumber=4}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBR sim_pinnumber=5}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VB3 sim_pinnumber=6}
C {ipin.sym} -200 240 0 0 {name=p7 lab=FRST sim_pinnumber=7}
C {opin.sym} -200 280 0 0 {name=p8 lab=SPIKE sim_pinnumber=8}
T {integrator} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1A L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 0 0 0 {name=M1B L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M1C L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=M1D L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=M1E L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M1F L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MP1 L=8 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 980 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CINT model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1120 30 0 0 {name=l30 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=SF L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1260 0 0 0 {name=l32 sig_type=std_logic lab=FRST}
C {lab_pin.sym} 1300 30 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1300 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {anti-blooming clamp, off until IN falls a threshold below TH} 0 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=AB L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l36 sig_type=std_logic lab=TH}
C {lab_pin.sym} 20 230 0 0 {name=l37 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {reference} 0 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M2A L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l39 sig_type=std_logic lab=TH}
C {lab_pin.sym} -20 400 0 0 {name=l40 sig_type=std_logic lab=TH}
C {lab_pin.sym} 20 430 0 0 {name=l41 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 20 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 400 0 0 {name=M2B L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l43 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 140 400 0 0 {name=l44 sig_type=std_logic lab=TH}
C {lab_pin.sym} 180 430 0 0 {name=l45 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 180 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 400 0 0 {name=M2C L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l47 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 300 400 0 0 {name=l48 sig_type=std_logic lab=TH}
C {lab_pin.sym} 340 430 0 0 {name=l49 sig_type=std_logic lab=n2c}
C {lab_pin.sym} 340 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 400 0 0 {name=M2D L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l51 sig_type=std_logic lab=n2c}
C {lab_pin.sym} 460 400 0 0 {name=l52 sig_type=std_logic lab=TH}
C {lab_pin.sym} 500 430 0 0 {name=l53 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 500 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 400 0 0 {name=M2E L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l55 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 620 400 0 0 {name=l56 sig_type=std_logic lab=TH}
C {lab_pin.sym} 660 430 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MP2 L=8 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=TH}
C {lab_pin.sym} 780 400 0 0 {name=l60 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 820 370 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {packet} 0 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CRES model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 600 0 0 {name=SP L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 140 600 0 0 {name=l66 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 180 630 0 0 {name=l67 sig_type=std_logic lab=TH}
C {lab_pin.sym} 180 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 600 0 0 {name=SD L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l69 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 600 0 0 {name=l70 sig_type=std_logic lab=SPIKE}
C {lab_pin.sym} 340 630 0 0 {name=l71 sig_type=std_logic lab=IN}
C {lab_pin.sym} 340 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {comparator} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l73 sig_type=std_logic lab=CMP}
C {lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 830 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 800 0 0 {name=MP3 L=2 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 830 0 0 {name=l77 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 140 800 0 0 {name=l78 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 180 770 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {trip: Q rises when CMP falls below the pfet threshold; pull-down limited from vbn, QB regenerates it} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=NBS L=8 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 20 1170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1200 0 0 {name=NBD L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1170 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 140 1200 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 1230 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1200 0 0 {name=QA2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1230 0 0 {name=l93 sig_type=std_logic lab=qa}
C {lab_pin.sym} 300 1200 0 0 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 1170 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1200 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1200 0 0 {name=QA L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 1230 0 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 460 1200 0 0 {name=l98 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 500 1170 0 0 {name=l99 sig_type=std_logic lab=qa}
C {lab_pin.sym} 500 1200 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1200 0 0 {name=QH L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1230 0 0 {name=l101 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 1200 0 0 {name=l102 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 1170 0 0 {name=l103 sig_type=std_logic lab=qa}
C {lab_pin.sym} 660 1200 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=QL L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1230 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1200 0 0 {name=QR L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 1200 0 0 {name=l110 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 1230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {cycle latch: QB stays low for the dump and the precharge; starved keeper while idle} 0 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1480 0 0 {name=RS L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l113 sig_type=std_logic lab=rs1}
C {lab_pin.sym} -20 1480 0 0 {name=l114 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 20 1450 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1480 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 1480 0 0 {name=RA L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1510 0 0 {name=l117 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 140 1480 0 0 {name=l118 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 1450 0 0 {name=l119 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 180 1480 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1480 0 0 {name=RA2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1510 0 0 {name=l121 sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 1480 0 0 {name=l122 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 1450 0 0 {name=l123 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 340 1480 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1480 0 0 {name=RB L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 1510 0 0 {name=l125 sig_type=std_logic lab=QB}
C {lab_pin.sym} 460 1480 0 0 {name=l126 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 500 1450 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1480 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1480 0 0 {name=RC L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1510 0 0 {name=l129 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 1480 0 0 {name=l130 sig_type=std_logic lab=FRSTB}
C {lab_pin.sym} 660 1450 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1480 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1480 0 0 {name=RD L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1450 0 0 {name=l133 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 1480 0 0 {name=l134 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 1510 0 0 {name=l135 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 820 1480 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1480 0 0 {name=RH L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 1450 0 0 {name=l137 sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 1480 0 0 {name=l138 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 1510 0 0 {name=l139 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 980 1480 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1480 0 0 {name=RE L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1450 0 0 {name=l141 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 1100 1480 0 0 {name=l142 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 1140 1510 0 0 {name=l143 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 1140 1480 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1480 0 0 {name=RG L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1450 0 0 {name=l145 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 1260 1480 0 0 {name=l146 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1300 1510 0 0 {name=l147 sig_type=std_logic lab=rm2}
C {lab_pin.sym} 1300 1480 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1680 0 0 {name=RF L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l149 sig_type=std_logic lab=rm2}
C {lab_pin.sym} -20 1680 0 0 {name=l150 sig_type=std_logic lab=FRSTB}
C {lab_pin.sym} 20 1710 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1680 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 1680 0 0 {name=ENP L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1710 0 0 {name=l153 sig_type=std_logic lab=EN}
C {lab_pin.sym} 140 1680 0 0 {name=l154 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 1650 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1680 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1680 0 0 {name=ENN L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1650 0 0 {name=l157 sig_type=std_logic lab=EN}
C {lab_pin.sym} 300 1680 0 0 {name=l158 sig_type=std_logic lab=QB}
C {lab_pin.sym} 340 1710 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1680 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {dump timer: R1 ramps on a MIM and stops at its trip; D1B is precharged while idle} 0 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1960 0 0 {name=D1S L=2 W=1.33 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l161 sig_type=std_logic lab=d1s}
C {lab_pin.sym} -20 1960 0 0 {name=l162 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 20 1930 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1960 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 1960 0 0 {name=D1P L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1990 0 0 {name=l165 sig_type=std_logic lab=d1t}
C {lab_pin.sym} 140 1960 0 0 {name=l166 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 1930 0 0 {name=l167 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 180 1960 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1960 0 0 {name=D1T L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1990 0 0 {name=l169 sig_type=std_logic lab=R1}
C {lab_pin.sym} 300 1960 0 0 {name=l170 sig_type=std_logic lab=D1}
C {lab_pin.sym} 340 1930 0 0 {name=l171 sig_type=std_logic lab=d1t}
C {lab_pin.sym} 340 1960 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 1960 0 0 {name=D1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 1930 0 0 {name=l173 sig_type=std_logic lab=R1}
C {lab_pin.sym} 460 1960 0 0 {name=l174 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 1990 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1960 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1960 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1930 0 0 {name=l177 sig_type=std_logic lab=R1}
C {lab_pin.sym} 640 1990 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1960 0 0 {name=D1K L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1930 0 0 {name=l179 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 780 1960 0 0 {name=l180 sig_type=std_logic lab=R1}
C {lab_pin.sym} 820 1990 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1960 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1960 0 0 {name=D1R L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 1990 0 0 {name=l183 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 940 1960 0 0 {name=l184 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 1930 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1960 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1960 0 0 {name=D1F L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1930 0 0 {name=l187 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1100 1960 0 0 {name=l188 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1140 1990 0 0 {name=l189 sig_type=std_logic lab=d1g}
C {lab_pin.sym} 1140 1960 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1960 0 0 {name=D1G L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1930 0 0 {name=l191 sig_type=std_logic lab=d1g}
C {lab_pin.sym} 1260 1960 0 0 {name=l192 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1300 1990 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1960 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2160 0 0 {name=D1IP L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l195 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 2160 0 0 {name=l196 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 20 2130 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2160 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 2160 0 0 {name=D1IN L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 2130 0 0 {name=l199 sig_type=std_logic lab=D1}
C {lab_pin.sym} 140 2160 0 0 {name=l200 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 2190 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2160 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {SPIKE and the dump switch: NOR(QB, D1)} 0 2360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2440 0 0 {name=SOA L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l203 sig_type=std_logic lab=so1}
C {lab_pin.sym} -20 2440 0 0 {name=l204 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 2410 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2440 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 2440 0 0 {name=SOB L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 2470 0 0 {name=l207 sig_type=std_logic lab=SPIKE}
C {lab_pin.sym} 140 2440 0 0 {name=l208 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 2410 0 0 {name=l209 sig_type=std_logic lab=so1}
C {lab_pin.sym} 180 2440 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 2440 0 0 {name=SON1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 2410 0 0 {name=l211 sig_type=std_logic lab=SPIKE}
C {lab_pin.sym} 300 2440 0 0 {name=l212 sig_type=std_logic lab=QB}
C {lab_pin.sym} 340 2470 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2440 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 2440 0 0 {name=SON2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 2410 0 0 {name=l215 sig_type=std_logic lab=SPIKE}
C {lab_pin.sym} 460 2440 0 0 {name=l216 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 2470 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2440 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {precharge timer: R2 ramps on a MIM until its trip ends the cycle} 0 2640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2720 0 0 {name=D2S L=1 W=1.4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l219 sig_type=std_logic lab=d2s}
C {lab_pin.sym} -20 2720 0 0 {name=l220 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 20 2690 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2720 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 2720 0 0 {name=D2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 2750 0 0 {name=l223 sig_type=std_logic lab=R2}
C {lab_pin.sym} 140 2720 0 0 {name=l224 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 180 2690 0 0 {name=l225 sig_type=std_logic lab=d2s}
C {lab_pin.sym} 180 2720 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 2720 0 0 {name=D2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 2690 0 0 {name=l227 sig_type=std_logic lab=R2}
C {lab_pin.sym} 300 2720 0 0 {name=l228 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 340 2750 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2720 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2720 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 2690 0 0 {name=l231 sig_type=std_logic lab=R2}
C {lab_pin.sym} 480 2750 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 2720 0 0 {name=D2K L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2690 0 0 {name=l233 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 620 2720 0 0 {name=l234 sig_type=std_logic lab=R2}
C {lab_pin.sym} 660 2750 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2720 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2720 0 0 {name=D2R L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2750 0 0 {name=l237 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 780 2720 0 0 {name=l238 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 2690 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2720 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 2720 0 0 {name=D2F L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 2690 0 0 {name=l241 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 940 2720 0 0 {name=l242 sig_type=std_logic lab=QB}
C {lab_pin.sym} 980 2750 0 0 {name=l243 sig_type=std_logic lab=d2g}
C {lab_pin.sym} 980 2720 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 2720 0 0 {name=D2G L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 2690 0 0 {name=l245 sig_type=std_logic lab=d2g}
C {lab_pin.sym} 1100 2720 0 0 {name=l246 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1140 2750 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 2720 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {precharge: NOR(SPIKE, D1B), or FRST} 0 2920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3000 0 0 {name=PC L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l249 sig_type=std_logic lab=PRE}
C {lab_pin.sym} -20 3000 0 0 {name=l250 sig_type=std_logic lab=FRSTB}
C {lab_pin.sym} 20 2970 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3000 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 3000 0 0 {name=PB L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 3030 0 0 {name=l253 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 140 3000 0 0 {name=l254 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 180 2970 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3000 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 3000 0 0 {name=PA L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 3030 0 0 {name=l257 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 300 3000 0 0 {name=l258 sig_type=std_logic lab=SPIKE}
C {lab_pin.sym} 340 2970 0 0 {name=l259 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 340 3000 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 3000 0 0 {name=PF L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l261 sig_type=std_logic lab=pm}
C {lab_pin.sym} 460 3000 0 0 {name=l262 sig_type=std_logic lab=FRSTB}
C {lab_pin.sym} 500 3030 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 3000 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 3000 0 0 {name=PE1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2970 0 0 {name=l265 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 620 3000 0 0 {name=l266 sig_type=std_logic lab=SPIKE}
C {lab_pin.sym} 660 3030 0 0 {name=l267 sig_type=std_logic lab=pm}
C {lab_pin.sym} 660 3000 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3000 0 0 {name=PE2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l269 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 780 3000 0 0 {name=l270 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 820 3030 0 0 {name=l271 sig_type=std_logic lab=pm}
C {lab_pin.sym} 820 3000 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 3000 0 0 {name=FRP L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 3030 0 0 {name=l273 sig_type=std_logic lab=FRSTB}
C {lab_pin.sym} 940 3000 0 0 {name=l274 sig_type=std_logic lab=FRST}
C {lab_pin.sym} 980 2970 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 3000 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 3000 0 0 {name=FRN L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 2970 0 0 {name=l277 sig_type=std_logic lab=FRSTB}
C {lab_pin.sym} 1100 3000 0 0 {name=l278 sig_type=std_logic lab=FRST}
C {lab_pin.sym} 1140 3030 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 3000 0 0 {name=l280 sig_type=std_logic lab=VSS}
