* Two-stage Miller follower on vddr
.subckt miller_follower in out vbias vddr vssr

* input pair, in on the output side of the mirror
xm1 d1 out tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=800.6 ps=800.6
xm2 o1 in tail vddr sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=800.6 ps=800.6
xm3 d1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.6 ps=200.6
xm4 o1 d1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.6 ps=200.6

* 1 mA tail, 20 units of the bias diode
xm5 tail vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.6 ps=200.6

* output stage, 16 times the mirror's density for zero systematic offset
xm6 out o1 vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1600 l=0.5 nf=80 ad=464 as=464 pd=3200.6 ps=3200.6
xm7 out vbias vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 nf=80 ad=232 as=232 pd=1600.6 ps=1600.6

* Miller compensation with a zero-nulling resistor
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xrz z out vssr sky130_fd_pr__res_high_po w=10 l=4
.ends miller_follower
