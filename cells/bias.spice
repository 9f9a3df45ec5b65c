* Ramp generator bias: mirrors of the 10 uA reference, vbn and vx

* vx buffer, a small two-stage Miller follower
.subckt bias_vx_buffer in out vbp vddr vssr
xm1 d1 out tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 o1 in tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 d1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 o1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 100 uA tail
xm5 tail vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.5 mA output stage; vx carries no step during conversion
xm6 out o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.6 ps=200.6
xm7 out vbp vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.6 ps=200.6
* 3.2 pF: the 0.5 mA output stage left 59 degrees at ff_hot with 1.9 pF
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrz z out vssr sky130_fd_pr__res_high_po_0p35 l=2
.ends bias_vx_buffer

.subckt bias iref vbn vx vbias_c vbias_r vbias_s istring vdda vddr vssa

* reference diode, 8 units of 1.25 uA
xn0 iref iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sinks for the PMOS bias lines
xnp p0 iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 45 uA, RAMP_C follower, a 2.7 mA tail and a 16.2 mA output stage
xnc nc iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=72 l=2 nf=36 ad=20.9 as=20.9 pd=144.6 ps=144.6
* 45 uA, VREF follower, as strong as RAMP_C's: the bank's Ch carries every step into VREF
xnr nr iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=72 l=2 nf=36 ad=20.9 as=20.9 pd=144.6 ps=144.6
* 20 uA, VREFC follower and the string top's trim loop, which carry no step during conversion
* At 2.5 uA this line took 1.2 us to come down at power-up, and VREFC and the string top
* waited for it.
xns ns iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cascodes on the follower bias sinks
* Every RAMP_C and VREF step kicks its bias line through the output stage, and the sinks'
* gate-drain capacitance passed the kicks into iref, which the string current and its top
* then followed over the conversion.
xncc vbias_c vcn nc vssa sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=36 ad=20.9 as=20.9 pd=144.6 ps=144.6
xncr vbias_r vcn nr vssa sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=36 ad=20.9 as=20.9 pd=144.6 ps=144.6
xncs vbias_s vcn ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cascode gate: a weak diode at 10 uA puts the sinks' drains at about 0.4 V, so the cascodes
* stay saturated at ss_cold, where vbias_c sits at 1.26 V
xpcn vcn p0 vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncn vcn vcn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 25 uA, vx buffer
xnx vbp_x iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* follower bias diodes of 5/1, 1/60 of the RAMP_C and VREF tails and 1/20 of the vx tail (vbias_s: eight such diodes, 2/5 of its tails)
xpc vbias_c vbias_c vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr vbias_r vbias_r vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xps vbias_s vbias_s vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpx vbp_x vbp_x vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Every RAMP_C step kicks vbias_c through the output stage's gate-drain capacitance, and the
* kicks built up over a conversion. 10 pF to vddr holds the line and leaves only a slow drift,
* which the loop removes.
xdc vbias_c vddr sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* 10 uA master, string and vbn mirrors
xp0 p0 p0 vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 mA into the reference string and its replica diode, cascoded, from a 200 uA diode
* A diode of its own keeps the string mirror off the followers' bias at power-up.
xns2 pstr iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=320 l=2 nf=160 ad=92.8 as=92.8 pd=641 ps=641
xpstr pstr pstr vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=20 ad=58 as=58 pd=400.6 ps=400.6
* The mirror gate sits behind about 100 ns of RC. The follower bias lines kick iref through
* their sinks' gate-drain capacitance (0.4 mV at the return to level 0), and the string
* current carried that into the string top and VREF for tens of ns. The filter is on the
* PMOS side, because a capacitor on iref slowed the whole bias at power-up.
xrpg pstr pgate vssa sky130_fd_pr__res_high_po_0p35 l=12
xcpg pgate vddr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xpi si pgate vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=2 nf=100 ad=290 as=290 pd=2001 ps=2001
xpic istring vbpc si vddr sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=290 as=290 pd=2001 ps=2001
xnq vbpc iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpq vbpc vbpc vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 100 uA into the vbn diode
xpb vbn p0 vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=10 ad=29 as=29 pd=200.6 ps=200.6

* vbn, 100 units of W=1 L=2 at 1 uA each
* A large diode keeps the line stiff against the 256 columns' gate load.
xnb vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=100 l=2 nf=100 ad=29 as=29 pd=200.6 ps=200.6

* vx at vdda/2
xrx1 vdda vxd vssa sky130_fd_pr__res_high_po_0p35 l=80
xrx2 vxd vssa vssa sky130_fd_pr__res_high_po_0p35 l=80
xbx vxd vx vbp_x vddr vssa bias_vx_buffer
.ends bias
