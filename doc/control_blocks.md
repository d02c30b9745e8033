# Control blocks

The control blocks run from VDDA and sit outside the drawn core: the error amplifier (its input pair is drawn in the core), the skip latch, the start-up and overdrive detector, the feedback divider and the bias tree. Every figure below is from the schematic, at the corner named, through `signoff sim signoff/bairect.toml BENCH --corner CORNER`. Mismatch sigmas are from `--samples 20` at tt unless said otherwise.

## Top-level connections

```
xbias     IBIAS VDDA GND NB ICP ICN                            bairect_bias
xdivider  VDDA FB GND                                          bairect_divider
xamp      VDDA GND PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF SKIPRANGE bairect_amp
xskip     VDDA GND PD1 PD2 STROBEP STROBEN SKIP ACTIVE SKIPRANGE         bairect_skip
xstartup  VDDA GND ACP ACN VREF ACTIVE READY SOFT NB           bairect_startup
```

The skip latch no longer sees FB and VREF. It copies the amplifier pair's drain currents from PD1 and PD2 and decides at each rising edge of STROBEP or STROBEN, the comparators' strobes. SOFT is a logic level between the detector and the amplifier, high during soft start and in dropout. SKIPRANGE is a logic level from the amplifier to the skip latch, high while VCTL is near the upper clamp or SOFT is high. NB is the gate line of a 1 uA unit sink (nfet_01v8, W 2 um, L 4 um), and every NMOS sink in the amplifier and detector is a ratio of that unit.

## Error amplifier

The amplifier is a two-stage Miller design. The core pair (four 4 um by 2 um units a side, common centroid with two dummies) idles at 1 uA. Both pair drains are PMOS diodes (W 8 um, L 4 um), so the skip latch can copy either drain current, and the first stage is a symmetrical OTA: quarter copies of the two diodes (W 4 um, L 8 um, the same area) meet at the first-stage output `stage1`, the FB side through an NMOS mirror. A wide PMOS drives VCTL against a 6 uA sink. The Miller network is 4 pF in series with 1.2 Mohm, which keeps the zero near 34 kHz and gives a gain of +14.4 dB above it (amp bench, tt). The first circuit's 20 pF and 240 kohm gave -2.9 dB, too little for the 0.2 to 0.8 mA of delivered current that a volt of VCTL moves at 2 mA (see the note on the loop limit cycle). FB above VREF raises VCTL.

Two dummy copies on PD1 stand for the two tail copies on PD2, so both drain nodes have the same pole (about 50 ns). The dummies conduct to ground, because a dummy with its channel inverted carries twice the gate capacitance of a working copy.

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

The skip decision is a strobed latch on copies of the amplifier pair's drain currents, so the skip level and the regulation point share the pair's offset. It has no input pair of its own and no hysteresis. SKIP is held low while SKIPRANGE is low, since the latch sees the rail 130 to 190 ns late and at full load removed three to five pulses at a time.

- Two PMOS copies of the PD1 and PD2 diodes (the diode geometry, 0.5 uA each at idle) feed a preamplifier through cascodes with grounded gates. The PD2 copy is 4% wider, which sets the skip level about 1 mV above the regulation point at FB.
- The preamplifier loads are NMOS diodes with cross-coupled devices at three quarters of their size, a gain of about four.
- A PMOS-input latch decides at each rising edge of STROBEP or STROBEN. Each edge makes its own evaluation pulse of a few ns, since the comparators may hand one strobe straight to the other.
- The latch inputs are held on 100 fF while the latch decides. The sampling switches open with the pulse and close only after the latch has been reset.
- `decidea` pulls SKIP low and `decideb`, through one inverter, pulls it high. A weak keeper holds SKIP until the next strobe, and SKIP is held low while ACTIVE or SKIPRANGE is low.

