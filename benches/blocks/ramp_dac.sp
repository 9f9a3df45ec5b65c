* Ramp generator block bench: staircase through the RAMP_C follower into the bank, rampfix cells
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

* level code: 31 (auto-zero tap) until 105 ns, then 0 to 17, level 9 held 100 ns
vl0 l0_s 0 pwl(0 {vdd} 105.0n {vdd} 105.1n 0 115.0n 0 115.1n {vdd} 125.0n {vdd} 125.1n 0 135.0n 0 135.1n {vdd} 145.0n {vdd} 145.1n 0 155.0n 0 155.1n {vdd} 165.0n {vdd} 165.1n 0 175.0n 0 175.1n {vdd} 185.0n {vdd} 185.1n 0 195.0n 0 195.1n {vdd} 295.0n {vdd} 295.1n 0 305.0n 0 305.1n {vdd} 315.0n {vdd} 315.1n 0 325.0n 0 325.1n {vdd} 335.0n {vdd} 335.1n 0 345.0n 0 345.1n {vdd} 355.0n {vdd} 355.1n 0 365.0n 0 365.1n {vdd})
rl0 l0_s level0 50
vl1 l1_s 0 pwl(0 {vdd} 105.0n {vdd} 105.1n 0 125.0n 0 125.1n {vdd} 145.0n {vdd} 145.1n 0 165.0n 0 165.1n {vdd} 185.0n {vdd} 185.1n 0 295.0n 0 295.1n {vdd} 315.0n {vdd} 315.1n 0 335.0n 0 335.1n {vdd} 355.0n {vdd} 355.1n 0)
rl1 l1_s level1 50
vl2 l2_s 0 pwl(0 {vdd} 105.0n {vdd} 105.1n 0 145.0n 0 145.1n {vdd} 185.0n {vdd} 185.1n 0 315.0n 0 315.1n {vdd} 355.0n {vdd} 355.1n 0)
rl2 l2_s level2 50
vl3 l3_s 0 pwl(0 {vdd} 105.0n {vdd} 105.1n 0 185.0n 0 185.1n {vdd} 355.0n {vdd} 355.1n 0)
rl3 l3_s level3 50
vl4 l4_s 0 pwl(0 {vdd} 105.0n {vdd} 105.1n 0 355.0n 0 355.1n {vdd})
rl4 l4_s level4 50

vrange range_s 0 {range_b*vdd}
rrange range_s range 50
vaz az_s 0 pwl(0 {vdd} 105n {vdd} 105.1n 0)
raz az_s az 50
vrun run_s 0 0
rrun run_s run 50

xramp level0 level1 level2 level3 level4 range az run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda 0 ramp_generator

* Column bank, 256 columns tracking. Per column: S_h as a transmission gate, C_H of 195 fF
* of which Ch (110 fF) goes to the plate, and the plate switch to VREF.
xsn ramp_c vdda h 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
xsp ramp_c 0 h vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=256
* hold nodes: Cc and parasitics to the summing nodes, lumped
ch_rest h 0 22p
* conversion capacitors Ch of the bank, H to the plates
ch_plate h plate 28p
xsb vref vdda plate 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
* compensating capacitors, summing-node switches and bias gates of the bank
cq vrefc 0 25p
cx vx 0 64p
xvbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4864
* plates on RAMP_F: none while run = 0
cf ramp_f 0 1p

.save v(ramp_c) v(vref) v(vrefc) v(ramp_f) v(vddr) i(vddr)
.tran 0.1n 435n

