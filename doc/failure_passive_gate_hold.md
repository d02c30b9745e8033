# Passive start stalled at ss_cold in the weakest field

## Symptom

At ss_cold, with the 2.4 V, 0.1 mA drive of the drives table (1.17058 V) stepped on from rest and the 18 kohm load present from onset, ACTIVE never rose. The rail crept to 1.09 V in 24 us and stayed below the detector's handover level (1.33 V at ss_cold), while the tank peaked at 2.68 V. The `startup_weak` row could not be measured there ("rail never reaches 1.71 V, highest 1.1462 V"), in `signoff sim signoff/bairect.toml startup --corner ss_cold --at tank_peak=2.4 --at load_current=1e-4` on the tree before the fix (commit 58a286b with the new row, schematic, trapezoidal 2 ns). The passive bench at the same point read a rail of 1.092 V.

## Cause

In passive mode the switch gate was not held at the rail. The pin couples the 1.6 mm switch's gate upward through its gate capacitance, about 0.2 mA on the rising edge, and the two 20 um gate ties could not return it:

- PASSIVE, the NMOS tie's gate, is pulled to the well only by a weak 8 um long PMOS, so it sat at a slow average of the well (1.3 to 1.8 V with the pin at 2.7 V). The NMOS tie then had almost no gate drive above the rail.
- The PMOS tie has its gate at 0 V and its well at the pin peak, so near a 1.2 V rail at ss_cold it runs at its threshold.

At the pin peak the gate stood 0.6 to 0.7 V above the rail (scratch copy of the start-up run at ss_cold, 12 us), so each passive switch dropped a 5 V PMOS threshold plus that lift.

## Fix

- A 200 fF MIM capacitor from the well to PASSIVE, about three times the node's own load, so PASSIVE follows the well's swing (2.49 V at a 2.59 V pin peak) and the NMOS tie has drive. The weak pull-up still sets the average.
- The PMOS tie is 200 um (was 20 um). Its PASSIVEB inverter is 8/4 um (was 1/1 um), so PASSIVEB still follows the well in active mode across the wider gate, and the PASSIVE pull-down is 16 um (was 8 um) against the capacitor's kick.

With the fix the same ss_cold start hands over and reaches 1.71 V in 6.17 us, and its final offset is -25.5 mV (same command on commit 1dc14f4). The figures of the whole run, on commit 31a62ba with the fast-stop change that the wider tie made necessary (see the note on the fast stop's trip point), are in the README.

## Variants tried

Each is a scratch copy of the start-up run at ss_cold, 2.4 V, 0.1 mA, 14 us, trapezoidal 2 ns, schematic. The handover is the time at which ACTIVE first passed 0.9 V. The kept row also has the 16 um PASSIVE pull-down and the 8/4 um PASSIVEB inverter, and the same row with a 4/4 um inverter handed over at 5.3 us as well.

| Change from the 20 um ties | Rail at 10 us | Handover |
|---|---|---|
| none | 0.93 V | never |
| both ties 100 um | 1.21 V | 13.3 us |
| both ties 200 um | 1.28 V | 11.1 us |
| PMOS tie 200 um | 1.33 V | 10.1 us |
| capacitor alone | 1.31 V | never |
| capacitor, NMOS tie 200 um | 1.23 V | never |
| capacitor, NMOS tie 60 um | 1.29 V | never |
| capacitor, both ties 100 um | 1.80 V | 6.6 us |
| capacitor, PMOS tie 200 um (kept) | 1.80 V | 5.3 us |

A wider NMOS tie loads PASSIVE and undoes the capacitor, so it was left at 20 um. On the rectifier testbench at tt (Gear, 0.5 ns, scratch copies with the cells of commit 1dc14f4) the kept change moved efficiency at 2.6 V and 2 mA from 75.76 to 75.64%, and at 4.5 V and 0.1 mA the rail from +11.5 to +12.0 mV and the reverse charge from 6.43 to 6.14%. The strong start at ss_cold (4.5 V, 0.1 mA) read 5.32 V on the 5 V devices against 5.35 V before.
