* Ramp generator for 256 columns
.subckt ramp_generator level0 level1 level2 level3 level4 range az sample run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda vssa
+ even1 even2 even3 even4 odd1 odd2 odd3 odd4

xbias iref vbn vx vbias_c vbias_r vbias_s istring vdda vddr vssa bias
* level0 selects the bus, and level1 to level4 are unused because each bus has its own code
xdac level0 even1 even2 even3 even4 odd1 odd2 odd3 odd4 range az tap_c tap_r tap_s va istring rtop top vddr vssa staircase_dac

* followers
xfc tap_c ramp_c copy vbias_c vddr vssa miller_follower_ramp_c
xfr tap_h vref vbias_r vddr vssa miller_follower_vref
xfs tap_s vrefc vbias_s vddr vssa miller_follower
* The string's native top follower moves with its load current, and the taps' charge
* shifted the top by 0.3 mV over a conversion. This slow loop holds the top on the
* reference string's top, while the native device still carries the 2 mA and the edges.
xft rtop top vbias_s vddr vssa miller_follower

* VREF tap held from the end of auto-zero
* The reference string's tap moves by up to 200 uV during a conversion and creeps back over
* about 1 us, and VREF passed that drift on to columns that had zeroed on it. The follower
* takes the tap as sampled when az falls, and the half-size dummy takes back the switch's
* charge. The hold is only 2 pF because 5 pF delayed VREF's start-up to 2.26 us.
xai1 az_n az vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xai2 az_n az vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh tap_r az tap_h vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd tap_h az_n tap_h vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch tap_h vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VREF charge cancellation
* Every RAMP_C step pushes charge into VREF through the plates of the columns that still
* track, and RAMP_C's follower delivers the charge of the same columns. Its output current
* copy, mirrored to VREF, sinks that charge as it arrives at any number of tracking columns.
* In the bank the plates return 0.49 of RAMP_C's charge, and 0.42 of the follower's output.

* cascode that holds copy on RAMP_C
* xcn sits in a deep n-well with its body on its source, because with the body on vssa copy
* fell 150 mV behind RAMP_C at the top level. xlf sets copy about 55 mV above RAMP_C at level 0
* and on it at level 17. With copy 110 mV above at level 0, xm8 took more than its share of
* xm6's current at the low levels, and VREF's settled level fell 110 uV from level 0 to 17.
xlb cg vbias_r vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf vssa ramp_c cg cg sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xcn sense cg copy copy sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=160.6 ps=160.6

* 630 uA standing current through the cascode, and its return from VREF
* The standing current comes from vbias_r because vbias_c creeps up 13 mV over a conversion.
xps nb vbias_r vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1 nf=14 ad=20.3 as=20.3 pd=140.6 ps=140.6
xnb nb nb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xbs copy nb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xnk vref nb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=270 l=1 nf=27 ad=78.3 as=78.3 pd=540.6 ps=540.6

* 1:6.25 mirror into VREF
xpd sense sense vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpm vref sense vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=500.6 ps=500.6

* fine ramp
xcvf clk va iref_f vddr vssa cvf_reference
xint iref_f run sample ramp_f vref va vddr vssa fine_integrator
.ends ramp_generator
