.subckt bairect_comparator AC AX VOUT VDDA GND GATE WELL TIE RAILTIE VCTL SKIP ACTIVE IB STROBE
* BIAS
* bias diode, 10 uA input
Xbias IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5 uA reference branch
Xrefsink ONBIAS IB GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA turn-on sink
Xonsink SENSEON IB GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 17.5 uA, sets the minimum threshold
Xoffsink SENSEOFF IB SINKOFF GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Near the top of VCTL the threshold must exceed the drop at the start of
* conduction, so that a pulse there ends once the switch has closed. 16 um
* does this at a 4.5 V peak with VCTL at 1.45 V.
Xctlsink SENSEOFF VCTL SINKOFF GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
* The turn-off detector is enabled with the turn-on command, not once the
* gate reads low, so that SENSEOFF has settled from the pin by the close.
Xoffenable SINKOFF ON1 GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-GATE FRONT END
* The turn-on device is biased from a tap 128 mV below the reference gate, which
* sets the turn-on anticipation. The tap is res_high_po because the kit's
* res_xhigh_po model of a short body has a false state near 100 V, where its
* resistance turns negative, and ngspice can jump into it and stay there.
* 51 kohm at tt, 128 mV tap
Xanticipate GATEBIAS ONBIAS GND sky130_fd_pr__res_high_po_0p35 L=50.7
* 130 fF against pin coupling
Xbiasfilter ONBIAS VDDA sky130_fd_pr__cap_mim_m3_1 W=8 L=8
* 1 pF. The turn-off device's gate capacitance couples the pin's slope into
* GATEBIAS, which lagged the drop by about 2 ns on the turn-off ramp.
Xgatefilter GATEBIAS GND sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* matched unit
Xref GATEBIAS GATEBIAS VDDA WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four units at 10 uA
Xsenseon SENSEON ONBIAS AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight units for gm at 20 uA
Xsenseoff SENSEOFF GATEBIAS AC WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* LEVEL SHIFT TO VDDA
* trip point below 1 V
Xbelowp BELOW SENSEON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trip point below 1 V
Xbelown BELOW SENSEON GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reads the gate, 5 V for the gate swing
Xonsensep ONSENSE GATE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reads the gate, 5 V for the gate swing
Xonsensen ONSENSE GATE GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENGAGE
* ENGAGE is the pin above the turn-on level, or the switch already on. Holding it
* through conduction keeps the turn-on detector's hysteresis from cutting a pulse.
* minimum logic
Xonsenseinvp ONSENSEB ONSENSE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xonsenseinvn ONSENSEB ONSENSE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum logic
Xengagep1 ENGAGE BELOW VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xengagep2 ENGAGE ONSENSEB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xengagen1 ENGAGE BELOW ENGAGEMID GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xengagen2 ENGAGEMID ONSENSEB GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TURN-OFF CURRENT COMPARATOR
* The excess of the turn-off device over its sinks runs into a diode and is
* mirrored against a 20 uA load, so STOP rises as soon as the excess falls
* below 5 uA. The node never swings to the pin, which keeps the delay short.
* diode for the excess current
Xoffclamp SENSEOFF SENSEOFF CLAMPSRC GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CLAMPSRC follows SENSEOFF to a threshold below the pin while the detector
* is disabled, so a 5 V cascode with its gate on VDDA keeps that off the
* switch. Both are wide, since the 4:1 mirror's source is at ground and a few
* mV at CLAMPSRC move its ratio. A 2 um 5 V switch there raised the turn-off
* delay from 2.77 to 3.00 ns at ss_cold, and a 20 um one on ON1 slowed the
* turn-on.
Xclampcascode CLAMPSRC VDDA CLAMPLOW GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4
* switch only
Xclampenable CLAMPLOW ON1 GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Once STOP starts to rise it steals up to 5 uA from the clamp, so the
* decision completes on its own. The switch on STOP is a low-threshold device,
* so this starts early, and the 5 V cascode keeps the pin's swing off it.
Xregen SENSEOFF VDDA REGENSRC GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xregenon REGENSRC STOP REGENLOW GND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xregensink REGENLOW IB SINKOFF GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4:1 against the clamp
Xoffmirror STOP SENSEOFF GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA from the reference gate, for STOP's slope
Xoffload STOP GATEBIAS LOADSRC VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* switch only
Xloadenable LOADSRC ON2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HALF-CYCLE LATCH
* DONE is set by a stop request while the switch is on, or by SKIP before
* turn-on, and cleared while the opposite pin is high.
* low threshold, so STOP needs less swing
Xsetstop DONEB STOP SETMID GND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SENSEOFF falls within a fraction of a nanosecond once the sinks win at
* the top of VCTL, but STOP then still needs its 20 uA slope. STOPFAST is a
* 5 V inverter on SENSEOFF that sets the latch directly in that case.
Xsetfast DONEB STOPFAST SETMID GND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* While the switch conducts, SENSEOFF sits on the clamp diode about one 5 V
* NMOS threshold up. With a 1 um NMOS the inverter tripped near that level at
* ff_hot, and STOPFAST rose to 0.6 V on a conducting switch, so the NMOS is as
* wide as the PMOS.
Xstopfp STOPFAST SENSEOFF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 V, SENSEOFF reaches the pin while disabled
Xstopfn STOPFAST SENSEOFF GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* overrides the keeper
Xsetonsense SETMID ONSENSE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A switch still on once its pin has fallen below the turn-on level is
* turned off here, since the turn-off detector needs pin current to trip.
Xsetbelow DONEB BELOW BELOWMID GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsetbelowon BELOWMID ONSENSE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xsetskip DONEB SKIP SKIPMID GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xsetidle SKIPMID ONB GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 V gate on the opposite pin
Xrearm DONE AX GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak keeper pair, L = 1 um so set and reset win
Xdonep DONE DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdonen DONE DONEB GND GND sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdonebp DONEB DONE VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdonebn DONEB DONE GND GND sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TURN-ON GATE
* ONB is low while engaged, armed and active.
* 3 um, ONB rises about 0.15 ns after DONEB falls
Xonbp1 ONB ENGAGE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um, ONB rises about 0.15 ns after DONEB falls
Xonbp2 ONB DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um, ONB rises about 0.15 ns after DONEB falls
Xonbp3 ONB ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stacked three high
Xonbn1 ONB ENGAGE ONMID1 GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stacked three high
Xonbn2 ONMID1 DONEB ONMID2 GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stacked three high
Xonbn3 ONMID2 ACTIVE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PREDRIVER
* first stage
Xpre1p ON1 ONB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* first stage
Xpre1n ON1 ONB GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives DRIVE's stage and both LIFT devices on ON2
Xpre2p ON2 ON1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=18.3 ps=36.6
* drives DRIVE's stage and both LIFT devices on ON2
Xpre2n ON2 ON1 GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* drives the pull-down
Xpre3p DRIVE ON2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=3 ad=3.48 as=4.64 pd=26.8 ps=36.6
* drives the pull-down
Xpre3n DRIVE ON2 GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=14.3 ps=28.6

