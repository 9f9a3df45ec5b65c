* Lumped bank: the other 248 columns' loads on the shared lines, switching with column 0

.subckt bank hold az ramp_c ramp_f vref vrefc vx vdda vssa

* controls, driven from column 0's hold and the shared az
xm1 hold_n hold vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 hold_n hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 hold_b hold_n vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 hold_b hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm5 track hold_b vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 track hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm7 az_n az vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 az_n az vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm9 az_b az_n vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm10 az_b az_n vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hold nodes: 248 track switches, Ch to the plates and the rest of C_H
xm11 ramp_c track h vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=248
xm12 ramp_c hold_b h vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=248
xc1 h b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 m=248
* the rest of C_H (222 fF at tt) beside Ch
xc2 h vssa sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 m=248

* plates: VREF while tracking, RAMP_F while holding
xm13 vref track b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=248
xm14 ramp_f hold_b b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=248

* compensating capacitors, Cq in series with the reference node
xc3 vrefc vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=248

* summing nodes during auto-zero
xm15 vx az_b x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=248
xc4 x vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=248
.ends bank
