* pa_driver_5g: power-up from rest (second design review, case 1)

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
.param tramp=1n
* bench element, not part of the block: the tank inductor, Q = 10 at 5 GHz
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
Rs1 rfin 0 50
Rs2 rfout 0 50
.options klu

.control
* Every node starts at 0 V (uic) and VDD ramps up, once in 1 ns and once in 200 ns; the
* supply current at the end of each run is held to the operating point's.
op
let idd_op_ma = -i(vdd)*1000
tran 20p 60n uic
let isup = -i(vdd)
meas tran isup_fast_a avg isup from=50n to=60n
alterparam tramp=200n
reset
tran 100p 300n uic
let isup = -i(vdd)
meas tran isup_slow_a avg isup from=280n to=300n
let startup_fast_err_pct = 100*abs(tran1.isup_fast_a*1000 - op1.idd_op_ma)/op1.idd_op_ma
let startup_slow_err_pct = 100*abs(tran2.isup_slow_a*1000 - op1.idd_op_ma)/op1.idd_op_ma
let idd_ma = op1.idd_op_ma
echo "idd_op_ma = $&idd_ma"
echo "startup_fast_err_pct = $&startup_fast_err_pct"
echo "startup_slow_err_pct = $&startup_slow_err_pct"
.endc
.end
