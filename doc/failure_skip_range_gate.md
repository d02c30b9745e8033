# Skip latch without its range gate

## Symptom

With the clocked latch acting whenever ACTIVE is high, the rectifier bench at tt, 2.6 V and 2 mA read -31.8 mV and an efficiency of 73.19%, against +14.6 mV and 73.70% for the previous tree in the same run (schematic, commits 5e30e0d and 5acad0e). The rail sat near 1.70 V in the first microsecond and was still climbing, 1.776 to 1.786 V, at the end of the run. No half cycle was skipped in the window.

## Cause

Two things, one in the bench and one in the circuit:

- The reference side of the latch sits behind 100 kohm and 4 pF, and the bench's preset start puts it at 0 V. The latch then skipped every half cycle for about 1 us. The harness now starts that node at 0.9 V, as it starts FB. The same run then read -26.1 mV and 73.17% (rectifier bench, tt, 2.6 V, 2 mA).
- While the load ramps on over 3 us, it is light enough to skip. The skip hold walks VCTL to the upper clamp at about 0.08 V/us, and once the load is full the integrator needs several microseconds to bring VCTL back down.

## Fix

The range gate of the previous latch is kept: the amplifier's SKIPRANGE, high within about 0.1 V of the upper clamp or during soft start, switches both tails through a second foot device. At 2.6 V and 2 mA the rail then reads +14.1 mV and 75.05% (rectifier bench, tt, harness with the preset reference). Without the gate, at 2.4 V and 2 mA the latch skipped in runs of up to 28 pulses and the rail read -115.2 mV (rectifier bench, tt, same harness).

## Cost

- At 4.5 V and 0.1 mA the start of the run, before VCTL reaches the range, lifts rail_max_v to 2.015 V at tt and 2.047 V at ss_cold (limit 1.95), against 1.852 and 1.860 V without the gate. The previous tree read 2.004 to 2.097 V there.
- At ss_cold, 4.5 V and 1 mA the limit cycle of the design review is back: +64.2 mV and 2.045 V, against -40.2 mV and 1.940 V without the gate (estimated drive).

## Next steps

Skipping has to begin lower in the VCTL range than the gate allows, without skipping through a load ramp at 2 mA. That points at the hold rather than the gate: a hold that moves VCTL by a bounded step per skipped half cycle but does not carry it to the clamp during a load ramp, or one that lets the integrator return faster once the load is back.
