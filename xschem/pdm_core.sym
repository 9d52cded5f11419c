v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -57.5 -97.5 -52.5 {name=VSS dir=inout}
L 4 -100 -55 -80 -55 {}
T {VSS} -75 -61 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN dir=inout}
L 4 -100 -30 -80 -30 {}
T {IN} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -7.5 -97.5 -2.5 {name=VB1 dir=in}
L 4 -100 -5 -80 -5 {}
T {VB1} -75 -11 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBR dir=in}
L 4 -100 20 -80 20 {}
T {VBR} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 42.5 -97.5 47.5 {name=VB3 dir=in}
L 4 -100 45 -80 45 {}
T {VB3} -75 39 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=FRST dir=in}
L 4 -100 70 -80 70 {}
T {FRST} -75 64 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SPIKE dir=out}
L 4 80 0 100 0 {}
T {SPIKE} 75 -6 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
