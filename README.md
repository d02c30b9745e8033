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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make sim` | the main job: the rectifier testbench at tt, 2.6 V tank peak, 2 mA, printing its figures |
| `make test` | the test command: pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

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
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs made here |
| `doc/` | design notes, the design review and the failure notes |
