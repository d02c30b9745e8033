# Overdrive detector tripping early

## Symptom

The first overdrive detector compared each pin's third with 9.5/27 of VDDA, which is a tank peak 0.25 V above a 1.8 V rail. It tripped at a peak 332 mV above the rail, outside the 250 mV limit (overdrive bench, tt, schematic). On the way back up the peak only reached 2.2 V, and the detector had not released by then, so the bench's release measure failed.

## Cause

SEEN is charged only while the tap is above the reference, and the charge of each half cycle has to beat the 0.125 uA sink over 37 ns. Near the trip the tap spends only a few ns near its peak, so the pins have to peak about 0.23 V above the reference before the detector counts them.

## Fix

The reference tap moved to 8.6/27 of VDDA, which put the trip 220 mV above the rail at tt, 236 mV at ff_hot and 274 mV at ss_cold (overdrive bench, schematic). It then moved to 8.3/27, about 60 mV lower at the pins, which gave 175 mV at tt but still 260 mV at ss_cold (overdrive bench, schematic). At ss_cold the trip barely follows the reference, so this is not fixed yet: the next step is more charge per half cycle into SEEN (a larger copy or a smaller sink) rather than a lower reference. The bench's peak now returns to 2.4 V, so the release is measured as well.

## Tried on the SEEN charge

We changed the tail of the peak pair and the SEEN sink in scratch copies of the overdrive bench (schematic, nominal). The trip is read on the falling ramp, and 100 mV means the detector only tripped on the 1.9 V plateau.

| Tail | SEEN sink | Trip at tt, mV | Trip at ss_cold, mV | Highest DROPOUT at 2.4 V, ss_cold |
|---|---|---|---|---|
| quarter unit | eighth unit | 174.9 | 260.3 | 0.05 mV |
| half unit | eighth unit | 100 (plateau) | 235.5 | 0.05 mV |
| quarter unit | sixteenth unit | no trip | 100 (plateau) | 0.03 mV |
| half unit | quarter unit | 333.2 | no release | 1.80 V |

The first row is the unchanged cell (`signoff sim` at tt and ss_cold), which reads 175.4 mV at ff_hot. The half-unit tail was the only change that met the trip row at both corners, but at ff_hot it tripped only on the plateau (100 mV), and VCTL was still at 0.779 V at the end of the plateau against the 0.45 V of overdrive_hold (`signoff sim` overdrive, ff_hot). A factor of two in either current moves the trip at tt by 75 mV or more, and at ss_cold by much less for the tail. The charge per half cycle barely grows with the peak near the trip, so the trip is set by the ratio of two currents whose speed differs between corners, not by the reference. A detector that compares the peak itself with the reference (a peak-hold on the tap, compared with the dropout tap once per cycle) would remove that dependence.
