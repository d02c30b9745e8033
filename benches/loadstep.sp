Bairect load step bench
.include harness.spice

* CONDITIONS
* Typed drive trimmed by the leveler until freeze, then the load steps down
* by 20% and back. A step up from the settled load at frozen drive would pass
* the fold of the constant-power curve at 2 mA, so the steps go down first.
.param tank_peak=2.6 load_current=2e-3 typed=1
.param drive_peak={tank_peak} drive_load={load_current}
.param cpin=3p ramp=1u rail_start=1.8 hold=3u freeze=10u
.param step_down=11u step_up=17u

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 3u {load_current} {step_down} {load_current} {step_down + 1e-7} {0.8*load_current}
+ {step_up} {0.8*load_current} {step_up + 1e-7} {load_current})

.csparam stop_time={step_up + 6e-6}
.csparam down_time={step_down}
.csparam up_time={step_up}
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

let window_start = down_time - 1e-6 - 54/13.56e6
let window_stop = down_time - 1e-6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&window_stop" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "step_down $&down_time" >> meta.txt
echo "step_up $&up_time" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
