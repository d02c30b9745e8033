# Power stage and comparators

The power stage is two PMOS switches from the tank pins to VOUT above a cross-coupled NMOS clamp. Each switch has its own comparator, bulk selector and well tie. The comparator closes its switch as the pin rises through the rail, opens it when the drop across the switch falls below a threshold set by VCTL, and then keeps it open until the next half cycle. All cells are in `cells/`, and `bairect_core` holds only instances.

## Switches

| Cell | Devices | Reason |
|---|---|---|
| `bairect_pswitch` | 16 x pfet_g5v0d10v5, W = 100 um, nf = 4, L = 0.5 um (1.6 mm) | 8.5 ohm at 11 mA with the gate at 0 V and the pin near 1.9 V |
| `bairect_nswitch` | 2 x 10 x nfet_g5v0d10v5, W = 100 um, nf = 4, L = 0.5 um (1 mm a side) | 3.6 ohm with only the conducting pin (about 1.9 V) on its gate |

The switch is wider than the 1.2 mm of the architecture's budget table, because the 5 V PMOS runs at less than 1 V of overdrive (see the note on the switch width). Wide devices are split into 100 um instances, since the kit bins on the instance width.

## Bulk selector and well tie

`bairect_bulk` holds the cross-coupled pair (10 um each, one from the pin with its gate on the rail, one from the rail with its gate on the pin) and the well tie, 3 x 100 um from the pin to the well with its gate on TIE. The tie carries the gate driver's turn-off charge, about 3 pC in under a nanosecond, with the well less than 0.3 V below the pin.

In the core the selector's rail device and the comparator's reference device are connected to VDDA, not to VOUT, so that only the switch drains carry current into VOUT. VDDA and VOUT are one node above the IP.

## Comparator

### Front end

A 5 V PMOS reference diode (1 um) on VDDA carries 2.5 uA mirrored from IB. Two 5 V PMOS sense devices have their sources on the pin and share its gate bias:

- The turn-on device (1 um) is biased from a tap 115 mV below the reference gate through a 46 kohm res_xhigh_po_0p35. This sets the turn-on anticipation, about -105 mV static at tt. Its sink is 2.5 uA, and a further 10 uA is added while ENGAGE is high, which gives hysteresis and releases the well tie soon after the pin falls below the rail.
- The turn-off device (8 um) sinks 17.5 uA plus a VCTL-controlled current, both enabled only while the switch is on. The excess of the sense current over the sinks runs into a diode and is mirrored 4:1 against a 10 uA load, so STOP rises when the excess falls below about 2.5 uA. The node stays near one threshold above ground, which shortens the delay against a plain inverter on the sense node. The minimum threshold is about 45 to 65 mV (VCTL = 0), and VCTL = 1.8 V raises it to about 270 mV. Below about 0.8 V VCTL has no effect, and the charge per pulse falls from there to the top of the range.

### Latch, SKIP and ACTIVE

ENGAGE is the turn-on detector or the switch already on (gate below about 0.9 V). The switch is commanded on while ENGAGE, ACTIVE and the half-cycle latch allow it. The latch (DONE) is set by STOP while the gate is low, or by SKIP while the switch is not commanded on, and is cleared while the opposite pin AX is above one NMOS threshold. A pulse therefore ends only through the turn-off path, and a skipped half cycle is decided before its turn-on.

### Gate driver and well tie drive

The driver is an inverter from the well to ground: 50 um of 5 V NMOS, and 300 um of 5 V PMOS in series with a 300 um PMOS that is switched off in passive mode. A 1.8 V three-stage predriver drives both gates from the latch. TIE is low while ENGAGE and ACTIVE are high, whatever the latch holds, so the tie stays on after an early turn-off and through a skipped half cycle.

### Passive mode

PASSIVE is made from the well by a weak inverter on ACTIVE, so it follows the well whenever ACTIVE is low or VDDA is absent. It turns on an NMOS and a PMOS gate tie (4 um each) from the gate to the rail and turns off the series device of the pull-up. The pull-down's gate is at 0 V in that state, so neither half of the driver fights the tie.

## Results

All figures are from the schematic. The comparator bench runs the core on the coil fixture at a fixed drive with the rail held at 1.8 V through 10 ohm and a 2 mA sink on the 2 nF capacitor, and steps VCTL every 0.5 us. Charge per pulse is the rail current over the last four cycles of each step.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| path on-resistance (ohm) | 12.08 | 11.21 | 12.56 | ron bench |
| PMOS part (ohm) | 8.53 | 8.22 | 8.57 | ron bench |
| NMOS part (ohm) | 3.56 | 3.00 | 4.00 | ron bench |
| minimum turn-off threshold (mV) | 52 | 64 | 41 | comparator bench |
| turn-off delay at 6 mV/ns (ns) | 3.36 | 1.25 | 4.00 | comparator bench |
| charge per pulse, VCTL = 0 (pC) | 125.8 | 124.9 | 126.1 | comparator bench, drive 2.0 V |
| charge per pulse, VCTL = 1.8 V (pC) | 80.8 | 84.6 | 77.3 | comparator bench, drive 2.0 V |
| tank peak, VCTL = 0 / 1.8 V (V) | 2.34 / 2.97 | 2.37 / 2.90 | 2.30 / 3.05 | comparator bench, drive 2.0 V |
| pin above rail, VCTL = 0 (V) | 0.54 | 0.58 | 0.51 | comparator bench, drive 2.0 V |
| reverse charge per pulse, worst step (pC) | 0 | 0 | 0.20 | comparator bench |
| VDDA current, VCTL = 0 (uA) | 121.8 | 115.9 | 132.3 | comparator bench, includes both 10 uA bias inputs |
| shortest pulse (pC) | 193 | 196 | 192 | comparator bench, drive 3.6 V, VCTL = 1.8 V (peak 4.9 to 5.0 V) |

## Open issues

- Turn-on is late at fast edges. The pin reaches 0.5 V above the rail at a 2.3 V peak and runs far above it at a 4.9 V peak, so the shortest pulse is about three times the 60 pC target. Once the pin is more than a threshold above VDDA, the driver's pull-up (gate at VDDA level) can no longer be turned off, and the late turn-on feeds on itself. The pull-up needs a gate drive that reaches the well.
- The turn-off delay does not meet 1.5 ns at every corner. At 6 mV/ns the sensed current changes by only about 17% per ns in weak inversion, so the delay is set by the current in the decision node.
- The VDDA current is about 60 uA a side against a 25 uA budget. The largest items are the well recharge through the selector after the falling-edge droop (about 18 uA), the predriver and tie gate charge (about 20 uA), and the 10 uA bias input.
- Passive mode and SKIP have no project bench yet. Scratch runs showed the rail charging passively and SKIP stopping the pulses, but the 4 um gate ties let the gate swing well below the rail, and one pulse returned about 0.9 us into a skip burst as the rail fell.
- The drive for a 2.6 V peak at 2 mA is not settled yet. At a 2.0 V drive even VCTL = 1.8 V delivers 81 pC a pulse, above the 74 pC that 2 mA takes, and at 1.6 V the peak stays near 2.25 V, so the drive lies between the two.
