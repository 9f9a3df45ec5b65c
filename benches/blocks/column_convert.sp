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
vvx vx_s 0 '0.5*vdd'
rvx vx_s vx 100

* pixel, transfer at reset count 62 after the reset's trips
vgate gate 0 pwl(0 {gate_reset} 880n {gate_reset} 890n '{gate_reset} - vin/sf_gain')
xpixel gate col vpix 0 pixel

* clock, falling edges at multiples of 10 ns
vclk clk_s 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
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
.param l0 = 0.5
vramp_c ramp_c_s 0 pwl(0 {tap} 220n {tap} 220.1n {l0} 270n {l0} 270.1n 'l0+dvc'
+ 280n 'l0+dvc' 280.1n 'l0+2*dvc' 290n 'l0+2*dvc' 290.1n 'l0+3*dvc' 300n 'l0+3*dvc'
+ 300.1n 'l0+4*dvc' 310n 'l0+4*dvc' 310.1n 'l0+5*dvc' 320n 'l0+5*dvc' 320.1n 'l0+6*dvc'
+ 330n 'l0+6*dvc' 330.1n 'l0+7*dvc' 340n 'l0+7*dvc' 340.1n 'l0+8*dvc' 350n 'l0+8*dvc'
+ 350.1n 'l0+9*dvc' 360n 'l0+9*dvc' 360.1n 'l0+10*dvc' 370n 'l0+10*dvc' 370.1n 'l0+11*dvc'
+ 380n 'l0+11*dvc' 380.1n 'l0+12*dvc' 390n 'l0+12*dvc' 390.1n 'l0+13*dvc' 400n 'l0+13*dvc'
+ 400.1n 'l0+14*dvc' 410n 'l0+14*dvc' 410.1n 'l0+15*dvc' 420n 'l0+15*dvc' 420.1n 'l0+16*dvc'
+ 430n 'l0+16*dvc' 430.1n 'l0+17*dvc' 990n 'l0+17*dvc' 990.1n {l0} 1010n {l0} 1010.1n {tap}
+ 1350n {tap} 1350.1n {l0} 1390n {l0} 1390.1n 'l0+dvc' 1400n 'l0+dvc'
+ 1400.1n 'l0+2*dvc' 1410n 'l0+2*dvc' 1410.1n 'l0+3*dvc' 1420n 'l0+3*dvc' 1420.1n 'l0+4*dvc'
+ 1430n 'l0+4*dvc' 1430.1n 'l0+5*dvc' 1440n 'l0+5*dvc' 1440.1n 'l0+6*dvc' 1450n 'l0+6*dvc'
+ 1450.1n 'l0+7*dvc' 1460n 'l0+7*dvc' 1460.1n 'l0+8*dvc' 1470n 'l0+8*dvc' 1470.1n 'l0+9*dvc'
+ 1480n 'l0+9*dvc' 1480.1n 'l0+10*dvc' 1490n 'l0+10*dvc' 1490.1n 'l0+11*dvc' 1500n 'l0+11*dvc'
+ 1500.1n 'l0+12*dvc' 1510n 'l0+12*dvc' 1510.1n 'l0+13*dvc' 1520n 'l0+13*dvc' 1520.1n 'l0+14*dvc'
+ 1530n 'l0+14*dvc' 1530.1n 'l0+15*dvc' 1540n 'l0+15*dvc' 1540.1n 'l0+16*dvc' 1550n 'l0+16*dvc'
+ 1550.1n 'l0+17*dvc' 2110n 'l0+17*dvc' 2110.1n {l0})
rramp_c ramp_c_s ramp_c 10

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
.meas tran hold_delay_ns param='1e9*(t_hold - t0 - 5n - 10n*n_reset)'
.meas tran open_delay_ns param='1e9*(t_open - t0 - 5n - 10n*n_reset)'
.meas tran open_delay_signal_ns param='1e9*(t_open_signal - t1 - 5n - 10n*n_signal)'

* power over the row
.meas tran i_analog avg i(vdda) from=0 to=2130n
.meas tran i_pixel avg i(vpix) from=0 to=2130n
.meas tran column_power_uw param='-1e6*(i_analog*vdd + i_pixel*vpix)'
.meas tran vin_column param='col_reset - col_signal'
.meas tran code_ideal param='(col_reset - col_signal)/(dvc/64)'
.end
