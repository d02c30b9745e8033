.subckt bairect ACP ACN VOUT VDDA GND VREF IBIAS READY
Xcore ACP ACN VOUT VDDA GND VCTL SKIP ACTIVE ICP ICN FB VREF PD1 PD2 PTAIL STROBEP STROBEN bairect_core
Xamp VDDA GND PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF SKIPRANGE bairect_amp
Xskip VDDA GND FB VREF STROBEP STROBEN SKIP ACTIVE SKIPRANGE bairect_skip
Xstartup VDDA GND ACP ACN VREF ACTIVE READY SOFT NB SKIP bairect_startup
Xdivider VDDA FB GND bairect_divider
Xbias IBIAS VDDA GND NB ICP ICN bairect_bias

* WIRE LOADS
* Estimated routes at 0.2 fF/um between the drawn core and the control blocks.
Cvctl VCTL GND 40f ; 200 um to both comparators
Cskip SKIP GND 40f ; 200 um to both comparators
Cactive ACTIVE GND 60f ; 300 um to comparators, amplifier, skip
Cfb FB GND 30f ; 150 um divider to pair and skip latch
Cstrobep STROBEP GND 40f ; 200 um comparator P to skip latch
Cstroben STROBEN GND 40f ; 200 um comparator N to skip latch
Cvref VREF GND 30f ; 150 um pin to pair, amplifier, detector
Cicp ICP GND 20f ; 100 um bias to comparator P
Cicn ICN GND 20f ; 100 um bias to comparator N
Cpd1 PD1 GND 20f ; 100 um pair to amplifier load and skip copies
Cpd2 PD2 GND 20f ; 100 um pair to amplifier load and skip copies
Cptail PTAIL GND 10f ; 50 um pair to tail
Cnb NB GND 40f ; 200 um bias line
Csoft SOFT GND 10f ; 50 um detector to amplifier
Cskiprange SKIPRANGE GND 10f ; 50 um amplifier to skip latch
Cready READY GND 20f ; 100 um to the pin
.ends
