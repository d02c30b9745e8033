# Reverse charge at light load with the converged solver

## Symptom

The reverse row (3% of forward charge) read 0.49% at tt, 4.5 V and 0.1 mA in the whole run of the previous circuit, at the trapezoidal rule and a 2 ns step limit. With Gear at 0.5 ns the same tree read 5.65%, and 7.18% at 0.125 ns (rectifier bench, tt, tree 5acad0e with the harness change, see the convergence check in the simulation-time note). The integrated circuit with the clocked skip latch reads 6.43% at tt, 3.32% at ss_cold and 5.87% at ff_hot at the same point (rectifier bench, Gear, 0.5 ns, commit 12f2864). At 2.6 V and 2 mA it reads 0, and at 4.5 V and 1 mA 0.8 to 1.3%.

## What we know

- At 0.1 mA a pulse comes only every few half cycles, so the forward charge of the window is about 7.4 pC a cycle, and 3% of it is 0.22 pC a cycle. A small reverse charge per pulse is a large share.
- The figure counts charge back into VOUT while both pins are below the rail and a gate is more than 0.5 V below the rail. The trapezoidal rule rings on exactly these currents, so its figure at 2 ns was not a converged reading.
- The figure moves by 1.5 points between 0.5 and 0.125 ns, so the count depends on the timing of short current spikes at the end of a pulse. The switch's turn-off, or the gate dips of 0.5 to 0.6 V at the end of skipped half cycles (see the note on the skip latch at ss_cold), are the suspects.

## State

Not traced in this change, and no fix was tried. The row is listed with these figures. The next step is a run at tt, 4.5 V and 0.1 mA with the gates, both pins and I(VOUT) saved at a 0.1 ns limit, to find which part of the half cycle carries the charge.
