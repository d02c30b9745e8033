.subckt bairect_bias IBIAS VDDA GND NB ICP ICN

* INPUT DIODE
* The gate line is fed through a resistor so that kicks on NB from the sinks
* in other blocks do not reach the high-impedance bias pin.
Xdiode IBIAS NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit sink, 1 uA at W/L 0.5
Xisolate IBIAS NB GND sky130_fd_pr__res_high_po w=0.35 l=35.9 ; about 37 kohm

* PMOS REFERENCE
Xsink PBIAS NB GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units, 2 uA
Xreference PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; wide and short for headroom at 1.15 V

* COMPARATOR BIAS OUTPUTS
XoutputP ICP PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40 ad=58 as=58 pd=402 ps=402 ; 5x reference, 10 uA
XoutputN ICN PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40 ad=58 as=58 pd=402 ps=402 ; 5x reference, 10 uA
.ends
