* Staircase DAC: res_high_po string and tap multiplexer (written by cells/staircase_dac.py)

* input level shifter, 0/vdda to 0/vddr
.subckt staircase_dac_shift in q qb vb vddr vssr
* The second input device is common-gate from vb, so the shifter needs no vdda
* and draws no static current.
xm1 a in vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 b vb in vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-ups of 1/0.5 for a fast rising edge, still well below the 4 um pull-downs
xm3 a b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 b a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 q a vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 q a vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 qb b vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 qb b vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends staircase_dac_shift

.subckt staircase_dac_delay in q qb vddr vssr length=1 side=1
* Both outputs come from the one RC node, so the delay is the same for either edge. The
* cross-coupled NOR pair lets an output rise only once the other has fallen, so two tap
* switches of a row never short the string.
xm1 x in vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 x in vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 x xd vssr sky130_fd_pr__res_high_po_0p35 l={length}
xc1 xd vssr sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xm3 y xd vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 y xd vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 yb y vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 yb y vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq1 q_m yb vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmq2 q qb q_m vddr sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmq3 q yb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq4 q qb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqb1 qb_m y vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmqb2 qb q qb_m vddr sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmqb3 qb y vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqb4 qb q vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends staircase_dac_delay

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

.subckt staircase_dac level0 even1 even2 even3 even4 odd1 odd2 odd3 odd4 range az out vref vrefc va feed rtop top vddr vssr

* shifter gate bias, about 1.8 V
xmb1 vb vssr vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2 vb vb nb vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3 nb nb vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control inputs
xss0 level0 s0 s0_n vb vddr vssr staircase_dac_shift
xse1 even1 e1_s e1_s_n vb vddr vssr staircase_dac_shift
xde1 e1_s e1 e1_n vddr vssr staircase_dac_delay length=10 side=7
xse2 even2 e2_s e2_s_n vb vddr vssr staircase_dac_shift
xde2 e2_s e2 e2_n vddr vssr staircase_dac_delay length=10 side=7
xse3 even3 e3_s e3_s_n vb vddr vssr staircase_dac_shift
xde3 e3_s e3 e3_n vddr vssr staircase_dac_delay length=10 side=7
xse4 even4 e4_s e4_s_n vb vddr vssr staircase_dac_shift
xde4 e4_s e4 e4_n vddr vssr staircase_dac_delay length=10 side=7
xso1 odd1 o1_s o1_s_n vb vddr vssr staircase_dac_shift
xdo1 o1_s o1 o1_n vddr vssr staircase_dac_delay length=10 side=7
xso2 odd2 o2_s o2_s_n vb vddr vssr staircase_dac_shift
xdo2 o2_s o2 o2_n vddr vssr staircase_dac_delay length=10 side=7
xso3 odd3 o3_s o3_s_n vb vddr vssr staircase_dac_shift
xdo3 o3_s o3 o3_n vddr vssr staircase_dac_delay length=10 side=7
xso4 odd4 o4_s o4_s_n vb vddr vssr staircase_dac_shift
xdo4 o4_s o4 o4_n vddr vssr staircase_dac_delay length=10 side=7
xsrb range rb rb_n vb vddr vssr staircase_dac_shift
xsaz az az az_n vb vddr vssr staircase_dac_shift

* Two buses, even and odd levels. The sequencer moves a bus's code only while the other
* bus drives the follower, so the tap multiplexer never switches the bus in use.

* even bus row lines, code bits 4 to 2 and range
xrea0 e4 e3 e2 rb row_ea0 vddr vssr staircase_dac_nor4
xrea1 e4 e3 e2_n rb row_ea1 vddr vssr staircase_dac_nor4
xrea2 e4 e3_n e2 rb row_ea2 vddr vssr staircase_dac_nor4
xrea3 e4 e3_n e2_n rb row_ea3 vddr vssr staircase_dac_nor4
xrea4 e4_n e3 e2 rb row_ea4 vddr vssr staircase_dac_nor4
xreb0 e4 e3 e2 rb_n row_eb0 vddr vssr staircase_dac_nor4
xreb1 e4 e3 e2_n rb_n row_eb1 vddr vssr staircase_dac_nor4
xreb2 e4 e3_n e2 rb_n row_eb2 vddr vssr staircase_dac_nor4
xreb3 e4 e3_n e2_n rb_n row_eb3 vddr vssr staircase_dac_nor4
xreb4 e4_n e3 e2 rb_n row_eb4 vddr vssr staircase_dac_nor4

