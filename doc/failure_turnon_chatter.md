# Turn-on detector chattering through conduction

Hysteresis was added to the turn-on detector by an extra sink that is enabled once the detector trips, so that the well tie is released soon after the pin falls back below the rail. In the comparator bench at tt the switch then turned off and on several times in one pulse, and the rail current reached -6 mA.

## Cause

During conduction the pin sits only a few tens of mV above the rail. With the extra sink on, the detector's trip point was above that drop, so the detector fell, removed its own extra sink and tripped again. The turn-on gate read the detector directly, so every fall cut the pulse without setting the half-cycle latch.

## Fix

The detector output is combined with the switch's own on state (ENGAGE = pin above the turn-on level, or gate low). Once the gate is low, only the turn-off path can end the pulse, and the well tie stays on until the gate is back up. The bench shows one clean pulse per half cycle after the change.
