Bairect skip latch: level by bisection, strobe to SKIP delay, chatter and current

* SUPPLY, REFERENCE AND BIAS
Vsupply VDDA 0 {vdd}
Vskip VDDA skipsupply 0
Vreference reference 0 0.9
Rreference reference VREF 10k
Cvref VREF 0 0.3p ; amplifier pair gates and wire
Vbias biassource 0 100
Rbias biassource IBIAS 100meg
Xbias IBIAS VDDA 0 NB ICP ICN bairect_bias
Vcomparatorp ICP 0 0.7
Vcomparatorn ICN 0 0.7

* RAIL INTO THE DIVIDER
* The divider is modelled by ideal parts with its own values (two 450 kohm
* halves, 2 pF across each), so FB follows a rail step at once and the
* operating point needs no poly start.
Vrail rail 0 pwl(0 1.8 1 1.8)
Rtop rail FB 450k
Rbottom FB 0 450k
Ctop rail FB 2p
Cbottom FB 0 2p
Cfb FB 0 0.3p ; amplifier pair gates and wire
Vactive activesource 0 pwl(0 {vdd} 1 {vdd})
Ractive activesource ACTIVE 1k

* SKIP RANGE
* The latch is judged with VCTL in its skip range, so the range input comes
* from the bench. One run holds it low.
Vrange rangesource 0 pwl(0 {vdd} 1 {vdd})
Rrange rangesource SKIPRANGE 1k

