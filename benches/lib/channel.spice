* Larquant channel: logic, ramp generator and eight columns (the deck adds the lumped bank)

* logic in the loop
abridge_in [clk rst_a comp_f0 comp_c0 hold0 comp_f1 comp_c1 hold1 comp_f2 comp_c2 hold2 comp_f3 comp_c3 hold3
+ comp_f4 comp_c4 hold4 comp_f5 comp_c5 hold5 comp_f6 comp_c6 hold6 comp_f7 comp_c7 hold7]
+ [d_clk d_rst_n d_f0 d_c0 d_h0 d_f1 d_c1 d_h1 d_f2 d_c2 d_h2 d_f3 d_c3 d_h3 d_f4 d_c4 d_h4 d_f5 d_c5 d_h5
+ d_f6 d_c6 d_h6 d_f7 d_c7 d_h7] to_digital
alogic [d_clk d_rst_n d_f0 d_c0 d_h0 d_f1 d_c1 d_h1 d_f2 d_c2 d_h2 d_f3 d_c3 d_h3 d_f4 d_c4 d_h4 d_f5 d_c5 d_h5
+ d_f6 d_c6 d_h6 d_f7 d_c7 d_h7]
+ [d_level4 d_level3 d_level2 d_level1 d_level0 d_az d_sample d_coarse d_release d_run
+ d_even4 d_even3 d_even2 d_even1 d_odd4 d_odd3 d_odd2 d_odd1] larquant
* Before the logic's first event its outputs are unknown; each bridge then drives the reset state
* (the auto-zero tap on the odd bus with level 0 on the even bus, az, sample and release high), so
* the operating point is the auto-zero state.
abridge_high [d_level4 d_level3 d_level2 d_level1 d_level0 d_az d_sample d_release
+ d_odd4 d_odd3 d_odd2 d_odd1]
+ [level4_o level3_o level2_o level1_o level0_o az_o sample_o release_o
+ odd4_o odd3_o odd2_o odd1_o] to_analog_high
abridge_low [d_coarse d_run d_even4 d_even3 d_even2 d_even1]
+ [coarse_o run_o even4_o even3_o even2_o even1_o] to_analog_low
.model larquant d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/larquant_cosim.vvp"] delay=100p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p
.model to_analog_low dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* logic output drivers and the control lines across the row
rl4 level4_o level4 200
rl3 level3_o level3 200
rl2 level2_o level2 200
rl1 level1_o level1 200
rl0 level0_o level0 200
re4 even4_o even4 200
re3 even3_o even3 200
re2 even2_o even2 200
re1 even1_o even1 200
ro4 odd4_o odd4 200
ro3 odd3_o odd3 200
ro2 odd2_o odd2 200
ro1 odd1_o odd1 200
raz az_o az 50
rsample sample_o sample 50
rcoarse coarse_o coarse 50
rrelease release_o release 50
rrun run_o run 200
* estimated wire loads of the lines that run along 256 columns
caz az 0 400f
csample sample 0 400f
ccoarse coarse 0 400f
crelease release 0 400f

* shared ramps; each deck places the lumped bank on the hold of the column it follows
xramp level0 level1 level2 level3 level4 range az sample run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda 0
+ even1 even2 even3 even4 odd1 odd2 odd3 odd4 ramp_generator

* columns with their pixels; column 0 has its own supply feeds for its power
xcol0 col0 clk az sample coarse release comp_f0 comp_c0 hold0 ramp_c ramp_f vref vrefc vx vbn vdda0 0 column
xcol1 col1 clk az sample coarse release comp_f1 comp_c1 hold1 ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xcol2 col2 clk az sample coarse release comp_f2 comp_c2 hold2 ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xcol3 col3 clk az sample coarse release comp_f3 comp_c3 hold3 ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xcol4 col4 clk az sample coarse release comp_f4 comp_c4 hold4 ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xcol5 col5 clk az sample coarse release comp_f5 comp_c5 hold5 ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xcol6 col6 clk az sample coarse release comp_f6 comp_c6 hold6 ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xcol7 col7 clk az sample coarse release comp_f7 comp_c7 hold7 ramp_c ramp_f vref vrefc vx vbn vdda 0 column
xpix0 gate0 col0 vpix0 0 pixel
xpix1 gate1 col1 vpix 0 pixel
xpix2 gate2 col2 vpix 0 pixel
xpix3 gate3 col3 vpix 0 pixel
xpix4 gate4 col4 vpix 0 pixel
xpix5 gate5 col5 vpix 0 pixel
xpix6 gate6 col6 vpix 0 pixel
xpix7 gate7 col7 vpix 0 pixel
vmeas_vdda0 vdda vdda0 0
vmeas_vpix0 vpix vpix0 0

* supplies, clock, reference and reset
vsupply_a vdda_src 0 {vdd}
rsupply_a vdda_src vdda_ripple 0.5
* the deck adds the ripple between vdda_ripple and vdda
vsupply_r vddr_src 0 {vddr}
rsupply_r vddr_src vddr 0.5
vsupply_p vpix_src 0 {vpix}
rsupply_p vpix_src vpix 2
cdecouple_a vdda 0 1n
cdecouple_r vddr 0 1n
* The staircase moves on the falling edge and needs about 5 ns through the DAC and its follower
* before X settles, so the clock is low for 6 ns and high for 4 ns: the comparators decide 6 ns
* after each level change, and S_h still opens before the next one.
vclock clk_src 0 PULSE(0 {vdd} 6n 100p 100p 3.9n 10n)
rclock clk_src clk 50
iref vdda iref 10u
* Reset is held for the deck's t_warm, a whole number of clock periods. The operating point has
* the clock still, where the C.V.f reference's preset load holds it at its working point, so ten
* periods let the loop take up the clock before the first conversion.
vreset rst_src 0 PWL(0 0 {t_warm+2n} 0 {t_warm+2.1n} {vdd})
rreset rst_src rst_a 1k
vrange range_src 0 {range_b*vdd}
rrange range_src range 1k

* row timing of the sequencer from reset release, rows of 219 cycles; t_run0 is count 0 of the
* first reset conversion
* The pixel transfers at count 62 of the reset conversion, after its trips, so the column line
* has 50 cycles to fall and settle before the signal is sampled at row cycle 138.
.param t_row=2190n t_run0='t_warm+260.3n'
.param t_transfer='t_run0+620n' t_pixel_reset='t_run0-260n+t_row'

* bench pixel drive: gate for a column level, fitted to the pixel's transfer at tt
.func vgate(c) {0.84440102 + 1.27333305*c - 0.05554751*c*c + 0.01084732*c*c*c}
.param col_reset=1.5
