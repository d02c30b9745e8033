# Leveler wind-up from an estimated drive

The rectifier testbench needed 20 us to give a settled window, although the
rail itself regulated within a few microseconds of the load ramp. In the
leveled run at tt, 2.6 V and 2 mA (`rectifier`, schematic, first circuit,
the drive generator's run with `typed=0`), the leveler amplitude over a
54-cycle window moved as follows.

| Window ends at | Mean amplitude | Spread |
|---|---|---|
| 6 us | 1.845 V | 6.1% |
| 10 us | 1.792 V | 8.8% |
| 14 us | 1.712 V | 1.3% |
| 17 us | 1.720 V | 0.48% |
| 20 us | 1.718 V | 0.25% |

## Cause

The leveler started from the hand estimate and integrated its error from time
zero. During the 1 us drive ramp and the 3 us load ramp the tank peak is far
from its final value and the detector's 1 us average lags it, so the
integrator wound the amplitude 7% above its settled value at its bounded rate.
Unwinding that took about three of its 4 us time constants.

## Fix

The starting amplitude is now typed for each corner and condition in
`benches/drives.spice`, written by `benches/drives.py` from these leveled
runs. The leveler holds the typed amplitude until the load ramp has ended
(3 us) and only trims it afterwards, so a run ends once the rail and the trim
have settled.
