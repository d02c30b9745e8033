.subckt bairect_nswitch ACP ACN GND
* 1 mm a side, 25 um fingers. The gate is driven only by the conducting pin
* (about 1.9 V).
Xclampp ACP ACN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1000 nf=40 ad=145 as=152.25 pd=1011.6 ps=1062.2
Xclampn ACN ACP GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1000 nf=40 ad=145 as=152.25 pd=1011.6 ps=1062.2
.ends
