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
| ACP, ACN | inout | tank pins, 0 to 4.5 V each once regulated; higher at onset (see Device stress in the power-stage note) |
| VOUT | out | 1.8 V rail, 0.1 to 2 mA, 2 nF outside |
| VDDA | in | control supply, tied to VOUT above the IP |
| GND | | return and substrate |
| VREF | in | 0.9 V reference |
| IBIAS | in | 1 uA bias, sunk into the IP |
| READY | out | high once the rail may be loaded |

## Results

Every figure below is from the schematic (no layout is drawn yet), from one
`.ci/run` on a clean clone of commit 91e06a8 with an empty HOME, whose
`signoff run signoff/bairect.toml` judged the tt, ss_cold and ff_hot
corners. The rectifier testbench ran with Gear integration at a 0.5 ns
step limit, the converged setting of the check in the simulation-time note.
The start-up, load-step, mismatch and line testbenches ran with the
trapezoidal rule at a 2 ns limit, which that check does not clear. "Worst"
is the value farthest from the limit over the corners and conditions of the
row, and "Where" names it. The start-up testbench steps on the drive that holds the row's tank peak
once regulated with its load, so the tank peaks higher while the IP is
passive (`startup_onset_peak`). Rows whose bench or part is not built, and rows
not met, are listed in `signoff/pending` with their reasons. That run took
58.4 minutes on 8 cores and 447 CPU-minutes, against a budget of 200 for
the whole of `.ci/run`. It ended in SIGNOFF FAIL, because its pending list
still held three rows that the run met (`function`, `rail_max`,
`startup_strong_rail_max`) and lacked `stability`. The pending list was
then rebuilt from its report, and the tree with the rebuilt list was not
run through CI again.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `function_tt` | at least -40, at most 40 mV | 13.38424 mV | tt | met |
| `function` | at least -40, at most 40 mV | 18.63407 mV | ss_cold | met |
| `rail` | at least -40, at most 40 mV | 55.01807 mV | ff_hot load_current=0.0001 tank_peak=2.4 | missed, listed |
| `rail_sigma` | at most 12 mV | 7.017324 mV | tt, sigma of 20 samples | met |
| `headroom` | at least -40, at most 40 mV | 25.5715 mV | ss_cold load_current=0.002 tank_peak=2.4 | met |
| `efficiency` | at least 65 % | 74.8245 % | ff_hot load_current=0.002 tank_peak=2.6 | met |
| `reverse` | at most 3 % | 6.427196 % | tt load_current=0.0001 tank_peak=4.5 | missed, listed |
| `efficiency_typical` | at least 78 % | 75.75726 % | tt load_current=0.002 tank_peak=2.6 | missed (stretch) |
| `quiescent` | at most 110 uA | 94.81736 uA | tt load_current=0.002 tank_peak=2.4 | met |
| `startup` | at most 20 us | 3.002906 us | ss_cold | met |
| `stability` | at most 25 % | 51.8103 % | ss_cold load_current=0.001 | missed, listed |
| `model_agreement` | at least -3, at most 3 points | no model yet | | not measured, listed |
| `well_margin` | at least -300 mV | -654.8234 mV | tt load_current=0.002 tank_peak=4.5 | missed, listed |
| `well_margin_efficiency` | at least -300 mV | -472.4195 mV | ss_cold load_current=0.002 tank_peak=2.6 | missed, listed |
| `rail_max` | at most 1.95 V | 1.881035 V | ss_cold load_current=0.0001 tank_peak=4.5 | met |
| `settled` | at most 0.5 % | 1.887458 % | ss_cold load_current=0.0001 tank_peak=2.4 | missed, listed |
| `rail_boundary` | at least -40, at most 40 mV | 59.14736 mV | ss_cold load_current=0.001 tank_peak=4.5 | missed, listed |
| `skip_burst` | at most 2 | 1 | tt load_current=0.0001 tank_peak=4.5 | met |
| `startup_rail_max` | at most 1.95 V | 1.858282 V | ff_hot | met |
| `startup_onset_peak` | at most 4.5 V | 3.855666 V | ss_cold | met |
| `startup_strong_rail_max` | at most 1.95 V | 1.906393 V | ss_cold load_current=0.0001 tank_peak=4.5 | met |
| `startup_grid` | at least -40, at most 40 mV | -23.70618 mV | ss_cold load_current=0.0003 tank_peak=4.0 | met |
| `startup_ready_load` | at least -40, at most 40 mV | -62.11965 mV | ff_hot ready_load=0.002 tank_peak=2.6 | missed, listed |
| `droop` | at most 40 mV | 19.36088 mV | tt load_current=0.001 | met |
| `vdda_current` | at most 200 uA | 112.6273 uA | ff_hot load_current=0.0001 tank_peak=2.4 | met |
| `rail_sigma_skip` | at most 12 mV | 9.437478 mV | tt load_current=0.0001 tank_peak=4.5, sigma of 20 samples | met |
| `startup_rising` | at least 0.01 V/us | 0.292965 V/us | ss_cold | met |
| `amp_gain` | at least 60 dB | 82.0322 dB | ff_hot | met |
| `amp_offset` | at least -3, at most 3 mV | -0.9172 mV | ff_hot | met |
| `amp_offset_sigma` | at most 3 mV | 1.531569 mV | tt, sigma of 20 samples | met |
| `skip_threshold` | at least 0, at most 2.5 mV | 0.7125 mV | ss_cold | met |
| `skip_offset_sigma` | at most 3 mV | 2.114326 mV | tt, sigma of 20 samples | met |
| `divider_tap` | at least 0.85, at most 0.95 V | 0.900215 V | tt | met |
| `divider_ratio_sigma` | at most 0.0025 | 0.001577232 | tt, sigma/mean of 20 samples | met |
| `handover_level` | at least 1.2, at most 1.4 V | 1.25427 V | ff_hot | met |
| `handover_hysteresis` | at least 100 mV | 118.879 mV | ff_hot | met |
| `handover_delay` | at most 0.2 us | 0.0155 us | ss_cold | met |
| `ready_level` | at least 1.71, at most 1.76 V | 1.73616 V | ff_hot | met |
| `ron_path` | at most 15 ohm | 12.5635 ohm | ff_hot | met |
| `ron_path_tt` | at most 13 ohm | 12.0837 ohm | tt | met |
| `turnoff_delay` | at most 1.5 ns | 3.43693 ns | tt | missed, listed |
| `turnon_overshoot` | at most 0.2 V | 0.50468 V | ss_cold | missed, listed |
| `turnon_early` | at least 0 V | 0.112707 V | ff_hot | met |
| `shortest_pulse` | at most 50 pC | 62.2597 pC | ss_cold | missed, listed |
| `comparator_well_margin` | at least -300 mV | -674.741 mV | ff_hot | missed, listed |
| `stress_1v8` | at most 1.95 V | 2.199355 V | tt | missed, listed |
| `stress_5v` | at most 5.5 V | 5.249035 V | ss_cold | met |
| `stress_1v8_start` | at most 1.95 V | 3.368994 V | ss_cold load_current=0.0001 tank_peak=4.5 | missed, listed |
| `stress_5v_start` | at most 5.5 V | 5.453969 V | ff_hot load_current=0.0001 tank_peak=4.5 | met |
| `skip_delay` | at most 1.5 ns | 1.18241 ns | ss_cold | met |
| `skip_passive` | at most 0.1 V | 0.00033649 V | ff_hot | met |
| `skip_clean` | at least 2, at most 2 | 2 | tt | met |
| `overdrive_trip` | at least 50, at most 250 mV | 144.877 mV | tt | met |
| `overdrive_clear` | at most 0.2 V | 3.32971e-07 V | tt | met |
| `overdrive_hold` | at most 0.45 V | 0.409316 V | ff_hot | met |
| `line` | at least -3, at most 3 mV/V | 17.10356 mV/V | ff_hot | missed (stretch) |

