* Comparator: auto-zeroed two-stage preamp, clocked latch and SR output latch

.subckt comparator sum vq clk az narrow out vbn vdda vssa

* control buffers
xm1 clk_n clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch clock delay
* Two minimum inverters hold the latch back about 0.2 ns for the preamps. Four inverters of
* twice the width drew 5 uA of clock current a comparator.
xm82 clk_1 clk_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm83 clk_1 clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm84 clk_2 clk_1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm85 clk_2 clk_1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads
c2 clk_1 vssa 2f
c3 clk_2 vssa 2f
xm3 clk_b clk_2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 clk_b clk_2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 az_n az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 az_n az vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 az_b az_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 az_b az_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 narrow_n narrow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 narrow_n narrow vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 narrow_b narrow_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 narrow_b narrow_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference node R
* Cq equals Cc, and C_R brings the rest of R up to the capacitance at X, so a step on
* VREFC moves the threshold at X by half a coarse step. The first stage is symmetric
* and the second stage compares its two outputs, so the shift does not depend on gain.
xc1 ref vq sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xc2 ref vssa sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* estimated wire load
c1 ref vssa 3f

* first stage, cascoded pair with diode loads
* 8 uA tail, 8 units of vbn
xm13 tail1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W = 8 keeps the pair in weak inversion for gm, and L = 0.5 doubles the old area
* against flicker without loading X much
xm14 drain1 sum tail1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=16.58
xm15 drain2 ref tail1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=16.58
xm16 first1 casc drain1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 first2 casc drain2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LVT diodes hold the outputs near 1.2 V, which keeps the cascodes saturated at 1.62 V.
* W/L = 2.4 keeps the wide-mode gain near 3. L = 0.5 gives a quarter of the gate
* capacitance of L = 1, which brings the wide-mode pole from 0.9 ns to about 0.5 ns.
xm18 first1 first1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm19 first2 first2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* narrow-mode gain boost
* The cross-coupled pair, 1/1.6 of the diodes, takes about 40 % of the load current
* once enabled. It cancels most of the diodes' conductance and raises the first-stage
* gain several times, which keeps the second stage's flicker noise out of the fine
* decisions. Both outputs sit at the same level either way.
xm64 first1 first2 cross vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm65 first2 first1 cross vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* enable switch, on while narrow = 1
xm66 cross narrow_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
* The replica takes its current from the tail node, so the input pair keeps
* about 0.15 V of drain-source voltage as vx and the thresholds move. Its PMOS
* source has its gate on vssa, because one biased from the diode loads has a stable
* state with no current.
xm20 casc vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm21 casc casc tail1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero amplifier, runs only while az = 1
* It turns the first stage's differential output into a current onto R, so the loop
* balances the first stage itself. 1 uA from one unit of vbn, with small inputs that
* load the first stage little.
xm67 tail_az vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm68 tail_az_on az_b tail_az vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm69 az_out first1 tail_az_on vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm70 az_mirror first2 tail_az_on vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm71 az_mirror az_mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm72 az_out az_mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm22 az_out az_b ref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, compares the first stage's two outputs
* 4 uA tail while wide, for a coarse decision within a nanosecond of the first stage, and
* 2 uA while narrow. hold_control keeps the comparators narrow outside auto-zero and the
* coarse cycles. Below 2 uA the band-limit capacitor slews for several counts, and F
* tripped falsely right after the hold.
xm23 tail2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm74 tail_wide vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm75 tail2 narrow_n tail_wide vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm24 stage1 first2 tail2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm25 stage2 first1 tail2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm26 stage1 stage1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm27 stage2 stage2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum load current, a quarter unit of vbn each
* The diode on the side that the pair turns off keeps 0.25 uA, so that output stays within
* about 0.15 V of the balance point and comes back within a nanosecond.
xm53 stage1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm54 stage2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band limit
* The capacitor is shorted while narrow = 0, so it joins the outputs with no
* differential charge and moves no threshold.
xm28 stage1 narrow_b band1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm29 stage1 narrow_n band1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm30 stage2 narrow_b band2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm31 stage2 narrow_n band2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm32 band1 narrow_n band2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm33 band1 narrow_b band2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 7 um sides set the fine-phase bandwidth, and with it the noise and the fine delay
xc3 band1 band2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* clocked latch, evaluates while clk = 1
* A 2 um tail and 0.84 um inputs shorten the small-overdrive decision at ss_cold.
xm34 latch_tail clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm35 side1 stage1 latch_tail vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm36 side2 stage2 latch_tail vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm37 decide1 decide2 side1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm38 decide2 decide1 side2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm39 decide1 decide2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm40 decide2 decide1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm41 decide1 clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm42 decide2 clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm43 side1 clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm44 side2 clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR output latch behind inverters, which keep its state off the latch nodes
xm45 set decide2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm46 set decide2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm47 reset decide1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm48 reset decide1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm49 out_m reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm50 out out_n out_m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm51 out reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm52 out out_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm55 out_nm set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm56 out_n out out_nm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm57 starve set vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A rising decision waits while about 26 uA from vbn pulls out_n down. The source sits on
* the out_n side of the switch, so no charge is shared at the start. The delay is C V / I
* with a mirrored current, so it grows with the supply and barely with the process,
* against the latch, which is several times slower at ss_cold than at ff_hot. S_h then
* opens 2 to 4 ns after the deciding edge at every corner.
xm73 out_n vbn starve vssa sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=13.58
xm58 out_n out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
