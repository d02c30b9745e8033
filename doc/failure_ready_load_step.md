# Rail low after the load step at READY

## Symptom

The startup bench steps the load to 2 mA when READY rises, at a 2.6 V tank peak, and the rail ends 41.9 to 59.0 mV low at the three corners (last whole sign-off run, schematic) against the 40 mV limit.

## What was tried

The counting overdrive detector was the first suspect, because at ss_cold it read dropout during regulation and held VCTL at its lower clamp. It was replaced by the peak-hold detector (see Overdrive detector tripping early). The row then read as follows (startup, 2.6 V, 2 mA at READY, `signoff sim`, schematic, `--samples 0`):

| Corner | Before (last whole run), mV | After, mV |
|---|---|---|
| tt | -53.3 | -52.0 |
| ss_cold | -41.9 | -43.4 |
| ff_hot | -59.0 | -61.7 |

The figures moved by 3 mV at most, so the detector is not what holds the rail low.

## Status

Not fixed. The pending list puts the miss down to a slow recovery while VCTL has little authority, which was not traced here.
