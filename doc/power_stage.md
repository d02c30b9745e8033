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

- The turn-on device (4 um) is biased from a tap 115 mV below the reference gate through a 46 kohm res_xhigh_po_0p35. This sets the turn-on anticipation, about -105 mV static at tt. Its sink is 10 uA, drawn from the pin only while the device conducts, and a further 10 uA is added while ENGAGE is high, which gives hysteresis and releases the well tie soon after the pin falls below the rail.
- The turn-off device (8 um) sinks 17.5 uA plus a VCTL-controlled current, both enabled only while the switch is on. The excess of the sense current over the sinks runs into a diode and is mirrored 4:1 against a 10 uA load, so STOP rises when the excess falls below about 2.5 uA. The node stays near one threshold above ground, which shortens the delay against a plain inverter on the sense node. The minimum threshold is about 45 to 65 mV (VCTL = 0), and VCTL = 1.8 V raises it to about 270 mV. Below about 0.8 V VCTL has no effect, and the charge per pulse falls from there to the top of the range.

### Latch, SKIP and ACTIVE

ENGAGE is the turn-on detector or the switch already on (gate below about 0.9 V). The switch is commanded on while ENGAGE, ACTIVE and the half-cycle latch allow it. The latch (DONE) is set by STOP while the gate is low, or by SKIP while the switch is not commanded on, and is cleared while the opposite pin AX is above one NMOS threshold. A pulse therefore ends only through the turn-off path, and a skipped half cycle is decided before its turn-on.

### Gate driver and well tie drive

The driver is an inverter from the well to ground: 100 um of 5 V NMOS, and 300 um of 5 V PMOS in series with a 300 um PMOS that is switched off in passive mode. The pull-down is driven from the VDDA predriver (DRIVE). The pull-up's gate (LIFT) swings from 0 V to the well, so the pull-up can be turned off whatever the pin voltage:

- LIFT is pulled down by 30 um of 5 V NMOS from ON2, one predriver stage ahead of DRIVE, so the pull-up leads at turn-off.
- LIFT is pulled up to the well by 60 um of 5 V PMOS (gate LIFTB) in series with 60 um on ON2. At turn-off the well is within a threshold of VDDA, so the device on ON2 is already off and nothing fights the pull-down of LIFT.
- LIFTB is a small cross-coupled half (8 um NMOS from DRIVE, 2 um PMOS from the well), which holds the pull-up path open while the switch is off with the pin far above the rail.

The charge for LIFT comes from the well, not from VDDA. The pull-down is twice the first cut's width because LIFT is pushed below ground by the pull-up's gate-drain capacitance as the switch gate falls, which keeps the pull-up on for up to 1 ns after DRIVE rises. The 100 um pull-down wins that fight.

TIE is low while ENGAGE and ACTIVE are high, whatever the latch holds, so the tie stays on after an early turn-off and through a skipped half cycle. The predriver is a taper of 4/2, 16/8 and 24/12 um.

### Turn-off regeneration

Once STOP starts to rise, an NMOS on STOP steals up to 5 uA from the clamp diode, so the decision completes without waiting for the sensed current to fall further.

## Results

All figures are from the schematic. Path resistance is from the ron bench. The comparator bench runs the core on the coil fixture at a fixed drive (2.0 V, source ramp 0.2 us) with the rail held at 1.8 V through 10 ohm and a 2 mA sink on the 2 nF capacitor. VCTL is 0 for 0.45 us and then steps to 1.0, 1.4 and 1.8 V every 0.2 us. Charge per pulse is the rail current over the last two cycles of each step. A second run at a 3.6 V drive and VCTL = 1.8 V gives the shortest pulse and the turn-on overshoot, and two extra comparators on ramps give the turn-off threshold and delay. The bench takes about one minute a corner.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| path on-resistance (ohm) | 12.08 | 11.21 | 12.56 | ron bench |
| PMOS part (ohm) | 8.52 | 8.21 | 8.56 | ron bench |
| NMOS part (ohm) | 3.56 | 3.00 | 4.00 | ron bench |
| minimum turn-off threshold (mV) | 46 | 58 | 36 | comparator bench |
| turn-off delay at 6 mV/ns (ns) | 4.72 | 4.09 | 4.52 | comparator bench |
| charge per pulse, VCTL = 0 (pC) | 117.9 | 116.2 | 118.4 | comparator bench, drive 2.0 V |
| charge per pulse, VCTL = 1.8 V (pC) | 73.3 | 78.9 | 69.3 | comparator bench, drive 2.0 V |
| pin above rail when the gate reaches 0.9 V, VCTL = 0 (V) | 0.30 | 0.31 | 0.29 | comparator bench, drive 2.0 V, peak 2.2 V |
| turn-on overshoot, drop while the gate is low (V) | 0.73 | 0.86 | 0.69 | comparator bench, drive 3.6 V, peak 5.0 to 5.2 V |
| shortest pulse (pC) | 180 | 189 | 181 | comparator bench, drive 3.6 V, VCTL = 1.8 V |
| reverse charge per pulse, worst step (pC) | 0 | 0 | 0.07 | comparator bench |
| VDDA current, VCTL = 0 (uA) | 104.3 | 98.2 | 114.8 | comparator bench, both sides, includes both 10 uA bias inputs |

VCTL maps the charge per pulse from about 1.0 V (no effect below) to 1.8 V. At tt the steps read 117.6 pC at 1.0 V, 97.5 pC at 1.4 V and 73.3 pC at 1.8 V.

The turn-off figures of the first cut (3.4 ns at tt and 1.3 ns at ss_cold) were taken before the test comparators' bias had settled from the uic start. With the ramps started once the bias has settled, the first cut reads 4.3 ns at tt (scratch delay deck of one comparator with its switch and bulk cell, schematic), so the delay has not improved yet.

## Open issues

- Turn-on is still late. The pin is 0.3 V above the rail when the gate reaches 0.9 V at a 2.2 V peak, and 0.7 to 0.9 V at a 5 V peak, against the 0.2 V target. The detector trips about 1.5 ns after the crossing at 0.135 V/ns and 0.9 ns at 0.35 V/ns, and logic and gate add about 1.4 ns. With a fixed delay no static anticipation meets both ends, so the detector's delay must roughly halve before the anticipation is retuned.
- The turn-off delay is 4 to 4.7 ns against 1.5 ns at ss_cold. Most of it is STOP rising through the latch's set threshold while the sensed current falls at about 3 uA/ns, and the regeneration only acts once STOP is near that threshold. The shortest pulse (180 to 190 pC at a 5 V peak) follows from this delay at about 25 mA of tank current.
- The VDDA current is still about 50 uA a side against 25 uA. The pull-up's gate charge has moved to the well, but the well recharge after the falling-edge droop (about 18 uA) and the well tie's gate charge (about 11 uA) remain. A VDDA-side well switch that is on whenever the pin is below the rail, driven from a well-domain level shifter on ENGAGE, would return the junction charge to VDDA on the rising edge instead of losing it.
- The passive start does not reach the 1.45 V it needs. A scratch run of the core alone at tt (ACTIVE low, VDDA on the rail, coil fixture leveled to a 2.6 V peak, 1.8 kohm and 2 nF from rest, schematic) has the rail at 1.33 V after 12 us and still falling, with the switch gate swinging 0.43 V below the rail. Passive mode and SKIP have no project bench yet.
- The drive for a 2.6 V peak at 2 mA is not settled yet. At a 2.0 V drive even VCTL = 1.8 V delivers 73 pC a pulse, about the 74 pC that 2 mA takes.
