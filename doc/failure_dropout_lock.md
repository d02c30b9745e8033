# Dropout held while the rail is regulated

## Symptom

In the last whole sign-off run, 4 of the 20 mismatch samples at tt, 2.6 V and 1 mA read a rail 77 to 93 mV low, and the other 16 read +4.8 to +42.9 mV. The spread gave a `rail_sigma` of 44.8 mV against the 20 mV limit.

We repeated sample 12 (-92.9 mV) and sample 6 (+4.8 mV) from their run decks with VCTL, SKIP, SOFT, SKIPRANGE and DROPOUT saved (mismatch bench, tt, schematic, seeds 12 and 6).

| Time, us | Sample 6, DROPOUT | Sample 6, VCTL, V | Sample 12, DROPOUT | Sample 12, VCTL, V |
|---|---|---|---|---|
| 0 to 0.5 | rising | 0 to 1.47 | rising | 0 to 1.47 |
| 1.5 to 2.0 | falls | 0.75 to 1.00 | high | 0.72 to 0.89 |
| 4.0 to 12.0 | low | 1.02 to 1.05 | high | 0.37 to 0.76 |

## Cause

The preset benches start with SEEN at 0 V, so DROPOUT rises as soon as ACTIVE is high. SOFT follows DROPOUT and pushes VCTL to its lower clamp, where every pulse conducts until the switch current has nearly stopped. The pins then peak only the switch drop above the rail, which is below the detector's trip, so SEEN is never charged again. The state holds itself, and the skip latch alone bounds the rail from the top of a full pulse, about 90 mV low on average. In sample 6 the pins crossed the trip during the first microseconds and DROPOUT cleared. The same lock is described at ss_cold in the note on the rail left near the passive level, where it holds the rail 224 mV low at 2.4 V and 2 mA.

A start from rest charges SEEN in passive mode, where the pins swing to the full tank peak, so the preset start only exposes the lock. Any event that lets SEEN decay while VCTL is low (a load step up, a brief field dip) leads to it as well.

## Fix

A skipped half cycle shows that the field can hold the rail above regulation, so the detector cannot be in dropout. Every time SKIP is high a PMOS (W 1 um, L 0.15 um) charges SEEN from VDDA, through an inverter on SKIP inside the start-up cell. In true dropout the rail stays below the skip level and SKIP never rises, so the clamp of VCTL is unchanged there. The overdrive bench has no strobes on its skip latch, so its SKIP stays low and its rows are not touched.

Sample 12 then read +15.6 mV against -92.9 mV (mismatch bench, tt, seed 12, scratch copy of the run deck with the change in the start-up cell). DROPOUT fell at 0.5 us and VCTL settled at 1.05 V, as in sample 6.
