Bairect error amplifier: gain, crossover, margin, offset and current

.include ../cells/bairect_pair.spice

* SUPPLY, REFERENCE AND BIAS
Vsupply VDDA 0 {vdd}
Vamp VDDA ampsupply 0
Vreference reference 0 0.9
Rreference reference VREF 10k
Vbias biassource 0 100
Rbias biassource IBIAS 100meg
Vbiassense VDDA biassupply 0
Xbias IBIAS biassupply 0 NB ICP ICN bairect_bias
Vcomparatorp ICP 0 0.7
Vcomparatorn ICN 0 0.7

* FEEDBACK INPUT
* The tap is driven through the divider's own source resistance. The step
* source is idle until 30 us, so only the last transient sees it.
Vfeedback feedback 0 dc 0.9 ac 1
Vstep stepped feedback pwl(0 0 30u 0 30.01u -0.05 50u -0.05 50.01u 0.05 70u 0.05)
Rfeedback stepped FB 225k

* AMPLIFIER UNDER TEST
Xpair PD1 PD2 FB VREF PTAIL 0 bairect_pair
Xamp ampsupply 0 PD1 PD2 PTAIL VCTL SKIP ampsupply NB 0 VREF SKIPRANGE bairect_amp

* SKIP
* Held low until the last transient, which sets its pulses by alter.
Vskipsource skipdrive 0 pwl(0 0 1 0)
Rskip skipdrive SKIP 1k

* LOAD: VCTL INPUTS OF TWO COMPARATORS
Cload VCTL 0 0.2p
Xgate 0 VCTL 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Crange SKIPRANGE 0 20f

.control
set num_threads=1
save v(VCTL) v(FB) v(VDDA) v(SKIPRANGE) i(Vamp) i(Vbiassense) i(Vcomparatorp) i(Vcomparatorn)

* OFFSET: THE TAP THAT PUTS VCTL MID-RANGE
dc Vfeedback 0.894 0.906 20u
meas dc amp_trip find v(FB) when v(VCTL)=0.85
let offset_mv = (amp_trip - 0.9) * 1000
echo "offset_mv = $&offset_mv"

* OPEN-LOOP RESPONSE AT THAT POINT
alter Vfeedback dc = $&amp_trip
ac dec 40 1 100meg
let gain = db(v(VCTL))
let phase = 180 / pi * cph(v(VCTL))
meas ac amp_dc_gain find gain at=1
meas ac amp_ugf when gain=0 fall=1
meas ac amp_phase find phase at=amp_ugf
meas ac amp_zero when phase=-45 rise=1
meas ac amp_high find gain at=1meg
let gain_db = amp_dc_gain
let ugf_mhz = amp_ugf / 1e6
let pm_deg = 180 + amp_phase
let zero_khz = amp_zero / 1e3
let kp_db = amp_high
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "zero_khz = $&zero_khz"
echo "kp_db = $&kp_db"

* SUPPLY CURRENT FROM A TRANSIENT
tran 10n 20u
meas tran amp_current avg i(Vamp) from=10u to=20u
meas tran bias_total avg i(Vbiassense) from=10u to=20u
meas tran bias_icp avg i(Vcomparatorp) from=10u to=20u
meas tran bias_icn avg i(Vcomparatorn) from=10u to=20u
let iq_ua = amp_current * 1e6
let icp_ua = bias_icp * 1e6
let icn_ua = bias_icn * 1e6
let bias_own_ua = (bias_total - bias_icp - bias_icn) * 1e6
echo "iq_ua = $&iq_ua"
echo "icp_ua = $&icp_ua"
echo "icn_ua = $&icn_ua"
echo "bias_own_ua = $&bias_own_ua"

* CLAMP LEVELS
dc Vfeedback 0.84 0.96 0.01
meas dc amp_lower find v(VCTL) at=0.85
meas dc amp_upper find v(VCTL) at=0.95
echo "lower_clamp_v = $&amp_lower"
echo "upper_clamp_v = $&amp_upper"

* VCTL WHERE THE SKIP RANGE BEGINS
* The lowest VCTL with SKIPRANGE high, on a finer sweep up to the upper clamp.
dc Vfeedback 0.899 0.96 0.25m
let range_high = v(SKIPRANGE) gt 0.9
let range_vctl = v(VCTL) + 10 * (1 - range_high)
let skip_range_v = vecmin(range_vctl)
echo "skip_range_v = $&skip_range_v"

* LARGE-SIGNAL STEPS OF 50 MV FROM MID-RANGE
tran 20n 70u
meas tran amp_start find v(VCTL) at=29.9u
let down_target = amp_start - 0.3
meas tran amp_down when v(VCTL)=$&down_target fall=1 from=30u
meas tran amp_bottom find v(VCTL) at=49.9u
let up_target = amp_bottom + 0.3
meas tran amp_up when v(VCTL)=$&up_target rise=1 from=50u
meas tran amp_peak max i(Vamp) from=30u to=70u
let down_us = (amp_down - 30.01u) * 1e6
let up_us = (amp_up - 50.01u) * 1e6
let peak_ua = amp_peak * 1e6
echo "down_us = $&down_us"
echo "up_us = $&up_us"
echo "peak_ua = $&peak_ua"

* SKIP HOLD: ONE SKIPPED HALF CYCLE, THEN 1 US OF SKIPPING
meas tran amp_rail find v(VDDA) at=1u
alter @Vskipsource[pwl] = [ 0 0 10u 0 10.001u $&amp_rail 10.038u $&amp_rail 10.039u 0 15u 0 15.001u $&amp_rail 16u $&amp_rail 16.001u 0 ]
tran 10n 17u
meas tran skip_before find v(VCTL) at=9.99u
meas tran skip_high max v(VCTL) from=10u to=10.5u
meas tran skip_low min v(VCTL) from=10u to=10.5u
meas tran skip_after find v(VCTL) at=10.5u
meas tran skip_hold_start find v(VCTL) at=15u
meas tran skip_hold_end find v(VCTL) at=16u
meas tran skip_released find v(VCTL) at=16.5u
let skip_kick_mv = max(abs(skip_high - skip_before), abs(skip_low - skip_before)) * 1000
let skip_step_mv = (skip_after - skip_before) * 1000
let skip_hold_v_per_us = skip_hold_end - skip_hold_start
let skip_release_mv = (skip_released - skip_hold_end) * 1000
echo "skip_kick_mv = $&skip_kick_mv"
echo "skip_step_mv = $&skip_step_mv"
echo "skip_hold_v_per_us = $&skip_hold_v_per_us"
echo "skip_release_mv = $&skip_release_mv"
.endc
.end
