Bairect passive rail bench
.include harness.spice

* CONDITIONS
* The circuit starts from all-zero at the start-up drive, leveler off, with a
* resistor that takes load_current at 1.8 V and ACTIVE held low, so that both
* switches stay diode-connected and the rail settles at its passive level.
.param tank_peak=2.6 load_current=1e-3 typed=1
.param drive_peak={tank_peak} drive_load={load_current}
.param cpin=3p ramp=10n rail_start=0 hold=0 freeze=0

Vtarget target 0 {tank_peak}
Vload rail loadsense 0
Rload loadsense 0 {1.8/load_current}

* The hold source is placed on the top cell's ACTIVE net. Its current shows
* how hard the detector pulls against it once the rail passes the handover
* level, which also loads the rail.
Vhold xdut.active 0 0

.csparam stop_time=24u
.save v(acp) v(acn) v(vout) v(start) i(vacp) i(vacn) i(vout) i(vload) i(vvdda) i(vhold)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n $&stop_time 0 2n uic

let acp = v(acp)
let acn = v(acn)
let vout = v(vout)
let ihold = i(vhold)
if vecmin(v(start)) <= 0
  echo "error: no typed drive for this corner and condition, rerun make drives"
else
  wrdata record.txt acp acn vout ihold
end

echo "frequency 13.56e6" > meta.txt
.endc
.end
