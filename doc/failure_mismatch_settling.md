# Mismatch run read before the loop had settled

The `mismatch` testbench reads the rail over the last 54 cycles of a 12 us run
that starts from a preset rail at the typed drive, with the leveler off. At
2.6 V and 1 mA this window falls in the middle of a slow settling of the
loop, so the `rail_sigma` samples are read on a transient and not on the
regulated rail.

## What was seen

A nominal run of the deck was extended to 40 us with VCTL, the amplifier's
Miller node and the start-up nodes saved (schematic, tt, 2.6 V, 1 mA, no
mismatch, 821 CPU-seconds on a loaded machine). The figure is the post's
`rail_offset_mv` for a window of 54 cycles that ends at the time given.

| Window end | `rail_offset_mv` | Window mean less 1.8 V |
|---|---|---|
| 8 us | +30.4 mV | +25.4 mV |
| 12 us (the testbench's window) | +20.6 mV | +17.1 mV |
| 16 us | +13.7 mV | +11.2 mV |
| 20 us | +11.7 mV | +7.7 mV |
| 24 us | +6.6 mV | +3.6 mV |
| 30 us | +3.5 mV | +1.4 mV |
| 36 us | +3.2 mV | +0.9 mV |
| 40 us | -2.5 mV | -0.3 mV |

The same 12 us run through signoff (`mismatch`, tt, 2.6 V, 1 mA,
`--samples 0`) read +20.602 mV. The settled rail is within about 3 mV of
1.8 V from 30 us on, so about 18 mV of the 12 us figure is settling.

At 4.5 V and 0.1 mA the rail is settled by 10 us (16 us run with the same
saves, tt, nominal, 240 CPU-seconds): windows ending at 10, 12, 14 and 16 us
read +88.5, +87.1, +87.8 and +86.8 mV.

## Cause

Soft start is not the slow part. ACTIVE rises in the first microsecond, the
soft-start timer is discharged by 2 us and SOFT is low from then on. The
tank peak is steady at about 2.19 V from 4 us (the typed drive is that of the
first circuit). What moves is the amplifier's integrator: the Miller node
falls from 0.889 V at 4 us to 0.797 V at 30 us, and the rail follows it down
from 1.826 V, a time constant of roughly 10 us. At 1 mA the rail error that
drives the integrator is only tens of millivolts, so the Miller capacitor
charges slowly.

## Presets tried

Two 12 us runs of the same deck at tt, 2.6 V, 1 mA (nominal) added initial
conditions taken from the 36 to 40 us average of the long run.

| Preset | Rail offset, windows ending at 8, 10 and 12 us | CPU |
|---|---|---|
| none (the testbench) | +30.4, +26.6, +20.6 mV | 296 s (signoff run) |
| Miller node 0.797 V, stage1 0.795 V, VCTL 1.04 V | -8.7, -9.1, -9.1 mV | 231 s |
| the same, with ACTIVE high, PASSIVE low, the soft-start timer discharged, SEEN high and DROPOUT low | -34.9, -29.1, -23.1 mV | 236 s |

The amplifier preset brings the rail within about 6 mV (window mean) of its
settled value by 4 us, but the remainder decays with the same 10 us time
constant (mean -6.4 mV at 8 us, -4.8 mV at 12 us). Presetting the start-up
cell as well is worse: SEEN falls while the tank rings up, DROPOUT rises near
2 us and clamps VCTL, and the rail starts 30 mV low.

A preset also changes what a sample measures. Each sample's settled Miller
voltage differs from the nominal one, so a short run from the nominal preset
reads the rail at the nominal integrator state and not the sample's
closed-loop offset, which still takes about three time constants to appear.

## What would fix it

- Running each sample at 2.6 V and 1 mA to about 34 us (30 us of settling
  and the 4 us window) reads the settled rail, at about 130 CPU-minutes more
  for the 20 samples at the clean-clone CI run's rate (17.5 CPU-seconds a
  microsecond for this testbench).
- A faster integrator in the amplifier would shorten the settling of every
  preset run (`mismatch`, `loadstep`, `line`, `rectifier`), which is a
  design change.

Neither was done in this change. The testbench is unchanged, and the
`rail_sigma` figure (44.8 mV over 20 samples) must be read as the spread of a
12 us transient until the samples are run settled.

## Since then

The typed drives were found again on the present circuit (`make drives`), so the runs now sit at their 2.6 V and 4.5 V peaks. With the faster comparator, the peak-hold detector and the skip path into its timer, the whole run reads a `rail_sigma` of 8.6 mV over 20 samples (samples from -7.8 to +20.7 mV, mean +6.7 mV). The runs are still 12 us long, so that figure is also the spread of a transient, and the settling of the integrator has not been measured again on this circuit.

## Preset from a typed table

The harness can now pull the amplifier's Miller node, stage1 and VCTL to a
typed state for the first 20 ns (`preset=1`). The state is the mean over the
last 54 cycles of a 30 us nominal mismatch run without a preset, written by
`benches/presets.py` (`make presets`) into `benches/presets.spice` and
`runs/presets.txt`, as the drive generator writes the drives. Runs at tt,
Gear at 0.5 ns (2.6 V) and 2 ns (4.5 V, made before the limit was chosen),
1,187 and 948 CPU-seconds:

| Condition | Miller node | stage1 | VCTL | Rail figure, windows ending at 8, 12, 16, 24, 30 us |
|---|---|---|---|---|
| 2.6 V, 1 mA | 0.7960 V | 0.7950 V | 0.9761 V | +8.89, +4.72, -1.39, -2.28, -2.49 mV |
| 4.5 V, 0.1 mA | 0.0638 V | 0.7964 V | 1.5538 V | +52.57, +46.94, +50.44, +51.26, +52.84 mV |

Without a preset the rail at 2.6 V and 1 mA settles at about -2.5 mV and
reads +4.7 mV at 12 us. At 4.5 V and 0.1 mA it is settled by 8 us within
the scatter of the skip bursts (about 3 mV).

A nominal run from the preset at 2.6 V and 1 mA (16 us, tt, Gear at 0.5 ns,
707 CPU-seconds) read -18.9 mV at 6 us, -14.6 at 8, -10.6 at 12 and -8.3 mV
at 16 us, and its Miller node had moved to 0.775 V. The load ramp and the
tank's ring-up in the first 3 us pull the integrator away from its preset,
and it returns with the same 10 us time constant as before, so the preset
run is further from the settled figure than the plain run. The deck keeps
`preset=0` and its 12 us length, and the samples were not run from the
preset. The preset would need the tank and the load to start settled too
(tank ring-up and load ramp shorter than the integrator can follow), or a
faster integrator in the amplifier.
