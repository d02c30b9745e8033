# Skip limit cycle at 2 mA

## Symptom

With the adaptive tail in place, the whole circuit no longer swings between 1.45 and 1.8 V over several microseconds (rectifier bench, tt, 2.6 V tank peak, 2 mA, schematic). A fast cycle remains instead. The rail climbs by 7 to 11 mV a tank cycle to about 1.83 V, one or two half cycles are skipped, the unloaded tank rings up to over 4 V, and the next pulse carries about 270 pC. The worst cycle average was 59.7 mV below 1.8 V, against the 40 mV limit, and rail_max_v was 1.851 V.

## Causes

Two faults in the control blocks fed the cycle:

- The skip hold drew 2 uA from PD1, and the 240 kohm zero resistor turned that into a step of about 0.5 V on VCTL at every skip (0.85 to 1.3 V and back within a tank cycle). The integrator never settled at the point where the pulses match the load.
- The skip decision lagged the rail by about 134 ns, so SKIP rose two to four pulses late. This is described on its own under the skip decision delay.

## Fix

- The skip hold now draws its 2 uA from the Miller node, below the zero resistor, as soft start does. It moves VCTL only through the integrator, about 4 mV for each skipped half cycle and 0.08 V/us while skipping persists. A 1 pF MIM capacitor on VCTL limits the edge that still reaches VCTL through the Miller capacitor before the second stage reacts. On the amp bench at tt a single 38 ns SKIP pulse moves VCTL by 40 mV for a few tens of ns and leaves a 4.5 mV step, against 0.5 V for the whole skip before.
- The divider has a fast capacitive path, and the skip comparator decides in 21 to 24 ns for a 10 mV overdrive at FB (skip bench, all three corners, schematic).

With both changes the worst cycle average is 25.8 mV below 1.8 V and rail_max_v is 1.854 V (rectifier bench, tt, 2.6 V, 2 mA, schematic). The rail row is met there, but the leveler spread is 1.8%, against 0.5% for a settled run.

## Still open

The cycle is smaller but not gone. Runs of 12 to 16 pulses alternate with a few skipped half cycles (26 of 108 half cycles in the last 4 us), and the tank peak still moves between 2.0 and 3.7 V. At 2 mA each pulse carries about 74 pC, a sawtooth of 37 mV on the 2 nF rail whose peaks reach about 18 mV above its mean, while the skip level sits only about 16 mV above regulation at the rail. A comparator fast enough to follow the rail therefore trips on the peak after each pulse, and whether that pulse is skipped depends on how far SKIP has fallen back when the next turn-on is sampled. The skip decision has to be taken on the rail just before turn-on, which needs SKIP to be latched at a fixed phase of the half cycle in the core, or a skip level above half the full-load ripple.
