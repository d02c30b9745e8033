# Negative VDDA current at a 4.5 V peak

At a 4.5 V tank peak the rectifier bench read a negative mean VDDA current at tt and ss_cold, at 0.1 and 2 mA, so the post refused the quiescent figure and every row that needs it. We first took this for well charge. Each well follows its pin up to the tank peak, and on the falling edge the selector's rail-side device and the rail-side tie returned that charge to VDDA.

## What the run showed

Moving the rail-side well devices to VOUT alone did not fix it. At tt, 4.5 V and 0.1 mA (rectifier bench, schematic) the mean VDDA current went from -99.6 to -91.2 uA, and the run was in the same state either way:

| Signal, last 4 us | Value |
|---|---|
| rail | 1.419 V |
| switch current into VOUT | 0 to 9 uA |
| SKIP | at VDDA from about 2 us on, with FB at 0.71 V against VREF at 0.9 V |
| switch gates | following their wells, so neither switch turned on |
| VDDA current | -1.0 to -1.3 mA pulses while either pin passed 3.9 to 4.3 V |

A scratch copy of the run with a 0 V source in each block's VDDA branch put the whole feed in the core (-119 uA between 4.5 and 5 us, every other block positive). In the comparator, PASSIVE is made by a weak L = 8 um PMOS from the well and a 1 um NMOS on ACTIVE. With ACTIVE at 1.43 V and the well rising to 4.3 V, PASSIVE was kicked up to 1.6 V, PASSIVEB fell from the well, and the passive gate tie (Xtien, Xtiep) connected the gate, held at the well by the pull-up, to VDDA. The tank then fed the rail through the pull-up and the gate tie, which held the circuit in that state. We reproduced the kick in the comparator bench with ACTIVE tied at 1.42 V and SKIP high: PASSIVE reached 2.8 V and VDDA gave back 2 mA on average.

## Fix

- Xpassiven is now 8 um. In the same bench, with ACTIVE at 1.42 V and the well swinging to 6.4 V, PASSIVE stayed below 0.85 V at 4 um and below 0.29 V at 16 um, and the mean VDDA current turned positive (+60 uA) at both widths.
- The selector's rail-side device (Xfromrail) and the rail-side tie (Xrailtie) now sit on VOUT, and Xfrompin's gate reads VOUT. The well charge is then delivered to the rail, which the measurement definitions count as a switching loss in efficiency only. The wells still never fall below the rail on that account, since VOUT and VDDA are one net above the IP.
- The passive gate tie (Xtien, Xtiep) now returns to VOUT for the same reason. At 2 mA the 4.5 V runs still fall back to passive mode now and then (see the open point), and in passive mode the tie carried the switch gate's pin-coupled charge into VDDA. The comparator's reference device (Xref) moved to VDDA, so its bias still counts as quiescent current.

## Results

Rectifier bench, schematic, with the cells of this change and the 8 um VCTL sink of the note on the shortest pulse. The "before" column is the tree before these changes.

| Corner, condition | Mean VDDA current before (uA) | After (uA) | Rail after (mV) | Well margin after (mV) | Reverse after (%) |
|---|---|---|---|---|---|
| tt, 4.5 V, 0.1 mA | -99.6, rail at 1.42 V | 100.5 | +111.5 | -677 | 1.60 |
| ss_cold, 4.5 V, 0.1 mA | negative, refused | 95.9 | +118.6 | -606 | 0.31 |
| tt, 4.5 V, 2 mA | negative, refused | 94.2 | -667.4 | -711 | 0.69 |
| ss_cold, 4.5 V, 2 mA | negative, refused | 78.5 | -623.3 | -904 | 0.64 |
| tt, 2.6 V, 2 mA | 139.9 | 105.3 | -126.0 | -542 | 0.002 |
| tt, 2.4 V, 2 mA | | 105.6 | -77.2 | -564 | 0.002 |
| tt, 2.4 V, 0.1 mA | | 99.9 | +37.1 | -401 | 0 |

With Xpassiven at 8 um and the wells on VOUT, but the gate tie still on VDDA, ss_cold at 4.5 V and 2 mA still read -33.5 uA and was refused. The rail row still misses at 4.5 V, at 0.1 mA because every skip-mode pulse carries the shortest pulse (see the note on the shortest pulse), and at 2 mA because of the open point below.

## Open point

The collapsed state needed SKIP to stay high while FB sat 0.19 V below VREF and no switch turned on. At 2 mA (tt, 4.5 V) the same thing happens without the VDDA feed: SKIP stays at VDDA with FB between 0.66 and 0.81 V, the rail sags to 1.2 to 1.4 V, the detector drops to passive mode, and the cycle repeats about every 1.5 us with the tank peak rising to 6 V while the switches idle. The skip latch is strobed from each pin's own inverter, and STROBEP was seen to toggle on every cycle, so the latch should have decided again. That belongs to the skip block and was not traced here. FB also starts 0.7 V above half the rail after the uic start and takes about 4 us to settle.
