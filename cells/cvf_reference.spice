* C.V.f reference current from a switched MIM capacitor

* clock level shifter, 0/vdda to 0/vddr
.subckt cvf_reference_shift in q qb vddr vssr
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
.ends cvf_reference_shift

.subckt cvf_reference_nor2 a b y vddr vssr
xm1 m a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 y b m vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 y a vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 y b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cvf_reference_nor2

.subckt cvf_reference_inv a y vddr vssr
xm1 y a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 y a vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cvf_reference_inv

.subckt cvf_reference_ota node vaf gate vbp nb vddr vssr

* symmetric OTA, 7.6 uA tail, node on the sourcing side
* Cascoded output and mirror branches: the OTA output moves by about 0.4 V between the ranges'
* Va, and the plain L = 2 OTA turned that into 3 to 7 mV of offset, which does not scale with Va.
* All mirror drains sit near one Vgs. L = 4 keeps the range B offset at the L = 8 figure (0.5 mV)
* with a quarter of the gate area, so the mirror poles sit well above the loop's 1.4 MHz.
xm1 da node tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 db vaf tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 da da vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 db db vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 c5 da vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c dc vcn c5 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 dc dc vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 gp dc vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7c gate vcp gp vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8 gn db vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8c gate vcn gn vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 tail vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, two-diode stacks at the OTA's own current density, about 3.8 uA
xmb1 vcn vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 vcn vcn nb vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 vcp nb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 vcp vcp pb vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb6 pb pb vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cvf_reference_ota

.subckt cvf_reference_core clk va iout node vaf gate vbp nb vddr vssr

xs clk clk_q clk_n vddr vssr cvf_reference_shift

* non-overlapping phases
xn1 clk_n p2d p1 vddr vssr cvf_reference_nor2
xn2 clk_q p1d p2 vddr vssr cvf_reference_nor2
xi1 p1 p1a vddr vssr cvf_reference_inv
xi2 p1a p1b vddr vssr cvf_reference_inv
xi3 p1b p1c vddr vssr cvf_reference_inv
xi4 p1c p1d vddr vssr cvf_reference_inv
xi5 p2 p2a vddr vssr cvf_reference_inv
xi6 p2a p2b vddr vssr cvf_reference_inv
xi7 p2b p2c vddr vssr cvf_reference_inv
xi8 p2c p2d vddr vssr cvf_reference_inv

* switched capacitor, about 100 fF
xs1 node p1 top vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 top p2 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcs top vssr sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* reservoir, 50 times Cs, holds the ripple at node to about 2 %
xcn node vssr sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* resistor bias, about 19 uA
xpb vbp vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrb vbp vssr vssr sky130_fd_pr__res_high_po_0p35 l=80

* va filter, about 27 ns
* The OTA pair's gate charge follows the 100 MHz ripple on node; the filter keeps it off the string.
* The pair is a sixteenth of the first cut's gate area, so a short filter does, and va settles at
* power-up within 0.2 us of the string instead of 0.6 us.
xrv va vaf vssr sky130_fd_pr__res_high_po_0p35 l=12
xcv vaf vssr sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* dominant pole of the loop
* 1.8 pF for 1.4 MHz and 69 degrees on range A, 62 on range B; node's own pole, 5 pF against
* the follower's 1/gm, is the next one. 1.15 pF gave 60 and 53 degrees.
xcc gate vssr sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up clamp
* At power-up the OTA alone takes about 0.5 us to slew gate up to its working level. xk holds
* gate no lower than a replica of xmf at 0.2 uA on va; at the working current (3 uA on range B)
* gate sits higher and xk is off. A stronger clamp stays on and moves node by up to 40 mV.
xkp pre2 vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2 pre2 pre2 pre vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkr1 pre pre va vssr sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xk vddr pre2 gate vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock detector and preset load
* With the clock still (an operating point, or before the clock starts) the switched capacitor
* draws nothing, so node floated 0.3 V high and gate sat 0.4 V low, and the first conversions
* ran up to 60 % fast. alive is recharged by every p1 and leaks away (about 0.2 uA) when the
* clock stops; while it is low, rbl (about 95 kohm) loads node like Cs at 100 MHz, so the loop
* rests at its working point and the clock's first edge finds it within a few percent.
xal alive p1a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaleak alive nb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcal alive vssr sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsp still alive vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn still alive vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbl node still bleed vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbl bleed vssr vssr sky130_fd_pr__res_high_po_0p35 l=94

* follower that forces va on node, and the output mirror
* W = 32 for the follower's gm, which sets node's pole
xmf drain gate node vssr sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmd drain drain vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo iout drain vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cvf_reference_core

* The OTA is a subcircuit of its own so that the stability bench can break the loop at its input.
.subckt cvf_reference clk va iout vddr vssr
xcore clk va iout node vaf gate vbp nb vddr vssr cvf_reference_core
xota node vaf gate vbp nb vddr vssr cvf_reference_ota
.ends cvf_reference
