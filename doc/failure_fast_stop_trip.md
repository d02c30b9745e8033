# Fast stop tripped on a conducting switch at ff_hot

## Symptom

After the passive gate tie was widened to 200 um, the on-resistance bench at ff_hot never closed the P switch for good. The gate followed the pin to 24.5 V while 11 mA was forced into it, and ngspice then stopped on a time step too small, so `ron_path` gave no value at ff_hot (clean-clone CI run of commit 2a5bc68). The cells before that change read 12.56 ohm there.

## Cause

The switch did close at 232 ns, and the half-cycle latch was set about 5 ns later by STOPFAST, not by the turn-off detector's STOP. While the switch conducts, SENSEOFF sits on the clamp diode, about one 5 V NMOS threshold up (0.85 V here). STOPFAST is a 5 V inverter on SENSEOFF (2 um PMOS against a 1 um NMOS), whose trip lay at that level at ff_hot, so STOPFAST rose to 0.6 V on a conducting switch with a drop of 79 mV against a 57 mV threshold. The cells before the change took the same glitch: DONEB fell to 0.62 V and recovered. With the wider tie's drain on the gate the gate edge is slightly slower, DONEB fell to 0.38 V, and the latch flipped. The crossings note's ff_cold and fs_cold runs, where this bench never closed the switch either, are likely the same race, but they were not rerun.

## Fix

The inverter's NMOS is 2 um, as wide as its PMOS. On the same bench STOPFAST then stays below 0.15 V while the switch conducts, and `ron_path` reads 12.08, 11.21 and 12.56 ohm at tt, ss_cold and ff_hot (`signoff sim signoff/bairect.toml comparator ron --corner CORNER`, commit 31a62ba). At the top of VCTL SENSEOFF still falls to near 0 V within a fraction of a nanosecond, and the shortest pulse reads 42.7, 63.4 and 30.6 pC (40.7, 62.3 and 29.9 pC on the cells before the passive-hold change). All runs are schematic.
