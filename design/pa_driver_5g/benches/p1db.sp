* pa_driver_5g: p1db bench, a single tone at 5 GHz and a search for 1 dB of compression

Xdut rfin rfout lc vdd 0 pa_driver_5g
VDD vdd 0 {vdd}
* bench element, not part of the block: the tank inductor, Q = 10 at 5 GHz
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
.param pav_dbm = 0 f0 = 0 rport = 50
Vs src 0 dc 0 sin(0 {sqrt(8*rport*1e-3*exp(pav_dbm/10*2.302585093))} {f0} 0)
Rs1 src rfin {rport}
Rs2 rfout 0 {rport}
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set f0 = 5e9
set rport = 50
alterparam f0 = $f0
alterparam rport = $rport
set drives = ( )
let k = 0

* SMALL-SIGNAL DRIVE
* At -30 dBm the supply current stays within 0.01 % of the operating point, so no heat
* moves and 5 ns settles the coupling network (the gain within 0.001 dB of a 15 ns settle).
let d = -30
let settle = 5n
let compression = 0
let gain_ss = 0
let runs = 1

* SEARCH
* Integer drives 1 dB apart, from a start scaled from tt's input P1dB (-9.65 dBm at 8.49 mA)
* with the quiescent current, up while the gain is compressed less than 1 dB and down
* while it is compressed more, until two neighbours bracket the crossing: at most 12 drives.
let below = -100
let above = 100
let next = 0
while runs <= 12
  alterparam pav_dbm = $&d
  reset
  save v(src) v(rfin) v(rfout) v(vdd) vdd#branch v(lc) v(xdut.c1) v(xdut.e1) v(xdut.ref) v(xdut.er) v(xdut.cas)
  let stop = settle + 2n
  tran 5p $&stop $&settle
  linearize
  let last = length(time) - 2
  let vout = v(rfout)[0,last]
  let wt = 2*pi*$f0*time[0,last]
  let a_re = 2*mean(vout*cos(wt))
  let a_im = 2*mean(vout*sin(wt))
  let pout = 10*log10((a_re^2 + a_im^2)/(2*$rport)/1e-3)
  let pav = time*0 + d
  let vsrc = v(src)
  let vrfin = v(rfin)
  let vrfout = v(rfout)
  let vsup = v(vdd)
  let isup = -vdd#branch
  let vlc = v(lc)
  let vc1 = v(xdut.c1)
  let ve1 = v(xdut.e1)
  let vref = v(xdut.ref)
  let ver = v(xdut.er)
  let vcas = v(xdut.cas)
  wrdata p1db_$&k pav vsrc vrfin vrfout vsup isup vlc vc1 ve1 vref ver vcas
  set drives = ( $drives $&d )
  let k = k + 1
  if d = -30
    let gain_ss = pout - d
    let iq = mean(isup[0,last])
    let next = floor(-9.65 + 20*log10(iq/8.49m) + 0.5)
    * Three times the kit's self-heating time constant (5.0 ns): the drives above move heat.
    let settle = 15n
  else
    let compression = gain_ss - (pout - d)
    if compression < 1
      let below = d
      let next = d + 1
    else
      let above = d
      let next = d - 1
    end
  end
  destroy all
  if above - below = 1
    break
  end
  if next < -25 | next > 5
    break
  end
  let d = next
  let runs = runs + 1
end
echo f0_hz = $f0 > p1db_setup.txt
echo r_load_ohm = $rport >> p1db_setup.txt
echo drives_dbm = $drives >> p1db_setup.txt
quit
.endc
.end
