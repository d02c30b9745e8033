# Skip decision lags the rail

## Symptom

In the whole circuit at a 4.5 V tank peak and 0.1 mA the rail runs in bursts of three pulses every 1.2 us, between 1.775 and 1.905 V, and the worst cycle average is +100.7 mV with rail_max_v 1.933 V (rectifier bench, tt, scratch merge with the comparator branch, schematic). Each pulse lifts the rail by 30 to 60 mV, yet the next two strobes still find it below the skip level. On the skip bench the latch toggles near its level on a ramp of 3 mV/us at the rail (36 edges at tt, 60 at ff_hot).

## Cause

The latch decides on copies of the pair's drain currents, and those copies follow FB slowly. For a 10 mV step at FB, SKIP changed 127 to 191 ns later (scratch step deck of the skip bench, tt, schematic), five half cycles:

- PD1 and PD2 each carry five gates of 32 um2 (diode, amplifier copy, skip copy and two tail copies or their dummies) at 0.5 uA, a pole near 50 ns.
- The preamplifier's differential node settles with about 100 ns, since its cross-coupled loads at three quarters of the diodes cut its conductance by four and the 100 fF hold capacitors sit on it while tracking.

The areas are set by the offset: the skip level must stay within 3 mV sigma of its place, and the copies and loads are the largest part of that.

## Tried

Cross-coupled loads at half the diodes and 60 fF hold capacitors gave 237 ns rising and 192 ns falling in the same step deck (tt). The step was placed about the level measured before the change, and the new level was not measured, so the run does not settle the question. The design went back to three quarters and 100 fF.

## Next steps

- A higher pair current with smaller output copies in the amplifier (for example 2 uA and eighth copies) halves the PD pole at the same integrator.
- Cross-coupled loads at half the diodes, with the level trimmed again by the width of the VREF-side copy.
- Tail copies taken from the amplifier's quarter-scale nodes rather than from PD2, which frees PD1 and PD2 of four gates.
