# Skip level moved by the latch's own kicks

## Symptom

The first clocked latch on FB against VREF read levels tens of mV away from zero on the skip bench at tt (schematic, bisection of short strobed runs, scratch versions before commit 5e30e0d):

| Version | Level P, mV | Level N, mV |
| --- | --- | --- |
| VREF through 50 kohm onto 200 fF | -26.1 | -3.1 |
| reference on 4 pF | +23.8 | +27.0 |
| reference on 4 pF, reference outputs loaded like the FB outputs | +1.1 | +1.5 |

Later, with the loads balanced, the bisection from rest read 0.16 mV at ff_hot, yet a ramp of 2 mV either side of it, with the strobes running, never changed either latch's decision.

## Cause

- The input pair's gate charge moves with the tail at every strobe. FB sits on about 4 pF of divider capacitance, while the filtered reference sat on 200 fF, so the same charge moved the reference about twenty times as far.
- Only the FB-side outputs drive the output gate (SKIP's NAND), so they were slower than the reference-side outputs by that gate load, and FB had to be 25 mV higher to win.
- With the strobes running, the kicks settle on FB and on the reference with different time constants (about 1 us and 0.4 us), and the steady value at the decision differs from the value at the first strobe from rest by up to 1.2 mV.

## Fix

- The reference side sits on 4 pF, as FB does, behind 100 kohm from VREF.
- Each reference-side output carries dummy devices of the NAND's gate size.
- The bench reads the level on a slow ramp after 1.5 us of strobes, and the bisection from rest only centres that ramp. The levels are now 1.01, 0.71 and 1.30 mV at tt, ss_cold and ff_hot, and each latch changes its decision exactly twice on the ramp (skip bench, commit 8758c8d).
