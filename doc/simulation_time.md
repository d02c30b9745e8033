# Simulation time

The budget is 3 CPU-minutes for a 30 us whole-circuit run at tt on the
extracted core. The core is not drawn yet, so every figure here is from the
schematic, and the budget is missed by a factor of about three.

## Measured runs

All runs are the `rectifier` testbench at tt, 2.6 V tank peak and 2 mA, with
about 380 transistors in the whole circuit (the switches and clamps are split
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

CPU_TABLE
