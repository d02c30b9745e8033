# Overdrive detector tripping early

## Symptom

The first overdrive detector compared each pin's third with 9.5/27 of VDDA, which is a tank peak 0.25 V above a 1.8 V rail. It tripped at a peak 332 mV above the rail, outside the 250 mV limit (overdrive bench, tt, schematic). On the way back up the peak only reached 2.2 V, and the detector had not released by then, so the bench's release measure failed.

## Cause

SEEN is charged only while the tap is above the reference, and the charge of each half cycle has to beat the 0.125 uA sink over 37 ns. Near the trip the tap spends only a few ns near its peak, so the pins have to peak about 0.23 V above the reference before the detector counts them.

## First fix

The reference tap moved to 8.6/27 of VDDA, which put the trip 220 mV above the rail at tt, 236 mV at ff_hot and 274 mV at ss_cold (overdrive bench, schematic). It then moved to 8.3/27, about 60 mV lower at the pins, which gave 175 mV at tt but still 260 mV at ss_cold (overdrive bench, schematic). At ss_cold the trip barely followed the reference. The bench's peak now returns to 2.4 V, so the release is measured as well.

## Tried on the SEEN charge

We changed the tail of the peak pair and the SEEN sink in scratch copies of the overdrive bench (schematic, nominal). The trip is read on the falling ramp, and 100 mV means the detector only tripped on the 1.9 V plateau.

| Tail | SEEN sink | Trip at tt, mV | Trip at ss_cold, mV | Highest DROPOUT at 2.4 V, ss_cold |
|---|---|---|---|---|
| quarter unit | eighth unit | 174.9 | 260.3 | 0.05 mV |
| half unit | eighth unit | 100 (plateau) | 235.5 | 0.05 mV |
| quarter unit | sixteenth unit | no trip | 100 (plateau) | 0.03 mV |
| half unit | quarter unit | 333.2 | no release | 1.80 V |

The first row is the unchanged cell (`signoff sim` at tt and ss_cold), which reads 175.4 mV at ff_hot. The half-unit tail was the only change that met the trip row at both corners, but at ff_hot it tripped only on the plateau (100 mV), and VCTL was still at 0.779 V at the end of the plateau against the 0.45 V of overdrive_hold (`signoff sim` overdrive, ff_hot). A factor of two in either current moves the trip at tt by 75 mV or more, and at ss_cold by much less for the tail. The charge per half cycle barely grows with the peak near the trip, so the trip is set by the ratio of two currents whose speed differs between corners, not by the reference. A detector that compares the peak itself with the reference (a peak-hold on the tap, compared with the dropout tap once per cycle) would remove that dependence.

## Peak-hold detector

The counting pair and SEEN's charge pump were replaced by a detector that compares the peak itself with the reference:

- Both taps drive low-threshold NMOS followers (nfet_01v8_lvt, W 2 um, L 0.5 um) onto one hold node of 0.4 pF with a sink of 62 nA, so the node keeps the higher pin's peak less a gate voltage and droops by about 6 mV a half cycle.
- The 9.8/27 tap of the string drives a matching follower at five times that sink. A follower that conducts only near the top of a sine carries about five times its mean current there, so the two gate voltages cancel at every corner.
- A PMOS pair of 0.125 uA compares the two nodes. While the hold is below the reference, a 16 nA source charges a 40 fF node (`lost`), and SEEN falls after about 1.5 us. A 62 nA sink discharges it again once the hold is above the reference.

The sum of the two bottom segments of the string is unchanged, so the READY tap did not move.

Standard followers (nfet_01v8) left both nodes within about 0.1 V of ground at ss_cold, where the sinks ran out of headroom, and the hold moved only about 0.2 V per volt of pin instead of a third. The lvt devices raise both nodes to about 0.1 V at ss_cold and 0.2 V at ff_hot. A 0.1 pF capacitor on the comparator output made it slew-limited, and the detector then tripped 6 us after the crossing, so it was removed.

| Figure (overdrive bench, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip above the rail, mV | 145.1 | 147.5 | 149.0 |
| release above the rail, mV | 259.6 | 279.0 | 249.2 |
| highest DROPOUT at a 2.4 V peak, V | 1.8e-7 | 1.8e-7 | 3.0e-7 |
| VCTL held in dropout, V | 0.349 | 0.279 | 0.409 |
| detector current, uA | 3.52 | 3.18 | 4.10 |

Every column is from `signoff sim` with `--samples 0`. The counting detector read 174.9, 260.3 and 175.4 mV there. The hold and the reference cross at a peak of about 1.975 V at tt and ss_cold, and the timer takes the trip about 30 mV lower on the 20 mV/us ramp. The release is late by the same timer and by the rising peak. Mismatch has not been run. Note that an offset at the taps counts three times at the pins.

Without the timer (lost node discharged at once, no capacitor) the trip read 128 mV at ss_cold, 126 mV at tt and 124 mV at ff_hot, with the reference at 9.6/27 (copies of the bench's run deck). That version released at the first high peak, which let the rail reach 1.99 V at tt and 2.02 V at ss_cold at 2.4 V and 2 mA (rectifier, `signoff sim`), against 1.91 and 1.90 V before, so the release was slowed and the reference raised to keep the trip near 150 mV.

## Other rows with the peak-hold detector

The start-up bench at tt (`signoff sim`, schematic, `--samples 0`, all of its conditions) moved little:

| Row | Before (last whole run) | After |
|---|---|---|
| startup, us | 3.370 | 3.298 |
| startup_rail_max, V | 1.918 | 1.916 |
| startup_onset_peak, V | 3.551 | 3.551 |
| startup_rising, V/us | 0.234 | 0.255 |
| function_tt, mV | +58.8 | +57.3 |
| startup_grid, mV | +75.3 | +78.6 |
| startup_strong_rail_max, V | 2.097 | 2.063 |
| startup_ready_load, mV | -53.3 | -52.0 |

The handover and READY rows did not move (detector bench, `signoff sim`, schematic, `--samples 0`):

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| handover_level, V | 1.292 | 1.325 | 1.254 |
| handover_hysteresis, mV | 125.2 | 125.4 | 118.8 |
| handover_delay, us | 0.0095 | 0.0154 | 0.0070 |
| ready_level, V | 1.736 | 1.735 | 1.736 |

The last whole run read the same to within 0.6 mV. The quiescent figure at tt, 2.4 V and 2 mA reads 108.3 uA against 107.6 uA before (rectifier, `signoff sim`), inside the 110 uA limit. It read 106.3 to 108.3 uA across the detector versions tried at that point, as the loop settled differently, so the detector's own share is better read on the overdrive bench. There it draws 3.52 uA at tt against 3.18 uA before, and 3.18 uA at ss_cold against 2.85 uA (overdrive, `signoff sim`). The passive rail at tt moved from 1.3601 to 1.3597 V (passive, tt, `signoff sim`), which leaves its margin to the rising level at 68.0 mV.