* even bus tap switches, each on its own row and column decode
* Only the chosen tap switch of a bus is on, so the other row nodes float and draw no
* charge from the string when a code bit moves.
xiea0 row_ea0 row_ea0 row_ea0_n vddr vssr staircase_dac_nor2
xgea0 row_ea0_n e1 tap_ea0 vddr vssr staircase_dac_nor2
xmtea0 bus_ea0 tap_ea0 u20 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgea2 row_ea0_n e1_n tap_ea2 vddr vssr staircase_dac_nor2
xmtea2 bus_ea0 tap_ea2 u24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrea0 bus_e row_ea0 bus_ea0 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiea1 row_ea1 row_ea1 row_ea1_n vddr vssr staircase_dac_nor2
xgea4 row_ea1_n e1 tap_ea4 vddr vssr staircase_dac_nor2
xmtea4 bus_ea1 tap_ea4 u28 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgea6 row_ea1_n e1_n tap_ea6 vddr vssr staircase_dac_nor2
xmtea6 bus_ea1 tap_ea6 u32 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrea1 bus_e row_ea1 bus_ea1 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiea2 row_ea2 row_ea2 row_ea2_n vddr vssr staircase_dac_nor2
xgea8 row_ea2_n e1 tap_ea8 vddr vssr staircase_dac_nor2
xmtea8 bus_ea2 tap_ea8 u36 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgea10 row_ea2_n e1_n tap_ea10 vddr vssr staircase_dac_nor2
xmtea10 bus_ea2 tap_ea10 u40 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrea2 bus_e row_ea2 bus_ea2 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiea3 row_ea3 row_ea3 row_ea3_n vddr vssr staircase_dac_nor2
xgea12 row_ea3_n e1 tap_ea12 vddr vssr staircase_dac_nor2
xmtea12 bus_ea3 tap_ea12 u44 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgea14 row_ea3_n e1_n tap_ea14 vddr vssr staircase_dac_nor2
xmtea14 bus_ea3 tap_ea14 u48 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrea3 bus_e row_ea3 bus_ea3 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiea4 row_ea4 row_ea4 row_ea4_n vddr vssr staircase_dac_nor2
xgea16 row_ea4_n e1 tap_ea16 vddr vssr staircase_dac_nor2
xmtea16 bus_ea4 tap_ea16 u52 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrea4 bus_e row_ea4 bus_ea4 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xieb0 row_eb0 row_eb0 row_eb0_n vddr vssr staircase_dac_nor2
xgeb0 row_eb0_n e1 tap_eb0 vddr vssr staircase_dac_nor2
xmteb0 bus_eb0 tap_eb0 u20 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgeb2 row_eb0_n e1_n tap_eb2 vddr vssr staircase_dac_nor2
xmteb2 bus_eb0 tap_eb2 u22 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmreb0 bus_e row_eb0 bus_eb0 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xieb1 row_eb1 row_eb1 row_eb1_n vddr vssr staircase_dac_nor2
xgeb4 row_eb1_n e1 tap_eb4 vddr vssr staircase_dac_nor2
xmteb4 bus_eb1 tap_eb4 u24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgeb6 row_eb1_n e1_n tap_eb6 vddr vssr staircase_dac_nor2
xmteb6 bus_eb1 tap_eb6 u26 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmreb1 bus_e row_eb1 bus_eb1 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xieb2 row_eb2 row_eb2 row_eb2_n vddr vssr staircase_dac_nor2
xgeb8 row_eb2_n e1 tap_eb8 vddr vssr staircase_dac_nor2
xmteb8 bus_eb2 tap_eb8 u28 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgeb10 row_eb2_n e1_n tap_eb10 vddr vssr staircase_dac_nor2
xmteb10 bus_eb2 tap_eb10 u30 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmreb2 bus_e row_eb2 bus_eb2 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xieb3 row_eb3 row_eb3 row_eb3_n vddr vssr staircase_dac_nor2
xgeb12 row_eb3_n e1 tap_eb12 vddr vssr staircase_dac_nor2
xmteb12 bus_eb3 tap_eb12 u32 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgeb14 row_eb3_n e1_n tap_eb14 vddr vssr staircase_dac_nor2
xmteb14 bus_eb3 tap_eb14 u34 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmreb3 bus_e row_eb3 bus_eb3 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xieb4 row_eb4 row_eb4 row_eb4_n vddr vssr staircase_dac_nor2
xgeb16 row_eb4_n e1 tap_eb16 vddr vssr staircase_dac_nor2
xmteb16 bus_eb4 tap_eb16 u36 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmreb4 bus_e row_eb4 bus_eb4 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* odd bus row lines, code bits 4 to 2 and range
xroa0 o4 o3 o2 rb row_oa0 vddr vssr staircase_dac_nor4
xroa1 o4 o3 o2_n rb row_oa1 vddr vssr staircase_dac_nor4
xroa2 o4 o3_n o2 rb row_oa2 vddr vssr staircase_dac_nor4
xroa3 o4 o3_n o2_n rb row_oa3 vddr vssr staircase_dac_nor4
xroa4 o4_n o3 o2 rb row_oa4 vddr vssr staircase_dac_nor4
xroa7 o4_n o3_n o2_n rb row_oa7 vddr vssr staircase_dac_nor4
xrob0 o4 o3 o2 rb_n row_ob0 vddr vssr staircase_dac_nor4
xrob1 o4 o3 o2_n rb_n row_ob1 vddr vssr staircase_dac_nor4
xrob2 o4 o3_n o2 rb_n row_ob2 vddr vssr staircase_dac_nor4
xrob3 o4 o3_n o2_n rb_n row_ob3 vddr vssr staircase_dac_nor4
xrob4 o4_n o3 o2 rb_n row_ob4 vddr vssr staircase_dac_nor4
xrob7 o4_n o3_n o2_n rb_n row_ob7 vddr vssr staircase_dac_nor4

