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

`bash .ci/run` (it runs `make test`: pytest, the layout, `signoff run
signoff/pa_driver_5g.toml`, signoff 1.6c) in a clean clone at commit a6b3066, held to two
cores (`taskset -c 0,1`), on the extracted netlist (Magic, parasitics "rc"), seven corners at
1.5 V and 27 C and 40 mismatch samples at tt. The whole CI run took 13 min 7 s of wall
time (22 min 53 s of CPU); pytest 73 s; the sign-off 684 s of wall time and 1231 s + 22 s
of CPU time, faults included (finding R8: the budget is 180 CPU-minutes for the whole run;
the large-signal issue aimed at 30 minutes on two cores). Other work ran on the machine's
other cores meanwhile; this is not a real 2-core machine.

| check | result |
|---|---|
| drc (the kit's KLayout deck) | pass, no violation |
| lvs (Magic and netgen) | pass, 25 devices and 5 ports match |
| pex | pass; area 42,008 um2 (the standing RE of 116 um made the block taller) |
| faults | pass: short_rref caught by row idd, short_rf by row s21, halve_emitters by row op1db; p1db_wrong_edge and oip3_better_product by the post scripts' own tests |
| spec | pass, 20 of 20 rows |

## Figures, extracted netlist

| row | limit | tt | slow | fast | slow_capfast | fast_capslow |
|---|---|---|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 13.45 | 12.52 | 14.31 | 12.74 | 14.15 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.38 | -11.15 | -12.92 | -10.71 | -14.13 |
| I_dd quiescent (mA) | <= 12 | 8.31 | 7.47 | 9.26 | 7.47 | 9.26 |
| OP1dB (dBm) | >= 0 | +2.66 | +1.01 | +4.37 | +1.35 | +4.09 |
| OIP3, -22 dBm a tone (dBm) | >= 10 | 13.07 | 11.48 | 14.75 | 11.85 | 14.41 |
| I_dd at the P1dB drive (mA) | <= 12 | 9.72 | 8.49 | 11.27 | 8.49 | 11.28 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.223 | 1.173 | 1.301 | 1.197 | 1.266 |
| least VCE at the P1dB drive, Q1 and Q2 (V; project row) | >= 0.4 | 0.429 | 0.417 | 0.426 | 0.416 | 0.438 |
| of which Q1 / Q2 (V) | | 0.429 / 0.545 | 0.417 / 0.647 | 0.435 / 0.426 | 0.416 / 0.634 | 0.438 / 0.440 |
| input P1dB (dBm; project row) | >= -12 | -9.77 | -10.48 | -8.92 | -10.37 | -9.04 |
| small-signal gain of the p1db sweep (dB) | | 13.42 | 12.49 | 14.29 | 12.72 | 14.13 |
| PAE at the P1dB drive (%, stretch) | >= 8 | 12.0 | 9.3 | 15.5 | 10.1 | 14.5 |
| flatness, 4 to 6 GHz (dB, stretch) | <= 2 | 0.53 | 0.88 | 0.69 | 0.69 | 0.63 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.13 | 0.12 | 0.15 | 0.11 | 0.16 |
| power-up, 200 ns ramp (% of I_dd) | <= 2 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 |

The sf and fs corners move only the MOS models, and the block has no MOS yet, so every
figure there equals tt. The power-up, least-VCE and input-P1dB rows are the project's own
(second design review, cases 1 and 4; the last holds the twotone bench's drive at least
10 dB below compression). OIP3 per product: the lower and upper IM3 differ by less than
0.01 dB at every corner (IM3 -52.3 dBm at tt for a tone of -8.73 dBm out).

| row over 40 mismatch samples at tt | limit | least | greatest |
|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 12.20 | 14.32 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.52 | -12.01 |
| I_dd quiescent (mA) | <= 12 | 6.94 | 9.62 |
| OP1dB (dBm) | >= 0 | +1.29 | +3.60 |
| I_dd at the P1dB drive (mA) | <= 12 | 8.32 | 10.99 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.160 | 1.278 |
| least VCE at the P1dB drive (V; project row) | >= 0.4 | 0.412 | 0.448 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.11 | 0.16 |

The thinnest margins: S21 over the 40 samples (0.20 dB), the least VCE at slow_capfast and
over the samples (16 mV and 12 mV), the worst S11 at slow_capfast (0.71 dB), OP1dB at slow
(1.0 dB).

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
