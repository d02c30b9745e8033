Bairect power stage and comparators on the coil fixture
.include coil.spice

.param drive=2.0 peak_drive=3.6 settle=0.45u step=0.2u

* TANK
xcoil COILP COILN AMP bairect_coil cpin=3p ramp=0.2u
Vamp AMP 0 {drive}
Vpinp COILP ACP 0
Vpinn COILN ACN 0

* CORE
xcore ACP ACN VOUT VDDA 0 VCTL SKIP ACTIVE ICP ICN FB VREF PD1 PD2 PTAIL STROBEP STROBEN bairect_core

* RAIL
* A 10 ohm bench hold stands in for the regulation loop, so that every VCTL
* setting is read at the same rail.
Vrail VOUT RAIL 0
Crail RAIL 0 2n ic={vdd}
Iload RAIL 0 2m
Bhold RAIL 0 I = (V(RAIL) - vdd)/10
Vdda RAIL VDDA 0

* CONTROLS
* VCTL holds 0 while the tank rings up, then climbs a step every {step}.
Ibiasp VDDA ICP 10u
Ibiasn VDDA ICN 10u
Vctl vctl_source 0 PWL(0 0 {settle} 0 {settle+1n} 1.0 {settle+step} 1.0 {settle+step+1n} 1.4
+ {settle+2*step} 1.4 {settle+2*step+1n} 1.8)
Rctl vctl_source VCTL 10k
Vskip skip_source 0 0
Rskip skip_source SKIP 10k
Vactive active_source 0 {vdd}
Ractive active_source ACTIVE 10k

* AMPLIFIER PAIR LOAD
Vpair pair_supply 0 {vdd}
Rpd1 pair_supply PD1 100k
Rpd2 pair_supply PD2 100k
Rtail PTAIL 0 100k
Vfb fb_source 0 0.9
Rfb fb_source FB 10k
Vref vref_source 0 0.9
Rref vref_source VREF 10k

* TURN-OFF DELAY TEST
* The ramps start 330 ns into the run, once the bias of the test comparators
* has settled from the uic start, which takes longest at ss_cold.
* Two comparators with their own switch see the drop fall through the minimum
* turn-off threshold, one at 6 mV/ns and one at 1 mV/ns. The slow one gives
* the threshold (within about 2 mV), the fast one the delay.
Vtestrail TESTRAIL 0 {vdd}
* The second rearm clears any latch state left by the uic start.
Vtestax testax_source 0 PWL(0 3 20n 3 21n 0 300n 0 301n 3 320n 3 321n 0)
Rtestax testax_source TESTAX 1k
Itestbias TESTRAIL TESTIB 10u
Vtestfast testfast_source 0 PWL(0 1.0 330n 1.0 340n {vdd+0.3} 360n {vdd+0.3} {360n+0.4/6e6} {vdd-0.1})
Rtestfast testfast_source FASTAC 1
xfastcomparator FASTAC TESTAX TESTRAIL TESTRAIL 0 FASTGATE FASTWELL FASTTIE FASTRAILTIE 0 0 TESTRAIL TESTIB FASTSTROBE bairect_comparator
xfastswitch FASTAC TESTRAIL FASTGATE FASTWELL bairect_pswitch
xfastbulk FASTAC TESTRAIL FASTWELL FASTTIE FASTRAILTIE bairect_bulk
Itestbias2 TESTRAIL TESTIB2 10u
Vtestslow testslow_source 0 PWL(0 1.0 330n 1.0 340n {vdd+0.3} 360n {vdd+0.3} 370n {vdd+0.15} {370n+0.25/1e6} {vdd-0.1})
Rtestslow testslow_source SLOWAC 1
xslowcomparator SLOWAC TESTAX TESTRAIL TESTRAIL 0 SLOWGATE SLOWWELL SLOWTIE SLOWRAILTIE 0 0 TESTRAIL TESTIB2 SLOWSTROBE bairect_comparator
xslowswitch SLOWAC TESTRAIL SLOWGATE SLOWWELL bairect_pswitch
xslowbulk SLOWAC TESTRAIL SLOWWELL SLOWTIE SLOWRAILTIE bairect_bulk

