Larquant ramp generator: one reset conversion into 256 columns, then each level held

* Written by benches/make_ramp_deck.py; edit the generator, not this deck.

.param range_b = 0
.include "cells/bias.spice"
.include "cells/staircase_dac.spice"
.include "cells/miller_follower.spice"
.include "cells/cvf_reference.spice"
.include "cells/fine_integrator.spice"
.include "cells/ramp_generator.spice"
.include "benches/lib/bank.spice"

* supplies
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.1
vddr vddr_s 0 {vddr}
rddr vddr_s vddr 0.05
iref vdda iref 10u

* 100 MHz clock, low 6 ns from each falling edge at 5 ns + k * 10 ns
vclk clk_s 0 pulse({vdd} 0 5n 0.1n 0.1n 5.9n 10n)
rclk clk_s clk 50

* sequencer outputs: the tap for 80 cycles, level 0 for 4, the conversion from cycle 84,
* then 17 to 0 and 0 to the tap as after a conversion, then each level held for 4 cycles
* The bus codes follow rtl/sequencer.sv: each bus moves to the next level of its parity
* once the other bus has taken over.
vlevel0 level0_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 855n 0 855.1n {vdd} 865n {vdd} 865.1n 0 875n 0 875.1n {vdd} 885n {vdd} 885.1n 0 895n 0 895.1n {vdd} 905n {vdd} 905.1n 0 915n 0 915.1n {vdd} 925n {vdd} 925.1n 0 935n 0 935.1n {vdd} 945n {vdd} 945.1n 0 955n 0 955.1n {vdd} 965n {vdd} 965.1n 0 975n 0 975.1n {vdd} 985n {vdd} 985.1n 0 995n 0 995.1n {vdd} 1005n {vdd} 1005.1n 0 1015n 0 1015.1n {vdd} 1645n {vdd} 1645.1n 0 1665n 0 1665.1n {vdd} 1705n {vdd} 1705.1n 0 1745n 0 1745.1n {vdd} 1785n {vdd} 1785.1n 0 1825n 0 1825.1n {vdd} 1865n {vdd} 1865.1n 0 1905n 0 1905.1n {vdd} 1945n {vdd} 1945.1n 0 1985n 0 1985.1n {vdd} 2025n {vdd} 2025.1n 0 2065n 0 2065.1n {vdd} 2105n {vdd} 2105.1n 0 2145n 0 2145.1n {vdd} 2185n {vdd} 2185.1n 0 2225n 0 2225.1n {vdd} 2265n {vdd} 2265.1n 0 2305n 0 2305.1n {vdd} 2345n {vdd} 2345.1n 0 2385n 0 2385.1n {vdd})
rlevel0 level0_s level0 200
vlevel1 level1_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 865n 0 865.1n {vdd} 885n {vdd} 885.1n 0 905n 0 905.1n {vdd} 925n {vdd} 925.1n 0 945n 0 945.1n {vdd} 965n {vdd} 965.1n 0 985n 0 985.1n {vdd} 1005n {vdd} 1005.1n 0 1665n 0 1665.1n {vdd} 1705n {vdd} 1705.1n 0 1785n 0 1785.1n {vdd} 1865n {vdd} 1865.1n 0 1945n 0 1945.1n {vdd} 2025n {vdd} 2025.1n 0 2105n 0 2105.1n {vdd} 2185n {vdd} 2185.1n 0 2265n 0 2265.1n {vdd} 2345n {vdd} 2345.1n 0)
rlevel1 level1_s level1 200
vlevel2 level2_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 885n 0 885.1n {vdd} 925n {vdd} 925.1n 0 965n 0 965.1n {vdd} 1005n {vdd} 1005.1n 0 1665n 0 1665.1n {vdd} 1705n {vdd} 1705.1n 0 1865n 0 1865.1n {vdd} 2025n {vdd} 2025.1n 0 2185n 0 2185.1n {vdd} 2345n {vdd} 2345.1n 0)
rlevel2 level2_s level2 200
vlevel3 level3_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 925n 0 925.1n {vdd} 1005n {vdd} 1005.1n 0 1665n 0 1665.1n {vdd} 1705n {vdd} 1705.1n 0 2025n 0 2025.1n {vdd} 2345n {vdd} 2345.1n 0)
rlevel3 level3_s level3 200
vlevel4 level4_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 1005n 0 1005.1n {vdd} 1645n {vdd} 1645.1n 0 1665n 0 1665.1n {vdd} 1705n {vdd} 1705.1n 0 2345n 0 2345.1n {vdd})
rlevel4 level4_s level4 200
veven1 even1_s 0 pwl(0 0 855n 0 855.1n {vdd} 875n {vdd} 875.1n 0 895n 0 895.1n {vdd} 915n {vdd} 915.1n 0 935n 0 935.1n {vdd} 955n {vdd} 955.1n 0 975n 0 975.1n {vdd} 995n {vdd} 995.1n 0 1745n 0 1745.1n {vdd} 1825n {vdd} 1825.1n 0 1905n 0 1905.1n {vdd} 1985n {vdd} 1985.1n 0 2065n 0 2065.1n {vdd} 2145n {vdd} 2145.1n 0 2225n 0 2225.1n {vdd} 2305n {vdd} 2305.1n 0)
reven1 even1_s even1 200
veven2 even2_s 0 pwl(0 0 875n 0 875.1n {vdd} 915n {vdd} 915.1n 0 955n 0 955.1n {vdd} 995n {vdd} 995.1n 0 1825n 0 1825.1n {vdd} 1985n {vdd} 1985.1n 0 2145n 0 2145.1n {vdd} 2305n {vdd} 2305.1n 0)
reven2 even2_s even2 200
veven3 even3_s 0 pwl(0 0 915n 0 915.1n {vdd} 995n {vdd} 995.1n 0 1985n 0 1985.1n {vdd} 2305n {vdd} 2305.1n 0)
reven3 even3_s even3 200
veven4 even4_s 0 pwl(0 0 995n 0 995.1n {vdd} 1015n {vdd} 1015.1n 0 2305n 0 2305.1n {vdd} 2385n {vdd} 2385.1n 0)
reven4 even4_s even4 200
vodd1 odd1_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 865n 0 865.1n {vdd} 885n {vdd} 885.1n 0 905n 0 905.1n {vdd} 925n {vdd} 925.1n 0 945n 0 945.1n {vdd} 965n {vdd} 965.1n 0 985n 0 985.1n {vdd} 1005n {vdd} 1005.1n 0 1645n 0 1645.1n {vdd} 1705n {vdd} 1705.1n 0 1785n 0 1785.1n {vdd} 1865n {vdd} 1865.1n 0 1945n 0 1945.1n {vdd} 2025n {vdd} 2025.1n 0 2105n 0 2105.1n {vdd} 2185n {vdd} 2185.1n 0 2265n 0 2265.1n {vdd} 2345n {vdd} 2345.1n 0)
rodd1 odd1_s odd1 200
vodd2 odd2_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 885n 0 885.1n {vdd} 925n {vdd} 925.1n 0 965n 0 965.1n {vdd} 1005n {vdd} 1005.1n 0 1645n 0 1645.1n {vdd} 1705n {vdd} 1705.1n 0 1865n 0 1865.1n {vdd} 2025n {vdd} 2025.1n 0 2185n 0 2185.1n {vdd} 2345n {vdd} 2345.1n 0)
rodd2 odd2_s odd2 200
vodd3 odd3_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 925n 0 925.1n {vdd} 1005n {vdd} 1005.1n 0 1645n 0 1645.1n {vdd} 1705n {vdd} 1705.1n 0 2025n 0 2025.1n {vdd} 2345n {vdd} 2345.1n 0)
rodd3 odd3_s odd3 200
vodd4 odd4_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 1005n 0 1005.1n {vdd} 1705n {vdd} 1705.1n 0 2345n 0 2345.1n {vdd})
rodd4 odd4_s odd4 200
vaz az_s 0 pwl(0 {vdd} 785n {vdd} 785.1n 0)
raz az_s az 50
vsample sample_s 0 pwl(0 {vdd} 805n {vdd} 805.1n 0 1665n 0 1665.1n {vdd})
rsample sample_s sample 50
vrun run_s 0 pwl(0 0 845n 0 845.1n {vdd} 1625n {vdd} 1625.1n 0)
rrun run_s run 200
vrange range_s 0 {range_b*vdd}
rrange range_s range 50

