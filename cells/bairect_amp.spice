.subckt bairect_amp VDDA GND PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF SKIPRANGE

* FIRST STAGE: TAIL AND DIODE LOADS
* The pair idles at 1 uA and both drains are PMOS diodes, so the skip latch
* can copy either drain current. The output copies are a quarter of the
* diodes, which keeps the integrator near 30 kHz with the 20 pF Miller
* capacitor.
Xtail PTAIL NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, 1 uA
Xdiode1 PD1 PD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um2 for offset
Xdiode2 PD2 PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The tail copies below load PD2 with two diode-sized gates. Two dummy
* copies on PD1 keep both drain poles equal, since the skip latch compares
* the copies while the tail moves. They must conduct: with drain on VDDA
* their channels were inverted, PD1 carried twice the gate capacitance of
* PD2, and every common-mode step of the tail left a differential error.
Xdummy1 GND PD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdummy2 GND PD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SYMMETRICAL OUTPUT, QUARTER COPIES
* FB above VREF pulls stage1 down, which raises VCTL.
Xcopy2 stage1 PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L a quarter of the diode, same area
Xcopy1 nmirror PD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnmirror nmirror nmirror GND GND sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 um2 for offset
Xnsink stage1 nmirror GND GND sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ADAPTIVE TAIL
* The tail gains three times the pair's current difference |I1 - I2|, up
* to about 12 uA. Beyond a third of imbalance the loop is regenerative and
* the tail jumps to the cap, then falls back as the error closes. Near
* balance the boost is second order in the error, so gm stays put. The
* magnitude is formed at half scale to keep the gate load on PD2 small.
* Every tail copy carries its own limiter, or the copies form their own
* loop and run away.
Xboost boostcap senseabs GND GND sky130_fd_pr__nfet_01v8 w=24 l=2 nf=12 ad=6.96 as=6.96 pd=50.3 ps=50.3 ; six magnitude diodes
Xboostlimit PTAIL NB boostcap GND sky130_fd_pr__nfet_01v8 w=24 l=4 nf=12 ad=6.96 as=6.96 pd=51.6 ps=51.6 ; twelve units, 12 uA cap

* MAGNITUDE AT HALF SCALE, I2 PLUS I1 - I2, LESS HALF THE TAIL
Xabsdiode senseabs senseabs GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xabscopy abscap senseabs GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; half the boost
Xabslimit senseabs NB abscap GND sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=3.48 as=3.48 pd=25.8 ps=25.8 ; six units
Xabsidle senseabs NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half unit
Xabssense senseabs PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; I2, diode geometry to match in subthreshold

* HALF THE TAIL AGAINST I2
Xdowncopy downcap senseabs GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xdownlimit sensedown NB downcap GND sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=3.48 as=3.48 pd=25.8 ps=25.8
Xdownidle sensedown NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdownsense sensedown PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* (I1 - I2)/2 WHEN FB IS HIGH
Xdowndiode sensedown sensedown VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdownout1 senseabs sensedown VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the diode
Xdownout2 senseabs sensedown VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
Xdriver VCTL stage1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.6 ps=18.6 ; wide and short to keep stage1 above the lower clamp gate
Xsink VCTL NB GND GND sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=3.48 as=3.48 pd=25 ps=25 ; six units, 6 uA

* MILLER NETWORK
* The resistor sets the proportional gain and puts the zero near 33 kHz. It is
* res_high_po because a short res_xhigh_po body can jump to a false model state.
* A volt of VCTL moves the delivered current by only about 0.8 mA at 2.4 V
* and 2 mA, so the proportional gain is about 4 and the integrator five
* times faster than the first circuit's 240 kohm and 20 pF.
Xzero stage1 miller GND sky130_fd_pr__res_high_po w=0.35 l=1205 ; 1.2 Mohm
Xmiller miller VCTL sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 ; 4 pF

