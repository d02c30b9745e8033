# Limit cycle between the skip latch and the amplifier at 1 and 2 mA

## Symptom

At 2 mA the rail limit-cycled with a period of about 1.1 us. The loadstep bench read a ring of 70.4% and a droop of 14.3 mV (tt, 2 mA, schematic), and the rectifier bench read a rail offset of -108.5 mV with 1.29% of leveler spread (tt, 2.4 V, 2 mA, schematic). Probes in a copy of the rectifier run showed VCTL near 0.6 V, far below the upper clamp. The rail climbed slowly to about +16 mV, SKIP rose and stayed high for three to five half cycles, and the rail fell from 1.835 to 1.66 V within 0.2 us. The tank rang up to about 4 V meanwhile, the next pulses overshot, and the cycle repeated.

## Cause

The latch decides on copies of the pair's drain currents, which reach it 130 to 190 ns after FB (skip decision lag note). At full load it therefore sees the rail's average rather than the sawtooth minimum before turn-on, and it sits within a few mV of the regulation point. Every decision to skip removed several 74 pC pulses at once, which is a far larger step than the amplifier can correct.

A second fault showed once skipping was stopped. A volt of VCTL moves the delivered current by only 0.2 to 0.8 mA at 2.4 to 2.6 V and 2 mA, and the integrator moved VCTL at about 2 mV/us for a 12 mV error at FB, so conduction time alone corrected the rail over many microseconds. Near the top of its range VCTL stalls well below the upper clamp, which on the amp bench is only reached with about 50 mV of error at FB.

## Fix so far

- The amplifier has a skip-range sense (`SKIPRANGE`). It is high while VCTL is within 0.08 to 0.16 V of the upper clamp (1.418, 1.388 and 1.459 V against clamps of 1.546, 1.471 and 1.620 V at tt, ss_cold and ff_hot, amp bench), or while SOFT is high. The sense repeats the clamp's own drops, so it follows the clamp over the corners: a PMOS diode one gate drop below VDDA, and a wide NMOS from VCTL onto it.
- The skip latch holds SKIP low while SKIPRANGE is low, in the same gate as the passive hold. The latch still decides at every strobe.
- The Miller network is 1.2 Mohm and 4 pF (was 240 kohm and 20 pF), which keeps the zero near 34 kHz and raises the gain above the zero from -2.9 to +14.4 dB (amp bench, tt). The soft-start push is 0.8 uA and the skip hold 1.5 uA to keep their rates, and the hold now exceeds the push, so a light load that skips most half cycles keeps VCTL at the top through soft start.

## Attempts and figures

All runs are schematic, with `--samples 0`, at tt unless the table says otherwise. Runs marked "probe" are copies of the signoff run with internal nodes saved and the bench's own post applied.

| Change | Bench, condition | Figure |
| --- | --- | --- |
| none | loadstep, 2 mA | ring 70.4%, droop 14.3 mV |
| none | rectifier, 2.4 V, 2 mA | rail -108.5 mV |
| level raised by about 10 mV at FB below the range (switched copy of 0.375 of the diode), range sense a PMOS copy of the upper clamp (1.19 V) | loadstep, 2 mA, probe | ring 2.7%, droop 36.2 mV, but the rail still swung between 1.74 and 1.88 V every 1 us |
| same | rectifier, 2.6 V, 0.1 mA, probe | rail about +60 mV at the end, SOFT had walked VCTL below the range |
| level raised by about 18 mV, SOFT counts as in range, hold 6 uA | loadstep, 2 mA, probe | ring 39.9%, droop 74.3 mV; out-of-range skips pumped VCTL from 0.8 to 1.24 V and the tank fell to 2.3 V after the step up |
| SKIP held low below the range | loadstep, 2 mA, probe | ring 99.6%, droop 60.3 mV |
| same | rectifier, 2.4 V, 2 mA, probe | rail +118 mV: after soft start the rail rose to 1.91 V while VCTL climbed from 0.73 V |
| held low below the range, 1.2 Mohm and 4 pF | loadstep, 2 mA, probe | ring 0.0%, droop 34.1 mV; the rail still reached 1.90 V after soft start and sat 22 mV high at the end |
| same | loadstep, 1 mA | ring 0% (was 35.4%), droop -14.8 mV |
| same | rectifier, 2.4 V, 2 mA | rail +105.3 mV, settle 5.5%, quiescent 157 uA |
| same, soft-start push paused while SKIP is high | rectifier, 2.4 V, 2 mA, probe | rail +108.7 mV; the amplifier itself still took VCTL to the lower clamp during soft start |
| held low below the range, 1.2 Mohm and 4 pF, soft-start pause (committed) | loadstep, 2 mA | ring 0%, droop 33.5 mV |
| same | loadstep, ff_hot, 2 mA | ring 0%, droop 39.3 mV (was 66 mV) |
| same | startup, 2.6 V, 1.8 kohm | final offset +54.2 mV (was -61.0 mV), rail_max 1.916 V |
| same | startup, 2.6 V, 2 mA applied at READY | final offset -53.3 mV (was -7.8 mV, a regression) |
| no range gate, 1.2 Mohm and 4 pF, soft-start pause | rectifier, 2.4 V, 2 mA, probe | rail -113.9 mV, the same limit cycle as before with VCTL at the lower clamp |

The raised level kept the latch in the loop and the bursts came back at the higher level, so it was dropped. The PMOS copy of the upper clamp tripped lower at ss_cold than at tt (1.28 against 1.19 V), the opposite of the clamp (1.471 against 1.546 V), and was replaced by the sense above.

## Still open

- At 2.4 V and 2 mA VCTL sits at the lower clamp during soft start, since the skip bursts keep the rail low on average. Once SOFT falls the bursts stop, the rail rises to about 1.9 V, and VCTL from 0.4 up to 1.27 V barely changes the delivered current while the leveler is still trimming the drive. The 4 us window of the rectifier bench falls into that recovery, so the headroom row now misses high (+105 mV) instead of low (-108 mV). The typed drives come from the first circuit and have not been regenerated.
- The start-up rows show the same slow recovery: 10 us after READY the rail is still 54 mV high at 1 mA, and 53 mV low when 2 mA is applied at READY.
- The stall of VCTL below the upper clamp limits the shortest conduction the amplifier reaches. We suspect the soft onset of the upper clamp, which conducts into `stage1` well below its level, but this has not been separated.
- The shortest pulse at the top of the VCTL range (243 to 253 pC near a 5 V peak, comparator bench) and the small VCTL authority are the comparator's. With a shorter pulse and a steeper turn-off shift the range sense could sit closer to the clamp.
