.subckt bairect_bulk AC VOUT WELL TIE RAILTIE
* SELECTOR
* 10 um each, holds the well in passive mode
Xfrompin WELL VOUT AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4
Xfromrail WELL AC VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4

* WELL TIES
* The pin-side tie is on while the pin is above the rail and the rail-side tie
* while it is below, so the selector's dead band never leaves the well floating.
* 300 um, under 0.3 V of droop at 3 pC per nanosecond
Xtie WELL TIE AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=300 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1
* 300 um, recharges the well as the pin falls through the rail
Xrailtie WELL RAILTIE VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=300 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1
.ends
