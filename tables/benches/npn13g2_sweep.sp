* npn13G2 device table sweep: one instance of Nx = {nx} at the kit's hbt_{corner} corner, 27 C.
* `goulan tables` fills in the fields in braces and runs one deck a job (src/goulan/tables.py).
*
* Main sweep, at each VCE and each collector current of the grid:
*   the emitter is fed from Vs through Rdrv, sized for a 2 V drop at the point's current,
*   the base sits at 0 V through Vp1, and the collector (Ec, Vvce) and the substrate (Es)
*   follow the emitter, so VCE is exact and the substrate sits at the emitter as in the
*   block. Five more operating points each move Vs so that the current through Rdrv would
*   be the grid's current plus the base current at the last operating point; each step shrinks the error by the
*   ratio of the emitter's dynamic resistance to Rdrv (under 0.2 on this grid), so Ic lands
*   within 1e-3 of the grid's current (the generator checks it). The 1 F capacitor holds
*   the emitter at AC ground; Vp1 (base), Vp2 (collector) and Vsub (substrate) drive the
*   terminals one at a time for the Y parameters.
*   op.dat:   v(e) i(vp2) i(vp1) v(xq.t)            (-VBE, -Ic, -Ib, temperature rise in K)
*   ac1.dat:  i(vp1) i(vp2), base driven, 100 MHz to 100 GHz, 5 points a decade (-y11, -y21)
*   ac2.dat:  i(vp1) i(vp2), collector driven, 1 GHz                        (-y12, -y22)
*   ac3.dat:  i(vsub), substrate driven, 1 GHz                              (-y_ss)
*   The knees come from a second deck, tables/benches/npn13g2_knee.sp, at the VBE and the
*   temperature rise v(xq.t) this deck finds at VCE = 1 V.
* Every file is appended to (appendwrite); the generator counts its lines. The plots of
* each point are destroyed once written, which keeps ngspice's run time linear in the points.
.lib cornerHBT.lib hbt_{corner}

Vp1 b 0 DC 0 AC 0
Rdrv e s 1e5
Vs s 0 DC -2.8
Cbig e 0 1
Ec cx 0 e 0 1
Vvce cs cx DC 1.0
Vp2 c cs DC 0 AC 0
Es sx 0 e 0 1
Vsub sub sx DC 0 AC 0
XQ c b e sub npn13G2 Nx={nx}

.control
set wr_singlescale
set appendwrite
foreach vce {vce_list}
  alter vvce dc = $vce
  foreach it {ic_list}
    let rdrv_now = 2 / $it
    alter rdrv = $&rdrv_now
    alter vs dc = -2.8
    op
    repeat 5
      let vs_now = v(e) - 2 + 2 * i(vp1) / $it
      alter vs dc = $&vs_now
      op
    end
    wrdata op.dat v(e) i(vp2) i(vp1) v(xq.t)
    alter vp1 ac = 1
    ac dec 5 1e8 1e11
    wrdata ac1.dat i(vp1) i(vp2)
    alter vp1 ac = 0
    alter vp2 ac = 1
    ac lin 1 1e9 1e9
    wrdata ac2.dat i(vp1) i(vp2)
    alter vp2 ac = 0
    alter vsub ac = 1
    ac lin 1 1e9 1e9
    wrdata ac3.dat i(vsub)
    alter vsub ac = 0
    destroy all
  end
end
echo points = {points}
quit
.endc
.end
