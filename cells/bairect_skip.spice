.subckt bairect_skip VDDA GND FB VREF SKIP NB ACTIVE

* INPUT PAIR
* Five units on FB against six on VREF put the threshold nVt ln(6/5), about
* 5 mV, above VREF. The VREF-side copy runs at a higher drain voltage than
* its diode and adds about 2 mV. Units of 4 um2 keep the threshold sigma
* near 2.5 mV.
XR1 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF1 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF3 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF4 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF5 sensea FB tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6 senseb VREF tail GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail tail NB GND GND sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; four units, 4 uA for speed

* DIODE LOADS
* Both pair drains are diodes, so neither swings far from balance and no
* node has to slew back after a long wait below the threshold.
Xdiodea sensea sensea VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 um2 at W/L 1, offset against speed
Xdiodeb senseb senseb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT MIRRORS, GAIN OF TWO
Xsourcea1 above sensea VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsourcea2 above sensea VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopyb mirror senseb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirror mirror mirror GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkb1 above mirror GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkb2 above mirror GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HYSTERESIS
* About 140 nA is added to the FB-side diode while SKIP is high, which
* lowers the falling threshold by about 2.5 mV. It acts away from FB.
Xhysteresis sensea NB hysteresistail GND sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhysteresisswitch hysteresistail SKIP GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* EDGE COMPLETION
* The output copies kick both mirror gates back through their gate-drain
* capacitance, against the decision, and the comparator chattered on a slow
* ramp. Edges from the inverted output push both gates the other way.
Xkicka sensea skipb sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 ; about 8 fF
Xkickm mirror skipb sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 ; about 8 fF

* OUTPUT, LOW WHILE PASSIVE
Xnandpa skipb above VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnandpb skipb ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnandna skipb above nandmid GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnandnb nandmid ACTIVE GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverterp SKIP skipb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvertern SKIP skipb GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
