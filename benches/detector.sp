Bairect start-up detector: thresholds, handover, soft start and READY

.include ../cells/bairect_pair.spice

* RAIL
* Slow ramp up to 1.9 V and down to 0.9 V, then from zero at 1.5 V/us, then
* down to the lowest supply of 1.15 V.
Vsupply VDDA 0 pwl(0 0 200u 1.9 250u 1.9 350u 0.9 360u 0 400u 0 401.133u 1.7 430u 1.7 440u 1.15 460u 1.15)
Vdetector VDDA detectorsupply 0
Vreference reference 0 0.9
Rreference reference VREF 10k
Vbias biassource 0 100
Rbias biassource IBIAS 100meg
Xbias IBIAS VDDA 0 NB ICP ICN bairect_bias
Vcomparatorp ICP 0 0.7
Vcomparatorn ICN 0 0.7

* DETECTOR UNDER TEST
Vtankp ACP 0 {vdd}
Vtankn ACN 0 0
Xstartup detectorsupply 0 ACP ACN VREF ACTIVE READY SOFT NB SKIP bairect_startup

* LOAD: AMPLIFIER WITH ITS PAIR AND DIVIDER, SKIP LATCH WITHOUT STROBES,
* COMPARATOR INPUTS
Xdivider VDDA FB 0 bairect_divider
Xpair PD1 PD2 FB VREF PTAIL 0 bairect_pair
Xamp VDDA 0 PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF SKIPRANGE bairect_amp
Xskip VDDA 0 FB VREF 0 0 SKIP ACTIVE SKIPRANGE bairect_skip
Cvctl VCTL 0 0.2p
Cactive ACTIVE 0 50f
Cready READY 0 20f

.control
set num_threads=1
save v(VDDA) v(ACTIVE) v(SOFT) v(READY) v(VCTL) v(SKIP) v(FB) i(Vdetector) i(Vcomparatorp) i(Vcomparatorn)
tran 10n 460u

* SLOW RAMP
meas tran detector_rise find v(VDDA) when v(ACTIVE)=0.65 rise=1 from=0 to=250u
meas tran detector_fall find v(VDDA) when v(ACTIVE)=0.6 fall=1 from=250u to=360u
meas tran detector_ready find v(VDDA) when v(READY)=0.9 rise=1 from=0 to=250u
meas tran detector_early when v(VDDA)=1.25 rise=1
meas tran detector_passive max v(ACTIVE) from=0 to=detector_early
meas tran detector_current avg i(Vdetector) from=230u to=250u

* FAST RAMP
meas tran detector_cross when v(VDDA)=$&detector_rise rise=2
meas tran detector_handover when v(ACTIVE)=0.65 rise=2
meas tran detector_soft_on when v(SOFT)=0.85 rise=1 from=400u
meas tran detector_soft_off when v(SOFT)=0.85 fall=1 from=400u
meas tran detector_floor min v(VCTL) from=425u to=430u
let released = detector_floor + 0.1
meas tran detector_released when v(VCTL)=$&released fall=1 from=401u

* LOWEST SUPPLY
meas tran detector_low_active find v(ACTIVE) at=458u
meas tran detector_low_skip max v(SKIP) from=440u to=460u
meas tran detector_low_vctl find v(VCTL) at=458u
meas tran detector_low_icp avg i(Vcomparatorp) from=450u to=460u
meas tran detector_low_icn avg i(Vcomparatorn) from=450u to=460u

let rise_v = detector_rise
let fall_v = detector_fall
let hysteresis_mv = (detector_rise - detector_fall) * 1000
let ready_v = detector_ready
let passive_active_v = detector_passive
let handover_delay_us = (detector_handover - detector_cross) * 1e6
let soft_pulse_us = (detector_soft_off - detector_soft_on) * 1e6
let softstart_us = (detector_released - detector_handover) * 1e6
let iq_ua = detector_current * 1e6
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "ready_v = $&ready_v"
echo "passive_active_v = $&passive_active_v"
echo "handover_delay_us = $&handover_delay_us"
echo "soft_pulse_us = $&soft_pulse_us"
echo "softstart_us = $&softstart_us"
echo "iq_ua = $&iq_ua"
let low_active_v = detector_low_active
let low_icp_ua = detector_low_icp * 1e6
let low_icn_ua = detector_low_icn * 1e6
echo "low_active_v = $&low_active_v"
echo "low_icp_ua = $&low_icp_ua"
echo "low_icn_ua = $&low_icn_ua"
let low_skip_v = detector_low_skip
let low_vctl_v = detector_low_vctl
echo "low_skip_v = $&low_skip_v"
echo "low_vctl_v = $&low_vctl_v"
.endc
.end
