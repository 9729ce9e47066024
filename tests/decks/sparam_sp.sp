* pa_driver_5g: S-parameters by ngspice's .sp analysis (the second method for the
* sparam bench's S21 and S11). Same bench elements as benches/sparam.sp; the ports are
* ngspice port sources of 50 ohm.

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 301 3.5e9 6.5e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
meas sp sp_s21_db find s21db at=5e9
meas sp sp_s11_db find s11db at=5e9
.endc
.end
