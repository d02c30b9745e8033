Bairect start-up bench
.include harness.spice

* CONDITIONS
* A leveled run from the preset rail finds the amplitude for the tank peak at
* the load, then the circuit is reset to all-zero and started at that
* amplitude. The load is a resistor that takes load_current at 1.8 V (1.8 kohm
* by default). With ready_load set, the resistor is left out and a sink of
* ready_load is applied when READY rises, as a tag would apply its load.
.param tank_peak=2.6 load_current=1e-3 ready_load=0
.param cpin=3p ramp=1u rail_start=1.8 freeze=1
.param tank_power={1.8*(max(load_current, ready_load) + 1e-4)/0.72}
.param a_start={tank_peak*(1 + 330*2*tank_power/(tank_peak*tank_peak))/2.32}

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Rload loadsense 0 {ready_load > 0 ? 1e12 : 1.8/load_current}
Bready loadsense 0 I = {ready_load}*0.5*(1 + tanh(20*(V(READY) - 0.9)))

.csparam level_time=12u
.csparam stop_time=24u
.save v(acp) v(acn) v(vout) v(amp) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* leveled run
tran 0.2n $&level_time 0 2n uic
let found = v(amp)[length(v(amp)) - 1]
echo "drive_v = $&found"

* start from rest
alterparam a_start = $&found
alterparam freeze = 0
alterparam rail_start = 0
alterparam ramp = 10n
reset
tran 0.2n $&stop_time 0 2n uic

let acp = v(acp)
let acn = v(acn)
let vout = v(vout)
let amp = v(amp)
let iacp = i(vacp)
let iacn = i(vacn)
let iout = i(vout)
let iload = i(vload)
let ivdda = i(vvdda)
wrdata record.txt acp acn vout iacp iacn iout iload ivdda amp

let window_start = stop_time - 54/13.56e6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&stop_time" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "onset 0" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