* every plate moves to RAMP_F 2.5 ns after the rising edge of count 20
* The columns are released as the staircase returns to level 0, as in the channel.
vhold hold_s 0 pwl(0 0 1053.5n 0 1053.6n {vdd} 1645n {vdd} 1645.1n 0)
rhold hold_s hold 50

xramp level0 level1 level2 level3 level4 range az sample run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda 0
+ even1 even2 even3 even4 odd1 odd2 odd3 odd4 ramp_generator

* 256 columns, tracking until the hold
xbank hold az ramp_c ramp_f vref vrefc vx vdda 0 bank columns=256
xvbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4864
* estimated wire loads of the lines along the row
cw1 ramp_c 0 2p
cw2 vref 0 2p
cw3 ramp_f 0 2p

* Integration is limited to 0.05 ns because the settling errors read are 78 uV on a 50 mV step.
.tran 0.05n 2445n
.save v(ramp_c) v(vref) v(ramp_f) v(vddr_s) i(vddr)

.control
run
rusage totiter tranpoints time

* settled levels, from the held levels at the end
meas tran c_settled0 find v(ramp_c) at=1744.9n
meas tran r_settled0 find v(vref) at=1744.9n
meas tran c_settled1 find v(ramp_c) at=1784.9n
meas tran r_settled1 find v(vref) at=1784.9n
meas tran c_settled2 find v(ramp_c) at=1824.9n
meas tran r_settled2 find v(vref) at=1824.9n
meas tran c_settled3 find v(ramp_c) at=1864.9n
meas tran r_settled3 find v(vref) at=1864.9n
meas tran c_settled4 find v(ramp_c) at=1904.9n
meas tran r_settled4 find v(vref) at=1904.9n
meas tran c_settled5 find v(ramp_c) at=1944.9n
meas tran r_settled5 find v(vref) at=1944.9n
meas tran c_settled6 find v(ramp_c) at=1984.9n
meas tran r_settled6 find v(vref) at=1984.9n
meas tran c_settled7 find v(ramp_c) at=2024.9n
meas tran r_settled7 find v(vref) at=2024.9n
meas tran c_settled8 find v(ramp_c) at=2064.9n
meas tran r_settled8 find v(vref) at=2064.9n
meas tran c_settled9 find v(ramp_c) at=2104.9n
meas tran r_settled9 find v(vref) at=2104.9n
meas tran c_settled10 find v(ramp_c) at=2144.9n
meas tran r_settled10 find v(vref) at=2144.9n
meas tran c_settled11 find v(ramp_c) at=2184.9n
meas tran r_settled11 find v(vref) at=2184.9n
meas tran c_settled12 find v(ramp_c) at=2224.9n
meas tran r_settled12 find v(vref) at=2224.9n
meas tran c_settled13 find v(ramp_c) at=2264.9n
meas tran r_settled13 find v(vref) at=2264.9n
meas tran c_settled14 find v(ramp_c) at=2304.9n
meas tran r_settled14 find v(vref) at=2304.9n
meas tran c_settled15 find v(ramp_c) at=2344.9n
meas tran r_settled15 find v(vref) at=2344.9n
meas tran c_settled16 find v(ramp_c) at=2384.9n
meas tran r_settled16 find v(vref) at=2384.9n
meas tran c_settled17 find v(ramp_c) at=2424.9n
meas tran r_settled17 find v(vref) at=2424.9n
meas tran c_settled31 find v(ramp_c) at=1704.9n
meas tran r_settled31 find v(vref) at=1704.9n

