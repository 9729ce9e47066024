# pa_driver_5g: datasheet

A 5 GHz cascode SiGe HBT driver stage on IHP SG13G2 (npn13G2, sg13_lv_nmos, sg13_lv_pmos,
rppd, rhigh, cap_cmim), 1.5 V, 50 ohm ports RFIN and RFOUT, tank inductor from LC to VDD on
the board (benches: 1.3 nH with 4.08 ohm in series, Q = 10 at 5 GHz). The block biases itself:
a CMOS reference (a beta multiplier with start-up) feeds a degenerated npn13G2 mirror, and the
cascode base is held at a replica VBE plus a drop of the reference current (hand sizing,
step 6 and "The CMOS-reference re-centre").

**Signed off, for the rows the sign-off configuration holds today.** The run below ends
`SIGNOFF PASS`: every row of the specification is met at every corner on the extracted
netlist, over 40 mismatch samples and over the operating range (-40 and 85 C, 1.425 and
1.575 V), the project's rows included, and 8 of 8 planted faults are caught. The project's
own list `signoff/pending` still holds the parts of the plan not built yet (the sizing tool,
the hand-over views) and the 'tool:' wire-resistance row, so no release is cut.

## The run

`signoff run signoff/pa_driver_5g.toml` in the project, the design at commit 00c4ecd (the
layout built from it), on the machine's eight cores: 24 min 39 s of wall time, 118 min 24 s
user + 56 s system of CPU. The extracted netlist (Magic, parasitics "rc"), seven corners at
1.5 V and 27 C, the range points, and 40 mismatch samples at tt. The CI run on two cores is
in the closing note of this issue. The sign-off's CPU time more than quintupled with the CMOS
reference (21 CPU-min before): the extracted netlist holds 59 sg13_lv devices (one a gate
finger) and their RC mesh, and a p1db run now takes about 86 s, a twotone run about 250 s
(*Design review: findings and what covers each*, T4, reopened).

