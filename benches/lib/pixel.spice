* Bench pixel: 5 V source follower on vpix and a 2 pF column line

.subckt pixel gate col vpix vssa
xm1 vpix gate col vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* column line
c1 col vssa 2p
.ends pixel
