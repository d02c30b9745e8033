# VCTL lost at handover

## Symptom

On a rail rising at 1.5 V/us, VCTL fell to the lower clamp within 0.2 us of the handover instead of starting at the early-turn-off end (detector bench, tt and ss_cold, schematic). With a slow rail the same circuit worked.

## Causes

Four faults were found one after the other:

- The soft-start push into the first-stage output was larger than the second-stage sink, so VCTL rose with PD1 through the Miller capacitor.
- The upper clamp, a PMOS between VCTL and PD1, conducted backwards once PD1 rose above VCTL and shorted the Miller capacitor. The lower clamp did the same from VCTL into a grounded PD1.
- A push on PD1 first drops VCTL by the push times the 240 kohm zero resistor, 0.7 V at 3 uA, before the integrator acts.
- Holding PD1 low while passive charged the Miller capacitor only through the zero resistor, which cannot follow a rail rising at 1.5 V/us.

## Fix

- The sink is 6 uA and the push 4 uA.
- The upper clamp has an NMOS diode in series, and the lower clamp is opened while passive.
- The soft-start push enters the Miller node, below the zero resistor.
- While passive, VCTL is tied to VDDA and the Miller node is held at one NMOS threshold by a wide diode.

VCTL now ramps from near the upper clamp to the lower clamp in 5.7 to 6.7 us after handover (detector bench, all three corners, schematic).
