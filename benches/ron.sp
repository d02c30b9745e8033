Bairect switch path on-resistance
* The tank is replaced by its capacitor and a current source from ACN to ACP.
* The current first runs the other way to arm the P comparator, then ramps to
* 11 mA through the P switch, the rail and the N-side clamp, as while ACP
* conducts. The comparator itself holds the gate low, at VCTL = 0.

.param itest=11m

* CORE
xcore ACP ACN VOUT VDDA 0 VCTL SKIP ACTIVE ICP ICN FB VREF PD1 PD2 PTAIL STROBEP STROBEN bairect_core

* TANK CURRENT
Itank ACN TANKP PWL(0 0 20n -2m 100n -2m 150n 0 250n {itest})
Vpin TANKP ACP 0
Ctank ACP ACN 68.9p
Rpinp ACP 0 100k
Rpinn ACN 0 100k

* RAIL
Vrail VOUT 0 {vdd}
Vdda VOUT VDDA 0

* CONTROLS
Ibiasp VDDA ICP 10u
Ibiasn VDDA ICN 10u
Vctl vctl_source 0 0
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

.control
set num_threads=1
save v(ACP) v(ACN) v(VOUT) v(xcore.GATEP) i(Vpin)
tran 0.5n 450n uic
meas tran pin_v avg v(ACP) from=400n to=450n
meas tran clamp_v avg v(ACN) from=400n to=450n
meas tran rail_v avg v(VOUT) from=400n to=450n
meas tran gate_v avg v(xcore.GATEP) from=400n to=450n
meas tran current avg i(Vpin) from=400n to=450n
let ron_pmos = (pin_v - rail_v) / current
let ron_nmos = -clamp_v / current
let ron = ron_pmos + ron_nmos
let current_ma = current * 1e3
echo "pin_current_ma = $&current_ma"
echo "pin_voltage_v = $&pin_v"
echo "gate_voltage_v = $&gate_v"
echo "ron_pmos_ohm = $&ron_pmos"
echo "ron_nmos_ohm = $&ron_nmos"
echo "ron_ohm = $&ron"
.endc
.end
