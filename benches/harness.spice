* WHOLE-CIRCUIT HARNESS
* Coil fixture and leveler, pin current sense, the IP, the rail capacitor, the
* reference and the bias current. Decks set cpin, ramp, hold, freeze,
* rail_start, typed, drive_peak and drive_load, drive node target and hang
* their load on node rail. A deck that steps the tank peak sets step_peak and
* step_at as well.
.include coil.spice
.include drives.spice
.include presets.spice
.include ../cells/bairect.spice

* SOLVER
* Each deck sets its step limit (max_step), and the rectifier deck its
* integration method, from the convergence check in the simulation-time note.
.param first_step=0.2n

* DRIVE
* The starting amplitude is typed in drives.spice for each corner and for the
* condition (drive_peak, drive_load), and the corner is told by its
* temperature, the one corner setting a deck can read. Where the table has no
* drive (a leveled run that did not regulate), and with typed=0 for the drive
* generator's own leveled runs, the start is estimated from a 330 ohm Norton
* source and an open-circuit gain of 2.32, with the tank loaded by the rail
* power at 72% efficiency. The start-up and mismatch decks have no leveler to
* trim an estimate, so their conditions must be in the table.
.param step_peak={drive_peak} step_at=1
.param drive_power={1.8*(drive_load + 1e-4)/0.72}
.param drive_estimate={drive_peak*(1 + 330*2*drive_power/(drive_peak*drive_peak))/2.32}
.param step_estimate={step_peak*(1 + 330*2*drive_power/(step_peak*step_peak))/2.32}
.param table_cold={drive_ss_cold(drive_peak, drive_load)}
.param table_typical={drive_tt(drive_peak, drive_load)}
.param table_hot={drive_ff_hot(drive_peak, drive_load)}
.param table_step_cold={drive_ss_cold(step_peak, drive_load)}
.param table_step_typical={drive_tt(step_peak, drive_load)}
.param table_step_hot={drive_ff_hot(step_peak, drive_load)}
.param drive_cold={table_cold > 0 ? table_cold : drive_estimate}
.param drive_typical={table_typical > 0 ? table_typical : drive_estimate}
.param drive_hot={table_hot > 0 ? table_hot : drive_estimate}
.param step_cold={table_step_cold > 0 ? table_step_cold : step_estimate}
.param step_typical={table_step_typical > 0 ? table_step_typical : step_estimate}
.param step_hot={table_step_hot > 0 ? table_step_hot : step_estimate}
Bstart start 0 V = {typed} == 0 ? {drive_estimate} :
+ time < {step_at} ? (temper < -10 ? {drive_cold} : (temper > 50 ? {drive_hot} : {drive_typical})) :
+ (temper < -10 ? {step_cold} : (temper > 50 ? {step_hot} : {step_typical}))

* SETTLING
* Node settled counts microseconds (1 V/us) from the first time after hold
* that the rail reaches arm_level, and keeps counting. The leveler trims a
* typed drive only from trim_delay later until freeze. The tank peak stays
* far below its target while the preset rail recovers from the drive ramp, so
* the trim waits until its 1 us average has forgotten that, or it winds up by
* several percent. Decks stop a run at a count that covers the window.
.param arm_level=1.79 trim_delay=1.5
Bsettled 0 settled I = V(settled) > 1e-3 || (time > {hold} && V(rail) > {arm_level}) ? 1e-6 : 0
Csettled settled 0 1p ic=0
Rsettled settled 0 1t
Benable enable 0 V = time < {freeze} && ({typed} == 0 || V(settled) > {trim_delay}) ? 1 : 0

