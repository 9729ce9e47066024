* pa_driver_5g: p1db bench, a single tone at 5 GHz swept over a fixed list of drives.
* For each available input power P_av of the 50 ohm source (the list below: one small-signal
* drive and seven around compression at every corner, 1 dB apart) one transient run from
* the operating point: 15 ns of settling (five times the bias network's slowest time
* constant, 3.0 ns at the cascode base; hand sizing, step 6) and then a window of exactly
* 10 periods (2 ns), written on a uniform 4 ps grid with both of its ends. Every drive runs
* in this one ngspice run (alterparam and reset). Step: 4 ps, the largest that the
* convergence case accepts (tests/test_large_signal_benches.py: against 1 ps, OP1dB within
* 0.1 dB and every VCE within 5 mV).
* Written in the run folder: p1db_setup.txt (f0_hz, r_load_ohm, drives_dbm) and p1db_K for
* drive K: time, pav, v(src), v(rfin), v(rfout), v(vdd), the supply current, and the nodes
* of every HBT's VCE (Q2: lc - c1, Q1: c1 - e1, Qr: ref - er). The post script
* (python -m goulan.post p1db) prints op1db_dbm, idd_ma, vce_peak_v, vce_min_v, pae_pct,
* gain_ss_db and more.
* Bench element, not part of the block: the tank inductor from LC to VDD, Q = 10 at 5 GHz
* (1.3 nH with 4.0841 ohm in series; the series R also carries the DC current, about 35 mV).

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
.param pav_dbm = 0 f0 = 0 rport = 50
Vs src 0 dc 0 sin(0 {sqrt(8*rport*1e-3*exp(pav_dbm/10*2.302585093))} {f0} 0)
Rs1 src rfin {rport}
Rs2 rfout 0 {rport}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* the settings: each is set in the circuit by alterparam and written for the post script
set f0 = 5e9
set rport = 50
set drives = ( -30 -12 -11 -10 -9 -8 -7 -6 )
echo f0_hz = $f0 > p1db_setup.txt
echo r_load_ohm = $rport >> p1db_setup.txt
echo drives_dbm = $drives >> p1db_setup.txt
alterparam f0 = $f0
alterparam rport = $rport
let k = 0
foreach d $drives
  alterparam pav_dbm = $d
  reset
  tran 4p 17n 15n
  linearize
  let pav = time*0 + $d
  let vsrc = v(src)
  let vrfin = v(rfin)
  let vrfout = v(rfout)
  let vsup = v(vdd)
  let isup = -i(vdd)
  let vlc = v(lc)
  let vc1 = v(xdut.c1)
  let ve1 = v(xdut.e1)
  let vref = v(xdut.ref)
  let ver = v(xdut.er)
  wrdata p1db_$&k pav vsrc vrfin vrfout vsup isup vlc vc1 ve1 vref ver
  destroy all
  let k = k + 1
end
quit
.endc
.end
