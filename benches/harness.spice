* WHOLE-CIRCUIT HARNESS
* Coil fixture and leveler, pin current sense, the IP, the rail capacitor, the
* reference and the bias current. Decks set cpin, ramp, a_start, freeze and
* rail_start, drive node target and hang their load on node rail.
.include coil.spice
.include ../cells/bairect.spice

Xcoil tankp tankn amp bairect_coil cpin={cpin} ramp={ramp}
Xleveler tankp tankn amp target bairect_leveler start={a_start} freeze={freeze}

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

* The divider's speed-up capacitors would take about 1 us to bring FB up.
.ic v(xdut.fb)={rail_start/2}

* reference and bias with their source impedances
Vrefsource refsource 0 0.9
Rref refsource VREF 10k
Ibias 0 IBIAS 1u
Rbias IBIAS 0 100meg
