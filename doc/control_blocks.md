# Control blocks

The control blocks run from VDDA and sit outside the drawn core: the error amplifier (its input pair is drawn in the core), the skip comparator, the start-up detector, the feedback divider and the bias tree. Every figure below is from the schematic, at the corner named, through `signoff sim signoff/bairect.toml BENCH --corner CORNER`. Mismatch sigmas are from `--samples 20` at tt.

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

The amplifier is a two-stage Miller design. The core pair (four 4 um by 2 um units a side, common centroid with two dummies) runs at 0.25 uA into a long PMOS mirror. A wide PMOS drives VCTL against a 6 uA sink. The Miller network is 20 pF in series with 240 kohm. The pair's transconductance over 20 pF sets an integrator near 30 kHz, and the resistor turns it into a proportional gain of about -3.6 dB above the zero near 36 kHz. FB above VREF raises VCTL.

The clamps act on the first-stage output (PD1), not on VCTL, so the Miller loop stays closed while clamped and the integrator keeps the clamp state:

- The upper clamp is a PMOS from VCTL with its gate on PTAIL, in series with an NMOS diode into PD1. The diode stops the clamp conducting backwards when PD1 rises above VCTL.
- The lower clamp is an NMOS from PD1 to VCTL with its gate on VREF. It is opened while passive.
- While SKIP is high, 2 uA is drawn from PD1, which walks VCTL up to the upper clamp.
- While ACTIVE is low, VCTL is tied to VDDA and the Miller node to one NMOS threshold, so the capacitor holds most of the rail at handover.
- While SOFT is high, 4 uA is pushed into the Miller node (below the zero resistor), which walks VCTL down to the lower clamp at about 0.2 V/us.

Each clamp level is moved by one device: the upper by the size or gate of `Xupper`, the lower by the size or gate of `Xlower`.

| Figure (amp bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc gain, dB | 81.0 | 81.8 | 79.4 |
| unity-gain frequency, kHz | 33.6 | 132 | 27.6 |
| phase margin at that frequency, degrees | 133 | 165 | 120 |
| zero, kHz | 35.7 | 27.1 | 48.7 |
| gain above the zero, dB | -3.6 | -0.6 | -6.4 |
| systematic offset, mV | -0.20 | -0.08 | -0.39 |
| lower clamp, V | 0.357 | 0.280 | 0.426 |
| upper clamp, V | 1.477 | 1.407 | 1.548 |
| supply current, uA | 6.25 | 6.39 | 6.18 |

The offset sigma is 2.03 mV (amp bench, tt, 20 samples). The load is 0.2 pF and an NMOS gate on VCTL, with FB fed through the divider's 225 kohm. The gain above the zero is close to 0 dB, so the unity-gain frequency and its margin move a lot between corners. The loop figures that matter are the zero and the gain above it, which set the crossover with the rectifier's gain from VCTL to rail current.

The integrator slews at 0.25 uA over 20 pF, about 12.5 mV/us, so large steps of the loop are slew-limited. The skip hold gives a fast path upward. Nothing speeds the downward direction yet.

## Skip comparator

Five input units on FB face six on VREF, which puts the threshold nVt ln(6/5) above VREF. A 70 nA current drawn from the FB side while SKIP is high gives hysteresis, and a 3 fF edge from the inverted output completes each decision. SKIP is a NAND with ACTIVE, so it is low while passive.

| Figure (skip bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold above VREF, mV | 6.97 | 6.14 | 7.85 |
| hysteresis, mV | 3.99 | 3.28 | 4.87 |
| delay, 20 mV step through 225 kohm, ns | 134 | 129 | 134 |
| supply current, uA | 1.94 | 1.95 | 2.00 |

The threshold sigma is 1.94 mV (skip bench, tt, 20 samples). Most of the delay is the divider's 225 kohm against the gate load on FB (about 60 ns).

## Start-up detector

A string of 26 units of 60 kohm divides VDDA. The handover comparator compares the tap at 18/26 with VREF, so ACTIVE rises at 1.3 V. A PMOS shorts the top three units while active, which moves the tap to 18/23 and the fall to 1.15 V. A second comparator on the 12/23 tap says the rail is good above 1.72 V. Both comparators have a resistor load and drain their VREF side to VDDA, so their decision node sits at VDDA with any supply below the threshold and ACTIVE stays low from 0 V.

A timer capacitor is held at VDDA while passive and discharged by 0.12 uA once ACTIVE rises. SOFT is high from ACTIVE until the timer trips. READY is set when the timer has tripped and the rail is good, and holds until ACTIVE falls.

| Figure (detector bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ACTIVE rises at VDDA, V | 1.312 | 1.345 | 1.274 |
| ACTIVE falls at VDDA, V | 1.165 | 1.196 | 1.133 |
| hysteresis, mV | 147 | 149 | 140 |
| highest ACTIVE below VDDA of 1.25 V, V | 0.030 | 0.047 | 0.200 |
| handover delay at 1.5 V/us, us | 0.053 | 0.083 | 0.024 |
| SOFT high, us | 8.3 | 11.4 | 6.4 |
| VCTL from handover to the lower clamp, us | 6.2 | 6.7 | 5.7 |
| READY rises at VDDA, V | 1.737 | 1.781 | 1.685 |
| supply current, uA | 3.15 | 2.85 | 3.73 |

The bench loads the detector with the amplifier, its pair and divider, and the skip comparator. VCTL is held at VDDA while passive. At a handover on a 1.5 V/us rail it dips to 0.93 V for about 0.1 us, settles at 1.23 V and then ramps to the lower clamp (detector bench, tt).

The READY level spreads over 96 mV across corners and is below 1.71 V at ff_hot. The overdrive (dropout) clamp is not in this version: the tank pins reach the detector but are unused. Because the lower clamp already holds VCTL at the minimum turn-off threshold without winding the integrator up, a dropout detector would only add a higher clamp level for that case.

## Feedback divider

Two strings of four 112 kohm units (res_xhigh_po, W 1.41 um, L 76 um) give 900 kohm. A layout interleaves them as T B T B B T B T. Every bench starts the divider from a transient, because the poly units can give a false operating point.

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
| amplifier | 6.25 | amp bench, tt |
| skip comparator | 1.94 | skip bench, tt |
| start-up detector | 3.15 | detector bench, tt |
| divider | 2.00 | divider bench, tt |
| bias tree, own | 2.01 | amp bench, tt |
| ICP plus ICN | 20.7 | amp bench, tt |

## Not yet shown

- Operation of the amplifier, skip comparator and bias outputs at VDDA of 1.15 V at ss_cold.
- The READY level within 1.71 V and the regulation window at every corner.
- The loop with the rectifier's own gain from VCTL to rail current.