* INTEGRATOR PRESET
* With preset=1 the amplifier's Miller node, stage1 and VCTL start at the
* state typed in presets.spice for the corner and condition, which
* benches/presets.py takes from a long nominal run. Each node is pulled to its
* value through 0.1 S until preset_release and then let go, because .ic is
* read before the corner can be told from the temperature. A condition
* missing from the table makes preset_ok zero, and the deck refuses to run.
.param preset=0 preset_release=20n
.param miller_cold={presets_ss_cold(drive_peak, drive_load, 1)} miller_typical={presets_tt(drive_peak, drive_load, 1)}
+ miller_hot={presets_ff_hot(drive_peak, drive_load, 1)}
.param stage1_cold={presets_ss_cold(drive_peak, drive_load, 2)} stage1_typical={presets_tt(drive_peak, drive_load, 2)}
+ stage1_hot={presets_ff_hot(drive_peak, drive_load, 2)}
.param vctl_cold={presets_ss_cold(drive_peak, drive_load, 3)} vctl_typical={presets_tt(drive_peak, drive_load, 3)}
+ vctl_hot={presets_ff_hot(drive_peak, drive_load, 3)}
Bpresetmiller 0 xdut.xamp.miller I = {preset} > 0 && time < {preset_release} ?
+ 0.1*((temper < -10 ? {miller_cold} : (temper > 50 ? {miller_hot} : {miller_typical})) - V(xdut.xamp.miller)) : 0
Bpresetstage1 0 xdut.xamp.stage1 I = {preset} > 0 && time < {preset_release} ?
+ 0.1*((temper < -10 ? {stage1_cold} : (temper > 50 ? {stage1_hot} : {stage1_typical})) - V(xdut.xamp.stage1)) : 0
Bpresetvctl 0 xdut.vctl I = {preset} > 0 && time < {preset_release} ?
+ 0.1*((temper < -10 ? {vctl_cold} : (temper > 50 ? {vctl_hot} : {vctl_typical})) - V(xdut.vctl)) : 0
Bpresetok preset_ok 0 V = {preset} == 0 ? 1 :
+ (temper < -10 ? {miller_cold} : (temper > 50 ? {miller_hot} : {miller_typical})) > 0 ? 1 : 0

Xcoil tankp tankn amp bairect_coil cpin={cpin} ramp={ramp}
Xleveler tankp tankn amp target start enable bairect_leveler

* pin current sense
Vacp tankp ACP 0
Vacn tankn ACN 0

Xdut ACP ACN VOUT VDDA 0 VREF IBIAS READY bairect

* rail, VDDA tied to it
Vout VOUT rail 0
Vvdda rail VDDA 0
Crail rail 0 2n ic={rail_start}

* With uic every other node starts at 0 V, which would leave both switch gates
* low and dump the preset rail into the idle tank. The gates and wells start at
* the rail, so the switches start off.
.ic v(xdut.xcore.gatep)={rail_start} v(xdut.xcore.gaten)={rail_start}
.ic v(xdut.xcore.wellp)={rail_start} v(xdut.xcore.welln)={rail_start}

* The rail node carries its preset through Crail, but VDDA and VOUT would
* start at 0 V in every capacitor's initial charge, and the divider's
* speed-up capacitors then put FB at 1.8 V for over a microsecond.
.ic v(xdut.fb)={rail_start/2} v(VDDA)={rail_start} v(VOUT)={rail_start} v(rail)={rail_start}

* The skip latch's reference sits behind 100 kohm and 4 pF. From 0 V it would
* take about 1 us to reach VREF, and the latch would skip every half cycle
* meanwhile. VREF is present from the start in every deck.
.ic v(xdut.xskip.vreflocal)=0.9

* The bias line takes about 0.6 us to charge from 0 V, and meanwhile the
* handover detector's output sink wins over its starved tail and drops ACTIVE
* for about 0.15 us. A preset run starts it near its level instead.
.param nb_start={rail_start > 0 ? 0.65 : 0}
.ic v(xdut.nb)={nb_start}

* reference and bias with their source impedances
Vrefsource refsource 0 0.9
Rref refsource VREF 10k
Ibias 0 IBIAS 1u
Rbias IBIAS 0 100meg
