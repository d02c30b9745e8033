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

- Xpassiven is now 8 um. With ACTIVE at 1.42 V PASSIVE stays below 0.85 V even with the well at 6.4 V (0.29 V at 16 um), and the mean VDDA current of that bench turned positive.
- The selector's rail-side device (Xfromrail) and the rail-side tie (Xrailtie) now sit on VOUT, and Xfrompin's gate reads VOUT. The well charge is then delivered to the rail, which the measurement definitions count as a switching loss in efficiency only. The wells still never fall below the rail on that account, since VOUT and VDDA are one net above the IP.
- The passive gate tie (Xtien, Xtiep) now returns to VOUT for the same reason. At 2 mA the 4.5 V runs still fall back to passive mode now and then (see the open point), and in passive mode the tie carried the switch gate's pin-coupled charge into VDDA. The comparator's reference device (Xref) moved to VDDA, so its bias still counts as quiescent current.

## Results

Rectifier bench, schematic. The 0.1 mA rows were run before the gate tie moved to VOUT, the 2 mA rows after it.

| Corner, condition | Mean VDDA current before (uA) | After (uA) | Rail after (mV) | Well margin after (mV) | Reverse after (%) |
|---|---|---|---|---|---|
| tt, 4.5 V, 0.1 mA | -99.6, rail at 1.42 V | 105.7 | +127.7 | -662 | 0.96 |
| ss_cold, 4.5 V, 0.1 mA | negative, refused | 96.5 | +122.2 | -655 | 0.68 |
| tt, 4.5 V, 2 mA | negative, refused | 92.6 | -674.5 | -729 | 0.54 |
| ss_cold, 4.5 V, 2 mA | -33.5 with the first two changes | 76.9 | -637.5 | -982 | 0.12 |

At tt, 2.6 V and 2 mA the quiescent figure fell from 139.9 to 105.5 uA with both changes, and the efficiency went from 78.2 to 81.7%. The rail row still misses at 4.5 V, at 0.1 mA because every skip-mode pulse carries the shortest pulse (see the note on the shortest pulse), and at 2 mA because of the open point below.

## Open point

The collapsed state needed SKIP to stay high while FB sat 0.19 V below VREF and no switch turned on. At 2 mA (tt, 4.5 V) the same thing happens without the VDDA feed: SKIP stays at VDDA with FB between 0.66 and 0.81 V, the rail sags to 1.2 to 1.4 V, the detector drops to passive mode, and the cycle repeats about every 1.5 us with the tank peak rising to 6 V while the switches idle. The skip latch is strobed from each pin's own inverter, and STROBEP was seen to toggle on every cycle, so the latch should have decided again. That belongs to the skip block and was not traced here. FB also starts 0.7 V above half the rail after the uic start and takes about 4 us to settle.
