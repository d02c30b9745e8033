.subckt bairect_skip VDDA GND FB VREF STROBEP STROBEN SKIP ACTIVE SKIPRANGE

* REFERENCE INPUT
* The latch kicks both input gates by the same charge at every strobe. FB
* sits on about 4 pF of divider capacitance, so the reference side gets the
* same, or the kick alone moved the level by tens of mV. The resistor keeps
* the kicks off the amplifier pair, which shares VREF.
Xreffilter VREF vreflocal GND sky130_fd_pr__res_high_po w=0.35 l=100 ; about 100 kohm
Xrefhold vreflocal GND sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 ; 4 pF, as FB

* ENABLE
* Both tails are off while passive and while VCTL is below its skip range,
* so the outputs stay reset and SKIP low.
Xfoot foot ACTIVE footmid GND sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; shared by both tails
Xfootrange footmid SKIPRANGE GND GND sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LATCH ON STROBEP
* Each strobe clocks its own latch, so a decision lasts exactly as long as its
* strobe and one strobe can hand over to the other with no gap. FB above the
* level pulls fbp low.
Xtailp tailp STROBEP foot GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.1 ns at ss_cold with the output capacitors
Xinputfbp infbp FB tailp GND sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 ; 8 um2 for offset
Xinputrefp inrefp vreflocal tailp GND sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
Xregennfbp fbp refp infbp GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the PMOS, regeneration set by the NMOS pair
Xregennrefp refp fbp inrefp GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xregenpfbp fbp refp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xregenprefp refp fbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresetfbp fbp STROBEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within the strobe's low phase
Xresetrefp refp STROBEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresetinfbp infbp STROBEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clears the last decision
Xresetinrefp inrefp STROBEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbalancepp VDDA refp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output gate load, as on fbp
Xbalancenp GND refp GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The output capacitors slow the decision to about 1 ns. At full speed the
* whole-circuit testbench, whose time step reaches 0.2 ns there, resolved
* decisions with 18 mV of overdrive the wrong way.
Xslowfbp fbp GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 18 fF
Xslowrefp refp GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* LATCH ON STROBEN
* Same sizes as the latch on STROBEP, so both sides share one level.
Xtailn tailn STROBEN foot GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinputfbn infbn FB tailn GND sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
Xinputrefn inrefn vreflocal tailn GND sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
Xregennfbn fbn refn infbn GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xregennrefn refn fbn inrefn GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xregenpfbn fbn refn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xregenprefn refn fbn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresetfbn fbn STROBEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresetrefn refn STROBEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xresetinfbn infbn STROBEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xresetinrefn inrefn STROBEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbalancepn VDDA refn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output gate load, as on fbn
Xbalancenn GND refn GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslowfbn fbn GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xslowrefn refn GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* OUTPUT
* SKIP is high while either latch holds a skip decision. The gate trips well
* below half of VDDA, so the common-mode droop of both outputs early in a
* decision, or a latch that has not resolved, leaves SKIP low and the pulse
* is delivered.
Xskipfromp SKIP fbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak against the 4 um stack, so the gate trips low
Xskipfromn SKIP fbn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdeliverp SKIP fbp delivermid GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stacked two high, drives 40 fF of SKIP
Xdelivern delivermid fbn GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
