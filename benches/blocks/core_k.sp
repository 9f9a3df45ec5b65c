Column core: k = Ch / C_H from a plate step while H is held

.param dvc = 0.05
.param k_core = 0.558
.param span = 'dvc/k_core'

.include ../../cells/sampling_network.spice
.include ../../cells/hold_stage.spice
.include ../../cells/comparator.spice

vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
ibias vdda vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vvx vx_s 0 '0.5*vdd'
rvx vx_s vx 100
vcol col_s 0 1.5
rcol col_s col 10k

* auto-zero and sample, then hold at level 0 and move RAMP_F by one span
vclk clk_s 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
vaz az_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
raz az_s az 50
vsample sample_s 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
rsample sample_s sample 50
vhold hold_s 0 pwl(0 0 200n 0 200.1n {vdd})
rhold hold_s hold 50
vhold_n hold_n_s 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rhold_n hold_n_s hold_n 50
vramp_c ramp_c_s 0 0.5
rramp_c ramp_c_s ramp_c 10
vvref vref_s 0 0.6
rvref vref_s vref 10
vramp_f ramp_f_s 0 pwl(0 0.6 300n 0.6 310n '0.6 - span')
rramp_f ramp_f_s ramp_f 10
vvrefc vrefc 0 0.6

xsample col sample az sum vx vdda 0 sampling_network
xhold sum ramp_c ramp_f vref hold hold_n vdda 0 hold_stage
xfine sum vref clk az hold comp_f vbn vdda 0 comparator
xcomp sum vrefc clk az hold comp_c vbn vdda 0 comparator

.save v(xhold.h) v(xhold.b) v(sum)
.tran 1n 400n
.meas tran h_before find v(xhold.h) at=295n
.meas tran h_after find v(xhold.h) at=395n
.meas tran b_before find v(xhold.b) at=295n
.meas tran b_after find v(xhold.b) at=395n
.meas tran x_before find v(sum) at=295n
.meas tran x_after find v(sum) at=395n
.meas tran k param='(h_after - h_before)/(b_after - b_before)'
.meas tran fine_span_mv param='1000*k*span'
.meas tran span_error_pct param='100*(k*span - dvc)/dvc'
.meas tran x_per_h param='(x_after - x_before)/(h_after - h_before)'
.end
