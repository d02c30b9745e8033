.subckt bairect_bulk AC VOUT WELL TIE
* SELECTOR
* 10 um each, only the well's junction charge
Xfrompin WELL VOUT AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=11.2 ps=22.4
Xfromrail WELL AC VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=11.2 ps=22.4

* WELL TIE
* Carries the gate driver's turn-off charge while the selector sits in its dead band.
* 300 um, under 0.3 V of droop at 3 pC per nanosecond
Xtie WELL TIE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=300 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1

.ends
