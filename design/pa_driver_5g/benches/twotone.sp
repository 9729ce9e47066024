* pa_driver_5g: twotone bench, two coherent tones 5 MHz apart at 4.995 and 5.000 GHz.
* Each tone is -22 dBm available from the 50 ohm source (the project's row ip1db holds the
* input P1dB of every corner at least 10 dB above it). Both tones lie on the 5 MHz grid, so
* a 200 ns window holds whole periods of each (999 and 1000) and of the third-order
* products at 4.990 and 5.005 GHz. 15 ns of settling (five times the bias network's slowest
* time constant, 3.0 ns), then the 200 ns window on a uniform 2 ps grid with both ends.
* Step 2 ps and reltol 1e-5, fixed here: half of each moved OIP3 by less than 0.1 dB at tt
* (tests/test_large_signal_benches.py); a 4 ps step did not (OIP3 moved 0.2 dB with reltol).
* Written in the run folder: twotone_setup.txt (f1_hz, f2_hz, r_load_ohm, ptone_dbm) and
* twotone_0 (time, v(rfout), v(vdd), the supply current). The post script
* (python -m goulan.post twotone) prints oip3_dbm, the tone and IM3 powers.
* Bench element, not part of the block: the tank inductor from LC to VDD, Q = 10 at 5 GHz.

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
.param ptone_dbm = 0 f1 = 0 f2 = 0 rport = 50
.param atone = {sqrt(8*rport*1e-3*exp(ptone_dbm/10*2.302585093))}
Vs1 src1 0 dc 0 sin(0 {atone} {f1} 0)
Vs2 src src1 dc 0 sin(0 {atone} {f2} 0)
Rs1 src rfin {rport}
Rs2 rfout 0 {rport}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* the settings: each is set in the circuit by alterparam and written for the post script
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
* after the reset, which restores the circuit's options
option reltol=1e-5
tran 2p 215n 15n
linearize
let vrfout = v(rfout)
let vsup = v(vdd)
let isup = -i(vdd)
wrdata twotone_0 vrfout vsup isup
quit
.endc
.end
