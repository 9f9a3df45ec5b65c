Larquant step: coarse-boundary step of the column core at level 16, from analog trip times

.param mc_mm_switch=1
.param range_b=0
.param dvc='range_b ? 0.025 : 0.05'
.param lsb='dvc/64'
* fine span per count at RAMP_F: the core's k, measured by benches/blocks/core_k.sp at tt
.param k_core=0.558
.param fine_step='dvc/k_core/64'
.param tap='0.5+0.75*dvc'
.param l0=0.5
* the level-16 boundary sits at (16 - 0.75) coarse steps at H; the column's gain from the
* sampled input to X is 0.991 of that from H at tt (benches/blocks/column_convert.sp)
.param boundary='15.25*dvc/0.991'
* Six LSB either side keeps each input on its side of the boundary through the column's
* offsets, so the low one takes the C path at N = 16 and the high one the F path at N = 17.
.param vin_low='boundary-6*lsb' vin_high='boundary+6*lsb'

.include cells/column_load.spice
.include cells/sampling_network.spice
.include cells/hold_stage.spice
.include cells/comparator.spice
.include cells/hold_control.spice
.include cells/column.spice
.include benches/lib/pixel.spice

* supplies, bias and references from bench sources: the core alone is under test
vsupply_a vdda_src 0 {vdd}
rsupply_a vdda_src vdda 1
vsupply_p vpix_src 0 {vpix}
rsupply_p vpix_src vpix 10
ibias vdda vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the other columns' gates on vbn
cvbn vbn 0 60p
vvx vx_src 0 '0.5*vdd'
rvx vx_src vx 100
vvref vref_src 0 0.6
rvref vref_src vref 10
vvrefc vrefc_src 0 PWL(0 0.6 200n 0.6 200.1n '0.6-dvc/2')
rvrefc vrefc_src vrefc 10

* pixels: reset level, then the signal after the reset conversion's trips
.func vgate(c) {0.84440102 + 1.27333305*c - 0.05554751*c*c + 0.01084732*c*c*c}
vgate_low gate_low_src 0 PWL(0 {vgate(1.5)} 880n {vgate(1.5)} 882n {vgate(1.5-vin_low)})
rgate_low gate_low_src gate_low 1k
vgate_high gate_high_src 0 PWL(0 {vgate(1.5)} 880n {vgate(1.5)} 882n {vgate(1.5-vin_high)})
rgate_high gate_high_src gate_high 1k
xpix_low gate_low col_low vpix 0 pixel
xpix_high gate_high col_high vpix 0 pixel

* clock: falling edges on multiples of 10 ns, low for 6 ns
vclock clk_src 0 PULSE({vdd} 0 0 100p 100p 5.9n 10n)
rclock clk_src clk 50

* controls, as the sequencer drives them
vaz az_src 0 PWL(0 {vdd} 200n {vdd} 200.1n 0)
raz az_src az 50
vsample sample_src 0 PWL(0 {vdd} 220n {vdd} 220.1n 0 1040n 0 1040.1n {vdd} 1380n {vdd} 1380.1n 0)
rsample sample_src sample 50
vcoarse coarse_src 0 PWL(0 0 260n 0 260.1n {vdd} 440n {vdd} 440.1n 0 1410n 0 1410.1n {vdd} 1590n {vdd} 1590.1n 0)
rcoarse coarse_src coarse 50
vrelease release_src 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 1020n 0 1020.1n {vdd} 1410n {vdd} 1410.1n 0 2170n 0 2170.1n {vdd})
rrelease release_src release 50

