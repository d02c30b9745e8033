# Rail collapse with the well below the rail

Each n-well is held by its bulk selector and two switched ties, and the gate driver's pull-up runs from the well. The design review (R5) saw the first circuit collapse at ff_hot, 2.6 V and 2 mA, with a well 0.8 to 0.9 V below the rail, the gate following it and VDDA drawing several mA until the rail sat at 0.3 V. Later cells collapsed the same way at tt. In the tt collapse traced below the cause is not the well circuit but a false state of the kit's res_xhigh_po model in the comparator's anticipation tap, reached by the simulator within one time step.

## Signature

In the rectifier bench at tt, 2.6 V and 2 mA (cells of commit 16b5e97, schematic), the N side collapses at 7.581 us. A full-conduction pulse is ending and the switch is still on while its pin falls through the rail:

| Time (us) | ACN (V) | VOUT (V) | WELLN (V) | GATEN (V) | VOUT current (mA) | VDDA current (mA) |
|---|---|---|---|---|---|---|
| 7.5798 | 1.884 | 1.831 | 1.885 | 0.000 | +6.3 | 0.05 |
| 7.5812 | 1.808 | 1.832 | 1.151 | -0.009 | -4.4 | -4.9 |
| 7.5821 | 1.822 | 1.826 | 0.832 | -0.038 | -2.2 | 18.9 |
| 7.59 | 1.589 | 1.766 | 1.199 | 1.169 | -0.1 | 13.2 |

From there VDDA supplies 11 to 14 mA with the well near 1.1 V, and the rail falls to 0.23 V by 9 us. The signoff run of the same cells reads a rail of -1070.5 mV, a quiescent current of 2420 uA and a well margin of -997 mV.

## Path of the VDDA current

We reran the bench's deck unchanged apart from extra `.save` lines for node voltages and for the `id`, `ibs` and `ibd` of the kit instances (for example `@m.xdut.xcore.xcomparatorn.xref.msky130_fd_pr__pfet_g5v0d10v5[id]`), stopped at 9 us. Saves do not touch the matrix, so the run collapsed at the same step as the original. In that step the N comparator's bias nodes jumped from 0.77 V (GATEBIAS) and 0.66 V (ONBIAS) to -45.3 V and +57 V, and by 7.59 us they sat at -30.7 V and +80.5 V. ONBIAS then climbed to 353 V at 8 us and 739 V at 9 us. The P comparator stayed at 0.71 V and 0.59 V.

At 7.59 us the current runs as follows:

| Branch | Current (mA) |
|---|---|
| VDDA to WELLN through the rail-side tie (Xrailtie) | 9.44 |
| WELLN to GATEBIAS through impact ionization in the reference device (Xref, 32 V from source to drain) | 9.42 |
| VDDA to GATEBIAS through the reference device's channel | 3.60 |
| total from VDDA, against 13.2 mA in the record | 13.04 |

The two reference-device figures come from an operating point of Xref alone with its terminals forced to the stuck state (source 1.8 V, gate and drain -30.7 V, well 1.22 V), which gives an `id` of 3.61 mA and an `isub` of 9.42 mA. The same check with the anticipation resistor between -30.7 V and +80.5 V shows 12.9 mA running through it from GATEBIAS up to ONBIAS, so the model delivers about 1.4 W. The model scales its body resistance by a voltage coefficient that falls steeply at tens of volts across a short body (from 51 kohm to 1.1 kohm at 120 V in a DC sweep of the same resistor with its substrate at 0 V), and at the stuck state it conducts against the voltage. Xrefsink takes 2.3 mA at 80.5 V on its drain. The rest of the return from ONBIAS was not traced.

The other candidates carry little at 7.59 us:

- The pin-side tie is off (TIE 1.76 V) and carries under 1 nA, so both ties are never on together.
- The pull-up and the pull-down do not fight, since DRIVE is at 0 V and the pull-up carries 89 uA into the gate.
- The switch carries 17 uA and its junctions under 0.1 uA.
- The passive gate tie (Xtiep) carries 0.16 uA.

