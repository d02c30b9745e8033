# Simulation time

The whole of `.ci/run` is budgeted at 200 CPU-minutes, measured with
`/usr/bin/time`, and must stay below 240. Almost all of it is whole-circuit
transient time. Three quarters of the analysis time is device evaluation, so
the cost of a run is set by its simulated length, its device count and the
number of Newton iterations the solver needs.

## Solver setting

The rectifier testbench runs with Gear integration at a 0.5 ns step limit,
the converged setting of the check below. The other whole-circuit
testbenches (`startup`, `loadstep`, `mismatch`, `line`) still run the
trapezoidal rule at a 2 ns limit, because Gear costs about 1.4 to 1.6 times
the CPU of a run and the whole CI run was already 2.5 times its budget. The
rectifier carries the efficiency, reverse-charge, rail and quiescent rows
and is the run that the model will be compared with, so it was moved first
(18 runs, about 40 CPU-minutes more). The other testbenches' figures are
not converged by the rule of the check, and that is listed as
`convergence` in the pending list.

We compared settings on one rectifier run at tt, 2.6 V and 2 mA (10 us,
schematic, tree 5acad0e plus the harness change), each under
`/usr/bin/time` around `signoff sim` while other work shared the machine,
so CPU times carry about 10% of noise (the two Gear runs at 2 ns below are
the same computation and differ by 9%).

| Setting | Efficiency | Quiescent | Well margin | Rail | Tank peak | Points accepted, rejected | CPU |
|---|---|---|---|---|---|---|---|
| trapezoidal, 2 ns (design review) | 73.7% | 106.4 uA | -560 mV | | | | 345 s |
| trapezoidal, 0.5 ns | 74.30% | 106.01 uA | -597.9 mV | 13.20 mV | 2.5993 V | 31,714 / 8,418 | 277 s |
| trapezoidal, 0.125 ns | 75.60% | 103.31 uA | -438.1 mV | 10.10 mV | 2.5852 V | 85,805 / 5,530 | 462 s |
| trapezoidal damped (xmu 0.3), 1 ns | 75.35% | 103.67 uA | -463.6 mV | 18.76 mV | 2.6078 V | 24,353 / 9,599 | 291 s |
| trapezoidal damped (xmu 0.3), 0.5 ns | 75.25% | 102.66 uA | -363.1 mV | 17.08 mV | 2.6044 V | 30,623 / 8,679 | 283 s |
| Gear, 2 ns | 75.66% | 102.65 uA | -442.0 mV | 11.20 mV | 2.5771 V | 48,883 / 21,186 | 461 s |
| Gear, 2 ns, itl4=25 | identical | | | | | 48,883 / 21,186 | 422 s |
| Gear, 0.5 ns (chosen) | 75.66% | 102.44 uA | -435.0 mV | 10.76 mV | 2.5867 V | 55,209 / 19,370 | 457 s |
| Gear, 0.125 ns | 75.58% | 102.64 uA | -436.1 mV | 11.29 mV | 2.5844 V | | 497 s |

- The trapezoidal rule rings on the switch and capacitor currents, so the
  pin power and the VDDA current depend on the step down to 0.125 ns. At
  0.5 ns it reads efficiency 1.3 points low and the quiescent current
  2.7 uA high.
- Damping the trapezoidal rule (xmu below 0.5) also damps the high-Q tank.
  The leveler then raises the drive by 3 to 5%, and the rail and well
  margin move.
- Gear settles at any limit from 2 ns down. At 2 ns it loses about 10 mV
  of tank peak in the quiet part of the cycle, which the 0.5 ns limit
  avoids at the same cost, because Gear's own error control sets most of
  its steps (0.18 ns on average).
- The rejected points are error-control rejections and not Newton
  failures, since a higher Newton limit (itl4) changed no count.
