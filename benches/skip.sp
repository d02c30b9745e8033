Bairect skip comparator: threshold, hysteresis and delay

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
* The first transient ramps the rail slowly through the threshold and back.
* The second is set by alter from the measured threshold: FB 20 mV below
* it, then a 1 ns step to 10 mV above it, then ACTIVE falls.
Vrail rail 0 pwl(0 0 2u 1.77 5u 1.77 105u 1.84 205u 1.77)
Xdivider rail FB 0 bairect_divider
Vactive activesource 0 pwl(0 {vdd} 1 {vdd})
Ractive activesource ACTIVE 1k

* COMPARATOR UNDER TEST, WITH THE AMPLIFIER PAIR ON THE SAME TAP
Xskip skipsupply 0 FB VREF SKIP NB ACTIVE bairect_skip
Xpair VDDA VDDA FB VREF PTAIL 0 bairect_pair
Itail PTAIL 0 0.25u

* LOAD: SKIP INPUTS OF TWO COMPARATORS AND THE AMPLIFIER, WIRES
Cload SKIP 0 30f
Cfb FB 0 20f

.control
set num_threads=1
save v(rail) v(FB) v(SKIP) v(VDDA) i(Vskip)

* THRESHOLDS ON A SLOW RAMP
* FB is read 50 ns before each SKIP edge, ahead of any kickback.
tran 5n 205u
meas tran skip_supply find v(VDDA) at=1u
let half = skip_supply / 2
meas tran skip_rise_time when v(SKIP)=$&half rise=1
meas tran skip_fall_time when v(SKIP)=$&half fall=1
let rise_probe = skip_rise_time - 50n
let fall_probe = skip_fall_time - 50n
meas tran skip_rise find v(FB) at=$&rise_probe
meas tran skip_fall find v(FB) at=$&fall_probe
meas tran skip_rail find v(rail) at=$&rise_probe
let skip_high = v(SKIP) gt $&half
let skip_samples = length(skip_high)
let skip_changes = abs(skip_high[1,skip_samples-1] - skip_high[0,skip_samples-2])
let ramp_edges = mean(skip_changes) * (skip_samples - 1)
let threshold_mv = (skip_rise - 0.9) * 1000
let hysteresis_mv = (skip_rise - skip_fall) * 1000
let ratio = skip_rise / skip_rail
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "ramp_edges = $&ramp_edges"
set half_v = $&half
set threshold_v = $&skip_rise

* 10 MV OVERDRIVE STEP, THEN PASSIVE
let low_rail = (skip_rise - 0.02) / ratio
let high_rail = (skip_rise + 0.01) / ratio
alter @Vrail[pwl] = [ 0 0 2u $&low_rail 10u $&low_rail 10.001u $&high_rail 14u $&high_rail ]
alter @Vactive[pwl] = [ 0 $&skip_supply 12u $&skip_supply 12.001u 0 ]
tran 1n 14u
meas tran skip_step when v(SKIP)=$half_v rise=1 from=10u
meas tran skip_overdrive find v(FB) at=10.005u
meas tran skip_passive find v(SKIP) at=13.9u
meas tran skip_current avg i(Vskip) from=8u to=10u
meas tran skip_current_high avg i(Vskip) from=11u to=12u
let delay_ns = (skip_step - 10.0005u) * 1e9
let overdrive_mv = (skip_overdrive - $threshold_v) * 1000
let passive_skip_v = skip_passive
let iq_ua = skip_current * 1e6
let iq_skipping_ua = skip_current_high * 1e6
echo "delay_ns = $&delay_ns"
echo "overdrive_mv = $&overdrive_mv"
echo "passive_skip_v = $&passive_skip_v"
echo "iq_ua = $&iq_ua"
echo "iq_skipping_ua = $&iq_skipping_ua"
.endc
.end
