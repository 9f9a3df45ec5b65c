* Two-stage Miller follower on vddr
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
* 2.7 pF and about 530 ohm; with 400 ohm RAMP_C still overshot by 0.4 mV 8 ns after a
* step at the top levels, where the string's edge arrives fastest.
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xrz z out vssr sky130_fd_pr__res_high_po w=10 l=16
.ends miller_follower

* VREF follower: the same loop with a stronger output stage and its own compensation
* The bank's Ch returns every RAMP_C step into VREF, and the recovery from that charge,
* not the step response, sets the stage. 16 mA and a 5 pF, 170 ohm compensation take
* VREF back within a few hundred uV by the deciding edge and keep 60 degrees.
.subckt miller_follower_vref in out vbias vddr vssr

* input pair, in on the output side of the mirror
xm1 d1 out tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=232 as=232 pd=1600.6 ps=1600.6
xm2 o1 in tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=232 as=232 pd=1600.6 ps=1600.6
xm3 d1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=400.6 ps=400.6
xm4 o1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=400.6 ps=400.6

* 1.8 mA tail, 40 units of the bias diode
xm5 tail vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=20 ad=58 as=58 pd=400.6 ps=400.6

* output stage, 18 units of the mirror's density for zero systematic offset
xm6 out o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=3600 l=0.5 nf=180 ad=1044 as=1044 pd=7200.6 ps=7200.6
xm7 out vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=1 nf=180 ad=522 as=522 pd=3600.6 ps=3600.6

* Miller compensation with a zero-nulling resistor
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrz z out vssr sky130_fd_pr__res_high_po w=10 l=5
.ends miller_follower_vref
