# Turn-off delay read before the test bias had settled

The comparator bench first read a turn-off delay of 1.3 ns at ss_cold and 3.4 ns at tt. After the bench was shortened it read 15 ns and a 111 mV threshold at ss_cold, with an unchanged comparator.

## Cause

The two test comparators start from uic with every node at 0 V, and their ramps began 30 to 60 ns into the run. The reference diode, the 46 kohm tap and its 130 fF filter had not settled by then, most of all at ss_cold, so the threshold and the delay depended on the ramp's start time and on the step size.

## Fix

The ramps now start 330 ns into the high-drive run, once the bias has settled. The bench then agrees with a scratch deck that starts from an operating point (4.7 ns at tt and 4.1 ns at ss_cold, schematic), so the earlier low figures did not reflect the circuit.
