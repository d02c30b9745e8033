Bairect overdrive detector: trip level against the tank peak and VCTL hold

.include ../cells/bairect_pair.spice

* SUPPLY, REFERENCE AND BIAS
* VREF sits 20 mV below the tap, so the amplifier pulls VCTL up towards its
* upper clamp and the detector has to hold it down.
Vsupply VDDA 0 pwl(0 0 1u {vdd})
Vdetector VDDA detectorsupply 0
Vreference reference 0 0.88
Rreference reference VREF 10k
Vbias biassource 0 100
Rbias biassource IBIAS 100meg
Xbias IBIAS VDDA 0 NB ICP ICN bairect_bias
Vcomparatorp ICP 0 0.7
Vcomparatorn ICN 0 0.7

* TANK PINS
* The lower pin is held at ground by the NMOS pair, so each pin carries one
* half of the differential sine. The peak holds at 2.4 V, then falls at
* 20 mV/us from 2.2 to 1.9 V and comes back to 2.4 V.
Vpeak peak 0 pwl(0 2.4 15u 2.4 16u 2.2 31u 1.9 35u 1.9 52u 2.4)
Bpinp pinp 0 v = max(0, v(peak) * sin(2 * pi * 13.56e6 * time))
Bpinn pinn 0 v = max(0, -v(peak) * sin(2 * pi * 13.56e6 * time))
Rpinp pinp ACP 300
Rpinn pinn ACN 300
Cpinp ACP 0 3p
Cpinn ACN 0 3p

* DETECTOR UNDER TEST
Xstartup detectorsupply 0 ACP ACN VREF ACTIVE READY SOFT NB SKIP bairect_startup

* LOAD: AMPLIFIER WITH ITS PAIR AND DIVIDER, SKIP LATCH WITHOUT STROBES
Xdivider VDDA FB 0 bairect_divider
Xpair PD1 PD2 FB VREF PTAIL 0 bairect_pair
Xamp VDDA 0 PD1 PD2 PTAIL VCTL SKIP ACTIVE NB SOFT VREF SKIPRANGE bairect_amp
Xskip VDDA 0 FB VREF 0 0 SKIP ACTIVE SKIPRANGE bairect_skip
Cvctl VCTL 0 0.2p
Cskip SKIP 0 40f
Cactive ACTIVE 0 50f
Cready READY 0 20f
Csoft SOFT 0 10f

.control
set num_threads=1
save v(peak) v(VDDA) v(VCTL) v(SOFT) v(ACTIVE) v(xstartup.DROPOUT) v(FB) i(Vdetector)
tran 0.5n 52u
meas tran drop_clear max v(xstartup.DROPOUT) from=12u to=15u
meas tran drop_trip_time when v(xstartup.DROPOUT)=0.9 rise=1 from=15u
meas tran drop_trip_peak find v(peak) at=drop_trip_time
meas tran drop_release_time when v(xstartup.DROPOUT)=0.9 fall=1 from=35u
meas tran drop_release_peak find v(peak) at=drop_release_time
meas tran drop_vctl_before find v(VCTL) at=15u
meas tran drop_vctl_held find v(VCTL) at=34.9u
meas tran drop_tap find v(FB) at=14u
meas tran drop_current avg i(Vdetector) from=12u to=15u
let clear_v = drop_clear
let trip_mv = (drop_trip_peak - 1.8) * 1000
let release_mv = (drop_release_peak - 1.8) * 1000
let vctl_before_v = drop_vctl_before
let vctl_held_v = drop_vctl_held
let tap_v = drop_tap
let iq_ua = drop_current * 1e6
echo "tap_v = $&tap_v"
echo "clear_v = $&clear_v"
echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
echo "vctl_before_v = $&vctl_before_v"
echo "vctl_held_v = $&vctl_held_v"
echo "iq_ua = $&iq_ua"
.endc
.end
