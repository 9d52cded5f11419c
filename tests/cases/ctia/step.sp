* CTIA step response of M1

.lib $PDK_ROOT/$PDK/libs.tech/ngspice/sky130.lib.spice tt

* supply and load current
vdd vdd 0 3.3
i1 vdd out 200n

* M1 as one W = 12 device, standing for six 2/2 devices in parallel
xm1 out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2

* integrator and node loads (photodiode 97 fF and Creset 24 fF at the input)
cint out in 24f
cin in 0 121f
cout out 0 5f

* self-bias of the input
* The 1 Tohm feedback only sets the operating point. Its time constant is near 24 ms,
* so it moves the settled output by well under 0.1 % within the run.
rbias out in 1e12

* charge step of 1 fC into the input at 20 ns
iq 0 in pulse(0 1u 20n 0.1n 0.1n 0.9n 1)

.control
set num_threads=1

* print the operating point of M1
op
let gm = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let id = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let cgg = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgd = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgd]
let cdd = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cdd]
let cgso = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgso]
let cgdo = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgdo]
let capbd = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[capbd]
print gm gds id cgg cgd cdd cgso cgdo capbd

* print the drawn capacitors
let cint_f = @cint[capacitance]
let cin_f = @cin[capacitance]
let cout_f = @cout[capacitance]
print cint_f cin_f cout_f

* write the step response
tran 0.2n 600n 0 0.2n
wrdata step.txt v(out)
.endc

.end
