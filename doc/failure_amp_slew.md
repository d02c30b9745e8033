# Amplifier too slow for the skip comparator

## Symptom

In the first whole-circuit runs (rectifier bench, tt, 2.6 V tank peak, 2 mA, schematic) the rail swung between 1.45 and 1.8 V with a period of several microseconds. After any disturbance the rail overshot into skipping long before VCTL had moved, the unloaded tank rang up meanwhile, and the next pulses dumped that energy into the rail.

## Cause

The pair idles at 0.25 uA so that its transconductance over the 20 pF Miller capacitor sets an integrator near 30 kHz. For a subthreshold pair the slew rate over the integrator frequency is fixed at about 2nVt, so the same 0.25 uA limited VCTL to 12.5 mV/us, and a 0.3 V move took about 24 us. The skip hold only helps upward.

## Fix

The tail is adaptive. It gains three times the pair's current difference, capped at about 4 uA, so VCTL now moves 0.3 V in 0.85 to 2.1 us after a 50 mV FB step at tt and ss_cold, and in 2.7 to 4.0 us at ff_hot (amp bench, schematic). The idle current rose from 6.25 to 6.88 uA and the peak during a step is 15.3 uA or less.

Two faults were met on the way:

- Copies of the load current in a smaller device of equal W/L (2 um by 2 um against 4 um by 4 um) did not match in subthreshold. The residual doubled the tail at balance, which raised the loop crossover by about 60%. The copies now have the load's own geometry.
- With the gain above one, the tail copies that compute the magnitude formed their own loop with a gain of 1.5, independent of the pair, and ran away to about 50 uA. Every copy now has the same four-unit NB limiter as the tail itself.

## Still open

Below about 20 mV of FB error the boost does not engage, because the pair's whole current difference is then under 0.1 uA. The target of 0.3 V within 1 to 2 us from 5 mV of error is not met, and would need a comparator-like path with its own threshold rather than a larger tail.
