# Pin-side well tie released late on the falling edge

The well ties were moved off the switch gate, so that both follow the turn-on detector alone: the pin-side tie is on while the detector reads the pin above the rail, and the rail-side tie while it reads the pin below. The comparator bench at tt (schematic) then gives a well margin of -764 mV against the -300 mV row.

## Cause

The detector releases far too late as the pin falls. In a scratch copy of the comparator bench at tt (drive 2.0 V, peak 2.2 V, schematic) the pin crossed the rail at 469 ns, but BELOW rose only at about 474.5 ns, with the pin near 1.0 V. Until then the pin-side tie held the well on the falling pin (1.11 V against the 1.80 V rail). Once BELOW rose, the rail-side tie recharged the well to the rail within about 1 ns.

- While the sense device conducts, its drain (SENSEON) sits at the pin, so on the falling edge it has to fall from about 1.7 V to the 0.9 V trip point of BELOW.
- The only current that pulls it down is the 10 uA sink, plus the coupling of the 20 fF lead capacitor, which at best makes SENSEON follow the pin and gives no gain.

A 20 uA sink enabled while the detector reads above (released near the crossing) made no difference (-753 mV at tt, same bench) and raised the VDDA figure from 87 to 168 uA, so it was removed.

## Fix, not yet made

The release must come within about 0.5 ns of the falling crossing at a 4.5 V peak. The sense node needs a small swing near its trip point, in the same way as the turn-off path (a clamp diode and a mirror against a small load), and that clamp must be current-limited so that the sense device does not draw hundreds of uA from a pin several volts above the rail.