* each level change: hold error, excursion against the step, start, arrival, VREF
let hold_error = vector(20)
let dip = vector(20)
let start = vector(20)
let arrival = vector(20)
let vref_hold = vector(20)
let vref_decision = vector(20)
* level0, level 31 to 0 at 805 ns
meas tran c_before find v(ramp_c) at=805n
meas tran c_hold find v(ramp_c) at=813n
meas tran r_hold find v(vref) at=813n
meas tran r_decision find v(vref) at=811n
meas tran c_extreme max v(ramp_c) from=805n to=815n
let dip[0] = c_extreme - c_before
let hold_error[0] = c_hold - c_settled0
let vref_hold[0] = r_hold - r_settled0
let vref_decision[0] = r_decision - r_settled0
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=805n to=815n
let start[0] = t_start - 805e-9
let away = abs(v(ramp_c) - c_settled0) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=805n to=814.9n
let arrival[0] = t_arrival - 805e-9
let e_uv = hold_error[0] * 1e6
let d_uv = dip[0] * 1e6
let s_ns = start[0] * 1e9
let a_ns = arrival[0] * 1e9
let rh_uv = vref_hold[0] * 1e6
let rd_uv = vref_decision[0] * 1e6
echo "ramp_c_hold_error_level0_uv = $&e_uv"
echo "ramp_c_dip_level0_uv = $&d_uv"
echo "ramp_c_start_level0_ns = $&s_ns"
echo "ramp_c_arrival_level0_ns = $&a_ns"
echo "vref_hold_error_level0_uv = $&rh_uv"
echo "vref_decision_error_level0_uv = $&rd_uv"
* level1, level 0 to 1 at 855 ns
meas tran c_before find v(ramp_c) at=855n
meas tran c_hold find v(ramp_c) at=863n
meas tran r_hold find v(vref) at=863n
meas tran r_decision find v(vref) at=861n
meas tran c_extreme min v(ramp_c) from=855n to=865n
let dip[1] = c_before - c_extreme
let hold_error[1] = c_hold - c_settled1
let vref_hold[1] = r_hold - r_settled1
let vref_decision[1] = r_decision - r_settled1
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=855n to=865n
let start[1] = t_start - 855e-9
let away = abs(v(ramp_c) - c_settled1) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=855n to=864.9n
let arrival[1] = t_arrival - 855e-9
let e_uv = hold_error[1] * 1e6
let d_uv = dip[1] * 1e6
let s_ns = start[1] * 1e9
let a_ns = arrival[1] * 1e9
let rh_uv = vref_hold[1] * 1e6
let rd_uv = vref_decision[1] * 1e6
echo "ramp_c_hold_error_level1_uv = $&e_uv"
echo "ramp_c_dip_level1_uv = $&d_uv"
echo "ramp_c_start_level1_ns = $&s_ns"
echo "ramp_c_arrival_level1_ns = $&a_ns"
echo "vref_hold_error_level1_uv = $&rh_uv"
echo "vref_decision_error_level1_uv = $&rd_uv"
* level2, level 1 to 2 at 865 ns
meas tran c_before find v(ramp_c) at=865n
meas tran c_hold find v(ramp_c) at=873n
meas tran r_hold find v(vref) at=873n
meas tran r_decision find v(vref) at=871n
meas tran c_extreme min v(ramp_c) from=865n to=875n
let dip[2] = c_before - c_extreme
let hold_error[2] = c_hold - c_settled2
let vref_hold[2] = r_hold - r_settled2
let vref_decision[2] = r_decision - r_settled2
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=865n to=875n
let start[2] = t_start - 865e-9
let away = abs(v(ramp_c) - c_settled2) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=865n to=874.9n
let arrival[2] = t_arrival - 865e-9
let e_uv = hold_error[2] * 1e6
let d_uv = dip[2] * 1e6
let s_ns = start[2] * 1e9
let a_ns = arrival[2] * 1e9
let rh_uv = vref_hold[2] * 1e6
let rd_uv = vref_decision[2] * 1e6
echo "ramp_c_hold_error_level2_uv = $&e_uv"
echo "ramp_c_dip_level2_uv = $&d_uv"
echo "ramp_c_start_level2_ns = $&s_ns"
echo "ramp_c_arrival_level2_ns = $&a_ns"
echo "vref_hold_error_level2_uv = $&rh_uv"
echo "vref_decision_error_level2_uv = $&rd_uv"
* level3, level 2 to 3 at 875 ns
meas tran c_before find v(ramp_c) at=875n
meas tran c_hold find v(ramp_c) at=883n
meas tran r_hold find v(vref) at=883n
meas tran r_decision find v(vref) at=881n
meas tran c_extreme min v(ramp_c) from=875n to=885n
let dip[3] = c_before - c_extreme
let hold_error[3] = c_hold - c_settled3
let vref_hold[3] = r_hold - r_settled3
let vref_decision[3] = r_decision - r_settled3
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=875n to=885n
let start[3] = t_start - 875e-9
let away = abs(v(ramp_c) - c_settled3) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=875n to=884.9n
let arrival[3] = t_arrival - 875e-9
let e_uv = hold_error[3] * 1e6
let d_uv = dip[3] * 1e6
let s_ns = start[3] * 1e9
let a_ns = arrival[3] * 1e9
let rh_uv = vref_hold[3] * 1e6
let rd_uv = vref_decision[3] * 1e6
echo "ramp_c_hold_error_level3_uv = $&e_uv"
echo "ramp_c_dip_level3_uv = $&d_uv"
echo "ramp_c_start_level3_ns = $&s_ns"
echo "ramp_c_arrival_level3_ns = $&a_ns"
echo "vref_hold_error_level3_uv = $&rh_uv"
echo "vref_decision_error_level3_uv = $&rd_uv"
* level4, level 3 to 4 at 885 ns
meas tran c_before find v(ramp_c) at=885n
meas tran c_hold find v(ramp_c) at=893n
meas tran r_hold find v(vref) at=893n
meas tran r_decision find v(vref) at=891n
meas tran c_extreme min v(ramp_c) from=885n to=895n
let dip[4] = c_before - c_extreme
let hold_error[4] = c_hold - c_settled4
let vref_hold[4] = r_hold - r_settled4
let vref_decision[4] = r_decision - r_settled4
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=885n to=895n
let start[4] = t_start - 885e-9
let away = abs(v(ramp_c) - c_settled4) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=885n to=894.9n
let arrival[4] = t_arrival - 885e-9
let e_uv = hold_error[4] * 1e6
let d_uv = dip[4] * 1e6
let s_ns = start[4] * 1e9
let a_ns = arrival[4] * 1e9
let rh_uv = vref_hold[4] * 1e6
let rd_uv = vref_decision[4] * 1e6
echo "ramp_c_hold_error_level4_uv = $&e_uv"
echo "ramp_c_dip_level4_uv = $&d_uv"
echo "ramp_c_start_level4_ns = $&s_ns"
echo "ramp_c_arrival_level4_ns = $&a_ns"
echo "vref_hold_error_level4_uv = $&rh_uv"
echo "vref_decision_error_level4_uv = $&rd_uv"
* level5, level 4 to 5 at 895 ns
meas tran c_before find v(ramp_c) at=895n
meas tran c_hold find v(ramp_c) at=903n
meas tran r_hold find v(vref) at=903n
meas tran r_decision find v(vref) at=901n
meas tran c_extreme min v(ramp_c) from=895n to=905n
let dip[5] = c_before - c_extreme
let hold_error[5] = c_hold - c_settled5
let vref_hold[5] = r_hold - r_settled5
let vref_decision[5] = r_decision - r_settled5
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=895n to=905n
let start[5] = t_start - 895e-9
let away = abs(v(ramp_c) - c_settled5) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=895n to=904.9n
let arrival[5] = t_arrival - 895e-9
let e_uv = hold_error[5] * 1e6
let d_uv = dip[5] * 1e6
let s_ns = start[5] * 1e9
let a_ns = arrival[5] * 1e9
let rh_uv = vref_hold[5] * 1e6
let rd_uv = vref_decision[5] * 1e6
echo "ramp_c_hold_error_level5_uv = $&e_uv"
echo "ramp_c_dip_level5_uv = $&d_uv"
echo "ramp_c_start_level5_ns = $&s_ns"
echo "ramp_c_arrival_level5_ns = $&a_ns"
echo "vref_hold_error_level5_uv = $&rh_uv"
echo "vref_decision_error_level5_uv = $&rd_uv"
* level6, level 5 to 6 at 905 ns
meas tran c_before find v(ramp_c) at=905n
meas tran c_hold find v(ramp_c) at=913n
meas tran r_hold find v(vref) at=913n
meas tran r_decision find v(vref) at=911n
meas tran c_extreme min v(ramp_c) from=905n to=915n
let dip[6] = c_before - c_extreme
let hold_error[6] = c_hold - c_settled6
let vref_hold[6] = r_hold - r_settled6
let vref_decision[6] = r_decision - r_settled6
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=905n to=915n
let start[6] = t_start - 905e-9
let away = abs(v(ramp_c) - c_settled6) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=905n to=914.9n
let arrival[6] = t_arrival - 905e-9
let e_uv = hold_error[6] * 1e6
let d_uv = dip[6] * 1e6
let s_ns = start[6] * 1e9
let a_ns = arrival[6] * 1e9
let rh_uv = vref_hold[6] * 1e6
let rd_uv = vref_decision[6] * 1e6
echo "ramp_c_hold_error_level6_uv = $&e_uv"
echo "ramp_c_dip_level6_uv = $&d_uv"
echo "ramp_c_start_level6_ns = $&s_ns"
echo "ramp_c_arrival_level6_ns = $&a_ns"
echo "vref_hold_error_level6_uv = $&rh_uv"
echo "vref_decision_error_level6_uv = $&rd_uv"
* level7, level 6 to 7 at 915 ns
meas tran c_before find v(ramp_c) at=915n
meas tran c_hold find v(ramp_c) at=923n
meas tran r_hold find v(vref) at=923n
meas tran r_decision find v(vref) at=921n
meas tran c_extreme min v(ramp_c) from=915n to=925n
let dip[7] = c_before - c_extreme
let hold_error[7] = c_hold - c_settled7
let vref_hold[7] = r_hold - r_settled7
let vref_decision[7] = r_decision - r_settled7
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=915n to=925n
let start[7] = t_start - 915e-9
let away = abs(v(ramp_c) - c_settled7) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=915n to=924.9n
let arrival[7] = t_arrival - 915e-9
let e_uv = hold_error[7] * 1e6
let d_uv = dip[7] * 1e6
let s_ns = start[7] * 1e9
let a_ns = arrival[7] * 1e9
let rh_uv = vref_hold[7] * 1e6
let rd_uv = vref_decision[7] * 1e6
echo "ramp_c_hold_error_level7_uv = $&e_uv"
echo "ramp_c_dip_level7_uv = $&d_uv"
echo "ramp_c_start_level7_ns = $&s_ns"
echo "ramp_c_arrival_level7_ns = $&a_ns"
echo "vref_hold_error_level7_uv = $&rh_uv"
echo "vref_decision_error_level7_uv = $&rd_uv"
* level8, level 7 to 8 at 925 ns
meas tran c_before find v(ramp_c) at=925n
meas tran c_hold find v(ramp_c) at=933n
meas tran r_hold find v(vref) at=933n
meas tran r_decision find v(vref) at=931n
meas tran c_extreme min v(ramp_c) from=925n to=935n
let dip[8] = c_before - c_extreme
let hold_error[8] = c_hold - c_settled8
let vref_hold[8] = r_hold - r_settled8
let vref_decision[8] = r_decision - r_settled8
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=925n to=935n
let start[8] = t_start - 925e-9
let away = abs(v(ramp_c) - c_settled8) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=925n to=934.9n
let arrival[8] = t_arrival - 925e-9
let e_uv = hold_error[8] * 1e6
let d_uv = dip[8] * 1e6
let s_ns = start[8] * 1e9
let a_ns = arrival[8] * 1e9
let rh_uv = vref_hold[8] * 1e6
let rd_uv = vref_decision[8] * 1e6
echo "ramp_c_hold_error_level8_uv = $&e_uv"
echo "ramp_c_dip_level8_uv = $&d_uv"
echo "ramp_c_start_level8_ns = $&s_ns"
echo "ramp_c_arrival_level8_ns = $&a_ns"
echo "vref_hold_error_level8_uv = $&rh_uv"
echo "vref_decision_error_level8_uv = $&rd_uv"
* level9, level 8 to 9 at 935 ns
meas tran c_before find v(ramp_c) at=935n
meas tran c_hold find v(ramp_c) at=943n
meas tran r_hold find v(vref) at=943n
meas tran r_decision find v(vref) at=941n
meas tran c_extreme min v(ramp_c) from=935n to=945n
let dip[9] = c_before - c_extreme
let hold_error[9] = c_hold - c_settled9
let vref_hold[9] = r_hold - r_settled9
let vref_decision[9] = r_decision - r_settled9
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=935n to=945n
let start[9] = t_start - 935e-9
let away = abs(v(ramp_c) - c_settled9) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=935n to=944.9n
let arrival[9] = t_arrival - 935e-9
let e_uv = hold_error[9] * 1e6
let d_uv = dip[9] * 1e6
let s_ns = start[9] * 1e9
let a_ns = arrival[9] * 1e9
let rh_uv = vref_hold[9] * 1e6
let rd_uv = vref_decision[9] * 1e6
echo "ramp_c_hold_error_level9_uv = $&e_uv"
echo "ramp_c_dip_level9_uv = $&d_uv"
echo "ramp_c_start_level9_ns = $&s_ns"
echo "ramp_c_arrival_level9_ns = $&a_ns"
echo "vref_hold_error_level9_uv = $&rh_uv"
echo "vref_decision_error_level9_uv = $&rd_uv"
* level10, level 9 to 10 at 945 ns
meas tran c_before find v(ramp_c) at=945n
meas tran c_hold find v(ramp_c) at=953n
meas tran r_hold find v(vref) at=953n
meas tran r_decision find v(vref) at=951n
meas tran c_extreme min v(ramp_c) from=945n to=955n
let dip[10] = c_before - c_extreme
let hold_error[10] = c_hold - c_settled10
let vref_hold[10] = r_hold - r_settled10
let vref_decision[10] = r_decision - r_settled10
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=945n to=955n
let start[10] = t_start - 945e-9
let away = abs(v(ramp_c) - c_settled10) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=945n to=954.9n
let arrival[10] = t_arrival - 945e-9
let e_uv = hold_error[10] * 1e6
let d_uv = dip[10] * 1e6
let s_ns = start[10] * 1e9
let a_ns = arrival[10] * 1e9
let rh_uv = vref_hold[10] * 1e6
let rd_uv = vref_decision[10] * 1e6
echo "ramp_c_hold_error_level10_uv = $&e_uv"
echo "ramp_c_dip_level10_uv = $&d_uv"
echo "ramp_c_start_level10_ns = $&s_ns"
echo "ramp_c_arrival_level10_ns = $&a_ns"
echo "vref_hold_error_level10_uv = $&rh_uv"
echo "vref_decision_error_level10_uv = $&rd_uv"
* level11, level 10 to 11 at 955 ns
meas tran c_before find v(ramp_c) at=955n
meas tran c_hold find v(ramp_c) at=963n
meas tran r_hold find v(vref) at=963n
meas tran r_decision find v(vref) at=961n
meas tran c_extreme min v(ramp_c) from=955n to=965n
let dip[11] = c_before - c_extreme
let hold_error[11] = c_hold - c_settled11
let vref_hold[11] = r_hold - r_settled11
let vref_decision[11] = r_decision - r_settled11
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=955n to=965n
let start[11] = t_start - 955e-9
let away = abs(v(ramp_c) - c_settled11) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=955n to=964.9n
let arrival[11] = t_arrival - 955e-9
let e_uv = hold_error[11] * 1e6
let d_uv = dip[11] * 1e6
let s_ns = start[11] * 1e9
let a_ns = arrival[11] * 1e9
let rh_uv = vref_hold[11] * 1e6
let rd_uv = vref_decision[11] * 1e6
echo "ramp_c_hold_error_level11_uv = $&e_uv"
echo "ramp_c_dip_level11_uv = $&d_uv"
echo "ramp_c_start_level11_ns = $&s_ns"
echo "ramp_c_arrival_level11_ns = $&a_ns"
echo "vref_hold_error_level11_uv = $&rh_uv"
echo "vref_decision_error_level11_uv = $&rd_uv"
* level12, level 11 to 12 at 965 ns
meas tran c_before find v(ramp_c) at=965n
meas tran c_hold find v(ramp_c) at=973n
meas tran r_hold find v(vref) at=973n
meas tran r_decision find v(vref) at=971n
meas tran c_extreme min v(ramp_c) from=965n to=975n
let dip[12] = c_before - c_extreme
let hold_error[12] = c_hold - c_settled12
let vref_hold[12] = r_hold - r_settled12
let vref_decision[12] = r_decision - r_settled12
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=965n to=975n
let start[12] = t_start - 965e-9
let away = abs(v(ramp_c) - c_settled12) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=965n to=974.9n
let arrival[12] = t_arrival - 965e-9
let e_uv = hold_error[12] * 1e6
let d_uv = dip[12] * 1e6
let s_ns = start[12] * 1e9
let a_ns = arrival[12] * 1e9
let rh_uv = vref_hold[12] * 1e6
let rd_uv = vref_decision[12] * 1e6
echo "ramp_c_hold_error_level12_uv = $&e_uv"
echo "ramp_c_dip_level12_uv = $&d_uv"
echo "ramp_c_start_level12_ns = $&s_ns"
echo "ramp_c_arrival_level12_ns = $&a_ns"
echo "vref_hold_error_level12_uv = $&rh_uv"
echo "vref_decision_error_level12_uv = $&rd_uv"
* level13, level 12 to 13 at 975 ns
meas tran c_before find v(ramp_c) at=975n
meas tran c_hold find v(ramp_c) at=983n
meas tran r_hold find v(vref) at=983n
meas tran r_decision find v(vref) at=981n
meas tran c_extreme min v(ramp_c) from=975n to=985n
let dip[13] = c_before - c_extreme
let hold_error[13] = c_hold - c_settled13
let vref_hold[13] = r_hold - r_settled13
let vref_decision[13] = r_decision - r_settled13
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=975n to=985n
let start[13] = t_start - 975e-9
let away = abs(v(ramp_c) - c_settled13) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=975n to=984.9n
let arrival[13] = t_arrival - 975e-9
let e_uv = hold_error[13] * 1e6
let d_uv = dip[13] * 1e6
let s_ns = start[13] * 1e9
let a_ns = arrival[13] * 1e9
let rh_uv = vref_hold[13] * 1e6
let rd_uv = vref_decision[13] * 1e6
echo "ramp_c_hold_error_level13_uv = $&e_uv"
echo "ramp_c_dip_level13_uv = $&d_uv"
echo "ramp_c_start_level13_ns = $&s_ns"
echo "ramp_c_arrival_level13_ns = $&a_ns"
echo "vref_hold_error_level13_uv = $&rh_uv"
echo "vref_decision_error_level13_uv = $&rd_uv"
* level14, level 13 to 14 at 985 ns
meas tran c_before find v(ramp_c) at=985n
meas tran c_hold find v(ramp_c) at=993n
meas tran r_hold find v(vref) at=993n
meas tran r_decision find v(vref) at=991n
meas tran c_extreme min v(ramp_c) from=985n to=995n
let dip[14] = c_before - c_extreme
let hold_error[14] = c_hold - c_settled14
let vref_hold[14] = r_hold - r_settled14
let vref_decision[14] = r_decision - r_settled14
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=985n to=995n
let start[14] = t_start - 985e-9
let away = abs(v(ramp_c) - c_settled14) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=985n to=994.9n
let arrival[14] = t_arrival - 985e-9
let e_uv = hold_error[14] * 1e6
let d_uv = dip[14] * 1e6
let s_ns = start[14] * 1e9
let a_ns = arrival[14] * 1e9
let rh_uv = vref_hold[14] * 1e6
let rd_uv = vref_decision[14] * 1e6
echo "ramp_c_hold_error_level14_uv = $&e_uv"
echo "ramp_c_dip_level14_uv = $&d_uv"
echo "ramp_c_start_level14_ns = $&s_ns"
echo "ramp_c_arrival_level14_ns = $&a_ns"
echo "vref_hold_error_level14_uv = $&rh_uv"
echo "vref_decision_error_level14_uv = $&rd_uv"
* level15, level 14 to 15 at 995 ns
meas tran c_before find v(ramp_c) at=995n
meas tran c_hold find v(ramp_c) at=1003n
meas tran r_hold find v(vref) at=1003n
meas tran r_decision find v(vref) at=1001n
meas tran c_extreme min v(ramp_c) from=995n to=1005n
let dip[15] = c_before - c_extreme
let hold_error[15] = c_hold - c_settled15
let vref_hold[15] = r_hold - r_settled15
let vref_decision[15] = r_decision - r_settled15
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=995n to=1005n
let start[15] = t_start - 995e-9
let away = abs(v(ramp_c) - c_settled15) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=995n to=1004.9n
let arrival[15] = t_arrival - 995e-9
let e_uv = hold_error[15] * 1e6
let d_uv = dip[15] * 1e6
let s_ns = start[15] * 1e9
let a_ns = arrival[15] * 1e9
let rh_uv = vref_hold[15] * 1e6
let rd_uv = vref_decision[15] * 1e6
echo "ramp_c_hold_error_level15_uv = $&e_uv"
echo "ramp_c_dip_level15_uv = $&d_uv"
echo "ramp_c_start_level15_ns = $&s_ns"
echo "ramp_c_arrival_level15_ns = $&a_ns"
echo "vref_hold_error_level15_uv = $&rh_uv"
echo "vref_decision_error_level15_uv = $&rd_uv"
* level16, level 15 to 16 at 1005 ns
meas tran c_before find v(ramp_c) at=1005n
meas tran c_hold find v(ramp_c) at=1013n
meas tran r_hold find v(vref) at=1013n
meas tran r_decision find v(vref) at=1011n
meas tran c_extreme min v(ramp_c) from=1005n to=1015n
let dip[16] = c_before - c_extreme
let hold_error[16] = c_hold - c_settled16
let vref_hold[16] = r_hold - r_settled16
let vref_decision[16] = r_decision - r_settled16
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=1005n to=1015n
let start[16] = t_start - 1005e-9
let away = abs(v(ramp_c) - c_settled16) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=1005n to=1014.9n
let arrival[16] = t_arrival - 1005e-9
let e_uv = hold_error[16] * 1e6
let d_uv = dip[16] * 1e6
let s_ns = start[16] * 1e9
let a_ns = arrival[16] * 1e9
let rh_uv = vref_hold[16] * 1e6
let rd_uv = vref_decision[16] * 1e6
echo "ramp_c_hold_error_level16_uv = $&e_uv"
echo "ramp_c_dip_level16_uv = $&d_uv"
echo "ramp_c_start_level16_ns = $&s_ns"
echo "ramp_c_arrival_level16_ns = $&a_ns"
echo "vref_hold_error_level16_uv = $&rh_uv"
echo "vref_decision_error_level16_uv = $&rd_uv"
* level17, level 16 to 17 at 1015 ns
meas tran c_before find v(ramp_c) at=1015n
meas tran c_hold find v(ramp_c) at=1023n
meas tran r_hold find v(vref) at=1023n
meas tran r_decision find v(vref) at=1021n
meas tran c_extreme min v(ramp_c) from=1015n to=1025n
let dip[17] = c_before - c_extreme
let hold_error[17] = c_hold - c_settled17
let vref_hold[17] = r_hold - r_settled17
let vref_decision[17] = r_decision - r_settled17
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=1015n to=1025n
let start[17] = t_start - 1015e-9
let away = abs(v(ramp_c) - c_settled17) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=1015n to=1024.9n
let arrival[17] = t_arrival - 1015e-9
let e_uv = hold_error[17] * 1e6
let d_uv = dip[17] * 1e6
let s_ns = start[17] * 1e9
let a_ns = arrival[17] * 1e9
let rh_uv = vref_hold[17] * 1e6
let rd_uv = vref_decision[17] * 1e6
echo "ramp_c_hold_error_level17_uv = $&e_uv"
echo "ramp_c_dip_level17_uv = $&d_uv"
echo "ramp_c_start_level17_ns = $&s_ns"
echo "ramp_c_arrival_level17_ns = $&a_ns"
echo "vref_hold_error_level17_uv = $&rh_uv"
echo "vref_decision_error_level17_uv = $&rd_uv"
* return, level 17 to 0 at 1645 ns
meas tran c_before find v(ramp_c) at=1645n
meas tran c_hold find v(ramp_c) at=1653n
meas tran r_hold find v(vref) at=1653n
meas tran r_decision find v(vref) at=1651n
meas tran c_extreme max v(ramp_c) from=1645n to=1655n
let dip[18] = c_extreme - c_before
let hold_error[18] = c_hold - c_settled0
let vref_hold[18] = r_hold - r_settled0
let vref_decision[18] = r_decision - r_settled0
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=1645n to=1655n
let start[18] = t_start - 1645e-9
let away = abs(v(ramp_c) - c_settled0) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=1645n to=1654.9n
let arrival[18] = t_arrival - 1645e-9
let e_uv = hold_error[18] * 1e6
let d_uv = dip[18] * 1e6
let s_ns = start[18] * 1e9
let a_ns = arrival[18] * 1e9
let rh_uv = vref_hold[18] * 1e6
let rd_uv = vref_decision[18] * 1e6
echo "ramp_c_hold_error_return_uv = $&e_uv"
echo "ramp_c_dip_return_uv = $&d_uv"
echo "ramp_c_start_return_ns = $&s_ns"
echo "ramp_c_arrival_return_ns = $&a_ns"
echo "vref_hold_error_return_uv = $&rh_uv"
echo "vref_decision_error_return_uv = $&rd_uv"
* tap, level 0 to 31 at 1665 ns
meas tran c_before find v(ramp_c) at=1665n
meas tran c_hold find v(ramp_c) at=1673n
meas tran r_hold find v(vref) at=1673n
meas tran r_decision find v(vref) at=1671n
meas tran c_extreme min v(ramp_c) from=1665n to=1675n
let dip[19] = c_before - c_extreme
let hold_error[19] = c_hold - c_settled31
let vref_hold[19] = r_hold - r_settled31
let vref_decision[19] = r_decision - r_settled31
let moved = abs(v(ramp_c) - c_before) - 78e-6
let t_start = -1
meas tran t_start when moved=0 rise=1 from=1665n to=1675n
let start[19] = t_start - 1665e-9
let away = abs(v(ramp_c) - c_settled31) - 2e-3
let t_arrival = 1
meas tran t_arrival when away=0 cross=last from=1665n to=1674.9n
let arrival[19] = t_arrival - 1665e-9
let e_uv = hold_error[19] * 1e6
let d_uv = dip[19] * 1e6
let s_ns = start[19] * 1e9
let a_ns = arrival[19] * 1e9
let rh_uv = vref_hold[19] * 1e6
let rd_uv = vref_decision[19] * 1e6
echo "ramp_c_hold_error_tap_uv = $&e_uv"
echo "ramp_c_dip_tap_uv = $&d_uv"
echo "ramp_c_start_tap_ns = $&s_ns"
echo "ramp_c_arrival_tap_ns = $&a_ns"
echo "vref_hold_error_tap_uv = $&rh_uv"
echo "vref_decision_error_tap_uv = $&rd_uv"

