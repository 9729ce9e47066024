* npn13G2 knee sweep: two instances of Nx = {nx} at the kit's hbt_{corner} corner, 27 C.
* `goulan tables` fills in the fields in braces from the main sweep (npn13g2_sweep.sp) and
* runs one deck a job (src/goulan/tables.py).
*
* At each current of the grid, both bases are held at the VBE that the main sweep needs for
* it at VCE = 1 V, and VCE runs from 1 V down to 0 in 10 mV steps (from the active region
* into saturation, each step from the last), emitters grounded. XK heats itself as the kit's
* model does, so its temperature falls with VCE along the slow sweep; XI has no
* self-heating and is held at the main sweep's temperature rise at that point (dtemp), as
* a collector swinging at 5 GHz, faster than the thermal time constant (rth cth, about
* 5 ns), sees it.
*   knee.dat: i(vak) i(vai) against VCE, appended to a point at a time     (Ic of XK, XI)
.lib cornerHBT.lib hbt_{corner}

Vb b 0 DC 0.8
Vc c 0 DC 1.0
Vak c ck DC 0
XK ck b 0 0 npn13G2 Nx={nx}
Vai c ci DC 0
XI ci b 0 0 npn13G2 Nx={nx} selft=0

.control
set wr_singlescale
set appendwrite
{knee_points}
echo points = {points}
quit
.endc
.end
