# Skip decision too slow

## Symptom

In the whole circuit at 2 mA (rectifier bench, tt, 2.6 V tank peak, schematic) SKIP rose two to four pulses after the rail had crossed the skip level. The rail climbed to about 1.83 V before the first skip, and the unloaded tank then rang up to over 4 V and delivered about 270 pC in the next pulse. The skip bench gave a delay of 134 ns for a 20 mV step at FB, nearly two half cycles of the tank.

## Cause

Two delays added up:

- The divider's 225 kohm against the gate load on FB (the amplifier pair, the skip inputs and the wire) filtered the tap at about 60 ns.
- The skip comparator had a PMOS mirror load. While FB sat below the threshold, the mirror drove the first-stage output to VDDA, and 1 uA of pair current difference took most of the remaining 70 ns to slew it back to the gain stage's trip point.

Because of both, the comparator followed the rail's pulse peaks late rather than its level just before the next turn-on.

## Fix

- The divider has a 2 pF MIM capacitor across each half, and a 0.15 pF trim across the top half that stands for the gate load on FB. A step at the rail now reaches FB within a few ns at about 98% of its dc share. The resistive ratio and its matching are unchanged at dc.
- The skip comparator has PMOS diode loads on both pair drains, so neither node swings far from balance, and its output is formed by mirrors with a gain of two (a symmetrical OTA). The tail is 4 uA.

The decision now takes 21.3 to 24.0 ns for a 10 mV overdrive at FB, measured from the rail step through the divider (skip bench, tt, ss_cold and ff_hot, schematic). The comparator draws 9.3 uA near its threshold, against 1.9 uA before.

## Met on the way

- The faster comparator chattered on the slow ramp at ff_hot, and its hysteresis read zero. The output copies kicked both mirror gates back through their gate-drain capacitance, against the decision. Two 8 fF MIM capacitors from the inverted output to the FB-side diode and to the NMOS mirror gate now push those gates the other way, and SKIP switches exactly once each way on the ramp at all three corners.
- With mirrors of W 4 um and L 1 um the threshold sigma was 4.1 mV over 30 seeds, against the 3 mV limit, because four mirror pairs in weak inversion each add their threshold mismatch at full weight. The mirrors are now W 2 um and L 2 um, which runs them closer to moderate inversion, and the input units are doubled to W 4 um. The sigma fell to 2.5 mV at a cost of about 2 ns.