* GATE DRIVER
* The pull-up runs from the well, so the gate can hold the switch off above
* the rail. The pull-up's gate swings from 0 V to the well, because a
* VDDA-level gate cannot turn it off once the pin is a threshold above VDDA.
* 300 um, turn-off charge in about 0.5 ns. The passive-mode hold is on LIFT,
* so no series device slows it.
Xpullup GATE LIFT WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=300 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1
* overpowers the pull-up until LIFT is up
Xpulldown GATE DRIVE GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

* PULL-UP LEVEL SHIFTER
* LIFT falls only once DRIVE is low and rises as soon as ON2 falls, so the
* pull-up and the pull-down never conduct together. A fight between them draws
* tens of mA from the well, which the ties cannot replace within the edge. Its
* charge comes from the well, not from VDDA.
* discharges the 0.45 pF pull-up gate at turn-off
Xliftn LIFT ON2 LIFTLOW GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4
* waits for the pull-down to release, sized with its stack
Xliftwait LIFTLOW DRIVEB LIFTACT GND sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=3 ad=4.35 as=5.8 pd=31.2 ps=42.4
* keeps the pull-up off in passive mode, sized with its stack
Xliftactive LIFTACT ACTIVE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=3 ad=4.35 as=5.8 pd=31.2 ps=42.4
* Holds LIFT at the well in passive mode, when VDDA can be too low for the
* lift stage. PASSIVEB is at the well in active mode.
Xlifthold LIFT PASSIVEB WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum logic
Xdrivebp DRIVEB DRIVE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum logic
Xdrivebn DRIVEB DRIVE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* charges the pull-up gate against its Miller kick at turn-on
Xliftp LIFTMID LIFTB WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=62.4 ps=93.6
* same width as its series partner
Xliftcut LIFT ON2 LIFTMID WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=62.4 ps=93.6
* minimum 5 V
Xliftbn LIFTB ON1 GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* weak, loses to the NMOS
Xliftbp LIFTB LIFT WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PASSIVE MODE
* PASSIVE follows the well unless ACTIVE is high, so the gate tie needs no
* supply from VDDA.
* weak, loses to the NMOS
Xpassivep PASSIVE ACTIVE WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 200 fF, about three times PASSIVE's own load, so PASSIVE follows the well's
* swing and the NMOS tie has drive at the pin peak. The weak pull-up sets only
* the average.
Xboot PASSIVE WELL sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* PASSIVE must hold near 0 V against the kick from the well, the boot capacitor
* and the gate tie at any VDDA that still reads as active. At 1 um it rose to
* 1.6 V with the well at 4.4 V and VDDA at 1.42 V, and the gate tie then fed
* the well into VDDA.
Xpassiven PASSIVE ACTIVE GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
* PASSIVEB follows the well in active mode across the wide PMOS tie's gate
Xpassivebp PASSIVEB PASSIVE WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* half the PMOS, off in active mode
Xpassivebn PASSIVEB PASSIVE GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The ties hold the gate at the rail against about 0.2 mA of pin coupling.
* Below the handover level at ss_cold both run close to their thresholds, and
* the PMOS tie's well sits at the pin peak. 200 um lets a 2.4 V field lift the
* rail past the handover level there.
Xtien GATE PASSIVE VOUT GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4
Xtiep GATE PASSIVEB VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=200 nf=8 ad=29 as=36.25 pd=203.6 ps=254.5

