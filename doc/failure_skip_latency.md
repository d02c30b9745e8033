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

We then tried three changes, each alone, on the skip bench at tt (schematic, nominal only):

| Change | Level, mV | Ramp edges | Delay, ns | Skip current, uA |
| --- | --- | --- | --- | --- |
| none (previous run) | 2.10 | 36 | 1.20 | 6.85 |
| cross-coupled loads at half the diodes | -1.17 | 78 | 1.60 | 6.86 |
| no cross-coupled loads | -7.06 | 256 | 129 | 8.00 |
| tail copies and PD1 dummies at W 4 um, L 2 um | 1.28 | 56 | 1.46 | 9.07 |

- Less preamplifier gain moved the level down and made the ramp chatter worse. We take this to be the latch offset and kickback, which the preamplifier no longer divides. Without the cross-coupled loads the delay steps read 21.4 ns rising and 129 ns falling, so the latch did not decide within a strobe.
- The step deck put the two gain changes at 56 and 119 ns (half loads) and 53 and 7 ns (no loads), rising and falling, against 130 and 192 ns for the unchanged cells. Those steps sat about the old level of 0.9021 V, which both changes moved, so the figures are not comparable.
- Quarter-area tail copies shortened the lag to 90 ns rising and 81 ns falling in the step deck (tt, step centred on 0.9021 V at FB). The amplifier bench at tt then read 20.1 uA of amplifier current, a gain above the zero of +8.7 dB and a unity-gain frequency of 6.6 MHz, against 11.2 uA, -2.9 dB and 0.13 MHz before. This is the residual boost at balance described in the control blocks note, so the change was dropped. Gain (90.3 dB), offset (-0.23 mV) and clamps (0.349 V and 1.535 V) still met their rows in that run.

None of these changes was kept, and the whole circuit was not run with them.

## Next steps

- A higher pair current with smaller output copies in the amplifier (for example 2 uA and eighth copies) halves the PD pole at the same integrator.
- Cross-coupled loads at half the diodes need the level trimmed up by about 3 mV, and the ramp chatter must then be checked again, since it doubled at tt.
- Tail copies of a smaller area need their residual boost at balance removed before they can relieve PD1 and PD2.
- Tail copies taken from the amplifier's quarter-scale nodes rather than from PD2, which frees PD1 and PD2 of four gates.

## Low-threshold latch inputs

At ss_cold the decision takes 4.7 ns and the level reads 4.57 mV, against 1.5 ns and 2.5 mV (skip bench, ss_cold, schematic, after the skip range gate). We tried pfet_01v8_lvt for the two latch inputs at the same size, so that the held inputs near 0.6 V leave them more overdrive:

| Corner | Level, mV | Ramp edges | Delay, ns |
| --- | --- | --- | --- |
| ss_cold | 2.36 (was 4.57) | 56 (was 2) | 0.74 (was 4.70) |
| tt | 2.51 (was 1.58) | 36 (was 34) | 18.0 (was 1.22) |
| ff_hot | 3.90 (was 1.41) | 82 (was 52) | 18.0 (was 0.77) |

The change was dropped. We did not find out why the delay grew to 18 ns at tt and ff_hot, and only the worse of the two delay steps was read. The ss_cold run was a copy of the bench with its corner header, the other two were `signoff sim`. A latch whose inputs sit at a level that suits all three corners (for example an NMOS-input latch fed through level-shifting followers) is still to be tried.

## Fix

The latch now compares FB with VREF directly, one clocked latch on each strobe, and decides 0.82 to 1.18 ns after its strobe (skip bench, three corners, commit 8758c8d). The amplifier pair's drains no longer carry the copies. At 4.5 V and 0.1 mA every pulse that carries charge now follows a decision on a rail below the level, and the rail reads +14.0, +27.4 and +12.3 mV at tt, ss_cold and ff_hot, with rail_max_v 1.852, 1.860 and 1.821 V (rectifier bench, commit 5e30e0d, without the range gate). With the range gate kept (commit 8758c8d) it reads +13.5 and +29.2 mV at tt and ss_cold, but rail_max_v is 2.015 and 2.047 V from the start of the run (see the note on the skip range gate). The remaining spread at ss_cold is described in the note on skip decisions and the time step.
