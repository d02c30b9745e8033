# Detector string fell into a false model state at ss_cold

## Symptom

In the clean-clone CI run of commit 31a62ba the `startup_weak` run at ss_cold (2.4 V, 0.1 mA, 18 kohm from onset) reached 1.71 V at 6.17 us and then collapsed. ACTIVE fell at 6.25 us with the rail at 1.74 V, VDDA drew 1.7 mA from then on, and the rail sank to about 0 V by the end of the 40 us run (final offset -1801 mV). The same run on commit 1dc14f4, which differs only in the STOPFAST inverter's NMOS width, regulated at -25.5 mV.

## Cause

A scratch copy of that run with the detector's nodes saved shows the handover string jumping within one time step at 6.25 us: droptap to 457 V, activetap to 1020 V and the shortable node to -292 V, where they stayed. The kit's res_xhigh_po model multiplies its body resistance by a voltage factor that turns negative once the voltage across a short body exceeds a few hundred volts, so a second, false operating point exists, and a Newton step can land in it. The string's shortest segment was 24.4 um long. The amplifier, bias, skip latch and comparator had each moved off res_xhigh_po for the same reason. Which small change tips a run into the false state is chaotic, so the passing run on commit 1dc14f4 does not show that it cannot happen there.

## Fix

The handover string is res_high_po, whose model has no voltage factor. Each segment keeps its resistance at tt (the body length scaled by the ratio of the sheet resistances and effective widths, 7.40), so the taps keep their ratios. The same start at ss_cold then regulates (figures in the README's whole run).
