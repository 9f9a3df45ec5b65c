Larquant startup: the ramp generator from power-up, supplies ramping from 0 in 100 ns
.include "cells/bias.spice"
.include "cells/staircase_dac.spice"
.include "cells/miller_follower.spice"
.include "cells/cvf_reference.spice"
.include "cells/fine_integrator.spice"
.include "cells/ramp_generator.spice"

* supplies from 0
vdda vdda_s 0 pwl(0 0 100n {vdd})
rdda vdda_s vdda 0.1
vddr vddr_s 0 pwl(0 0 100n {vddr})
rddr vddr_s vddr 0.05
iref vdda iref 10u

* 100 MHz clock once vdda is up
vclk clk_s 0 pulse(0 {vdd} 100n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50

* auto-zero: code 31, az = 1, run = 0
vlevel level_s 0 pwl(0 0 100n {vdd})
rl0 level_s level0 50
rl1 level_s level1 50
rl2 level_s level2 50
rl3 level_s level3 50
rl4 level_s level4 50
vrange range_s 0 0
rrange range_s range 50
vaz az_s 0 pwl(0 0 100n {vdd})
raz az_s az 50
vzero zero_s 0 0
reven1 zero_s even1 200
reven2 zero_s even2 200
reven3 zero_s even3 200
reven4 zero_s even4 200
rodd1 level_s odd1 200
rodd2 level_s odd2 200
rodd3 level_s odd3 200
rodd4 level_s odd4 200

* run for 14 cycles in every 20 from 105 ns, so RAMP_F shows the C.V.f current
vrun run_s 0 pulse(0 {vdd} 105n 0.1n 0.1n 139.9n 200n)
rrun run_s run 200
* sample for 2 cycles, ending 4 cycles before each run as in the row
vsample_first sample_s sample_m pwl(0 {vdd} 65n {vdd} 65.1n 0)
vsample sample_m 0 pulse(0 {vdd} 245n 0.1n 0.1n 19.9n 200n)
rsample sample_s sample 50

xramp level0 level1 level2 level3 level4 range az sample run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda 0
+ even1 even2 even3 even4 odd1 odd2 odd3 odd4 ramp_generator

* bank loads
xsn ramp_c vdda h 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
xsp ramp_c 0 h vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=256
* hold nodes of the bank
ch_bank h 0 50p
* plates of the bank on VREF, compensating capacitors on VREFC, summing nodes on vx
cplate vref 0 28p
cq_bank vrefc 0 25p
cx_bank vx 0 64p
xvbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4864
* wire to the bank
cwire ramp_f 0 2p

.save v(vbn) v(vx) v(vref) v(vrefc) v(ramp_c) v(ramp_f)
.tran 1n 3u uic

.control
run
rusage totiter tranpoints time
* final values, then the last time each line leaves a 78 uV window around them
* The 20 ns after the run's rising edge and the time from its falling edge to 20 ns after the
* sample's end are left out: the integrator's reset and the pedestal plate kick the lines there
* in every conversion, and no column decides then.
let window = 78e-6
let phase = time - 105e-9 - 200e-9 * floor((time - 105e-9) / 200e-9)
let quiet = (phase gt 20e-9) * (phase lt 140e-9) + (phase gt 180e-9)
let settle = vector(6)
let k = 0
foreach line vbn vx vref vrefc ramp_c
  meas tran fin find v($line) at=2.99u
  let err = (abs(v($line) - fin) - window) * quiet - window * (1 - quiet)
  let last = 10
  meas tran last when err=0 cross=last
  let settle[k] = last
  let k = k + 1
end

* C.V.f current: RAMP_F's slope from count 2 to count 12 of every run, against the last run
* A run is settled once its slope is within 0.1 LSB over the 64 counts of the fine ramp.
let periods = 14
let slope = vector(periods)
let p = 0
while p < periods
  let t_a = 131e-9 + p * 200e-9
  let t_b = t_a + 100e-9
  meas tran f_a find v(ramp_f) at=$&t_a
  meas tran f_b find v(ramp_f) at=$&t_b
  let slope[p] = (f_b - f_a) / 100e-9
  let p = p + 1
end
let slope_error = abs(slope / slope[periods - 1] - 1) * 64
let cvf_settled = 0
let p = 0
while p < periods
  if slope_error[p] > 0.1
    let cvf_settled = 131e-9 + (p + 1) * 200e-9 + 100e-9
  end
  let p = p + 1
end
let settle[5] = cvf_settled
let cvf_settle_us = cvf_settled * 1e6
echo "cvf_settle_us = $&cvf_settle_us"
let cvf_slope_error_first_lsb = slope_error[0]
echo "cvf_slope_error_first_lsb = $&cvf_slope_error_first_lsb"
let vbn_settle_us = settle[0] * 1e6
let vx_settle_us = settle[1] * 1e6
let vref_settle_us = settle[2] * 1e6
let vrefc_settle_us = settle[3] * 1e6
let ramp_c_settle_us = settle[4] * 1e6
echo "vbn_settle_us = $&vbn_settle_us"
echo "vx_settle_us = $&vx_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "vrefc_settle_us = $&vrefc_settle_us"
echo "ramp_c_settle_us = $&ramp_c_settle_us"
let settle_us = vecmax(settle) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
