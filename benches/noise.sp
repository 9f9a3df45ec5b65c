Larquant noise: comparator in the fine phase, sampled kT/C, ramps and column load, input-referred

.param range_b = 0
.param dvc = 'range_b ? 0.025 : 0.05'
.param l0 = 0.5
.param vref_level = 0.6
.param col_reset = 1.5
.param gate_reset = 2.66

.include cells/column_load.spice
.include cells/sampling_network.spice
.include cells/hold_stage.spice
.include cells/comparator.spice
.include cells/bias.spice
.include cells/miller_follower.spice
.include benches/lib/pixel.spice
.include benches/lib/bank.spice

* supplies and bias
* The bias block's own vbn line feeds every column block, so its noise is the chip's.
iref vdda iref 10u
xramp_bias iref vbn vx_r vbias_c vbias_r vbias_s istring vdda vddr 0 bias
* the other 255 columns' gate load on vbn, about 60 pF, which filters its noise
xvbn_bank vbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=32
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddr vddr_s 0 {vddr}
rddr vddr_s vddr 0.5
vpix vpix_s 0 {vpix}
rpix vpix_s vpix 10
vvx vx_s 0 '0.5*vdd'
rvx vx_s vx 100
btemperature kelvin 0 v='temper + 273.15'

* column core
* Static controls start in auto-zero and are changed for each state; the latch clock
* rests low, its reset phase.
vclk clk 0 0
vaz az 0 {vdd}
vsample sample 0 {vdd}
vhold hold 0 0
vhold_n hold_n 0 {vdd}
vcol col_s 0 {col_reset} ac 0
rcol col_s col 10
vramp_c ramp_c_s 0 'l0 + 8*dvc' ac 0
rramp_c ramp_c_s ramp_c 10
vramp_f ramp_f_s 0 {vref_level} ac 0
rramp_f ramp_f_s ramp_f 10
vvref vref_s 0 {vref_level}
rvref vref_s vref 10
vvrefc vrefc_s 0 '0.6 - dvc/2'
rvrefc vrefc_s vrefc 10

xsample col sample az sum vx vdda 0 sampling_network
xhold sum ramp_c ramp_f vref hold hold_n vdda 0 hold_stage
xfine sum vref clk az hold comp_f vbn vdda 0 comparator
xcomp sum vrefc clk az hold comp_c vbn vdda 0 comparator

* keepers for the floating nodes
* Noiseless 1 GOhm resistors from sources set to each node's sampled level give the
* held state an operating point. Their poles sit near 0.5 kHz, where the CDS weight is 1e-5.
vkeep_sum keep_sum 0 0.9
rkeep_sum keep_sum sum 1g noisy=0
vkeep_p keep_p 0 1.5
rkeep_p keep_p xsample.p 1g noisy=0
vkeep_h keep_h 0 0.9
rkeep_h keep_h xhold.h 1g noisy=0
vkeep_ref_f keep_ref_f 0 0.9
rkeep_ref_f keep_ref_f xfine.ref 1g noisy=0
vkeep_ref_c keep_ref_c 0 0.9
rkeep_ref_c keep_ref_c xcomp.ref 1g noisy=0

* column load and pixel line during the sample
* Only the isolated load's current noise is carried to P through this line's impedance,
* which leaves the pixel's own noise out.
vload_gate load_gate 0 {gate_reset}
xload_pixel load_gate col_load vpix 0 pixel
xload col_load vbn 0 column_load
vload_on load_on 0 {vdd}
vload_az load_az 0 {vdd}
xload_sample col_load load_on load_az load_sum vx vdda 0 sampling_network
iload_probe 0 col_load dc 0 ac 0

* the column load's own drain current noise, sensed by a noiseless current-controlled source
vload_drain load_drain 0 {col_reset}
xload_alone load_drain vbn 0 column_load
hload_sense load_sense 0 vload_drain 1

* ramp followers on their bank load
* The follower inputs come from bench sources: the string's own thermal noise (its taps see a few
* hundred ohms) is left out, and so are the tap switches, whose 5 V NMOS the kit gives negative
* thermal noise when fully on. The string top's follower and its trim loop are left out as well,
* so their noise at the taps is not in this estimate.
vtap_c tap_c 0 'l0 + 8*dvc' ac 0
vtap_r tap_r 0 {vref_level} ac 0
vcopy copy_c 0 'l0 + 8*dvc + 0.05'
xfollower_c tap_c ramp_c_r copy_c vbias_c vddr 0 miller_follower_ramp_c
xfollower_r tap_r vref_r vbias_r vddr 0 miller_follower_vref
vbank_hold bank_hold 0 0
vbank_az bank_az 0 0
xbank bank_hold bank_az ramp_c_r vref_r vref_r vref_r vx_r vdda 0 bank

.control
* CDS differences two decisions 1.12 us apart, which weighs the noise by 2 sin^2(pi f T).
* Its smooth envelope 2 x^2 / (1 + 2 x^2), x = pi f T, is used because the log grid
* would alias the ripple above 1/T.
* Scalars pass between plots as variables. Each noise run leaves its totals plot current,
* so the spectrum plot before it is selected.
set separation = 1.12e-6

* auto-zero, sampling and tracking
op
let supply = v(vdda_s)
let kt = 1.380649e-23*v(kelvin)
set supply = "$&supply"
set kt = "$&kt"
alter vkeep_sum dc = v(sum)
alter vkeep_p dc = v(xsample.p)
alter vkeep_h dc = v(xhold.h)
alter vkeep_ref_f dc = v(xfine.ref)
alter vkeep_ref_c dc = v(xcomp.ref)
alter vload_drain dc = v(col_load)

