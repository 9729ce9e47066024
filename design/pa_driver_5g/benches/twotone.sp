* pa_driver_5g: twotone bench, two coherent tones at 4.995 and 5.000 GHz, -22 dBm each

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
* bench element, not part of the block: the tank inductor, Q = 10 at 5 GHz
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
.param ptone_dbm = 0 f1 = 0 f2 = 0 rport = 50
.param atone = {sqrt(8*rport*1e-3*exp(ptone_dbm/10*2.302585093))}
Vs1 src1 0 dc 0 sin(0 {atone} {f1} 0)
Vs2 src src1 dc 0 sin(0 {atone} {f2} 0)
Rs1 src rfin {rport}
Rs2 rfout 0 {rport}
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set f1 = 4.995e9
set f2 = 5.000e9
set rport = 50
set ptone = -22
echo f1_hz = $f1 > twotone_setup.txt
echo f2_hz = $f2 >> twotone_setup.txt
echo r_load_ohm = $rport >> twotone_setup.txt
echo ptone_dbm = $ptone >> twotone_setup.txt
alterparam f1 = $f1
alterparam f2 = $f2
alterparam rport = $rport
alterparam ptone_dbm = $ptone
reset
save v(rfout) v(vdd) vdd#branch
* After the reset, which restores the circuit's options. IM3 needs reltol 1e-5 and a step
* of 5 ps at most (8 ps moves OIP3 by 0.11 dB). The 200 ns window is one common period of
* both tones and products, after 15 ns of settling (three times the kit's self-heating
* time constant).
option reltol=1e-5
tran 5p 215n 15n 5p
linearize
let vrfout = v(rfout)
let vsup = v(vdd)
let isup = -vdd#branch
wrdata twotone_0 vrfout vsup isup
quit
.endc
.end
