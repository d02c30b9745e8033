# Control blocks

The control blocks run from VDDA and sit outside the drawn core: the error amplifier (its input pair is drawn in the core), the skip latch, the start-up and overdrive detector, the feedback divider and the bias tree. Every figure below is from the schematic, at the corner named, through `signoff sim signoff/bairect.toml BENCH --corner CORNER`. Mismatch sigmas are from `--samples 20` at tt unless said otherwise.

## Top-level connections

```
xbias     IBIAS VDDA GND NB ICP ICN                            bairect_bias
xdivider  VDDA FB GND                                          bairect_divider
xamp      VDDA GND PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF SKIPRANGE bairect_amp
xskip     VDDA GND FB VREF STROBEP STROBEN SKIP ACTIVE SKIPRANGE         bairect_skip
xstartup  VDDA GND ACP ACN VREF ACTIVE READY SOFT NB           bairect_startup
```

The skip latch compares FB with VREF directly and decides at each rising edge of STROBEP or STROBEN, the comparators' strobes. SOFT is a logic level between the detector and the amplifier, high during soft start and in dropout. SKIPRANGE is a logic level from the amplifier to the skip latch, high while VCTL is near the upper clamp or SOFT is high. NB is the gate line of a 1 uA unit sink (nfet_01v8, W 2 um, L 4 um), and every NMOS sink in the amplifier and detector is a ratio of that unit.

## Error amplifier

The amplifier is a two-stage Miller design. The core pair (four 4 um by 2 um units a side, common centroid with two dummies) idles at 1 uA. Both pair drains are PMOS diodes (W 8 um, L 4 um), and the first stage is a symmetrical OTA: quarter copies of the two diodes (W 4 um, L 8 um, the same area) meet at the first-stage output `stage1`, the FB side through an NMOS mirror. A wide PMOS drives VCTL against a 6 uA sink. The Miller network is 4 pF in series with 1.2 Mohm, which keeps the zero near 34 kHz and gives a gain of +14.4 dB above it (amp bench, tt). The first circuit's 20 pF and 240 kohm gave -2.9 dB, too little for the 0.2 to 0.8 mA of delivered current that a volt of VCTL moves at 2 mA (see the note on the loop limit cycle). FB above VREF raises VCTL.

