Larquant stability: loop gain of every feedback loop, each with its load
.include "cells/bias.spice"
.include "cells/miller_follower.spice"
.include "cells/cvf_reference.spice"
.include "cells/fine_integrator.spice"
.include "cells/column_load.spice"
.include "cells/sampling_network.spice"
.include "cells/hold_stage.spice"
.include "cells/comparator.spice"
.include "cells/hold_control.spice"
.include "cells/column.spice"
.include "benches/lib/pixel.spice"

* Most loops close at an amplifier's input, so the loop gain is read as
* T = v(feedback) / (v(input) - v(feedback)) with an AC source on the input.

* supplies and reference
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.1
vddr vddr_s 0 {vddr}
rddr vddr_s vddr 0.05
iref vdda iref 10u

xbias iref vbn vx vbias_c vbias_r vbias_s istring vdda vddr 0 bias
* reference string stand-in for the bias output, 54 units of 125 ohm
rstring istring 0 6750
* bank loads on the bias lines
xvbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4864
cx_bank vx 0 64p
* test current into the vx divider
ivx 0 xbias.vxd dc 0 ac 1u

* RAMP_C at level 17, into 256 tracking hold switches and 50 pF
vinc inc 0 dc 1.35 ac 1
* the output current copy into the cascode's source, held 50 mV above RAMP_C
vcopy copy 0 1.4
xfc inc ramp_c copy vbias_c vddr 0 miller_follower_ramp_c
xshn ramp_c vdda h 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
xshp ramp_c 0 h vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=256
* hold nodes of the bank
ch_bank h 0 50p

* VREF into 256 plate switches and 28 pF
vinr inr 0 dc 0.6 ac 1
xfr inr vref vbias_r vddr 0 miller_follower_vref
xsb vref vdda plate 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
* plates of the bank
cplate plate 0 28p

* string top: the native follower's 2 mA into the 675 ohm string and its 20 pF, with the
* replica diode's gate held
vtop_in top_in 0 dc 1.35 ac 1
xft top_in top vbias_s vddr 0 miller_follower
vfeed feed 0 1.9
xnf vddr feed top 0 sky130_fd_pr__nfet_05v0_nvt w=800 l=1 nf=80 ad=232 as=232 pd=1601 ps=1601
rstring_top top 0 675
ctop top 0 20p

* VREFC into 25 pF
vins ins 0 dc 0.575 ac 1
xfs ins vrefc vbias_s vddr 0 miller_follower
* compensating capacitors of the bank
cq_bank vrefc 0 25p

* integrator running, with its plates
vint vref_i 0 dc 0.6
* The amplifier compares with the reference held at the run edge, so the probe drives that node.
vint_ref xint.ref 0 dc 0.6 ac 1
vrun run 0 {vdd}
xint iin run 0 ramp_f vref_i va_a vddr 0 fine_integrator
iint iin 0 0
* Sets the DC point only; 1 Gohm is far below the loop's crossover.
rdc ramp_f xint.sum 1g
xsf ramp_f vdda plate_f 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256
* plates of the bank and wire
cplate_f plate_f 0 28p
cwire ramp_f 0 2p

* C.V.f loop on both ranges' Va, clock held high
* A test signal at va would pass the va filter, whose pole then reads as part of the loop, so the
* loop is broken at the OTA input instead. Middlebrook's double injection: the probe's voltage in
* the first AC run, the current source in the second.
vclk clk 0 {vdd}
vva_a va_a 0 0.6
xcvf_a clk va_a iout_a node_a vaf_a gate_a vbp_a nb_a vddr 0 cvf_reference_core
xota_a probe_a vaf_a gate_a vbp_a nb_a vddr 0 cvf_reference_ota
vprobe_a probe_a node_a dc 0 ac 1
iprobe_a 0 probe_a dc 0 ac 0
* Mean load of the switched capacitor, 1 / (Cs f) at 100 MHz (about 100 fF).
rsc_a node_a 0 100k
vout_a iout_a 0 0.6
vva_b va_b 0 0.3
xcvf_b clk va_b iout_b node_b vaf_b gate_b vbp_b nb_b vddr 0 cvf_reference_core
xota_b probe_b vaf_b gate_b vbp_b nb_b vddr 0 cvf_reference_ota
vprobe_b probe_b node_b dc 0 ac 1
iprobe_b 0 probe_b dc 0 ac 0
rsc_b node_b 0 100k
vout_b iout_b 0 0.6