| check | result |
|---|---|
| drc (the kit's KLayout deck) | pass, no violation |
| lvs (Magic and netgen) | pass, 38 devices and 5 ports match |
| pex | pass; area 43,361 um2 |
| faults | pass, 8 of 8: short_rf caught by row s21, halve_emitters by op1db, no_startup by startup_fast, double_mirror by idd, open_cascode_via by LVS, narrow_emitter_contact by DRC; p1db_wrong_edge and oip3_better_product by the post scripts' own tests |
| spec | pass, 29 of 29 rows |

## Figures, extracted netlist

| row | limit | tt | slow | fast | slow_capfast | fast_capslow |
|---|---|---|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 13.40 | 12.50 | 14.15 | 12.65 | 14.05 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.63 | -11.08 | -13.10 | -10.49 | -14.87 |
| I_dd quiescent (mA) | <= 12 | 8.47 | 7.36 | 9.62 | 7.36 | 9.62 |
| OP1dB (dBm) | >= 0 | +2.73 | +0.93 | +4.50 | +1.27 | +4.23 |
| OIP3, -22 dBm a tone (dBm) | >= 10 | 13.23 | 11.28 | 15.14 | 11.66 | 14.79 |
| I_dd at the P1dB drive (mA) | <= 12 | 10.00 | 8.48 | 11.79 | 8.49 | 11.80 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.224 | 1.159 | 1.309 | 1.185 | 1.273 |
| least VCE at the P1dB drive, Q1 and Q2 (V; project row) | >= 0.4 | 0.428 | 0.422 | 0.427 | 0.422 | 0.433 |
| input P1dB (dBm; project row) | >= -12 | -9.65 | -10.55 | -8.63 | -10.35 | -8.80 |
| PAE at the P1dB drive (%, stretch) | >= 8 | 11.9 | 9.1 | 15.3 | 9.9 | 14.3 |
| flatness, 4 to 6 GHz (dB, stretch) | <= 2 | 0.53 | 0.78 | 0.67 | 0.68 | 0.53 |
| largest sg13_lv terminal voltage (V; project row) | <= 1.32 | 0.862 | 0.834 | 0.891 | 0.834 | 0.891 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.21 | 0.21 | 0.43 | 0.21 | 0.45 |
| power-up, 200 ns ramp (% of I_dd) | <= 2 | 0.0005 | 0.0011 | 0.0004 | 0.0010 | 0.0004 |
| feed into the Qr pair (uA; stretch, printed) | >= 500 | 901 | 781 | 1045 | 781 | 1045 |

sf and fs (the MOS corners alone) sit within 0.4 % of tt in current and 0.02 dB in S21:
S21 13.41 and 13.38 dB, I_dd 8.51 and 8.41 mA, feed 904 and 896 uA.

| row over 40 mismatch samples at tt | limit | least | greatest |
|---|---|---|---|
| S21 at 5 GHz (dB) | >= 12 | 12.62 | 14.19 |
| worst S11, 4.75 to 5.25 GHz (dB) | <= -10 | -12.83 | -12.37 |
| I_dd quiescent (mA) | <= 12 | 7.45 | 9.87 |
| OP1dB (dBm) | >= 0 | +1.79 | +3.59 |
| I_dd at the P1dB drive (mA) | <= 12 | 8.96 | 11.25 |
| largest VCE at the P1dB drive (V) | <= 1.5 | 1.184 | 1.271 |
| least VCE at the P1dB drive (V; project row) | >= 0.4 | 0.4135 | 0.4425 |
| largest sg13_lv terminal voltage (V) | <= 1.32 | 0.855 | 0.868 |
| power-up, 1 ns ramp (% of I_dd) | <= 2 | 0.18 | 0.26 |
| feed into the Qr pair (uA) | | 867 | 942 |

The extraction writes the Qr pair as one nx = 2 device, so these samples draw one area for
the pair (10 % sigma) where the drawn pair has two (7.1 %): pessimistic for the pair.

## Operating range: -40 and 85 C, 1.425 and 1.575 V, every corner

The least or largest of the four points at each corner (the project's range rows, the
specification's limits):

| row | limit | tt | slow | fast | slow_capfast | fast_capslow | sf | fs |
|---|---|---|---|---|---|---|---|---|
| S21 (dB) | >= 12 | 13.03 | **12.11** (85 C, 1.425 V) | 13.78 | 12.26 | 13.67 | 13.05 | 13.00 |
| worst S11 (dB) | <= -10 | -12.43 | -10.74 | -13.01 | **-10.20** (-40 C, 1.425 V) | -14.66 | -12.44 | -12.41 |
| I_dd (mA) | <= 12 | 10.05 | 8.72 | **11.44** (85 C, 1.575 V) | 8.72 | 11.44 | 10.12 | 9.97 |
| least quiescent VCE, Q1 and Q2 (V) | >= 0.4 | 0.466 | **0.460** (-40 C, 1.425 V) | 0.472 | 0.460 | 0.472 | 0.466 | 0.466 |
| largest sg13_lv terminal voltage (V) | <= 1.32 | 0.962 | 0.933 | **0.994** (-40 C, 1.575 V) | 0.933 | 0.994 | 0.987 | 0.951 |
| power-up at -40 C, 1 ns ramp (%) | <= 2 | 0.43 | **0.86** (1.425 V) | 0.12 | 0.84 | 0.11 | 0.47 | 0.38 |

The reference's feed over the range (uA; the bias bench; `ref_current_range`):

| corner | -40 C, 1.425 V | -40 C, 1.575 V | 85 C, 1.425 V | 85 C, 1.575 V |
|---|---|---|---|---|
| tt | 677 | 720 | 1063 | 1122 |
| slow | 582 | 622 | 922 | 977 |
| fast | 790 | 837 | 1233 | 1297 |
| sf | 678 | 721 | 1069 | 1128 |
| fs | 674 | 717 | 1056 | 1114 |

The thinnest margins of the whole run: the supply current at the P1dB drive at fast_capslow
(**0.20 mA**), S21 at slow, 85 C and 1.425 V (**0.11 dB**), the worst S11 at slow_capfast,
-40 C and 1.425 V (**0.20 dB**), the least VCE at drive over the samples (13.5 mV) and at
slow_capfast (21.6 mV), the worst S11 at 27 C (0.49 dB, slow_capfast). They trade against
each other through RF and the bias current (hand sizing, "The CMOS-reference re-centre").

## 125 C, once, outside CI

`signoff sim signoff/pa_driver_5g.toml dc|sparam|bias --samples 0 --at temp=125 --at
vdd=1.425,1.5,1.575` on the extracted netlist of the run above (the same design): outside the
specification's range, so no row judges it.

| corner | S21 (dB) 1.425 / 1.5 / 1.575 V | worst S11 (dB) 1.425 V | I_dd (mA) 1.425 / 1.5 / 1.575 V | least VCE (V) 1.425 V | feed (uA) 1.5 V |
|---|---|---|---|---|---|
| tt | 12.85 / 12.98 / 13.09 | -12.43 | 9.98 / 10.43 / 10.86 | 0.505 | 1236 |
| slow | **11.92** / 12.05 / 12.16 | -10.98 | 8.61 / 9.01 / 9.40 | 0.496 | 1075 |
| fast | 13.61 / 13.73 / 13.84 | -12.93 | 11.42 / 11.93 / **12.42** | 0.515 | 1432 |
| slow_capfast | 12.07 / 12.20 / 12.32 | -10.46 | 8.61 / 9.01 / 9.40 | 0.496 | 1075 |
| fast_capslow | 13.50 / 13.62 / 13.73 | -14.53 | 11.42 / 11.93 / 12.42 | 0.515 | 1432 |

At 125 C S21 falls below 12 dB at slow and 1.425 V and the supply current passes 12 mA at
fast and 1.575 V; the largest sg13_lv terminal voltage is 0.971 V (fast, 1.575 V).

## The layout checks (the project's own, on every build)

`make layout-checks` runs four KLayout scripts (`design/pa_driver_5g/layout/checks`) on the
built GDS of the design above (run in the project after the sign-off run; current_density
added later and run on the layout built from the sources of 82b8bed):

- `guard_rings`: every npn13G2 (11 of 11) stands in a closed Activ+pSD ring with a contact
  row under Metal1 on each side (Q1: 14, 14, 21 and 21 contacts left, right, bottom, top; Q2
  alike, 12 to 16 on the sides; Qr_0 15, 13, 10, 15; Qr_1 13, 16, 15, 15; Qsh 16, 14, 15, 15),
  its Metal1 on VSS.
- `lu_b` (rule LU.b, 20 um): the farthest N+ of 17 (in MN1, the NMOS row) lies 13.200 um
  from a contacted substrate tie (the rail's); 2.100 um before the CMOS reference, and
  before the guard rings 128.72 um (Q2) and 121.61 um (Q1, Qr), with only the rail's ptap
  contacted.
- `wide_space` (the kit's spaces beside wide lines): least space Metal1 0.250 um (rule
  0.22), Metal2 0.240 um (0.24), Metal3 and Metal4 0.250 um (0.24), Metal5 0.300 um (0.24);
  beside lines wider than 10 um, 1.500 um on Metal2 and Metal3 (0.60; the Rer return plate);
  no TopMetal2 wider than 5 um. The first layout with rings had Metal1 0.200 um between the b1 stack and Q1_0's ring,
  which the kit's deck passed and this script did not; the stack was narrowed.
- `current_density` (SG13G2 Process Specification, section 2.15, and the resistor tables):
  every DC path at the mean terminal currents of the P1dB drive at fast, 85 C and 1.575 V
  (`make currents`: ip1db_dbm -7.887 dBm, 1.308 mA into the Qr pair, 11.78 mA into LC). It
  fails: 12 pieces of Metal1 are over their limit, on the reference feed and on the VSS and
  VDD rails (the table below). The worst via is Via1 on Q1_3's collector strip (9 cuts,
  0.331 mA a cut against 0.4 mA, 83 %), the worst contact Q1_0's collector bars (48 %), the
  worst resistor body Rtop's (31 %).

| Metal1 over its limit (net) | width (um) | current (mA) | of the limit |
|---|---|---|---|
| RB's lower head (ref) | 0.30 | 1.287 to 1.299 | 361 % |
| from RB's head to Qr_0's bar (ref) | 0.30 | 1.286 | 357 % |
| Qr_0's bar (ref) | 0.30 | 1.286 | 357 % |
| from the bar into Qr_0's collector strip (ref) | 0.24 | 1.286 | 357 % |
| Qr_0's collector strip (ref) | 0.24 | 0.760 to 1.286 | 357 % |
| MP3's drain bar to the ref via stack (ref) | 0.40 | 0.436 to 1.308 | 327 % |
| from Qr_0 to Qr_1 (ref) | 0.24 | 0.643 | 179 % |
| Qr_1's collector strip (ref) | 0.24 | 0.475 to 0.643 | 179 % |
| the lower VSS rail right of its label, x 100.0 to 104.3 (VSS) | 3.00 | 3.04 to 5.11 | 170 % |
| the reference's VDD bar (VDD) | 1.00 | 1.003 to 1.396 | 140 % |
| above the VSS rail at its label, x 96.6 to 100.0 (VSS) | 3.37 | 3.68 to 4.05 | 120 % |
| the lower VSS rail left of its label, x 96.6 (VSS) | 3.00 | 3.11 | 104 % |

The VSS rows depend on where the port is fed: the check feeds each port at its label, so
they hold the net's current where it gathers into that point of the rail.

Their drawn cases and second methods (a hand LU.b distance, KLayout's DRC engine for one
space, a wire's current over its width and a via array's current a cut by hand) are in
`tests/test_layout_checks.py`.

## The large-signal benches

- `benches/p1db.sp`: a single tone at 5 GHz from the 50 ohm source, drives -30 (the
  small-signal gain) and -12 to -6 dBm in 1 dB steps, each run from the operating point
  with 15 ns of settling (five times the divider's 3.0 ns of the earlier sizings; the
  replica-held cascode base settles in about 0.85 ns) and a window of 10 periods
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
  netlist at tt; they pass on the present design in CI; the figures here are those the same
  tests printed on the large-signal issue's sizing, at commit 579da5f, not re-printed on this
  one): OP1dB 2.687 dBm at the bench's 4 ps
  and 2.723 dBm at 1 ps (every VCE within 5 mV); OIP3 12.935 dBm at 2 ps and reltol 1e-5
  and 12.937 dBm at 1 ps and 5e-6; IM3 slope 2.998 between -27 and -22 dBm a tone; the
  fundamental of the -8 dBm drive within 0.05 dB of ngspice's own `fourier`. A 4 ps
  twotone step was not accepted: OIP3 moved by 0.2 dB with reltol at tt (extracted netlist,
  a study run before the bench was fixed).

## Wire resistance to the HBTs (own estimate; the sign-off extracts none)

The sign-off's Magic extraction joins every npn13G2 pin to its net's label node with no
wire resistance (its pex note). The estimate of each pin's wiring from the drawn layout,
with the kit's sheet and via resistances, and the sparam, p1db and dc runs at tt and slow
with those resistors added are in *pa_driver_5g: wire resistance to the npn13G2 pins* (with
the script that holds its arithmetic), redone on the present layout; the row stays open in
`signoff/pending` with a reason that starts 'tool:'. Per instance (ohm, collector / base /
emitter): Q1 1.05 / 1.78 to 2.03 / 0.08; Q2 2.07 to 2.18 / 1.96 to 30.97 (the cas line joins
the four bases on 0.24 um of Metal1) / 0.09; Qr_0 1.15 / 0.55 / 0.09; Qr_1 4.50 / 4.66 /
0.24; Qsh 9.52 / 1.86 / 0.38. The sign-off's tt and slow folders of the run above, run again
with one resistor a pin added: S21 -0.017 dB (tt) and -0.015 dB (slow), worst S11 +0.016 and
+0.026 dB, OP1dB -0.074 and -0.057 dB, the supply current at drive -0.045 and -0.028 mA, the
least VCE at drive within 0.1 mV; every figure stays inside its limit. Not run with the
wiring: the other corners, the range points and the samples; moved by the same amounts,
S21 at slow, 85 C and 1.425 V would keep about 0.09 dB and the worst S11 at slow_capfast,
-40 C and 1.425 V about 0.17 dB. A study that adds the Qr pair's base offsets (which the
merged nx = 2 line cannot hold) raises the quiescent current 0.9 % at tt: at fast_capslow's
rise that would take about 0.1 mA of the 0.20 mA margin of the supply current at drive; not
run at fast.

Figures beside the hand sizing: *pa_driver_5g: hand sizing*, step 7. The design-review
findings and what covers each: *Design review: findings and what covers each*.