Two dummy copies on PD1 stand for the two tail copies on PD2, so both drain nodes have the same pole (about 50 ns while the former skip latch's copies also loaded them). The dummies conduct to ground, because a dummy with its channel inverted carries twice the gate capacitance of a working copy.

### Adaptive tail

The tail gains three times the pair's current difference |I1 - I2|, capped at about 12 uA, on top of its idle 1 uA. The magnitude is formed at half scale from one copy of the PD2 diode and half-size tail copies:

- Node `sensedown` compares I2 with half the tail, and its PMOS diode takes (I1 - I2)/2 when FB is high.
- Node `senseabs` adds I2 and twice that diode's current, less half the tail, so its NMOS diode carries |I1 - I2|/2 in both directions.
- `Xboost` mirrors six times the diode current into PTAIL through `Xboostlimit`, a twelve-unit NB device that sets the cap.

With a gain of three the loop is regenerative beyond an imbalance of a third of the tail, so the tail jumps to the cap for errors of a few tens of mV and falls back as the error closes. Every tail copy carries its own limiter, because uncapped copies form their own loop and run away. The copies on PD2 have the diode's own geometry, since smaller copies of equal W/L left a systematic residual that boosted the tail at balance.

### Clamps and modes

The clamps act on `stage1`, not on VCTL, so the Miller loop stays closed while clamped and the integrator keeps the clamp state:

- The upper clamp is a PMOS from VCTL in series with an NMOS diode into `stage1`. Its gate is `clampgate`, one pair threshold below VREF from a follower at the pair's current density, which offsets the PMOS threshold. The diode stops the clamp conducting backwards when `stage1` rises above VCTL.
- The lower clamp is an NMOS from `stage1` to VCTL with its gate on VREF. It is opened while passive.
- Both clamp gates take VREF through 200 kohm and 1 pF (`vrefquiet`). With the gates on PTAIL and VREF directly, every skip kick on VCTL reached the pair (see the skip latch toggling note).
- While SKIP is high, 1.5 uA is drawn from the Miller node (below the zero resistor), which walks VCTL up towards the upper clamp. A skipped half cycle moves VCTL by one bounded step.
- While ACTIVE is low, VCTL is tied to VDDA and the Miller node to one NMOS threshold, so the capacitor holds most of the rail at handover.
- While SOFT is high and SKIP is low, 0.8 uA is pushed into the Miller node (below the zero resistor), which walks VCTL down to the lower clamp. The push pauses while SKIP is high, so a load that the skip latch holds during soft start leaves VCTL near its working point.
- SKIPRANGE rises when VCTL comes within 0.08 to 0.16 V of the upper clamp (amp bench: 1.418, 1.388 and 1.459 V at tt, ss_cold and ff_hot, against clamps of 1.546, 1.471 and 1.620 V). A PMOS diode one gate drop below VDDA and a wide NMOS from VCTL onto it repeat the drops that set the clamp, so the sense follows it over the corners. SOFT also raises SKIPRANGE.

A hold current step still reaches VCTL through the Miller capacitor before the second stage reacts, so 2 pF of MIM on VCTL keeps that edge to a few tens of mV.

The table below predates the 1.2 Mohm and 4 pF network and the new hold and soft-start currents. The new network gives 93.2, 92.5 and 82.0 dB of gain, offsets of -0.43, 0.03 and -0.92 mV, and +14.4, +18.6 and +9.7 dB above the zero at tt, ss_cold and ff_hot (amp bench). At tt one 38 ns SKIP pulse leaves a VCTL step of 20.7 mV, and VCTL rises at 0.36 V/us while SKIP is held high.

| Figure (amp bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc gain, dB | 88.7 | 89.4 | 80.8 |
| unity-gain frequency, kHz | 135 | 2070 | 38.5 |
| phase margin at that frequency, degrees | 154 | 68 | 126 |
| zero, kHz | 37.7 | 27.5 | 62.3 |
| gain above the zero (at 1 MHz), dB | -2.9 | 3.0 | -10.2 |
| systematic offset, mV | -0.43 | 0.03 | -0.92 |
| lower clamp, V | 0.354 | 0.275 | 0.425 |
| upper clamp, V | 1.546 | 1.471 | 1.620 |
| VCTL 0.3 V down after a 50 mV FB step, us | 3.78 | 1.37 | 6.14 |
| VCTL 0.3 V up after a 50 mV FB step, us | 3.35 | 0.55 | 5.44 |
| VCTL excursion during one 38 ns SKIP pulse, mV | 27.9 | 25.5 | 29.3 |
| VCTL step left by that pulse, mV | 4.5 | 4.0 | 5.1 |
| VCTL rate while SKIP is held high, V/us | 0.079 | 0.073 | 0.089 |
| supply current, idle, uA | 11.2 | 11.7 | 10.9 |
| supply current, peak during the steps, uA | 32.7 | 38.5 | 30.4 |

The load is 0.2 pF and an NMOS gate on VCTL, with FB fed through the divider's 225 kohm. The SKIP pulses come last, from VCTL at mid-range with FB at the trip point, through 1 kohm with 1 ns edges. The excursion is the largest deviation of VCTL within 0.5 us of a 38 ns pulse, and the step is VCTL 0.46 us after the pulse less VCTL before it. The steps start from VCTL at mid-range, and FB steps 50 mV below the trip point and then 50 mV above it. The gain above the zero is taken at 1 MHz.

Over 20 samples at tt (amp bench) the offset sigma is 1.42 mV, against 2.03 mV for the earlier mirror load. The gain above the zero spreads from -7.9 to -0.9 dB (sigma 1.8 dB), because mismatch in the tail copies leaves some boost at balance.

The slower VCTL moves at tt and ff_hot (3.4 to 6.1 us for 0.3 V, against 1 to 4 us before) follow from the quarter copies: the boosted tail reaches the Miller capacitor at a quarter of its value, and the cap of 12 uA gives at most about 3.2 uA there.

## Skip latch

The skip decision is taken on FB against VREF by two clocked latches, one on each comparator's strobe. A latch evaluates while its strobe is high and resets while it is low, so each decision lasts exactly as long as its own strobe, and one strobe can hand over to the other with no gap between them. A decision sees the rail of the half cycle that it gates, since FB follows the rail through the divider's capacitors within a few ns and the latch decides about 1 ns after the strobe.

- Each latch is a StrongARM stage: an NMOS input pair (W 16 um, L 0.5 um, 8 um2 a side for offset), cross-coupled NMOS and PMOS, and reset PMOS on the outputs and the inner nodes. The tail is switched by the strobe through a foot device on ACTIVE, which both latches share, so SKIP stays low in passive mode.
- The reference side reaches VREF through 100 kohm and sits on 4 pF of MIM, the capacitance that FB sees from the divider. Both inputs then take the same kick from the latch at every strobe, and the resistor keeps the kicks off the amplifier pair.
- SKIP is a NAND of the two FB-side outputs, which are high while reset. The gate trips well below half of VDDA, so a latch that has not resolved, or the common-mode droop of both outputs early in a decision, leaves SKIP low and the pulse is delivered.
- Both tails are also off while SKIPRANGE is low.
- The reference-side outputs carry dummy devices of the NAND's gate size, and every output carries 18 fF of MIM (see the note on skip decisions and the time step).

SKIP still drives the amplifier's skip hold, which walks VCTL to the upper clamp while skipping, and the soft-start pause. The latch has no hysteresis. It keeps the previous latch's range gate, because without it the latch skipped through the light load while a load ramps on and left the rail 115 mV low at 2.4 V and 2 mA (see the note on the skip range gate). At full load the decision is taken at the minimum of the rail's sawtooth, below the skip level, so it does not skip there.

| Figure (skip bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| level above VREF at FB, strobes running, mV | 1.01 | 0.71 | 1.30 |
| level from the short runs from rest, mV | 0.31 | 0.31 | 0.00 |
| decision changes on the slow ramp, either latch | 2 | 2 | 2 |
| strobe to SKIP rising, from reset, ns | 0.96 | 1.18 | 0.81 |
| strobe to SKIP high again at the handover, ns | 0.97 | 1.17 | 0.82 |
| handover strobe to SKIP falling, ns | 0.44 | 0.56 | 0.36 |
| highest SKIP while ACTIVE is low, mV | 0.26 | 0.22 | 0.34 |
| highest SKIP while SKIPRANGE is low, mV | 0.26 | 0.22 | 0.35 |
| highest SKIP at a 1.2 V supply and rail, mV | 0.35 | 0.22 | 0.50 |
| supply current, delivering, uA | 4.42 | 4.14 | 4.98 |
| supply current, skipping, uA | 6.86 | 6.55 | 7.26 |

These are from `signoff sim signoff/bairect.toml skip --corner CORNER` of commit 8758c8d (schematic). The levels are quantised to 0.2 mV by the ramp. Over 20 samples at tt the level has a sigma of 2.11 mV (range -3.74 to 3.24 mV). The tt run with its 20 samples took 554 CPU-seconds and each other corner about 45, about 10.7 CPU-minutes for the bench in CI against a budget of 10.

The bench drives FB from a rail source through an ideal copy of the divider (two 450 kohm halves with 2 pF across each), and VREF through 10 kohm, each with 0.3 pF for the amplifier pair's gates and the wire. The strobes come from bench sources through 1 kohm with 0.2 ns edges, one per half cycle at 13.56 MHz, each falling as the other rises. The bench runs in about 45 CPU-seconds a corner and about 25 a mismatch sample:

- A bisection of eight short runs a side, two periods of strobes from rest each, finds the level to 0.3 mV.
- The strobes then run 1.5 us (0.75 us in a mismatch sample) with FB 4 mV below that level, so that the kicks settle on FB and the reference, and FB ramps up by 8 mV over 40 periods and back over 40. The level of a side is FB less VREF at its first skip on the way up, and `threshold_mv` is the mean of the two sides. `ramp_edges` is the larger count of decision changes of either latch, read at the end of each strobe, and a latch that chatters shows more than two. A mismatch sample runs the bisection and the way up only.
- The delay run holds FB 5 mV above the level for two periods and steps it 5 mV below during the fifth strobe. The delays run from the strobe at the latch pin to SKIP at half of VDDA, and the largest of the three is `delay_ns`.
- Passive mode, SKIPRANGE low, a 1.2 V supply and rail, and the supply current delivering and skipping are each a run of two periods.

The short runs from rest read a level up to 1.2 mV below the ramp, because the kicks of a running latch move FB and the reference slightly differently (see the note on the skip level and the kicks).

### Whole circuit at light load

| Figure (rectifier bench, 4.5 V tank peak, 0.1 mA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst cycle average from 1.8 V, mV | +13.5 | +29.2 | not run |
| highest rail, V | 2.015 | 2.047 | not run |
| worst cycle average, latch without the range gate, mV | +14.0 | +27.4 | +12.3 |
| highest rail, latch without the range gate, V | 1.852 | 1.860 | 1.821 |
| rail step of one pulse, without the gate, mV | 18.6 to 19.7 | 20 to 24 | 14.7 to 17 |

The first two rows are of commit 8758c8d, with the harness's preset reference. The runs without the gate are of commit 5e30e0d, before that harness change. Every pulse that carries charge follows a decision on a rail below the skip level, and the next decision skips (figures from the saved gate voltages). The highest rail with the gate comes from the start of the run, before VCTL reaches its skip range, as in the previous tree (2.004 to 2.097 V).

The integrator's `skip_burst` reads 4 and 3 at tt and ss_cold with the gate (4, 3 and 2 at the three corners without it), because the gate voltage falls 0.50 to 0.59 V below the rail for 1 to 2 ns near the end of many half cycles, skipped ones included (rectifier bench, ss_cold, saved gate and strobe voltages). Those dips carry no charge, since the switch's threshold is about 1 V, but they pass the measure's 0.5 V. Counting only pulses that move the rail, no two came in a row at tt and ff_hot, and two came in a row twice at ss_cold (see the note on skip decisions and the time step).

### Open points

- The level does not yet follow the amplifier's integrator, so the mean rail in skip mode is the skip level plus half a pulse step (+5 mV at tt and ff_hot, +8 mV at ss_cold in the runs without the gate) and moves with the latch's offset. The attempts are in the note on integral action in skip mode.
- At ss_cold, 4.5 V and 1 mA the rail reads +64.2 mV with rail_max_v 2.045 V, the limit cycle of the design review. Without the range gate it read -40.2 mV and 1.940 V (rectifier bench, estimated drive). See the notes on the hand-over at ss_cold and on the skip range gate.
- The highest rail at 4.5 V and 0.1 mA is set by the start of the run, before VCTL reaches its skip range.
- The whole-circuit testbench resolves some decisions wrongly at ss_cold, where its time step reaches 0.75 ns during a decision.

## Start-up and overdrive detector

A string of 30 units of 60 kohm (res_high_po, whose model has no false high-voltage state) divides VDDA. The handover comparator compares the tap at 21/30 with VREF, so ACTIVE rises at 1.29 V. A PMOS shorts the top three units while active, which moves the tap to 21/27 and the fall to 1.16 V. A second comparator on the 14/27 tap says the rail is good above 1.736 V, the middle of the READY window (1.71 to 1.76 V). The bottom segment is 2% longer than 14 units, to take up the shorting device's resistance, and is split at 9.8/27 for the dropout reference.

The handover comparator has a resistor load and drains its VREF side to VDDA, so its decision node sits at VDDA with any supply below the threshold and ACTIVE stays low from 0 V. The rail-good comparator has a PMOS mirror load instead, and its gain stage is two load units at the tail current, so it trips at balance at every corner. Its mirror collapses at low supply, which is harmless because READY also needs DONE, and DONE is low while passive.

A timer capacitor is held at VDDA while passive and discharged by 0.12 uA once ACTIVE rises. SOFT is high from ACTIVE until the timer trips. READY is set when the timer has tripped and the rail is good, and holds until ACTIVE falls.

| Figure (detector bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ACTIVE rises at VDDA, V | 1.292 | 1.325 | 1.255 |
| ACTIVE falls at VDDA, V | 1.167 | 1.202 | 1.135 |
| hysteresis, mV | 126 | 123 | 119 |
| highest ACTIVE below VDDA of 1.25 V, V | 0.026 | 0.039 | 0.197 |
| handover delay at 1.5 V/us, us | 0.014 | 0.024 | 0.011 |
| SOFT high, us | 7.5 | 10.4 | 5.8 |
| VCTL from handover to 0.1 V above the lower clamp, us | 0.43 | 0.51 | 0.37 |
| READY rises at VDDA, V | 1.736 | 1.736 | 1.736 |
| supply current, uA | 3.56 | 3.29 | 4.14 |

The table is from `signoff sim signoff/bairect.toml detector --corner CORNER` with the res_high_po string (cells of the passive-hold work, schematic). Against the res_xhigh_po string the levels moved by at most 3 mV, the handover delay rose by 4 to 9 ns with the longer string's capacitance, and the supply current rose by 0.3 to 0.5 uA.

SOFT also follows DROPOUT. The detector bench holds ACP at a steady 1.8 V, so its pin never peaks above the dropout reference by the margin the detector needs, and DROPOUT can hold SOFT high there. At ss_cold SOFT stays high for 10.4 us against 7.5 us at tt, which was not traced.

The bench loads the detector with the amplifier, its pair and divider, and the skip latch without strobes. The handover delay is now taken from the rising level measured on the slow ramp, since that level sits below 1.3 V at ff_hot.

VCTL reaches the lower clamp within about 0.5 us of handover on this bench, because the bench holds the rail at 1.7 V, where FB is 50 mV below VREF and the adaptive tail adds its own pull to the soft-start push. With a rail rising through regulation the amplifier pulls the other way, so soft start has to be judged on the whole circuit.

### Lowest supply

The bench ends with VDDA ramped down to 1.15 V and held. The bias outputs are loaded by 0.7 V.

| Figure at VDDA of 1.15 V (detector bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ACTIVE, V | 0.000 | 0.000 | 1.150 |
| VCTL, V | 1.137 | 1.126 | 0.277 |
| highest SKIP, V | 0.000 | 0.000 | 0.000 |
| ICP and ICN, uA each | 9.12 | 8.43 | 9.30 |

At tt and ss_cold the rail is below the falling level, so the circuit is passive, VCTL is tied to VDDA and SKIP is held low. At ff_hot the circuit stays active, VCTL sits at the lower clamp (full conduction) and SKIP is low, though the bench gives the latch no strobes to decide on. The bias outputs lose 12 to 18% against their value at 1.8 V, because the 0.45 V left across the output PMOS is less than the reference's own drop.

### Overdrive

In dropout the rail sits near the tank peak, and the detector then holds VCTL at the minimum turn-off threshold. Each tank pin is divided by three (2 and 1 Mohm of poly, with 50 and 100 fF across them so that the tap follows the 13.56 MHz peak). Both taps drive low-threshold NMOS followers onto one 0.4 pF hold node with a 62 nA sink, so the node keeps the higher pin's peak less a gate voltage and droops about 6 mV a half cycle. The 9.8/27 tap of the string drives a matched follower at five times the hold's sink, about the mean current of a follower that conducts only near the top of a sine, so the two gate voltages cancel at every corner. A PMOS pair compares the hold with the reference.

While the hold is below the reference a 16 nA source charges a 40 fF timer node, and once a peak is seen again a 62 nA sink empties it. DROPOUT therefore rises about 1.5 us after the peaks have fallen and clears about 2 us after they return. The slow release lets the skip hold walk VCTL up before SOFT falls; a release at the first high peak let the rail reach 1.99 V at 2.4 V and 2 mA (rectifier, tt). A skipped half cycle also empties the timer, since it shows that the field holds the rail above regulation (see the note on dropout held while regulated). While ACTIVE and DROPOUT are high, SOFT is high, so the amplifier's soft-start push holds VCTL at its lower clamp, and the clamp keeps the integrator from winding up.

| Figure (overdrive bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip, tank peak above the rail, mV | 144.9 | 147.3 | 148.9 |
| release, tank peak above the rail, mV | 259.7 | 279.2 | 249.3 |
| highest DROPOUT at a 2.4 V peak, uV | 0.29 | 0.49 | 0.21 |
| VCTL before the trip, V | 0.449 | 0.314 | 0.602 |
| VCTL held in dropout, V | 0.349 | 0.279 | 0.409 |
| detector supply current at a 2.4 V peak, uA | 3.52 | 3.18 | 4.10 |

These are from the whole run that the README reports. The bench gives its skip latch no strobes, so SKIP stays low there and the skip path into the timer does not act.

The overdrive bench holds VDDA at 1.8 V and drives each pin with one half of a sine at 13.56 MHz through 300 ohm into 3 pF. The peak holds at 2.4 V, falls at 20 mV/us from 2.2 to 1.9 V and comes back to 2.4 V. VREF sits 20 mV below the tap, so the amplifier (with its pair, divider and the skip latch) pulls VCTL upwards against the detector. The trip level is the tank peak less the rail where DROPOUT crosses half of VDDA, and the held VCTL is read at the end of the 1.9 V hold.

With VCTL at its lower clamp the pins spike only 0.05 to 0.16 V above the rail, so any detector on the pin peak reads dropout there. In regulation at ss_cold the hold led the reference by as little as 14 mV (rectifier, ss_cold, 2.4 V, 2 mA).

## Feedback divider

Two strings of four 112 kohm units (res_xhigh_po, W 1.41 um, L 76 um) give 900 kohm. A layout interleaves them as T B T B B T B T. Every bench starts the divider from a transient, because the poly units can give a false operating point.

A 2 pF MIM capacitor sits across each half, with a 0.15 pF trim across the top half that stood for the gate load on FB (the amplifier pair, the skip comparator's inputs and the wire). A rail step then reached FB within a few ns at about 98% of its dc share (the earlier skip bench, all three corners), where 225 kohm against the gate load alone took about 60 ns. The skip latch no longer loads FB, so the trim is now larger than the load it stands for. The dc ratio and its matching are set by the resistors as before. Note that the tap now settles with a time constant near 1 us from a preset rail, so a deck that starts VDDA at 1.8 V with `uic` should also set FB to 0.9 V.

| Figure (divider bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio | 0.50012 | 0.50012 | 0.50012 |
| tap at 1.8 V, V | 0.9002 | 0.9002 | 0.9002 |
| current, uA | 2.00 | 1.74 | 2.36 |

The ratio sigma is 0.16% (divider bench, tt, 20 samples).

## Bias tree

IBIAS feeds a unit diode whose gate is NB, through 37 kohm of poly so that kicks from the sinks do not reach the pin. Two units sink 2 uA from a wide, short PMOS diode, and two 5x outputs source ICP and ICN. The PMOS devices are short for headroom at low VDDA.

| Figure (amp bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ICP into 0.7 V, uA | 10.3 | 10.2 | 10.4 |
| own current, uA | 2.01 | 2.02 | 2.00 |

## Quiescent current at tt

| Block | Current, uA | Run |
|---|---|---|
| amplifier | 11.2 | amp bench, tt |
| skip latch, strobes at 13.56 MHz, delivering | 4.42 | skip bench, tt |
| start-up and overdrive detector | 3.52 | overdrive bench, tt |
| divider | 2.00 | divider bench, tt |
| bias tree, own | 2.01 | amp bench, tt |
| ICP plus ICN | 20.7 | amp bench, tt |

## Not yet shown

- The rail at light load with the skip level following the amplifier's integrator (see the skip latch's open points). With the present latch the rail is within 40 mV at 4.5 V and 0.1 mA at every corner, but not at ss_cold, 4.5 V and 1 mA.
- The loop with the rectifier's own gain from VCTL to rail current at 2 mA, and at ss_cold and ff_hot. At 1 mA and tt the load step rings 0% and droops 24.9 mV after the step back up (loadstep bench, tt, scratch merge with the comparator branch, schematic).
- The READY level under mismatch. The detector bench has no sampled row yet.
- VCTL moving 0.3 V within 2 us for FB errors below about 50 mV, and at tt and ff_hot for any error.
- The amplifier and skip latch at 1.15 V with ACTIVE high at ss_cold, which cannot occur because ACTIVE falls at 1.20 V there.
- The detector bench holds ACP at VDDA and ACN at ground, so its overdrive path sees a pin at the rail; the overdrive bench covers that path.
