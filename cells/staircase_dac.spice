* Staircase DAC: res_high_po string and tap multiplexer (written by cells/staircase_dac.py)

* input level shifter, 0/vdda to 0/vddr
.subckt staircase_dac_shift in q qb vb vddr vssr
* The second input device is common-gate from vb, so the shifter needs no vdda
* and draws no static current.
xm1 a in vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 b vb in vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 a b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 b a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 q a vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 q a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 qb b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 qb b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends staircase_dac_shift

.subckt staircase_dac_nor2 a b y vddr vssr
xm1 m a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 y b m vddr sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 y a vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 y b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends staircase_dac_nor2

.subckt staircase_dac_nor4 a b c d y vddr vssr
xm1 m1 a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 m2 b m1 vddr sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3 m3 c m2 vddr sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 y d m3 vddr sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5 y a vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 y b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 y c vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 y d vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends staircase_dac_nor4

.subckt staircase_dac level0 level1 level2 level3 level4 range az out vref vrefc va top vddr vssr

* shifter gate bias, about 1.8 V
xmb1 vb vssr vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2 vb vb nb vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3 nb nb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control inputs
xsb0 level0 b0 b0_n vb vddr vssr staircase_dac_shift
xsb1 level1 b1 b1_n vb vddr vssr staircase_dac_shift
xsb2 level2 b2 b2_n vb vddr vssr staircase_dac_shift
xsb3 level3 b3 b3_n vb vddr vssr staircase_dac_shift
xsb4 level4 b4 b4_n vb vddr vssr staircase_dac_shift
xsrb range rb rb_n vb vddr vssr staircase_dac_shift
xsaz az az az_n vb vddr vssr staircase_dac_shift

* column lines, level bits 1 and 0
xc0 b1 b0 col0 vddr vssr staircase_dac_nor2
xc1 b1 b0_n col1 vddr vssr staircase_dac_nor2
xc2 b1_n b0 col2 vddr vssr staircase_dac_nor2
xc3 b1_n b0_n col3 vddr vssr staircase_dac_nor2

* row lines, level bits 4 to 2 and range
xra0 b4 b3 b2 rb row_a0 vddr vssr staircase_dac_nor4
xra1 b4 b3 b2_n rb row_a1 vddr vssr staircase_dac_nor4
xra2 b4 b3_n b2 rb row_a2 vddr vssr staircase_dac_nor4
xra3 b4 b3_n b2_n rb row_a3 vddr vssr staircase_dac_nor4
xra4 b4_n b3 b2 rb row_a4 vddr vssr staircase_dac_nor4
xra7 b4_n b3_n b2_n rb row_a7 vddr vssr staircase_dac_nor4
xrb0 b4 b3 b2 rb_n row_b0 vddr vssr staircase_dac_nor4
xrb1 b4 b3 b2_n rb_n row_b1 vddr vssr staircase_dac_nor4
xrb2 b4 b3_n b2 rb_n row_b2 vddr vssr staircase_dac_nor4
xrb3 b4 b3_n b2_n rb_n row_b3 vddr vssr staircase_dac_nor4
xrb4 b4_n b3 b2 rb_n row_b4 vddr vssr staircase_dac_nor4
xrb7 b4_n b3_n b2_n rb_n row_b7 vddr vssr staircase_dac_nor4

