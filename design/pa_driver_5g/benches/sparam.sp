* pa_driver_5g: small-signal S-parameters, 50 ohm ports, 3.5 to 6.5 GHz

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
* bench element, not part of the block: the tank inductor, Q = 10 at 5 GHz
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
Vs1 src1 0 dc 0 ac 1
Rs1 src1 rfin 50
Vs2 src2 0 dc 0 ac 0
Rs2 src2 rfout 50
.options klu

.control
* Each port is 50 ohm to a 1 V AC source, so S11 = 2 V(RFIN) - 1 and S21 = 2 V(RFOUT) with
* port 1 driven; port 2 is driven in the second run.
ac lin 301 3.5e9 6.5e9
alter @vs1[acmag]=0
alter @vs2[acmag]=1
ac lin 301 3.5e9 6.5e9
let s11 = 2*ac1.v(rfin) - 1
let s21 = 2*ac1.v(rfout)
let s22 = 2*v(rfout) - 1
let s12 = 2*v(rfin)
let s11db = db(s11)
let s21db = db(s21)
let s22db = db(s22)
let delta = s11*s22 - s12*s21
let kf = (1 - abs(s11)^2 - abs(s22)^2 + abs(delta)^2) / (2*abs(s12*s21))
meas ac s11_db find s11db at=5e9
meas ac s21_db find s21db at=5e9
meas ac s11_worst_db max s11db from=4.75e9 to=5.25e9
meas ac s22_db find s22db at=5e9
meas ac s21_hi max s21db from=4e9 to=6e9
meas ac s21_lo min s21db from=4e9 to=6e9
meas ac k_min min kf from=3.5e9 to=6.5e9
let gain_ripple_db = s21_hi - s21_lo
print gain_ripple_db
.endc
.end
