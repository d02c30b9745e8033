# On-resistance bench drove the pin to 14 V

The first on-resistance bench pushed a stiff current step into the pin with no tank capacitance. The pin reached 14 V before the comparator could act, and the switch never closed.

## Cause

- With only junction capacitance on the pin, 2 to 11 mA slews it at several V/ns.
- The gate driver's pull-up is a 5 V PMOS with its source on the well and its gate driven at VDDA level. Once the well is more than a threshold above VDDA, a VDDA-level gate cannot turn the pull-up off, so the pull-down loses the fight and the gate stays up.

## Fix

The bench now carries the tank's 68.9 pF across the pins and ramps the current over 100 ns, so the pin approaches the rail as it does in the tank. The comparator then closes the switch and holds its gate at 0 V.

The second point is a hazard of the driver. It is harmless while the switch is turned on near the rail, which the turn-on detector ensures, but a turn-on command that arrives with the pin far above the rail (for example ACTIVE rising mid half cycle) will meet a fighting pull-up until the pin is pulled down.
