# Rail left near the passive level at ss_cold

## Symptom

In the last whole sign-off run the rail at ss_cold ended near the passive level instead of 1.8 V:

| Row | Figure | Run |
|---|---|---|
| function | -659 mV | startup, ss_cold, 2.6 V, 1.8 kohm |
| headroom | -809 mV | rectifier, ss_cold, 2.4 V, 2 mA |
| efficiency | 41.4% | rectifier, ss_cold, 2.6 V, 2 mA |
| startup_grid | -437 mV | startup, ss_cold, 4.0 V, 0.3 mA |
| droop | 308 mV | loadstep, ss_cold, 2 mA |

We repeated the first two runs with ACTIVE, SOFT, DROPOUT, SKIP, VCTL, FB, the gates and the wells saved (`signoff sim`, schematic, `--samples 0`). The start-up run reproduced -659.0 mV, and the rectifier run ended passive at 1.00 V (-808.8 mV).

Four faults take part. The second and the fourth are in the start-up cell.

## Skip latch stops deciding below about 1.75 V

From rest at 2.6 V and 1.8 kohm (startup, ss_cold) the handover works. The passive rail reaches the rising level at 3.7 us, ACTIVE rises, and the rail reaches 1.80 V at 5.0 us. SKIP is set at 5.3 us with the rail at 1.816 V and then stays high. The rail falls to 1.15 V by 7.0 us, with FB down to 0.58 V, until ACTIVE falls and clears SKIP. The same cycle repeats until the end of the run.

The skip latch makes each evaluation pulse from a strobe edge and a delayed copy of it. The delayed copy comes from a starved inverter (`slowpb`, `slownb`), whose pull-up is a PMOS of W 0.42 um and L 8 um. At ss_cold and a VDDA of 1.65 V that PMOS cannot recharge its 25 fF within the 37 ns low phase of the strobe:

| Time, us | Rail, V | slowpb, V (min/max) | strobepdelay, V (min/max) | decidea and decideb, V (max) |
|---|---|---|---|---|
| 5.0 to 5.1 | 1.78 to 1.81 | -0.55/1.15 | -0.05/1.81 | 1.83 and 0.06 |
| 5.5 to 5.6 | 1.70 to 1.75 | -0.51/0.91 | -0.01/1.75 | 0.01 and 0.02 |
| 5.7 to 5.8 | 1.60 to 1.65 | -0.48/0.57 | 1.59/1.65 | 0.00 and 0.00 |

From 5.7 us `strobepdelay` never falls, so no evaluation pulse is made, the latch never decides, and the keeper holds SKIP high while the rail collapses.

The pulse width is set by the falling edge of `slowpb`, through the NMOS of L 8 um. The pull-up only has to reset the node during the low phase. We made both pull-ups (`Xslowpp`, `Xslownp`) W 1 um and L 0.15 um in a scratch copy of the start-up run (ss_cold, 2.6 V, 1.8 kohm, start-up cell unchanged). The rail then reached READY, the run stopped at 38.4 us, and the post read function at -112.5 mV against -659 mV. At tt the same change read -70.3 mV against -61.0 mV (startup, tt, scratch copy), so it does not touch the limit cycle there. The skip cell is not ours, so the change is only proposed. The skip bench and the whole circuit at ff_hot have not been run with it.

## ACTIVE falls while NB settles

The benches other than `startup` preset the rail to 1.8 V with `uic`, so NB starts at 0 V and takes about 0.6 us to settle at ss_cold. The handover comparator's tail and its output sink both follow NB. The driver wins only once the tail pulls `activea` about a PMOS threshold below VDDA, which takes about half the tail current, and until then the sink wins. At ss_cold, 2.4 V and 2 mA (rectifier) ACTIVE fell at about 0.63 us with the rail at 1.72 V and NB at 0.67 V, and rose again at 0.77 us.

We tried two changes in scratch copies of that run, and kept neither:

- 0.2 pF on the comparator output (`activeabove`). ACTIVE stayed low until 0.80 us and then rose once, but the rail still fell into passive mode at that handover (next section).
- The sink's gate filtered from NB through 2.5 Mohm and 0.2 pF, so that the sink lags the tail by about 0.5 us. ACTIVE then rose at 0.01 us and stayed high while NB settled, and the detector bench at ss_cold was unchanged (1.325 V rise, 126.9 mV hysteresis, 0.015 us delay, READY at 1.735 V). The rail still collapsed (next section). From rest, however, the lagging sink let ACTIVE rise at a VDDA of 1.07 V at 1.5 us (startup, ss_cold, 2.6 V, 1.8 kohm), and the rail slope at 2 us fell from 0.282 to 0.031 V/us. An early handover is the hazard that passive mode exists to avoid, so the filter was dropped.

The glitch only matters once the comparators survive a handover with their pins below the rail, so it is left until that is fixed.

## Comparator switch left on with its pin below the rail

With ACTIVE held high through the settling (filtered sink), the rectifier run at ss_cold, 2.4 V and 2 mA still collapses. At 0.70 us the P-side gate is at 0 V while ACP has fallen to 1.50 V, below the rail at 1.67 V. The rail falls to 1.28 V by 0.75 us, and at 2 mA it cannot climb back to the rising level in passive mode. With 0.2 pF on the comparator output the handover at 0.8 us did the same with both gates, with ACP at 0.18 V and ACN at 1.51 V. With the start-up cell unchanged and the skip change above, the run ended passive at 1.00 V as well.

