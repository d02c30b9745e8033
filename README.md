# Bairect

Bairect is the power front end of a 13.56 MHz HF tag on SKY130. It turns the
voltage on the tag's parallel-tuned secondary into a regulated 1.8 V rail in
one step. Two PMOS switches above a cross-coupled NMOS pair rectify the tank
onto the rail, and each switch has its own common-gate comparator. The error
amplifier regulates the rail by moving the point at which each comparator
turns its switch off, so the rectifier is also the regulator and no linear
pass device sits in series with it. A switch that turns off early leaves its
charge in the tank as a higher peak.

```
            ACP o--+--[switch P]--+-----------------------------o VOUT (2 nF, load)
                   |   gate <- comparator P <- VCTL, SKIP, ACTIVE
   tank            |   well <- bulk selector and well tie
  (off chip)       |                                +----------o VDDA (= VOUT)
            ACN o--+--[switch N]--+                 |
                   |   gate <- comparator N         +-> divider -> FB
            [cross-coupled NMOS]                    |
                   |                    FB, VREF -> error amplifier -> VCTL
                  GND                   FB, VREF -> skip comparator -> SKIP
                                        VDDA     -> start-up detector -> ACTIVE, READY
                                        IBIAS    -> bias tree
```

With no supply the switch gates are tied to the rail, so each switch is a
diode-connected PMOS and the tank charges the rail passively. Above the
handover level the start-up detector raises ACTIVE, soft start releases VCTL,
and READY rises once the rail is above 1.71 V. At light load the skip
comparator suppresses whole turn-ons, because the shortest pulse carries more
charge than the load takes.

## Ports

| Pin | Direction | Function |
|---|---|---|
| ACP, ACN | inout | tank pins, 0 to 4.5 V each |
| VOUT | out | 1.8 V rail, 0.1 to 2 mA, 2 nF outside |
| VDDA | in | control supply, tied to VOUT above the IP |
| GND | | return and substrate |
| VREF | in | 0.9 V reference |
| IBIAS | in | 1 uA bias, sunk into the IP |
| READY | out | high once the rail may be loaded |

## Results

Every figure below is from the schematic (no layout is drawn yet), from one
`signoff run signoff/bairect.toml -j 8` of this tree in the work tree at the
tt, ss_cold and ff_hot corners, the same run that `make test` makes. "Worst"
is the value farthest from the limit over the corners and conditions of the
row, and "Where" names it. Rows whose bench or part is not built, and rows not
met, are listed in `signoff/pending` with their reasons. That run took 62.7
minutes on 8 cores and 486 CPU-minutes, against a budget of 200 for the whole
of `.ci/run`. A `.ci/run` on a clean clone of the same tree gave the same
figures in 65.0 minutes on 8 cores and 501 CPU-minutes (see the
simulation-time note).

