# ACTIVE asserted at low supply

## Symptom

On a slow VDDA ramp, ACTIVE rose at 0.96 V instead of 1.3 V and followed VDDA from there (detector bench, tt, schematic). The switches would have left passive mode before the comparators could run.

## Cause

The handover comparator had a PMOS mirror load. PMOS thresholds in this kit are near 1 V at low current, so below about 1 V the mirror carries nothing and both drains of the input pair fall to the tail. The gain-stage PMOS then sees its gate at ground, turns on and beats its 0.5 uA sink.

## Fix

The comparator now has a 3 Mohm poly load on the tap side and drains its VREF side straight to VDDA. The resistor holds the decision node at VDDA for any supply, and the VREF side holds the tail at VREF less one gate voltage, so the tap-side device stays off until the tap passes VREF. The rail-good comparator was changed the same way. The highest ACTIVE below a VDDA of 1.25 V is now 0.03 V at tt and 0.20 V at ff_hot (detector bench, schematic).
