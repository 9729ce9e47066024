# pa_driver_5g: datasheet

A 5 GHz cascode SiGe HBT driver stage on IHP SG13G2 (npn13G2, rppd, cap_cmim), 1.5 V,
50 ohm ports RFIN and RFOUT, tank inductor from LC to VDD on the board (benches: 1.3 nH with
4.08 ohm in series, Q = 10 at 5 GHz). Bias from an rppd reference into a degenerated
npn13G2 mirror (a stand-in until the CMOS reference), re-sized after the large-signal benches
(hand sizing, "The large-signal re-size").

**Signed off, for the rows the sign-off configuration holds today.** The run below ends
`SIGNOFF PASS`: every row of the specification is met at every corner on the extracted
netlist and over 40 mismatch samples, the project's rows included. The project's own list
`signoff/pending` still holds the parts of the plan not built yet (the CMOS reference, the
operating-range and MOS rows, the sizing tool, the layout rule scripts, the hand-over views),
so no release is cut. The bias is still the rppd stand-in; no current figure below is yet
the CMOS reference's.

## The run

`bash .ci/run` (it runs `make test`: pytest, the layout, the layout checks, `signoff run
signoff/pa_driver_5g.toml`, signoff 1.6c) in a clean clone at commit 7084632, held to two
cores (`taskset -c 0,1`), on the extracted netlist (Magic, parasitics "rc"), seven corners at
1.5 V and 27 C and 40 mismatch samples at tt. The whole CI run took 25 min 12 s of wall
time (37 min 32 s of CPU); pytest 229 s (the layout checks' drawn cases 155 s of it); the
layout build and its checks about 6 min 40 s, most of it `lu_b`; the sign-off 881 s of wall time and
1633 s + 28 s of CPU time, faults included (finding R8: the budget is 180 CPU-minutes for
the whole run; the large-signal issue aimed at 30 minutes on two cores). Other work ran on
the machine's other cores meanwhile; this is not a real 2-core machine. `lu_b` was made
faster after this run (5 min 43 s to 2 min 31 s on one core, the same figures: quick 64-gon
discs decide its distance tests before the 512-gon is drawn). With it, the same CI run at
commit 0335b32 took 20 min 3 s (pytest 235 s, the sign-off 808 s of wall time), SIGNOFF PASS
again; its layout checks printed the same figures, and the stretch figures it printed agree
with the run above to 0.0001 (PAE 9.2024 % at slow, flatness 0.8853 dB). The run
before the guard rings (commit a6b3066) took 13 min 7 s.

| check | result |
|---|---|
| drc (the kit's KLayout deck) | pass, no violation |
| lvs (Magic and netgen) | pass, 25 devices and 5 ports match |
| pex | pass; area 42,008 um2 (the standing RE of 116 um made the block taller) |
| faults | pass, 7 of 7: short_rref caught by row idd, short_rf by row s21, halve_emitters by row op1db, open_cascode_via by LVS, narrow_emitter_contact by DRC; p1db_wrong_edge and oip3_better_product by the post scripts' own tests |
| spec | pass, 20 of 20 rows |
| layout checks (the project's own) | pass: guard_rings 9 of 9, LU.b 2.100 um, wide_space no place under a rule |

## Figures, extracted netlist

| row | limit | tt | slow | fast | slow_capfast | fast_capslow |
|---|---|---|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 13.30 | 12.40 | 14.14 | 12.62 | 13.98 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.37 | -11.12 | -12.92 | -10.71 | -14.12 |
| I_dd quiescent (mA) | <= 12 | 8.06 | 7.28 | 8.94 | 7.28 | 8.94 |
| OP1dB (dBm) | >= 0 | +2.51 | +0.89 | +4.21 | +1.22 | +3.94 |
| OIP3, -22 dBm a tone (dBm) | >= 10 | 12.79 | 11.24 | 14.44 | 11.61 | 14.11 |
| I_dd at the P1dB drive (mA) | <= 12 | 9.50 | 8.33 | 11.00 | 8.33 | 11.01 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.214 | 1.166 | 1.290 | 1.190 | 1.255 |
| least VCE at the P1dB drive, Q1 and Q2 (V; project row) | >= 0.4 | 0.432 | 0.419 | 0.430 | 0.418 | 0.440 |
| of which Q1 / Q2 (V) | | 0.431 / 0.549 | 0.419 / 0.649 | 0.438 / 0.430 | 0.418 / 0.636 | 0.440 / 0.444 |
| input P1dB (dBm; project row) | >= -12 | -9.78 | -10.49 | -8.90 | -10.38 | -9.02 |
| small-signal gain of the p1db sweep (dB) | | 13.28 | 12.37 | 14.12 | 12.60 | 13.96 |
| PAE at the P1dB drive (%, stretch) | >= 8 | 11.8 | 9.2 | 15.3 | 10.0 | 14.3 |
| flatness, 4 to 6 GHz (dB, stretch) | <= 2 | 0.53 | 0.89 | 0.69 | 0.69 | 0.64 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.14 | 0.12 | 0.15 | 0.11 | 0.17 |
| power-up, 200 ns ramp (% of I_dd) | <= 2 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 |

The sf and fs corners move only the MOS models, and the block has no MOS yet, so every
figure there equals tt. The power-up, least-VCE and input-P1dB rows are the project's own
(second design review, cases 1 and 4; the last holds the twotone bench's drive at least
10 dB below compression). OIP3 per product: the lower and upper IM3 differ by less than
0.01 dB at every corner (IM3 -52.2 dBm at tt for a tone of -8.87 dBm out).

| row over 40 mismatch samples at tt | limit | least | greatest |
|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 12.03 | 14.20 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.51 | -12.00 |
| I_dd quiescent (mA) | <= 12 | 6.72 | 9.36 |
| OP1dB (dBm) | >= 0 | +1.09 | +3.50 |
| I_dd at the P1dB drive (mA) | <= 12 | 8.10 | 10.78 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.151 | 1.271 |
| least VCE at the P1dB drive (V; project row) | >= 0.4 | 0.414 | 0.451 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.12 | 0.16 |

The thinnest margins: S21 over the 40 samples (**0.03 dB**), the least VCE at slow_capfast
and over the samples (18 mV and 14 mV), the worst S11 at slow_capfast (0.71 dB), OP1dB at
slow (0.89 dB). The guard rings cost 0.12 to 0.17 dB of S21 and 0.15 dB of OP1dB at every
corner against the run at a6b3066 (S21 over the samples 12.20 dB then): the quiescent current
fell 3 % (8.31 to 8.06 mA at tt; ref and b1 sit 2 mV lower in the dc bench), which the
extracted netlists' device lines and e1, b1 and ref wiring do not explain, since those are
equal in both; the VSS wiring gained 174 resistors. The cause is not found yet; the CMOS
reference of the next issue sets the current anew, and its sizing must restore S21's margin.

## The layout checks (the project's own, on every build)

`make layout-checks` runs three KLayout scripts (`design/pa_driver_5g/layout/checks`) on the
built GDS, in the run above:

- `guard_rings`: every npn13G2 (9 of 9) stands in a closed Activ+pSD ring with a contact row
  under Metal1 on each side (Q1: 14, 14, 21 and 21 contacts left, right, bottom, top; Q2
  alike, 12 to 16 on the sides; Qr 15, 13, 10, 15), its Metal1 on VSS.
- `lu_b` (rule LU.b, 20 um): the farthest N+ (a collector strip) lies 2.100 um from a
  contacted substrate tie; before the rings, 128.72 um (Q2) and 121.61 um (Q1, Qr), with
  only the rail's ptap contacted.
- `wide_space` (the kit's spaces beside wide lines): least space Metal1 0.300 um (rule
  0.22), Metal2 0.250 um (0.24), Metal3 and Metal4 0.250 um (0.24), Metal5 0.745 um; no line
  wider than 10 um on Metal1 to Metal5 beside another within 0.6 um, no TopMetal2 wider than
  5 um. The first layout with rings had Metal1 0.200 um between the b1 stack and Q1_0's ring,
  which the kit's deck passed and this script did not; the stack was narrowed.

Their drawn cases and second methods (a hand LU.b distance, KLayout's DRC engine for one
space) are in `tests/test_layout_checks.py`.

## The large-signal benches

- `benches/p1db.sp`: a single tone at 5 GHz from the 50 ohm source, drives -30 (the
  small-signal gain) and -12 to -6 dBm in 1 dB steps, each run from the operating point
  with 15 ns of settling (five times the cascode base's 3.0 ns) and a window of 10 periods
  at 4 ps, all in one ngspice run. The post script (`python -m goulan.post p1db`)
  interpolates the 1 dB crossing between the two drives that bracket it and reads every
  figure at that drive; a sweep that never compresses or compresses at its second drive
  gives no figure.
- `benches/twotone.sp`: tones at 4.995 and 5.000 GHz, -22 dBm each, 15 ns of settling and a
  200 ns window (whole periods of both tones and of both products) at 2 ps, reltol 1e-5.
  OIP3 is the lesser of the two products' intercepts.
- Every tone power comes from an FFT (`goulan.spectrum`) and is held in each run against a
  least-squares fit on the known frequencies (`goulan.fourier_fit`); in the run above the
  two differ by less than 1e-14 dB in the p1db runs and 1e-10 dB in the twotone runs (the post script fails a run past
  0.05 dB).
- Convergence and second methods (`tests/test_large_signal_benches.py`, on the schematic
  netlist at tt; they pass in the CI run above, and the figures are those the same tests
  print with `pytest -s` on two cores at the same design and benches): OP1dB 2.687 dBm at the bench's 4 ps
  and 2.723 dBm at 1 ps (every VCE within 5 mV); OIP3 12.935 dBm at 2 ps and reltol 1e-5
  and 12.937 dBm at 1 ps and 5e-6; IM3 slope 2.998 between -27 and -22 dBm a tone; the
  fundamental of the -8 dBm drive within 0.05 dB of ngspice's own `fourier`. A 4 ps
  twotone step was not accepted: OIP3 moved by 0.2 dB with reltol at tt (extracted netlist,
  a study run before the bench was fixed).

## Wire resistance to the HBTs (own estimate; the sign-off extracts none)

The sign-off's Magic extraction joins every npn13G2 pin to its net's label node with no
wire resistance (its pex note). The estimate of each pin's wiring from the drawn layout,
with the kit's sheet and via resistances, and the sparam and p1db runs at tt and slow with
those resistors added are in *pa_driver_5g: wire resistance to the npn13G2 pins* (with the
script that holds its arithmetic). The row stays open in
`signoff/pending` with a reason that starts 'tool:'. Per instance, by hand from the drawn
widths, lengths and via counts: Q1 collector 1.05 ohm, base 1.63 to 2.01 ohm, emitter
0.08 ohm (0.28 ohm to its own RE); Q2 collector 2.06 to 2.17 ohm, base 0.37 to 29.4 ohm (the
cas line joins the four bases on 0.24 um of Metal1), emitter 0.09 ohm; Qr 0.58 / 0.55 /
0.14 ohm. The same sign-off folders (commit a6b3066) run again with one resistor a pin added
(and, as a bound, the npn13G2 cell's own emitter vias too):

| corner | figure | sign-off | with the wiring | bound |
|---|---|---|---|---|
| tt | S21 at 5 GHz (dB) | 13.446 | 13.430 | 13.324 |
| tt | worst S11 (dB) | -12.379 | -12.360 | -12.269 |
| tt | OP1dB (dBm) | 2.656 | 2.593 | 2.497 |
| tt | I_dd at P1dB (mA) | 9.717 | 9.680 | 9.616 |
| tt | largest / least VCE (V) | 1.2232 / 0.4294 | 1.2211 / 0.4294 | 1.2174 / 0.4282 |
| slow | S21 at 5 GHz (dB) | 12.519 | 12.504 | 12.409 |
| slow | worst S11 (dB) | -11.147 | -11.120 | -11.019 |
| slow | OP1dB (dBm) | 1.012 | 0.953 | 0.882 |
| slow | I_dd at P1dB (mA) | 8.486 | 8.461 | 8.420 |
| slow | largest / least VCE (V) | 1.1730 / 0.4165 | 1.1715 / 0.4165 | 1.1693 / 0.4153 |

Every figure stays inside its limit. The benches read VCE at the label nodes; at Q1's own
pins the least VCE is lower by the drop in its collector and emitter wiring, about 0.412 V
at slow by hand (0.408 V with the cell's vias), not simulated. Magic's extraction, for its
part, puts 0.48 to 0.62 ohm between the e1 label and each RE where the drawing gives
0.20 ohm (it takes each 116 um contact row as one node), so the signed netlist holds more
emitter resistance than the drawing, not less.

Figures beside the hand sizing: *pa_driver_5g: hand sizing*, step 7. The design-review
findings and what covers each: *Design review: findings and what covers each*.
