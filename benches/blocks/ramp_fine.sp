* Ramp generator block bench: fine ramp span, start and plate-load recovery
.param range_b = 0
.include "cells/bias.spice"
.include "cells/staircase_dac.spice"
.include "cells/miller_follower.spice"
.include "cells/cvf_reference.spice"
.include "cells/fine_integrator.spice"
.include "build/rampfix/cells/ramp_generator.spice"

* supplies
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.1
vddr vddr_s 0 {vddr}
rddr vddr_s vddr 0.05
iref vdda iref 10u

* 100 MHz clock, falling edges at 5 ns + k * 10 ns
vclk clk_s 0 pulse(0 {vdd} 0 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50

* staircase at level 0, auto-zero off
vlevel level_s 0 0
rl0 level_s level0 50
rl1 level_s level1 50
rl2 level_s level2 50
rl3 level_s level3 50
rl4 level_s level4 50
vrange range_s 0 {range_b*vdd}
rrange range_s range 50
vaz az_s 0 0
raz az_s az 50

* run rises at 1505 ns (cycle 0) for 72 cycles
vrun run_s 0 pwl(0 0 1505n 0 1505.1n {vdd} 2225n {vdd} 2225.1n 0)
rrun run_s run 50

xramp level0 level1 level2 level3 level4 range az run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda 0 ramp_generator

* bank loads
cc_bank ramp_c 0 50p
cq_bank vrefc 0 25p
cx_bank vx 0 64p
xvbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4864

* 256 plates (28 pF) move from VREF to RAMP_F at cycle 10, break before make
vsr sr_s 0 pwl(0 {vdd} 1605n {vdd} 1605.1n 0)
rsr sr_s sr 50
vsf sf_s 0 pwl(0 0 1605.5n 0 1605.6n {vdd})
rsf sf_s sf 50
xsr vref sr plate 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
xsf ramp_f sf plate 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
* plates of the bank, taken to ground as the worst case
cplate plate 0 28p
* wire to the bank
cwire ramp_f 0 2p

.save v(ramp_f) v(vref)
.tran 0.1n 2240n

.control
run
rusage totiter tranpoints time
meas tran f_start find v(ramp_f) at=1504n
meas tran r_start find v(vref) at=1504n
meas tran f_a find v(ramp_f) at=1645n
meas tran f_b find v(ramp_f) at=2205n
meas tran f_rec find v(ramp_f) at=1625.5n
meas tran f_min min v(ramp_f) from=1605n to=1625n
let slope = (f_b - f_a) / 560e-9
let span_mv = -slope * 640e-9 * 1000
let start_error_mv = (f_start - r_start) * 1000
let line_rec = f_a + slope * (1625.5e-9 - 1645e-9)
let recover_error_uv = (f_rec - line_rec) * 1e6
let line_kick = f_a + slope * (1606e-9 - 1645e-9)
let kick_mv = (f_min - line_kick) * 1000
echo "span_mv = $&span_mv"
echo "start_error_mv = $&start_error_mv"
echo "recover_error_uv = $&recover_error_uv"
echo "kick_mv = $&kick_mv"
.endc
.end
