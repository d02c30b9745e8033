# Runs for the design review outside CI

Several findings of the design review ask for runs outside CI. All were made
on the schematic of the first circuit with `signoff sim`, and read with the
`bairect` measurement functions.

## Leveler frozen at 2.4 V and 2 mA (DR11)

The `rectifier` testbench at a 2.4 V tank peak and 2 mA, with the leveler
frozen at 16 us and the run extended to 36 us. The tank peak and the rail hold
within 2% for the 20 us of frozen drive, so the 330 ohm fixture keeps the
constant-power load on its stable branch.

| Window | Tank peak | Mean rail | Worst cycle average |
|---|---|---|---|
| 12 to 16 us, leveled | 2.449 V | 1.7965 V | -24.7 mV |
| 22 to 26 us, frozen | 2.454 V | 1.7954 V | -22.9 mV |
| 32 to 36 us, frozen | 2.412 V | 1.7941 V | -42.2 mV |

The tank peak moved by 1.5% and the mean rail by 0.13%. The worst cycle
average of the last window is outside the rail limit, which comes from the
skip limit cycle and not from the drive.

## Both switches held off at 4.5 V and 0.1 mA (DR3)

The `rectifier` testbench at tt, a 4.5 V tank peak and 0.1 mA, in a patched
copy made by `make review-dr3` (`benches/review_dr3.py`, schematic, first
circuit). The copy holds the rail at 1.8 V with a source, so the sink
cannot pull it down, and the charges are taken with the post's own
functions, because the post stops on a load power that the source supplies.
The reverse window uses the comparators' gate nodes, which still switch as
in normal operation.

| Patch | Reverse charge | All charge back into VOUT | Net charge out |
|---|---|---|---|
| each switch gate tied to its well | 7.27 pC a cycle | 12.02 pC a cycle | -6.53 pC a cycle |
| gate and well held at the higher of pin and VOUT by an ideal source | 0.54 pC a cycle | 7.11 pC a cycle | 0.003 pC a cycle |

With the gate tied to its well the switch was not off. The selector's well
fell up to 0.86 V below the rail after each falling edge (R8), so the gate
did too, and the switch conducted from the rail into its pin (up to
2.6 mA). That patch measures the well droop, not the reverse-charge window.

With the gate and well held at the higher of pin and VOUT no device
conducts, and the net charge is zero. Of the 7.1 pC a cycle of displacement
charge that flows back into VOUT, 0.54 pC falls inside the window and is
counted as reverse. It flows while the falling pin is just below the rail
and the comparator still holds its gate node on, which we take to be the
first circuit's turn-off delay of 4 to 5 ns (R7). Against the forward charge of a
0.1 mA cycle (about 13.6 pC) that is 4%, so the window does not yet read
about 0 on this circuit. `reverse_pct` itself is undefined here, since
there is no forward charge. The run should be repeated once the turn-off
delay is 1.5 ns or less, and `runs/review_dr3.txt` holds the last result.

## Passive rail at the start-up drive (V3)

The `passive` testbench starts from rest at the typed drive for a 2.6 V
tank peak with 1.8 kohm and holds ACTIVE low at the top cell's net, so both
switches stay diode-connected. `make passive-rail` runs it and the
`detector` testbench at each corner and writes the margin of the passive
rail over the rising handover level (`rise_v`) to `runs/passive_rail.txt`.
The plan asks for 150 mV at every corner.

| Corner | Passive rail | Tank peak | Hold current | Rising handover level | Margin |
|---|---|---|---|---|---|
| tt | 1.365 V | 2.73 V | 163 uA | 1.292 V | 73 mV, missed |
| ss_cold | 1.329 V | 2.85 V | 89 uA | 1.325 V | 4 mV, missed |
| ff_hot | 1.477 V | 2.67 V | 259 uA | 1.254 V | 223 mV, met |

These are from `make passive-rail` on the schematic of the first circuit
(`passive` and `detector` at each corner, 24 us passive runs, rail drift
under 0.2 mV over the last two 54-cycle windows). At ss_cold the passive
rail sits at the handover level, as V3 feared, so the tank-powered gate
clamp of the plan is needed.

The hold source takes the current that the detector's ACTIVE driver pushes
once the rail has passed the handover level, and that current comes from
the rail. The reading is therefore somewhat pessimistic.

We kept this a make target rather than a row. Three 24 us runs cost about
5 CPU-minutes, and the margin needs the detector testbench's `rise_v`,
which a row cannot read from another testbench.

## Start-up with 2 mA applied at READY (R12)

The start-up testbench now takes its drive from the typed table at the load
that its condition names, so `startup_ready_load` starts at the drive found
with 2 mA on (1.7177 V at tt, against the amplitude found with the load
absent before). At tt (schematic, first circuit) the rail rose to 1.71 V in
1.34 us, READY rose at 8.3 us, and the rail ended 12.7 mV low over the last
54 cycles, 10 us after READY (previously 268 mV low). The tank then sat at
2.13 V rather than 2.6 V, since a constant-power load at a fixed drive can
settle on either side of its fold. The first onset reached a 4.29 V tank
peak, because the unloaded tank rings up at the full-load drive.

## Start-up grid

`make startup-grid` starts the circuit from rest at tank peaks of 2.6, 3.5
and 4.5 V with resistive loads of 0.1, 1 and 2 mA at each corner, and writes
`runs/startup_grid.txt` with every run's command and failures. It needs
typed drives for its own conditions first (`benches/drives.py --grid`). It
was not run on the first circuit, for lack of CPU time (about 27 start-up
runs and 12 leveled runs, near 140 CPU-minutes).

The CI case at 4.0 V and 6 kohm (`startup_grid`) was run once at tt: the
rail stalled near 0.70 V from 2 to 10 us, then rose to 1.71 V at 10.1 us,
READY followed at 16.4 us, and the rail ended 34.4 mV high over the last 54
cycles (run of 26.4 us).
