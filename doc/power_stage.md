# Power stage and comparators

The power stage is two PMOS switches from the tank pins to VOUT above a cross-coupled NMOS clamp. Each switch has its own comparator, bulk selector and well tie. The comparator closes its switch as the pin rises through the rail, opens it when the drop across the switch falls below a threshold set by VCTL, and then keeps it open until the next half cycle. All cells are in `cells/`, and `bairect_core` holds only instances.

## Switches

| Cell | Devices | Reason |
|---|---|---|
| `bairect_pswitch` | one pfet_g5v0d10v5, W = 1600 um, nf = 64, L = 0.5 um | 8.5 ohm at 11 mA with the gate at 0 V and the pin near 1.9 V |
| `bairect_nswitch` | two nfet_g5v0d10v5, W = 1000 um, nf = 40, L = 0.5 um | 3.6 ohm with only the conducting pin (about 1.9 V) on its gate |

The switch is wider than the 1.2 mm of the architecture's budget table, because the 5 V PMOS runs at less than 1 V of overdrive (see the note on the switch width). The kit's models bin on the finger width (25 um here), so each wide device is one instance.

## Bulk selector and well ties

`bairect_bulk` holds the cross-coupled selector (10 um each), which holds the well in passive mode, and two switched ties of 300 um each:

| Tie | From | Gate | On while |
|---|---|---|---|
| pin-side | pin | TIE, VDDA logic | the turn-on detector reads the pin above the rail, in active mode |
| rail-side | VOUT | RAILTIE, 0 V to the well | the turn-on detector reads the pin below the rail, in active mode |

RAILTIE is a NAND of BELOW and ACTIVE powered from the well, so it swings to the well and holds the rail-side tie off in passive mode, when ACTIVE is low. Neither tie reads the switch gate, since the gate's pull-up runs from the well that the ties hold.

In the core the selector's rail device, the rail-side tie and the passive-mode gate tie are connected to VOUT. Each well follows its pin up to the tank peak on every cycle, and its charge is returned to the rail as switching loss. On VDDA that charge flowed out of the IP at a 4.5 V peak (mean VDDA current of -0.1 to -1 mA), which hid the quiescent current. The comparator's reference device stays on VDDA, so its bias counts as quiescent current. VDDA and VOUT are one node above the IP.

## Comparator

### Front end

A 5 V PMOS reference diode (1 um) on VDDA carries 2.5 uA mirrored from IB. Two 5 V PMOS sense devices have their sources on the pin and share its gate bias:

- The turn-on device (4 um) is biased from a tap 115 mV below the reference gate through a 51 kohm res_high_po_0p35 (a 128 mV tap at tt). This sets the turn-on anticipation. The resistor was a res_xhigh_po_0p35 of the same value, whose model fell into a false state near 100 V in one time step and caused the latched collapse (see the note on the well collapse). Its sink is 10 uA, drawn from the pin only while the device conducts. Its drain (SENSEON) is read by a 5 V inverter (BELOW), and ABOVE is its 1.8 V complement.
- The turn-off device (8 um) sinks 17.5 uA plus a VCTL-controlled current (16 um), both enabled with the turn-on command (ON1), so that SENSEOFF has come down from the pin by the time the switch has closed. The excess of the sense current over the sinks runs into a diode and is mirrored 4:1 against a 20 uA load, so STOP rises when the excess falls below about 5 uA. The node stays near one threshold above ground, which shortens the delay against a plain inverter on the sense node. The minimum threshold is about 50 to 60 mV (VCTL = 0). Below about 0.8 V VCTL has little effect, and the charge per pulse falls steeply from there to 1.4 V.
- GATEBIAS carries 1 pF to ground. Without it the turn-off device's gate capacitance coupled the pin's slope into GATEBIAS, and the turn-off detector lagged the drop by about 2 ns.

### Latch, SKIP and ACTIVE

ENGAGE is the turn-on detector or the switch already on (gate below about 0.9 V). The switch is commanded on while ENGAGE, ACTIVE and the half-cycle latch allow it. The latch (DONE) is set by STOP while the gate is low, or by SKIP while the switch is not commanded on, and is cleared while the opposite pin AX is above one NMOS threshold. A pulse therefore ends only through the turn-off path, and a skipped half cycle is decided before its turn-on.

Both set devices on STOP are low-threshold NMOS, so STOP needs only about half its swing. A second set input (STOPFAST) is a 5 V inverter on SENSEOFF. When the threshold is above the drop at the close, the sinks pull SENSEOFF down within a few hundred picoseconds, while STOP would still take its 20 uA slope, so STOPFAST sets the latch first.

