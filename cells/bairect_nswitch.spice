.subckt bairect_nswitch ACP ACN GND
* 1 mm a side. The gate is driven only by the conducting pin (about 1.9 V).
Xclampp1 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp2 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp3 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp4 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp5 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp6 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp7 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp8 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp9 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampp10 ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

Xclampn1 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn2 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn3 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn4 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn5 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn6 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn7 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn8 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn9 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
Xclampn10 ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
.ends
