# Switch path wider than planned

The architecture sized the PMOS switch at about 1.2 mm for a 13 ohm path. A first operating-point run of 1.2 mm of PMOS and a 400 um NMOS clamp, carrying 11 mA with the pin near 1.9 V, gave 11.4 ohm for the PMOS and 8.7 ohm for the NMOS at tt (scratch deck of the two cells, schematic), so the path was 20 ohm.

## Cause

- The 5 V PMOS has a threshold near 1 V, so with its gate at ground and its source near 1.9 V it runs at less than 1 V of overdrive.
- The clamp's gate is driven by the conducting pin, which sits at the rail plus the drop (about 1.9 V), not by the tank peak.

## Fix

The PMOS was raised to 1.6 mm and each clamp to 1 mm. The ron bench now reads 12.1 ohm at tt and 12.6 ohm at ff_hot (table in the power stage note). The NMOS width costs no drive power because the tank drives its gate, and its gate capacitance is part of the pin capacitance that the coil fixture tunes out. The larger PMOS raises the gate charge by a third, which shows up in the gate driver and well tie sizes.
