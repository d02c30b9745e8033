# Shortest pulse, turn-on overshoot and turn-off delay

At the top of the VCTL range the turn-off threshold should sit above the switch's drop at the start of conduction, so that a pulse ends as soon as the switch has closed. The shortest pulse is then the overshoot dump (the tank capacitance times the overshoot, about 14 pC at 0.2 V) plus the tank current times the driver's on-off time. At 50 pC that leaves about 1.5 ns of conduction at 24 mA. None of the four comparator rows below is met yet.

## Where the time goes

In a scratch copy of the comparator bench's high-drive run at tt (drive 3.6 V, VCTL = 1.45 V, schematic) the first circuit ended each pulse only when the drop fell to about 0.18 V, some 8 ns after the close. With the VCTL sink raised (32 um in this run) the threshold is above the drop at the close, and the pulse is then set by the loop itself:

| Step, from the pin crossing the rail | Time (ns) |
|---|---|
| turn-on detector output (BELOW) falls | 0.6 |
| gate below 1 V, switch closed | 0.85 |
| gate read as low (ONSENSE), turn-off detector enabled | 1.7 |
| STOP at 0.9 V, since 10 uA charges its node | 3.0 to 3.4 |
| pull-up gate (LIFT) low | 4.2 |
| gate back at 1 V | 4.7 |

The turn-off ramp test shows the same split. The sense node and STOP take about 3.3 ns after the threshold crossing, and STOP to the gate at 1 V another 1.4 ns, of which 0.9 ns is the pull-up and its series passive-mode device charging the switch gate.

## Attempts

Scratch copies of the bench at tt, schematic: the high-drive run (drive 3.6 V, VCTL = 1.45 V), the low-peak run at VCTL = 0 (drive 2.0 V), and the turn-off ramps at 0.05 ns steps. The last column is the drop at the close on the low-peak run, which must stay above 0 (the turn-on early row).

| Change | Shortest pulse (pC) | Overshoot (V) | Turn-off delay (ns) | Close drop, low peak (V) |
|---|---|---|---|---|
| none | 248.5 | 0.455 | 4.73 | 0.222 |
| VCTL sink 8 um | 146.3 | 0.510 | 4.82 | 0.206 |
| VCTL sink 32 um | 133.2 | 0.504 | 5.05 | 0.210 |
| 8 um, STOP load and mirror four times wider | 154.6 | 0.553 | 5.77 | 0.194 |
| the same, gate reader PMOS 6 um | 154.7 | 0.559 | 5.76 | 0.182 |
| 20 fF from the pin into SENSEON | 247.0 | 0.510 | 4.73 | 0.267 |
| 50 fF from the pin into SENSEON | 246.3 | 0.398 | 4.73 | 0.299 |
| static lead 200 mV (tap 79.4 um) | 252.3 | 0.355 | 4.63 | 0.125 |
| static lead 256 mV (tap 101.6 um) | 255.6 | 0.369 | 4.55 | 0.137 |
| 200 mV lead and 20 fF | 251.4 | 0.448 | 4.63 | 0.207 |
| 200 mV lead and 50 fF | 251.5 | 0.410 | 4.64 | 0.258 |
| pull-up and passive-mode device 600 um, lift stage doubled | 242.0 | 0.533 | 4.45 | 0.251 |
| BELOW inverter 2 um | 247.5 | 0.453 | 4.78 | 0.248 |
| turn-on NAND stack 4 um | 248.2 | 0.441 | 4.86 | 0.174 |

We kept the 8 um VCTL sink. The wider STOP stage loads the sense node with the mirror's gate, which costs more than the extra current gains. A pin capacitor into SENSEON delays the close on the slow edge as much as it advances it on the fast one, because it loads the node and drives it below ground on every falling edge.

## Comparator bench with the 8 um sink

Comparator bench, schematic. The first column is the bench at tt before this change. Over the three corners the last whole sign-off run read a turn-off delay of 4.44 to 5.01 ns, an overshoot of 0.37 to 0.54 V, a shortest pulse of 243 to 253 pC and a well margin of -622 to -679 mV.

| Row | tt, before | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| shortest pulse (pC) | 249.0 | 147.3 | 164.7 | 129.9 |
| overshoot (V) | 0.457 | 0.519 | 0.605 | 0.462 |
| turn-off delay (ns) | 4.76 | 4.45 | 4.94 | 4.21 |
| close drop at the low peak (V) | 0.200 | 0.211 | 0.243 | 0.157 |
| well margin (mV) | -622 | -699 | -683 | -726 |
| tank peak of the high-drive run (V) | 3.59 (scratch copy) | 5.68 | 5.49 | 5.81 |

