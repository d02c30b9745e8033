.subckt bairect_startup VDDA GND ACP ACN VREF ACTIVE READY SOFT NB SKIP

* RAIL DIVIDER
* Units of 60 kohm (60.2 um). Taps at 21/30 of VDDA (ACTIVE rises at
* 1.29 V) and, once the top three units are shorted, 21/27 (falls at
* 1.16 V), 14/27 (READY at 1.736 V, the middle of its window) and 9.8/27
* (the dropout reference). The string is res_high_po, because a short
* res_xhigh_po body can jump to a false model state of hundreds of volts,
* and this string did so at ss_cold in a start from rest.
Xstring1 GND droptap GND sky130_fd_pr__res_high_po w=0.35 l=589.3 ; 9.8 units, the dropout reference
Xstring1b droptap readytap GND sky130_fd_pr__res_high_po w=0.35 l=271.7 ; 4.5 units, trimmed for the shorting device and pair
Xstring2 readytap activetap GND sky130_fd_pr__res_high_po w=0.35 l=420.5 ; 7 units
Xstring3 activetap shortable GND sky130_fd_pr__res_high_po w=0.35 l=360.5 ; 6 units
Xstring4 shortable VDDA GND sky130_fd_pr__res_high_po w=0.35 l=179.9 ; 3 units, shorted while active
Xshort shortable PASSIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HANDOVER COMPARATOR
* A resistor load, not a PMOS mirror, so the decision node sits at VDDA
* whatever the supply: below about 1 V a mirror collapses, its output falls
* and the driver would turn on. The VREF side drains to VDDA, which keeps the
* tail at VREF less one gate voltage while the tap is low.
Xactivea activea activetap activetail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xactiveb VDDA VREF activetail GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xactivetail activetail NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half unit, 0.5 uA
Xactiveload VDDA activea GND sky130_fd_pr__res_xhigh_po w=0.35 l=406 ; 3 Mohm, 1.5 V at full tail
Xactivedriver activeabove activea VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; short for a low threshold at ss_cold
Xactivesink activeabove NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
Xpassivep PASSIVE activeabove VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpassiven PASSIVE activeabove GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xactivep ACTIVE PASSIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xactiven ACTIVE PASSIVE GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAIL-GOOD COMPARATOR
* A mirror load and a driver at the load's current density, so the trip
* sits at balance at every corner. READY needs DONE as well, which is low
* while passive, so a collapsed mirror at low supply does no harm.
Xgooda gooda readytap goodtail GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2 for offset
Xgoodb goodb VREF goodtail GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgoodtail goodtail NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
Xgoodloada gooda goodb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgoodloadb goodb goodb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreadydriver railgood gooda VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; two loads at the tail current
Xreadysink railgood NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA

* SOFT-START TIMER
* The timer capacitor is held at VDDA while passive and discharged by about
* 0.12 uA once ACTIVE rises. The inverter after it is long to limit its
* crossover current on the slow edge.
Xprecharge timer ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdischarge timer NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eighth unit
Xtimer timer GND sky130_fd_pr__cap_mim_m3_1 w=26 l=26 ; about 1.4 pF
Xdonep DONE timer VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdonen DONE timer GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OVERDRIVE DETECTOR
* Each pin is divided by three, with capacitors across the resistors so that
* the tap follows the 13.56 MHz peak.
Xdividepa ACP tapp GND sky130_fd_pr__res_xhigh_po w=0.35 l=272 ; 2 Mohm, drawn from the tank
Xdividepb tapp GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=136 ; 1 Mohm
Xspeedpa ACP tapp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, the same time constant as the resistors
Xspeedpb tapp GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF less the gate
Xdividena ACN tapn GND sky130_fd_pr__res_xhigh_po w=0.35 l=272
Xdividenb tapn GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=136
Xspeedna ACN tapn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xspeednb tapn GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* PEAK HOLD AND REFERENCE
* Both taps drive followers onto one hold node, which keeps the higher pin's
* peak less a gate voltage. The reference follower runs at five times the
* hold's sink, about the mean current of a follower that conducts only near
* the top of a sine, so the two gate voltages cancel at every corner.
* Low-threshold devices keep both nodes clear of ground at ss_cold.
Xholdp VDDA tapp peakhold GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate on the tap
Xholdn VDDA tapn peakhold GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xholdcap peakhold GND sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF, 6 mV droop a half cycle
Xholdsink peakhold NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sixteenth unit, follows a 20 mV/us fall
Xholdref VDDA droptap refhold GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the hold followers
Xrefsink1 refhold NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; five copies of the hold sink
Xrefsink2 refhold NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefsink3 refhold NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefsink4 refhold NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefsink5 refhold NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PEAK COMPARATOR
Xpeakbias pbias NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eighth unit
Xpeakdiode pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpeaktail peaktail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; eighth unit
Xpeakhigh peakmirror peakhold peaktail VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS, the inputs sit near 0.1 V at ss_cold
Xpeaklow peakout refhold peaktail VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpeakmirror peakmirror peakmirror GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpeakload peakout peakmirror GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOST TIMER
* The lost node charges at 16 nA while no peak is seen and discharges at
* 62 nA once one is, so DROPOUT rises about 1.5 us after the peak has fallen
* and falls about 2 us after it returns. The late release lets the skip hold
* walk VCTL up before SOFT falls. A release at the first high peak let the
* rail reach 1.99 V at 2.4 V and 2 mA (rectifier, tt).
Xlostn lost peakout lostsink GND sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* A skipped half cycle shows that the field holds the rail above regulation,
* so it counts as a peak seen. Without it, a start with SEEN low held VCTL at
* its lower clamp, where the pins no longer peak above the trip, and the rail
* sat about 90 mV low on skips alone.
Xlostskip lost SKIP lostsink GND sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as Xlostn, so a skip empties the timer at the same 62 nA
Xlostsink lostsink NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sixteenth unit
Xlostp lost pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a quarter of the sink
Xlostcap lost GND sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF
Xseenp SEEN lost VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long, the lost node moves slowly
Xseenn SEEN lost GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DROPOUT WHILE ACTIVE AND NOT SEEN
* The SEEN inputs are long to limit crossover current on the slow edge.
Xdroppa dropmid SEEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdroppb DROPOUT PASSIVE dropmid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdropna DROPOUT SEEN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdropnb DROPOUT PASSIVE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SOFT WHILE ACTIVE AND NOT DONE, OR IN DROPOUT
* The amplifier's soft-start push holds VCTL at its lower clamp, the minimum
* turn-off threshold, and the clamp keeps the integrator from winding up.
Xsoftpa softmid PASSIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsoftpb softstart DONE softmid VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsoftna softstart PASSIVE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsoftnb softstart DONE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xeitherpa eithermid softstart VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xeitherpb softb DROPOUT eithermid VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xeitherna softb softstart GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xeithernb softb DROPOUT GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsoftp SOFT softb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsoftn SOFT softb GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* READY LATCH
* READY is set by DONE with the rail good and then holds until ACTIVE falls,
* which also clears DONE.
Xlatchpa readyb DONE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchpb readyb railgood latchmid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchpc latchmid READY VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchna readyb DONE latchlow GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchnb latchlow railgood GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchnc latchlow READY GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreadyp READY readyb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreadyn READY readyb GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