* odd bus tap switches, each on its own row and column decode
* Only the chosen tap switch of a bus is on, so the other row nodes float and draw no
* charge from the string when a code bit moves.
xioa0 row_oa0 row_oa0 row_oa0_n vddr vssr staircase_dac_nor2
xgoa1 row_oa0_n o1 tap_oa1 vddr vssr staircase_dac_nor2
xmtoa1 bus_oa0 tap_oa1 u22 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgoa3 row_oa0_n o1_n tap_oa3 vddr vssr staircase_dac_nor2
xmtoa3 bus_oa0 tap_oa3 u26 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmroa0 bus_o row_oa0 bus_oa0 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xioa1 row_oa1 row_oa1 row_oa1_n vddr vssr staircase_dac_nor2
xgoa5 row_oa1_n o1 tap_oa5 vddr vssr staircase_dac_nor2
xmtoa5 bus_oa1 tap_oa5 u30 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgoa7 row_oa1_n o1_n tap_oa7 vddr vssr staircase_dac_nor2
xmtoa7 bus_oa1 tap_oa7 u34 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmroa1 bus_o row_oa1 bus_oa1 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xioa2 row_oa2 row_oa2 row_oa2_n vddr vssr staircase_dac_nor2
xgoa9 row_oa2_n o1 tap_oa9 vddr vssr staircase_dac_nor2
xmtoa9 bus_oa2 tap_oa9 u38 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgoa11 row_oa2_n o1_n tap_oa11 vddr vssr staircase_dac_nor2
xmtoa11 bus_oa2 tap_oa11 u42 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmroa2 bus_o row_oa2 bus_oa2 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xioa3 row_oa3 row_oa3 row_oa3_n vddr vssr staircase_dac_nor2
xgoa13 row_oa3_n o1 tap_oa13 vddr vssr staircase_dac_nor2
xmtoa13 bus_oa3 tap_oa13 u46 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgoa15 row_oa3_n o1_n tap_oa15 vddr vssr staircase_dac_nor2
xmtoa15 bus_oa3 tap_oa15 u50 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmroa3 bus_o row_oa3 bus_oa3 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xioa4 row_oa4 row_oa4 row_oa4_n vddr vssr staircase_dac_nor2
xgoa17 row_oa4_n o1 tap_oa17 vddr vssr staircase_dac_nor2
xmtoa17 bus_oa4 tap_oa17 top vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmroa4 bus_o row_oa4 bus_oa4 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xioa7 row_oa7 row_oa7 row_oa7_n vddr vssr staircase_dac_nor2
xgoa31 row_oa7_n o1_n tap_oa31 vddr vssr staircase_dac_nor2
xmtoa31 bus_oa7 tap_oa31 u21h vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmroa7 bus_o row_oa7 bus_oa7 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiob0 row_ob0 row_ob0 row_ob0_n vddr vssr staircase_dac_nor2
xgob1 row_ob0_n o1 tap_ob1 vddr vssr staircase_dac_nor2
xmtob1 bus_ob0 tap_ob1 u21 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgob3 row_ob0_n o1_n tap_ob3 vddr vssr staircase_dac_nor2
xmtob3 bus_ob0 tap_ob3 u23 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrob0 bus_o row_ob0 bus_ob0 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiob1 row_ob1 row_ob1 row_ob1_n vddr vssr staircase_dac_nor2
xgob5 row_ob1_n o1 tap_ob5 vddr vssr staircase_dac_nor2
xmtob5 bus_ob1 tap_ob5 u25 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgob7 row_ob1_n o1_n tap_ob7 vddr vssr staircase_dac_nor2
xmtob7 bus_ob1 tap_ob7 u27 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrob1 bus_o row_ob1 bus_ob1 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiob2 row_ob2 row_ob2 row_ob2_n vddr vssr staircase_dac_nor2
xgob9 row_ob2_n o1 tap_ob9 vddr vssr staircase_dac_nor2
xmtob9 bus_ob2 tap_ob9 u29 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgob11 row_ob2_n o1_n tap_ob11 vddr vssr staircase_dac_nor2
xmtob11 bus_ob2 tap_ob11 u31 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrob2 bus_o row_ob2 bus_ob2 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiob3 row_ob3 row_ob3 row_ob3_n vddr vssr staircase_dac_nor2
xgob13 row_ob3_n o1 tap_ob13 vddr vssr staircase_dac_nor2
xmtob13 bus_ob3 tap_ob13 u33 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgob15 row_ob3_n o1_n tap_ob15 vddr vssr staircase_dac_nor2
xmtob15 bus_ob3 tap_ob15 u35 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrob3 bus_o row_ob3 bus_ob3 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiob4 row_ob4 row_ob4 row_ob4_n vddr vssr staircase_dac_nor2
xgob17 row_ob4_n o1 tap_ob17 vddr vssr staircase_dac_nor2
xmtob17 bus_ob4 tap_ob17 u37 vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrob4 bus_o row_ob4 bus_ob4 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiob7 row_ob7 row_ob7 row_ob7_n vddr vssr staircase_dac_nor2
xgob31 row_ob7_n o1_n tap_ob31 vddr vssr staircase_dac_nor2
xmtob31 bus_ob7 tap_ob31 u20t vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrob7 bus_o row_ob7 bus_ob7 vssr sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bus select delay
* The select waits for a fixed RC so that RAMP_C holds still for 1 ns after the level
* change, while the deciding column's S_h opens.
xds0 s0 r_n r vddr vssr staircase_dac_delay length=1.5 side=4