.control
run
rusage totiter traniter tranpoints trancuriters time
meas tran c0 find v(ramp_c) at=114.8n
meas tran e0 find v(ramp_c) at=112.0n
meas tran c1 find v(ramp_c) at=124.8n
meas tran e1 find v(ramp_c) at=122.0n
meas tran c2 find v(ramp_c) at=134.8n
meas tran e2 find v(ramp_c) at=132.0n
meas tran c3 find v(ramp_c) at=144.8n
meas tran e3 find v(ramp_c) at=142.0n
meas tran c4 find v(ramp_c) at=154.8n
meas tran e4 find v(ramp_c) at=152.0n
meas tran c5 find v(ramp_c) at=164.8n
meas tran e5 find v(ramp_c) at=162.0n
meas tran c6 find v(ramp_c) at=174.8n
meas tran e6 find v(ramp_c) at=172.0n
meas tran c7 find v(ramp_c) at=184.8n
meas tran e7 find v(ramp_c) at=182.0n
meas tran c8 find v(ramp_c) at=194.8n
meas tran e8 find v(ramp_c) at=192.0n
meas tran c9 find v(ramp_c) at=294.8n
meas tran e9 find v(ramp_c) at=202.0n
meas tran c10 find v(ramp_c) at=304.8n
meas tran e10 find v(ramp_c) at=302.0n
meas tran c11 find v(ramp_c) at=314.8n
meas tran e11 find v(ramp_c) at=312.0n
meas tran c12 find v(ramp_c) at=324.8n
meas tran e12 find v(ramp_c) at=322.0n
meas tran c13 find v(ramp_c) at=334.8n
meas tran e13 find v(ramp_c) at=332.0n
meas tran c14 find v(ramp_c) at=344.8n
meas tran e14 find v(ramp_c) at=342.0n
meas tran c15 find v(ramp_c) at=354.8n
meas tran e15 find v(ramp_c) at=352.0n
meas tran c16 find v(ramp_c) at=364.8n
meas tran e16 find v(ramp_c) at=362.0n
meas tran c17 find v(ramp_c) at=374.8n
meas tran e17 find v(ramp_c) at=372.0n

