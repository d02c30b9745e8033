Bairect rectifier bench
.include harness.spice

* CONDITIONS
.param tank_peak=2.6 load_current=2e-3
.param cpin=3p ramp=1u rail_start=1.8 freeze=1

* Starting amplitude from a 330 ohm Norton source and an open-circuit gain of
* 2.32, with the tank loaded by the rail power at 72% efficiency.
.param tank_power={1.8*(load_current + 1e-4)/0.72}
.param a_start={tank_peak*(1 + 330*2*tank_power/(tank_peak*tank_peak))/2.32}

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 3u {load_current})

.csparam stop_time=20u
.save v(acp) v(acn) v(vout) v(amp) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)
.save v(xdut.xcore.gatep) v(xdut.xcore.gaten) v(xdut.xcore.wellp) v(xdut.xcore.welln)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n $&stop_time 0 2n uic
rusage totaltime

let acp = v(acp)
let acn = v(acn)
let vout = v(vout)
let amp = v(amp)
let iacp = i(vacp)
let iacn = i(vacn)
let iout = i(vout)
let iload = i(vload)
let ivdda = i(vvdda)
let gatep = v(xdut.xcore.gatep)
let gaten = v(xdut.xcore.gaten)
let wellp = v(xdut.xcore.wellp)
let welln = v(xdut.xcore.welln)
wrdata record.txt acp acn vout iacp iacn iout iload ivdda gatep gaten wellp welln amp

let window_start = stop_time - 54/13.56e6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&stop_time" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