Against the previous whole run the skip decision is now taken on the rail
of the half cycle it gates. Each comparator's strobe clocks its own latch
on FB against a filtered copy of VREF, and SKIP delivers when a latch has
not resolved. At 4.5 V and 0.1 mA no two pulses now come back to back at
any corner (`skip_burst` 1), the rail reads +6.5 to +11.5 mV there (+50 to
+60 mV before) and the function row is met at every corner. The skip latch
has 32 transistors (69 before) and its testbench takes about 11
CPU-minutes (93 before). The turn-off clamp's 1.8 V switch sits under a 5 V
cascode, and the stress rows now measure every device of the IP against
its rating.

Two rows that were met before now miss.
`reverse` reads 3.3 to 6.4% at 4.5 V and 0.1 mA at the converged setting
(0.49% at the old one). `stability` rings 51.8% at ss_cold and 1 mA, with
the new latch. Of the rows that missed before, the rail at ff_hot, 2.4 V and 0.1 mA reads +55.0 mV, where
no half cycle is skipped. The boundary between skipping and
conduction-time control at ss_cold, 4.5 V and 1 mA still limit-cycles
(+59.1 mV). The `rail_max` row is now read after the preset run's 3 us
load ramp, because before it the amplifier still sits at its lower clamp.
Efficiency reads 74.8 to 77.0% at the converged setting, about two points
above the old setting's reading of the previous circuit.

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
| `make presets` | long nominal mismatch runs that rewrite the integrator presets in `benches/presets.spice` (off in every CI run) |
| `make startup-grid` | start-up from rest over tank peak, resistive load and corner, outside CI, into `runs/startup_grid.txt` |
| `make startup-onset` | start-up at each corner with the drive ramped on over 5 us, outside CI, into `runs/startup_onset.txt` |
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
