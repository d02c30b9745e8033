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

* HIGH-FREQUENCY PATH
* Matched capacitors across both halves carry the rail's fast steps to FB,
* so the skip comparator sees each pulse within a few ns instead of the
* 60 ns that 225 kohm takes against the gate load. A small trim on the top
* half stands for that load (pair, skip inputs and wire, about 0.15 pF).
Xfasttop VDDA FB sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF
Xfastbottom FB GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF
Xfasttrim VDDA FB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 0.15 pF
.ends
