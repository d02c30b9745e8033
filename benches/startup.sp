Bairect start-up bench
.include harness.spice

* CONDITIONS
* The circuit starts from all-zero at the typed drive for the tank peak at the
* load, with the leveler off. The load is a resistor that takes load_current
* at 1.8 V (1.8 kohm by default). With ready_load set, the resistor is left
* out, a sink of ready_load is applied when READY rises, as a tag would apply
* its load, and the drive is the one found with that load on.
.param tank_peak=2.6 load_current=1e-3 ready_load=0 typed=1
.param drive_peak={tank_peak} drive_load={ready_load > 0 ? ready_load : load_current}
.param cpin=3p ramp=10n rail_start=0 hold=0 freeze=0

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Rload loadsense 0 {ready_load > 0 ? 1e12 : 1.8/load_current}
Bready loadsense 0 I = {ready_load}*0.5*(1 + tanh(20*(V(READY) - 0.9)))

* END OF RUN
* A timer runs at 1 V/us while READY is high and soft start is over, and the
* run stops when it reaches 10 V. A start that never gets there runs to
* stop_time and fails on its figures.
Bafter 0 after I = V(READY) > 0.5*V(VDDA) && V(xdut.soft) < 0.5*V(VDDA) ? 1e-6 : 0
Cafter after 0 1p ic=0
Rafter after 0 1t

.csparam stop_time=40u
.csparam stress_peak={tank_peak}
.save v(acp) v(acn) v(vout) v(amp) v(start) v(after) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)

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
stop when v(after) > 10

* At the strongest field every node is written out for bairect.stress.
if stress_peak > 4.49
  save all
end
tran $&first_step $&stop_time 0 $&step_limit uic
if stress_peak > 4.49
  write stress.raw
end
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

let end_us = 1e6*time[length(time) - 1]
let ready_after_us = v(after)[length(time) - 1]
echo "run_us = $&end_us"
echo "after_ready_us = $&ready_after_us"
let window_stop = time[length(time) - 1]
let window_start = window_stop - 54/13.56e6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&window_stop" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "onset 0" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
if stress_peak > 4.49
  echo "stress 1" >> meta.txt
end
.endc
.end