* STROBES
* One per half cycle of the tank through the comparator's output impedance.
* Each falls as the other rises, the worst case the comparators allow.
.param period=73.746n
Vstrobep strobepsource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2 - 0.2n} {period})
Vstroben strobensource 0 pulse(0 {vdd} {5n + period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Rstrobep strobepsource STROBEP 1k
Rstroben strobensource STROBEN 1k
Cstrobep STROBEP 0 40f
Cstroben STROBEN 0 40f

* LATCH UNDER TEST
Xskip skipsupply 0 FB VREF STROBEP STROBEN SKIP ACTIVE SKIPRANGE bairect_skip

* LOAD: SKIP INPUTS OF TWO COMPARATORS, THE AMPLIFIER, WIRE
Cload SKIP 0 50f

* MISMATCH SAMPLE
* The kit's mismatch switch is set only in a sample's run. The sample rows
* read the level alone, so a sample runs the bisection only.
.csparam sample={MC_MM_SWITCH}
.csparam vdd_value={vdd}
.csparam period_value={period}

.control
set num_threads=1
save v(SKIP) v(STROBEP) v(STROBEN) v(FB) i(Vskip)

* Every result is kept in the constant plot, since a vector made after a
* transient belongs to that transient's plot and is lost with it.
let half = vdd_value / 2
set half_v = $&half
let store = vector(24)
let levels = vector(2)
let changes = vector(2) * 0
let search = vector(4)

* COARSE LEVEL BY BISECTION
* Each step runs two periods of strobes from rest and reads each side's
* decision at the end of its second strobe. This finds the level to 0.3 mV,
* but without the steady kicks of a running latch, which move it by up to
* 2 mV, so the ramp below reads the level itself.
let side = 0
repeat 2
  let search[0] = -0.04
  let search[1] = 0.04
  let search[2] = 5n + period_value + (side + 1) * period_value / 2 - 1n
  repeat 8
    let middle = (search[0] + search[1]) / 2
    let rail_v = 1.8 + 2 * middle
    alter @Vrail[pwl] = [ 0 $&rail_v 1 $&rail_v ]
    let sample_at = search[2]
    tran 0.02n 155n 0 0.05n
    meas tran decision find v(SKIP) at=$&sample_at
    let search[3] = decision
    destroy all
    if search[3] > half
      let search[1] = (search[0] + search[1]) / 2
    else
      let search[0] = (search[0] + search[1]) / 2
    end
  end
  let levels[side] = 500 * (search[0] + search[1])
  let side = side + 1
end
let coarse_mv = (levels[0] + levels[1]) / 2

* LEVEL AND CHATTER ON A SLOW RAMP
* The strobes run for 1.5 us with FB 4 mV below the coarse level, which lets
* the kicks settle on FB and the reference, then FB ramps up by 8 mV over 40
* periods, 0.2 mV a strobe of each side, and back down over 40. Each side's
* decision is read at the end of its strobe. The level of a side is FB less
* VREF at its first skip on the way up, and a clean latch changes its
* decision exactly twice. A sample settles for half as long, which moves
* every sample's level alike, and runs the way up only, to keep the bench
* within its CI budget.
let settle = 5n + 20 * period_value
if sample > 0
  let settle = 5n + 10 * period_value
end
let ramp_top = settle + 40 * period_value
let ramp_end = ramp_top + 40 * period_value
let run_end = ramp_end
let strobes = 80
if sample > 0
  let run_end = ramp_top
  let strobes = 40
end
let ramp_low = 1.8 + 2 * (coarse_mv - 4) / 1000
let ramp_high = 1.8 + 2 * (coarse_mv + 4) / 1000
alter @Vrail[pwl] = [ 0 $&ramp_low $&settle $&ramp_low $&ramp_top $&ramp_high $&ramp_end $&ramp_low ]
tran 0.02n $&run_end 0 0.05n
let levels[0] = 100
let levels[1] = 100
let side = 0
repeat 2
  let previous = -1
  let strobe = 0
  repeat $&strobes
    let at = settle + strobe * period_value + (side + 1) * period_value / 2 - 1n
    meas tran ramp_decision find v(SKIP) at=$&at
    let now = ramp_decision gt half
    if previous >= 0
      let changes[side] = changes[side] + abs(now - previous)
    end
    if now > 0
      if levels[side] > 99
        let levels[side] = coarse_mv - 4 + 0.2 * strobe
      end
    end
    let previous = now
    let strobe = strobe + 1
  end
  let side = side + 1
end
destroy all
if levels[0] > 99
  echo "error: the P latch never skipped on the ramp"
  let levels[0] = 1/0
end
if levels[1] > 99
  echo "error: the N latch never skipped on the ramp"
  let levels[1] = 1/0
end
let threshold_p_mv = levels[0]
let threshold_n_mv = levels[1]
let threshold_mv = (levels[0] + levels[1]) / 2
let threshold_split_mv = levels[0] - levels[1]
echo "coarse_mv = $&coarse_mv"
echo "threshold_mv = $&threshold_mv"
echo "threshold_p_mv = $&threshold_p_mv"
echo "threshold_n_mv = $&threshold_n_mv"
echo "threshold_split_mv = $&threshold_split_mv"
if sample = 0
  let ramp_edges = (changes[0] gt changes[1]) * changes[0] + (changes[0] le changes[1]) * changes[1]
  let ramp_edges_p = changes[0]
  let ramp_edges_n = changes[1]
  echo "ramp_edges = $&ramp_edges"
  echo "ramp_edges_p = $&ramp_edges_p"
  echo "ramp_edges_n = $&ramp_edges_n"
end

if sample = 0
* STROBE TO SKIP
* FB sits 5 mV above the level for two periods and steps 5 mV below it
* during the fifth strobe, a P strobe. The rise is read at the first strobe,
* from reset, and at the handover to N, where the P latch resets as the N
* latch decides. The fall is read at the handover after the step.
  let high_rail = 1.8 + 2 * (threshold_mv + 5) / 1000
  let low_rail = 1.8 + 2 * (threshold_mv - 5) / 1000
  let step_at = 5n + 2.25 * period_value
  let step_end = step_at + 0.1n
  let handover = 5n + period_value / 2
  let handover_end = handover + 5n
  let fall_from = 5n + 2.5 * period_value - 1n
  alter @Vrail[pwl] = [ 0 $&high_rail $&step_at $&high_rail $&step_end $&low_rail 1 $&low_rail ]
  tran 0.02n 250n 0 0.05n
  meas tran strobe_first when v(STROBEP)=$half_v rise=1
  meas tran skip_first when v(SKIP)=$half_v rise=1
  meas tran strobe_handover when v(STROBEN)=$half_v rise=1
  meas tran strobe_fall when v(STROBEN)=$half_v rise=1 from=$&fall_from
  meas tran skip_fall when v(SKIP)=$half_v fall=1 from=$&fall_from
  let dip = (v(SKIP) lt half) * (time gt handover) * (time lt handover_end)
  let dip_end = vecmax(dip * time)
  let store[0] = (skip_first - strobe_first) * 1e9
  let store[1] = (dip_end gt 0) * (dip_end - strobe_handover) * 1e9
  let store[2] = (skip_fall - strobe_fall) * 1e9
  destroy all
  let delay_rise_ns = store[0]
  let delay_handover_ns = store[1]
  let delay_fall_ns = store[2]
  let delay_ns = (store[0] gt store[1]) * store[0] + (store[0] le store[1]) * store[1]
  let delay_ns = (delay_ns gt store[2]) * delay_ns + (delay_ns le store[2]) * store[2]
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_handover_ns = $&delay_handover_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "delay_ns = $&delay_ns"

* CURRENT, DELIVERING AND SKIPPING, AT 13.56 MHZ
  alter @Vrail[pwl] = [ 0 $&low_rail 1 $&low_rail ]
  tran 0.05n 160n 0 0.1n
  meas tran current_low avg i(Vskip) from=5n to=153n
  let store[4] = current_low * 1e6
  destroy all
  alter @Vrail[pwl] = [ 0 $&high_rail 1 $&high_rail ]
  tran 0.05n 160n 0 0.1n
  meas tran current_high avg i(Vskip) from=5n to=153n
  let store[5] = current_high * 1e6
  destroy all
  let iq_ua = store[4]
  let iq_skipping_ua = store[5]
  echo "iq_ua = $&iq_ua"
  echo "iq_skipping_ua = $&iq_skipping_ua"

* PASSIVE: ACTIVE LOW, FB ABOVE THE LEVEL, STROBES RUNNING
  alter @Vactive[pwl] = [ 0 0 1 0 ]
  tran 0.05n 160n 0 0.1n
  meas tran skip_passive max v(SKIP) from=2n to=160n
  let store[6] = skip_passive
  destroy all
  let passive_skip_v = store[6]
  echo "passive_skip_v = $&passive_skip_v"
  alter @Vactive[pwl] = [ 0 $&vdd_value 1 $&vdd_value ]

* BELOW THE SKIP RANGE: SKIPRANGE LOW, FB ABOVE THE LEVEL, STROBES RUNNING
  alter @Vrange[pwl] = [ 0 0 1 0 ]
  tran 0.05n 160n 0 0.1n
  meas tran skip_blocked max v(SKIP) from=2n to=160n
  let store[8] = skip_blocked
  destroy all
  let blocked_skip_v = store[8]
  echo "blocked_skip_v = $&blocked_skip_v"
  alter @Vrange[pwl] = [ 0 $&vdd_value 1 $&vdd_value ]

* LOW SUPPLY: VDDA AND THE RAIL AT 1.2 V, NEAR THE FALLING HANDOVER LEVEL
* FB is then far below VREF, and the latch must deliver at every strobe.
  alter @Vsupply[dc] = 1.2
  alter @Vrail[pwl] = [ 0 1.2 1 1.2 ]
  alter @Vactive[pwl] = [ 0 1.2 1 1.2 ]
  tran 0.05n 160n 0 0.1n
  meas tran skip_low_supply max v(SKIP) from=2n to=160n
  let store[7] = skip_low_supply
  destroy all
  let low_supply_skip_v = store[7]
  echo "low_supply_skip_v = $&low_supply_skip_v"
  alter @Vsupply[dc] = $&vdd_value
  alter @Vactive[pwl] = [ 0 $&vdd_value 1 $&vdd_value ]

end
.endc
.end
