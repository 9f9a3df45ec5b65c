* Column load: NMOS sink for the pixel line

.subckt column_load col vbn vssa
* 5 uA, five fingers of the vbn unit device
xm1 col vbn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends column_load