.control
set num_threads=1
save i(Vrail) i(Vdda) v(STROBEP) v(xcore.WELLP) v(xcore.WELLN) v(ACP) v(ACN) v(VOUT) v(xcore.GATEP) v(xcore.GATEN) v(VCTL) v(FASTAC) v(FASTGATE) v(SLOWAC) v(SLOWGATE) v(TESTRAIL)
let period = 73.746n
let settle_time = 0.45u
let step_time = 0.2u
let peak_drive_value = 3.6

* CONDUCTION-TIME MAP
tran 0.2n 1.05u 0 1n uic
let drop = v(ACP) - v(VOUT)

* Reverse charge flows out of the rail while both pins are below it and a
* gate is still low (below 1 V).
let lowp = (v(VOUT) - v(ACP) + abs(v(VOUT) - v(ACP))) / (2 * abs(v(VOUT) - v(ACP)) + 1e-9)
let lown = (v(VOUT) - v(ACN) + abs(v(VOUT) - v(ACN))) / (2 * abs(v(VOUT) - v(ACN)) + 1e-9)
let onp = (1 - v(xcore.GATEP) + abs(1 - v(xcore.GATEP))) / (2 * abs(1 - v(xcore.GATEP)) + 1e-9)
let onn = (1 - v(xcore.GATEN) + abs(1 - v(xcore.GATEN))) / (2 * abs(1 - v(xcore.GATEN)) + 1e-9)
let reverse = (i(Vrail) - abs(i(Vrail))) / 2 * lowp * lown * (onp + onn - onp * onn)
let index = 0
while index < 4
  let tend = settle_time + index * step_time
  let tbegin = tend - 2 * period
  meas tran q_$&index integ i(Vrail) from=$&tbegin to=$&tend
  meas tran r_$&index integ reverse from=$&tbegin to=$&tend
  meas tran pk_$&index max v(ACP) from=$&tbegin to=$&tend
  meas tran vc_$&index avg v(VCTL) from=$&tbegin to=$&tend
  meas tran idd_$&index avg i(Vdda) from=$&tbegin to=$&tend
  meas tran close_$&index when v(xcore.GATEP)=0.9 fall=1 from=$&tbegin to=$&tend
  meas tran cd_$&index find drop at=close_$&index
  let charge = q_$&index / 4 * 1e12
  let reverse_charge = -r_$&index / 4 * 1e12
  let quiescent = idd_$&index * 1e6
  let control = vc_$&index
  let tankpeak = pk_$&index
  let closedrop = cd_$&index
  echo "vctl_$&index = $&control"
  echo "charge_pc_$&index = $&charge"
  echo "reverse_pc_$&index = $&reverse_charge"
  echo "close_drop_v_$&index = $&closedrop"
  echo "tank_peak_v_$&index = $&tankpeak"
  echo "quiescent_ua_$&index = $&quiescent"
  let index = index + 1
end
let charge_max = q_0 / 4 * 1e12
let charge_min = q_3 / 4 * 1e12
let quiescent_full = idd_0 * 1e6
echo "charge_max_pc = $&charge_max"
echo "charge_min_pc = $&charge_min"
let quiescent_side = quiescent_full / 2
echo "quiescent_ua = $&quiescent_full"
echo "quiescent_side_ua = $&quiescent_side"
echo "close_drop_low_v = $&cd_0"

* WELL MARGIN
* Least of each well against the higher of its pin and the rail, once the
* start-up from uic has settled.
let highp = (v(ACP) + v(VOUT) + abs(v(ACP) - v(VOUT))) / 2
let highn = (v(ACN) + v(VOUT) + abs(v(ACN) - v(VOUT))) / 2
let marginp = v(xcore.WELLP) - highp
let marginn = v(xcore.WELLN) - highn
meas tran wm_map_p min marginp from=0.25u to=1.05u
meas tran wm_map_n min marginn from=0.25u to=1.05u

* STROBE LEAD AT THE LOW PEAK
let strobe_from = close_0 - 20n
meas tran strobe_low when v(STROBEP)=0.9 rise=1 from=$&strobe_from
let strobe_lead_low = (close_0 - strobe_low) * 1e9
echo "strobe_lead_low_ns = $&strobe_lead_low"