The well drop is therefore a consequence: the reference device's substrate current pulls the well down, the switch gate follows it, and the rail-side tie feeds the loss from VDDA. The earlier reruns with 0 V sense sources did not collapse because they changed the steps, not the circuit.

## Fix

The anticipation tap (Xanticipate) is now `res_high_po_0p35` with L = 50.7 um, a linear model, sized to the 51.4 kohm that the former `res_xhigh_po_0p35` (L = 7 um) had at tt in an operating-point check. The tap stays at 128 mV at 2.5 uA. Neither tie drive nor the driver changed.

We found no other branch that can hold the well low. With a linear tap GATEBIAS stays within the supplies, so Xref carries only its 2.5 uA, and the rail-side tie restores the well once the pin is below the rail.

## Results

Rectifier bench, schematic, cells of this change:

| Corner, condition | Rail (mV) | Efficiency (%) | Reverse (%) | Quiescent (uA) | Well margin (mV) |
|---|---|---|---|---|---|
| tt, 2.6 V, 2 mA | -31.3 | 80.4 | 0.0003 | 120.3 | -534 |
| ss_cold, 2.6 V, 2 mA | -23.1 | 80.5 | 0 | 119.3 | -587 |
| ff_hot, 2.6 V, 2 mA | -29.1 | 79.3 | 0 | 135.3 | -498 |
| tt, 4.5 V, 0.1 mA | +48.5 | 30.7 | 0.24 | 94.4 | -618 |

None of these runs collapsed. A scratch copy of the tt run at 2.6 V and 2 mA with the maximum step cut from 2 to 1.3 ns, which moves every time step, regulated to 12 us as well (rail 1.733 to 1.860 V, VDDA current never above 5.9 mA, lowest well 1.21 V). The tt run at 4.5 V and 0.1 mA still misses the 40 mV rail row, as it did before the change (+51.0 mV in the power stage note), which is the light-load regulation and not this failure. The ron bench still reads 12.08 ohm at tt and 11.21 ohm at ss_cold (schematic).

The well still falls 0.5 to 0.6 V below the higher of its pin and the rail at the end of a pulse, which is the late release of the pin-side tie (see the note on the tie release), not this failure.

The comparator bench at tt (schematic) moves little. The longer body adds parasitic capacitance on GATEBIAS, which is the likely reason for the 0.18 ns of extra turn-off delay.

| Figure | res_xhigh_po tap, commit 16b5e97 | res_high_po tap |
|---|---|---|
| charge per pulse, VCTL = 0 / 1.0 / 1.4 / 1.8 V (pC) | 120.2 / 117.0 / 92.1 / 71.2 | 119.7 / 116.7 / 92.4 / 69.3 |
| minimum turn-off threshold (mV) | 47.0 | 47.1 |
| turn-off delay at 6 mV/ns (ns) | 4.58 | 4.76 |
| pin above rail when the gate reaches 0.9 V, peak 2.2 V (V) | 0.224 | 0.200 |
| turn-on overshoot, VCTL = 1.45 V (V) | 0.454 | 0.457 |
| shortest pulse, VCTL = 1.45 V (pC) | 249.3 | 249.0 |
| well margin (mV) | -620 | -622 |
| VDDA current, VCTL = 0, per side (uA) | 53.2 | 50.8 |
| strobe lead, peak 2.2 V / 3.6 V (ns) | 5.03 / 3.56 | 4.76 / 3.07 |

## Open points

- The amplifier's zero resistor and the bias tree's isolation resistor are also short res_xhigh_po bodies (32.6 um and 5 um at 0.35 um). They see under 2 V in normal operation, but a bad step can reach the same state, so they should move to res_high_po as well.
- The collapses recorded before this fix with a raised turn-off sink (tt at 4.5 V and 0.1 mA with 30 uA, where VDDA drew 6 to 17 mA with the well at 1.2 V, and ss_cold at 2.6 V and 2 mA with 25 uA) were not rerun, so we do not know whether they were the same model state.
