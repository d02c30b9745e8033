.subckt bairect_skip VDDA GND PD1 PD2 STROBEP STROBEN SKIP ACTIVE SKIPRANGE

* DRAIN CURRENT COPIES
* Full-size copies of the amplifier's diode loads, so the skip level and the
* regulation point share the pair's offset. The VREF-side copy is wider by
* the skip level above regulation.
Xcopya feeda PD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; diode geometry
Xcopyb feedb PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8.15 l=4 ad=2.36 as=2.36 pd=16.88 ps=16.88 ; 2% wider, about 0.6 mV at FB before the latch's own 0.6 to 1.5 mV

* The latch kicks both preamplifier outputs by tens of mV at every strobe.
* Through the copies' drain overlap that reached PD1 and PD2, the adaptive
* tail and the pair, and the latch toggled on a slow ramp. Cascodes with
* grounded gates hold the copy drains still.
Xcascodea sensea GND feeda VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascodeb senseb GND feedb VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMPLIFIER LOADS
* Diodes with cross-coupled devices at three quarters of their size give a
* gain of about four ahead of the latch and never latch themselves.
Xloada sensea sensea GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2 for offset
Xloadb senseb senseb GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcrossa sensea senseb GND GND sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcrossb senseb sensea GND GND sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STROBE EDGES
* The comparators may hand one strobe straight to the other, with no gap in
* which both are low, so each rising edge makes its own evaluation pulse of
* a few ns. The latch resets while neither pulse is high. The delay is a
* starved inverter into a small capacitor, since the pulse logic switches
* at 27 MHz.
Xinvertpp strobepb STROBEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvertpn strobepb STROBEP GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xslowpp slowpb STROBEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast recovery between strobes
Xslowpn slowpb STROBEP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, sets the pulse width
Xslowpcap slowpb GND sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; 25 fF
Xdelaypp strobepdelay slowpb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdelaypn strobepdelay slowpb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xevalpa evalpmid strobepb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xevalpb evalp strobepdelay evalpmid VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xevalpc evalp strobepb GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xevalpd evalp strobepdelay GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xinvertnp strobenb STROBEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvertnn strobenb STROBEN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xslownp slownb STROBEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslownn slownb STROBEN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xslowncap slownb GND sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xdelaynp strobendelay slownb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdelaynn strobendelay slownb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xevalna evalnmid strobenb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xevalnb evaln strobendelay evalnmid VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xevalnc evaln strobenb GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xevalnd evaln strobendelay GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xclockpa clockmid evalp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclockpb reset evaln clockmid VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclockna reset evalp GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclocknb reset evaln GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRACK AND HOLD
* The latch inputs are cut from the preamplifier while the latch decides.
* Without the switches each decision left a kick on the preamplifier's slow
* differential node that opposed the next decision, and the latch toggled at
* every strobe across about 0.4 mV of FB. The switches open at once but close
* only after the latch has been reset, so the held charge is back in its
* state from before the strobe when it meets the preamplifier again.
Xdelay1p strobed1 reset VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay1n strobed1 reset GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdelay2p resetd2 strobed1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow, sets the closing delay
Xdelay2n resetd2 strobed1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdelay3p strobed3 resetd2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdelay3n strobed3 resetd2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtrackpa trackmid strobed1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrackpb track strobed3 trackmid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrackna track strobed1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the switches fast
Xtracknb track strobed3 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtracka holda track sensea GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrackb holdb track senseb GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The latch tail jumps by about 0.5 V at the strobe. On a bare gate that
* lifted the held input by 0.3 V and the decision took 8 ns.
Xholdcapa holda GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF
Xholdcapb holdb GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* LATCH
* PMOS inputs suit the preamplifier's outputs, which sit near 0.6 V.
Xswitch latchtail reset VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinputa lifta holda latchtail VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 um2 for offset
Xinputb liftb holdb latchtail VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xregenpa decidea decideb lifta VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xregenpb decideb decidea liftb VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xregenna decidea decideb GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xregennb decideb decidea GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreseta decidea reset GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xresetb decideb reset GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xresetlifta lifta reset GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xresetliftb liftb reset GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT, HELD UNTIL THE NEXT STROBE
* decideb high means skip. Each decision node drives SKIP through one stage
* each way, and a weak keeper holds SKIP while both are low during reset.
* The gate loads on decidea and decideb are equal, so they add no offset.
* SKIP is held low while passive and while VCTL is below its skip range.
* There the loop regulates by conduction time, and the latch, which sees
* the rail 130 to 190 ns late, removed three to five pulses at a time. The
* tank then rang up, the next pulses overshot, and the rail limit-cycled.
Xblockpa BLOCKED ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblockpb BLOCKED SKIPRANGE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblockna BLOCKED ACTIVE blockmid GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblocknb blockmid SKIPRANGE GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsetp setb decideb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsetn setb decideb GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpullup outmid setb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives both comparators and the amplifier
Xpullupenable SKIP BLOCKED outmid VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpulldown SKIP decidea GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpulldownblocked SKIP BLOCKED GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkeepsensep skipb SKIP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkeepsensen skipb SKIP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkeepp SKIP skipb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, overridden by the drivers
Xkeepn SKIP skipb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
