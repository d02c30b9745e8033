Bairect skip latch: threshold, strobe to SKIP delay and current

.include ../cells/bairect_pair.spice

* SUPPLY, REFERENCE AND BIAS
Vsupply VDDA 0 {vdd}
Vskip VDDA skipsupply 0
Vreference reference 0 0.9
Rreference reference VREF 10k
Vbias biassource 0 100
Rbias biassource IBIAS 100meg
Xbias IBIAS VDDA 0 NB ICP ICN bairect_bias
Vcomparatorp ICP 0 0.7
Vcomparatorn ICN 0 0.7

* RAIL INTO THE DIVIDER
* The first transient ramps the rail through the threshold and back at
* 3 mV/us, a sixteenth of the slowest fall of a skipping rail (0.1 mA on
* 2 nF). The second is set by alter from the measured threshold.
Vrail railsource 0 pwl(0 0 2u 1.785 10u 1.785 21.7u 1.82 33.4u 1.785)
Rrail railsource rail 10
Xdivider rail FB 0 bairect_divider
Vactive activesource 0 pwl(0 {vdd} 1 {vdd})
Ractive activesource ACTIVE 1k

* SKIP RANGE
* The latch is judged with VCTL in its skip range, so the range input comes
* from the bench. The amplifier's own range output only sees a load.
Vrange rangesource 0 pwl(0 {vdd} 1 {vdd})
Rrange rangesource SKIPRANGE 1k
Camprange amprange 0 20f

