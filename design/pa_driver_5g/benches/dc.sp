* pa_driver_5g: operating point

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
* bench element, not part of the block: the tank inductor, Q = 10 at 5 GHz
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
Rs1 rfin 0 50
Rs2 rfout 0 50
.options klu

.control
op
let idd_ma = -i(vdd)*1000
let vce_q1_v = v(xdut.c1) - v(xdut.e1)
let vce_q2_v = v(lc) - v(xdut.c1)
let vce_min_v = vce_q1_v + (vce_q2_v - vce_q1_v)*(vce_q2_v lt vce_q1_v)
let vce_qr_v = v(xdut.ref) - v(xdut.er)
let vce_qsh_v = v(xdut.cas)
let vb1_v = v(xdut.b1)
let ve1_v = v(xdut.e1)
let vref_v = v(xdut.ref)
let vcas_v = v(xdut.cas)
let vm_v = v(xdut.m)
let vns_v = v(xdut.ns)
let vsu_v = v(xdut.su)
let ver_v = v(xdut.er)
* The largest voltage between two terminals of each sg13_lv device, from its four nets as
* the schematic gives them (a test holds this list to the netlist).
let q = vector(4)
let span = vector(9)
* MP1 (d g s b = pg pg VDD VDD)
let q[0] = v(xdut.pg)
let q[1] = v(xdut.pg)
let q[2] = v(vdd)
let q[3] = v(vdd)
let span[0] = vecmax(q) - vecmin(q)
* MP2 (d g s b = nx pg VDD VDD)
let q[0] = v(xdut.nx)
let q[1] = v(xdut.pg)
let q[2] = v(vdd)
let q[3] = v(vdd)
let span[1] = vecmax(q) - vecmin(q)
* MP3 (d g s b = ref pg VDD VDD)
let q[0] = v(xdut.ref)
let q[1] = v(xdut.pg)
let q[2] = v(vdd)
let q[3] = v(vdd)
let span[2] = vecmax(q) - vecmin(q)
* MN1 (d g s b = nb nb VSS VSS)
let q[0] = v(xdut.nb)
let q[1] = v(xdut.nb)
let q[2] = 0
let q[3] = 0
let span[3] = vecmax(q) - vecmin(q)
* MN1b (d g s b = nx nx nb VSS)
let q[0] = v(xdut.nx)
let q[1] = v(xdut.nx)
let q[2] = v(xdut.nb)
let q[3] = 0
let span[4] = vecmax(q) - vecmin(q)
* MN2 (d g s b = pg nb ns VSS)
let q[0] = v(xdut.pg)
let q[1] = v(xdut.nb)
let q[2] = v(xdut.ns)
let q[3] = 0
let span[5] = vecmax(q) - vecmin(q)
* MNs (d g s b = su nb VSS VSS)
let q[0] = v(xdut.su)
let q[1] = v(xdut.nb)
let q[2] = 0
let q[3] = 0
let span[6] = vecmax(q) - vecmin(q)
* MNi (d g s b = pg su VSS VSS)
let q[0] = v(xdut.pg)
let q[1] = v(xdut.su)
let q[2] = 0
let q[3] = 0
let span[7] = vecmax(q) - vecmin(q)
* MNd (d g s b = m nb VSS VSS)
let q[0] = v(xdut.m)
let q[1] = v(xdut.nb)
let q[2] = 0
let q[3] = 0
let span[8] = vecmax(q) - vecmin(q)
let mos_vmax_v = vecmax(span)
print idd_ma vce_q1_v vce_q2_v vce_min_v vce_qr_v vce_qsh_v vb1_v ve1_v vref_v vcas_v vm_v vns_v vsu_v ver_v
print mos_vmax_v
.endc
.end
