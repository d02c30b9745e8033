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
`signoff run signoff/bairect.toml` of this tree at the tt, ss_cold and ff_hot
corners, the same run that `make test` makes. "Worst" is the value farthest
from the limit over the corners and conditions of the row, and "Where" names
it. Rows whose bench or part is not built, and rows not met, are listed in
`signoff/pending` with their reasons. That run took 57 minutes on 8 cores
(454 CPU-minutes), and the whole of `.ci/run` on a fresh clone took 34
minutes.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `function_tt` | at least -40, at most 40 mV | 15.627 mV | tt | met |
| `function` | at least -40, at most 40 mV | 16.888 mV | ff_hot | met |
| `rail` | at least -40, at most 40 mV | 60.19 mV | ss_cold load_current=0.0001 tank_peak=4.5 | missed |
| `rail_sigma` | at most 12 mV | 352.31 mV | tt, sigma of 20 samples | missed |
| `headroom` | at least -40, at most 40 mV | -30.251 mV | ss_cold load_current=0.002 tank_peak=2.4 | met |
| `efficiency` | at least 65 % | 11.024 % | ff_hot load_current=0.002 tank_peak=2.6 | missed |
| `efficiency_typical` | at least 78 % | 78.866 % | tt load_current=0.002 tank_peak=2.6 | met (stretch) |
| `reverse` | at most 3 % | 0.21963 % | ff_hot load_current=0.0001 tank_peak=4.5 | met |
| `quiescent` | at most 110 uA | 131.35 uA | tt load_current=0.002 tank_peak=4.5 | missed |
| `startup` | at most 20 us | 7.3162 us | ss_cold | met |
| `stability` | at most 25 % | 56.689 % | ff_hot load_current=0.001 | missed |
| `line` | at least -3, at most 3 mV/V | 7.4925 mV/V | ss_cold | missed (stretch) |
| `model_agreement` | at least -3, at most 3 points | no model yet |  | not measured |
| `well_margin` | at least -300 mV | -720.54 mV | ss_cold load_current=0.002 tank_peak=4.5 | missed |
| `well_margin_efficiency` | at least -300 mV | -854.8 mV | ff_hot load_current=0.002 tank_peak=2.6 | missed |
| `rail_max` | at most 1.95 V | 1.9484 V | tt load_current=0.002 tank_peak=4.5 | met |
| `settled` | at most 0.5 % | 6.1417 % | tt load_current=0.002 tank_peak=4.5 | missed |
| `startup_rail_max` | at most 1.95 V | 1.842 V | tt | met |
| `startup_onset_peak` | at most 4.5 V | 3.2366 V | ff_hot | met |
| `startup_strong_rail_max` | at most 1.95 V | 1.9195 V | ss_cold load_current=0.0001 tank_peak=4.5 | met |
| `startup_ready_load` | at least -40, at most 40 mV | no value at ss_cold (the rail stops at 1.38 V); -268 mV at tt | ss_cold | missed |
| `rail_sigma_skip` | at most 12 mV | 248.49 mV | tt load_current=0.0001 tank_peak=4.5, sigma of 20 samples | missed |
| `startup_rising` | at least 0.01 V/us | 0.23105 V/us | tt | met |
| `amp_gain` | at least 60 dB | 78.353 dB | ff_hot | met |
| `amp_offset` | at least -3, at most 3 mV | -0.4813 mV | ff_hot | met |
| `amp_offset_sigma` | at most 3 mV | 2.0262 mV | tt, sigma of 20 samples | met |
| `skip_threshold` | at least 5, at most 10 mV | 9.0706 mV | ff_hot | met |
| `skip_offset_sigma` | at most 3 mV | 2.9035 mV | tt, sigma of 20 samples | met |
| `divider_tap` | at least 0.85, at most 0.95 V | 0.90021 V | tt | met |
| `divider_ratio_sigma` | at most 0.0025  | 0.0015772 | tt, sigma/mean of 20 samples | met |
| `handover_level` | at least 1.2, at most 1.4 V | 1.2541 V | ff_hot | met |
| `handover_hysteresis` | at least 100 mV | 118.64 mV | ff_hot | met |
| `handover_delay` | at most 0.2 us | 0.0188 us | ff_hot | met |
| `ready_level` | at least 1.71, at most 1.76 V | 1.736 V | ff_hot | met |
| `ron_path` | at most 15 ohm | 12.555 ohm | ff_hot | met |
| `ron_path_tt` | at most 13 ohm | 12.077 ohm | tt | met |
| `turnoff_delay` | at most 1.5 ns | 4.7182 ns | tt | missed |
| `turnon_overshoot` | at most 0.2 V | 0.86137 V | ss_cold | missed |
| `turnon_early` | at least 0 V | 0.29061 V | ff_hot | met |
| `shortest_pulse` | at most 60 pC | 189.15 pC | ss_cold | missed |
| `skip_delay` | at most 30 ns | 23.98 ns | ff_hot | met |
| `skip_clean` | at least 2, at most 2  | 2 | tt | met |

The rail is regulated from AC at every corner (`function`). At 2 mA the
amplifier's conduction-time control carries most of the regulation, with some
half cycles still skipped (26 of 108 in the last 4 us of a `rectifier` run at
tt, 2.6 V and 2 mA). The comparators are still too slow. Their 4 to 5 ns turn-off delay and late turn-on make the shortest pulse
about three times the 60 pC target, so at light load and high drive the rail
regulates by skipping, with a limit cycle that sets the rail, mismatch and
settling misses. The well margin, the quiescent current and the ff_hot
efficiency point (where the rail collapses) are open as well.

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
