# pa_driver_5g: datasheet

A 5 GHz cascode SiGe HBT driver stage on IHP SG13G2 (npn13G2, sg13_lv_nmos, sg13_lv_pmos,
rppd, rhigh, cap_cmim), 1.5 V, 50 ohm ports RFIN and RFOUT, tank inductor from LC to VDD on
the board (benches: 1.3 nH with 4.08 ohm in series, Q = 10 at 5 GHz). Every figure holds with
VSS on an ideal ground at the block's pin. Inductance in the ground return lowers S21, so the
chip must return VSS to ground with negligible inductance. The block biases itself:
a CMOS reference (a beta multiplier with start-up) feeds a degenerated npn13G2 mirror, and the
cascode base is held at a replica VBE plus a drop of the reference current (hand sizing,
step 6 and "The CMOS-reference re-centre").

**Not signed off: two new rows over the operating range are open.** The run below ends
`SIGNOFF OPEN`. Every row of the specification but two is met at every corner on the
extracted netlist, over 40 mismatch samples and over the operating range (-40 and 85 C,
1.425 and 1.575 V), the project's rows included, and 8 of 8 planted faults are caught. The
two large-signal rows that the specification now holds over the operating range are missed
and stand in `signoff/pending`: range_op1db (-0.62 dBm at slow, -40 C and 1.425 V) and
range_idd_p1db (13.58 mA at fast_capslow, 85 C and 1.575 V); the block is re-centred for
them in the operating-range work. The list also holds the parts of the plan not built yet
(the sizing tool, the hand-over views, the S-parameter check, the next release's blocks)
and the 'tool:' wire-resistance row, so no release is cut.

## The run

`make signoff` (`signoff run signoff/pa_driver_5g.toml`) in the project, the design at
commit 46df270 (the layout built from it), on the machine's eight cores with a load average
of 1.4 before it started: 405 s of wall time, 2,406 s user + 40 s system of CPU (40.8
CPU-min). The extracted netlist (Magic, parasitics "rc"), seven corners at 1.5 V and 27 C,
the range points, and 40 mismatch samples at tt.

| check | result |
|---|---|
| drc (the kit's KLayout deck) | pass, no violation |
| lvs (Magic and netgen) | pass, 37 devices and 5 ports match |
| pex | pass; 953 fF and 1,685 resistors of wiring; area 43,361 um2 |
| faults | pass, 8 of 8: short_rf and halve_emitters caught by row s21, no_startup by startup_fast, double_mirror by idd, open_cascode_via by LVS, narrow_emitter_contact by DRC; p1db_wrong_edge and oip3_better_product by the post scripts' own tests |
| spec | open, 30 of 32 rows met; range_op1db and range_idd_p1db missed and pending |

## The cost of a sign-off

The sign-off must fit CI's hour on two cores with the rest of `make test`. The figures are
from the run above. "A run, in the sign-off" is the mean time from a run folder's first file
to its last (the sign-off's own folders; one ngspice thread a run, eight runs at once).
"A run, alone" is `/usr/bin/time` of ngspice on the same tt deck in a copy of its folder, five
runs at once on the otherwise idle machine.

| bench | a run, alone (CPU s) | a run, in the sign-off (s) | runs | in the sign-off (s) |
|---|---|---|---|---|
| sparam | 0.70 | 0.69 | 75 | 52 |
| dc | 0.37 | 0.45 | 75 | 34 |
| startup | 8.1 | 9.9 | 61 | 605 |
| p1db | 15.9 (3 drives) | 17.0 | 63 | 1,069 |
| twotone | 70.8 | 78.5 (89.6 the longest) | 7 | 549 |
| bias (`goulan.refcurrent`) | | 0.62 | 75 | 47 |
| the eight faults (each from its folder's first file to its last) | | 0.7 to 76 | 8 | 196 |

The checks drc, lvs and pex took 14, 5 and 24 s of wall time. The whole run used 2,446 CPU-s
against the plan's budget of 3,600 (60 CPU-min), which it meets. The p1db bench ran 3 drives
in 58 of its 63 runs and 4 in the other 5.

Before this issue the same sign-off used 119 CPU-min (clean-clone CI of 3a549d2), a p1db run
about 86 s and a twotone run about 250 s. The cost came down by the benches' own means:

- the p1db bench searches its drives: a small-signal drive settled 5 ns, then whole dBm
  drives from a start scaled from tt's input P1dB with the quiescent current, each settled
  15 ns (three times the kit's self-heating time constant of 5.0 ns), until two neighbours
  bracket 1 dB of compression (3 or 4 drives where it ran 8);
- p1db and twotone run at a 5 ps step (2 and 4 ps before), as large as the convergence
  cases accept;
- every deck solves with KLU (ngspice's default solver spent half of a p1db drive
  factoring the extracted netlist's matrix) and saves only the vectors it writes.

The gate fingers were not merged. The kit's sg13_lv model gives a current per um that
depends on the finger's width (PMOS at L 0.5 um, |VGS| = |VDS| = 0.6 V at tt: 4.68 uA/um
at a 5 um finger, 3.39 at 20 um, 0.135 at 75 um), so fewer, wider fingers move the bias
(the plan's 12 devices cut I_dd by 89 % on the schematic) and the extracted netlist still
holds 59 sg13_lv devices (*pa_driver_5g: hand sizing*, "Gate fingers").

## The CI run

`bash .ci/run` on a clean clone of commit e9c0d1d (the design of the run above, with two
test fixes) with `../shared` beside it, an empty HOME and `taskset -c 0,1` (two cores), the
machine's load average 0.3 before it started and 1.6 when it ended (a documentation helper
ran beside it): green, last line `SIGNOFF OPEN`, 1,798 s of wall time (30.0 min against the
45 min budget), 2,973 s user + 84 s system of CPU. Its steps, as each printed its time:

| step | wall (s) | CPU (s) |
|---|---|---|
| pytest (648 tests, the convergence cases on the extracted netlist among them) | 466 | 650 |
| make currents (a schematic p1db run and one transient, as it printed them) | 3.5 + 2.1 | |
| layout checks: guard_rings, lu_b, wide_space, current_density | 9, 140, 2, 6 | 9, 140, 2, 6 |
| the sign-off | 1,123 | 2,198 (36.6 CPU-min) |

The rest (apt, the virtual environment, the layout's build and extraction) took the
remaining 3 minutes or so. The sign-off used less CPU on two cores than on eight (36.6
against 40.8 CPU-min): a run costs more CPU with eight running at once.

## Figures, extracted netlist

From the run above.

| row | limit | tt | slow | fast | slow_capfast | fast_capslow | sf | fs |
|---|---|---|---|---|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 13.33 | 12.45 | 14.07 | 12.59 | 13.97 | 13.35 | 13.31 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.51 | -11.01 | -13.01 | -10.42 | -14.71 | -12.53 | -12.49 |
| I_dd quiescent (mA) | <= 12 | 8.47 | 7.38 | 9.58 | 7.38 | 9.58 | 8.51 | 8.41 |
| OP1dB (dBm) | >= 0 | +2.72 | +0.93 | +4.49 | +1.29 | +4.20 | +2.73 | +2.69 |
| OIP3, -22 dBm a tone (dBm) | >= 10 | 13.22 | 11.28 | 15.11 | 11.67 | 14.74 | 13.26 | 13.15 |
| I_dd at the P1dB drive (mA) | <= 12 | 10.02 | 8.51 | 11.79 | 8.52 | 11.80 | 10.05 | 9.96 |
| largest VCE at the P1dB drive, every HBT (V) | <= 1.5 | 1.411 | 1.409 | 1.414 | 1.409 | 1.413 | 1.410 | 1.412 |
| least VCE at the P1dB drive, Q1 and Q2 (V; project row) | >= 0.4 | 0.428 | 0.422 | 0.427 | 0.421 | 0.433 | 0.427 | 0.429 |
| input P1dB (dBm; project row) | >= -12 | -9.58 | -10.48 | -8.55 | -10.27 | -8.74 | -9.59 | -9.59 |
| PAE at the P1dB drive (%, stretch) | >= 8 | 11.8 | 9.1 | 15.2 | 9.9 | 14.2 | 11.8 | 11.8 |
| flatness, 4 to 6 GHz (dB, stretch) | <= 2 | 0.53 | 0.78 | 0.68 | 0.68 | 0.52 | 0.53 | 0.53 |
| largest sg13_lv terminal voltage (V; project row) | <= 1.32 | 0.860 | 0.832 | 0.890 | 0.832 | 0.890 | 0.886 | 0.860 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.21 | 0.20 | 0.42 | 0.20 | 0.44 | 0.11 | 0.34 |
| power-up, 200 ns ramp (% of I_dd) | <= 2 | 0.0005 | 0.0011 | 0.0004 | 0.0010 | 0.0004 | 0.0005 | 0.0005 |
| feed into the Qr pair (uA; stretch, printed) | >= 500 | 914 | 792 | 1061 | 792 | 1061 | 918 | 909 |

The largest VCE at the drive is Qsh's at every corner (1.411 V at tt): the p1db bench takes
it in since this issue (the turn-3 review found it left out); Q2's peak is 1.222 V at tt.
sf and fs move I_dd by +0.5 % and -0.7 % from tt and S21 by +0.02 and -0.02 dB.

| row over 40 mismatch samples at tt | limit | least | greatest |
|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 12.65 | 14.13 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.68 | -12.25 |
| I_dd quiescent (mA) | <= 12 | 7.48 | 9.98 |
| OP1dB (dBm) | >= 0 | +1.88 | +3.54 |
| I_dd at the P1dB drive (mA) | <= 12 | 9.02 | 11.31 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.397 | 1.417 |
| least VCE at the P1dB drive (V; project row) | >= 0.4 | 0.4122 | 0.4427 |
| largest sg13_lv terminal voltage (V) | <= 1.32 | 0.856 | 0.868 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.18 | 0.27 |
| feed into the Qr pair (uA) | | 867 | 939 |

The extraction writes the Qr pair as one nx = 2 device, so these samples draw one area for
the pair (10 % sigma) where the drawn pair has two (7.1 %): pessimistic for the pair.

## Operating range: -40 and 85 C, 1.425 and 1.575 V, every corner

From the run above. The least or largest of the four points at each corner (the project's
range rows, the specification's limits):

| row | limit | tt | slow | fast | slow_capfast | fast_capslow | sf | fs |
|---|---|---|---|---|---|---|---|---|
| S21 (dB) | >= 12 | 12.96 | **12.06** (85 C, 1.425 V) | 13.69 | 12.21 | 13.58 | 12.98 | 12.93 |
| worst S11 (dB) | <= -10 | -12.32 | -10.67 | -12.92 | **-10.13** (-40 C, 1.425 V) | -14.52 | -12.33 | -12.30 |
| I_dd (mA) | <= 12 | 10.04 | 8.74 | **11.39** (85 C, 1.575 V) | 8.74 | 11.39 | 10.11 | 9.96 |
| least quiescent VCE, Q1 and Q2 (V) | >= 0.4 | 0.466 | **0.459** (-40 C, 1.425 V) | 0.472 | 0.459 | 0.472 | 0.465 | 0.466 |
| largest sg13_lv terminal voltage (V) | <= 1.32 | 0.961 | 0.932 | **0.993** (-40 C, 1.575 V) | 0.932 | 0.993 | 0.986 | 0.949 |
| power-up at -40 C, 1 ns ramp (%) | <= 2 | 0.42 | **0.85** (1.425 V) | 0.11 | 0.82 | 0.11 | 0.46 | 0.37 |

The large-signal rows over the range, at the four corners where the specification runs
them (the p1db bench; the two missed rows are pending):

| corner and point | OP1dB (dBm, >= 0) | I_dd at drive (mA, <= 12) | largest VCE (V, <= 1.5) |
|---|---|---|---|
| slow, -40 C, 1.425 V | **-0.62** | 6.86 | 1.384 |
| slow, -40 C, 1.575 V | +0.25 | 7.62 | 1.485 |
| slow, 85 C, 1.425 V | +0.58 | 8.87 | 1.334 |
| slow, 85 C, 1.575 V | +1.73 | 9.85 | 1.408 |
| slow_capfast, -40 C, 1.425 V | **-0.27** | 6.87 | 1.384 |
| slow_capfast, -40 C, 1.575 V | +0.60 | 7.62 | 1.485 |
| slow_capfast, 85 C, 1.425 V | +0.93 | 8.87 | 1.334 |
| slow_capfast, 85 C, 1.575 V | +2.08 | 9.85 | 1.408 |
| fast, -40 C, 1.425 V | +2.98 | 9.59 | 1.386 |
| fast, -40 C, 1.575 V | +3.94 | 10.67 | **1.489** |
| fast, 85 C, 1.425 V | +4.12 | **12.23** | 1.340 |
| fast, 85 C, 1.575 V | +5.21 | **13.56** | 1.410 |
| fast_capslow, -40 C, 1.425 V | +2.65 | 9.58 | 1.386 |
| fast_capslow, -40 C, 1.575 V | +3.62 | 10.66 | 1.489 |
| fast_capslow, 85 C, 1.425 V | +3.83 | **12.24** | 1.340 |
| fast_capslow, 85 C, 1.575 V | +4.94 | **13.58** | 1.409 |

The largest VCE over the range is Qsh's at -40 C and 1.575 V (1.489 V, 11 mV under the
limit), and it rises with the supply.

The reference's feed over the range (uA; the bias bench; `ref_current_range`):

| corner | -40 C, 1.425 V | -40 C, 1.575 V | 85 C, 1.425 V | 85 C, 1.575 V |
|---|---|---|---|---|
| tt | 687 | 731 | 1079 | 1139 |
| slow | 590 | 631 | 936 | 991 |
| fast | 802 | 849 | 1253 | 1318 |

The thinnest margins of the rows that are met: S21 at slow, 85 C and 1.425 V (**0.06 dB**),
the least VCE at drive over the samples (12.2 mV) and at slow_capfast (21 mV), Qsh's VCE at
fast, -40 C and 1.575 V (11 mV), the worst S11 at slow_capfast, -40 C and 1.425 V
(**0.13 dB**), the supply current at the P1dB drive at 27 C at fast_capslow (**0.20 mA**).
They trade against each other through RF and the bias current (hand sizing, "The
CMOS-reference re-centre"). S21 at slow, 85 C and 1.425 V lost 0.05 dB to the VSS port's
move onto its TopMetal1 pad (the extraction puts the port node at the label; section "The
layout checks").

## 125 C, once, outside CI

`signoff sim signoff/pa_driver_5g.toml dc|sparam|bias --samples 0 --at temp=125 --at
vdd=1.425,1.5,1.575` on the extracted netlist of the design above (commit 46df270):
outside the specification's range, so no row judges it.

| corner | S21 (dB) 1.425 / 1.5 / 1.575 V | worst S11 (dB) 1.425 V | I_dd (mA) 1.425 / 1.5 / 1.575 V | least VCE (V) 1.425 V | feed (uA) 1.5 V |
|---|---|---|---|---|---|
| tt | 12.78 / 12.91 / 13.02 | -12.33 | 9.97 / 10.41 / 10.85 | 0.506 | 1254 |
| slow | **11.86** / 11.99 / 12.11 | -10.91 | 8.62 / 9.02 / 9.41 | 0.496 | 1091 |
| fast | 13.52 / 13.64 / 13.75 | -12.85 | 11.37 / 11.87 / **12.35** | 0.516 | 1455 |
| slow_capfast | 12.02 / 12.15 / 12.26 | -10.39 | 8.62 / 9.02 / 9.41 | 0.496 | 1091 |
| fast_capslow | 13.41 / 13.53 / 13.64 | -14.40 | 11.37 / 11.87 / 12.35 | 0.516 | 1455 |

At 125 C S21 falls below 12 dB at slow (1.425 and 1.5 V) and the supply current passes 12 mA
at fast and 1.575 V; the largest sg13_lv terminal voltage is 0.968 V (fast, 1.575 V).

## The layout checks (the project's own, on every build)

`make layout-checks` runs four KLayout scripts (`design/pa_driver_5g/layout/checks`) on the
built GDS of the design above (commit 46df270), here on the machine's idle cores:

| check | result | CPU (s) |
|---|---|---|
| guard_rings | pass, 11 of 11 | 9.7 |
| lu_b | pass, 13.200 um against 20 um | 152.7 |
| wide_space | pass | 2.5 |
| current_density | pass, worst 78 % (Metal1) | 8.7 |

- `guard_rings`: every npn13G2 (11 of 11) stands in a closed Activ+pSD ring with a contact
  row under Metal1 on each side (Q1: 14, 14, 21 and 21 contacts left, right, bottom, top; Q2
  alike, 12 to 16 on the sides; Qr_0 and Qr_1 16, 16, 15, 15; Qsh 16, 14, 15, 15), its Metal1
  on VSS.
- `lu_b` (rule LU.b, 20 um): the farthest N+ of 17 (in MN1, the NMOS row) lies 13.200 um
  from a contacted substrate tie (the rail's); before the guard rings it was 128.72 um (Q2)
  and 121.61 um (Q1, Qr), with only the rail's ptap contacted.
- `wide_space` (the kit's spaces beside wide lines): least space Metal1 0.250 um (rule 0.22),
  Metal2 0.240 um (0.24), Metal3 and Metal4 0.250 um (0.24), Metal5 0.300 um (0.24); beside
  lines wider than 10 um, 1.500 um on Metal2 and Metal3 (0.60; the Rer return plate); no
  TopMetal2 wider than 5 um. The first layout with rings had Metal1 0.200 um between the b1
  stack and Q1_0's ring, which the kit's deck passed and this script did not.
- `current_density` (SG13G2 Process Specification, section 2.15, and its resistor tables):
  a DC solve on the drawn metal (228,035 mesh cells on 18 nets) at the mean terminal currents
  of the P1dB drive at fast, 85 C and 1.575 V, the highest of the range (`make currents`:
  ip1db_dbm -7.88 dBm, 1.30 mA into the Qr pair, 11.87 mA into LC).

| layer | worst place (net) | current | of the limit |
|---|---|---|---|
| Metal1 | MP3's drain bar, 0.80 um (ref) | 0.627 mA | 78 % |
| Metal2 | Rtop's head, 0.30 um (VDD) | 0.366 mA | 61 % |
| Metal3 | VDD rail, 3.0 um | 1.81 mA | 30 % |
| TopMetal1 | the VSS pad, 3.0 um | 7.20 mA | 16 % |
| TopMetal2 | the LC bus, 4.0 um | 11.87 mA | 19 % |
| Via1 | e1, 8 cuts at Q1_3 | 0.188 mA a cut | 47 % |
| TopVia1 | LC, 9 cuts at Q2_3's stack | 0.341 mA a cut | 24 % |
| Contact | Q1_0's collector bars | 0.144 mA per 0.16 x 0.16 um | 48 % |
| resistor body | Rtop (rppd, 1 um) | 0.366 mA | 30 % |

The review's five places are mended (hand sizing, "Current density"). The check also found
the VSS port's point feed on the rail's Metal1 at 170 % of its limit: the port now sits on a
TopMetal1 pad along the rail under the columns, fed down through about 90 TopVia1 cuts.
The check holds DC only; RF currents are not judged.

Their drawn cases and second methods (a hand LU.b distance, KLayout's DRC engine for one
space, a wire's current over its width and a via array's current a cut by hand) are in
`tests/test_layout_checks.py`.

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
and 1.425 V would keep about 0.04 dB of the present run's 0.06 dB and the worst S11 at
slow_capfast, -40 C and 1.425 V about 0.10 dB of its 0.13 dB; not run.

Figures beside the hand sizing: *pa_driver_5g: hand sizing*, step 7. The design-review
findings and what covers each: *Design review: findings and what covers each*.
