.subckt bairect_skip VDDA GND FB VREF SKIP NB ACTIVE

* INPUT PAIR
* Five units on FB against six on VREF put the threshold nVt ln(6/5), about
* 6 mV, above VREF; the load and gain stage add about 1 mV.
XR1 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF5 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58


* TAIL AND LOAD
Xtail tail NB GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units, 2 uA
Xloada sensea senseb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2 for offset
Xloadb senseb senseb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HYSTERESIS
* About 70 nA is drawn from the FB side while SKIP is high, which lowers the
* falling threshold by about 2.5 mV. It acts on the load side, away from FB,
* to avoid kickback into the high-impedance tap.
Xhysteresis sensea NB hysteresistail GND sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhysteresisswitch hysteresistail SKIP GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The gain stage kicks its input back through the driver's gate-drain
* capacitance and made the output chatter. An edge from the inverted output
* pushes the same node the other way, so every decision completes.
Xkick sensea skipb sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 ; about 3 fF

* GAIN STAGE
Xdriver above sensea VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink above NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, 1 uA

* OUTPUT, LOW WHILE PASSIVE
Xnandpa skipb above VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnandpb skipb ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnandna skipb above nandmid GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnandnb nandmid ACTIVE GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverterp SKIP skipb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvertern SKIP skipb GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
