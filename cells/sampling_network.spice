* Sampling network: column switch, Cs, Cx and the summing-node reset switch

.subckt sampling_network col sample az sum vx vdda vssa

* control buffers
xm1 sample_n sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 sample_n sample vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 sample_on sample_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 sample_on sample_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 az_n az vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 az_n az vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 az_on az_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 az_on az_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column switch S_col
* The column swings from 0.7 V to 1.5 V, so the PMOS half is LVT to keep the
* mid-range resistance low. Small devices keep the charge left on P near 1 mV,
* and P still settles in a tenth of the 120 ns sample.
xm9 col sample_on p vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm10 col sample_n p vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* summing-node switch S_x
* NMOS only: X sits at vx, and a small device keeps its charge injection near 0.3 mV.
xm11 sum az_on vx vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cs 450 fF, Cx 196 fF
* Cx against Cc sets the channel's gain: a coarse step at H balances 64 LSB of input at tt.
xc1 p vssa sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
xc2 p sum sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7

* estimated wire loads
c1 p vssa 3f
c2 sum vssa 8f
.ends sampling_network
