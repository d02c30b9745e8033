# Turn-off delay of the common-gate detector

The first turn-off detector fed its sense node (the drain of the 5 V sense device) straight into a 5 V inverter. In a ramp test with the drop falling at 6 mV/ns through the minimum threshold, the gate reached 1 V about 6.5 ns after the crossing at tt (scratch delay deck of one comparator with its switch and bulk cell, schematic, 0.05 ns steps). Of that, 5.3 ns was the sense node and 0.8 ns the driver.

## Cause

- Near its trip point the sense device runs in weak inversion, where its current changes e-fold per about 36 mV. At 6 mV/ns that is only about 17% of the bias current per nanosecond, so the current deficit that discharges the sense node builds up slowly whatever the bias.
- While the switch conducts, the sense node sits near the pin, about 1 V above the inverter's trip point, so the slowly growing deficit also has a large swing to cover.

Doubling the sense device and its sinks did not help (7.7 ns), since the node capacitance grew with the current.

## Fix so far

The sense node now runs into a diode and a 4:1 mirror against a 10 uA load, so its swing is a fraction of a volt and STOP is a current comparison. The scratch deck gives 4.5 ns at tt and 4.8 ns at ss, and the comparator bench reads 3.4 ns at tt and 1.3 ns at ss_cold with its coarser 0.2 ns steps. The 1.5 ns target is not met.

## Second round

- GATEBIAS now carries 1 pF to ground. The turn-off device's gate capacitance had coupled the falling pin into GATEBIAS, which moved the gate with the source and lagged the drop by about 2 ns. A four-times wider front end read 6.40 ns without the filter and 4.22 ns with it.
- The STOP load is 20 uA, and both latch set devices on STOP are low-threshold NMOS.
- The pull-up has no series device, which halves the time from LIFT to the gate at 1 V.

The ramp deck (the bench's ramp test alone, 0.05 ns steps, tt) went from 4.87 to 3.42 ns, and the comparator bench now reads 3.27 ns at tt, 2.77 ns at ss_cold and 2.79 ns at ff_hot. The detector itself still takes about 2 ns, since the turn-off device's current changes by only about 0.2 uA per mV of drop (DC sweep of the comparator with the gate held low, tt). Regeneration from STOP through a low-threshold switch, a 10 uA regeneration sink and a 40 uA load each gained less than 0.4 ns, and the 40 uA load raised the minimum threshold from 52 to 65 mV.

## Next steps

- More current in the decision node while the switch conducts, drawn from the pin rather than VDDA.
- Regeneration from STOP into the sink, so that the decision completes once started.
- A minimum threshold that offsets what remains, set at ss_cold where reverse conduction is the risk.
