.subckt bairect_pair D1 D2 G1 G2 TAIL GND

* Units in one row, in the order D A B B A B A A B D (A on G1, B on G2,
* D dummy), so that both sides share one centroid. Each side is 4 x 8 um2 of
* gate, for 0.85 mV of threshold sigma across the pair.
Xdummy1 GND GND GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1 D1 G1 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 D2 G2 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 D2 G2 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 D1 G1 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 D2 G2 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3 D1 G1 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA4 D1 G1 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 D2 G2 TAIL GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdummy2 GND GND GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
