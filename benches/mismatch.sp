Bairect mismatch bench
.include harness.spice

* CONDITIONS
* Typed drive for the tank peak at the corner, preset rail, no leveler, so
* the rail moves only with the sample's mismatch.
.param tank_peak=2.6 load_current=1e-3 typed=1
.param drive_peak={tank_peak} drive_load={load_current}
.param cpin=3p ramp=1u rail_start=1.8 hold=0 freeze=0

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 3u {load_current})

.csparam stop_time=12u
.save v(acp) v(acn) v(vout) v(amp) v(start) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)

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
if vecmin(v(start)) <= 0
  echo "error: no typed drive for this corner and condition, rerun make drives"
else
  wrdata record.txt acp acn vout iacp iacn iout iload ivdda amp
end

let window_start = stop_time - 54/13.56e6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&stop_time" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
