# Control blocks

The control blocks run from VDDA and sit outside the drawn core: the error amplifier (its input pair is drawn in the core), the skip comparator, the start-up detector, the feedback divider and the bias tree. Every figure below is from the schematic, at the corner named, through `signoff sim signoff/bairect.toml BENCH --corner CORNER`. Mismatch sigmas are from `--samples 20` at tt unless said otherwise.

## Top-level connections

```
xbias     IBIAS VDDA GND NB ICP ICN                            bairect_bias
xdivider  VDDA FB GND                                          bairect_divider
xamp      VDDA GND PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF bairect_amp
xskip     VDDA GND FB VREF SKIP NB ACTIVE                      bairect_skip
xstartup  VDDA GND ACP ACN VREF ACTIVE READY SOFT NB           bairect_startup
```

The amplifier has gained a VREF port, which sets its lower clamp. SOFT is a logic level between the detector and the amplifier, high during soft start. NB is the gate line of a 1 uA unit sink (nfet_01v8, W 2 um, L 4 um), and every NMOS sink in the amplifier, skip comparator and detector is a ratio of that unit.

## Error amplifier

The amplifier is a two-stage Miller design. The core pair (four 4 um by 2 um units a side, common centroid with two dummies) idles at 0.25 uA into a long PMOS mirror. A wide PMOS drives VCTL against a 6 uA sink. The Miller network is 20 pF in series with 240 kohm. The pair's transconductance over 20 pF sets an integrator near 30 kHz, and the resistor turns it into a proportional gain a few dB below unity above the zero near 33 kHz. FB above VREF raises VCTL.

### Adaptive tail

At 0.25 uA the pair alone slews VCTL at about 12.5 mV/us, which let the rail overshoot into skipping long before VCTL had moved. The tail is therefore adaptive: it gains three times the pair's current difference |I1 - I2|, capped at about 4 uA, on top of its idle 0.25 uA. The magnitude is formed from copies of the load diode's current (I2) and copies of the tail:

- Node `sensedown` compares 2 I2 with a tail copy, and its PMOS diode takes I1 - I2 when FB is high.
- Node `senseabs` adds 2 I2 and twice that diode's current, less a tail copy, so its NMOS diode carries |I1 - I2| in both directions.
- `Xboost` mirrors three times the diode current into PTAIL through `Xboostlimit`, a four-unit NB device that sets the cap.

With a gain of three the loop is regenerative beyond an imbalance of a third of the tail, so the tail jumps to the cap for errors of a few tens of mV and falls back as the error closes. Every tail copy carries the same cap as the tail itself, because uncapped copies form their own loop with a gain of 1.5 and run away. The current copies have the load's own geometry (4 um by 4 um), since smaller copies of equal W/L left a systematic residual that boosted the tail at balance.

The boost is second order in the error near balance, so the small-signal figures move only slightly. The boosted current also flows through the clamps, which is why `Xlower` is now five times wider than before, to keep the lower clamp near 0.35 V at tt.

### Clamps and modes

The clamps act on the first-stage output (PD1), not on VCTL, so the Miller loop stays closed while clamped and the integrator keeps the clamp state:

- The upper clamp is a PMOS from VCTL with its gate on PTAIL, in series with an NMOS diode into PD1. The diode stops the clamp conducting backwards when PD1 rises above VCTL.
- The lower clamp is an NMOS from PD1 to VCTL with its gate on VREF. It is opened while passive.
- While SKIP is high, 2 uA is drawn from the Miller node (below the zero resistor), which walks VCTL up at about 0.08 V/us towards the upper clamp. Each skipped half cycle adds about 4 mV.
- While ACTIVE is low, VCTL is tied to VDDA and the Miller node to one NMOS threshold, so the capacitor holds most of the rail at handover.
- While SOFT is high, 4 uA is pushed into the Miller node (below the zero resistor), which walks VCTL down to the lower clamp.

Each clamp level is moved by one device: the upper by the size or gate of `Xupper`, the lower by the size or gate of `Xlower`.

The skip hold used to draw its 2 uA from PD1, and the zero resistor turned that into a 0.5 V step on VCTL at every skip and back when SKIP fell. On the Miller node the hold only integrates. A current step there still reaches VCTL through the Miller capacitor before the second stage reacts, so 1 pF of MIM on VCTL keeps that edge to a few tens of mV for a few tens of ns.

