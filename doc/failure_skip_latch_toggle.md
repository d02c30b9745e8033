# Skip latch toggling at every strobe

## Symptom

On the first skip bench ramp (0.7 mV/us at the rail, strobes every half cycle) the strobed latch did not switch once each way. Near its level SKIP alternated high and low on successive strobes over about 2.5 us of ramp, and the bench counted 70 edges (skip bench, tt, schematic). In a scratch deck of the same bench, FB and the pair's drain difference (PD1 − PD2) moved by up to 0.5 mV with every decision.

## Causes

Each decision reached the latch's own input by three paths, in the order they were found:

- The amplifier's skip hold kicks VCTL by tens of mV. The upper clamp had its gate on PTAIL and the lower clamp on VREF, so each kick moved the pair's tail and its reference input.
- The latch's input devices kicked the preamplifier outputs at every strobe. Part of the kick was left on the preamplifier's slow differential node at the next strobe, and it opposed the last decision. Through the copies' drain overlap it also reached PD1 and PD2.
- The dummy gates that balance PD1 against the tail copies on PD2 had their drains on VDDA, so their channels were inverted and PD1 carried about twice the gate capacitance of PD2. Every common-mode step of the tail then left a differential error.

## Fix

- Both clamp gates take VREF through 200 kohm and 1 pF, and the upper clamp has its own follower (`clampgate`), so PTAIL carries nothing but the pair and the tail.
- The copies feed the preamplifier through cascodes with grounded gates.
- The latch inputs are sampled (track and hold, 100 fF each). The switches open with the evaluation pulse and close only after the latch has been reset, so the held charge is back in its state from before the strobe when it meets the preamplifier again.
- The dummy copies on PD1 conduct to ground like the copies they stand for.

With all four the edges fell to 8 on a 10 mV/us ramp (scratch ramp deck, tt, schematic). The rest comes from the path lag described in the skip latency note, not from the kicks.

## Met on the way

Without a capacitor on the held inputs, the latch tail's jump of about 0.5 V at the strobe lifted each bare gate by 0.3 V, and the decision took 8 ns (skip bench, tt, schematic). The 100 fF hold capacitors bring it back to about 1.2 ns.
