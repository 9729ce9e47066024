# pa_driver_5g: datasheet

A 5 GHz cascode SiGe HBT driver stage on IHP SG13G2 (npn13G2, sg13_lv_nmos, sg13_lv_pmos,
rppd, rhigh, cap_cmim), 1.5 V, 50 ohm ports RFIN and RFOUT, tank inductor from LC to VDD on
the board (benches: 1.3 nH with 4.08 ohm in series, Q = 10 at 5 GHz). Every figure holds with
VSS on an ideal ground at the block's pin. Inductance in the ground return lowers S21, so the
chip must return VSS to ground with negligible inductance. The block biases itself:
a CMOS reference (a beta multiplier with start-up) feeds a degenerated npn13G2 mirror whose
emitter resistor Rer is bypassed at 5 GHz by Cer, and the cascode base is held at a replica
VBE plus a drop of the reference current (hand sizing, step 6 and "The CMOS-reference
re-centre").

**Not signed off: three rows over the operating range are open.** The run below ends
`SIGNOFF OPEN`. Every other row of the specification is met at all nine corners on the
extracted netlist, over 40 mismatch samples and over the operating range (-40 and 85 C,
1.425 and 1.575 V), the project's rows included, and 8 of 8 planted faults are caught. The
three missed rows stand in `signoff/pending`: range_op1db (-0.85 dBm at slow, -40 C and
1.425 V), range_idd_p1db (13.55 mA at fast, 85 C and 1.575 V) and range_s21_rc (11.93 dB at
slow_rcfast, 85 C and 1.425 V). The list also holds the parts of the plan not built yet
(the sizing tool, the hand-over views, the S-parameter check, the next release's blocks)
and the 'tool:' wire-resistance row, so no release is cut.

## The run

`make signoff` (`signoff run signoff/pa_driver_5g.toml`) in the project, the design at
commit 71042db (the layout built from it), on the machine's eight cores with a load average
of 1.4 before it started: 398 s of wall time, 2,425 s user + 39 s system of CPU (41.1
CPU-min). The extracted netlist (Magic, parasitics "rc"), nine corners at 1.5 V and 27 C
(slow_rcfast and fast_rcslow put the resistor and capacitor corners against the
transistors'), the range points, and 40 mismatch samples at tt.

| check | result |
|---|---|
| drc (the kit's KLayout deck) | pass, no violation |
| lvs (Magic and netgen) | pass, 38 devices and 5 ports match |
| pex | pass; 968 fF and 1,058 resistors of wiring; area 43,361 um2 |
| faults | pass, 8 of 8: short_rf and halve_emitters caught by row s21, no_startup by startup_fast, double_mirror by idd, open_cascode_via by LVS, narrow_emitter_contact by DRC; p1db_wrong_edge and oip3_better_product by the post scripts' own tests |
| spec | open, 31 of 34 rows met; range_op1db, range_idd_p1db and range_s21_rc missed and pending |

## The cost of a sign-off

The sign-off must fit CI's hour on two cores with the rest of `make test`. "A run, in the
sign-off" is the mean time from a run folder's first file to its last in the run above (one
ngspice thread a run, eight runs at once). "A run, alone" is `/usr/bin/time` of ngspice on
the same tt deck in a copy of its folder, five runs at once on the otherwise idle machine,
measured on the design of commit 46df270 (before Cer and the two new corners).

| bench | a run, alone (CPU s) | a run, in the sign-off (s) | runs | in the sign-off (s) |
|---|---|---|---|---|
| sparam | 0.70 | 0.67 | 85 | 57 |
| dc | 0.37 | 0.38 | 85 | 32 |
| startup | 8.1 | 7.1 | 67 | 474 |
| p1db | 15.9 (3 drives) | 14.3 | 65 | 931 |
| twotone | 70.8 | 69.1 (73.1 the longest) | 9 | 622 |
| bias (`goulan.refcurrent`) | | 0.53 | 85 | 45 |
| the eight faults (each from its folder's first file to its last) | | 1.2 to 88 | 8 | 221 |

The checks drc, lvs and pex took 21, 6 and 31 s of wall time. The whole run used 2,464 CPU-s
against the plan's budget of 3,600 (60 CPU-min), which it meets. The p1db bench ran 3
drives in 53 of its 65 runs and 4 in the other 12.

The benches keep the cost down by their own means:

- the p1db bench searches its drives: a small-signal drive settled 5 ns, then whole dBm
  drives from a start scaled from tt's input P1dB with the quiescent current, each settled
  15 ns (three times the kit's self-heating time constant of 5.0 ns), until two neighbours
  bracket 1 dB of compression;
- p1db and twotone run at a 5 ps step, as large as the convergence cases accept;
- every deck solves with KLU (ngspice's default solver spent half of a p1db drive
  factoring the extracted netlist's matrix) and saves only the vectors it writes.

The gate fingers were not merged. The kit's sg13_lv model gives a current per um that
depends on the finger's width (PMOS at L 0.5 um, |VGS| = |VDS| = 0.6 V at tt: 4.68 uA/um
at a 5 um finger, 3.39 at 20 um, 0.135 at 75 um), so fewer, wider fingers move the bias
(the plan's 12 devices cut I_dd by 89 % on the schematic) and the extracted netlist still
holds 59 sg13_lv devices.

## The CI run

`bash .ci/run` on a clean clone of commit e60578c (the design of the run above, with its
documents) with `../shared` beside it, an empty HOME and `taskset -c 0,1` (two cores), the
machine's load average 0.2 before it started, with no other simulation running beside it:
green, last line `SIGNOFF OPEN`, 1,929 s of wall time (32.1 min against the 45 min budget),
3,185 s user + 92 s system of CPU. Its steps, as each printed its time:

| step | wall (s) | CPU (s) |
|---|---|---|
| pytest (648 tests, the convergence cases on the extracted netlist among them) | 486 | 662 |
| make currents (a schematic p1db run and one transient, as it printed them) | 3.6 + 1.9 | |
| layout checks: guard_rings, lu_b, wide_space, current_density | 10, 134, 3, 8 | 10, 133, 3, 8 |
| the sign-off | 1,224 | 2,398 (40.0 CPU-min) |

The rest (apt, the virtual environment, the layout's build and extraction) took the
remaining 3 minutes or so. The sign-off used less CPU on two cores than on eight (40.0
against 41.1 CPU-min): a run costs more CPU with eight running at once.

## Figures, extracted netlist

From the run above.

| row | limit | tt | slow | fast | slow_capfast | fast_capslow | slow_rcfast | fast_rcslow | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 13.47 | 12.52 | 14.31 | 12.67 | 14.20 | 12.18 | 14.84 | 13.49 | 13.45 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.30 | -11.00 | -12.93 | -10.32 | -14.71 | -11.74 | -13.09 | -12.31 | -12.28 |
| I_dd quiescent (mA) | <= 12 | 8.06 | 7.00 | 9.14 | 7.00 | 9.14 | 7.56 | 8.73 | 8.10 | 8.00 |
| OP1dB (dBm) | >= 0 | +2.80 | +0.85 | +4.75 | +1.22 | +4.45 | +1.55 | +4.22 | +2.81 | +2.78 |
| OIP3, -22 dBm a tone (dBm) | >= 10 | 13.07 | 10.94 | 15.23 | 11.41 | 14.84 | 11.95 | 14.59 | 13.11 | 13.01 |
| I_dd at the P1dB drive (mA) | <= 12 | 9.88 | 8.25 | 11.86 | 8.29 | 11.83 | 8.96 | 11.18 | 9.90 | 9.83 |
| largest VCE at the P1dB drive, every HBT (V) | <= 1.5 | 1.409 | 1.407 | 1.411 | 1.407 | 1.411 | 1.412 | 1.406 | 1.408 | 1.409 |
| least VCE at the P1dB drive, Q1 and Q2 (V; project row) | >= 0.4 | 0.425 | 0.422 | 0.421 | 0.420 | 0.427 | 0.420 | 0.427 | 0.424 | 0.426 |
| input P1dB (dBm; project row) | >= -12 | -9.64 | -10.63 | -8.53 | -10.42 | -8.72 | -9.60 | -9.59 | -9.65 | -9.64 |
| PAE at the P1dB drive (%, stretch) | >= 8 | 12.2 | 9.2 | 16.1 | 10.0 | 15.0 | 9.9 | 15.2 | 12.2 | 12.2 |
| flatness, 4 to 6 GHz (dB, stretch) | <= 2 | 0.53 | 0.74 | 0.66 | 0.69 | 0.51 | 0.67 | 0.58 | 0.53 | 0.53 |
| largest sg13_lv terminal voltage (V; project row) | <= 1.32 | 0.866 | 0.837 | 0.895 | 0.837 | 0.895 | 0.803 | 0.929 | 0.891 | 0.865 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.21 | 0.27 | 0.45 | 0.27 | 0.48 | 0.12 | 1.07 | 0.09 | 0.35 |
| power-up, 200 ns ramp (% of I_dd) | <= 2 | 0.0006 | 0.0013 | 0.0005 | 0.0012 | 0.0005 | 0.0004 | 0.0002 | 0.0006 | 0.0006 |
| feed into the Qr pair (uA; stretch, printed) | >= 500 | 883 | 765 | 1024 | 765 | 1024 | 964 | 813 | 886 | 877 |

The largest VCE at the drive is Qsh's at every corner (1.409 V at tt); Q2's peak is 1.224 V
at tt. sf and fs move I_dd by +0.4 % and -0.8 % from tt and S21 by +0.02 and -0.02 dB. At
the corners of the passives against the transistors S21 is 12.18 dB at slow_rcfast, 0.34 dB
under slow at the same transistors: RF and RB are rppd and fall 10 % at res_bcs (hand
sizing, step 6, "The ref node at 5 GHz").

| row over 40 mismatch samples at tt | limit | least | greatest |
|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 12.82 | 14.45 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.61 | -11.88 |
| I_dd quiescent (mA) | <= 12 | 7.26 | 10.00 |
| OP1dB (dBm) | >= 0 | +1.96 | +3.67 |
| I_dd at the P1dB drive (mA) | <= 12 | 9.02 | 11.43 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.399 | 1.417 |
| least VCE at the P1dB drive (V; project row) | >= 0.4 | 0.4065 | 0.4370 |
| largest sg13_lv terminal voltage (V) | <= 1.32 | 0.860 | 0.872 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.17 | 0.28 |
| feed into the Qr pair (uA) | | 846 | 919 |

The extraction writes the Qr pair as one nx = 2 device, so these samples draw one area for
the pair (10 % sigma) where the drawn pair has two (7.1 %): pessimistic for the pair.

## Operating range: -40 and 85 C, 1.425 and 1.575 V, every corner

From the run above. The least or largest of the four points at each corner (the project's
range rows and range_s21_rc, the specification's limits):

| row | limit | tt | slow | fast | slow_capfast | fast_capslow | slow_rcfast | fast_rcslow | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 (dB) | >= 12 | 13.16 | 12.18 | 14.00 | 12.33 | 13.88 | **11.93** (85 C, 1.425 V) | 14.42 | 13.18 | 13.13 |
| worst S11 (dB) | <= -10 | -11.96 | -10.69 | -12.73 | **-10.07** (85 C, 1.425 V) | -14.35 | -11.53 | -12.56 | -11.98 | -11.94 |
| I_dd (mA) | <= 12 | 9.54 | 8.25 | **10.85** (85 C, 1.575 V) | 8.25 | 10.85 | 9.08 | 10.14 | 9.59 | 9.46 |
| least quiescent VCE, Q1 and Q2 (V) | >= 0.4 | 0.468 | 0.462 | 0.474 | 0.462 | 0.474 | **0.461** (-40 C, 1.425 V) | 0.474 | 0.468 | 0.468 |
| largest sg13_lv terminal voltage (V) | <= 1.32 | 0.965 | 0.936 | 0.997 | 0.936 | 0.997 | 0.909 | **1.024** (-40 C, 1.575 V) | 0.990 | 0.955 |
| power-up at -40 C, 1 ns ramp (%) | <= 2 | 0.51 | **1.02** (-40 C, 1.425 V) | 0.15 | 0.97 | 0.15 | 0.46 | 0.26 | 0.55 | 0.45 |

Over the seven corners of range_s21 the least S21 is 12.18 dB (slow, 85 C, 1.425 V); at
slow_rcfast it is range_s21_rc's 11.93 dB, pending.

The large-signal rows over the range, at the four corners where the specification runs
them (the p1db bench; the missed rows are pending):

| corner and point | OP1dB (dBm, >= 0) | I_dd at drive (mA, <= 12) | largest VCE (V, <= 1.5) |
|---|---|---|---|
| slow, -40 C, 1.425 V | **-0.85** | 6.61 | 1.384 |
| slow, -40 C, 1.575 V | **-0.01** | 7.33 | 1.483 |
| slow, 85 C, 1.425 V | +0.58 | 8.60 | 1.332 |
| slow, 85 C, 1.575 V | +1.68 | 9.55 | 1.405 |
| slow_capfast, -40 C, 1.425 V | **-0.45** | 6.65 | 1.384 |
| slow_capfast, -40 C, 1.575 V | +0.37 | 7.36 | 1.483 |
| slow_capfast, 85 C, 1.425 V | +0.93 | 8.62 | 1.332 |
| slow_capfast, 85 C, 1.575 V | +2.03 | 9.57 | 1.405 |
| fast, -40 C, 1.425 V | +3.27 | 9.67 | 1.386 |
| fast, -40 C, 1.575 V | +4.31 | 10.82 | **1.486** |
| fast, 85 C, 1.425 V | +4.34 | **12.19** | 1.338 |
| fast, 85 C, 1.575 V | +5.43 | **13.55** | 1.405 |
| fast_capslow, -40 C, 1.425 V | +2.88 | 9.59 | 1.386 |
| fast_capslow, -40 C, 1.575 V | +3.91 | 10.73 | 1.486 |
| fast_capslow, 85 C, 1.425 V | +4.04 | **12.18** | 1.338 |
| fast_capslow, 85 C, 1.575 V | +5.15 | **13.54** | 1.405 |

The largest VCE over the range is Qsh's at -40 C and 1.575 V (1.486 V, 14 mV under the
limit), and it rises with the supply.

The reference's feed over the range (uA; the bias bench; `ref_current_range`):

| corner | -40 C, 1.425 V | -40 C, 1.575 V | 85 C, 1.425 V | 85 C, 1.575 V |
|---|---|---|---|---|
| tt | 663 | 705 | 1042 | 1099 |
| slow | 569 | 609 | 903 | 956 |
| fast | 774 | 820 | 1209 | 1271 |
| slow_rcfast | 718 | 768 | 1138 | 1208 |
| fast_rcslow | 615 | 651 | 960 | 1007 |

The thinnest margins of the rows that are met: the worst S11 at slow_capfast, 85 C and
1.425 V (**0.07 dB**), the least VCE at drive over the samples (**6.5 mV**) and at
slow_capfast and slow_rcfast (20 mV), Qsh's VCE at fast, -40 C and 1.575 V (14 mV), the
supply current at the P1dB drive at fast (**0.14 mA**), and S21 at slow_rcfast (0.18 dB) and
at slow, 85 C and 1.425 V (0.18 dB). They trade against each other through RF, RB, Cer and
the bias current (hand sizing, step 6 and "The CMOS-reference re-centre").

## 125 C, once, outside CI

`signoff sim signoff/pa_driver_5g.toml dc sparam bias --samples 0 --at temp=125 --at
vdd=1.425,1.5,1.575` on the extracted netlist of the design above (commit 71042db), at the
seven corners other than sf and fs: outside the specification's range, so no row judges it.

| corner | S21 (dB) 1.425 / 1.5 / 1.575 V | worst S11 (dB) 1.425 V | I_dd (mA) 1.425 / 1.5 / 1.575 V | least VCE (V) 1.425 V | feed (uA) 1.5 V |
|---|---|---|---|---|---|
| tt | 13.02 / 13.15 / 13.26 | -11.78 | 9.45 / 9.88 / 10.28 | 0.507 | 1210 |
| slow | 12.02 / 12.15 / 12.26 | -10.51 | 8.13 / 8.51 / 8.87 | 0.499 | 1052 |
| fast | 13.88 / 14.00 / 14.11 | -12.61 | 10.83 / 11.30 / 11.76 | 0.516 | 1404 |
| slow_capfast | 12.17 / 12.31 / 12.42 | **-9.94** | 8.13 / 8.51 / 8.87 | 0.499 | 1052 |
| fast_capslow | 13.76 / 13.89 / 14.00 | -14.15 | 10.83 / 11.30 / 11.76 | 0.516 | 1404 |
| slow_rcfast | **11.82** / 11.95 / 12.05 | -11.42 | 9.05 / 9.47 / 9.87 | 0.500 | 1329 |
| fast_rcslow | 14.24 / 14.37 / 14.49 | -12.29 | 9.98 / 10.42 / 10.84 | 0.513 | 1113 |

At 125 C S21 falls below 12 dB at slow_rcfast (1.425 and 1.5 V) and the worst S11 rises above
-10 dB at slow_capfast and 1.425 V; the supply current stays under 12 mA (11.76 mA at fast and
1.575 V), and the largest sg13_lv terminal voltage is 1.025 V (fast_rcslow, 1.575 V).

## The layout checks (the project's own, on every build)

`make layout-checks` runs four KLayout scripts (`design/pa_driver_5g/layout/checks`) on the
built GDS of the design above (commit 71042db), here beside other runs on the machine:

| check | result | CPU (s) |
|---|---|---|
| guard_rings | pass, 11 of 11 | 8.7 |
| lu_b | pass, 13.200 um against 20 um | 139.2 |
| wide_space | pass | 2.2 |
| current_density | pass, worst 76 % (Metal1) | 8.1 |

- `guard_rings`: every npn13G2 (11 of 11) stands in a closed Activ+pSD ring with a contact
  row under Metal1 on each side (Q1: 14, 14, 21 and 21 contacts left, right, bottom, top; Q2
  alike, 12 to 16 on the sides; Qr_0 and Qr_1 16, 16, 15, 15; Qsh 16, 14, 15, 15), its Metal1
  on VSS.
- `lu_b` (rule LU.b, 20 um): the farthest N+ of 17 (in MN1, the NMOS row) lies 13.200 um
  from a contacted substrate tie (the rail's).
- `wide_space` (the kit's spaces beside wide lines): least space Metal1 0.250 um (rule 0.22),
  Metal2 0.240 um (0.24), Metal3, Metal4 and Metal5 0.300 um (0.24); beside lines wider than
  10 um, 1.500 um on Metal2 and Metal3 (0.60; the Rer return plate); no TopMetal2 wider than
  5 um.
- `current_density` (SG13G2 Process Specification, section 2.15, and its resistor tables):
  a DC solve on the drawn metal (233,557 mesh cells on 18 nets) at the mean terminal currents
  of the P1dB drive at fast, 85 C and 1.575 V, the highest of the range (`make currents`:
  ip1db_dbm -7.96 dBm, 1.25 mA through Rer, 11.94 mA into LC).

| layer | worst place (net) | current | of the limit |
|---|---|---|---|
| Metal1 | MP3's drain bar, 0.80 um (ref) | 0.605 mA | 76 % |
| Metal2 | Rtop's head, 0.30 um (VDD) | 0.376 mA | 63 % |
| Metal3 | VDD rail, 3.0 um | 1.77 mA | 29 % |
| TopMetal1 | the VSS pad, 3.0 um | 7.21 mA | 16 % |
| TopMetal2 | the LC bus, 4.0 um | 11.94 mA | 19 % |
| Via1 | e1, 8 cuts at Q1_3 | 0.189 mA a cut | 47 % |
| TopVia1 | LC, 9 cuts at Q2_3's stack | 0.342 mA a cut | 24 % |
| Contact | Q1_0's collector bars | 0.145 mA per 0.16 x 0.16 um | 48 % |
| resistor body | Rtop (rppd, 1 um) | 0.376 mA | 31 % |

The check holds DC only; RF currents are not judged. Its drawn cases and second methods (a
hand LU.b distance, KLayout's DRC engine for one space, a wire's current over its width and
a via array's current a cut by hand) are in `tests/test_layout_checks.py`.

## The large-signal benches

- `benches/p1db.sp`: a single tone at 5 GHz from the 50 ohm source. A small-signal drive
  (-30 dBm, settled 5 ns: it moves no heat) gives the gain; then whole dBm drives, each run
  from the operating point with 15 ns of settling (three times the kit's self-heating time
  constant of 5.0 ns) and a window of 10 periods at 5 ps, from a start scaled from tt's
  input P1dB with the quiescent current, up while the gain is compressed less than 1 dB and
  down while more, until two neighbours bracket the crossing (at most 12 drives, all in one
  ngspice run). The post script (`python -m goulan.post p1db`) sorts the drives,
  interpolates the 1 dB crossing between the two that bracket it and reads every figure at
  that drive; a sweep that never brackets the crossing gives no figure. vce_peak_v is the
  largest VCE of Q1, Q2, the Qr pair and Qsh.
- `benches/twotone.sp`: tones at 4.995 and 5.000 GHz, -22 dBm each, 15 ns of settling and a
  200 ns window (whole periods of both tones and of both products) at 5 ps, reltol 1e-5.
  OIP3 is the lesser of the two products' intercepts.
- Every tone power comes from an FFT (`goulan.spectrum`) and is held in each run against a
  least-squares fit on the known frequencies (`goulan.fourier_fit`); the post script fails a
  run where the two differ by more than 0.05 dB.
- Convergence and second methods (`tests/test_large_signal_benches.py`, on the extracted
  netlist at tt, run in CI; these figures are the ones the tests printed at commit 46df270):
  OP1dB 2.7216 dBm at the bench's 5 ps and 2.7324 dBm at 2.5 ps, every VCE within 0.7 mV;
  the supply current at drive 10.0192 mA and 10.0151 mA with twice the settle, the
  small-signal gain 13.3036 and 13.3039 dB; OIP3 13.2192 dBm at 5 ps and reltol 1e-5 and
  13.2359 dBm at 2.5 ps and 5e-6; IM3 slope 2.996 between -27 and -22 dBm a tone; every
  drive's fundamental within 0.05 dB of ngspice's own `fourier`. A twotone step of 8 ps was
  not taken: OIP3 moved by 0.11 dB against 2 ps and reltol 5e-6 (a study run on the
  extracted netlist at tt).

## Wire resistance to the HBTs (own estimate; the sign-off extracts none)

The sign-off's Magic extraction joins every npn13G2 pin to its net's label node with no
wire resistance (its pex note). The estimate of each pin's wiring with the kit's sheet and
via resistances, and the sparam, p1db and dc runs at tt and slow with those resistors
added, are in *pa_driver_5g: wire resistance to the npn13G2 pins* (with the script that
holds its arithmetic). It was made on the layout of commit 00c4ecd and is not redone on the
present one, whose current-density mends put more metal and more cuts on the places they
touch (each Q1 and Q2 collector strip 32 Via1 cuts where it had 9, the feed to the Qr pair
on a Metal2 plate where it ran on 0.24 to 0.30 um of Metal1); the row stays open in
`signoff/pending` with a reason that starts 'tool:'. On that layout, per instance (ohm,
collector / base / emitter): Q1 1.05 / 1.78 to 2.03 / 0.08; Q2 2.07 to 2.18 / 1.96 to 30.97
(the cas line joins the four bases on 0.24 um of Metal1) / 0.09; Qr_0 1.15 / 0.55 / 0.09;
Qr_1 4.50 / 4.66 / 0.24; Qsh 9.52 / 1.86 / 0.38. That layout's sign-off folders at tt and
slow, run again with one resistor a pin added: S21 -0.017 dB (tt) and -0.015 dB (slow), worst
S11 +0.016 and +0.026 dB, OP1dB -0.074 and -0.057 dB, the supply current at drive -0.045 and
-0.028 mA, the least VCE at drive within 0.1 mV. Moved by the same amounts, S21 at slow, 85 C
and 1.425 V would keep about 0.16 dB of the present run's 0.18 dB and the worst S11 at
slow_capfast, 85 C and 1.425 V about 0.04 dB of its 0.07 dB; not run.

Figures beside the hand sizing: *pa_driver_5g: hand sizing*, step 7. The design-review
findings and what covers each: *Design review: findings and what covers each*.
