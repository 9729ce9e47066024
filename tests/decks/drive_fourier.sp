* pa_driver_5g: one drive of benches/drive_sweep.sp (P_av = -10 dBm), its fundamental from
* ngspice's fourier command: the second method for the drive sweep's output power.

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
Vs src 0 dc 0 sin(0 0.2 5e9 0)
Rs1 src rfin 50
Rs2 rfout 0 50

.control
tran 5p 20n 0
fourier 5e9 v(rfout)
.endc
.end