* The return to level 0 comes with the release, which moves RAMP_C at once, and no column
* decides on it: it counts for the excursion and the arrival only. VREF counts at the levels
* that columns decide on.
let start[18] = start[0]
let hold_error[18] = 0
let vref_hold[18] = 0
let vref_decision[18] = 0
let vref_hold[19] = 0
let vref_decision[19] = 0
let ramp_c_hold_error_max_uv = vecmax(abs(hold_error)) * 1e6
let ramp_c_dip_max_uv = vecmax(dip) * 1e6
let ramp_c_start_min_ns = vecmin(start) * 1e9
let ramp_c_arrival_max_ns = vecmax(arrival) * 1e9
let vref_hold_error_max_uv = vecmax(abs(vref_hold)) * 1e6
let vref_decision_error_max_uv = vecmax(abs(vref_decision)) * 1e6
echo "ramp_c_hold_error_max_uv = $&ramp_c_hold_error_max_uv"
echo "ramp_c_dip_max_uv = $&ramp_c_dip_max_uv"
echo "ramp_c_start_min_ns = $&ramp_c_start_min_ns"
echo "ramp_c_arrival_max_ns = $&ramp_c_arrival_max_ns"
echo "vref_hold_error_max_uv = $&vref_hold_error_max_uv"
echo "vref_decision_error_max_uv = $&vref_decision_error_max_uv"

