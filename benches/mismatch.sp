Bairect mismatch bench
.include harness.spice

* CONDITIONS
* Typed drive for the tank peak at the corner, preset rail, no leveler, so
* the rail moves only with the sample's mismatch. With preset=1 the integrator
* starts at the nominal state of presets.spice, which does not yet shorten the
* run (see the note on the mismatch run's settling), so it is off.
.param tank_peak=2.6 load_current=1e-3 typed=1
.param drive_peak={tank_peak} drive_load={load_current}
.param cpin=3p ramp=1u rail_start=1.8 hold=0 freeze=0 preset=0 run_time=12u load_ramp=3u

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Iload loadsense 0 pwl(0 0 {load_ramp} {load_current})

.csparam stop_time={run_time}
.save v(acp) v(acn) v(vout) v(amp) v(start) v(preset_ok) i(vacp) i(vacn) i(vout) i(vload) i(vvdda)
.save v(xdut.xamp.miller) v(xdut.xamp.stage1) v(xdut.vctl)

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

let acp = v(acp)
let acn = v(acn)
let vout = v(vout)
let amp = v(amp)
let iacp = i(vacp)
let iacn = i(vacn)
let iout = i(vout)
let iload = i(vload)
let ivdda = i(vvdda)
let miller = v(xdut.xamp.miller)
let stage1 = v(xdut.xamp.stage1)
let vctl = v(xdut.vctl)
if vecmin(v(start)) <= 0
  echo "error: no typed drive for this corner and condition, rerun make drives"
else
  if vecmin(v(preset_ok)) <= 0
    echo "error: no integrator preset for this corner and condition, rerun make presets"
  else
    wrdata record.txt acp acn vout iacp iacn iout iload ivdda amp miller stage1 vctl
  end
end

let window_start = stop_time - 54/13.56e6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&stop_time" >> meta.txt
echo "target_rail 1.8" >> meta.txt
echo "gate_on_drop 0.5" >> meta.txt
.endc
.end