The whole-circuit testbenches have since moved from the trapezoidal rule at
a 2 ns step limit to Gear integration at 0.5 ns, after a convergence check
(see the simulation-time note). The table below is from the old setting and
has not been rerun. Single runs at tt move the efficiency at 2.6 V and 2 mA
to 75.7% and the reverse charge at 4.5 V and 0.1 mA to 5.7%, over its row.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `function_tt` | at least -40, at most 40 mV | 29.61382 mV | tt | met |
| `function` | at least -40, at most 40 mV | 49.98104 mV | ss_cold | missed, listed |
| `rail` | at least -40, at most 40 mV | 59.87378 mV | ss_cold load_current=0.0001 tank_peak=4.5 | missed, listed |
| `rail_sigma` | at most 12 mV | 8.598099 mV | tt, sigma of 20 samples | met |
| `headroom` | at least -40, at most 40 mV | 29.41397 mV | ss_cold load_current=0.002 tank_peak=2.4 | met |
| `efficiency` | at least 65 % | 73.03579 % | ff_hot load_current=0.002 tank_peak=2.6 | met |
| `reverse` | at most 3 % | 0.488978 % | tt load_current=0.0001 tank_peak=4.5 | met |
| `quiescent` | at most 110 uA | 107.9733 uA | tt load_current=0.0001 tank_peak=2.4 | met |
| `startup` | at most 20 us | 3.0378 us | ss_cold | met |
| `stability` | at most 25 % | 10.09509 % | ss_cold load_current=0.002 | met |
| `model_agreement` | at least -3, at most 3 points | no model yet | | not measured, listed |
| `well_margin` | at least -300 mV | -626.6494 mV | tt load_current=0.002 tank_peak=4.5 | missed, listed |
| `well_margin_efficiency` | at least -300 mV | -619.8968 mV | ss_cold load_current=0.002 tank_peak=2.6 | missed, listed |
| `rail_max` | at most 1.95 V | 2.096903 V | ss_cold load_current=0.0001 tank_peak=4.5 | missed, listed |
| `settled` | at most 0.5 % | 1.703994 % | tt load_current=0.0001 tank_peak=2.4 | missed, listed |
| `startup_rail_max` | at most 1.95 V | 1.919865 V | ff_hot | met |
| `startup_onset_peak` | at most 4.5 V | 4.034358 V | tt | met |
| `startup_strong_rail_max` | at most 1.95 V | 2.040953 V | ss_cold load_current=0.0001 tank_peak=4.5 | missed, listed |
| `startup_grid` | at least -40, at most 40 mV | 38.50259 mV | ss_cold load_current=0.0003 tank_peak=4.0 | met |
| `startup_ready_load` | at least -40, at most 40 mV | -58.36241 mV | ff_hot ready_load=0.002 tank_peak=2.6 | missed, listed |
| `droop` | at most 40 mV | 23.42793 mV | ss_cold load_current=0.001 | met |
| `vdda_current` | at most 200 uA | 123.3775 uA | ff_hot load_current=0.002 tank_peak=2.4 | met |
| `rail_sigma_skip` | at most 12 mV | 7.522234 mV | tt load_current=0.0001 tank_peak=4.5, sigma of 20 samples | met |
| `startup_rising` | at least 0.01 V/us | 0.284335 V/us | ss_cold | met |
| `amp_gain` | at least 60 dB | 82.0322 dB | ff_hot | met |
| `amp_offset` | at least -3, at most 3 mV | -0.9172 mV | ff_hot | met |
| `amp_offset_sigma` | at most 3 mV | 1.531569 mV | tt, sigma of 20 samples | met |
| `skip_threshold` | at least 0, at most 2.5 mV | 2.1213 mV | ff_hot | met |
| `skip_offset_sigma` | at most 3 mV | 1.956157 mV | tt, sigma of 20 samples | met |
| `divider_tap` | at least 0.85, at most 0.95 V | 0.900215 V | tt | met |
| `divider_ratio_sigma` | at most 0.0025 | 0.001577232 | tt, sigma/mean of 20 samples | met |
| `handover_level` | at least 1.2, at most 1.4 V | 1.25427 V | ff_hot | met |
| `handover_hysteresis` | at least 100 mV | 118.847 mV | ff_hot | met |
| `handover_delay` | at most 0.2 us | 0.0154 us | ss_cold | met |
| `ready_level` | at least 1.71, at most 1.76 V | 1.73613 V | ff_hot | met |
| `ron_path` | at most 15 ohm | 12.5635 ohm | ff_hot | met |
| `ron_path_tt` | at most 13 ohm | 12.0837 ohm | tt | met |
| `turnoff_delay` | at most 1.5 ns | 3.27413 ns | tt | missed, listed |
| `turnon_overshoot` | at most 0.2 V | 0.513686 V | ss_cold | missed, listed |
| `turnon_early` | at least 0 V | 0.154704 V | ff_hot | met |
| `shortest_pulse` | at most 50 pC | 63.02 pC | ss_cold | missed, listed |
| `comparator_well_margin` | at least -300 mV | -678.833 mV | tt | missed, listed |
| `skip_delay` | at most 1.5 ns | 4.342 ns | ss_cold | missed, listed |
| `skip_passive` | at most 0.1 V | 0.00378523 V | ff_hot | met |
| `skip_clean` | at least 2, at most 2 | 22 | ff_hot | missed, listed |
| `overdrive_trip` | at least 50, at most 250 mV | 144.876 mV | tt | met |
| `overdrive_clear` | at most 0.2 V | 4.85283e-07 V | ss_cold | met |
| `overdrive_hold` | at most 0.45 V | 0.409315 V | ff_hot | met |
| `efficiency_typical` | at least 78 % | 73.70403 % | tt load_current=0.002 tank_peak=2.6 | missed (stretch) |
| `line` | at least -3, at most 3 mV/V | 16.35556 mV/V | ff_hot | missed (stretch) |