* select drivers, make before break on the way up
* Each switch turns on through a strong device and off through a weak one, so both buses
* drive the follower input for a moment and it only ever moves towards the new level.
* The gated devices sit next to the select lines and the r and r_n devices next to the
* rails, so the edges of r and r_n don't reach the switch gates early.
xmno1 sel_o r vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmno2 sel_o r vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmne1 sel_e r_n vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmne2 sel_e down sel_e_m vddr sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne3 sel_e_m r_n vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* break before make on the way down
* Every step down lands on level 0 of the even bus, where a switch that turns on kicks the
* follower input up by 5 to 10 mV before it conducts. For these steps the odd switch is cut
* off first, and the even one turns on once sel_o is below about 1 V.
xdown e1 e2 e3 e4 down vddr vssr staircase_dac_nor4
xmno3 sel_o down sel_o_m vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno4 sel_o_m r vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low threshold: long, narrow pull-down
xmk1 odd_off sel_o vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 odd_off sel_o vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk3 odd_off_n odd_off vssr vssr sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk4 odd_off_n odd_off vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne4 sel_e odd_off_n sel_e_wait vddr sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmne5 sel_e_wait r_n vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bus select switches
* NMOS only: a PMOS half has tens of kohm at the top level, and its gate edge kicked the
* follower input against the step by up to 6 mV above 1 V.
xmse1 out sel_e bus_e vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmso1 out sel_o bus_o vssr sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw1 out vssr 20f
cw2 bus_e vssr 20f
cw3 bus_o vssr 20f

