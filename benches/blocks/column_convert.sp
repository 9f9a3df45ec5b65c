Column convert: one column, reset and signal conversions at one input

.param vin = 0.3
.param dvc = 0.05
.param k_core = 0.558
.param gate_reset = 2.66
.param sf_gain = 0.843
.param tap = '0.5 + 0.75*dvc'
.param fine_step = 'dvc/k_core/64'
.param t0 = 260n
.param t1 = 1380n

.include ../../cells/column.spice
.include ../lib/pixel.spice

* supplies and bias
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vpix vpix_s 0 {vpix}
rpix vpix_s vpix 10
vbias_supply bias_supply 0 {vdd}
ibias bias_supply vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the other columns' gates on vbn
cvbn vbn 0 60p
vvx vx_s 0 '0.5*vdd'
rvx vx_s vx 100

* pixel, transfer at reset count 62 after the reset's trips
vgate gate 0 pwl(0 {gate_reset} 880n {gate_reset} 890n '{gate_reset} - vin/sf_gain')
xpixel gate col vpix 0 pixel

* clock, falling edges at multiples of 10 ns, low for 6 ns
vclk clk_s 0 pulse({vdd} 0 0 100p 100p 5.9n 10n)
rclk clk_s clk 50

* sequencer controls, each on a falling edge
vaz az_s 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
raz az_s az 50
vsample sample_s 0 pwl(0 {vdd} 220n {vdd} 220.1n 0 1010n 0 1010.1n {vdd} 1350n {vdd} 1350.1n 0)
rsample sample_s sample 50
vcoarse coarse_s 0 pwl(0 0 260n 0 260.1n {vdd} 440n {vdd} 440.1n 0 1380n 0 1380.1n {vdd} 1560n {vdd} 1560.1n 0)
rcoarse coarse_s coarse 50
vrelease release_s 0 pwl(0 {vdd} 260n {vdd} 260.1n 0 990n 0 990.1n {vdd} 1380n {vdd} 1380.1n 0 2110n 0 2110.1n {vdd})
rrelease release_s release 50

* references
vvref vref_s 0 0.6
rvref vref_s vref 10
vvrefc vrefc_s 0 pwl(0 0.6 200n 0.6 200.1n '0.6 - dvc/2')
rvrefc vrefc_s vrefc 10

* staircase: the auto-zero tap while sampling, level 0 outside the conversions
* A level change starts 1 ns after its falling edge and settles as an RC of 1 ns into the bank.
.param l0 = 0.5
vramp_c ramp_c_s 0 pwl(0 {tap} 220n {tap} 220.1n {l0} 271n {l0} 271.1n 'l0+dvc' 281n 'l0+dvc'
+ 281.1n 'l0+2*dvc' 291n 'l0+2*dvc' 291.1n 'l0+3*dvc' 301n 'l0+3*dvc' 301.1n 'l0+4*dvc'
+ 311n 'l0+4*dvc' 311.1n 'l0+5*dvc' 321n 'l0+5*dvc' 321.1n 'l0+6*dvc' 331n 'l0+6*dvc'
+ 331.1n 'l0+7*dvc' 341n 'l0+7*dvc' 341.1n 'l0+8*dvc' 351n 'l0+8*dvc' 351.1n 'l0+9*dvc'
+ 361n 'l0+9*dvc' 361.1n 'l0+10*dvc' 371n 'l0+10*dvc' 371.1n 'l0+11*dvc' 381n 'l0+11*dvc'
+ 381.1n 'l0+12*dvc' 391n 'l0+12*dvc' 391.1n 'l0+13*dvc' 401n 'l0+13*dvc' 401.1n 'l0+14*dvc'
+ 411n 'l0+14*dvc' 411.1n 'l0+15*dvc' 421n 'l0+15*dvc' 421.1n 'l0+16*dvc' 431n 'l0+16*dvc'
+ 431.1n 'l0+17*dvc' 990n 'l0+17*dvc' 990.1n {l0} 1010n {l0} 1010.1n {tap} 1350n {tap} 1350.1n {l0}
+ 1391n {l0} 1391.1n 'l0+dvc' 1401n 'l0+dvc' 1401.1n 'l0+2*dvc' 1411n 'l0+2*dvc' 1411.1n 'l0+3*dvc'
+ 1421n 'l0+3*dvc' 1421.1n 'l0+4*dvc' 1431n 'l0+4*dvc' 1431.1n 'l0+5*dvc' 1441n 'l0+5*dvc'
+ 1441.1n 'l0+6*dvc' 1451n 'l0+6*dvc' 1451.1n 'l0+7*dvc' 1461n 'l0+7*dvc' 1461.1n 'l0+8*dvc'
+ 1471n 'l0+8*dvc' 1471.1n 'l0+9*dvc' 1481n 'l0+9*dvc' 1481.1n 'l0+10*dvc' 1491n 'l0+10*dvc'
+ 1491.1n 'l0+11*dvc' 1501n 'l0+11*dvc' 1501.1n 'l0+12*dvc' 1511n 'l0+12*dvc' 1511.1n 'l0+13*dvc'
+ 1521n 'l0+13*dvc' 1521.1n 'l0+14*dvc' 1531n 'l0+14*dvc' 1531.1n 'l0+15*dvc' 1541n 'l0+15*dvc'
+ 1541.1n 'l0+16*dvc' 1551n 'l0+16*dvc' 1551.1n 'l0+17*dvc' 2110n 'l0+17*dvc' 2110.1n {l0})
rramp_c ramp_c_s ramp_c 100
cramp_c ramp_c 0 10p

