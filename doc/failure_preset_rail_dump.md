# Preset rail dumped into the idle tank

The first whole-circuit runs started from a rail preset to 1.8 V with `uic`,
as the testbenches do. The rail fell to about 1.2 V within the first
microsecond, about 15 mA flowed back into the VOUT pin, and the detector
dropped back to passive mode, where a 2 mA load holds the rail near 1 V for
good (`rectifier` at tt, 2.6 V and 2 mA, schematic).

## Cause

With `uic` every node without an initial condition starts at 0 V. Both switch
gates therefore started low with the tank at rest, so both switches were on
and joined the rail to the tank pins until the drivers had settled.

## Fix

The harness now starts the switch gates and the n-wells at the preset rail
(`.ic` on GATEP, GATEN, WELLP and WELLN), and FB at half of it, so the
switches start off. The drive amplitude also ramps up over 1 us, which keeps
the ring-up overshoot of the unloaded tank (4.6 V) away from the preset rail.
The start-up testbench resets these to 0 V for its run from rest.
