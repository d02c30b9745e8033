# Simulation time

The budget is 3 CPU-minutes for a 30 us whole-circuit run at tt on the
extracted core. The core is not drawn yet, so every figure here is from the
schematic, and the budget is missed by a factor of about three.

## Measured runs

All runs are the `rectifier` testbench at tt, 2.6 V tank peak and 2 mA, with
352 devices in the whole circuit (the switches and clamps are split
into 100 um instances).

| Run | Simulated | CPU time | Time points |
|---|---|---|---|
| ngspice alone, maximum step 0.5 ns | 3 us | 66 s | 8,075 |
| ngspice alone, maximum step 2 ns | 3 us | 49 s | 4,396 |
| ngspice alone, maximum step 2 ns, KLU solver | 4 us | 112 s, against 118 s with the default solver | 9,845 |

About three quarters of the analysis time is device evaluation (matrix load),
at about four Newton iterations a time point, so the cost follows the number
of transistors and of switching edges. Gear integration took more time points
than the trapezoidal rule and was slower. The testbenches therefore use a
2 ns maximum step and the default solver, which puts a 30 us run near
8 CPU-minutes at tt. The 2 ns step still gives 37 points a cycle away from
the switching edges, where the truncation-error control sets the step.

## Whole sign-off run

One `signoff run signoff/bairect.toml` of this tree on 8 cores took 57
minutes of wall time and 454 CPU-minutes, while other simulations shared the
machine for its first minutes. The whole of `.ci/run` on a fresh clone, with
the machine otherwise idle, took 34 minutes. It holds 1,356 us of whole-circuit
simulation (rectifier 15 runs of 20 us, startup 9 runs of 36 us, loadstep 6
of 27 us, mismatch 40 of 12 us, line 3 of 30 us) and the block testbenches,
which take about 10 CPU-minutes together. That gives about 20 CPU-seconds a
simulated microsecond, so a 30 us run costs about 10 CPU-minutes at the mean
corner, an estimate from the run's total and not a per-run reading (signoff
does not report the CPU time of each run). The CI budget of 30 minutes is
missed for the same reason. The cheapest levers are fewer transistors in the
comparators, which hold 154 of the 352 devices, and fewer
whole-circuit runs per row once the rows are met.
