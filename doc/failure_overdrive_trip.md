# Overdrive detector tripping early

## Symptom

The first overdrive detector compared each pin's third with 9.5/27 of VDDA, which is a tank peak 0.25 V above a 1.8 V rail. It tripped at a peak 332 mV above the rail, outside the 250 mV limit (overdrive bench, tt, schematic). On the way back up the peak only reached 2.2 V, and the detector had not released by then, so the bench's release measure failed.

## Cause

SEEN is charged only while the tap is above the reference, and the charge of each half cycle has to beat the 0.125 uA sink over 37 ns. Near the trip the tap spends only a few ns near its peak, so the pins have to peak about 0.23 V above the reference before the detector counts them.

## Fix

The reference tap moved to 8.6/27 of VDDA, which put the trip 220 mV above the rail at tt, 236 mV at ff_hot and 274 mV at ss_cold (overdrive bench, schematic). It then moved to 8.3/27, about 60 mV lower at the pins, which gave 175 mV at tt but still 260 mV at ss_cold (overdrive bench, schematic). At ss_cold the trip barely follows the reference, so this is not fixed yet: the next step is more charge per half cycle into SEEN (a larger copy or a smaller sink) rather than a lower reference. The bench's peak now returns to 2.4 V, so the release is measured as well.
