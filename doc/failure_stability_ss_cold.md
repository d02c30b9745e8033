# Ringing after the load step at ss_cold and 1 mA

## Symptom

The stability row (25%) reads 51.8% at ss_cold and 1 mA in the clean-clone CI run of commit 91e06a8 (load-step bench, trapezoidal 2 ns). The droop after the step back up is 18.0 mV there, inside its row, and the other five points ring 0 to 5.5%. The previous circuit met the row at every point (0 to 10.1%).

## What changed

The skip latch is now clocked by each comparator's strobe and decides on FB against VREF within the half cycle it gates. The amplifier, its range gate and its skip hold are unchanged. At ss_cold the range gate opens higher in the VCTL range than at tt, and the boundary point at 4.5 V and 1 mA limit-cycles there (see the note on skip and conduction-time control at ss_cold). The 20% step down at 2.6 V and 1 mA moves VCTL towards that range, so the ring is likely the same hand-over, now reached from a load step.

## State

Not traced in this change, and no fix was tried. The row is listed with its figure. The next step is the load-step bench at ss_cold and 1 mA with SKIP, SKIPRANGE and VCTL saved, to see whether skipping begins after the step down.
