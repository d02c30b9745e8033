Bairect load step bench
.include harness.spice

* CONDITIONS
* Leveled to 2.6 V, drive frozen, then the load steps down by 20% and back.
* A step up from the settled load at frozen drive would pass the fold of the
* constant-power curve at 2 mA, so the steps go down first.
.param tank_peak=2.6 load_current=2e-3
.param cpin=3p ramp=1u rail_start=1.8 freeze=14u
.param tank_power={1.8*(load_current + 1e-4)/0.72}
.param a_start={tank_peak*(1 + 330*2*tank_power/(tank_peak*tank_peak))/2.32}

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 3u {load_current} 15u {load_current} 15.1u {0.8*load_current} 21u {0.8*load_current} 21.1u {load_current})

.csparam stop_time=27u
.save v(acp) v(acn) v(vout) v(amp) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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

echo "frequency 13.56e6" > meta.txt
echo "window_start 10.0176e-6" >> meta.txt
echo "window_stop 14e-6" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "step_down 15e-6" >> meta.txt
echo "step_up 21e-6" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
