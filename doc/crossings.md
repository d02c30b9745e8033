# Corner crossings

We ran each block's shortest testbench once at the crossings of process,
temperature and passives that the three sign-off corners leave out, with
`make crossings` (`python3 benches/crossings.py --jobs 2`) on the
integrated schematic of this tree, outside CI. The script takes the decks
that `signoff sim` writes at tt and swaps their corner includes and
temperature. Its full output is `runs/crossings.txt`. The figures below are
the ones that have a row at the sign-off corners, with the row's limit.

| Crossing | Process, R and C, temperature |
|---|---|
| ss_hot | ss, nominal, 85 C |
| ff_cold | ff, nominal, -40 C |
| sf_cold, sf_hot | sf, nominal, -40 and 85 C |
| fs_cold, fs_hot | fs, nominal, -40 and 85 C |
| ss_low_rc | ss, low R and C, -40 C |
| ff_high_rc | ff, high R and C, 85 C |

## Results

| Crossing | ron_path (ohm, max 15) | turnoff_delay (ns, max 1.5) | turnon_overshoot (V, max 0.2) | turnon_early (V, min 0) | shortest_pulse (pC, max 50) | comparator_well_margin (mV, min -300) |
|---|---|---|---|---|---|---|
| ss_hot | 14.61 | 5.55 | 0.362 | 0.240 | 123.6 | -676 |
| ff_cold | 2224 (switch never closed) | 4.10 | 0.386 | 0.222 | 99.1 | -673 |
| sf_cold | 11.09 | 4.55 | 0.386 | 0.227 | 97.6 | -627 |
| sf_hot | 14.17 | 5.04 | 0.335 | 0.124 | 92.8 | -676 |
| fs_cold | 2229 (switch never closed) | 4.94 | 0.523 | 0.273 | 146.4 | -625 |
| fs_hot | 13.16 | 4.79 | 0.496 | 0.207 | 128.2 | -684 |
| ss_low_rc | 11.21 | 4.60 | 0.574 | 0.195 | 141.3 | -651 |
| ff_high_rc | 12.56 | 4.51 | 0.353 | 0.169 | 87.5 | -690 |

| Crossing | amp_gain (dB, min 60) | amp_offset (mV, +-3) | skip_threshold (mV, 0 to 2.5) | skip_delay (ns, max 1.5) | skip_clean (edges, 2) | handover_level (V, 1.2 to 1.4) | handover_hysteresis (mV, min 100) | handover_delay (us, max 0.2) | ready_level (V, 1.71 to 1.76) | divider_tap (V, 0.85 to 0.95) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 77.2 | -0.65 | 2.20 | 1.23 | 16 | 1.275 | 123.9 | 0.010 | 1.738 | 0.900 |
| ff_cold | 92.8 | -0.16 | 0.70 | 1.77 | 28 | 1.307 | 125.1 | 0.010 | 1.733 | 0.900 |
| sf_cold | 82.3 | -0.03 | 1.03 | 3.41 | 8 | 1.324 | 101.0 | 0.019 | 1.734 | 0.900 |
| sf_hot | 83.5 | -0.78 | 1.69 | 0.96 | 34 | 1.267 | 122.1 | 0.006 | 1.737 | 0.900 |
| fs_cold | 94.0 | -0.09 | 0.55 | 2.51 | 36 | 1.321 | 129.1 | 0.010 | 1.735 | 0.900 |
| fs_hot | 78.9 | -0.78 | 0.37 | 1.03 | 100 | 1.245 | 120.2 | 0.010 | 1.737 | 0.900 |
| ss_low_rc | 92.6 | 0.03 | 1.20 | 4.93 | 8 | 1.392 | 134.0 | -0.024 | 1.735 | 0.900 |
| ff_high_rc | 82.0 | -0.92 | 0.21 | 0.82 | 146 | 1.223 | 117.6 | 0.013 | 1.736 | 0.900 |

## Failures

- The comparator rows (turn-off delay, overshoot, shortest pulse, well
  margin) and the skip rows (delay at the cold crossings, chatter on the
  ramp) miss at every crossing, as they do at the sign-off corners.
- At ff_cold and fs_cold the on-resistance bench never closed the P switch.
  Its gate followed the pin to 26 V while 11 mA was forced into it. The same
  result came with and without the turn-off from BELOW in the half-cycle
  latch, so that change is not the cause. The cause was not traced; the
  bench's 100 ns current ramp into the pin is the first suspect, since the
  turn-on detector is fastest at the cold fast-NMOS corners.
- At fs_hot and ff_high_rc the detector bench saw ACTIVE reach 1.28 and
  1.25 V before the supply ramp had passed the handover level (figure
  `passive_active_v`, which has no row; it is 0.03 to 0.05 V elsewhere).
  This was not traced either.
- At ss_low_rc the handover delay reads -0.024 us, so ACTIVE rose before
  the measured crossing of the rising level. The detector's resistor string
  runs at its low resistance there, and the measurement's reference point
  may not hold; this was not traced.
- The whole-circuit testbenches were not run at the crossings.
