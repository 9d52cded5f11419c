* timing testbench: dump, precharge and comparator timing, and clean cycles from dark to 10 times full scale

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/pdm_pixel.spice

* defaults for a run by hand; signoff sets vdd for each corner
.param vdd=3.3
.param isens=10n
.param code=32 code_nominal=32 trim_step={pow(8, 1/63)}
.param i1_nominal=160n i2_nominal=100n i3=25n
.param i1={i1_nominal*pow(trim_step, max(0, code_nominal-code))}
.param i2={i2_nominal*pow(trim_step, max(0, code-code_nominal))}
.param t_reset=1u

* solver: gear with a tight reltol, so that halving the 2 ns step moves no figure
.option klu method=gear reltol=1e-4

* supplies: the periphery has its own, so that vdd carries the pixel only
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

* periphery bias branches, one diode-connected pfet each
xb1 vb1 vb1 vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
ib1 vb1 0 {i1}
xb2 vbr vbr vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
ib2 vbr 0 {i2}
xb3 vb3 vb3 vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
ib3 vb3 0 {i3}

* column bias lines, shared by the pixels of a column
cb1 vb1 vddp 1p
cb2 vbr vddp 1p
cb3 vb3 vddp 1p

* frame reset, light and column load
* itrip lifts IN, and with it OUT, in the DC sweep only; FRST holds the pixel idle there
vfrst frst 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+5n} 0)
isens in 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {isens})
itrip 0 in dc 0
cspike spike 0 10f

xdut vdd vss in vb1 vbr vb3 frst spike pdm_pixel

.control
set num_threads=1

save v(spike) v(xdut.x1.pre) v(xdut.x1.out) v(xdut.x1.cmp) v(vdd)

* find the OUT level where the comparator output falls through mid-rail
dc itrip 0 8u 10n
let half = v(vdd)[0] / 2
meas dc vtrip_v find v(xdut.x1.out) when v(xdut.x1.cmp)=$&half fall=1

* record full scale, ten times full scale and dark for the post script
tran 2n 15u
wrdata timing_fs.txt v(spike) v(xdut.x1.pre) v(xdut.x1.out)
alterparam isens=100n
reset
tran 2n 8u
wrdata timing_over.txt v(spike) v(xdut.x1.pre) v(xdut.x1.out)
alterparam isens=0
reset
tran 2n 6u
wrdata timing_dark.txt v(spike) v(xdut.x1.pre) v(xdut.x1.out)
.endc

.end