| Figure (amp bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc gain, dB | 81.3 | 82.1 | 78.4 |
| unity-gain frequency, kHz | 53.1 | 415 | 35.7 |
| phase margin at that frequency, degrees | 150 | 145 | 129 |
| zero, kHz | 32.9 | 25.9 | 42.9 |
| gain above the zero (at 1 MHz), dB | -5.5 | -2.3 | -8.3 |
| systematic offset, mV | -0.28 | -0.13 | -0.48 |
| lower clamp, V | 0.342 | 0.265 | 0.412 |
| upper clamp, V | 1.564 | 1.490 | 1.640 |
| VCTL 0.3 V down after a 50 mV FB step, us | 2.09 | 1.14 | 4.05 |
| VCTL 0.3 V up after a 50 mV FB step, us | 0.97 | 0.85 | 2.66 |
| VCTL excursion during one 38 ns SKIP pulse, mV | 40.1 | 36.5 | 41.9 |
| VCTL step left by that pulse, mV | 4.5 | 4.0 | 5.2 |
| VCTL rate while SKIP is held high, V/us | 0.080 | 0.074 | 0.089 |
| supply current, idle, uA | 6.88 | 6.98 | 6.84 |
| supply current, peak during the steps, uA | 16.5 | 18.1 | 15.1 |

Over 20 samples at tt (amp bench) the offset sigma is 2.03 mV. The zero spreads from 32 to 48 kHz and the gain above it from -6.2 to -2.8 dB (sigma 0.8 dB, against 0.34 dB without the adaptive tail), because mismatch in the current copies leaves some boost at balance. VCTL moves 0.3 V in 1.5 to 3.2 us downward and 0.7 to 1.4 us upward. These samples were run before the 1 pF on VCTL was added, which moves none of these figures by more than 1% at the three corners except the peak supply current.

The load is 0.2 pF and an NMOS gate on VCTL, with FB fed through the divider's 225 kohm. The SKIP pulses come last, from VCTL at mid-range with FB at the trip point, through 1 kohm with 1 ns edges. The excursion is the largest deviation of VCTL within 0.5 us of the pulse, and the step is VCTL 0.46 us after the pulse less VCTL before it. After 1 us of SKIP held high, VCTL moves on by 16 to 22 mV over the next 0.5 us while the driver gives back the hold current. The steps start from VCTL at 0.85 V, and FB steps 50 mV below the trip point and then 50 mV above it. The gain above the zero is taken at 1 MHz, where the extra gate load of the current copies on PD2 already costs about 2 dB, so it reads lower than the gain at the loop crossover. The loop figures that matter are the zero and the gain above it, which set the crossover with the rectifier's gain from VCTL to rail current.

For FB errors of 5 to 20 mV the boost does not engage. The pair then gives at most 0.1 uA of difference, so VCTL moves by the proportional step (about 10 mV at 20 mV) and then at a few mV/us. A move of 0.3 V within 1 to 2 us is reached from about 50 mV of FB error at tt and ss_cold, and takes 2.7 to 4 us at ff_hot.

## Skip comparator

The comparator is a symmetrical OTA. Five input units on FB face six on VREF, which puts the threshold nVt ln(6/5) above VREF. Both pair drains are PMOS diodes, so neither swings far from balance, and the output node is driven by a PMOS copy of the FB side and an NMOS copy of the VREF side, each with a gain of two. The tail is 4 uA. The VREF-side copy runs at a higher drain voltage than its diode, which adds about 2 mV to the threshold. A 140 nA sink on the FB-side diode while SKIP is high gives the hysteresis. Two 8 fF capacitors from the inverted output to the mirror gates cancel the output copies' kickback, so every decision completes. SKIP is a NAND with ACTIVE, so it is low while passive.

| Figure (skip bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold above VREF, mV | 7.81 | 6.60 | 9.07 |
| hysteresis, mV | 2.45 | 2.16 | 2.80 |
| SKIP edges on the slow ramp | 2 | 2 | 2 |
| delay for a 10 mV overdrive at FB, ns | 22.3 | 21.3 | 24.0 |
| overdrive reaching FB 5 ns after the rail step, mV | 9.52 | 9.62 | 9.40 |
| supply current, FB 20 mV below the threshold, uA | 9.27 | 9.29 | 9.30 |
| supply current while skipping, uA | 9.47 | 9.49 | 9.76 |

The threshold sigma is 2.49 mV over 30 seeds (mean 8.1 mV, range 3.2 to 13.5 mV), from a threshold-only ramp deck at tt with the kit's mismatch models, run outside signoff. The skip bench's own 20-sample run has not been made for this version.

The bench drives FB through the divider from an ideal rail source, so the delay includes the divider's fast path. The threshold is read at FB 50 ns before each SKIP edge, ahead of any kickback, on a rail ramp of 0.7 mV/us. The step starts 20 mV below the measured threshold and ends 10 mV above it, with a 1 ns edge at the rail. The output load is 30 fF for the SKIP inputs of both comparators and the amplifier.

## Start-up detector

A string of 30 units of 60 kohm divides VDDA. The handover comparator compares the tap at 21/30 with VREF, so ACTIVE rises at 1.29 V. A PMOS shorts the top three units while active, which moves the tap to 21/27 and the fall to 1.16 V. A second comparator on the 14/27 tap says the rail is good above 1.736 V, the middle of the READY window (1.71 to 1.76 V). The bottom segment is 2% longer than 14 units, to take up the shorting device's resistance.

The handover comparator has a resistor load and drains its VREF side to VDDA, so its decision node sits at VDDA with any supply below the threshold and ACTIVE stays low from 0 V. The rail-good comparator has a PMOS mirror load instead, and its gain stage is two load units at the tail current, so it trips at balance at every corner. Its mirror collapses at low supply, which is harmless because READY also needs DONE, and DONE is low while passive.

A timer capacitor is held at VDDA while passive and discharged by 0.12 uA once ACTIVE rises. SOFT is high from ACTIVE until the timer trips. READY is set when the timer has tripped and the rail is good, and holds until ACTIVE falls.

| Figure (detector bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ACTIVE rises at VDDA, V | 1.292 | 1.325 | 1.254 |
| ACTIVE falls at VDDA, V | 1.167 | 1.199 | 1.136 |
| hysteresis, mV | 125 | 126 | 119 |
| highest ACTIVE below VDDA of 1.25 V, V | 0.030 | 0.046 | 0.200 |
| handover delay at 1.5 V/us, us | 0.011 | 0.018 | 0.019 |
| SOFT high, us | 7.5 | 10.3 | 5.9 |
| VCTL from handover to the lower clamp, us | 3.2 | 2.1 | 3.7 |
| READY rises at VDDA, V | 1.736 | 1.735 | 1.736 |
| supply current, uA | 2.93 | 2.66 | 3.47 |

The bench loads the detector with the amplifier, its pair and divider, and the skip comparator. The handover delay is now taken from the rising level measured on the slow ramp, since that level sits below 1.3 V at ff_hot.

VCTL reaches the lower clamp sooner after handover than before (2.1 to 3.7 us against 5.7 to 6.7 us), because the bench holds the rail at 1.7 V, where FB is 50 mV below VREF and the adaptive tail adds its own pull to the soft-start push. With a rail rising through regulation the amplifier pulls the other way, so soft start has to be judged on the whole circuit.

### Lowest supply

The bench ends with VDDA ramped down to 1.15 V and held. The bias outputs are loaded by 0.7 V.

| Figure at VDDA of 1.15 V (detector bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ACTIVE, V | 0.000 | 0.000 | 1.150 |
| VCTL, V | 1.137 | 1.126 | 0.277 |
| highest SKIP, V | 0.003 | 0.000 | 0.000 |
| ICP and ICN, uA each | 9.12 | 8.43 | 9.30 |

At tt and ss_cold the rail is below the falling level, so the circuit is passive, VCTL is tied to VDDA and SKIP is held low. At ff_hot the circuit stays active, VCTL sits at the lower clamp (full conduction) and SKIP is low, as the FB tap is far below VREF. The bias outputs lose 12 to 18% against their value at 1.8 V, because the 0.45 V left across the output PMOS is less than the reference's own drop.

The overdrive (dropout) clamp is not in this version: the tank pins reach the detector but are unused. Because the lower clamp already holds VCTL at the minimum turn-off threshold without winding the integrator up, a dropout detector would only add a higher clamp level for that case.

## Feedback divider

Two strings of four 112 kohm units (res_xhigh_po, W 1.41 um, L 76 um) give 900 kohm. A layout interleaves them as T B T B B T B T. Every bench starts the divider from a transient, because the poly units can give a false operating point.

A 2 pF MIM capacitor sits across each half, with a 0.15 pF trim across the top half that stands for the gate load on FB (the amplifier pair, the skip inputs and the wire). A rail step then reaches FB within a few ns at about 98% of its dc share (skip bench, all three corners), where 225 kohm against the gate load alone took about 60 ns. The dc ratio and its matching are set by the resistors as before. Note that the tap now settles with a time constant near 1 us from a preset rail, so a deck that starts VDDA at 1.8 V with `uic` should also set FB to 0.9 V.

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
| amplifier | 6.88 | amp bench, tt |
| skip comparator | 9.27 | skip bench, tt |
| start-up detector | 2.93 | detector bench, tt |
| divider | 2.00 | divider bench, tt |
| bias tree, own | 2.01 | amp bench, tt |
| ICP plus ICN | 20.7 | amp bench, tt |

## Not yet shown

- A settled rail at 2 mA without skipping. The skip hold no longer kicks VCTL and the skip decision is fast, but runs of 12 to 16 pulses still alternate with a few skipped half cycles. The worst cycle average is 25.8 mV low and the leveler spread is 1.8% (rectifier bench, tt, 2.6 V, 2 mA, schematic). At 2 mA each pulse leaves a 37 mV sawtooth on the rail, whose peaks reach about 18 mV above its mean and so pass the skip level 16 mV above regulation. SKIP has to be taken on the rail just before turn-on.
- The skip threshold sigma on the skip bench's own 20-sample run for this version.
- The loop with the rectifier's own gain from VCTL to rail current, at 1 and 2 mA. The adaptive tail raises the loop gain for large errors, so load steps and start-up have to be run on the whole circuit at every corner.
- The READY level under mismatch. The detector bench has no sampled row yet.
- VCTL moving 0.3 V within 2 us for FB errors below about 50 mV, and at ff_hot for any error.
- The amplifier and skip comparator at 1.15 V with ACTIVE high at ss_cold, which cannot occur because ACTIVE falls at 1.20 V there. Their own benches assume a 1.8 V supply and do not trip at 1.15 V.
