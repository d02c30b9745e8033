# Rail high after soft start in the weakest field

## Symptom

The `startup_weak` row (start from rest at the 2.4 V, 0.1 mA drive with the 18 kohm load present from onset) reads +46.4 mV at tt on the tree before the passive-hold fix and +49.1 mV with it, against 40 mV (`signoff sim signoff/bairect.toml startup --corner tt --at tank_peak=2.4 --at load_current=1e-4 --at ready_load=0`, schematic, trapezoidal 2 ns). The passive hold is not involved, since both trees hand over and regulate through soft start.

## Cause

During soft start SOFT holds SKIPRANGE high, so the skip latch regulates the rail while VCTL sits near 0.93 V, far below the skip range (1.418 V at tt). When the soft-start timer trips, SOFT and SKIPRANGE fall and skipping stops. Every half cycle then delivers the pulse that VCTL sets, which at 0.1 mA is more than the load takes, and the rail rises to about +50 mV. The amplifier walks VCTL up at its slow rate and re-enters the skip range only about 8 us later. The start-up bench stops 10 us after READY, so its last 54 cycles still hold the tail of that excursion. In a scratch copy of the fixed tree's run with VCTL, SKIP, SKIPRANGE and SOFT saved, SOFT fell at 9.7 us, the rail read +43 to +53 mV from 10.5 to 17.5 us, and skipping resumed at 18 us with VCTL at 1.45 V.

At ff_hot the same excursion (+52 mV at 8 us) settles to +22.4 mV by the end of the run, and at ss_cold the row reads -25.5 mV.

## State

No fix was tried, because this start-up hand-over is in the control blocks and not in the passive hold. It belongs with the range gate's other failures (see the notes on the skip range gate and on skip hand-over at ss_cold), and the rail row at ff_hot, 2.4 V and 0.1 mA misses from the same absence of skipping. The row is listed with its figure.
