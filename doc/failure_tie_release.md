# Pin-side well tie released late on the falling edge

The well ties were moved off the switch gate, so that both follow the turn-on detector alone: the pin-side tie is on while the detector reads the pin above the rail, and the rail-side tie while it reads the pin below. The well margin on the comparator bench then stays far below the -300 mV row.

## Cause

The detector releases too late as the pin falls. In a scratch copy of the comparator bench at tt (drive 2.0 V, peak 2.2 V, schematic, with the 20 fF lead capacitor and BELOW driving the rail-side tie's NAND directly) the pin crossed the rail at 469 ns, but BELOW rose only at about 474.5 ns, with the pin near 1.0 V. Until then the pin-side tie held the well on the falling pin (1.11 V against the 1.80 V rail).

- While the sense device conducts, its drain (SENSEON) sits at the pin. On the falling edge it has to fall from about 1.7 V to the 0.9 V trip point of BELOW, pulled only by the 10 uA sink.
- A lead capacitor from the pin into SENSEON adds to the node and gives no gain, since it can at best make SENSEON follow the pin.
- BELOW, a 1 um 5 V inverter, also drove 40 um of 5 V gate in the rail-side tie's NAND, which took about 2 ns.

## Fix so far

- The lead capacitor is removed and the NAND is driven from RAILON, a 6/3 um buffer. The bench's well margin at tt went from -768 to -620 mV, and the worst case moved to the falling edge at the 3.7 V peak of the shortest-pulse run, where the pin falls at about 0.35 V/ns.
- With SENSEON now falling within about 1 ns of the pin passing the detector's threshold, the release still comes with the pin about 0.6 V below the rail at that slew.

## Attempts that did not work

| Change | Well margin, tt | Other effect |
|---|---|---|
| 20 uA more sink while the detector reads above | -753 mV | VDDA current 87 to 168 uA |
| release detector at about 4x the reference density, with a latch that releases the pin-side tie once the pin falls back below it | -748 mV | VDDA current 224 uA, because the rail-side tie was on at turn-off and the gate charge came from VDDA |
| sense current through a cascode on VDDA into a low-threshold diode, mirrored against 10 uA | no result | the cascode's cap left the diode below the trip current, so the switch never turned on |

| 5 V cascode (gate on VDDA) between the turn-on device and SENSEON, BELOW a 1.8 V inverter | -988 mV (2 um cascode), -765 mV (10 um cascode, low-threshold NMOS in BELOW) | the cascode's body effect left SENSEON below 0.7 V, and the overshoot rose from 0.46 V to 0.78 and 0.54 V. The sense device's drain still had to fall from the pin through the 10 uA sink |

All runs are the comparator bench at tt, schematic, except the cascode, which is the bench's high-drive run alone at a fixed 2.75 V drive.

## Held tie gate after turn-off

The design review asked for a TIE drive that lets go a few hundred mV above VOUT. We tried three versions of one idea, all on the comparator bench at tt (`signoff sim signoff/bairect.toml comparator --corner tt --samples 0`, schematic, the cells of this branch with the cascoded clamp switch), against -672 mV for the same circuit without them. Each keeps TIE at 0 V from the turn-on detector until the half-cycle latch reads the switch done, so the pull-up's charge at turn-off still comes from the pin. After that TIE is held near VOUT less one PMOS threshold, where the tie stops conducting by itself as the pin falls to the rail. A skipped half cycle keeps TIE at 0 V. No tie is turned on by a signal that reads the gate, since DONE only moves TIE up.

| Attempt | Well margin | Where |
|---|---|---|
| 1. TIE after turn-off set by a 10 um PMOS diode from VOUT through a 1 um cut, with a 1 uA sink | -848 mV | falling edge |
| 2. TIE after turn-off held by a 5 V NMOS follower (20 um, gate on LATE, drain on VOUT), with 5 V TIE drivers | -795 mV | falling -320 mV, rising -724 mV |
| 3. as 2, with a 48 um pull-down and a stronger TIEB stage | -703 mV | falling -330 mV, rising -637 mV |

- In attempt 1 TIE was free to follow the pin. The tie's channel couples TIE to the pin almost one to one, so TIE was carried from 0.7 V down to -0.7 V as the pin fell, and the tie stayed fully on.
- The follower of attempts 2 and 3 fixes that, because it only pulls up. TIE is lifted to 3.3 V by the rising pin and comes back to 0.65 to 0.75 V on the falling edge, where the follower holds it. The falling-edge margin went from -673 to -320 mV. The tie still lets go about 0.15 V below VOUT, because the follower sags under the coupling current, and the well then follows the pin to 1.54 V.
- The rising edge was already at -477 mV without these changes. As the pin passes the rail the rail-side tie is released, the gate's fall couples the well down by about 0.2 V, and the pin-side tie is not yet on. The 5 V pull-down of attempt 2 is slower than the 1.8 V one, which made that worse.

The rising edge alone keeps the row open. In the bench's 4.5 V case (rerun at a 0.1 ns step for the stress figures, this branch without the attempts) the least margin while the pin rises is -477 mV at tt, -527 mV at ss_cold and -425 mV at ff_hot, against -673, -631 and -672 mV on the falling edge. A release on the falling pin, however early, cannot bring the row above -300 mV until the rising edge is fixed as well.

Attempt 3 also read 3.75 ns of turn-off delay and 0.384 V of overshoot, against 3.44 ns and 0.442 V. None of the three is kept, since the rising edge got worse in each.

## Next step

The release must come within about 0.3 ns of the falling crossing at a 4.5 V peak, so the detector needs a node that swings a few hundred mV at most and a sense current that stays bounded when the pin is several volts above the rail. The cascode needs a gate above VDDA for that, which the core does not have yet.

The held tie gate does close most of the falling edge, so the next version should keep the follower and add the rising edge. A tie gate held a little above the level of attempts 2 and 3 would conduct only once its pin is above the rail, so it could be set from STROBE, a few ns before the crossing, while the rail-side tie stays on until the turn-on detector fires. At 0.65 to 0.75 V it would still draw current from the well into a pin below the rail. That costs about 16 devices a side in the form we sketched, and the follower needs to sag less (a wider device, or a gate above VDDA).
