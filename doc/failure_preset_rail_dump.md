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

## FB started at the rail

With the integrated circuit the rail still fell at the start of every preset
run, to 1.0 V at ss_cold and 0.66 V at tt with a 4.5 V peak. At ss_cold, 2.4 V
and 2 mA it then stayed in passive mode near 1.0 V for the whole run, which
was the `headroom` figure of -809 mV in the whole sign-off run.

FB read 1.81 V at the first time point although the harness sets it to 0.9 V.
Only the node `rail` carried the preset (through the element IC of `Crail`),
so under `uic` VDDA and VOUT counted as 0 V in the initial charge of every
capacitor tied to them. The divider's speed-up capacitor from VDDA to FB
therefore started at -0.9 V and lifted FB to the rail once VDDA came up.
With FB 0.9 V above VREF for over a microsecond the skip latch skipped every
turn-on, and the unfed rail fell.

The harness now sets VDDA, VOUT and `rail` to the preset as well. In the
same run (`rectifier`, ss_cold, 2.4 V, 2 mA, schematic) FB then starts at
0.9 V. The rail still fell, to 1.0 V at 0.5 us, through two faults of the
circuit that the same start exposed: the handover detector dropped ACTIVE
while the bias line settled, and the P switch was then left on with its pin
below the rail. Both are described in the ss_cold regulation note.
