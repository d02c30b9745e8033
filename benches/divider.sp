Bairect divider: ratio, tap and current

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 1u {vdd})
Vsense supply VDDA 0
Vreference reference 0 0.9
Rreference reference VREF 10k

* DIVIDER UNDER TEST
Xdivider VDDA FB 0 bairect_divider

* LOAD: THE AMPLIFIER PAIR ON THE TAP
.include ../cells/bairect_pair.spice
Xpair PD1 PD2 FB VREF PTAIL 0 bairect_pair
Itail PTAIL 0 0.25u
Vdrain1 PD1 0 1.0
Vdrain2 PD2 0 1.0

.control
set num_threads=1
save v(FB) v(VDDA) i(Vsense)
* A transient from zero avoids the false operating point of the poly units.
tran 20n 30u
meas tran divider_tap avg v(FB) from=25u to=30u
meas tran divider_rail avg v(VDDA) from=25u to=30u
meas tran divider_current avg i(Vsense) from=25u to=30u
let ratio = divider_tap / divider_rail
let tap_v = divider_tap
let current_ua = divider_current * 1e6
echo "ratio = $&ratio"
echo "tap_v = $&tap_v"
echo "current_ua = $&current_ua"
.endc
.end