Note that the high-drive run uses a fixed 3.6 V drive. With the long pulses of the first circuit the tank peaked at 3.6 V there, and with the shorter pulses it peaks at 5.5 to 5.8 V, at or above the 5.5 V gate rating and well past the 4.5 V of the row. The faster pin edge is why the overshoot and the well margin read worse than before. The run should hold a 4.5 V peak, by a typed drive per corner or by the leveler of the rectifier harness.

## Rectifier bench with the 8 um sink

Rectifier bench at tt, schematic, with the well and gate-tie changes of the note on the VDDA feed in both columns:

| Condition, figure | 2 um sink | 8 um sink |
|---|---|---|
| 4.5 V, 0.1 mA, rail (mV) | +127.7 | +111.5 |
| 4.5 V, 0.1 mA, reverse (%) | 0.96 | 1.60 |
| 4.5 V, 0.1 mA, quiescent (uA) | 105.7 | 100.5 |
| 2.6 V, 2 mA, efficiency (%) | 81.7 | 78.3 |
| 2.6 V, 2 mA, well margin (mV) | -566 | -542 |

The 4.5 V, 0.1 mA run with the 2 um sink predates the gate tie's move to VOUT. Neither 2.6 V run settled (1.27 and 1.40% against the 0.5% row, rail -124 and -126 mV), so the efficiency difference is partly the state of the leveler. The tree before any of these changes read 78.2% there.

## Second round

We worked on two scratch decks cut from the comparator bench, both at tt on the schematic. The ramp deck is the bench's turn-off ramp test alone with a 0.05 ns step limit. The pulse deck is the bench's high-drive run at a fixed drive (2.75 V at tt, which peaks near 4.5 V) with VCTL at 1.45 V. Figures are in order of the changes. Each row includes the changes above it that were kept at the time, and two of them were reverted later, in the rows that say so.

| Change | Turn-off delay, ramp deck (ns) | Shortest pulse, pulse deck (pC) | Kept |
|---|---|---|---|
| none | 4.87 | | |
| low-threshold NMOS on STOP in the latch | 4.65 | | yes |
| regeneration through a low-threshold switch behind a 5 V cascode | 4.70 | | yes |
| turn-off front end four times wider (sense device 32 um, sinks 28 and 32 um) | 6.40 | | no |
| the same, with 1 pF from GATEBIAS to ground | 4.22 | | filter only |
| STOP load 20 uA | 3.86 | | yes |
| pull-up without its series device, passive hold on LIFT | 3.42 | 88.2 | yes |
| turn-off detector enabled by the turn-on command (ON1) | 3.38 | 73.4 | yes |
| VCTL sink 16 um | | 66.5 | yes |
| tap 80 kohm (200 mV) | | 66.4 | reverted |
| LIFT pull-down stack 60 um | 3.28 | 61.8 | reverted |
| regeneration sink 10 uA | 3.24 | 61.3 | no |
| STOP load 40 uA | 3.02 | 60.1 | no, threshold 65 mV |
| VCTL sink 32 um | 3.41 | 61.2 | no |
| 5 V inverter on SENSEOFF as a second latch set (STOPFAST) | 3.33 | 51.1 | yes |
| LIFT pull-down stack back to 30 um | 3.39 | 52.7 | yes |
| tap back to 51 kohm | 3.42 | 53.7 | yes |
| STOPFAST PMOS 4 um | | | no |

The four-times front end was slower because its gate capacitance coupled the falling pin into GATEBIAS, which has only the reference diode to hold it. The 1 pF filter removed most of that lag, and with it the narrow front end was as fast as the wide one (3.43 ns), so we kept the narrow one. The 60 um LIFT stack raised the VDDA current of the low-peak run (drive 2.0 V, VCTL = 0) from 80.2 to 84.9 uA, and the quiescent row at 2.6 V and 2 mA read 113.3 uA with it (rectifier bench, tt), so it went back to 30 um. At ss_cold (pulse deck at a 2.68 V drive) the pulse was 77.8 pC before STOPFAST and 64.5 pC with it. Before STOPFAST, a 40 uA STOP load gave 71.5 pC there, but it raised the minimum threshold to 70 mV at ss_cold, closer to the 94 mV drop of the on-resistance bench at tt.