The latter run shows the mechanism on the P side. From the previous half cycle `senseon` was still at 1.88 to 2.2 V from 0.78 to 0.80 us, after ACP had fallen below the rail, so BELOW stayed low and ENGAGE high. When ACTIVE rose, the gate was pulled low. The turn-off comparator needs current in its sense device from the pin, so with the pin below the rail STOP stayed at -0.3 V and DONE was never set. Nothing turns the switch off until the pin rises again, and the rail discharges into the tank meanwhile. This is in the comparator, which is not ours. A turn-off that does not depend on the pin being above the rail (for example DONE set whenever BELOW is high while the switch is on) would close the hazard.

## Dropout during regulation

With the skip change above, the start-up run at ss_cold stays between 1.665 and 1.842 V from 6 us on, and the final offset is -112.5 mV. From READY (about 13 us) to the end, DROPOUT and SOFT are high for 36 to 96% of each 2 us, VCTL sits at its lower clamp (0.27 to 0.29 V), and 12 to 25% of the half cycles are skipped. Every pulse is then a full one, and the skip latch alone bounds the rail, with the lag noted in Skip decision lags the rail.

DROPOUT keeps returning by itself. While VCTL sits at its lower clamp, each switch conducts until its current nearly stops, so the pins peak only the switch drop above the rail. SEEN then decays and DROPOUT rises, which holds VCTL at the lower clamp in turn. Only skipped half cycles let the pins ring above the trip level and clear it. At tt the same run shows no DROPOUT after READY, and the rail still limit-cycles between 1.705 and 1.843 V (-61.0 mV), so DROPOUT adds to a sag that the skip latch and amplifier already make.

The counting detector needed the pins about 0.26 V above the rail at ss_cold, which is why it tripped during regulation. It was replaced by the peak-hold detector described in Overdrive detector tripping early, which trips 145 to 149 mV above the rail at the three corners.

### With the peak-hold detector

We saved DROPOUT, SEEN, SOFT, ACTIVE, VCTL, SKIP, FB and the two hold nodes in a scratch copy of the rectifier bench (`signoff sim`, schematic, `--samples 0`, 2.4 V and 2 mA):

| Corner | Rail offset, mV (before, after) | rail_max, V (before, after) | quiescent, uA (before, after) |
|---|---|---|---|
| ss_cold | -224.3, +60.4 | 1.896, 1.902 | 105.9, 106.4 |
| tt | +30.9, +32.2 | 1.907, 1.899 | 107.6, 108.3 |
| ff_hot | +14.2, +12.1 | 1.887, 1.875 | 117.8, 118.4 |

At ss_cold DROPOUT is high only during the first 2 us, while the tank builds up after the uic start, and stays low from then on. The rail runs between 1.78 and 1.88 V with no skipped half cycle, and the hold leads the reference by 14 to 146 mV. The least lead (5.5 us) came while VCTL was between 0.93 and 1.08 V. The headroom row still misses, now on the high side. In the last 4 us VCTL swings between 0.83 and 1.37 V while the rail averages about 1.84 V, which looks like the loop ringing that the stability row reports at ss_cold (71.2%) rather than anything in the detector.

Attempts on headroom (rectifier, ss_cold, 2.4 V, 2 mA, `signoff sim`, schematic):

| Detector | Rail offset, mV | rail_max, V |
|---|---|---|
| counting detector, 8.3/27 (last whole run) | -224.3 | 1.896 |
| peak-hold, 9.6/27, no timer, READY tap 1% high | +47.9 | 2.021 |
| peak-hold, 9.8/27, 1.5 us before DROPOUT rises, instant release | +42.7 | 2.016 |
| peak-hold, 9.8/27, 1.5 us before DROPOUT rises, slow release (committed) | +60.4 | 1.902 |

The hazard behind the lock is still there in weaker form. With VCTL at its lower clamp the pins only spike 0.05 to 0.16 V above the rail for 1 to 2 ns and then sit about 0.05 V above it (rectifier, ss_cold, 2.4 V, 2 mA, at 0.8 us), so any detector on the pin peaks reads dropout there. The new detector releases about 2 us after skipped half cycles or an early turn-off let the pins ring up, and it ignores dips shorter than its 1.5 us delay.

## Rail at 4.5 V and 2 mA

In the last whole sign-off run the rail read -337 mV at ss_cold, 4.5 V and 2 mA. With the peak-hold detector (the version with the instant release) the same run reads -337.5 mV (rectifier, ss_cold, 4.5 V, 2 mA, `signoff sim`, schematic, probes saved). Neither DROPOUT nor ACTIVE takes part. DROPOUT is low from 1 us on, and ACTIVE never falls, since the rail stays above 1.40 V. The sag comes from SKIP. From 7.00 to 7.40 us SKIP stays high while FB falls from 0.92 to 0.71 V (VREF 0.9 V), and the rail falls from 1.87 to 1.46 V while the idle pins ring up to 5.66 V. The same happens every 1 to 1.5 us. This is the skip latch holding its decision, as in Skip latch stops deciding below about 1.75 V, and it is not in the start-up cell. A deeper sag below the 1.16 V fall level would drop the circuit to passive mode, as in the whole run.