### Gate driver and well tie drive

The driver is an inverter from the well to ground: 100 um of 5 V NMOS and 300 um of 5 V PMOS. The pull-down is driven from the VDDA predriver (DRIVE). The pull-up's gate (LIFT) swings from 0 V to the well, so the pull-up can be turned off whatever the pin voltage:

- LIFT is pulled down by 30 um of 5 V NMOS on ON2 in series with 30 um on DRIVEB and 30 um on ACTIVE, so it falls only once DRIVE is low, and never in passive mode. Twice these widths saved about 2 pC on the shortest pulse but added about 5 uA of VDDA current.
- In passive mode a 2 um PMOS on PASSIVEB holds LIFT at the well, which needs no VDDA. The first cut held the pull-up off with a 300 um PMOS in series, which halved its drive at every turn-off.
- LIFT is pulled up to the well by 60 um of 5 V PMOS (gate LIFTB) in series with 60 um on ON2, so it rises as soon as ON2 falls, one stage before DRIVE rises.
- LIFTB is a small cross-coupled half (8 um NMOS from ON1, 2 um PMOS from the well), which holds the pull-up path open while the switch is off with the pin far above the rail.

The pull-up and the pull-down therefore never conduct together. In the first cut LIFT fell one stage ahead of DRIVE, and the fight drew tens of mA from the well within the edge (see the note on the well collapse). The charge for LIFT comes from the well, not from VDDA.

TIE is low while the detector reads the pin above the rail (ABOVE) and ACTIVE is high, whatever the latch holds, so the pin-side tie stays on after an early turn-off and through a skipped half cycle. RAILTIE is the well-domain NAND of RAILON (a 6/3 um buffer of BELOW, since BELOW cannot drive 40 um of 5 V gate quickly) and ACTIVE. The predriver is a taper of 4/2, 16/8 and 24/12 um.

### Strobe

STROBE is the skip latch's strobe. A 5 V inverter on the pin (2 um NMOS against a 0.42 um PMOS) trips as the pin rises through about 0.8 V and is buffered to VDDA logic. It falls again as the pin falls back through the same level, before the opposite pin rises, and draws current only while the pin passes its trip point.

### Turn-off regeneration

Once STOP starts to rise, a low-threshold NMOS on STOP steals up to 5 uA from the clamp diode, so the decision completes without waiting for the sensed current to fall further. A 5 V cascode with its gate on VDDA keeps the pin's swing on SENSEOFF away from the 1.8 V device.

The clamp diode's enable switch sits under a 5 V cascode with its gate on VDDA in the same way. While the detector is disabled the diode's source follows SENSEOFF up to a threshold below the pin, which put 3.7 V across the former 1.8 V switch at a 4.5 V peak. The cascode is 20 um and the switch 4 um, since the 4:1 mirror's source is at ground and a few mV at the diode's source would move its ratio (see the note on device stress).

## Results

Comparator and ron bench figures are from the schematic. The comparator bench runs the core on the coil fixture at a 2.0 V drive with the rail held at 1.8 V and VCTL stepping from 0 to 1.8 V, then with VCTL at 1.45 V at a drive scaled so that the tank peaks at 4.5 V, for the shortest pulse. The figures below are from `signoff sim signoff/bairect.toml comparator ron --corner CORNER` on the cells of commit 31a62ba.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| path on-resistance (ohm) | 12.08 | 11.21 | 12.56 |
| charge per pulse, VCTL = 0 / 1.0 / 1.4 / 1.8 V (pC) | 117.7 / 78.5 / 35.4 / 31.6 | 116.2 / 101.2 / 51.7 / 35.9 | 116.3 / 63.7 / 24.5 / 27.8 |
| minimum turn-off threshold (mV) | 52 | 60 | 47 |
| turn-off delay at 6 mV/ns (ns) | 3.39 | 3.06 | 3.01 |
| pin above rail when the gate reaches 0.9 V, peak 2.2 V (V) | 0.228 | 0.173 | 0.119 |
| turn-on overshoot, VCTL = 1.45 V (V) | 0.416 | 0.535 | 0.282 |
| shortest pulse, VCTL = 1.45 V (pC) | 42.7 | 63.4 | 30.6 |
| well margin (mV) | -653 | -657 | -654 |
| VDDA current, VCTL = 0, per side (uA) | 40.5 | 37.7 | 46.5 |
| strobe lead before the gate closes, peak 2.2 V / 4.5 V (ns) | 4.97 / 3.71 | 4.56 / 3.20 | 4.84 / 3.56 |
| highest voltage across a 1.8 V device (V) | 2.21 | 2.19 | 2.19 |
| highest voltage across a 5 V device (V) | 5.05 | 5.32 | 5.00 |

