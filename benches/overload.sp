* overload testbench: 1.3, 2 and 10 times full scale must count at least as many pulses as full scale

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/pdm_pixel.spice

* defaults for a run by hand; signoff sets vdd for each corner
.param vdd=3.3
.param isens=10n
.param code=32 code_nominal=32 trim_step={pow(8, 1/63)}
.param i1_nominal=160n i2_nominal=100n i3=25n
.param i1={i1_nominal*pow(trim_step, max(0, code_nominal-code))}
.param i2={i2_nominal*pow(trim_step, max(0, code-code_nominal))}
.param t_reset=1u t_frame=100u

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
vfrst frst 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+5n} 0)
isens in 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {isens})
cspike spike 0 10f

xdut vdd vss in vb1 vbr vb3 frst spike pdm_pixel

.control
set num_threads=1

* keep only what the figures read
save v(spike) v(vdd)

* full scale first, then the overload frames, keeping the smallest count
set full_scale = -1
set smallest = 1e9
foreach level 10n 13n 20n 100n
  alterparam isens=$level
  reset
  tran 2n 101.2u
  * count rising SPIKE edges inside the frame
  let t_start = 1.005u
  let t_stop = 101.005u
  let high = v(spike) gt (v(vdd) / 2)
  let points = length(high)
  let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
  let inside = (time[1,points-1] gt t_start) and (time[1,points-1] le t_stop)
  let edges = rising * inside
  let frame_count = mean(edges) * length(edges)
  echo count at $level: $&frame_count
  if $full_scale < 0
    set full_scale = $&frame_count
  else
    if frame_count < $smallest
      set smallest = $&frame_count
    end
  end
end

let overload_count_min = $smallest
let overload_margin = overload_count_min - $full_scale
print overload_count_min
print overload_margin
.endc

.end
