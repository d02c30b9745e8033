# Leveler held by skip spikes

In the first whole-circuit runs the rail swung between 1.43 and 1.80 V with
a period of about 7 us (`rectifier` at tt, 2.6 V and 2 mA, schematic). Each
time the rail reached the skip level, the unloaded tank rang up to over 4 V
for a few cycles.

## Cause

The leveler's peak detector decayed with a 5 us time constant, so one skip
spike held it high for microseconds. The leveler read a tank peak far above
2.6 V, cut the drive, and the rail collapsed until the detector had decayed.
The testbench, not the IP, set that oscillation.

## Fix

The detector now decays in 0.3 us, so it follows each half cycle's peak, and
a 1 us low-pass averages it. The mean of an exponential decay over the half
period is a fixed share of the peak, so the average is divided by that share.
The leveler then holds the mean half-cycle peak, which matches the
`tank_peak_v` figure when the half cycles are alike. Its integrator time
constant is 4 us.
