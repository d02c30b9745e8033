# Well pulled below the rail on the falling edge

With the well tie driven by the turn-on detector alone, the comparator bench at tt showed the P well 0.55 V below the rail while the pin fell from the rail towards ground. The drain diffusion of the switch then forward-biases into its own well, which in silicon is a vertical PNP to the substrate.

## Cause

The turn-on detector released the tie only about 2 ns after the pin crossed the rail on its way down, because its sense node falls from the pin level with a few uA. Meanwhile the tie kept the well on the falling pin. After the tie opened, the well was still coupled to the pin through the switch's source junction and gate overlap (about 1 pF against about 1 pF to the rail), and the bulk selector's rail device only conducts once the pin is a threshold below the rail.

## Fix

- The detector's sink is raised while engaged, and the tie is released when the switch turns off at the end of a full-conduction pulse. The droop is now set by coupling alone, about 0.3 V at tt.
- The well then recharges from the rail through the selector (from VDDA when this note was written; the rail-side devices are now on VOUT) once the pin is a threshold down, which costs about 15 to 18 uA of VDDA current per side (probe of the core at tt, 2 mA, schematic). This is still open: it is the largest single item of the comparator current.

A MIM reservoir from the well to the rail was tried and removed, since it only moved the same charge through VDDA.
