# Device stress above the 1.8 V rating

The stress rows compare the highest voltage across any two terminals of every 1.8 V device with 1.95 V and of every 5 V device with 5.5 V. The comparator's turn-off clamp failed the first of them by far, and the 1.8 V logic of the comparators and the skip latch still fails it by a few hundred mV on short edges.

## Cause

- `Xclampenable`, the 1.8 V switch under the turn-off clamp diode, had its drain on CLAMPSRC. While the detector is disabled the clamp diode's source follows SENSEOFF, which rises with the pin, so CLAMPSRC reached 3.7 V against a gate at 0 V at a 4.5 V peak (first recorded in the design review).
- Stack nodes and latch nodes of the comparators' 1.8 V logic are kicked outside the rails on fast edges. On the comparator bench at tt (0.1 ns step, the 4.5 V run, from 0.25 us) ENGAGEMID falls to -0.33 V under ENGAGE at 1.85 V, DONE to -0.40 V (the rearm device's overlap to the opposite pin) and SKIPMID and SETMID to about -0.3 V. The worst pair reads 2.17 to 2.20 V at the three corners.
- The 2 ns step of the start-up testbench leaves isolated stack nodes free to jump. In the strong start at ss_cold (4.5 V, 0.1 mA, from rest) TRACKMID in the skip latch, a node between two PMOS devices that are both off, stepped from 1.81 to -2.97 V within 0.35 ns at 18.77 us and stayed there, which no capacitive split of 1.8 V edges can do. The comparator bench showed the same kind of jump at its 0.8 ns step (ONMID1 at 2.6 V), and a 0.1 ns step removed it, so the comparator's stress run uses that step.

## Fix so far

- The clamp switch now sits under a 5 V cascode with its gate on VDDA, as the regeneration switch already did. Both are wide (20 um cascode, 4 um switch), because the 4:1 mirror against the clamp has its source at ground and a few mV at CLAMPSRC move its ratio.
- The comparator bench reruns its 4.5 V case at a 0.1 ns step with every node saved, for the stress figures only, so the comparator rows keep their own step.

## Attempts

| Change | Comparator bench | Effect |
|---|---|---|
| 2 um 5 V NMOS as the clamp switch | tt: delay 3.27 ns, ss_cold: 3.00 ns | the turn-off delay rose from 2.77 ns at ss_cold |
| 20 um 5 V NMOS as the clamp switch | ss_cold: delay 2.60 ns, overshoot 0.533 V, shortest pulse 64.9 pC; tt: 2.99 ns, 0.453 V, 46.1 pC | 30 fF more on ON1, so the turn-on was later. The rectifier at tt, 2.6 V and 2 mA read 74.0% and 109.0 uA of quiescent current, against 73.7% and 106.4 uA before, since ON1 now switches that gate every cycle |
| 5 V cascode (20 um) over a 4 um 1.8 V switch, kept | ss_cold: 2.82 ns, 0.505 V, 62.3 pC; tt: 3.44 ns, 0.442 V, 40.7 pC | the rectifier at tt, 2.6 V and 2 mA read 73.5% and 106.9 uA |
| 5 V cascode (gate VDDA) between the rearm device and DONE | tt: stress 2.16 V, delay 3.45 ns | DONE's kick from the opposite pin is gone, the stack nodes remain |
| the rearm cascode, with the ENGAGE and skip-set stacks in the other order | tt: stress 2.09 V, delay 3.17 ns, overshoot 0.411 V, shortest pulse 45.4 pC | ENGAGEMID and SKIPMID stay in the rails. DONE is still kicked to -0.26 V by DONEB's fall through the keeper's gates |
| as above, with 18 fF on DONE | tt: stress 2.01 V, delay 3.26 ns, overshoot 0.462 V, shortest pulse 48.8 pC | DONE stays in the rails, ONMID1 reads 2.01 V. The shortest pulse rose by 8 pC, so none of these is kept |

All runs are `signoff sim signoff/bairect.toml comparator --samples 0` (and `rectifier --at tank_peak=2.6 --at load_current=2e-3 --samples 0` where named), schematic. The tree before the change gives 73.7% in the same rectifier run. The turn-off delay moves by up to 0.2 ns between variants that differ only by a few mV at CLAMPSRC. The same circuit read 3.27 ns at the bench's 0.8 ns step and 3.52 ns at a 0.1 ns step, so we read differences below about 0.2 ns as the step's noise.

## Still open

- The logic's undershoots on the comparator bench (stress_1v8, 2.17 to 2.20 V). The attempts above remove most of them but slow the turn-on, so the fix has to come with the turn-on path's own rework. The bench's two test comparators also lift STOP to 2.09 V while disabled, under the ramp test's drive; they are bench devices and are left out with `--under xcore`.
- The strong start cannot meet stress_1v8_start while the rail itself rises above 1.95 V there (startup_strong_rail_max), and its stack-node jumps need a finer step before they can be told from real overstress.
