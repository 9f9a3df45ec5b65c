Larquant linearity16: sixteen inputs on range A at levels 1 to 17, two rows of eight columns

* Written by benches/make_decks.py; edit the generator, not this deck.

.param t_warm=100n

.include cells/column_load.spice
.include cells/sampling_network.spice
.include cells/hold_stage.spice
.include cells/comparator.spice
.include cells/hold_control.spice
.include cells/column.spice
.include cells/bias.spice
.include cells/staircase_dac.spice
.include cells/miller_follower.spice
.include cells/cvf_reference.spice
.include cells/fine_integrator.spice
.include cells/ramp_generator.spice
.include benches/lib/pixel.spice
.include benches/lib/bank.spice
.include benches/lib/channel.spice

.param range_b=0
.param lsb='range_b ? 0.4/1024 : 0.8/1024'

* boundary pairs at levels 1, 4, 9 and 16, takeover inputs at levels 10 to 16, both ends
.param in_r0_c0=3.0000*lsb in_r0_c1=207.5000*lsb in_r0_c2=527.5000*lsb in_r0_c3=576.4000*lsb in_r0_c4=800.2000*lsb in_r0_c5=960.3000*lsb in_r0_c6=975.5000*lsb in_r0_c7=1010.6000*lsb
.param in_r1_c0=15.5000*lsb in_r1_c1=16.5000*lsb in_r1_c2=208.5000*lsb in_r1_c3=528.5000*lsb in_r1_c4=585.2000*lsb in_r1_c5=700.7000*lsb in_r1_c6=900.4000*lsb in_r1_c7=976.5000*lsb

* lumped bank of the other 248 columns, switching with column 7, or with column 0
* when follow_dark is 1
.param follow_dark=0
bfollow bank_hold 0 V='follow_dark*v(hold0) + (1 - follow_dark)*v(hold7)'
xbank bank_hold az ramp_c ramp_f vref vrefc vx vdda 0 bank

* pixel gates: reset level, the signal after each transfer, reset again at the next row
vgate0 gate_src0 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c0)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c0)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c0)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c0)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate0 gate_src0 gate0 1k
vgate1 gate_src1 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c1)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c1)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c1)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c1)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate1 gate_src1 gate1 1k
vgate2 gate_src2 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c2)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c2)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c2)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c2)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate2 gate_src2 gate2 1k
vgate3 gate_src3 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c3)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c3)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c3)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c3)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate3 gate_src3 gate3 1k
vgate4 gate_src4 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c4)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c4)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c4)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c4)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate4 gate_src4 gate4 1k
vgate5 gate_src5 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c5)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c5)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c5)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c5)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate5 gate_src5 gate5 1k
vgate6 gate_src6 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c6)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c6)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c6)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c6)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate6 gate_src6 gate6 1k
vgate7 gate_src7 0 PWL(0 {vgate(col_reset)}
+ {t_transfer+0*t_row} {vgate(col_reset)} {t_transfer+0*t_row+2n} {vgate(col_reset-in_r0_c7)}
+ {t_pixel_reset+0*t_row} {vgate(col_reset-in_r0_c7)} {t_pixel_reset+0*t_row+2n} {vgate(col_reset)}
+ {t_transfer+1*t_row} {vgate(col_reset)} {t_transfer+1*t_row+2n} {vgate(col_reset-in_r1_c7)}
+ {t_pixel_reset+1*t_row} {vgate(col_reset-in_r1_c7)} {t_pixel_reset+1*t_row+2n} {vgate(col_reset)})
rgate7 gate_src7 gate7 1k

vripple vdda_ripple vdda 0

.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(sample)
* KLU for the 1,900-device circuit; the tolerances are ngspice's analog defaults, with trtol
* restored by the configuration's xtrtol. At trtol 7 a reltol of 3e-3 let the fine trips chatter.
.options klu
.tran 1n {t_run0-260n+2*t_row}

* sampled inputs: the column line when S_col opens for the reset and for the signal
.meas tran reset_r0_c0 find v(col0) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c0 find v(col0) when v(sample)={vdd/2} fall=2
.meas tran reset_r0_c1 find v(col1) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c1 find v(col1) when v(sample)={vdd/2} fall=2
.meas tran reset_r0_c2 find v(col2) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c2 find v(col2) when v(sample)={vdd/2} fall=2
.meas tran reset_r0_c3 find v(col3) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c3 find v(col3) when v(sample)={vdd/2} fall=2
.meas tran reset_r0_c4 find v(col4) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c4 find v(col4) when v(sample)={vdd/2} fall=2
.meas tran reset_r0_c5 find v(col5) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c5 find v(col5) when v(sample)={vdd/2} fall=2
.meas tran reset_r0_c6 find v(col6) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c6 find v(col6) when v(sample)={vdd/2} fall=2
.meas tran reset_r0_c7 find v(col7) when v(sample)={vdd/2} fall=1
.meas tran signal_r0_c7 find v(col7) when v(sample)={vdd/2} fall=2
.meas tran reset_r1_c0 find v(col0) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c0 find v(col0) when v(sample)={vdd/2} fall=4
.meas tran reset_r1_c1 find v(col1) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c1 find v(col1) when v(sample)={vdd/2} fall=4
.meas tran reset_r1_c2 find v(col2) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c2 find v(col2) when v(sample)={vdd/2} fall=4
.meas tran reset_r1_c3 find v(col3) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c3 find v(col3) when v(sample)={vdd/2} fall=4
.meas tran reset_r1_c4 find v(col4) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c4 find v(col4) when v(sample)={vdd/2} fall=4
.meas tran reset_r1_c5 find v(col5) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c5 find v(col5) when v(sample)={vdd/2} fall=4
.meas tran reset_r1_c6 find v(col6) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c6 find v(col6) when v(sample)={vdd/2} fall=4
.meas tran reset_r1_c7 find v(col7) when v(sample)={vdd/2} fall=3
.meas tran signal_r1_c7 find v(col7) when v(sample)={vdd/2} fall=4
.end
