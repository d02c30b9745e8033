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

* FEEDBACK TAP
* Slow ramp up and down, then a step of 20 mV above VREF with a 1 ns edge,
* all through the divider's source resistance.
Vfeedback feedback 0 pwl(0 0.89 100u 0.92 200u 0.89 210u 0.89 210.001u 0.92 230u 0.92)
Rfeedback feedback FB 225k
Vactive activesource 0 pwl(0 {vdd} 225u {vdd} 225.001u 0)
Ractive activesource ACTIVE 1k

* COMPARATOR UNDER TEST, WITH THE AMPLIFIER PAIR ON THE SAME TAP
Xskip skipsupply 0 FB VREF SKIP NB ACTIVE bairect_skip
Xpair VDDA VDDA FB VREF PTAIL 0 bairect_pair
Itail PTAIL 0 0.25u

* LOAD: SKIP INPUTS OF TWO COMPARATORS AND THE AMPLIFIER
Cload SKIP 0 30f

.control
set num_threads=1
save v(feedback) v(FB) v(SKIP) v(VDDA) i(Vskip)
tran 5n 230u
meas tran skip_supply find v(VDDA) at=1u
let half = skip_supply / 2
meas tran skip_rise find v(feedback) when v(SKIP)=$&half rise=1
meas tran skip_fall find v(feedback) when v(SKIP)=$&half fall=1
meas tran skip_step when v(SKIP)=$&half rise=2
meas tran skip_passive find v(SKIP) at=229u
meas tran skip_current avg i(Vskip) from=205u to=210u
let threshold_mv = (skip_rise - 0.9) * 1000
let hysteresis_mv = (skip_rise - skip_fall) * 1000
let delay_ns = (skip_step - 210u) * 1e9
let passive_skip_v = skip_passive
let iq_ua = skip_current * 1e6
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_ns = $&delay_ns"
echo "passive_skip_v = $&passive_skip_v"
echo "iq_ua = $&iq_ua"
.endc
.end
