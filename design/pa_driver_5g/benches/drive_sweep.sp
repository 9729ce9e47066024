* pa_driver_5g: single-tone drive sweep at 5 GHz (a characterisation deck, not a sign-off
* bench; the p1db bench with its bracketing search is still to come).
* For each available input power P_av (dBm) of a 50 ohm source: the output power at 5 GHz
* from the fundamental of v(rfout) over the last 4 ns of a 20 ns run (20 periods, after
* 16 ns of settling: 8 times the bias network's slowest time constant), the largest VCE of
* Q2, the least VCE of Q1, and the mean supply current over the same window.
* Printed for drive k (k = 0 ...): pav_dbm_k, pout_dbm_k, vce2_max_v_k, vce1_min_v_k, idd_ma_k.
* Bench element, not part of the block: the tank inductor from LC to VDD, Q = 10 at 5 GHz.

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
.param pav_dbm = -30
Vs src 0 dc 0 sin(0 {sqrt(8*50*1e-3*exp(pav_dbm/10*2.302585093))} 5e9 0)
Rs1 src rfin 50
Rs2 rfout 0 50

.control
set drives = ( -30 -20 -16 -14 -12 -11 -10 -9 -8 -7 )
let k = 0
foreach d $drives
  alterparam pav_dbm = $d
  reset
  tran 5p 20n 0
  let ci = v(rfout)*cos(2*pi*5e9*time)
  let si = v(rfout)*sin(2*pi*5e9*time)
  let vce2 = v(lc) - v(xdut.c1)
  let vce1 = v(xdut.c1) - v(xdut.e1)
  let isup = -i(vdd)
  meas tran ca avg ci from=16n to=20n
  meas tran sa avg si from=16n to=20n
  meas tran v2 max vce2 from=16n to=20n
  meas tran v1 min vce1 from=16n to=20n
  meas tran ia avg isup from=16n to=20n
  let a1 = 2*sqrt(ca^2 + sa^2)
  let pout = 10*log10(a1^2/100/1e-3)
  let idd = ia*1000
  echo "pav_dbm_$&k = $d"
  echo "pout_dbm_$&k = $&pout"
  echo "vce2_max_v_$&k = $&v2"
  echo "vce1_min_v_$&k = $&v1"
  echo "idd_ma_$&k = $&idd"
  let k = k + 1
end
.endc
.end
