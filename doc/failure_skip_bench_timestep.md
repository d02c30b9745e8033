# Skip bench figures set by the time step

## Symptom

In the last whole sign-off run the skip bench read a threshold of -2.39 mV at ff_hot against 2.03 mV at tt, 10 to 60 edges on the slow ramp and a negative hysteresis at every corner. In a scratch copy of the tt run (ramp only, FB, SKIP, the decision nodes and the held inputs saved), SKIP fell for one strobe at 20.96 us while FB sat 9 mV above the level and the held inputs differed by 42 mV. Between two saved points 0.83 ns apart the latch had flipped with its reset still low.

## Cause

The ramp transient had no step limit, so ngspice took steps of up to 1 ns (its default limit is the print step). The strobe sources put breakpoints on their own edges, but the latch resets about 7 ns later on an internal edge, and the decision nodes and held inputs were integrated across that edge in one step. The figures then depended on the step, not on the circuit.

## Trials

Ramp transient only, original cell (copy ratio 8.3/8), skip bench decks as written by `signoff sim` at each corner, schematic. The threshold is in mV at FB, and the CPU time is for the ramp alone at tt.

| Ramp transient | Threshold, tt | Edges, tt | Threshold, ff_hot | Edges, ff_hot | CPU, s |
|---|---|---|---|---|---|
| default (1 ns limit) | 2.03 | 32 | -2.39 | 60 | about 70 |
| 0.5 ns limit | | | 2.40 | 48 | |
| 0.25 ns limit | 1.91 | 10 | 1.62 | 60 | about 150 |
| 0.25 ns limit, gear | 2.79 | 16 | 1.23 | 32 | 209 |
| trtol = 1 | 2.35 | 12 | 2.89 | 8 | 182 |
| trtol = 1, 0.25 ns limit | 2.51 | 10 | 2.99 | 8 | 248 |
| 0.1 ns limit | 2.35 | 4 | 2.73 | 32 | 376 |
| 0.05 ns limit | 2.40 | 2 | 2.89 | 6 (to 30.6 us) | 698 |

The 0.05 ns runs stopped at 30.6 us with "timestep too small" on the range source, so their edge counts cover only part of the falling ramp. At ss_cold the 0.25 ns limit gave 1.77 mV and exactly 2 edges, against 1.22 mV and 10 edges with the default.

## Fix

Both transients of the bench are limited to 0.1 ns, where the threshold is within 0.16 mV of the 0.05 ns runs. The edge count at ff_hot is not settled at 0.1 ns, so `skip_clean` is judged on a figure that still depends on the step. The limit makes a corner run of the bench about 2.5 times longer.

With the accurate threshold, ff_hot sat 0.2 mV above the 2.5 mV row. The VREF-side copy is now W 8.15 um against 8 um (was 8.3 um), which lowers the level by about 0.6 mV at every corner.

## Skip delay at ss_cold

The latch's PMOS inputs sit at the preamplifier's output, about 0.9 V at ss_cold, so they run with a few tens of mV of overdrive and the decision takes about 3.4 ns of the 4.5 ns delay. Scratch copies of the delay transient (ss_cold, 0.1 ns limit, FB 5 mV beyond the level) gave:

| Change | Delay, ns |
|---|---|
| none | 4.26 |
| low-threshold regeneration PMOS | 4.06 |
| no reset of the input drains | 3.41 |
| the same, inputs and tail switch twice as wide | 2.78 |
| the same, with low-threshold inputs | 0.87 |
| low-threshold inputs alone | 0.93 |

The low-threshold inputs alone met the delay at ss_cold (0.90 ns on the whole skip bench with a 0.25 ns ramp limit), but their larger kick made the latch chatter more (48 edges at tt, 22 at ss_cold and 68 at ff_hot) and moved the threshold to 2.40, 2.64 and 3.17 mV. A neutralising PMOS from each input drain to the opposite held input brought the tt ramp to 26 edges and 2.79 mV. None of these is kept, and `skip_delay` at ss_cold stays listed.
