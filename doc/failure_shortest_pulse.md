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

## Next steps

- A gate reader that trips near 1.2 V, so the turn-off detector is enabled within about 0.2 ns of the close.
- A STOP stage that swings a few hundred mV into a low-threshold input, so that 10 uA is enough.
- A pull-up without the series passive-mode device in the turn-off path, with the passive hold moved to LIFT.