Against the previous whole run the rail now regulates at 2 mA at every
corner (-23.3 to +29.4 mV, headroom met at ss_cold), the load step no longer
rings (stability 0 to 10.1% against 25), the droop is 14 to 23 mV and the
rail sigma over 20 mismatch samples is 8.6 mV (44.8 mV before). Four changes
set that, each entered in the design review with its fix. The comparator
ends a pulse sooner (shortest pulse 31 to 42 pC at tt and ff_hot, 63 pC at
ss_cold), the overdrive detector compares a held pin peak with a matched
reference (trip 145 to 149 mV above the rail), a skipped half cycle counts
as a peak seen so that a preset start no longer holds dropout, and the typed
drives were found again on this circuit (the mismatch runs typed for a
2.6 V peak had sat near 2.19 V). The skip testbench now limits its time step
to 0.1 ns, since its threshold and edge count had followed the step.

The rail still settles 50 to 60 mV high at 0.1 mA, where each skip-mode
pulse lifts it, and rises to 2.10 V at ss_cold and 4.5 V. The turn-off delay
(2.8 to 3.3 ns), turn-on overshoot and well margins still miss, and the
skip latch takes 4.3 ns at ss_cold. Efficiency is 73.0 to 74.6 percent
(75 to 77 before), still above the 65 percent row. The comparator's changes
took about 1.8 points of it in a rectifier run at tt, for a reason not yet
found.

The rectifiers that this IP replaces, diode-connected MOS rectifiers and charge
pumps, converted 9 to 52 percent of their input power in simulation
(Evaluation of Rectifiers & Voltage References for a Wireless Medical Implant,
Table 6.1).

## Commands

| Command | What it does |
|---|---|
| `make sim` | the main job: the rectifier testbench at tt, 2.6 V tank peak, 2 mA, printing its figures |
| `make test` | the test command: pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make drives` | leveled rectifier runs at every corner and condition that the whole-circuit testbenches type, which rewrite `benches/drives.spice` and `runs/drives.txt` |
| `make startup-grid` | start-up from rest over tank peak, resistive load and corner, outside CI, into `runs/startup_grid.txt` |
| `make passive-rail` | the passive rail at the start-up drive against the handover level at each corner, into `runs/passive_rail.txt` |
| `make review-dr3` | the rectifier with both switches held off and the rail held at 1.8 V, into `runs/review_dr3.txt` |
| `make crossings` | each block's shortest testbench at the corner crossings, outside CI, into `runs/crossings.txt` |

`pip install -e '.[test]'` installs the measurement package and pytest.
`.ci/run` installs what it needs and runs `make test`.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification at the tt, ss_cold and ff_hot corners. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, each with its reason, and `make test` prints
that list at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, with `bairect.spice` at the top |
| `benches/` | ngspice testbenches, the coil fixture and the leveler |
| `bairect/` | the measurement package (Python on numpy) |
| `runs/` | small text results of the make targets above, each with the command that made it |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs made here |
| `doc/` | design notes, the design review and the failure notes |