* STROBES
* One per half cycle of the tank through the comparator's output impedance.
* Each falls as the other rises, the worst case the comparators allow. The
* enable gaps in the second transient let the copies settle before the first
* strobe after a step.
.param period=73.746n
Vpulsep pulsep 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2 - 0.2n} {period})
Vpulsen pulsen 0 pulse(0 {vdd} {5n + period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Venable enable 0 pwl(0 1 1 1)
Bstrobep strobepsource 0 v = v(pulsep) * v(enable)
Bstroben strobensource 0 v = v(pulsen) * v(enable)
Rstrobep strobepsource STROBEP 1k
Rstroben strobensource STROBEN 1k
Cstrobep STROBEP 0 40f
Cstroben STROBEN 0 40f

* LATCH UNDER TEST, WITH THE AMPLIFIER AND ITS PAIR
Xpair PD1 PD2 FB VREF PTAIL 0 bairect_pair
Xamp VDDA 0 PD1 PD2 PTAIL VCTL SKIP ACTIVE NB 0 VREF amprange bairect_amp
Xskip skipsupply 0 PD1 PD2 STROBEP STROBEN SKIP ACTIVE SKIPRANGE bairect_skip
Cpd1 PD1 0 20f
Cpd2 PD2 0 20f
Cvctl VCTL 0 0.2p

* LOAD: SKIP INPUTS OF TWO COMPARATORS, WIRE
Cload SKIP 0 40f
Cfb FB 0 20f

* MISMATCH SAMPLE
* The kit's mismatch switch is set only in a sample's run, and the sample rows
* read the threshold alone. A sample's ramp therefore stops once SKIP has
* risen, and the falling ramp and the delay run are left out. A sample with
* SKIP already high at 10 us stops there and fails its rise measure, where
* the full ramp gave a figure only if the latch chattered back down.
.csparam sample={MC_MM_SWITCH}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(rail) v(FB) v(SKIP) v(VDDA) v(STROBEP) v(STROBEN) i(Vskip)

* THRESHOLD ON A RAMP
if sample > 0
  stop when time > 10u when v(SKIP) > $&half_supply
end
* The latch decides within a fraction of a ns after each strobe and resets
* about 7 ns later, away from any source breakpoint. With the default step
* limit of 1 ns the threshold moved by up to 5 mV and the edge count by tens,
* so both transients are limited to 0.1 ns.
tran 1n 33.4u 0 0.1n
meas tran skip_supply find v(VDDA) at=1u
let half = skip_supply / 2
meas tran skip_tap find v(FB) at=9.9u
meas tran skip_tap_rail find v(rail) at=9.9u
meas tran skip_rise_time when v(SKIP)=$&half rise=1 from=10u
meas tran skip_rise find v(FB) at=skip_rise_time
let threshold_mv = (skip_rise - 0.9) * 1000
let ratio = skip_tap / skip_tap_rail
let tap_v = skip_tap
echo "tap_v = $&tap_v"
echo "threshold_mv = $&threshold_mv"
if sample = 0
  meas tran skip_fall_time when v(SKIP)=$&half fall=1 from=21.7u
  meas tran skip_fall find v(FB) at=skip_fall_time
  let skip_high = (v(SKIP) gt $&half) * (time gt 5u)
  let skip_samples = length(skip_high)
  let skip_changes = abs(skip_high[1,skip_samples-1] - skip_high[0,skip_samples-2])
  let ramp_edges = mean(skip_changes) * (skip_samples - 1)
  let hysteresis_mv = (skip_rise - skip_fall) * 1000
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "ramp_edges = $&ramp_edges"
  set half_v = $&half

* STROBE TO SKIP, 5 MV BEYOND THE LEVEL EACH WAY, THEN PASSIVE, THEN BELOW THE SKIP RANGE
* The steps are centred between the rising and falling levels, since a latch
* that toggles near its level can put the first rising edge a few mV off.
  let centre = (skip_rise + skip_fall) / 2
  let low_rail = (centre - 0.005) / ratio
  let high_rail = (centre + 0.005) / ratio
  alter @Vrail[pwl] = [ 0 0 1u $&low_rail 6.2u $&low_rail 6.201u $&high_rail 8.2u $&high_rail 8.201u $&low_rail 10.2u $&low_rail 10.201u $&high_rail 12u $&high_rail ]
  alter @Venable[pwl] = [ 0 1 5.997u 1 5.998u 0 7.030u 0 7.031u 1 7.989u 1 7.990u 0 9.021u 0 9.022u 1 12u 1 ]
  alter @Vactive[pwl] = [ 0 $&skip_supply 11u $&skip_supply 11.001u 0 12u 0 12.001u $&skip_supply ]
  alter @Vrange[pwl] = [ 0 $&skip_supply 12u $&skip_supply 12.001u 0 ]
  tran 0.1n 13u 0 0.1n
  meas tran skip_on_p when v(STROBEP)=$half_v rise=1 from=7.02u
  meas tran skip_on_n when v(STROBEN)=$half_v rise=1 from=7.02u
  meas tran skip_on when v(SKIP)=$half_v rise=1 from=7.02u
  meas tran skip_off_p when v(STROBEP)=$half_v rise=1 from=9.01u
  meas tran skip_off_n when v(STROBEN)=$half_v rise=1 from=9.01u
  meas tran skip_off when v(SKIP)=$half_v fall=1 from=9.01u
  meas tran skip_passive max v(SKIP) from=11.1u to=12u
  meas tran skip_blocked max v(SKIP) from=12.1u to=13u
  meas tran skip_current avg i(Vskip) from=4.5u to=5.9u
  meas tran skip_current_high avg i(Vskip) from=10.3u to=10.95u
  let strobe_on = (skip_on_p lt skip_on_n) * skip_on_p + (skip_on_p ge skip_on_n) * skip_on_n
  let strobe_off = (skip_off_p lt skip_off_n) * skip_off_p + (skip_off_p ge skip_off_n) * skip_off_n
  let delay_rise_ns = (skip_on - strobe_on) * 1e9
  let delay_fall_ns = (skip_off - strobe_off) * 1e9
  let delay_ns = (delay_rise_ns gt delay_fall_ns) * delay_rise_ns + (delay_rise_ns le delay_fall_ns) * delay_fall_ns
  let passive_skip_v = skip_passive
  let blocked_skip_v = skip_blocked
  let iq_ua = skip_current * 1e6
  let iq_skipping_ua = skip_current_high * 1e6
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "delay_ns = $&delay_ns"
  echo "passive_skip_v = $&passive_skip_v"
  echo "blocked_skip_v = $&blocked_skip_v"
  echo "iq_ua = $&iq_ua"
  echo "iq_skipping_ua = $&iq_skipping_ua"
end
.endc
.end
