* Lumped bank: the other columns' loads on the shared lines, switching with column 0

.subckt bank hold az ramp_c ramp_f vref vrefc vx vdda vssa columns=248

* controls, driven from column 0's hold and the shared az
xm1 hold_n hold vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 hold_n hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 hold_b hold_n vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 hold_b hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7 az_n az vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 az_n az vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm9 az_b az_n vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm10 az_b az_n vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* slow copy of hold, which orders the plate switches as in hold_stage
xm16 late_n hold_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm17 late_n hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm18 late late_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 late late_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* track = NOR(hold_b, late): S_h and the VREF plate switches
xm20 track_m hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129
xm21 track late track_m vdda sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129
xm22 track hold_b vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm23 track late vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm24 track_n track vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm25 track_n track vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* fine = AND(hold_b, late): the RAMP_F plate switches
xm26 fine_n hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm27 fine_n late vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm28 fine_n hold_b fine_m vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm29 fine_m late vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm30 fine fine_n vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm31 fine fine_n vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hold nodes: track switches, Ch to the plates and the rest of C_H
xm11 ramp_c track h vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={columns}
xm12 ramp_c track_n h vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={columns}
xc1 h b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 m={columns}
* the rest of C_H (222 fF at tt) beside Ch
xc2 h vssa sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 m={columns}

* plates: VREF while tracking, RAMP_F while holding
xm13 vref track b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={columns}
xm14 ramp_f fine b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={columns}

* compensating capacitors, Cq in series with the reference node
xc3 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={columns}

* summing nodes during auto-zero
xm15 vx az_b x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={columns}
xc4 x vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m={columns}
.ends bank
