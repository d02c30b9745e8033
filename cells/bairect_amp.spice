.subckt bairect_amp VDDA GND PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF

* FIRST STAGE: TAIL AND MIRROR LOAD
* The pair runs at 0.25 uA so that its transconductance over the Miller
* capacitor gives an integrator near 30 kHz. Loads are long for offset.
Xtail PTAIL NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit, 0.25 uA
Xload1 PD1 PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2 for 2 mV sigma
Xload2 PD2 PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ADAPTIVE TAIL
* The tail gains three times the pair's current difference |I1 - I2|, up
* to about 4 uA. Beyond a third of imbalance the loop is regenerative and
* the tail jumps to the cap, then falls back as the error closes. Near
* balance the boost is second order in the error, so gm stays put.
* Every tail copy carries the same limiter as the tail, or the copies form
* their own loop and run away.
Xboost boostcap senseabs GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; three magnitude diodes
Xboostlimit PTAIL NB boostcap GND sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2 ; four units, 4 uA cap

* MAGNITUDE, 2 I2 PLUS TWICE I1 - I2, LESS THE TAIL
Xabsdiode senseabs senseabs GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xabscopy abscap senseabs GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; tail copy
Xabslimit senseabs NB abscap GND sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
Xabsidle senseabs NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xabssense1 senseabs PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; I2, load geometry to match in subthreshold
Xabssense2 senseabs PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL COPY AGAINST 2 I2
Xdowncopy downcap senseabs GND GND sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xdownlimit sensedown NB downcap GND sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
Xdownidle sensedown NB GND GND sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdownsense1 sensedown PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdownsense2 sensedown PD2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* I1 - I2 WHEN FB IS HIGH
Xdowndiode sensedown sensedown VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdownout1 senseabs sensedown VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the diode
Xdownout2 senseabs sensedown VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
Xdriver VCTL PD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.6 ps=18.6 ; wide and short to keep PD1 above the lower clamp gate
Xsink VCTL NB GND GND sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=3.48 as=3.48 pd=25 ps=25 ; six units, 6 uA

* MILLER NETWORK
* The resistor sets the proportional gain and puts the zero near 33 kHz.
Xzero PD1 miller GND sky130_fd_pr__res_xhigh_po w=0.35 l=32.6 ; 240 kohm
Xmiller miller VCTL sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF

* VCTL CLAMPS
* Each clamp feeds the first-stage output rather than VCTL, so the Miller
* loop stays closed and the integrator holds its state while clamped. The
* upper gate on PTAIL tracks the pair threshold, which offsets the PMOS one.
* The diode stops the upper clamp conducting backwards when PD1 rises above
* VCTL, which would short the Miller capacitor.
Xupper upperdiode PTAIL VCTL VCTL sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; early-turn-off end, about 1.45 V
Xupperdiode upperdiode upperdiode PD1 GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlower lowerdrain VREF VCTL GND sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=82 ps=82 ; minimum turn-off threshold, about 0.35 V with the boosted tail
Xlowerenable PD1 ACTIVE lowerdrain GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; open while passive

* PASSIVE HOLD
* While ACTIVE is low VCTL is tied to VDDA and the Miller node to one NMOS
* threshold, so the Miller capacitor holds most of the rail when the
* detector hands over. The rail can rise at 1.5 V/us, which a limited pull,
* or a hold on PD1 through the zero resistor, cannot follow. The hold level
* is a threshold rather than ground because the lower clamp would otherwise
* conduct backwards from VCTL into PD1; that clamp is also opened meanwhile.
Xpassivep PASSIVE ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpassiven PASSIVE ACTIVE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xholddiode miller miller holdlow GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; wide, as it carries the Miller charging current on a fast rail
Xholdlow holdlow PASSIVE GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xholdhigh VCTL ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SKIP HOLD
* While skipping, 2 uA is drawn from the Miller node, which walks VCTL up at
* about 0.1 V/us until the upper clamp holds it. On PD1 the same pull would
* first kick VCTL by 0.5 V through the zero resistor at every skip.
Xskipswitch miller SKIP skiptail GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xskipsink skiptail NB GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
* A hold step reaches VCTL at once through the Miller capacitor, before the
* second stage reacts. This capacitor keeps that edge near 20 mV.
Xsteady VCTL GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF

* SOFT START
* While SOFT is high about 4 uA is pushed into the Miller capacitor, which
* walks VCTL down from the upper clamp at about 0.2 V/us. It enters below
* the zero resistor, because on PD1 it would first drop VCTL by 0.7 V. The
* push must stay below the sink, or VCTL rises with the Miller node.
Xsoftsink softtail NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA
Xsoftswitch softbias SOFT softtail GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsoftoff softbias SOFT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsoftdiode softbias softbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsoftout miller softbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x, 4 uA
.ends