The 80 kohm tap lowered the overshoot of the pulse deck by about 0.03 V, but the pin above the rail at the close of the low-peak run (drive 2.0 V, VCTL = 0) fell from 0.224 to 0.081 V at tt and from 0.171 to 0.081 V at ff_hot, half the margin of the turn-on early row, so the tap stays at 51 kohm. A 4 um PMOS in STOPFAST gave 60.7 pC at ss_cold (from 63.8), but it raised the minimum threshold at ff_hot from 58 to 67 mV (ramp deck at ff_hot), so it stays at 2 um.

With every kept change the pulse deck reads 53.7 pC at tt and 63.8 pC at ss_cold. Three more trials at ss_cold did not help: a 24 um VCTL sink (63.5 pC, and 54.2 pC at tt), STOPFAST's set device and the ONSENSE device at 4 um (69.2 pC), and an 8 um PMOS in the DRIVEB inverter for an earlier release of LIFT (67.4 pC). The deck moves by a few pC from one pulse to the next, so differences of that size are not significant.

With the 16 um VCTL sink the charge per pulse falls from 116.9 pC at VCTL = 0 to 35.7 pC at 1.4 V (comparator bench, tt), against 119.0 and 72.3 pC before, so the loop sees about twice the gain over that range.

## Comparator bench

Schematic, before (the tree this round started from) and after:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| turn-off delay (ns) | 4.36 / 3.27 | 4.52 / 2.77 | 4.57 / 2.79 |
| shortest pulse (pC) | 110.7 / 42.2 | 128.3 / 63.0 | 100.4 / 31.0 |
| turn-on overshoot (V) | 0.403 / 0.434 | 0.511 / 0.514 | 0.367 / 0.321 |
| turn-on early, close drop (V) | 0.222 / 0.185 | 0.245 / 0.226 | 0.169 / 0.155 |
| well margin (mV) | -664 / -679 | -614 / -655 | -710 / -647 |

## Whole circuit

Rectifier bench, schematic, before (the tree this round started from) and after:

| Corner, condition, figure | Before | After |
|---|---|---|
| tt, 4.5 V, 0.1 mA, rail (mV) | +88.9 | +48.5 |
| tt, 4.5 V, 0.1 mA, highest rail (V) | 2.231 | 2.029 |
| tt, 4.5 V, 0.1 mA, reverse (%) | 1.37 | 0.96 |
| tt, 4.5 V, 0.1 mA, well margin (mV) | -649 | -608 |
| ss_cold, 4.5 V, 0.1 mA, rail (mV) | +94.4 | +60.5 |
| ss_cold, 4.5 V, 0.1 mA, highest rail (V) | 2.300 | 2.060 |
| tt, 2.6 V, 2 mA, efficiency (%) | 75.8 | 74.0 |
| tt, 2.6 V, 2 mA, quiescent (uA) | 107.5 | 108.6 |
| tt, 2.6 V, 2 mA, well margin (mV) | -528 | -570 |
| ss_cold, 2.6 V, 2 mA, efficiency (%) | 76.6 | 74.9 |
| ss_cold, 2.6 V, 2 mA, well margin (mV) | -549 | -626 |

None of the 2.6 V runs settled (4.1 to 6.7% leveler spread). The efficiency loss is not the VCTL sink: with the sink back at 8 um the tt run read 74.5% and 110.0 uA, so the quiescent figure also moves by about 1.5 uA between runs that differ only in the loop's state. The start-up bench at tt reads +68.0 mV for the function row (+58.8 mV in the last whole run), 1.959 V for the strong-field rail maximum (2.031 to 2.173 V over the corners before) and -39.9 mV on the start-up grid point (+75.3 to +78.4 mV before).

## Where the time goes now

Pulse deck at ss_cold with the kept changes, times from the gate falling through 0.9 V:

| Step | Time (ns) |
|---|---|
| gate read as low (ONSENSE) | 0.35 |
| STOPFAST high, DONEB low | 0.9 |
| ON1 low | 1.05 |
| LIFT low | 1.5 |
| gate back at 0.9 V | 1.9 |

On the ramp deck the detector itself still takes about 2 ns. The turn-off device's current changes by only about 0.2 uA per mV of drop, and near the trip point the mirror and its load give little gain, so STOP rises at the rate the drop falls.

## Next steps

- A turn-off detector with more transconductance per unit of node capacitance, or one that compares the drop against a stored level, since the common-gate device alone sets about 2 ns at 6 mV/ns.
- A shorter path from the latch to LIFT. DONEB to LIFT takes four stages and the break-before-make inverter.
