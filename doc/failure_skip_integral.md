# Integral action in skip mode

## Goal

In skip mode the amplifier should keep integrating and move the skip level, so that the mean rail returns to 1.8 V and the latch's own offset only moves the decision within the ripple. The amplifier's VCTL sits at its upper clamp while skipping, held there by the skip hold, so its integrator does not act.

## Attempts

All at tt unless named, schematic, scratch versions before commit 5e30e0d.

1. A second input pair inside each latch, VCTL against a knee one PMOS gate drop below VDDA. The pair's gates sat about 0.3 V above FB and VREF, set the tail's resting level and carried most of the early current, so they outweighed FB. The level moved by only -0.9 mV for 0.1 V of VCTL (skip bench).
2. A pair drawing its 1 uA from the FB-side or the reference-side inner node of each latch. Against the latch's evaluation current this moved the level by 0.2 mV for 0.1 V (skip bench).
3. A pair of NMOS (VCTL against a low-threshold PMOS knee at 1.18, 0.98 and 1.36 V) drawing up to 0.25 uA from the reference side behind its 100 kohm. The level fell by 22.7, 20.6 and 23.0 mV at tt, ss_cold and ff_hot with VCTL 0.1 V above the knee (skip bench). The skip hold was removed so that the integrator could act. In the rectifier bench at 4.5 V and 0.1 mA VCTL then stayed between 1.03 and 1.26 V until the end of the run, the pulses carried 37 to 95 mV of rail step, and the rail read +52.9 mV with a tail of W 1 um and +63.9 mV with W 2 um (rail_max_v 1.932 and 1.930 V). At 4.5 mV of mean error at FB the integrator moves VCTL by only about 5 mV/us, so it does not reach the short pulses within the run.
4. The skip hold restored, with the pair of attempt 3 switched off, gave +13.3 mV (rectifier bench, tt, 4.5 V, 0.1 mA). This is the design committed, without the pair, which reads +14.0 mV.

The hold with the pair switched on was not run. With the hold, VCTL sits at the upper clamp, 0.26 to 0.49 V above the knee, so the pair would hold the level at its lowest, about 22 mV below VREF at FB, whatever the rail does.

## Next steps

- A hold that fades out above a knee below the clamp, with the pair of attempt 3 centred about 0.15 V above that knee. The residual hold then biases the mean by about 2 mV at FB. The clamp must sit at least 0.25 V above the knee at every corner, which the low-threshold knee does not give at ff_hot (1.36 V against a clamp of 1.62 V).
- A separate slow integrator of FB against VREF for the skip level, leaky so that it does not wind up in conduction-time mode.
