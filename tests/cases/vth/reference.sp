* M1 and M2 reference pair at the nominal code

.lib $PDK_ROOT/$PDK/libs.tech/ngspice/sky130.lib.spice tt
.temp 27

* M1: six 2/2 units in parallel, diode-connected as during the frame reset
i1 0 in 160n
xm1a in in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm1b in in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm1c in in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm1d in in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm1e in in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm1f in in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* M2: five 2/2 units in series, diode-connected
i2 0 th 100n
xm2a th th n2a 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm2b n2a th n2b 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm2c n2b th n2c 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm2d n2c th n2d 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xm2e n2d th 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

.control
set num_threads=1
op
let vth_v = v(th) - v(in)
print vth_v
.endc
.end
