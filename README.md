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
`signoff run signoff/bairect.toml -j 6` of this tree in the work tree at the
tt, ss_cold and ff_hot corners, the same run that `make test` makes. "Worst"
is the value farthest from the limit over the corners and conditions of the
row, and "Where" names it. Rows whose bench or part is not built, and rows not
met, are listed in `signoff/pending` with their reasons. That run took 69
minutes on 6 cores and 399 CPU-minutes, against a budget of 200 for the whole
of `.ci/run`. A `.ci/run` on a clean clone of the same tree gave the same
figures in 56.4 minutes on 8 cores and 428 CPU-minutes (see the
simulation-time note).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `function_tt` | at least -40, at most 40 mV | 58.77789 mV | tt | missed, listed |
| `function` | at least -40, at most 40 mV | 58.77789 mV | tt | missed, listed |
| `rail` | at least -40, at most 40 mV | -336.9455 mV | ss_cold load_current=0.002 tank_peak=4.5 | missed, listed |
| `rail_sigma` | at most 12 mV | 44.75064 mV | tt, sigma of 20 samples | missed, listed |
| `headroom` | at least -40, at most 40 mV | -224.3009 mV | ss_cold load_current=0.002 tank_peak=2.4 | missed, listed |
| `efficiency` | at least 65 % | 74.95487 % | ff_hot load_current=0.002 tank_peak=2.6 | met |
| `efficiency_typical` | at least 78 % | 75.82285 % | tt load_current=0.002 tank_peak=2.6 | missed (stretch) |
| `reverse` | at most 3 % | 1.373035 % | tt load_current=0.0001 tank_peak=4.5 | met |
| `quiescent` | at most 110 uA | 107.5744 uA | tt load_current=0.002 tank_peak=2.4 | met |
| `startup` | at most 20 us | 4.512858 us | ss_cold | met |
| `stability` | at most 25 % | 71.18712 % | ss_cold load_current=0.002 | missed, listed |
| `line` | at least -3, at most 3 mV/V | -22.36014 mV/V | tt | missed (stretch) |
| `model_agreement` | at least -3, at most 3 points | no model yet | | not measured, listed |
| `well_margin` | at least -300 mV | -666.6731 mV | ff_hot load_current=0.002 tank_peak=4.5 | missed, listed |
| `well_margin_efficiency` | at least -300 mV | -548.5118 mV | ss_cold load_current=0.002 tank_peak=2.6 | missed, listed |
| `rail_max` | at most 1.95 V | 2.300435 V | ss_cold load_current=0.0001 tank_peak=4.5 | missed, listed |
| `settled` | at most 0.5 % | 3.430757 % | ff_hot load_current=0.002 tank_peak=2.4 | missed, listed |
| `startup_rail_max` | at most 1.95 V | 1.932569 V | ff_hot | met |
| `startup_onset_peak` | at most 4.5 V | 3.675668 V | ff_hot | met |
| `startup_strong_rail_max` | at most 1.95 V | 2.173135 V | ss_cold load_current=0.0001 tank_peak=4.5 | missed, listed |
| `startup_grid` | at least -40, at most 40 mV | 78.383 mV | ff_hot load_current=0.0003 tank_peak=4.0 | missed, listed |
| `startup_ready_load` | at least -40, at most 40 mV | -58.96018 mV | ff_hot ready_load=0.002 tank_peak=2.6 | missed, listed |
| `droop` | at most 40 mV | 43.31022 mV | tt load_current=0.002 | missed, listed |
| `vdda_current` | at most 200 uA | 117.8004 uA | ff_hot load_current=0.002 tank_peak=2.4 | met |
| `rail_sigma_skip` | at most 12 mV | 10.85063 mV | tt load_current=0.0001 tank_peak=4.5, sigma of 20 samples | met |
| `startup_rising` | at least 0.01 V/us | 0.234389 V/us | tt | met |
| `amp_gain` | at least 60 dB | 82.0322 dB | ff_hot | met |
| `amp_offset` | at least -3, at most 3 mV | -0.9172 mV | ff_hot | met |
| `amp_offset_sigma` | at most 3 mV | 1.531569 mV | tt, sigma of 20 samples | met |
| `skip_threshold` | at least 0, at most 2.5 mV | -2.3852 mV | ff_hot | missed, listed |
| `skip_offset_sigma` | at most 3 mV | 1.849349 mV | tt, sigma of 20 samples | met |
| `divider_tap` | at least 0.85, at most 0.95 V | 0.900215 V | tt | met |
| `divider_ratio_sigma` | at most 0.0025  | 0.001577232  | tt, sigma/mean of 20 samples | met |
| `handover_level` | at least 1.2, at most 1.4 V | 1.25427 V | ff_hot | met |
| `handover_hysteresis` | at least 100 mV | 118.927 mV | ff_hot | met |
| `handover_delay` | at most 0.2 us | 0.0154 us | ss_cold | met |
| `ready_level` | at least 1.71, at most 1.76 V | 1.73613 V | ff_hot | met |
| `ron_path` | at most 15 ohm | 12.5634 ohm | ff_hot | met |
| `ron_path_tt` | at most 13 ohm | 12.0835 ohm | tt | met |
| `turnoff_delay` | at most 1.5 ns | 4.57317 ns | ff_hot | missed, listed |
| `turnon_overshoot` | at most 0.2 V | 0.510911 V | ss_cold | missed, listed |
| `turnon_early` | at least 0 V | 0.169049 V | ff_hot | met |
| `shortest_pulse` | at most 50 pC | 128.331 pC | ss_cold | missed, listed |
| `comparator_well_margin` | at least -300 mV | -710.291 mV | ff_hot | missed, listed |
| `skip_delay` | at most 1.5 ns | 4.647 ns | ss_cold | missed, listed |
| `skip_passive` | at most 0.1 V | 0.00261854 V | tt | met |
| `skip_clean` | at least 2, at most 2  | 60  | ff_hot | missed, listed |
| `overdrive_trip` | at least 50, at most 250 mV | 260.3 mV | ss_cold | missed, listed |
| `overdrive_clear` | at most 0.2 V | 8.22306e-05 V | ff_hot | met |
| `overdrive_hold` | at most 0.45 V | 0.408691 V | ff_hot | met |

