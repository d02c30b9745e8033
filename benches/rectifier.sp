Bairect rectifier bench
.include harness.spice

* CONDITIONS
* The drive starts at its typed value and the leveler trims it once the load
* has ramped on and the rail has recovered. The run stops 7 us after the rail
* first reached 1.79 V (1.5 us before the trim starts, 1.5 us of trim and the
* 4 us window), or at 20 us. With typed=0 (the drive generator) the leveler
* runs from the estimate at time zero for 20 us.
.param tank_peak=2.6 load_current=2e-3 typed=1
.param drive_peak={tank_peak} drive_load={load_current}
.param cpin=3p ramp=1u rail_start=1.8 hold=3u freeze=1 settle_us={typed > 0 ? 7 : 100}

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 3u {load_current})

.csparam stop_time=20u
.csparam stop_count={settle_us}
.csparam judge_start={hold}
.save v(acp) v(acn) v(vout) v(amp) v(start) v(settled) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)
.save v(xdut.xcore.gatep) v(xdut.xcore.gaten) v(xdut.xcore.wellp) v(xdut.xcore.welln)

* SOLVER
* Gear at 0.5 ns, the converged setting. The trapezoidal rule rings on the
* switch currents and read efficiency 1.3 to 2 points low at 0.5 to 2 ns.
.param max_step=0.5n
.options method=gear

.csparam first_step={first_step}
.csparam step_limit={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(settled) > $&stop_count
tran $&first_step $&stop_time 0 $&step_limit uic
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
if vecmin(v(start)) <= 0
  echo "error: no typed drive for this corner and condition, rerun make drives"
else
  wrdata record.txt acp acn vout iacp iacn iout iload ivdda gatep gaten wellp welln amp
end

let window_stop = time[length(time) - 1]
let window_start = window_stop - 54/13.56e6
let end_us = 1e6*window_stop
echo "run_us = $&end_us"
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&window_stop" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
echo "judge_start $&judge_start" >> meta.txt
.endc
.end
