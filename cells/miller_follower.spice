* Two-stage Miller followers on vddr
.subckt miller_follower in out vbias vddr vssr

* input pair, in on the output side of the mirror
xm1 d1 out tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=800.6 ps=800.6
xm2 o1 in tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=800.6 ps=800.6
xm3 d1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.6 ps=200.6
xm4 o1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.6 ps=200.6

* 1 mA tail, 20 units of the bias diode
xm5 tail vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.6 ps=200.6

* output stage, 24 units of the mirror's density for zero systematic offset
xm6 out o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=2400 l=0.5 nf=120 ad=696 as=696 pd=4800.6 ps=4800.6
xm7 out vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=1 nf=120 ad=348 as=348 pd=2400.6 ps=2400.6

* Miller compensation with a zero-nulling resistor
* 2.7 pF and about 530 ohm
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xrz z out vssr sky130_fd_pr__res_high_po w=10 l=16
.ends miller_follower

* RAMP_C follower: the same loop, scaled for the bank's 89 pF behind its track switches
* With a 1 mA tail the loop crossed over near 250 MHz, and its slow closed-loop tail left the
* low levels 0.5 to 0.75 mV short 8 ns after a step. A 2.7 mA tail follows the tap within
* about 100 uV by then.
.subckt miller_follower_ramp_c in out copy vbias vddr vssr

* input pair, in on the output side of the mirror
xm1 d1 out tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=30 ad=174 as=174 pd=1200.6 ps=1200.6
xm2 o1 in tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=30 ad=174 as=174 pd=1200.6 ps=1200.6
xm3 d1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=87 as=87 pd=600.6 ps=600.6
xm4 o1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=87 as=87 pd=600.6 ps=600.6

* 2.7 mA tail, 60 units of the bias diode
xm5 tail vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=30 ad=87 as=87 pd=600.6 ps=600.6

* 16.2 mA output stage, 12 units of the mirror's density for zero systematic offset
xm6 out o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=3600 l=0.5 nf=180 ad=1044 as=1044 pd=7200.6 ps=7200.6
xm7 out vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=1 nf=180 ad=522 as=522 pd=3600.6 ps=3600.6

* Miller compensation with a zero-nulling resistor
* 4.2 pF and about 230 ohm: with 3.2 pF and 300 ohm the loop kept 61 degrees at tt but only
* 57.6 at ff_hot.
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=46 l=46
xrz z out vssr sky130_fd_pr__res_high_po w=10 l=7

* output current copy at 1/15
* copy sources I(xm7) - I(xm6) over 15, which is the load current, and its drain must be
* held near out so that xm8 sees the same drain voltage as xm6.
xm8 copy o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=69.6 as=69.6 pd=480.6 ps=480.6
xm9 copy vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=240.6 ps=240.6
.ends miller_follower_ramp_c

* VREF follower: the same loop with a stronger output stage and its own compensation
* The bank's Ch returns every RAMP_C step into VREF, and the recovery from that charge,
* not the step response, sets the stage. The ramp generator cancels most of that charge
* ahead of the loop, and this stage takes the rest back by the deciding edge.
.subckt miller_follower_vref in out vbias vddr vssr

* input pair, in on the output side of the mirror
xm1 d1 out tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=60 ad=348 as=348 pd=2400.6 ps=2400.6
xm2 o1 in tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=60 ad=348 as=348 pd=2400.6 ps=2400.6
xm3 d1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=87 as=87 pd=600.6 ps=600.6
xm4 o1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=87 as=87 pd=600.6 ps=600.6

* 2.7 mA tail, 60 units of the bias diode
xm5 tail vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=30 ad=87 as=87 pd=600.6 ps=600.6

* output stage, 12 units of the mirror's density for zero systematic offset
xm6 out o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=3600 l=0.5 nf=180 ad=1044 as=1044 pd=7200.6 ps=7200.6
xm7 out vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=1 nf=180 ad=522 as=522 pd=3600.6 ps=3600.6

* Miller compensation with a zero-nulling resistor
* With the wider pair a zero resistor of l = 4 left 52 degrees, and l = 2.5 keeps 67.
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xrz z out vssr sky130_fd_pr__res_high_po w=10 l=2.5
.ends miller_follower_vref
