# Level-shifted pull-up held on by its own gate-drain capacitance

The pull-up's gate (LIFT) was moved to a cross-coupled level shifter in the well domain, so that the pull-up can be turned off with the pin far above VDDA. In a one-comparator scratch deck at tt (switch, bulk cell and comparator on an LC tank with the crossing slope of a 2.4 V peak, schematic) the switch gate then reached 0.9 V about 1.1 ns after DRIVE rose.

## Cause

- As the switch gate falls, the 300 um pull-up's gate-drain capacitance pushes LIFT down to about -0.5 V. LIFT is only held by the level shifter's PMOS, so the pull-up stays fully on and fights the 50 um pull-down until LIFT recovers.
- At turn-off the NMOS that pulls LIFT down fought the level shifter's PMOS, which stays on until the opposite half has flipped.

## Fix

- The pull-down is 100 um, so it wins the fight while LIFT recovers.
- LIFT's pull-up path is 60 um in series with 60 um on ON2. At turn-off the well is within a threshold of VDDA, so the device on ON2 is off and the 30 um NMOS pulls LIFT down unopposed, one stage ahead of DRIVE.

The gate now reaches 0.9 V about 0.65 ns after DRIVE rises in the same deck. The turn-off delay is 4.8 ns in that deck, of which about 1.4 ns is the path from the latch to the gate, so the rest is in the sensing.
