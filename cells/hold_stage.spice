* Hold stage: track switch S_h, Cc, Ch and the plate switches

.subckt hold_stage sum ramp_c ramp_f vref hold hold_n vdda vssa

* fast path from hold
xm1 hold_x hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 hold_x hold vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 fast hold_x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 fast hold_x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow path from hold_n
* Long channels make this path several gate delays slower than the fast one,
* which orders the switches: S_h opens, B leaves VREF, then B meets RAMP_F,
* and the reverse on release.
xm5 hold_y hold_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 hold_y hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 slow hold_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 slow hold_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 late slow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 late slow vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track enable, NOR(fast, late)
xm11 track_m fast vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 track late track_m vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 track fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 track late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 track_n track vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 track_n track vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine enable, AND(fast, late)
xm17 fine_n fast vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 fine_n late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 fine_n fast fine_m vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm20 fine_m late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm21 fine fine_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm22 fine fine_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track switch S_h, RAMP_C to H
* LVT halves, sized for slow and cold at 1.62 V: mid-range levels near 0.9 V leave
* both halves weak there, and H must settle within the 5 ns from a staircase step
* to the next rising edge.
xm23 ramp_c track h vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm24 ramp_c track_n h vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dummies on H, switched the other way
* Each is half its switch. Smaller ones let the pedestal rise about 10 counts at X from level 1
* to 16, which pushed late fine trips past the window. With these it moves by 0.1 count from one
* level to the next up to level 9, and rises 1.5 counts from level 9 to 17 (benches/hold_levels.sp).
* The PMOS dummy's channel forms between about 0.6 and 1 V and adds 2 % to C_H, so k falls
* from level 1 to level 10; the integrator's trim takes up one k, and the rest stays an error.
xm27 h track_n h vssa sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm28 h track h vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* plate switches, B to VREF while tracking and to RAMP_F while holding
xm25 vref slow b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm26 ramp_f fine b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cc 169 fF, Ch 117 fF
* k = Ch / C_H is 0.5605 at level 1 and 0.5501 from level 10 up at tt, with 20 fF on X
* (benches/hold_levels.sp).
xc1 h sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xc2 h b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* estimated wire loads
c1 h vssa 3f
c2 b vssa 2f
.ends hold_stage