- Gear costs about 1.4 times the old setting per simulated microsecond
  (457 s against about 320 s for the trapezoidal rule at 2 ns on this
  machine, scaled from the review's pair).

## Convergence at the chosen setting

Each whole-circuit testbench at tt, run once at the chosen setting and once
at a four times finer limit (0.125 ns, Gear), schematic, `--samples 0`,
this tree's decks. A figure passes when the two runs agree within a tenth of
the chosen figure's distance to its limit (efficiency within 0.5 points).
For `mismatch` the figure feeds the sigma row, so its tenth is that of the
`rail_sigma` margin (12 less 8.6 mV).

| Testbench, condition | Figure (row) | Chosen | Fine | Difference | Tenth of margin | Result |
|---|---|---|---|---|---|---|
| `rectifier` 2.6 V, 2 mA | `rail_offset_mv` (rail) | 10.757 | 11.287 | -0.530 | 2.92 | pass |
| | `efficiency_pct` (efficiency) | 75.657 | 75.579 | +0.078 | 0.5 points | pass |
| | `reverse_pct` (reverse) | 0 | 0 | 0 | 0.3 | pass |
| | `quiescent_ua` (quiescent) | 102.44 | 102.64 | -0.20 | 0.76 | pass |
| | `rail_max_v` (rail_max) | 1.8990 | 1.9005 | -0.0015 | 0.0051 | pass |
| | `well_margin_mv` (well_margin) | -435.01 | -436.07 | +1.06 | 13.5 | pass |
| | `settle_pct` (settled) | 0.2373 | 0.2853 | -0.048 | 0.026 | fail |
| `rectifier` 4.5 V, 0.1 mA | `rail_offset_mv` (rail) | 50.577 | 49.052 | +1.525 | 1.06 | fail |
| | `reverse_pct` (reverse) | 5.6545 | 7.1828 | -1.528 | 0.27 | fail |
| | `quiescent_ua` (quiescent) | 92.28 | 92.20 | +0.08 | 1.77 | pass |
| | `rail_max_v` (rail_max) | 2.0495 | 2.0597 | -0.0102 | 0.0100 | fail |
| | `well_margin_mv` (well_margin) | -645.29 | -656.92 | +11.63 | 34.5 | pass |
| | `settle_pct` (settled) | 0.2305 | 0.2294 | +0.001 | 0.027 | pass |
| `startup` 2.6 V, 1.8 kohm | `rise_us` (startup) | 2.4515 | 2.4509 | +0.0006 | 1.75 | pass |
| | `final_offset_mv` (function) | 24.655 | 27.737 | -3.082 | 1.53 | fail |
| | `onset_peak_v` (startup_onset_peak) | 4.0394 | 4.0351 | +0.0043 | 0.046 | pass |
| | `rail_max_v` (startup_rail_max) | 1.8807 | 1.8886 | -0.0079 | 0.0069 | fail |
| | `rail_slope_2us_v_per_us` (startup_rising) | 0.5323 | 0.5332 | -0.0010 | 0.052 | pass |
| `loadstep` 1 mA | `ring_pct` (stability) | 0 | 0 | 0 | 2.5 | pass |
| | `droop_mv` (droop) | 20.537 | 19.644 | +0.893 | 1.95 | pass |
| `mismatch` 2.6 V, 1 mA, nominal | `rail_offset_mv` (rail_sigma) | 4.7199 | 6.0494 | -1.330 | 0.34 | fail |
| `line` 2.4 to 4.5 V, 1 mA | `line_mv_per_v` (line) | 11.063 | 10.841 | +0.222 | 0.81 | pass |

CPU of each pair (chosen, fine): `rectifier` 2.6 V 457 and 497 s,
`rectifier` 4.5 V 306 and 464 s, `startup` 767 and 957 s, `loadstep` 982
and 1,260 s, `mismatch` 537 and 631 s, `line` 946 and 1,113 s. The
`rectifier` runs ended at 10 us, the start-up runs at 19.3 and 19.1 us, the
others at their fixed lengths (12, 23 and 21 us).

The figures that fail are the ones that follow a limit cycle or a trim
rather than a settled state.

- At 4.5 V and 0.1 mA the rail is regulated by skip bursts. Which half
  cycles are skipped in the 54-cycle window depends on small differences
  in timing, so the farthest cycle average, the reverse charge and the
  highest rail move with the step. Both runs agree that the reverse row
  misses there (5.7 and 7.2% against 3), where the signoff run at the old
  setting read 0.49%.
- `settle_pct` at 2.6 V and 2 mA is the leveler's residual trim over the
  window (0.237 and 0.285%, limit 0.5). It follows the exact start of the
  trim rather than the circuit.
- The start-up's final offset (24.7 and 27.7 mV) is read 10 us after
  READY, over the last 54 cycles of a rail that is still moving.
- The mismatch run's figure (4.7 and 6.0 mV) is read at 12 us while the
  integrator still settles (see the note on the mismatch run's settling).

These are listed as open in the pending list. Note that every row of the table was run with Gear at 0.5 ns. In CI only the rectifier runs so, and the start-up, load-step, mismatch and line testbenches run the trapezoidal rule at 2 ns, whose figures were not compared with a fine run in this check. A finer limit would not fix
them, because the run at 0.125 ns is not settled against a 0.03 ns run
either for a limit cycle.

## Budget by testbench

CPU-seconds of one run at tt with the chosen setting, measured with
`/usr/bin/time` around `signoff sim` on this machine while other work shared
it (the study runs above). The CI column multiplies by the number of runs
and assumes the other corners and the samples cost the same as the tt run,
which is an estimate. The block testbenches were not rerun in this change,
and their figures are the clean-clone CI run's.

| Testbench | Runs in CI | CPU-s a run at tt | CPU-minutes in CI | Source |
|---|---|---|---|---|
| `rectifier` | 18 (6 conditions at 3 corners) | 457 at 2.6 V and 2 mA, 306 at 4.5 V and 0.1 mA | 115 | measured at tt, estimated for the rest |
| `startup` | 12 | 767 (2.6 V, 1.8 kohm) | 153 | measured at tt, estimated for the rest (ss_cold runs longer) |
| `loadstep` | 6 | 982 (1 mA) | 98 | measured at tt, estimated for the rest |
| `mismatch` | 40 samples | 537 (nominal, 2.6 V, 1 mA) | 358 | measured nominal, estimated for the samples |
| `line` | 3 | 946 | 47 | measured at tt, estimated for the rest |
| whole-circuit testbenches | 79 | | 771 | budget 150 |
| block testbenches (skip excluded) | | | about 18 | clean-clone CI run, not rerun; budget 15 |

These single runs shared the machine with three other workers, and they
read high against CI: the old setting's `mismatch` run took 245 s a sample
in the clean-clone CI run. Scaling that run's split (385 CPU-minutes for
the whole-circuit testbenches) by the measured 1.4 gives about 540
CPU-minutes instead. Either figure misses the budget.

The whole-circuit testbenches are estimated at 540 to 771 CPU-minutes,
against a budget of 150, so the budget is missed by a wide margin. The
accurate solver adds about 40% to every whole-circuit run. The cuts that
this change tried and that did not hold are in the note on the mismatch
run's settling. What remains is structural.

- The mismatch samples (40 runs of 12 us) are the largest item. A preset
  integrator did not shorten them (see the note on the mismatch run's
  settling).
- The load-step and line runs keep their trim phase (11 and 11 us before
  the step). Shortening them needs an integrator preset at each corner, and
  the preset must first work on the mismatch run.
- Fewer devices. With three quarters of the time in device evaluation, the
  skip latch (69 devices) and the amplifier (58) are the cells to shrink.
  A faster integrator in the amplifier would shorten every preset run.
- The typed drives were found with the old setting. With Gear the leveled
  drive at tt, 2.6 V and 2 mA is 1.876 V against the typed 1.897 V, so
  `make drives` must be rerun at the chosen setting.

## Device stress

The stress rows add one run to the comparator testbench at each corner, its 4.5 V case again at a 0.1 ns step with every node saved. A comparator run under `time` went from 44 to 77 CPU-seconds at tt (64 s at ff_hot, 81 s at ss_cold), so the three corners add about 1.7 CPU-minutes. The strong start writes its nodes during the run it already makes for `startup_strong_rail_max`, which took 353 CPU-seconds at ss_cold with the write. Its ngspice process grew to about 0.85 GB and its `stress.raw` to about 0.5 GB. The planted fault on `turnon_early` reruns the comparator testbench at each corner, about 3.7 CPU-minutes more.

## Clean-clone CI of this tree

`.ci/run` on a fresh clone of commit 91e06a8, with an empty HOME and
CI=true, under `/usr/bin/time -v` on this 8-core machine, with nothing else
running: 133 pytest cases passed, then the signoff run, which ended in
SIGNOFF FAIL because its pending list was out of date (see the README).
It took 26,716 s of user and 97 s of system time, that is 447 CPU-minutes,
and 58.4 minutes of wall time. The budget of 200 CPU-minutes is missed by a
factor of 2.2, and on a 2-core machine this CI would take about 3.7 hours.
This is listed as `simulation_time`.

The split by testbench is the sum of each run's wall time (from its deck
being written to its log's last line, each run one thread), which adds up
to 437 of the 447 CPU-minutes:

| Testbench | Runs | CPU-minutes | Before |
|---|---|---|---|
| `mismatch` (trapezoidal, 2 ns) | 40 | 153 | 163 |
| `rectifier` (Gear, 0.5 ns) | 18 | 109 | 55 (15 runs, trapezoidal) |
| `startup` (trapezoidal, 2 ns) | 12 | 75 | 75 |
| `loadstep` (trapezoidal, 2 ns) | 6 | 50 | 56 |
| `line` (trapezoidal, 2 ns) | 3 | 21 | 25 |
| `skip` | 23 | 11 | 93 |
| `overdrive` | 3 | 8 | 8 |
| `comparator`, `amp`, `detector`, `ron`, `divider` | 55 | 11 | under 10 |

The skip testbench's cut (82 CPU-minutes) paid for the rectifier's move to
the converged setting (54 more, with three more runs for `rail_boundary`).
The mismatch samples are still the largest item.

## Whole run of the corners-and-mismatch circuit

One `signoff run signoff/bairect.toml -j 8` of the tree that the README
reports, under `/usr/bin/time` in the work tree with nothing else running,
took 29,093 s of user and 73 s of system time, that is 486 CPU-minutes, and
62.7 minutes of wall time on 8 cores. Its split by testbench, as the sum of
the wall times of its runs (each run one thread):

| Testbench | Runs | CPU-minutes |
|---|---|---|
| `mismatch` | 40 | 163 |
| `skip` (3 corners and 20 samples, 0.1 ns step limit) | 23 | 93 |
| `startup` | 12 | 75 |
| `loadstep` | 6 | 56 |
| `rectifier` | 15 | 55 |
| `line` | 3 | 25 |
| `overdrive` | 3 | 8 |
| the other block testbenches | | under 10 |

The skip testbench rose from 51 CPU-minutes to 93, although its samples now
stop at the threshold (below), because both its transients are limited to a
0.1 ns step (see the note on the skip bench's time step). The
whole-circuit testbenches took 9 to 25% more than in the previous run. The
typed drives, the comparator and the detector all changed between the two
runs, and their shares have not been separated.

`.ci/run` on a fresh clone of commit 9df8953 (the tree of the README's
table; later commits change only documents and the text of one project-key
row in `signoff/pending`), with an empty HOME and CI=true, under
`/usr/bin/time -v` on this 8-core machine: 102 pytest cases passed, then
SIGNOFF OPEN, exit 0. It took 29,983 s of user and 78 s of system time,
that is 501 CPU-minutes, and 65.0 minutes of wall time. Every figure of its
signoff run equals the work-tree run's. The whole `.ci/run` misses both its
budget of 200 CPU-minutes and the limit of 240, and on a 2-core machine it
would take about 4.2 hours, past CI's 120 minutes. It is listed as
`simulation_time`.

## Whole run of the previous circuit

One `signoff run signoff/bairect.toml -j 6` of the tree that the README
reports, under `/usr/bin/time` in the work tree, took 23,867 s of user and
65 s of system time, that is 399 CPU-minutes, and 69 minutes of wall time on
6 cores (two more cores ran `make crossings` and `make passive-rail`
meanwhile). The previous integrated tree took 384 CPU-minutes. The budget of
200 CPU-minutes for the whole of `.ci/run` is missed by a factor of two, so on
a 2-core machine CI would run past its 120-minute limit.

Block testbenches timed alone with `/usr/bin/time` around `signoff sim` at
tt, `--samples 0`, on the tree before the skip-range change:

| Testbench | CPU |
|---|---|
| `skip` | 152 s, and each of its 20 mismatch samples about as long (about 46 s a sample since the samples stop at the threshold) |
| `overdrive` | 187 s |
| `detector` | 66 s |
| `comparator` | 26 s (three more 0.6 us runs were added since, to set the 4.5 V peak) |
| `amp` | 6 s |
| `ron`, `divider` | 3 s and 1.5 s |

The skip testbench's samples (about 50 CPU-minutes) and the 40 whole-circuit
mismatch samples of 12 us (about 90 CPU-minutes) are the largest items.

## Clean-clone CI of the previous circuit

`.ci/run` on a fresh clone of commit 6101180 (the tree of the README's
table; later commits change only documents), with an empty HOME and
CI=true, under `/usr/bin/time -v` on this 8-core machine: 102 pytest cases
passed, then SIGNOFF OPEN, exit 0. It took 25,576 s of user and 74 s of
system time, that is 428 CPU-minutes, and 56.4 minutes of wall time. Every
figure of its signoff run equals the work-tree run's. The whole `.ci/run`
therefore misses both its budget of 200 CPU-minutes and the limit of 240, and
on a 2-core machine it would take about 3.6 hours, past CI's 120 minutes. It
is listed as `simulation_time`.

The split of that sign-off run by testbench, as the sum of the wall times of
its runs (each run one thread):

| Testbench | Runs | CPU-minutes |
|---|---|---|
| `mismatch` (20 samples at 2.6 V and 1 mA, 20 at 4.5 V and 0.1 mA, 12 us each) | 40 | 140 |
| `startup` | 12 | 69 |
| `skip` (3 corners and 20 samples) | 23 | 51 |
| `loadstep` | 6 | 50 |
| `rectifier` | 15 | 47 |
| `line` | 3 | 20 |
| `overdrive` | 3 | 11 |
| the other block testbenches | | under 10 |

## What sets a run's length

Every whole-circuit testbench starts from a drive typed for its corner and
condition in `benches/drives.spice`. That file is generated by
`benches/drives.py` (`make drives`) from one leveled `rectifier` run per
corner and condition, 20 us long from the hand estimate, and each run is
listed in `runs/drives.txt` with its CPU time. A deck reads its corner from
the temperature, which signoff writes as `.temp` into every `run.sp`: a
B-source compares `temper` with -10 and 50 C and picks the ss_cold, tt or
ff_hot value. A condition or corner missing from the table makes the deck
print an error and write no record, so the run fails. A leveled run whose
rail did not regulate gives no drive either.

With the drive typed, the runs end as follows.

| Testbench | End of run |
|---|---|
| `rectifier` | 7 us after the rail first reaches 1.79 V after the 3 us load ramp, or at 20 us. The leveler trims from 1.5 us after that point, so the 4 us window follows 1.5 us of trim. |
| `startup` | 10 us after READY has risen with soft start over, or at 40 us |
| `loadstep` | 23 us: trim until 10 us, step down at 11 us, back up at 17 us, 6 us after each step |
| `mismatch` | 12 us at the typed drive with the leveler off |
| `line` | 21 us: low window ends at the step at 11 us, high window is the last 4 us |
| `skip` | 33.4 us ramp and a 13 us delay run at a corner. A mismatch sample stops at the first rise of SKIP after 10 us, at about 16.5 us. |

The rectifier's length is the one that follows the circuit, so a point that
regulates late runs longer, and a point that never regulates runs the full
20 us. The `settled` row (leveler spread 0.5% or less over the window)
shows whether 7 us is enough. On the first circuit it was not at tt, 2.6 V
and 2 mA: the spread read 1.95% (run of 13.3 us) against 0.25% for the 20 us
leveled run, because the first circuit's skip spikes (3.5 V tank peaks in
skipped half cycles) move the leveler's average for several microseconds
after the rail regulates. The count is one parameter, `settle_us` in
`benches/rectifier.sp`, and each extra microsecond costs about 2.8
CPU-minutes over the 15 rectifier runs.

A run of the skip testbench that is a mismatch sample is told apart by the
kit's mismatch switch (`MC_MM_SWITCH`), which signoff sets to 1 only in a
sample's `run.sp`. The sample rows read `threshold_mv` alone, so a sample
stops on the first rise of SKIP after 10 us and runs neither the falling
ramp nor the delay run. The corner runs are unchanged.

## Where the time goes on this circuit

The split below is read from the decks, and the settling from runs at tt
that saved the amplifier's and the start-up cell's slow nodes (schematic,
nominal). CPU shares are of the clean-clone CI run.

| Testbench | Share of CPU | Before the first window | Windows | What is settling before the window |
|---|---|---|---|---|
| `mismatch` | 33% | 8.0 of 12 us | last 54 cycles | the amplifier's integrator, not settled at 12 us at 2.6 V and 1 mA, settled by 10 us at 4.5 V and 0.1 mA |
| `startup` | 16% | none | the whole run from rest | nothing, the start-up is what is measured |
| `skip` | 12% | 10 us at a 1.785 V rail | rising and falling ramp, 23.4 us, and the delay run | bias and latch, and a sample needs only the rising ramp |
| `loadstep` | 12% | 11 of 23 us | 6 us after each step | the leveler trims the first circuit's drive, and the integrator is still moving at the step |
| `rectifier` | 11% | about 6 of 10 to 13 us | last 54 cycles | load ramp to 3 us, then 1.5 us of trim |
| `line` | 5% | 7 of 21 us | 54 cycles before the step at 11 us, last 54 cycles | load ramp and trim |

At 2.6 V and 1 mA the mismatch run's window lies in the middle of a slow
settling of the integrator (time constant about 10 us). Soft start is over
by 2 us and the tank peak is steady from 4 us, at 2.19 V rather than 2.6 V
because the typed drive is the first circuit's. The rail then follows the
Miller node down, and its offset reads +20.6 mV at 12 us (the signoff run
of the unchanged deck took 296 CPU-seconds) against about 3 mV or less from
30 us on. The run therefore cannot be shortened without moving the figure,
and a settled figure costs more, not less. This is described in the note on
the mismatch run's settling. At 4.5 V and 0.1 mA the window ending at 10 us
reads +88.5 mV against +87.1 mV at 12 us and +86.8 to +87.8 mV later, so
2 us could be saved there at a 1.5 mV shift of the nominal figure, which is
not done.

### Skip samples before and after

Runs of `signoff sim signoff/bairect.toml skip --corner tt -j 1` on this
circuit's schematic, timed with `/usr/bin/time` while other work shared the
machine. The sample times are the wall times of each run in the log.

| Run | Before | After |
|---|---|---|
| corner run, `--samples 0`, CPU | 145.9 s | 135.8 s |
| corner run, every printed figure | see below | identical to before |
| `--samples 3`, CPU of the corner run and 3 samples | 499.2 s | 264.6 s |
| one sample, wall time | 120 to 123 s | 39 to 54 s |
| `threshold_mv` of samples 1, 2 and 3 | 3.1646, 0.2873, 4.0149 mV | 3.1646, 0.2873, 4.0149 mV |
| `tap_v` of samples 1, 2 and 3 | 0.892723, 0.890966, 0.893366 V | 0.892723, 0.890966, 0.893366 V |
| `skip_offset_sigma` over 3 samples | 1.953495 mV | 1.953495 mV |

The corner run's figures at tt, before and after: `threshold_mv` 2.0344,
`hysteresis_mv` -7.6032, `ramp_edges` 32, `tap_v` 0.8927, `delay_rise_ns`
1.199, `delay_fall_ns` 1.234, `delay_ns` 1.234, `passive_skip_v` 0.0026185,
`blocked_skip_v` 0.0024726, `iq_ua` 7.281, `iq_skipping_ua` 7.4283. A sample
now prints `tap_v` and `threshold_mv` only.

## Estimate of the whole run after this change

The skip testbench's 23 runs took 51 CPU-minutes in the clean-clone CI run,
133 s a run. A sample now costs about 0.37 of a corner run (46 s against
124 s above), so the 20 samples take about 16 CPU-minutes and the 3 corner
runs about 7, 23 in all, 28 fewer. Every other testbench is unchanged, so
the whole `.ci/run` is estimated at about 400 CPU-minutes, still twice the
budget and over the 240 limit, and about 3.3 hours on a 2-core machine.

The remaining large items and what they need:

- `mismatch` (140 CPU-minutes): the runs cannot be shortened while the
  integrator is still settling at the window. A preset of the Miller node,
  stage1 and VCTL brought the nominal rail within about 6 mV of its settled
  value by 4 us, but the rest still decays over about 10 us, and in a sample
  the nominal preset would be read in place of the sample's own closed-loop
  offset. A faster integrator would shorten this and every other preset run.
- `startup` (69 CPU-minutes): the whole run from rest is the measurement, so
  only fewer devices or a faster circuit shorten it.
- `loadstep`, `rectifier` and `line` (117 CPU-minutes together): these
  trim a drive that was typed on the first circuit. In the load-step run at
  tt, 2.6 V and 2 mA (nominal, saved slow nodes, 484 CPU-seconds, `droop_mv`
  43.31 mV and `ring_pct` 0 as in the sign-off run) the leveler lifts the
  tank peak from 2.13 V to 2.72 V between 3 and 8 us, and the Miller node is
  still falling (0.918 V at 7 us, 0.880 V at 10 us) when the load steps at
  11 us. A `make drives` on this circuit (27 leveled runs, about 90
  CPU-minutes once, outside CI) would remove most of the trim. The steps and
  windows could then come earlier only once the integrator is preset, as for
  the mismatch run.

## Measured runs

Every run below is on the schematic of the first circuit (352 devices), one
ngspice thread with the machine shared by other work, timed with
`/usr/bin/time` around `signoff sim` (which adds about 1 s).

| Testbench, condition | Corner | Simulated | CPU | CPU-s per us |
|---|---|---|---|---|
| `rectifier` leveled from the estimate, 9 conditions | tt | 20 us each | 161 to 237 s, mean 199 s | 10.0 |
| `rectifier` leveled from the estimate, 7 conditions that regulated | ss_cold | 20 us each | 168 to 239 s, mean 200 s | 10.0 |
| `rectifier` leveled from the estimate, 2 conditions that collapsed | ss_cold | 20 us each | 97 and 179 s | 4.9 and 9.0 |
| `rectifier` leveled from the estimate, 9 conditions | ff_hot | 20 us each | 140 to 230 s, mean 194 s | 9.7 |
| `rectifier` typed, 2.6 V, 2 mA | tt | 13.3 us | 149 s | 11.2 |
| `rectifier` typed, 2.6 V, 2 mA, collapsed at 11.3 us | tt | 12.8 us | 130 s | 10.2 |
| `startup` spec's run, 2.6 V, 1.8 kohm | tt | 19.3 us | 202 s | 10.5 |
| `startup` 2 mA at READY, 2.6 V | tt | 18.3 us | 216 s | 11.8 |
| `startup` 4.0 V, 6 kohm (`startup_grid`) | tt | 26.4 us | about 179 s (wall time, run cut in its post) | 6.8 |
| `startup` spec's run, 2.6 V, 1.8 kohm | ss_cold | 34.0 us | 310 s | 9.1 |
| `loadstep` 2 mA | tt | 23 us | 250 s | 10.9 |
| `line` | tt | 21 us | 210 s | 10.0 |
| `mismatch` 2.6 V, 1 mA, 2 samples | tt | 12 us each | 251 s for both | 10.4 |
| `passive` 2.6 V, 1.8 kohm, ACTIVE held low | tt, ss_cold, ff_hot | 24 us | 91, 106, 97 s | 3.8 to 4.4 |
| `detector` block testbench | tt, ss_cold | | 40, 38 s | |

The split of one `signoff sim` over two start-up runs is by their wall time.
The passive-rail run is cheap because the switches do not switch. The rate
at ss_cold and ff_hot is close to that at tt, so the corners do not change
the count much.

The earlier whole run (454 CPU-minutes for 1,356 us, 20 CPU-seconds a
microsecond) was made while other simulations shared the machine, and the
same tree's `.ci/run` on an idle machine took 34 minutes on 8 cores, which
bounds it at 272 CPU-minutes (12 CPU-seconds a microsecond). We therefore
project with the single-run rates above. The clean-clone CI run is the
measurement that counts.

## Count of a whole run

This projection was made on the first circuit. The clean-clone CI run and
the estimate above supersede its totals. Rows with the same testbench and the same `at` share one run at each corner,
and the mismatch rows run 20 samples each at tt only. Lengths of the
adaptive runs are those measured (start-up: 18 to 26 us at tt, 34 us at
ss_cold); a point that does not regulate runs longer (rectifier 20 us,
start-up 40 us).

| Testbench | Runs | Length | Simulated | Before | CPU at 11 s/us | Budget |
|---|---|---|---|---|---|---|
| `rectifier` | 5 points at 3 corners, 15 | about 13.5 us | 203 us | 300 us | 37 min | 36 min |
| `startup` | 3 cases at 3 corners, 9 | about 25 us | 225 us | 324 us | 41 min | 36 min |
| `loadstep` | 2 loads at 3 corners, 6 | 23 us | 138 us | 162 us | 25 min | 24 min |
| `mismatch` | 2 rows of 20 samples at tt, 40 | 12 us | 480 us | 480 us | 88 min | 80 min |
| `line` | 3 corners, 3 | 21 us | 63 us | 90 us | 12 min | 12 min |
| block testbenches | | | | | 10 min | 10 min |
| pytest | | | | | under 1 min | 2 min |
| whole run | | | 1,109 us | 1,356 us | 214 min | 200 min |

The new rows `droop` and `vdda_current` share the runs of `stability` and of
the rail grid, and `startup_grid` shares its run with
`startup_strong_rail_max`, so they add nothing. The passive rail is a make
target and not a row, because three 24 us runs would add about 5
CPU-minutes to a budget that is already full, and its margin needs the
detector testbench's `rise_v` from another run.

The projected whole run is about 214 CPU-minutes on the first circuit's
schematic, 14 over the budget and under the 240 limit, with the mismatch
runs at 41% of it. The rest must come from fewer devices (the comparators
hold 154 of the 352). With three quarters of the time in device evaluation,
10% fewer devices bring the total to about 198. On the extracted core the
cost per microsecond rises again, so the budgets above are for the schematic
and must be set again once the core is drawn.

## Re-running on a new circuit

The typed drives belong to the circuit that made them. After any change to
the cells, run `make drives` (27 leveled runs, about 90 CPU-minutes, two at a
time) and commit `benches/drives.spice` with `runs/drives.txt`. A stale drive
makes the leveler trim inside the window, which the `settled` row shows as
spread. Conditions whose leveled run did not regulate have no drive, and
their rows fail until a later `make drives` finds one.