| Figure (skip bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| level above VREF at FB, rising ramp, mV | 2.10 | 4.58 | 1.42 |
| level above VREF at FB, last fall on the falling ramp, mV | 4.16 | -3.96 | 3.53 |
| SKIP edges on the ramp | 36 | 2 | 60 |
| strobe to SKIP rising, 5 mV above the level, ns | 1.20 | 4.69 | 0.76 |
| strobe to SKIP falling, 5 mV below the level, ns | 1.12 | 4.25 | 0.73 |
| highest SKIP while ACTIVE is low, mV | 0.7 | 1.0 | 4.4 |
| supply current, FB below the level, uA | 6.85 | 6.16 | 8.41 |
| supply current while skipping, uA | 7.27 | 5.94 | 9.06 |

Over 20 samples at tt the rising level has a sigma of 2.79 mV (mean -1.0 mV, range -7.6 to 3.0 mV), read from the sample logs of the skip bench: the row itself was not judged, because two samples lost their delay measure when the toggling put the first rising edge far from the middle of the band. The delay steps have since been centred between the rising and falling levels. The lowest sample sits at the start of the ramp, so its level may lie lower still.

The bench drives the rail through the divider and runs the amplifier with its pair, so the copies see the pair's real drain currents and the amplifier's skip hold. The strobes come from bench sources through 1 kohm with 0.2 ns edges, one per half cycle at 13.56 MHz, each falling as the other rises. The level is FB less VREF at the first SKIP edge of a rail ramp of 3 mV/us. The delay runs from a strobe at the latch pin to SKIP, each way, with FB 5 mV beyond the middle of the rising and falling levels and the copies settled (the strobes pause for 1 us around each FB step). The output load is 40 fF.

### Open points

- Both transients of the bench are limited to a 0.1 ns step. With the default limit of 1 ns the threshold and the edge count followed the step (see the note on the skip bench's time step). In the whole run the level is 1.69, 1.21 and 2.12 mV at tt, ss_cold and ff_hot, and the ramp gives exactly two edges at tt and ss_cold but 22 at ff_hot, a count that still moves with the step below 0.1 ns.
- At ss_cold the decision takes 4.3 ns. The held inputs sit near the NMOS load's gate voltage, which leaves the PMOS latch inputs little overdrive at -40 C. Low-threshold inputs brought the delay below 1 ns but made the latch chatter, and are not kept.
- In the whole circuit at ss_cold, 4.5 V and 2 mA, SKIP stayed high for about 0.4 us while FB fell from 0.92 to 0.71 V, and the rail sagged to 1.46 V every 1 to 1.5 us (rectifier, ss_cold, schematic, scratch run of the peak-hold detector). This is not traced. The same point reads +20.3 mV in the whole run.
- The supply current is 7.3 to 8.3 uA against the 6 uA budget. The copies take 1 uA, and we estimate that most of the rest is switching at 27 MHz in the edge pulses, the latch and the hold capacitors.

## Start-up and overdrive detector

A string of 30 units of 60 kohm divides VDDA. The handover comparator compares the tap at 21/30 with VREF, so ACTIVE rises at 1.29 V. A PMOS shorts the top three units while active, which moves the tap to 21/27 and the fall to 1.16 V. A second comparator on the 14/27 tap says the rail is good above 1.736 V, the middle of the READY window (1.71 to 1.76 V). The bottom segment is 2% longer than 14 units, to take up the shorting device's resistance, and is split at 9.8/27 for the dropout reference.

The handover comparator has a resistor load and drains its VREF side to VDDA, so its decision node sits at VDDA with any supply below the threshold and ACTIVE stays low from 0 V. The rail-good comparator has a PMOS mirror load instead, and its gain stage is two load units at the tail current, so it trips at balance at every corner. Its mirror collapses at low supply, which is harmless because READY also needs DONE, and DONE is low while passive.

A timer capacitor is held at VDDA while passive and discharged by 0.12 uA once ACTIVE rises. SOFT is high from ACTIVE until the timer trips. READY is set when the timer has tripped and the rail is good, and holds until ACTIVE falls.

| Figure (detector bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ACTIVE rises at VDDA, V | 1.292 | 1.325 | 1.254 |
| ACTIVE falls at VDDA, V | 1.167 | 1.199 | 1.135 |
| hysteresis, mV | 125 | 126 | 119 |
| highest ACTIVE below VDDA of 1.25 V, V | 0.031 | 0.048 | 0.200 |
| handover delay at 1.5 V/us, us | 0.009 | 0.015 | 0.007 |
| SOFT high, us | 7.4 | 38.2 | 5.8 |
| VCTL from handover to the lower clamp, us | 3.6 | 2.7 | 4.0 |
| READY rises at VDDA, V | 1.736 | 1.735 | 1.736 |
| supply current, uA | 3.24 | 2.80 | 3.88 |

SOFT now also follows DROPOUT. The detector bench holds ACP at a steady 1.8 V, so its pin never peaks above the dropout reference by the margin the detector needs, and at ss_cold DROPOUT kept SOFT high for 38.2 us. This is a limit of the bench's steady pin rather than of the soft-start timer, which is unchanged, but it has not been checked on its own.

The bench loads the detector with the amplifier, its pair and divider, and the skip latch without strobes. The handover delay is now taken from the rising level measured on the slow ramp, since that level sits below 1.3 V at ff_hot.

VCTL reaches the lower clamp sooner after handover than before (2.1 to 3.7 us against 5.7 to 6.7 us), because the bench holds the rail at 1.7 V, where FB is 50 mV below VREF and the adaptive tail adds its own pull to the soft-start push. With a rail rising through regulation the amplifier pulls the other way, so soft start has to be judged on the whole circuit.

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
| skip latch, strobes at 13.56 MHz | 7.46 | skip bench, tt |
| start-up and overdrive detector | 3.52 | overdrive bench, tt |
| divider | 2.00 | divider bench, tt |
| bias tree, own | 2.01 | amp bench, tt |
| ICP plus ICN | 20.7 | amp bench, tt |

## Not yet shown

- A rail within 40 mV at light load. The skip decision lags FB by five half cycles (see the skip latency note), and the whole circuit at 4.5 V and 0.1 mA reads +100.7 mV, with rail_max_v 1.933 V (rectifier bench, tt, scratch merge with the comparator branch, schematic).
- The loop with the rectifier's own gain from VCTL to rail current at 2 mA, and at ss_cold and ff_hot. At 1 mA and tt the load step rings 0% and droops 24.9 mV after the step back up (loadstep bench, tt, scratch merge with the comparator branch, schematic).
- The READY level under mismatch. The detector bench has no sampled row yet.
- VCTL moving 0.3 V within 2 us for FB errors below about 50 mV, and at tt and ff_hot for any error.
- The amplifier and skip latch at 1.15 V with ACTIVE high at ss_cold, which cannot occur because ACTIVE falls at 1.20 V there.
- The detector bench holds ACP at VDDA and ACN at ground, so its overdrive path sees a pin at the rail; the overdrive bench covers that path.
