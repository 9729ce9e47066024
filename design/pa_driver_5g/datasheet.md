# pa_driver_5g: datasheet

A 5 GHz cascode SiGe HBT driver stage on IHP SG13G2 (npn13G2, rppd, cap_cmim), 1.5 V,
50 ohm ports RFIN and RFOUT, tank inductor from LC to VDD on the board (benches: 1.3 nH with
4.08 ohm in series, Q = 10 at 5 GHz). Bias from an rppd reference into a degenerated
npn13G2 mirror (a stand-in until the CMOS reference).

**Not signed off.** The run below ends `SIGNOFF OPEN`: every row that failed is in
`signoff/pending` (the p1db and twotone benches are not built). Only `SIGNOFF PASS` is a
sign-off.

## The run

`make signoff` (`signoff run signoff/pa_driver_5g.toml`, signoff 1.6c) at commit 931755a,
on the extracted netlist (Magic, parasitics "rc"), seven corners at 1.5 V and 27 C and 40
mismatch samples at tt. Wall time 34.6 s and CPU time 168.1 s user + 8.3 s system on an
8-core machine, faults included (finding R8: the budget is 180 CPU-minutes for the whole
run). Held to two cores (`taskset -c 0,1 bash .ci/run` in a clean clone at commit 6af25a4),
the sign-off took 86 s of wall time and 158 s + 7 s of CPU time, and the whole CI run 2 min 15 s.
Again at commit 148a199, with the equations, the device tables and the typ table's regeneration
in pytest: the whole CI run 2 min 10 s (pytest 32 s, the sign-off 74 s of wall time and
134 s + 7 s of CPU time).

| check | result |
|---|---|
| drc (the kit's KLayout deck) | pass, no violation |
| lvs (Magic and netgen) | pass, 25 devices and 5 ports match |
| pex | pass, 368 fF and 364 resistors of wiring; area 21,407 um2 |
| faults | pass: short_rref caught by row idd, short_rf by row s21 |
| spec | open: the rows below met; op1db, oip3, idd_p1db, vce_peak, op1db_mc, idd_p1db_mc, vce_peak_mc not measured (pending) |

## Figures, extracted netlist

| row | limit | tt | slow | fast | slow_capfast | fast_capslow | sf, fs |
|---|---|---|---|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 13.65 | 12.67 | 14.58 | 12.96 | 14.36 | 13.65 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.75 | -10.85 | -14.16 | -10.73 | -15.69 | -12.75 |
| I_dd quiescent (mA) | <= 12 | 9.51 | 8.41 | 10.75 | 8.41 | 10.75 | 9.51 |
| flatness, 4 to 6 GHz (dB, stretch) | <= 2 | 0.60 | 0.94 | 0.52 | 0.51 | 0.68 | 0.60 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.14 | 0.14 | 0.15 | 0.12 | 0.17 | 0.14 |
| power-up, 200 ns ramp (% of I_dd) | <= 2 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 |

| row over 40 mismatch samples at tt | limit | least | greatest |
|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 12.86 | 14.30 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -13.10 | -12.20 |
| I_dd quiescent (mA) | <= 12 | 8.07 | 10.94 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.12 | 0.16 |

The specification gained the rows s11_mc and idd_p1db_mc after the run above. The S11 row
over 40 samples comes from `signoff run signoff/pa_driver_5g.toml` at commit 6893491 with
the new specification copied in (the same design; the worst figure of each other row
equals the one above);
idd_p1db_mc waits for the p1db bench.

The sf and fs corners move only the MOS models, and the block has no MOS yet, so they
equal tt. The power-up rows are the project's own (second design review, case 1).

## Large signal (schematic, characterisation deck; not signed)

From `benches/drive_sweep.sp` on the schematic netlist (`pytest -s tests/test_drive_sweep.py`),
read at each corner's own 1 dB compression: OP1dB +4.0 dBm tt, +2.3 dBm slow, +5.5 dBm fast;
largest VCE of Q2 1.27 / 1.20 / 1.37 V; least VCE of Q1 0.421 / 0.414 / 0.412 V; I_dd
11.4 / 9.8 / 13.1 mA. The last is over the 12 mA limit at the fast corner; the p1db bench
(pending) is to judge it on the extracted netlist.

Figures beside the hand sizing: `README.md`, step 7.