Against the cells before the passive-hold change (commit 58a286b) the shortest pulse moved from 40.7, 62.3 and 29.9 pC to 42.7, 63.4 and 30.6 pC, and the turn-off delay from 3.44, 2.82 and 2.88 ns to 3.39, 3.06 and 3.01 ns. The wider PMOS gate tie adds its drain to the switch gate, and the STOPFAST inverter now trips lower (see the note on the fast stop's trip point).

The VDDA current per side is half of the bench's VDDA current, which includes the 10 uA bias input of each side.

The whole-circuit figures (rectifier testbench) are in the README's results, from its clean-clone CI run.

## Device stress

Two measurements cover every device against its rating, 1.95 V across any two terminals of a 1.8 V device and 5.5 V for a 5 V device. `bairect.stress` flattens the run's netlist, finds each kit device's class from its model name, and takes the largest difference between any two of its terminals over a waveform file of every node that the deck writes (`stress.raw`).

| Bench | Run | Devices |
|---|---|---|
| comparator | the 4.5 V case again at a 0.1 ns step, from 0.25 us | the core (`--under xcore`), without the bench's two test comparators |
| startup | the whole start from rest at 4.5 V and 0.1 mA, at the bench's own step | the whole IP |

The comparator bench's rerun costs about 30 CPU-seconds a corner (77 against 44 s for the whole bench at tt). The start-up bench writes every node only at a 4.5 V peak, and its file holds about 0.5 GB (ss_cold, 41,700 points).

The 5 V devices stay below 5.5 V on the comparator bench (5.03 to 5.25 V, across the tank pins or from the switch gate to the driver, near 315 ns while the tank rings up past its 4.5 V peak). The 1.8 V logic does not stay below 1.95 V, because stack and latch nodes are kicked a few hundred mV outside the rails on fast edges (see the note on device stress).

The start at the 4.5 V, 0.1 mA drive (`signoff sim signoff/bairect.toml startup --at tank_peak=4.5 --at load_current=1e-4 --at ready_load=0 --samples 0`, schematic, cells of commit 12f7ecb) takes the 5 V devices to 5.31, 5.24 and 4.97 V at ss_cold, tt and ff_hot. The figure is set by the tank's overshoot at onset (`startup_onset_peak`, 5.31, 5.23 and 4.97 V), which leaves 0.19 V to the rating at ss_cold. At the 4.5 V, 2 mA drive with the load off until READY, the tank rings past 5.5 V across the pins at onset, which fails the 5 V rating. The 1.8 V figure reads 2.32, 3.62 and 3.68 V, in the comparators' 1.8 V logic (`xsetstop` at ss_cold, `xonbn2` at tt and ff_hot), and was not traced on these cells. The rail itself reaches 1.93 V at ss_cold and 1.83 V at tt. These runs took 470, 358 and 399 CPU-seconds with the post.

## Planted faults

| Patch | Row | Effect |
|---|---|---|
| `pintie_phase` | `comparator_well_margin` | the pin-side tie follows BELOW instead of ABOVE, so it ties the well to a pin below the rail. Not judged while the row fails on the clean design |
| `anticipation_tap` | `turnon_early` | the turn-on detector's tap resistor is ten times its length, so the switch closes before the crossing. With it the comparator bench reads -0.186 V at ff_hot, against 0.119 V without, so the catch rests on ff_hot alone. At tt and ss_cold it reads +0.020 and +0.100 V (0.228 and 0.173 V without), cells of commit 31a62ba |

## Open issues

- The pin-side tie is released with the pin about 0.6 V below the rail at the fastest falling edge, and on the rising edge the well sags about 0.2 V below the rail while the pin is 0.4 V above it (see the note on the tie release).
- The 1.8 V logic sees 2.17 to 2.20 V between its nodes on fast edges, and the start at the 4.5 V, 0.1 mA drive reads more at its 2 ns step (see the note on device stress).
- Turn-on is late (0.34 to 0.51 V of overshoot), and the turn-off delay is 2.8 to 3.4 ns against 1.5 ns. About 2 ns of it is the turn-off detector itself (see the note on the turn-off delay).
- The shortest pulse is 62 pC at ss_cold against 50 (see the note on the shortest pulse).
- The detectors are still biased through the whole cycle, at 38 to 47 uA a side from VDDA.
- The passive start does not reach the 1.45 V it needs (scratch run of the first circuit's core at tt).