* C_P at the end of the sample, X floating and H tracking
alter vaz dc = 0
alter @vcol[acmag] = 1
ac lin 1 1meg 1meg
let c_p = mag(i(vcol))/(2*pi*1e6)
set c_p = "$&c_p"
alter @vcol[acmag] = 0

* C_H as S_h opens, P and X floating
alter vsample dc = 0
alter @vramp_c[acmag] = 1
ac lin 1 1meg 1meg
let c_h = mag(i(vramp_c))/(2*pi*1e6)
set c_h = "$&c_h"
alter @vramp_c[acmag] = 0

* fine phase: S_h open, B on RAMP_F, both preamps narrow
alter vhold dc = $supply
alter vhold_n dc = 0
alter @vramp_f[acmag] = 1
ac dec 50 1k 1g
let k = mag(v(xhold.h)[100])/mag(v(ramp_f)[100])
let x_per_h = mag(v(sum)[100])/mag(v(xhold.h)[100])
set k = "$&k"
set x_per_h = "$&x_per_h"
* gains at 100 kHz, above the keepers' poles and below the preamp's
let gain_h = mag(v(xfine.stage2)[100] - v(xfine.stage1)[100])/mag(v(xhold.h)[100])
let gain_x = mag(v(xfine.stage2)[100] - v(xfine.stage1)[100])/mag(v(sum)[100])
set gain_h = "$&gain_h"
set gain_x = "$&gain_x"
noise v(xfine.stage2, xfine.stage1) vramp_f dec 50 1k 1g
setplot previous
let weight = 2*(pi*frequency*$separation)^2/(1 + 2*(pi*frequency*$separation)^2)
let df = frequency[1,300] - frequency[0,299]
let s = weight*onoise_spectrum^2
let output_v2 = mean((s[0,299] + s[1,300])*df/2)*300
let comparator_v2 = output_v2/$gain_h^2
let comparator_x_v2 = output_v2/$gain_x^2
set comparator_v2 = "$&comparator_v2"
set comparator_x_v2 = "$&comparator_x_v2"
alter @vramp_f[acmag] = 0

* column load: its current noise through the line's impedance to P
alter @iload_probe[acmag] = 1
ac dec 50 1k 1g
let z_p = mag(v(xload_sample.p))
set load_ac = $curplot
alter @iload_probe[acmag] = 0
alter @vtap_c[acmag] = 1
noise v(load_sense) vtap_c dec 50 1k 1g
setplot previous
let weight = 2*(pi*frequency*$separation)^2/(1 + 2*(pi*frequency*$separation)^2)
let df = frequency[1,300] - frequency[0,299]
let s = weight*(onoise_spectrum*{$load_ac}.z_p)^2
let load_v2 = mean((s[0,299] + s[1,300])*df/2)*300
set load_v2 = "$&load_v2"

* RAMP_C sampled onto H, VREF onto the plate (k at H)
noise v(ramp_c_r) vtap_c dec 50 1k 1g
setplot previous
let weight = 2*(pi*frequency*$separation)^2/(1 + 2*(pi*frequency*$separation)^2)
let df = frequency[1,300] - frequency[0,299]
let s = weight*onoise_spectrum^2
let ramp_c_v2 = mean((s[0,299] + s[1,300])*df/2)*300
set ramp_c_v2 = "$&ramp_c_v2"
alter @vtap_c[acmag] = 0
alter @vtap_r[acmag] = 1
noise v(vref_r) vtap_r dec 50 1k 1g
setplot previous
let weight = 2*(pi*frequency*$separation)^2/(1 + 2*(pi*frequency*$separation)^2)
let df = frequency[1,300] - frequency[0,299]
let s = weight*onoise_spectrum^2
let vref_v2 = mean((s[0,299] + s[1,300])*df/2)*300
set vref_v2 = "$&vref_v2"

* terms, uV rms at the input
let noise_hold_ktc_uv = 1e6*sqrt($kt/$c_h)
let noise_pixel_ktc_uv = 1e6*sqrt($kt/$c_p)
let noise_comparator_uv = 1e6*sqrt($comparator_v2)
let noise_comparator_x_uv = 1e6*sqrt($comparator_x_v2)
let noise_ramps_uv = 1e6*sqrt($ramp_c_v2 + $k^2*$vref_v2)
let noise_load_uv = 1e6*sqrt($load_v2)
let conversion_v2 = noise_hold_ktc_uv^2 + noise_pixel_ktc_uv^2 + noise_comparator_uv^2 + noise_ramps_uv^2 + noise_load_uv^2
let input_noise_uv = sqrt(2*conversion_v2)
let c_h_ff = 1e15*$c_h
let c_p_ff = 1e15*$c_p
echo "c_h_ff = $&c_h_ff"
echo "c_p_ff = $&c_p_ff"
echo "k = $k"
echo "x_per_h = $x_per_h"
echo "noise_hold_ktc_uv = $&noise_hold_ktc_uv"
echo "noise_pixel_ktc_uv = $&noise_pixel_ktc_uv"
echo "noise_comparator_uv = $&noise_comparator_uv"
echo "noise_comparator_x_uv = $&noise_comparator_x_uv"
echo "noise_ramps_uv = $&noise_ramps_uv"
echo "noise_load_uv = $&noise_load_uv"
echo "input_noise_uv = $&input_noise_uv"
.endc
.end
