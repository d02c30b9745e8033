.subckt bairect_pswitch AC VOUT GATE WELL
* 1.6 mm at L = 0.5 um for a 12 ohm path with the NMOS pair, 25 um fingers
Xswitch VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1600 nf=64 ad=232 as=239.25 pd=1618.6 ps=1669.1
.ends