* SHORTEST PULSE AND TURN-OFF DELAY
* High drive with VCTL at 1.45 V, the lowest upper clamp of the amplifier.
* The overshoot is the largest drop while the P gate is below 1 V.
* The drive is scaled twice from trial runs so that the tank peaks at
* 4.5 V, since the peak for a given drive moves with the pulse charge.
alter @Vctl[pwl] = [ 0 1.45 10u 1.45 ]
set trial_drive = $&peak_drive_value
alter Vamp dc = $trial_drive
tran 0.2n 0.6u 0 0.8n uic
meas tran pk_trial1 max v(ACP) from=0.45u to=0.6u
let drive_scaled1 = $trial_drive * 4.5 / pk_trial1
set trial_drive = $&drive_scaled1
alter Vamp dc = $trial_drive
tran 0.2n 0.6u 0 0.8n uic
meas tran pk_trial2 max v(ACP) from=0.45u to=0.6u
let drive_scaled2 = $trial_drive * 4.5 / pk_trial2
set trial_drive = $&drive_scaled2
alter Vamp dc = $trial_drive
echo "peak_drive_v = $trial_drive"
tran 0.2n 0.6u 0 0.8n uic
let drop = v(ACP) - v(VOUT)
let onp = (1 - v(xcore.GATEP) + abs(1 - v(xcore.GATEP))) / (2 * abs(1 - v(xcore.GATEP)) + 1e-9)
let ondrop = drop * onp
let tbegin = 0.6u - 2 * period
meas tran q_short integ i(Vrail) from=$&tbegin to=0.6u
meas tran pk_short max v(ACP) from=$&tbegin to=0.6u
meas tran ov_short max ondrop from=$&tbegin to=0.6u
let charge_short = q_short / 4 * 1e12
echo "shortest_pulse_pc = $&charge_short"
echo "shortest_pulse_tank_peak_v = $&pk_short"
echo "overshoot_v = $&ov_short"
let highp = (v(ACP) + v(VOUT) + abs(v(ACP) - v(VOUT))) / 2
let highn = (v(ACN) + v(VOUT) + abs(v(ACN) - v(VOUT))) / 2
let marginp = v(xcore.WELLP) - highp
let marginn = v(xcore.WELLN) - highn
meas tran wm_short_p min marginp from=0.25u to=0.6u
meas tran wm_short_n min marginn from=0.25u to=0.6u
* The map run's measures are in the first plot.
let wm_map = (tran1.wm_map_p + tran1.wm_map_n - abs(tran1.wm_map_p - tran1.wm_map_n)) / 2
let wm_short = (wm_short_p + wm_short_n - abs(wm_short_p - wm_short_n)) / 2
let well_margin = (wm_map + wm_short - abs(wm_map - wm_short)) / 2 * 1e3
echo "well_margin_mv = $&well_margin"
meas tran close_short when v(xcore.GATEP)=0.9 fall=1 from=$&tbegin
let strobe_from = close_short - 20n
meas tran strobe_high when v(STROBEP)=0.9 rise=1 from=$&strobe_from
let strobe_lead_high = (close_short - strobe_high) * 1e9
echo "strobe_lead_high_ns = $&strobe_lead_high"

meas tran slow_off when v(SLOWGATE)=1.0 rise=1 from=330n
meas tran fast_off when v(FASTGATE)=1.0 rise=1 from=330n
meas tran threshold_v find v(SLOWAC) at=slow_off
meas tran rail_v find v(TESTRAIL) at=10n
let tcross = 360n + (rail_v + 0.3 - threshold_v)/6e6
let delay = (fast_off - tcross) * 1e9
let threshold_mv = (threshold_v - rail_v) * 1e3
echo "turnoff_threshold_mv = $&threshold_mv"
echo "turnoff_delay_ns = $&delay"

* DEVICE STRESS
* The 4.5 V run once more with every node saved, for bairect.stress. Its step
* limit is 0.1 ns, because at 0.8 ns a stack node of the turn-on gate read
* 2.6 V, which the finer step did not confirm.
save all
tran 0.05n 0.6u 0 0.1n uic
write stress.raw
rusage totcputime
.endc
.end
