* Fine ramp integrator on cap_mim_m3_1

* run level shifter, 0/vdda to 0/vddr
.subckt fine_integrator_shift in q qb vddr vssr
* The second input device is common-gate from vb, so the shifter needs no vdda.
xb1 vb vssr vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2 vb vb nb vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 nb nb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 a in vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 b vb in vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 a b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4 b a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5 q a vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 q a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 qb b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 qb b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fine_integrator_shift

.subckt fine_integrator iin run sample out vref va vddr vssr
* Hold ratio k = Ch / (total capacitance at H). Cint = 64 * 12 * k * Cs, with Va = 12 dVc.
.param k = 0.55
* Cint correction for the switched capacitor's parasitics, for a span of dVc / 0.549
* (91.0 mV) at tt with the held reference
.param trim = 1.052
.param side = {sqrt(64*12*k*trim*49/4)}

xs run run_q run_n vddr vssr fine_integrator_shift
xss sample sample_q sample_n vddr vssr fine_integrator_shift

* reference hold, from the end of the sample
* The staircase leaves the auto-zero tap as the sample ends, and the hold closes before its kick
* reaches VREF.
xh1 held_b sample_n vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2 held_b sample_n vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh3 held held_b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh4 held held_b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pedestal plate timing
* spent is set by run and cleared by the next sample. The plate stays at vssr from the hold to
* the end of run and goes back to Va once the conversion is over, so its draw on the string
* has died out before the staircase steps to the tap for the next sample.
* spent_n = NOR(run_q, spent), spent = NOR(held_b, spent_n)
xl1 spent_m run_q vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 spent_n spent spent_m vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 spent_n run_q vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 spent_n spent vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 spent_k held_b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 spent spent_n spent_k vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7 spent held_b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl8 spent spent_n vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* over_n = NAND(spent, run_n), plate_n = NAND(held, over_n), plate = NOT plate_n
xl9 over_n spent vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl10 over_n run_n vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl11 over_n spent over_m vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl12 over_m run_n vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl13 plate_n held vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl14 plate_n over_n vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl15 plate_n held plate_m vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl16 plate_m over_n vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl17 plate plate_n vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl18 plate plate_n vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resistor bias, about 19 uA
xpb vbp vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrb vbp vssr vssr sky130_fd_pr__res_high_po_0p35 l=80

* amplifier, the held reference on the output side of the mirror
xm1 d1 sum tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.6 ps=200.6
xm2 o1 ref tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.6 ps=200.6
xm3 d1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 o1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 190 uA tail
xm5 tail vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 nf=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
* 1.9 mA output stage, for the plate load
* 10 % wider than the mirror ratio gives: it runs at Vds = 0.6 V, the mirror at 0.9 V
xm6 out o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=20 ad=127.6 as=127.6 pd=880.6 ps=880.6
xm7 out vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 nf=50 ad=145 as=145 pd=1001 ps=1001
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz z out vssr sky130_fd_pr__res_high_po w=2 l=3

* reference held for the ramp
* VREF carries the staircase's kicks (1 to 2 mV) and their slow tail during a conversion, and
* the ramp followed them. The amplifier takes VREF as sampled before the conversion instead, and
* the half-size dummy takes back most of the switch's channel charge. Note that a loop-gain
* probe must drive ref, since vref no longer reaches the amplifier while it is held.
xtr vref held_b ref vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd ref held ref vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xch ref vssr sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ramp pedestal
* Once ref is held, the plate falls from Va to vssr, so RAMP_F rests about 4 counts below VREF
* on either range (Va is twelve coarse steps). Every fine trip comes that much earlier, so a
* coarse decision taken one level late still trips inside the window; CDS removes it. The
* integrator settles the step while still in reset, because at the run edge it left RAMP_F
* 0.38 LSB off its line at count 0. The plate recharges through about 500 kohm once run ends,
* because a fast draw on the string as the staircase stepped to the tap moved the tap 267 uV
* against its step.
xrv va va_slow vssr sky130_fd_pr__res_high_po_0p35 l=175
xpv va_slow plate_n pedestal vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg pedestal plate vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp ref pedestal sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* integrating capacitor, four units
xci1 sum out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xci2 sum out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xci3 sum out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xci4 sum out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* reset and current steering
* The current goes to vref while run = 0, so no current flows through the reset switch.
* The reset discharges 44 pF. At 2 um it took 60 ns a time constant, so a conversion that
* followed the shorter gap (the reset, 280 ns) started its ramp 0.9 mV from where the signal
* started, and CDS kept the difference. At 8 um every start is the same within 5 uV.
xrst sum run_n out vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin iin run_q sum vssr sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump iin run_n vref vssr sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fine_integrator
