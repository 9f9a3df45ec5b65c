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

.subckt fine_integrator iin run out vref vddr vssr
* Hold ratio k = Ch / (total capacitance at H). Cint = 64 * 12 * k * Cs, with Va = 12 dVc.
.param k = 0.55
* Cint correction for the switched capacitor's parasitics, for a span of dVc / 0.558
* (89.61 mV) at tt with the held reference
.param trim = 1.068
.param side = {sqrt(64*12*k*trim*49/4)}

xs run run_q run_n vddr vssr fine_integrator_shift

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
* the ramp followed them. The amplifier takes VREF as sampled at the run edge instead, and the
* half-size dummy takes back most of the switch's channel charge. Note that a loop-gain probe
* must drive ref, since vref no longer reaches the amplifier while run is high.
xtr vref run_n ref vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd ref run_q ref vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xch ref vssr sky130_fd_pr__cap_mim_m3_1 w=32 l=32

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
