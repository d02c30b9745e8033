# Skip decisions resolved wrongly at the whole-circuit time step

## Symptom

With the first clocked latch (decision in 0.5 to 0.6 ns on the skip bench) the rectifier bench at tt, 4.5 V and 0.1 mA still delivered pulses on a rail well above the skip level, for example at FB 17.8 and 28.6 mV above the reference. The rail read +57.3 mV, rail_max_v 1.935 V (rectifier bench, tt, scratch version before commit 5e30e0d with the skip hold removed, schematic). In a copy of that run with the latch's nodes saved, the FB-side inner node fell faster, as it should, and then the reference-side output won.

## Cause

The rectifier bench limits its step to 2 ns, and through the decision the simulator took steps of 0.17 to 0.2 ns. A regenerative pair integrated with a step longer than about twice its time constant changes the sign of its difference at each step, so the latch can settle the wrong way. The skip bench, whose strobe edges are breakpoints, takes much shorter steps there and decides correctly, even with the same 2 ns limit.

## Fix and what remains

Each latch output now carries 18 fF of MIM and the tail is W 2 um, which slows the decision to 0.76 to 1.11 ns (skip bench, three corners, commit 5e30e0d; 0.82 to 1.18 ns with the range gate's foot device, commit 8758c8d). At tt and ff_hot every pulse that carries charge then follows a decision on a rail below the level. At ss_cold the simulator took steps of 0.75 ns through a decision, and at least twice in the 4 us window a pulse followed another on a rail about 10 mV above the level (rectifier bench, ss_cold, 4.5 V, 0.1 mA, commit 5e30e0d, +27.4 mV).

A tail of W 1 um gave 1.2 ns at tt and 1.50 ns at ss_cold on the skip bench, against the 1.5 ns row, so it was not kept.

Next steps: a decision that is built up before regeneration (a preamplifier or an integrating first stage), or a step limit chosen by the convergence study that the design review asks for.