* WELL TIE DRIVE
* Both ties follow the turn-on detector alone, never the switch gate, since
* the gate's pull-up runs from the well that the ties hold.
* minimum logic
Xabovep ABOVE BELOW VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xaboven ABOVE BELOW GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum logic
Xtiea1 TIEA ABOVE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xtiea2 TIEA ACTIVE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xtiean1 TIEA ABOVE TIEMID GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xtiean2 TIEMID ACTIVE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* taper of 4
Xtiebp TIEB TIEA VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* taper of 4
Xtiebn TIEB TIEA GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 0.45 pF of tie gate
Xtiep1 TIE TIEB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=18.3 ps=36.6
* drives 0.45 pF of tie gate
Xtien1 TIE TIEB GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* The rail-side tie's gate is a NAND powered from the well, so it swings to the
* well and holds the tie off in passive mode. BELOW itself is too weak for its
* 40 um of gate, so RAILON is a buffered copy.
* drives 40 um of 5 V gate
Xrailonp RAILON ABOVE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* drives 40 um of 5 V gate
Xrailonn RAILON ABOVE GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* charges 0.45 pF of tie gate in under 1 ns
Xrailtiep1 RAILTIE RAILON WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4
* same
Xrailtiep2 RAILTIE ACTIVE WELL WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4
* stacked pull-down
Xrailtien1 RAILTIE RAILON RAILMID GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4
* stacked pull-down
Xrailtien2 RAILMID ACTIVE GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4

* STROBE
* A 5 V inverter on the pin trips near one NMOS threshold, a few ns ahead of
* the crossing, and draws current only while the pin passes it.
* trips near 0.8 V
Xstrobebp STROBEB AC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trips near 0.8 V
Xstrobebn STROBEB AC GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum logic
Xstrobep STROBE STROBEB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
Xstroben STROBE STROBEB GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
