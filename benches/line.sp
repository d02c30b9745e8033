Bairect line regulation bench
.include harness.spice

* CONDITIONS
* 1 mA, leveler target stepped from 2.4 V to 4.5 V once the rail has settled.
.param load_current=1e-3
.param cpin=3p ramp=1u rail_start=1.8 freeze=1
.param tank_power={1.8*(load_current + 1e-4)/0.72}
.param a_start={2.4*(1 + 330*2*tank_power/(2.4*2.4))/2.32}

Vtarget target 0 pwl(0 2.4 14u 2.4 14.2u 4.5)
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 3u {load_current})

.csparam stop_time=30u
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
echo "window_start 26.0176e-6" >> meta.txt
echo "window_stop 30e-6" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "line_low_start 10.0176e-6" >> meta.txt
echo "line_low_stop 14e-6" >> meta.txt
echo "line_high_start 26.0176e-6" >> meta.txt
echo "line_high_stop 30e-6" >> meta.txt
echo "line_low_peak 2.4" >> meta.txt
echo "line_high_peak 4.5" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
