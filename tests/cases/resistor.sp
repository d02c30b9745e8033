Resistor between the tank pins, fed by a 13.56 MHz sine
* A 2.6 V differential peak into 1 kohm takes 3.38 mW. The rail source, at
* 1.812 V with 5 mV of ripple, gives 1.36807 mW to 2.4 kohm.
Vp tankp 0 dc 0 sin(1.3 1.3 13.56meg)
Vn tankn 0 dc 0 sin(1.3 -1.3 13.56meg)
Vacp tankp ACP 0
Vacn tankn ACN 0
R1 ACP ACN 1k
Vrail VOUT 0 dc 0 sin(1.812 0.005 27.12meg)
Vout VOUT rail 0
Rload rail 0 2.4k

.csparam stop_time=6u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n $&stop_time 0 0.5n

let acp = v(acp)
let acn = v(acn)
let vout = v(vout)
let iacp = i(vacp)
let iacn = i(vacn)
let iout = i(vout)
let iload = i(vout)
wrdata record.txt acp acn vout iacp iacn iout iload

let window_start = stop_time - 54/13.56e6
echo "frequency 13.56e6" > meta.txt
echo "window_start $&window_start" >> meta.txt
echo "window_stop $&stop_time" >> meta.txt
echo "target_rail 1.8" >> meta.txt
.endc
.end
