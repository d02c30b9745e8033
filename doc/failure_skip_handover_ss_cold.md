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