* tap switches, two in series
xmta0 bus_a0 col0 u20 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta1 bus_a0 col1 u22 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta2 bus_a0 col2 u24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta3 bus_a0 col3 u26 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra0 out row_a0 bus_a0 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmta4 bus_a1 col0 u28 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta5 bus_a1 col1 u30 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta6 bus_a1 col2 u32 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta7 bus_a1 col3 u34 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra1 out row_a1 bus_a1 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmta8 bus_a2 col0 u36 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta9 bus_a2 col1 u38 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta10 bus_a2 col2 u40 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta11 bus_a2 col3 u42 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra2 out row_a2 bus_a2 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmta12 bus_a3 col0 u44 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta13 bus_a3 col1 u46 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta14 bus_a3 col2 u48 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta15 bus_a3 col3 u50 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra3 out row_a3 bus_a3 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmta16 bus_a4 col0 u52 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmta17 bus_a4 col1 top vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra4 out row_a4 bus_a4 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmta31 bus_a7 col3 u21h vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra7 out row_a7 bus_a7 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtb0 bus_b0 col0 u20 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb1 bus_b0 col1 u21 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb2 bus_b0 col2 u22 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb3 bus_b0 col3 u23 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb0 out row_b0 bus_b0 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtb4 bus_b1 col0 u24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb5 bus_b1 col1 u25 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb6 bus_b1 col2 u26 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb7 bus_b1 col3 u27 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb1 out row_b1 bus_b1 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtb8 bus_b2 col0 u28 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb9 bus_b2 col1 u29 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb10 bus_b2 col2 u30 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb11 bus_b2 col3 u31 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb2 out row_b2 bus_b2 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtb12 bus_b3 col0 u32 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb13 bus_b3 col1 u33 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb14 bus_b3 col2 u34 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb15 bus_b3 col3 u35 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb3 out row_b3 bus_b3 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtb16 bus_b4 col0 u36 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb17 bus_b4 col1 u37 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb4 out row_b4 bus_b4 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtb31 bus_b7 col3 u20t vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb7 out row_b7 bus_b7 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VREFC: the VREF tap during auto-zero, half a coarse step below it otherwise
xq0 az rb vc_a vddr vssr staircase_dac_nor2
xq1 az rb_n vc_b vddr vssr staircase_dac_nor2
xmq0 vrefc az u24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq1 vrefc vc_a u23 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq2 vrefc vc_b u23h vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C.V.f voltage, twelve coarse steps
xmv0 va rb_n u24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv1 va rb u12 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF tap filter, 110 ns
* The multiplexer kicks every tap at each level change, and VREF must stay quiet.
xrf u24 vref vssr sky130_fd_pr__res_high_po_0p35 l=9
xcf vref vssr sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* top decoupling, so the taps see about half the string at high frequency
xct top vssr sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* string, 50 ohm units at 500 uA
* Auto-zero taps: three quarters of unit 20 for range B, half of unit 21 for range A.
* VREFC of range B: half of unit 23.
xru0 vssr u1 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru1 u1 u2 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru2 u2 u3 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru3 u3 u4 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru4 u4 u5 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru5 u5 u6 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru6 u6 u7 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru7 u7 u8 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru8 u8 u9 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru9 u9 u10 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru10 u10 u11 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru11 u11 u12 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru12 u12 u13 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru13 u13 u14 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru14 u14 u15 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru15 u15 u16 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru16 u16 u17 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru17 u17 u18 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru18 u18 u19 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru19 u19 u20 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru20a u20 u20q vssr sky130_fd_pr__res_high_po w=80 l=1.809
xru20b u20q u20h vssr sky130_fd_pr__res_high_po w=80 l=1.809
xru20c u20h u20t vssr sky130_fd_pr__res_high_po w=80 l=1.809
xru20d u20t u21 vssr sky130_fd_pr__res_high_po w=80 l=1.809
xru21a u21 u21h vssr sky130_fd_pr__res_high_po w=40 l=1.811
xru21b u21h u22 vssr sky130_fd_pr__res_high_po w=40 l=1.811
xru22 u22 u23 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru23a u23 u23h vssr sky130_fd_pr__res_high_po w=40 l=1.811
xru23b u23h u24 vssr sky130_fd_pr__res_high_po w=40 l=1.811
xru24 u24 u25 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru25 u25 u26 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru26 u26 u27 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru27 u27 u28 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru28 u28 u29 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru29 u29 u30 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru30 u30 u31 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru31 u31 u32 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru32 u32 u33 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru33 u33 u34 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru34 u34 u35 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru35 u35 u36 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru36 u36 u37 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru37 u37 u38 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru38 u38 u39 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru39 u39 u40 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru40 u40 u41 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru41 u41 u42 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru42 u42 u43 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru43 u43 u44 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru44 u44 u45 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru45 u45 u46 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru46 u46 u47 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru47 u47 u48 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru48 u48 u49 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru49 u49 u50 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru50 u50 u51 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru51 u51 u52 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru52 u52 u53 vssr sky130_fd_pr__res_high_po w=20 l=1.815
xru53 u53 top vssr sky130_fd_pr__res_high_po w=20 l=1.815
.ends staircase_dac