* fine ramp, dVc/k per 64 cycles from each conversion start, back to VREF after release
vramp_f ramp_f_s 0 pwl(0 0.6 260n 0.6 1000n '0.6 - 74*fine_step' 1010n 0.6
+ 1380n 0.6 2120n '0.6 - 74*fine_step' 2130n 0.6)
rramp_f ramp_f_s ramp_f 10

xcolumn col clk az sample coarse release comp_f comp_c hold ramp_c ramp_f vref vrefc vx vbn vdda 0 column

.save v(comp_f) v(comp_c) v(col) v(hold) v(xcolumn.xhold.track) i(vdda) i(vpix)
.tran 1n 2130n

* decisions: a change after the rising edge at t0 + 5 ns + m T counts as m
.meas tran t_nr when v(comp_f)='vdd/2' rise=1 td=265n
.meas tran t_fr when v(comp_f)='vdd/2' fall=1 td=270n
.meas tran t_cr when v(comp_c)='vdd/2' fall=1 td=270n
.meas tran t_ns when v(comp_f)='vdd/2' rise=1 td=1385n
.meas tran t_fs when v(comp_f)='vdd/2' fall=1 td=1390n
.meas tran t_cs when v(comp_c)='vdd/2' fall=1 td=1390n
.meas tran col_reset find v(col) at=215n
.meas tran col_signal find v(col) at=1345n
.meas tran n_reset param='floor((t_nr - t0 - 5n)/10n)'
.meas tran yf_reset param='floor((t_fr - t0 - 5n)/10n)'
.meas tran yc_reset param='floor((t_cr - t0 - 5n)/10n)'
.meas tran n_signal param='floor((t_ns - t1 - 5n)/10n)'
.meas tran yf_signal param='floor((t_fs - t1 - 5n)/10n)'
.meas tran yc_signal param='floor((t_cs - t1 - 5n)/10n)'
.meas tran f_path param='yf_signal >= n_signal + 5 ? 1 : 0'
.meas tran code param='f_path ? (64*n_signal - yf_signal) - (64*n_reset - yf_reset) : (64*n_signal - yc_signal) - (64*n_reset - yc_reset)'

* S_h opening after the deciding edge
.meas tran t_hold when v(hold)='vdd/2' rise=1 td=265n
.meas tran t_open when v(xcolumn.xhold.track)='vdd/2' fall=1 td=265n
.meas tran t_hold_signal when v(hold)='vdd/2' rise=1 td=1385n
.meas tran t_open_signal when v(xcolumn.xhold.track)='vdd/2' fall=1 td=1385n
.meas tran hold_delay_ns param='1e9*(t_hold - t0 - 6n - 10n*n_reset)'
.meas tran open_delay_ns param='1e9*(t_open - t0 - 6n - 10n*n_reset)'
.meas tran open_delay_signal_ns param='1e9*(t_open_signal - t1 - 6n - 10n*n_signal)'

* power over the row
.meas tran i_analog avg i(vdda) from=0 to=2130n
.meas tran i_pixel avg i(vpix) from=0 to=2130n
.meas tran column_power_uw param='-1e6*(i_analog*vdd + i_pixel*vpix)'
.meas tran vin_column param='col_reset - col_signal'
.meas tran code_ideal param='(col_reset - col_signal)/(dvc/64)'
.end