* staircase: the tap while sampling, level 0 elsewhere, one level a cycle in the coarse phase
* A level change starts 1 ns after its falling edge and settles as an RC of 1 ns into the bank.
vramp_c ramp_c_src 0 PWL(0 {tap}
+ 220n {tap}
+ 220.1n {l0}
+ 271n 'l0+0*dvc' 271.1n 'l0+1*dvc'
+ 281n 'l0+1*dvc' 281.1n 'l0+2*dvc'
+ 291n 'l0+2*dvc' 291.1n 'l0+3*dvc'
+ 301n 'l0+3*dvc' 301.1n 'l0+4*dvc'
+ 311n 'l0+4*dvc' 311.1n 'l0+5*dvc'
+ 321n 'l0+5*dvc' 321.1n 'l0+6*dvc'
+ 331n 'l0+6*dvc' 331.1n 'l0+7*dvc'
+ 341n 'l0+7*dvc' 341.1n 'l0+8*dvc'
+ 351n 'l0+8*dvc' 351.1n 'l0+9*dvc'
+ 361n 'l0+9*dvc' 361.1n 'l0+10*dvc'
+ 371n 'l0+10*dvc' 371.1n 'l0+11*dvc'
+ 381n 'l0+11*dvc' 381.1n 'l0+12*dvc'
+ 391n 'l0+12*dvc' 391.1n 'l0+13*dvc'
+ 401n 'l0+13*dvc' 401.1n 'l0+14*dvc'
+ 411n 'l0+14*dvc' 411.1n 'l0+15*dvc'
+ 421n 'l0+15*dvc' 421.1n 'l0+16*dvc'
+ 431n 'l0+16*dvc' 431.1n 'l0+17*dvc'
+ 1020n 'l0+17*dvc' 1020.1n {l0}
+ 1040n {l0} 1040.1n {tap} 1380n {tap} 1380.1n {l0}
+ 1421n 'l0+0*dvc' 1421.1n 'l0+1*dvc'
+ 1431n 'l0+1*dvc' 1431.1n 'l0+2*dvc'
+ 1441n 'l0+2*dvc' 1441.1n 'l0+3*dvc'
+ 1451n 'l0+3*dvc' 1451.1n 'l0+4*dvc'
+ 1461n 'l0+4*dvc' 1461.1n 'l0+5*dvc'
+ 1471n 'l0+5*dvc' 1471.1n 'l0+6*dvc'
+ 1481n 'l0+6*dvc' 1481.1n 'l0+7*dvc'
+ 1491n 'l0+7*dvc' 1491.1n 'l0+8*dvc'
+ 1501n 'l0+8*dvc' 1501.1n 'l0+9*dvc'
+ 1511n 'l0+9*dvc' 1511.1n 'l0+10*dvc'
+ 1521n 'l0+10*dvc' 1521.1n 'l0+11*dvc'
+ 1531n 'l0+11*dvc' 1531.1n 'l0+12*dvc'
+ 1541n 'l0+12*dvc' 1541.1n 'l0+13*dvc'
+ 1551n 'l0+13*dvc' 1551.1n 'l0+14*dvc'
+ 1561n 'l0+14*dvc' 1561.1n 'l0+15*dvc'
+ 1571n 'l0+15*dvc' 1571.1n 'l0+16*dvc'
+ 1581n 'l0+16*dvc' 1581.1n 'l0+17*dvc'
+ 2170n 'l0+17*dvc' 2170.1n {l0})
rramp_c ramp_c_src ramp_c 100
cramp_c ramp_c 0 10p

* fine ramp: dVc/k per 64 cycles from each conversion start, back to VREF at release
vramp_f ramp_f_src 0 PWL(0 0.6 265n 0.6 1025n '0.6-76*fine_step' 1035n 0.6 1415n 0.6 2175n '0.6-76*fine_step' 2185n 0.6)
rramp_f ramp_f_src ramp_f 10

xcol_low col_low clk az sample coarse release comp_f_low comp_c_low hold_low ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xcol_high col_high clk az sample coarse release comp_f_high comp_c_high hold_high ramp_c ramp_f vref vrefc vx vbn vdda 0 column

.save v(xcol_low.sum) v(xcol_high.sum) v(hold_low) v(hold_high) v(col_low) v(col_high)
.tran 1n 2200n

* traces for measure/step.py, which finds the holds and X's trips through a level near each
* comparator's threshold (VX for F, a quarter step lower for C); the level's distance from the
* true threshold moves both conversions of a path alike, so CDS removes it
.control
run
wrdata step_traces.txt v(xcol_low.sum) v(xcol_high.sum) v(hold_low) v(hold_high) v(col_low) v(col_high)
.endc
.end
