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
* 2.7 pF and about 400 ohm settle a 50 mV step into the bank to 78 uV in 8 ns
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xrz z out vssr sky130_fd_pr__res_high_po w=10 l=12
.ends miller_follower