* VCTL CLAMPS
* Each clamp feeds the first-stage output rather than VCTL, so the Miller
* loop stays closed and the integrator holds its state while clamped. The
* upper gate sits one pair threshold below VREF, which offsets the PMOS one.
* It has its own follower, because on PTAIL every skip kick on VCTL reached
* the pair and made the skip latch toggle on a slow ramp. The diode stops
* the upper clamp conducting backwards when stage1 rises above VCTL, which
* would short the Miller capacitor.
* Both clamps take VREF through a filter. The lower clamp's gate capacitance
* carried every VCTL kick onto VREF, which the pair and so the skip latch
* saw as an input step.
Xreffilter VREF vrefquiet GND sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm
Xrefquiet vrefquiet GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF
Xfollower VDDA vrefquiet clampgate GND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; eight pair units, the pair density at 1 uA
Xfollowersink clampgate NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit
Xclampquiet clampgate GND sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 0.3 pF against the kicks
Xupper upperdiode clampgate VCTL VCTL sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; early-turn-off end, about 1.45 V
Xupperdiode upperdiode upperdiode stage1 GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlower lowerdrain vrefquiet VCTL GND sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=82 ps=82 ; minimum turn-off threshold, about 0.35 V with the boosted tail
Xlowerenable stage1 ACTIVE lowerdrain GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; open while passive

* PASSIVE HOLD
* While ACTIVE is low VCTL is tied to VDDA and the Miller node to one NMOS
* threshold, so the Miller capacitor holds most of the rail when the
* detector hands over. The rail can rise at 1.5 V/us, which a limited pull,
* or a hold on stage1 through the zero resistor, cannot follow. The hold level
* is a threshold rather than ground because the lower clamp would otherwise
* conduct backwards from VCTL into stage1; that clamp is also opened meanwhile.
Xpassivep PASSIVE ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpassiven PASSIVE ACTIVE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xholddiode miller miller holdlow GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; wide, as it carries the Miller charging current on a fast rail
Xholdlow holdlow PASSIVE GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xholdhigh VCTL ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SKIP HOLD
* While skipping, 1.5 uA is drawn from the Miller node, which walks VCTL up
* until the upper clamp holds it. On stage1 the same pull would first kick
* VCTL through the zero resistor at every skip. The hold exceeds the soft
* start push, so a light load that skips most half cycles keeps VCTL in its
* skip range through soft start.
Xskipswitch miller SKIP skiptail GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xskipsink skiptail NB GND GND sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1.5 uA
* A hold step reaches VCTL at once through the Miller capacitor, before the
* second stage reacts. This capacitor keeps that edge to about 20 mV.
Xsteady VCTL GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF

* SOFT START
* While SOFT is high about 0.8 uA is pushed into the Miller capacitor, which
* walks VCTL down from the upper clamp at about 0.2 V/us. It enters below
* the zero resistor, because on stage1 it would first drop VCTL by 0.7 V. The
* push must stay below the sink, or VCTL rises with the Miller node. It
* pauses while SKIP is high. Otherwise soft start ended with VCTL at the
* lower clamp whenever the skip latch had held the rail meanwhile, and the
* rail rose by about 100 mV at 2 mA before VCTL reached its working point.
Xsoftsink softtail NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA
Xsoftswitch softbias SOFT softpause GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsoftpause softpause skipb softtail GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xskipinvertp skipb SKIP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
Xskipinvertn skipb SKIP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
Xsoftoff softbias SOFT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsoftdiode softbias softbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsoftout miller softbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 0.4x, 0.8 uA

* SKIP RANGE
* SKIPRANGE is high while VCTL is within about 0.1 V of the upper clamp, or
* while SOFT is high, and the skip latch acts only then. Without it the latch
* skipped through a light load while the load ramped on, the skip hold drove
* VCTL to the clamp, and at 2.4 V and 2 mA the rail sat 115 mV low. The
* upper clamp is set by the driver's gate drop and an NMOS threshold, so the
* sense repeats both: a PMOS diode one drop below VDDA, and an NMOS from VCTL
* onto it.
Xrangediode rangeref rangeref VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrangesink rangeref NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quarter unit, 0.25 uA
Xrangeload rangesense rangeref VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrangesense rangesense VCTL rangeref GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide, trips 0.1 V below the clamp
* rangesense falls only to rangeref, so the next PMOS mirrors the diode
* once it is there, against a smaller sink.
Xrangedetect rangeout rangesense VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 1.7 times the diode
Xrangeoutsink rangeout NB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eighth unit
Xrangenorpa rangemid rangeout VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, the input moves slowly
Xrangenorpb rangeb SOFT rangemid VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrangenorna rangeb rangeout GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrangenornb rangeb SOFT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrangeoutp SKIPRANGE rangeb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrangeoutn SKIPRANGE rangeb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
