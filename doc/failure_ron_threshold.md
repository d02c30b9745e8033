# Path resistance bench defeated by the turn-off threshold

The ron bench holds the P gate low through the comparator itself and reads the pin and rail at 11 mA. Once the minimum turn-off threshold was raised to stop the collapse at tt (see the note on the well collapse), the bench read 1297 to 1321 ohm at tt and ss_cold (schematic), while ff_hot still read 12.56 ohm.

## Cause

At 11 mA the PMOS drops only about 94 mV (8.5 ohm at tt, 8.2 ohm at ss_cold), which is below the raised threshold. In a scratch copy of the bench at tt the switch closed at 188 ns, STOP rose within about 12 ns and the half-cycle latch opened the switch for good, after which the current source charged the pin to 16 V. The switch cells are unchanged, so the path itself still measures 12.08 ohm at tt with the first-cut sink (17.5 uA).

A 22.5 uA sink still failed at tt and ss_cold, and a 20 uA sink at ss_cold. With the 25 uA sink, neither a 4 uA bias input on the bench nor a 15 mA test current restored the reading at tt and ss_cold, although 15 mA gives about 128 mV of drop (same bench, schematic). So more than the static threshold is at work, and it has not been found.

## Status

The committed cells keep the first cut's 17.5 uA sink, for which the bench reads 12.08, 11.21 and 12.56 ohm at tt, ss_cold and ff_hot.

## Fix, not yet made

The bench needs a way to hold the gate low that does not depend on the turn-off path, or the comparator's minimum threshold must come back below the 11 mA drop once the turn-off delay is short enough that the switch current no longer reverses before the switch opens.
