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
`signoff run signoff/bairect.toml` of this tree in the work tree at the tt,
ss_cold and ff_hot corners, the same run that `make test` makes. "Worst" is
the value farthest from the limit over the corners and conditions of the row,
and "Where" names it. Rows whose bench or part is not built, and rows not met,
are listed in `signoff/pending` with their reasons. That run took 53.5
minutes on 8 cores and 384 CPU-minutes, against a budget of 200 for the whole
of `.ci/run` (see the simulation-time note).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `function_tt` | at least -40, at most 40 mV | -61.013 mV | tt | missed, listed |
| `function` | at least -40, at most 40 mV | -659.03 mV | ss_cold | missed, listed |
| `rail` | at least -40, at most 40 mV | no value in 4 of 12 runs | tt, ss_cold at 4.5 V | not measured, listed |
| `rail_sigma` | at most 12 mV | 10.771 mV | tt, sigma of 20 samples | met |
| `headroom` | at least -40, at most 40 mV | -808.78 mV | ss_cold load_current=0.002 tank_peak=2.4 | missed, listed |
| `efficiency` | at least 65 % | 41.436 % | ss_cold load_current=0.002 tank_peak=2.6 | missed, listed |
| `efficiency_typical` | at least 78 % | 78.171 % | tt load_current=0.002 tank_peak=2.6 | met (stretch) |
| `reverse` | at most 3 % | no value in 4 of 12 runs | tt, ss_cold at 4.5 V | not measured, listed |
| `quiescent` | at most 110 uA | no value in 2 of 4 runs | tt at 4.5 V | not measured, listed |
| `startup` | at most 20 us | 4.4783 us | ss_cold | met |
| `stability` | at most 25 % | 70.385 % | tt load_current=0.002 | missed, listed |
| `line` | at least -3, at most 3 mV/V | 94.912 mV/V | ss_cold | missed (stretch) |
| `model_agreement` | at least -3, at most 3 points | no model yet |  | not measured, listed |
| `well_margin` | at least -300 mV | no value in 4 of 12 runs | tt, ss_cold at 4.5 V | not measured, listed |
| `well_margin_efficiency` | at least -300 mV | -601.12 mV | ff_hot load_current=0.002 tank_peak=2.6 | missed, listed |
| `rail_max` | at most 1.95 V | no value in 4 of 12 runs | tt, ss_cold at 4.5 V | not measured, listed |
| `settled` | at most 0.5 % | no value in 4 of 12 runs | tt, ss_cold at 4.5 V | not measured, listed |
| `startup_rail_max` | at most 1.95 V | 1.8634 V | ff_hot | met |
| `startup_onset_peak` | at most 4.5 V | 3.6605 V | ff_hot | met |
| `startup_strong_rail_max` | at most 1.95 V | 2.2364 V | ss_cold load_current=0.0001 tank_peak=4.5 | missed, listed |
| `startup_grid` | at least -40, at most 40 mV | -436.63 mV | ss_cold load_current=0.0003 tank_peak=4.0 | missed, listed |
| `startup_ready_load` | at least -40, at most 40 mV | -44.683 mV | ff_hot ready_load=0.002 tank_peak=2.6 | missed, listed |
| `droop` | at most 40 mV | 307.84 mV | ss_cold load_current=0.002 | missed, listed |
| `vdda_current` | at most 200 uA | no value in 4 of 12 runs | tt, ss_cold at 4.5 V | not measured, listed |
| `rail_sigma_skip` | at most 12 mV | 148.35 mV | tt load_current=0.0001 tank_peak=4.5, sigma of 20 samples | missed, listed |
| `startup_rising` | at least 0.01 V/us | 0.25034 V/us | tt | met |
| `amp_gain` | at least 60 dB | 80.785 dB | ff_hot | met |
| `amp_offset` | at least -3, at most 3 mV | -0.9171 mV | ff_hot | met |
| `amp_offset_sigma` | at most 3 mV | 1.5316 mV | tt, sigma of 20 samples | met |
| `skip_threshold` | at least 0, at most 2.5 mV | 4.5773 mV | ss_cold | missed, listed |
| `skip_offset_sigma` | at most 3 mV | 3.6442 mV | tt, sigma of 20 samples | missed, listed |
| `divider_tap` | at least 0.85, at most 0.95 V | 0.90021 V | tt | met |
| `divider_ratio_sigma` | at most 0.0025  | 0.0015772 | tt, sigma/mean of 20 samples | met |
| `handover_level` | at least 1.2, at most 1.4 V | 1.2543 V | ff_hot | met |
| `handover_hysteresis` | at least 100 mV | 118.87 mV | ff_hot | met |
| `handover_delay` | at most 0.2 us | 0.0154 us | ss_cold | met |
| `ready_level` | at least 1.71, at most 1.76 V | 1.7361 V | ff_hot | met |
| `ron_path` | at most 15 ohm | 12.563 ohm | ff_hot | met |
| `ron_path_tt` | at most 13 ohm | 12.084 ohm | tt | met |
| `turnoff_delay` | at most 1.5 ns | 5.0144 ns | ss_cold | missed, listed |
| `turnon_overshoot` | at most 0.2 V | 0.54257 V | ss_cold | missed, listed |
| `turnon_early` | at least 0 V | 0.17742 V | ss_cold | met |
| `shortest_pulse` | at most 50 pC | 253.41 pC | ss_cold | missed, listed |
| `comparator_well_margin` | at least -300 mV | -679.37 mV | ss_cold | missed, listed |
| `skip_delay` | at most 1.5 ns | 4.688 ns | ss_cold | missed, listed |
| `skip_passive` | at most 0.1 V | 0.0043962 V | ff_hot | met |
| `skip_clean` | at least 2, at most 2  | 48 | ff_hot | missed, listed |
| `overdrive_trip` | at least 50, at most 250 mV | 260.3 mV | ss_cold | missed, listed |
| `overdrive_clear` | at most 0.2 V | 8.2185e-05 V | ff_hot | met |
| `overdrive_hold` | at most 0.45 V | 0.36753 V | ff_hot | met |

This circuit is a step back from the first one on the main rows, and the
table should be read that way. The latched collapse of the first circuit came
from a false state of the kit's res_xhigh_po model in the comparator's
anticipation tap, not from the wells, and is gone: the 2.6 V, 2 mA point
regulated at every corner with the new comparator and the first circuit's
control blocks (rectifier bench, `signoff sim`). With the strobed skip latch
and the new amplifier in place, the rail limit-cycles 110 to 210 mV low
at 2 mA at tt and ff_hot. At ss_cold the rail sits near 1.0 V with only 3 to
11 uA of VDDA current, so the circuit has fallen back to passive mode, which
sets the ss_cold misses of `function`, `headroom` and `efficiency` (in a
`signoff sim` run at tt the preset rail dipped to 0.89 V within the first
microsecond, below the handover level). At a
4.5 V peak some VDDA current flows out of the IP (0.1 to 1 mA), which the
measurement refuses, so those runs give no value. The comparators are still
about five times too slow (shortest pulse 243 to 253 pC against 50), the
skip latch's current copies lag FB by 130 to 190 ns, and the pin-side well tie
still releases late. The rail sigma at 2.6 V and 1 mA is met (10.8 mV over 20
samples).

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