* VREFC: the VREF tap during auto-zero, half a coarse step below it otherwise
xq0 az rb vc_a vddr vssr staircase_dac_nor2
xq1 az rb_n vc_b vddr vssr staircase_dac_nor2
xmq0 vrefc az r24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq1 vrefc vc_a r23 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq2 vrefc vc_b r23h vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C.V.f voltage, twelve coarse steps
xmv0 va rb_n u24 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv1 va rb u12 vssr sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF tap filter, 110 ns, against the reference string's thermal noise
xrf r24 vref vssr sky130_fd_pr__res_high_po_0p35 l=9
xcf vref vssr sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* top follower
* A current-fed top sagged by 0.3 to 2.2 mV over a conversion, because the buses and the
* follower input store the charge that every step takes from the taps. The native follower
* holds the top at about 50 ohm, and without tap capacitors nothing on the string keeps a
* disturbance beyond a nanosecond. The replica diode carries the reference string's current,
* so the top follows the reference top and the full scale still follows res_high_po.
xnd feed feed rtop vssr sky130_fd_pr__nfet_05v0_nvt w=400 l=1 nf=40 ad=116 as=116 pd=800.6 ps=800.6
xnf vddr feed top vssr sky130_fd_pr__nfet_05v0_nvt w=800 l=1 nf=80 ad=232 as=232 pd=1601 ps=1601
* The pass device's gate capacitance carries every kick on the top into the replica,
* whose own string takes about 15 ns to recover, so its gate is held by a capacitor.
* 10 pF, because it charges through the reference string at power-up.
xcg feed vssr sky130_fd_pr__cap_mim_m3_1 w=71 l=71
* top decoupling, for the edges faster than the follower
xct top vssr sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* string, 12.5 ohm units at 2 mA
* Auto-zero taps: three quarters of unit 20 for range B, half of unit 21 for range A.
xru0 vssr u1 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru1 u1 u2 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru2 u2 u3 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru3 u3 u4 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru4 u4 u5 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru5 u5 u6 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru6 u6 u7 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru7 u7 u8 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru8 u8 u9 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru9 u9 u10 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru10 u10 u11 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru11 u11 u12 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru12 u12 u13 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru13 u13 u14 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru14 u14 u15 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru15 u15 u16 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru16 u16 u17 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru17 u17 u18 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru18 u18 u19 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru19 u19 u20 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru20a u20 u20q vssr sky130_fd_pr__res_high_po w=320 l=1.809
xru20b u20q u20h vssr sky130_fd_pr__res_high_po w=320 l=1.809
xru20c u20h u20t vssr sky130_fd_pr__res_high_po w=320 l=1.809
xru20d u20t u21 vssr sky130_fd_pr__res_high_po w=320 l=1.809
xru21a u21 u21h vssr sky130_fd_pr__res_high_po w=160 l=1.811
xru21b u21h u22 vssr sky130_fd_pr__res_high_po w=160 l=1.811
xru22 u22 u23 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru23 u23 u24 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru24 u24 u25 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru25 u25 u26 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru26 u26 u27 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru27 u27 u28 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru28 u28 u29 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru29 u29 u30 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru30 u30 u31 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru31 u31 u32 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru32 u32 u33 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru33 u33 u34 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru34 u34 u35 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru35 u35 u36 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru36 u36 u37 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru37 u37 u38 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru38 u38 u39 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru39 u39 u40 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru40 u40 u41 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru41 u41 u42 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru42 u42 u43 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru43 u43 u44 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru44 u44 u45 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru45 u45 u46 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru46 u46 u47 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru47 u47 u48 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru48 u48 u49 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru49 u49 u50 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru50 u50 u51 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru51 u51 u52 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru52 u52 u53 vssr sky130_fd_pr__res_high_po w=80 l=1.815
xru53 u53 top vssr sky130_fd_pr__res_high_po w=80 l=1.815

