# READY level spread over corners

## Symptom

READY rose at 1.737 V at tt, 1.781 V at ss_cold and 1.685 V at ff_hot (detector bench, schematic). The window is 1.71 to 1.76 V, so ff_hot was low and ss_cold high.

## Cause

The rail-good comparator had a 3 Mohm poly load on its tap side and drained its VREF side to VDDA. It tripped when the tap-side current dropped one PMOS threshold across that resistor, so its offset followed the PMOS threshold and the poly sheet resistance. Both move strongly across corners, and they moved the trip by about 25 mV at the tap, 48 mV at the rail.

## Fix

- The rail-good comparator has a PMOS mirror load, and its gain stage is two load units at the tail current, so it trips at balance. The pair is 4 um by 2 um a side for offset.
- The string is re-cut to 30 units, with READY on the 14/27 tap (1.736 V), the middle of the window. The bottom segment is 2% longer to take up the shorting PMOS.

READY now rises at 1.735 to 1.736 V at all three corners (detector bench, schematic). The handover levels moved with the new string to a 1.29 V rise and a 1.16 V fall at tt.
