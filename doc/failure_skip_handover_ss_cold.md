# Skip and conduction-time control at ss_cold, 4.5 V and 1 mA

## Symptom

With the clocked latch the rail reads -53.2 mV (worst cycle average, mean -10 mV) and rail_max_v 1.915 V (rectifier bench, ss_cold, 4.5 V, 1 mA, estimated drive, leveler spread 3.8%, commit 5e30e0d, schematic). The review of the previous circuit found a limit cycle between 1.68 and 2.04 V at this point. Now runs of four to nine pulses of 20 to 27 mV alternate with two or three skipped half cycles, and each skipped half cycle costs the rail 20 mV at this load. Many skipped half cycles show a gate dip of about 1 ns with no charge, and several pulses follow decisions on a rail at or above the level.

## Suspected causes, not traced

- SKIP falls about 0.4 to 0.6 ns after the strobe of the latch that set it, and the comparator whose strobe rises next is re-armed while the other pin is above about one NMOS threshold, close to the strobe's own trip. A skip decision may therefore still be high when the next comparator is re-armed, and skip that half cycle as well.
- The time step of the whole-circuit bench (see the note on skip decisions and the time step).

## With the harness fix and the range gate

With the reference preset in the harness the ungated latch read -40.2 mV and 1.940 V there. With the range gate kept (see the note on the skip latch without its range gate) it reads +64.2 mV and 2.045 V, the limit cycle of the design review (rectifier bench, ss_cold, 4.5 V, 1 mA, estimated drive). Neither meets the 40 mV row. Skipping has to begin lower in the VCTL range than the gate allows, without skipping through a load ramp at 2 mA.

## Next steps

- Save SKIP, both strobes and each comparator's DONE in a run at this point, and count skips that follow a deliver decision.
- If the first cause holds, let SKIP set a comparator's DONE only while that comparator's own strobe is high (in the core), or gate SKIP with the strobes in the latch.

## Attempts at the row

The boundary row (`rail_boundary`, within 40 mV at 4.5 V and 1 mA) has three recorded attempts, all rectifier bench at ss_cold, 4.5 V and 1 mA with the estimated drive, schematic:

| Attempt | Rail | Highest rail |
|---|---|---|
| clocked latch on FB, acting whenever ACTIVE is high (commit 5e30e0d) | -53.2 mV | 1.915 V |
| the same with the latch's reference preset in the harness | -40.2 mV | 1.940 V |
| the range gate kept, so that 2.4 V and 2 mA regulate (commit 8758c8d) | +64.2 mV | 2.045 V |
| the integrated tree with the rectifier at Gear and 0.5 ns (commit 12f2864) | +59.1 mV | 1.869 V |

The best figure, -40.2 mV, came with a circuit that missed the rail row at 2.4 V and 2 mA by 75 mV, so it was not kept.