meas tran vref_ref find v(vref) at=294.8n
meas tran vref_e7 find v(vref) at=202n
meas tran ramp_c_e9 find v(ramp_c) at=204.8n
meas tran iddr avg i(vddr) from=105n to=435n
meas tran vddr_v find v(vddr) at=100n
let errs = vector(18)
let errs[0] = abs(e0 - c0) * 1e6
let level0_mv = c0 * 1000
echo "level0_mv = $&level0_mv"
let errs[1] = abs(e1 - c1) * 1e6
let level1_mv = c1 * 1000
echo "level1_mv = $&level1_mv"
let step1_mv = (c1 - c0) * 1000
echo "step1_mv = $&step1_mv"
let errs[2] = abs(e2 - c2) * 1e6
let level2_mv = c2 * 1000
echo "level2_mv = $&level2_mv"
let step2_mv = (c2 - c1) * 1000
echo "step2_mv = $&step2_mv"
let errs[3] = abs(e3 - c3) * 1e6
let level3_mv = c3 * 1000
echo "level3_mv = $&level3_mv"
let step3_mv = (c3 - c2) * 1000
echo "step3_mv = $&step3_mv"
let errs[4] = abs(e4 - c4) * 1e6
let level4_mv = c4 * 1000
echo "level4_mv = $&level4_mv"
let step4_mv = (c4 - c3) * 1000
echo "step4_mv = $&step4_mv"
let errs[5] = abs(e5 - c5) * 1e6
let level5_mv = c5 * 1000
echo "level5_mv = $&level5_mv"
let step5_mv = (c5 - c4) * 1000
echo "step5_mv = $&step5_mv"
let errs[6] = abs(e6 - c6) * 1e6
let level6_mv = c6 * 1000
echo "level6_mv = $&level6_mv"
let step6_mv = (c6 - c5) * 1000
echo "step6_mv = $&step6_mv"
let errs[7] = abs(e7 - c7) * 1e6
let level7_mv = c7 * 1000
echo "level7_mv = $&level7_mv"
let step7_mv = (c7 - c6) * 1000
echo "step7_mv = $&step7_mv"
let errs[8] = abs(e8 - c8) * 1e6
let level8_mv = c8 * 1000
echo "level8_mv = $&level8_mv"
let step8_mv = (c8 - c7) * 1000
echo "step8_mv = $&step8_mv"
let errs[9] = abs(e9 - c9) * 1e6
let level9_mv = c9 * 1000
echo "level9_mv = $&level9_mv"
let step9_mv = (c9 - c8) * 1000
echo "step9_mv = $&step9_mv"
let errs[10] = abs(e10 - c10) * 1e6
let level10_mv = c10 * 1000
echo "level10_mv = $&level10_mv"
let step10_mv = (c10 - c9) * 1000
echo "step10_mv = $&step10_mv"
let errs[11] = abs(e11 - c11) * 1e6
let level11_mv = c11 * 1000
echo "level11_mv = $&level11_mv"
let step11_mv = (c11 - c10) * 1000
echo "step11_mv = $&step11_mv"
let errs[12] = abs(e12 - c12) * 1e6
let level12_mv = c12 * 1000
echo "level12_mv = $&level12_mv"
let step12_mv = (c12 - c11) * 1000
echo "step12_mv = $&step12_mv"
let errs[13] = abs(e13 - c13) * 1e6
let level13_mv = c13 * 1000
echo "level13_mv = $&level13_mv"
let step13_mv = (c13 - c12) * 1000
echo "step13_mv = $&step13_mv"
let errs[14] = abs(e14 - c14) * 1e6
let level14_mv = c14 * 1000
echo "level14_mv = $&level14_mv"
let step14_mv = (c14 - c13) * 1000
echo "step14_mv = $&step14_mv"
let errs[15] = abs(e15 - c15) * 1e6
let level15_mv = c15 * 1000
echo "level15_mv = $&level15_mv"
let step15_mv = (c15 - c14) * 1000
echo "step15_mv = $&step15_mv"
let errs[16] = abs(e16 - c16) * 1e6
let level16_mv = c16 * 1000
echo "level16_mv = $&level16_mv"
let step16_mv = (c16 - c15) * 1000
echo "step16_mv = $&step16_mv"
let errs[17] = abs(e17 - c17) * 1e6
let level17_mv = c17 * 1000
echo "level17_mv = $&level17_mv"
let step17_mv = (c17 - c16) * 1000
echo "step17_mv = $&step17_mv"
* each level 7 ns after its step, against its value 2.8 ns later
let err0_uv = (e0 - c0) * 1e6
echo "err0_uv = $&err0_uv"
let err1_uv = (e1 - c1) * 1e6
echo "err1_uv = $&err1_uv"
let err2_uv = (e2 - c2) * 1e6
echo "err2_uv = $&err2_uv"
let err3_uv = (e3 - c3) * 1e6
echo "err3_uv = $&err3_uv"
let err4_uv = (e4 - c4) * 1e6
echo "err4_uv = $&err4_uv"
let err5_uv = (e5 - c5) * 1e6
echo "err5_uv = $&err5_uv"
let err6_uv = (e6 - c6) * 1e6
echo "err6_uv = $&err6_uv"
let err7_uv = (e7 - c7) * 1e6
echo "err7_uv = $&err7_uv"
let err8_uv = (e8 - c8) * 1e6
echo "err8_uv = $&err8_uv"
let err9_uv = (e9 - c9) * 1e6
echo "err9_uv = $&err9_uv"
let err10_uv = (e10 - c10) * 1e6
echo "err10_uv = $&err10_uv"
let err11_uv = (e11 - c11) * 1e6
echo "err11_uv = $&err11_uv"
let err12_uv = (e12 - c12) * 1e6
echo "err12_uv = $&err12_uv"
let err13_uv = (e13 - c13) * 1e6
echo "err13_uv = $&err13_uv"
let err14_uv = (e14 - c14) * 1e6
echo "err14_uv = $&err14_uv"
let err15_uv = (e15 - c15) * 1e6
echo "err15_uv = $&err15_uv"
let err16_uv = (e16 - c16) * 1e6
echo "err16_uv = $&err16_uv"
let err17_uv = (e17 - c17) * 1e6
echo "err17_uv = $&err17_uv"
let steps = (c17 - c0) / 17 * 1000
echo "step_mean_mv = $&steps"
* settling 7 ns after the 8 to 9 step, against the value 100 ns later
let settle_ramp_c_uv = abs(e9 - c9) * 1e6
let settle_vref_uv = abs(vref_e7 - vref_ref) * 1e6
let err7_max_uv = vecmax(errs)
let ramp_c_tail_uv = abs(ramp_c_e9 - c9) * 1e6
let vref_mv = vref_ref * 1000
let ramp_power_mw = -iddr * vddr_v * 1000
echo "settle_ramp_c_uv = $&settle_ramp_c_uv"
echo "settle_vref_uv = $&settle_vref_uv"
echo "err7_max_uv = $&err7_max_uv"
echo "ramp_c_tail_uv = $&ramp_c_tail_uv"
echo "vref_mv = $&vref_mv"
echo "vddr_power_mw = $&ramp_power_mw"
.endc
.end
