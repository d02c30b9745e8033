# Skip comparator chatter

## Symptom

On a slow FB ramp the first skip comparator switched several times within a few hundred nanoseconds at its threshold, and the measured hysteresis came out negative (skip bench, tt, schematic). FB itself jumped by up to 14 mV at each edge.

## Cause

Two paths fed each output edge back against itself:

- The gain-stage PMOS swings its drain rail to rail, and its gate-drain capacitance kicked the first-stage output by about 0.1 V in the direction that undoes the decision.
- Hysteresis was made by switching a part unit into the FB side of the pair at its source. The switch edge moved the tail and, through the gate of the part unit, the FB tap, which has 225 kohm behind it.

## Fix

- The part unit was replaced by a 70 nA sink on the first-stage output, switched by SKIP. It acts away from FB.
- A 3 fF MIM capacitor from the inverted output to the first-stage output pushes that node the other way on each edge, so every decision completes.

The comparator now switches once each way, with 4.0 mV of hysteresis (skip bench, tt, schematic).