* RAMP_F at the rising edges of counts 0 to 76, against its straight line
* Counts 21 and 22 fall within 2 cycles of the plate switch and are read by the plate figure.
let fine = vector(77)
meas tran f_count find v(ramp_f) at=851n
let fine[0] = f_count
meas tran f_count find v(ramp_f) at=861n
let fine[1] = f_count
meas tran f_count find v(ramp_f) at=871n
let fine[2] = f_count
meas tran f_count find v(ramp_f) at=881n
let fine[3] = f_count
meas tran f_count find v(ramp_f) at=891n
let fine[4] = f_count
meas tran f_count find v(ramp_f) at=901n
let fine[5] = f_count
meas tran f_count find v(ramp_f) at=911n
let fine[6] = f_count
meas tran f_count find v(ramp_f) at=921n
let fine[7] = f_count
meas tran f_count find v(ramp_f) at=931n
let fine[8] = f_count
meas tran f_count find v(ramp_f) at=941n
let fine[9] = f_count
meas tran f_count find v(ramp_f) at=951n
let fine[10] = f_count
meas tran f_count find v(ramp_f) at=961n
let fine[11] = f_count
meas tran f_count find v(ramp_f) at=971n
let fine[12] = f_count
meas tran f_count find v(ramp_f) at=981n
let fine[13] = f_count
meas tran f_count find v(ramp_f) at=991n
let fine[14] = f_count
meas tran f_count find v(ramp_f) at=1001n
let fine[15] = f_count
meas tran f_count find v(ramp_f) at=1011n
let fine[16] = f_count
meas tran f_count find v(ramp_f) at=1021n
let fine[17] = f_count
meas tran f_count find v(ramp_f) at=1031n
let fine[18] = f_count
meas tran f_count find v(ramp_f) at=1041n
let fine[19] = f_count
meas tran f_count find v(ramp_f) at=1051n
let fine[20] = f_count
meas tran f_count find v(ramp_f) at=1061n
let fine[21] = f_count
meas tran f_count find v(ramp_f) at=1071n
let fine[22] = f_count
meas tran f_count find v(ramp_f) at=1081n
let fine[23] = f_count
meas tran f_count find v(ramp_f) at=1091n
let fine[24] = f_count
meas tran f_count find v(ramp_f) at=1101n
let fine[25] = f_count
meas tran f_count find v(ramp_f) at=1111n
let fine[26] = f_count
meas tran f_count find v(ramp_f) at=1121n
let fine[27] = f_count
meas tran f_count find v(ramp_f) at=1131n
let fine[28] = f_count
meas tran f_count find v(ramp_f) at=1141n
let fine[29] = f_count
meas tran f_count find v(ramp_f) at=1151n
let fine[30] = f_count
meas tran f_count find v(ramp_f) at=1161n
let fine[31] = f_count
meas tran f_count find v(ramp_f) at=1171n
let fine[32] = f_count
meas tran f_count find v(ramp_f) at=1181n
let fine[33] = f_count
meas tran f_count find v(ramp_f) at=1191n
let fine[34] = f_count
meas tran f_count find v(ramp_f) at=1201n
let fine[35] = f_count
meas tran f_count find v(ramp_f) at=1211n
let fine[36] = f_count
meas tran f_count find v(ramp_f) at=1221n
let fine[37] = f_count
meas tran f_count find v(ramp_f) at=1231n
let fine[38] = f_count
meas tran f_count find v(ramp_f) at=1241n
let fine[39] = f_count
meas tran f_count find v(ramp_f) at=1251n
let fine[40] = f_count
meas tran f_count find v(ramp_f) at=1261n
let fine[41] = f_count
meas tran f_count find v(ramp_f) at=1271n
let fine[42] = f_count
meas tran f_count find v(ramp_f) at=1281n
let fine[43] = f_count
meas tran f_count find v(ramp_f) at=1291n
let fine[44] = f_count
meas tran f_count find v(ramp_f) at=1301n
let fine[45] = f_count
meas tran f_count find v(ramp_f) at=1311n
let fine[46] = f_count
meas tran f_count find v(ramp_f) at=1321n
let fine[47] = f_count
meas tran f_count find v(ramp_f) at=1331n
let fine[48] = f_count
meas tran f_count find v(ramp_f) at=1341n
let fine[49] = f_count
meas tran f_count find v(ramp_f) at=1351n
let fine[50] = f_count
meas tran f_count find v(ramp_f) at=1361n
let fine[51] = f_count
meas tran f_count find v(ramp_f) at=1371n
let fine[52] = f_count
meas tran f_count find v(ramp_f) at=1381n
let fine[53] = f_count
meas tran f_count find v(ramp_f) at=1391n
let fine[54] = f_count
meas tran f_count find v(ramp_f) at=1401n
let fine[55] = f_count
meas tran f_count find v(ramp_f) at=1411n
let fine[56] = f_count
meas tran f_count find v(ramp_f) at=1421n
let fine[57] = f_count
meas tran f_count find v(ramp_f) at=1431n
let fine[58] = f_count
meas tran f_count find v(ramp_f) at=1441n
let fine[59] = f_count
meas tran f_count find v(ramp_f) at=1451n
let fine[60] = f_count
meas tran f_count find v(ramp_f) at=1461n
let fine[61] = f_count
meas tran f_count find v(ramp_f) at=1471n
let fine[62] = f_count
meas tran f_count find v(ramp_f) at=1481n
let fine[63] = f_count
meas tran f_count find v(ramp_f) at=1491n
let fine[64] = f_count
meas tran f_count find v(ramp_f) at=1501n
let fine[65] = f_count
meas tran f_count find v(ramp_f) at=1511n
let fine[66] = f_count
meas tran f_count find v(ramp_f) at=1521n
let fine[67] = f_count
meas tran f_count find v(ramp_f) at=1531n
let fine[68] = f_count
meas tran f_count find v(ramp_f) at=1541n
let fine[69] = f_count
meas tran f_count find v(ramp_f) at=1551n
let fine[70] = f_count
meas tran f_count find v(ramp_f) at=1561n
let fine[71] = f_count
meas tran f_count find v(ramp_f) at=1571n
let fine[72] = f_count
meas tran f_count find v(ramp_f) at=1581n
let fine[73] = f_count
meas tran f_count find v(ramp_f) at=1591n
let fine[74] = f_count
meas tran f_count find v(ramp_f) at=1601n
let fine[75] = f_count
meas tran f_count find v(ramp_f) at=1611n
let fine[76] = f_count
let used = vector(77) * 0 + 1
let used[21] = 0
let used[22] = 0
let count = vector(77)
let points = mean(used)
let sx = mean(used * count)
let sy = mean(used * fine)
let sxx = mean(used * count * count)
let sxy = mean(used * count * fine)
let slope = (points * sxy - sx * sy) / (points * sxx - sx * sx)
let offset = (sy - slope * sx) / points
let lsb = abs(slope)
let residual = used * (fine - offset - slope * count) / lsb
let ramp_f_linearity_max_lsb = vecmax(abs(residual))
meas tran f_plate find v(ramp_f) at=1073.5n
let plate_count = (1073.5e-9 - 851e-9) / 10e-9
let ramp_f_plate_error_lsb = abs(f_plate - offset - slope * plate_count) / lsb
let ramp_f_lsb_uv = lsb * 1e6
let ramp_f_span_mv = -slope * 64 * 1000
meas tran r_start find v(vref) at=851n
let ramp_f_start_error_mv = (offset - r_start) * 1000
echo "ramp_f_lsb_uv = $&ramp_f_lsb_uv"
echo "ramp_f_span_mv = $&ramp_f_span_mv"
echo "ramp_f_start_error_mv = $&ramp_f_start_error_mv"
echo "ramp_f_linearity_max_lsb = $&ramp_f_linearity_max_lsb"
echo "ramp_f_plate_error_lsb = $&ramp_f_plate_error_lsb"

* VDDR power over the conversion
meas tran iddr avg i(vddr) from=845n to=1625n
meas tran vddr_value find v(vddr_s) at=845n
let ramp_power_mw = -iddr * vddr_value * 1000
echo "ramp_power_mw = $&ramp_power_mw"
.endc
.end
