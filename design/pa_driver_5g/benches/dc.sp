* pa_driver_5g: operating point
* Prints idd_ma (quiescent supply current, bias included) and the bias of each HBT
* group: collector-emitter voltages and the inner node voltages the sizing uses.
* Bench element, not part of the block: the tank inductor from LC to VDD (its series
* R carries DC, as it does in the other benches).

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
Rs1 rfin 0 50
Rs2 rfout 0 50

.control
op
let idd_ma = -i(vdd)*1000
let vce_q1_v = v(xdut.c1) - v(xdut.e1)
let vce_q2_v = v(lc) - v(xdut.c1)
let vce_qr_v = v(xdut.ref) - v(xdut.er)
let vb1_v = v(xdut.b1)
let ve1_v = v(xdut.e1)
let vref_v = v(xdut.ref)
let vcas_v = v(xdut.cas)
print idd_ma vce_q1_v vce_q2_v vce_qr_v vb1_v ve1_v vref_v vcas_v
.endc
.end
