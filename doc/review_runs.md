# Runs for the design review outside CI

Two findings of the design review ask for one run each outside CI. Both were
made on the schematic at tt with `signoff sim`, from copies of this tree, and
read with the `bairect` measurement functions.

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

The `rectifier` testbench at a 4.5 V tank peak and 0.1 mA, in a copy whose
core ties each switch gate to its well. Over the 54 cycles of the window the
reverse charge read 0.002 pC a cycle, while 5.8 pC a cycle flowed back into
the VOUT pin in all, outside the reverse window. The measurement therefore
leaves out displacement charge as it should.

Note that this is not the condition the review asked for. With no switch
conducting, the 0.1 mA sink pulled the rail down to a mean of -0.36 V in the
window, so the post stopped on the negative load power and gave no
`reverse_pct`. A run with the rail held at 1.8 V by the testbench is still
open.
