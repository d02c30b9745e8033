.subckt bairect_pswitch AC VOUT GATE WELL
* 1.6 mm at L = 0.5 um for a 12 ohm path with the NMOS pair. The kit bins on
* the instance width, so the switch is split into 100 um instances of 4 fingers.
Xswitch1 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch2 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch3 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch4 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch5 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch6 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch7 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch8 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch9 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch10 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch11 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch12 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch13 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch14 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch15 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xswitch16 VOUT GATE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
.ends