* reference string for VREF and VREFC, five parallel 125 ohm units at 1 mA
* Nothing switches on it during a conversion. VREFC of range B: half of unit 23.
xrr0_0 vssr r1 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr0_1 vssr r1 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr0_2 vssr r1 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr0_3 vssr r1 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr0_4 vssr r1 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr1_0 r1 r2 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr1_1 r1 r2 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr1_2 r1 r2 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr1_3 r1 r2 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr1_4 r1 r2 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr2_0 r2 r3 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr2_1 r2 r3 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr2_2 r2 r3 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr2_3 r2 r3 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr2_4 r2 r3 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr3_0 r3 r4 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr3_1 r3 r4 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr3_2 r3 r4 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr3_3 r3 r4 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr3_4 r3 r4 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr4_0 r4 r5 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr4_1 r4 r5 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr4_2 r4 r5 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr4_3 r4 r5 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr4_4 r4 r5 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr5_0 r5 r6 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr5_1 r5 r6 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr5_2 r5 r6 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr5_3 r5 r6 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr5_4 r5 r6 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr6_0 r6 r7 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr6_1 r6 r7 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr6_2 r6 r7 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr6_3 r6 r7 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr6_4 r6 r7 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr7_0 r7 r8 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr7_1 r7 r8 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr7_2 r7 r8 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr7_3 r7 r8 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr7_4 r7 r8 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr8_0 r8 r9 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr8_1 r8 r9 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr8_2 r8 r9 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr8_3 r8 r9 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr8_4 r8 r9 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr9_0 r9 r10 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr9_1 r9 r10 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr9_2 r9 r10 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr9_3 r9 r10 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr9_4 r9 r10 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr10_0 r10 r11 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr10_1 r10 r11 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr10_2 r10 r11 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr10_3 r10 r11 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr10_4 r10 r11 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr11_0 r11 r12 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr11_1 r11 r12 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr11_2 r11 r12 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr11_3 r11 r12 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr11_4 r11 r12 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr12_0 r12 r13 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr12_1 r12 r13 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr12_2 r12 r13 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr12_3 r12 r13 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr12_4 r12 r13 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr13_0 r13 r14 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr13_1 r13 r14 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr13_2 r13 r14 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr13_3 r13 r14 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr13_4 r13 r14 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr14_0 r14 r15 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr14_1 r14 r15 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr14_2 r14 r15 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr14_3 r14 r15 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr14_4 r14 r15 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr15_0 r15 r16 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr15_1 r15 r16 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr15_2 r15 r16 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr15_3 r15 r16 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr15_4 r15 r16 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr16_0 r16 r17 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr16_1 r16 r17 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr16_2 r16 r17 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr16_3 r16 r17 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr16_4 r16 r17 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr17_0 r17 r18 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr17_1 r17 r18 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr17_2 r17 r18 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr17_3 r17 r18 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr17_4 r17 r18 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr18_0 r18 r19 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr18_1 r18 r19 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr18_2 r18 r19 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr18_3 r18 r19 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr18_4 r18 r19 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr19_0 r19 r20 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr19_1 r19 r20 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr19_2 r19 r20 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr19_3 r19 r20 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr19_4 r19 r20 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr20_0 r20 r21 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr20_1 r20 r21 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr20_2 r20 r21 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr20_3 r20 r21 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr20_4 r20 r21 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr21_0 r21 r22 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr21_1 r21 r22 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr21_2 r21 r22 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr21_3 r21 r22 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr21_4 r21 r22 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr22_0 r22 r23 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr22_1 r22 r23 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr22_2 r22 r23 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr22_3 r22 r23 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr22_4 r22 r23 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr23a_0 r23 r23h vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23a_1 r23 r23h vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23a_2 r23 r23h vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23a_3 r23 r23h vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23a_4 r23 r23h vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23b_0 r23h r24 vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23b_1 r23h r24 vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23b_2 r23h r24 vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23b_3 r23h r24 vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr23b_4 r23h r24 vssr sky130_fd_pr__res_high_po w=16 l=1.811
xrr24_0 r24 r25 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr24_1 r24 r25 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr24_2 r24 r25 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr24_3 r24 r25 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr24_4 r24 r25 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr25_0 r25 r26 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr25_1 r25 r26 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr25_2 r25 r26 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr25_3 r25 r26 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr25_4 r25 r26 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr26_0 r26 r27 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr26_1 r26 r27 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr26_2 r26 r27 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr26_3 r26 r27 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr26_4 r26 r27 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr27_0 r27 r28 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr27_1 r27 r28 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr27_2 r27 r28 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr27_3 r27 r28 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr27_4 r27 r28 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr28_0 r28 r29 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr28_1 r28 r29 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr28_2 r28 r29 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr28_3 r28 r29 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr28_4 r28 r29 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr29_0 r29 r30 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr29_1 r29 r30 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr29_2 r29 r30 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr29_3 r29 r30 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr29_4 r29 r30 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr30_0 r30 r31 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr30_1 r30 r31 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr30_2 r30 r31 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr30_3 r30 r31 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr30_4 r30 r31 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr31_0 r31 r32 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr31_1 r31 r32 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr31_2 r31 r32 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr31_3 r31 r32 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr31_4 r31 r32 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr32_0 r32 r33 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr32_1 r32 r33 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr32_2 r32 r33 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr32_3 r32 r33 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr32_4 r32 r33 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr33_0 r33 r34 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr33_1 r33 r34 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr33_2 r33 r34 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr33_3 r33 r34 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr33_4 r33 r34 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr34_0 r34 r35 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr34_1 r34 r35 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr34_2 r34 r35 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr34_3 r34 r35 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr34_4 r34 r35 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr35_0 r35 r36 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr35_1 r35 r36 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr35_2 r35 r36 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr35_3 r35 r36 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr35_4 r35 r36 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr36_0 r36 r37 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr36_1 r36 r37 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr36_2 r36 r37 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr36_3 r36 r37 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr36_4 r36 r37 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr37_0 r37 r38 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr37_1 r37 r38 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr37_2 r37 r38 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr37_3 r37 r38 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr37_4 r37 r38 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr38_0 r38 r39 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr38_1 r38 r39 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr38_2 r38 r39 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr38_3 r38 r39 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr38_4 r38 r39 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr39_0 r39 r40 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr39_1 r39 r40 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr39_2 r39 r40 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr39_3 r39 r40 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr39_4 r39 r40 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr40_0 r40 r41 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr40_1 r40 r41 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr40_2 r40 r41 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr40_3 r40 r41 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr40_4 r40 r41 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr41_0 r41 r42 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr41_1 r41 r42 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr41_2 r41 r42 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr41_3 r41 r42 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr41_4 r41 r42 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr42_0 r42 r43 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr42_1 r42 r43 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr42_2 r42 r43 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr42_3 r42 r43 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr42_4 r42 r43 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr43_0 r43 r44 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr43_1 r43 r44 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr43_2 r43 r44 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr43_3 r43 r44 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr43_4 r43 r44 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr44_0 r44 r45 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr44_1 r44 r45 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr44_2 r44 r45 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr44_3 r44 r45 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr44_4 r44 r45 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr45_0 r45 r46 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr45_1 r45 r46 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr45_2 r45 r46 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr45_3 r45 r46 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr45_4 r45 r46 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr46_0 r46 r47 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr46_1 r46 r47 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr46_2 r46 r47 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr46_3 r46 r47 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr46_4 r46 r47 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr47_0 r47 r48 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr47_1 r47 r48 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr47_2 r47 r48 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr47_3 r47 r48 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr47_4 r47 r48 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr48_0 r48 r49 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr48_1 r48 r49 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr48_2 r48 r49 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr48_3 r48 r49 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr48_4 r48 r49 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr49_0 r49 r50 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr49_1 r49 r50 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr49_2 r49 r50 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr49_3 r49 r50 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr49_4 r49 r50 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr50_0 r50 r51 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr50_1 r50 r51 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr50_2 r50 r51 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr50_3 r50 r51 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr50_4 r50 r51 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr51_0 r51 r52 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr51_1 r51 r52 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr51_2 r51 r52 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr51_3 r51 r52 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr51_4 r51 r52 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr52_0 r52 r53 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr52_1 r52 r53 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr52_2 r52 r53 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr52_3 r52 r53 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr52_4 r52 r53 vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr53_0 r53 rtop vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr53_1 r53 rtop vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr53_2 r53 rtop vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr53_3 r53 rtop vssr sky130_fd_pr__res_high_po w=8 l=1.815
xrr53_4 r53 rtop vssr sky130_fd_pr__res_high_po w=8 l=1.815
.ends staircase_dac