* auto-zero loop of comparator F: a column in the auto-zero state, driven at X through S_x
* With a symmetric pair the loop gain is T = H/(1 - H), where H is the response of R to X.
vpix vpix_s 0 {vpix}
rpix vpix_s vpix 10
vgate_az gate_az 0 2.66
xpix_az gate_az col_az vpix 0 pixel
vaz az 0 {vdd}
vclk_az clk_az 0 0
vcoarse_az coarse_az 0 0
vrelease_az release_az 0 {vdd}
vvref_az vref_az 0 0.6
vramp_c_az ramp_c_az 0 0.5375
vvx_az vx_az_s 0 '0.5*vdd' ac 1
rvx_az vx_az_s vx_az 100
xcol_az col_az clk_az az az coarse_az release_az comp_f_az comp_c_az hold_az ramp_c_az vref_az vref_az vref_az vx_az vbn vdda 0 column

.control
op
ac dec 40 1e3 3e9
let t_c = v(ramp_c) / (v(inc) - v(ramp_c))
let t_r = v(vref) / (v(inr) - v(vref))
let t_s = v(vrefc) / (v(ins) - v(vrefc))
let t_t = v(top) / (v(top_in) - v(top))
let m_t = db(t_t)
let p_t = 180 + 180 / pi * cph(t_t)
let t_i = v(xint.sum) / (v(xint.ref) - v(xint.sum))
let t_x = v(vx) / (v(xbias.vxd) - v(vx))
let m_x = db(t_x)
let p_x = 180 + 180 / pi * cph(t_x)
let m_c = db(t_c)
let m_r = db(t_r)
let m_s = db(t_s)
let m_i = db(t_i)
let p_c = 180 + 180 / pi * cph(t_c)
let p_r = 180 + 180 / pi * cph(t_r)
let p_s = 180 + 180 / pi * cph(t_s)
let p_i = 180 + 180 / pi * cph(t_i)
meas ac fu_ramp_c when m_c=0 fall=1
meas ac fu_vref when m_r=0 fall=1
meas ac fu_vrefc when m_s=0 fall=1
meas ac fu_top when m_t=0 fall=1
meas ac fu_integrator when m_i=0 fall=1
meas ac pm_ramp_c_deg find p_c at=fu_ramp_c
meas ac pm_vref_deg find p_r at=fu_vref
meas ac pm_vrefc_deg find p_s at=fu_vrefc
meas ac pm_top_deg find p_t at=fu_top
meas ac pm_integrator_deg find p_i at=fu_integrator
meas ac fu_vx when m_x=0 fall=1
meas ac pm_vx_deg find p_x at=fu_vx
let h_az = v(xcol_az.xfine.ref) / v(xcol_az.sum)
let t_az = h_az / (1 - h_az)
let m_az = db(t_az)
let p_az = 180 + 180 / pi * cph(t_az)
meas ac fu_autozero when m_az=0 fall=1
meas ac pm_autozero_deg find p_az at=fu_autozero
let tv_a = -v(node_a) / v(probe_a)
let tv_b = -v(node_b) / v(probe_b)

* C.V.f loop, current injection
alter @vprobe_a[acmag]=0
alter @vprobe_b[acmag]=0
alter @iprobe_a[acmag]=1
alter @iprobe_b[acmag]=1
ac dec 40 1e3 3e9
let ti_a = i(vprobe_a) / (1 - i(vprobe_a))
let ti_b = i(vprobe_b) / (1 - i(vprobe_b))
let t_v = (ac1.tv_a * ti_a - 1) / (ac1.tv_a + ti_a + 2)
let t_vb = (ac1.tv_b * ti_b - 1) / (ac1.tv_b + ti_b + 2)
let m_v = db(t_v)
let m_vb = db(t_vb)
let p_v = 180 + 180 / pi * cph(t_v)
let p_vb = 180 + 180 / pi * cph(t_vb)
meas ac fu_cvf when m_v=0 fall=1
meas ac fu_cvf_b when m_vb=0 fall=1
meas ac pm_cvf_deg find p_v at=fu_cvf
meas ac pm_cvf_b_deg find p_vb at=fu_cvf_b
let pms = vector(9)
let pms[0] = ac1.pm_ramp_c_deg
let pms[1] = ac1.pm_vref_deg
let pms[2] = ac1.pm_vrefc_deg
let pms[3] = ac1.pm_integrator_deg
let pms[4] = pm_cvf_deg
let pms[5] = ac1.pm_vx_deg
let pms[6] = ac1.pm_autozero_deg
let pms[7] = ac1.pm_top_deg
let pms[8] = pm_cvf_b_deg
let pm_min_deg = vecmin(pms)
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
