# Skip latch never reset in the whole circuit

## Symptom

The first whole-circuit run with the strobed latch (rectifier bench, tt, 4.5 V tank peak, 0.1 mA, schematic, scratch merge with the comparator branch) held SKIP high for microseconds at a time while FB was up to 62 mV below VREF. The rail ran between 1.58 and 2.00 V with a period of about 4 us, and the worst cycle average was +175 mV.

## Cause

The latch reset while both strobes were low and evaluated when either rose. The comparators hand one strobe straight to the other: STROBEP falls as STROBEN rises, as the interface allows, so both were never low together. The latch was therefore never reset and kept its first decision until a handover edge happened to leave a short gap.

## Fix

Each strobe's rising edge now makes its own evaluation pulse of a few ns (a starved inverter into 25 fF against the undelayed strobe), and the latch resets while neither pulse is high. The skip bench's strobes now hand over with no gap, as in the whole circuit.
