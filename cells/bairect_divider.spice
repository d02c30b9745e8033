.subckt bairect_divider VDDA FB GND

* Two strings of four equal units. A layout interleaves them as
* T B T B B T B T so that a gradient cancels.
Xtop1 VDDA top1 GND sky130_fd_pr__res_xhigh_po w=1.41 l=76 ; 112 kohm unit, area for 0.16% ratio sigma
Xtop2 top1 top2 GND sky130_fd_pr__res_xhigh_po w=1.41 l=76
Xtop3 top2 top3 GND sky130_fd_pr__res_xhigh_po w=1.41 l=76
Xtop4 top3 FB GND sky130_fd_pr__res_xhigh_po w=1.41 l=76
Xbottom1 FB bottom1 GND sky130_fd_pr__res_xhigh_po w=1.41 l=76
Xbottom2 bottom1 bottom2 GND sky130_fd_pr__res_xhigh_po w=1.41 l=76
Xbottom3 bottom2 bottom3 GND sky130_fd_pr__res_xhigh_po w=1.41 l=76
Xbottom4 bottom3 GND GND sky130_fd_pr__res_xhigh_po w=1.41 l=76
.ends
