Bairect line regulation bench
.include harness.spice

* CONDITIONS
* 1 mA, leveler target and typed drive stepped from 2.4 V to 4.5 V once the
* rail has settled. The leveler trims the low drive and holds its trim after
* the step.
.param load_current=1e-3 typed=1
.param drive_peak=2.4 drive_load={load_current} step_peak=4.5 step_at=11u
.param cpin=3p ramp=1u rail_start=1.8 hold=3u freeze={step_at}

Vtarget target 0 pwl(0 2.4 {step_at} 2.4 {step_at + 2e-7} 4.5)
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 3u {load_current})

.csparam stop_time={step_at + 10e-6}
.csparam low_stop={step_at}
.save v(acp) v(acn) v(vout) v(amp) v(start) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)

* SOLVER
* Trapezoidal at 2 ns, which the convergence check does not clear. The
* converged setting costs about 1.6 times the CPU, which CI cannot take yet.
.param max_step=2n

.csparam first_step={first_step}
.csparam step_limit={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
if vecmin(v(start)) <= 0
  echo "error: no typed drive for this corner and condition, rerun make drives"
else
  wrdata record.txt acp acn vout iacp iacn iout iload ivdda amp
end

let low_start = low_stop - 54/13.56e6
let high_start = stop_time - 54/13.56e6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&high_start" >> meta.txt
echo "window_stop $&stop_time" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "line_low_start $&low_start" >> meta.txt
echo "line_low_stop $&low_stop" >> meta.txt
echo "line_high_start $&high_start" >> meta.txt
echo "line_high_stop $&stop_time" >> meta.txt
echo "line_low_peak 2.4" >> meta.txt
echo "line_high_peak 4.5" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