Against the previous whole run the latched states are gone: no rectifier
run sits in passive mode over its window (the mean VDDA current is 90 to
118 uA at every point, against 3 to 11 uA in passive mode before),
and the efficiency (75 to 77 percent), reverse charge, quiescent current
(95 to 108 uA at tt) and VDDA current rows are met at every corner. Three
faults set that. The skip latch stopped deciding once VDDA fell below about
1.75 V and held SKIP high while the rail fell, a switch turned on as ACTIVE
rose could stay on after its pin dropped below the rail, and the passive
gate tie fed the tank into VDDA at a 4.5 V peak. The testbench harness also
started FB at the rail in every preset run. The review of the integrated
circuit in the design review lists each with its fix.

The rail is now regulated high rather than low. Skipping is held off until
VCTL reaches the top of its range, which stopped the 1 MHz limit cycle at 2 mA
(stability met at tt and ff_hot at 2 mA), but the comparators still end a
pulse too late for conduction time alone to hold the rail: the shortest
pulse is 100 to 128 pC at a 4.5 V peak against 50, and the turn-off delay
4.4 to 4.6 ns against 1.5. The start-up runs end 48 to 78 mV high, and four
of the 20 mismatch samples at 2.6 V and 1 mA leave regulation, which sets the
rail sigma of 44.8 mV (10.8 mV in the previous run). The pin-side well tie
still releases late, and at ss_cold the overdrive detector reads dropout
during regulation.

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
