# pa_driver_5g: wire resistance to the npn13G2 pins

Magic's extraction, as the sign-off runs it, joins every npn13G2 pin to its net's label node
with no wire between them (in the extracted netlist the HBT lines read `X16 c1 b1 e1 VSS
npn13g2 nx=2`). This note estimates, by hand from the drawn layout, the wire resistance from
each labelled net to each HBT's emitter, base and collector pin (Q1_0..3 on c1/b1/e1, Q2_0..3
on LC/cas/c1, Qr on ref/ref/er), then runs the sign-off's sparam and p1db decks at tt and slow
with those resistors added. The geometry is that of `layout/place_route.tcl` (widths, lengths,
via arrays), read back from the built GDS (`make layout`, build of 2026-12-24 01:21 UTC) with
KLayout's Python module for the positions and for the number of cuts in every via array;
sheet and via resistances are the kit's typical values. The arithmetic is kept in
`layout/wire_resistance.py`: the tables under "The paths" are its output as printed, and
`tests/test_wire_resistance.py` holds this note to it, so the script is the check of the tables.
`layout/add_wire_r.py` writes the per-instance values into an extracted netlist.

## Kit values

From the kit's Magic extraction rules for IHP SG13G2 (the parasitic resistances of the typical
variant, metals in milliohm per square and vias in milliohm per cut); the kit's interconnect
technology file for parasitic extraction (typical corner) gives the same numbers.

| layer | sheet, ohm/sq | via | ohm per cut |
|---|---|---|---|
| Metal1 | 0.110 | Via1 (Metal1-Metal2) | 9 |
| Metal2..Metal5 | 0.088 | Via2..Via4 | 9 |
| TopMetal1 | 0.018 | TopVia1 (Metal5-TopMetal1) | 2.2 |
| TopMetal2 | 0.011 | TopVia2 (TopMetal1-TopMetal2) | 1.1 |

The same rules' high-resistance variant has Metal1 0.135, Metal2..5 0.103, TopMetal1 0.021,
TopMetal2 0.015 ohm/sq and 20, 4 and 2.2 ohm per Via1..4, TopVia1 and TopVia2 cut: about
twice the via figures below. Only the typical values are used here, at every corner, as in
the sign-off's own extraction, which runs the rules' default (typical) variant.

## How a path is counted

* **Pins.** A pin is the npn13G2 cell's own metal, where the cell puts its terminals: the
  Metal1 collector and base strips and the Metal2 emitter plate. Metal and vias inside the
  cell are taken as the device's and are not counted (the model card carries the device's own
  emitter, base and collector resistances), except where a strip carries other devices'
  current. Whether the model card's emitter resistance holds the cell's inner Via1 cuts is not
  written in the kit's model file; those cuts are the one cell-internal item that matters, so
  they are named apart and bounded by a run: 16 cuts (8 at Nx=1) between the emitter fingers
  and the emitter plate, 0.56 ohm at Nx=2. The current of an emitter plate enters at the
  fingers, in its middle; a strip's current at the end, or both ends, where the wiring feeds it.
* **Instances in parallel.** Where several instances hang on one conductor (the b1 bus, the LC
  bus, the cas line), an instance's value is the drop from the star node to its pin per
  ampere with all of them drawing the same current, as they do in the circuit: a conductor
  shared by four carries four times the current. The value with one instance alone is given
  beside it for the comparison below.
* **The star node.** It is the net's label node wherever the pins' current passes the label:
  b1 (the label sits on the bus between Cin and the bases), LC (over Cout, where the current
  leaves for Cout and the tank), cas, ref and er. For e1 and c1 it does not. Each Q1's
  emitter current runs straight down its Metal2 riser into the e1 plate under it and into its
  own RE; the e1 label sits on the Metal4 sheet over the plates, off that path, and the
  extracted netlist already holds 0.26 to 0.31 ohm from that label to each RE (Magic's mesh in
  the sign-off's `cells.spice`). So the e1 value is the riser alone, from the emitter to the
  plate. Each Q1's collector current runs straight up on Metal2 into the emitter of the Q2 above
  it; the c1 bar that joins the four columns carries no current when they are alike, so the
  c1 values run from each pin to the bar in its own column. A star from the c1 label (on
  column 0) would put up to 3 x 0.62 ohm of bar twice in series between Q1_3 and Q2_3, which
  the drawing does not have.

## Per instance

Ohms from the star node to each pin, as `add_wire_r.py` writes them (`wire_resistance.py
--values`):

| instance | C | B | E |
|---|---|---|---|
| Q1_0 | 1.054 (c1) | 1.759 (b1) | 0.079 (e1) |
| Q1_1 | 1.054 | 2.006 | 0.079 |
| Q1_2 | 1.054 | 1.964 | 0.079 |
| Q1_3 | 1.054 | 1.631 | 0.079 |
| Q2_0 | 2.154 (LC) | 29.379 (cas) | 0.085 (c1) |
| Q2_1 | 2.136 | 24.544 | 0.085 |
| Q2_2 | 2.100 | 14.873 | 0.085 |
| Q2_3 | 2.046 | 0.367 | 0.085 |
| Qr | 0.577 (ref) | 0.554 (ref) | 0.135 (er) |

What dominates: a single row of 9 Via1 cuts on every Nx=2 collector strip (1.00 ohm, in the
Q1 collector and in the Q2 collector path alike); the three via levels of the 1.4 x 2.0 um b1
stacks, 15 cuts a level (0.60 ohm each), each stack shared by two bases; and the cas line,
which joins the Q2 bases on Metal1 at the strips' 0.24 um height, 4.8 ohm from one base to
the next, so that the bases far from the label carry the others' current (Q2_0 29.4 ohm).

## The paths

### Q1 emitter to the e1 plate under it

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Metal2 riser, emitter middle to the plate top | 4 | Metal2 | 3.700 | 3.330 | 0.900 | 0.0880 |  | 0.0792 |

Sum, each of Q1_0.e, Q1_1.e, Q1_2.e, Q1_3.e: **0.079 ohm**.

Each emitter's current runs down its riser into its own plate and RE.  The extracted netlist already holds the rest, from the e1 label through the plates to each RE.

### Q1 collector to the c1 bar

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Via1 row on the collector strip | 4 | Via1 |  |  |  |  | 9 x 9 | 1.0000 |
| Metal2 riser, via row to the bar middle | 4 | Metal2 | 3.700 | 2.290 | 0.619 | 0.0880 |  | 0.0545 |

Sum, each of Q1_0.c, Q1_1.c, Q1_2.c, Q1_3.c: **1.054 ohm**.

### Q2 emitter to the c1 bar

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Metal2 riser, bar middle to the emitter middle | 4 | Metal2 | 3.700 | 3.580 | 0.968 | 0.0880 |  | 0.0851 |

Sum, each of Q2_0.e, Q2_1.e, Q2_2.e, Q2_3.e: **0.085 ohm**.

Each Q1 collector's current runs straight up into the Q2 emitter above it; the c1 bar that joins the columns carries none when they are alike.

### Q2 collector to the LC label

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Via1 row on the collector strip | 4 | Via1 |  |  |  |  | 9 x 9 | 1.0000 |
| Via2, collector stack | 4 | Via2 |  |  |  |  | 48 x 9 | 0.1875 |
| Via3, collector stack | 4 | Via3 |  |  |  |  | 48 x 9 | 0.1875 |
| Via4, collector stack | 4 | Via4 |  |  |  |  | 48 x 9 | 0.1875 |
| TopVia1, collector stack | 4 | TopVia1 |  |  |  |  | 9 x 2.2 | 0.2444 |
| bus, one column to the next | 2 | TopMetal1 + TopMetal2 | 4.000 | 10.550 | 2.637 | 0.0068 |  | 0.0180 |
| bus, one column to the next | 1 | TopMetal1 + TopMetal2 | 4.000 | 10.550 | 2.638 | 0.0068 |  | 0.0180 |
| bus, Q2_3 to the label | 1 | TopMetal1 + TopMetal2 | 4.000 | 35.055 | 8.764 | 0.0068 |  | 0.0598 |

Per instance, all drawing alike: Q2_0.c **2.154**, Q2_1.c **2.136**, Q2_2.c **2.100**, Q2_3.c **2.046** ohm; each alone: 1.921, 1.903, 1.885, 1.867 ohm.

The bus from Q2_3 to the label carries all four currents, the next stretch three, and so on.

### Q2 base to the cas label

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| cas line, label to Q2_3's strip | 1 | Metal1 | 0.600 | 0.500 | 0.833 | 0.1100 |  | 0.0917 |
| a Q2 base strip, end to end | 3 | Metal1 | 0.240 | 3.800 | 15.833 | 0.1100 |  | 1.7417 |
| Metal1 between two Q2 base strips | 3 | Metal1 | 0.240 | 6.750 | 28.125 | 0.1100 |  | 3.0937 |

Per instance, all drawing alike: Q2_0.b **29.379**, Q2_1.b **24.544**, Q2_2.b **14.873**, Q2_3.b **0.367** ohm; each alone: 14.598, 9.762, 4.927, 0.092 ohm.

The bases hang in a chain on Metal1 at the strips' height, fed from the right: Q2_3's strip carries the other three bases' current, and so on.

### Q1 base to the b1 label

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| bus Metal4, S0 to S1 | 1 | Metal4 | 2.000 | 11.050 | 5.525 | 0.0880 |  | 0.4862 |
| bus Metal4, S1 to S2 | 1 | Metal4 | 2.000 | 10.550 | 5.275 | 0.0880 |  | 0.4642 |
| bus Metal4, S2 to b1 | 1 | Metal4 | 2.000 | 1.000 | 0.500 | 0.0880 |  | 0.0440 |
| bus Metal4, b1 to S3 | 1 | Metal4 | 2.000 | 9.550 | 4.775 | 0.0880 |  | 0.4202 |
| bus Metal4, S3 to S4 | 1 | Metal4 | 2.000 | 8.375 | 4.188 | 0.0880 |  | 0.3685 |
| bus Metal3, S0 to S1 | 1 | Metal3 | 2.000 | 11.050 | 5.525 | 0.0880 |  | 0.4862 |
| bus Metal3, S1 to S2 | 1 | Metal3 | 2.000 | 10.550 | 5.275 | 0.0880 |  | 0.4642 |
| bus Metal3, S2 to b1 | 1 | Metal3 | 2.000 | 1.000 | 0.500 | 0.0880 |  | 0.0440 |
| bus Metal3, b1 to S3 | 1 | Metal3 | 2.000 | 9.550 | 4.775 | 0.0880 |  | 0.4202 |
| bus Metal3, S3 to S4 | 1 | Metal3 | 2.000 | 8.375 | 4.188 | 0.0880 |  | 0.3685 |
| Via3, stack S0 (at Cin) | 1 | Via3 |  |  |  |  | 36 x 9 | 0.2500 |
| Via2, stack S0 (at Cin) | 1 | Via2 |  |  |  |  | 36 x 9 | 0.2500 |
| Via1, stack S0 (at Cin) | 1 | Via1 |  |  |  |  | 36 x 9 | 0.2500 |
| Via3, stacks S1..S4 | 4 | Via3 |  |  |  |  | 15 x 9 | 0.6000 |
| Via2, stacks S1..S4 | 4 | Via2 |  |  |  |  | 15 x 9 | 0.6000 |
| Via1, stacks S1..S4 | 4 | Via1 |  |  |  |  | 15 x 9 | 0.6000 |
| Metal1, stack to a base strip | 1 | Metal1 | 0.240 | 2.375 | 9.896 | 0.1100 |  | 1.0885 |
| Metal1, stack to a base strip | 6 | Metal1 | 0.240 | 2.675 | 11.146 | 0.1100 |  | 1.2260 |
| a Q1 base strip, end to end | 4 | Metal1 | 0.240 | 3.800 | 15.833 | 0.1100 |  | 1.7417 |
| Metal1, stack to a base strip | 1 | Metal1 | 0.240 | 0.500 | 2.083 | 0.1100 |  | 0.2292 |

Per instance, all drawing alike: Q1_0.b **1.759**, Q1_1.b **2.006**, Q1_2.b **1.964**, Q1_3.b **1.631** ohm; each alone: 1.238, 1.190, 1.171, 1.157 ohm.

Stacks S0..S4 at x 73.6, 84.65, 95.2, 105.75, 114.125; the label at 96.2. Each base strip is fed at both ends and draws half its current at each; the strip joins its two ends (its own current is the device's).

### Qr base to the ref label

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Metal1 bar, label to the base link | 1 | Metal1 | 0.300 | 1.135 | 3.783 | 0.1100 |  | 0.4162 |
| Metal1 link to the base strip | 1 | Metal1 | 0.240 | 0.300 | 1.250 | 0.1100 |  | 0.1375 |

Sum, each of Qr.b: **0.554 ohm**.

### Qr collector to the ref label

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Metal1 bar, label to the collector link | 1 | Metal1 | 0.300 | 1.135 | 3.783 | 0.1100 |  | 0.4162 |
| Metal1 link to the collector strip | 1 | Metal1 | 0.240 | 0.350 | 1.458 | 0.1100 |  | 0.1604 |

Sum, each of Qr.c: **0.577 ohm**.

### Qr emitter to the er label

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Metal2 riser, emitter middle to the label | 1 | Metal2 | 1.850 | 2.830 | 1.530 | 0.0880 |  | 0.1346 |

Sum, each of Qr.e: **0.135 ohm**.

### For comparison: Q1 emitter to its own RE, all of it (not added)

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Metal2 riser, emitter middle to the plate top | 1 | Metal2 | 3.700 | 3.330 | 0.900 | 0.0880 |  | 0.0792 |
| plate down to the RE head, current taken off evenly along it | 1 | Metal1 + Metal2 + Metal3 | 6.125 | 28.960 | 4.728 | 0.0314 (x 1/3) |  | 0.0495 |
| Via1 over the plate into the RE head's Metal1 | 1 | Via1 |  |  |  |  | 780 x 9 | 0.0115 |
| Via1 inside the npn13G2 cell, fingers to the emitter plate | 1 | Via1 |  |  |  |  | 16 x 9 | 0.5625 |

Drawn wiring, riser to the RE head: **0.140 ohm** an instance; with the cell's own Via1 cuts: **0.703 ohm**.

## Against the review's mesh estimate

| path | review | here, all alike | here, one alone | why they differ |
|---|---|---|---|---|
| b1 label to each Q1 base | 1.5 to 1.7 | 1.63 to 2.01 | 1.16 to 1.24 | The stacks between the columns each feed two bases, so with all four drawing their vias carry twice the current; one base alone sees about 1.2 ohm. The review's range lies between the two. |
| LC to each Q2 collector | about 2.0 | 2.05 to 2.15 | 1.87 to 1.92 | Agrees; 1.81 ohm is the collector's own via stack (Via1 row 1.00, Via2..4 0.19 each, TopVia1 0.24), the rest the shared bus. |
| each Q1 emitter to its own RE | 0.72 (0.18 for the four) | 0.079 added; 0.140 drawn in all | | The drawn wiring from the emitter plate to the RE head is 0.140 ohm (riser 0.079, plate 0.050, Via1 over the plate 0.012). With the 16 Via1 cuts inside the npn13G2 cell (0.56 ohm) it is 0.70 ohm, the review's figure within 0.02, which suggests that the review counted those cuts. Here they are the device's (see "How a path is counted"), and the run with them added below is the bound. |
| e1 label to each RE, in the extracted netlist | | 0.26 to 0.31 (Magic) | | Larger than the drawn plate path (0.061 ohm), because it runs from the label's point on the Metal4 sheet rather than from the emitter. The deck's emitter to RE is therefore 0.079 + 0.26..0.31 = 0.34 to 0.39 ohm an instance: more than the drawn 0.14, less than the 0.70 with the cell's vias. |
| cas label to each Q2 base | (none) | 0.37 to 29.4 | 0.09 to 14.6 | Not in the review. |
| c1: Q1 collector to the Q2 emitter above it | (none) | 1.054 + 0.085 = 1.14 | | Not in the review; the Via1 row on the collector strip is 1.00 of it. |

R_E for comparison: each RE is 6.9 ohm and the four in parallel 1.72 ohm (*pa_driver_5g: hand
sizing*, step 5). The emitter wiring added to the deck is 0.079 ohm an instance (1.1 % of an
RE), the drawn wiring 0.140 ohm (2.0 %), and with the cell's Via1 cuts 0.70 ohm (10 %). The
model card's own emitter resistance is 7.13 ohm x 4 / Nx, 14.3 ohm at Nx=2.

## Deck runs

The sign-off's run folders of `signoff run signoff/pa_driver_5g.toml` of 2026-12-24 01:21 UTC
(extraction of the GDS above; the sparam and p1db folders of tt and slow hold the same
extracted netlist) were copied to `/tmp/wire/`, each with the sign-off's `spice/.spiceinit` beside
`run.sp` (one thread), and run at most two at a time:

    S=build/signoff/pa_driver_5g
    cp $S/spec/sparam/tt/{run.sp,cells.spice} $S/spice/.spiceinit /tmp/wire/sparam_tt_orig/     # and so for
    python design/pa_driver_5g/layout/add_wire_r.py $S/spec/sparam/tt/cells.spice \
        /tmp/wire/sparam_tt_wire/cells.spice                                             # the added resistors
    python design/pa_driver_5g/layout/add_wire_r.py $S/spec/sparam/tt/cells.spice \
        /tmp/wire/sparam_tt_cellvias/cells.spice --cell-vias                             # the bound
    cd /tmp/wire/sparam_tt_wire && taskset -c 4,5 ngspice -b run.sp > run.log
    # p1db likewise from $S/spec/p1db/{tt,slow}, then:
    python -m goulan.post p1db /tmp/wire/p1db_tt_wire

"Before" is the sign-off's netlist as extracted; the runs of it reproduce the sign-off's own
figures to the last digit printed. "After" has the 27 resistors of the table above. "Cell vias"
also puts the 16 (8 at Nx=1) Via1 cuts inside each cell on every emitter: the bound for a model
card that would not hold them.

| corner | figure | before | after | change | cell vias |
|---|---|---|---|---|---|
| tt | S21 at 5 GHz, dB | 13.653 | 13.638 | -0.015 | 13.529 |
| tt | S11, worst over 4.75 to 5.25 GHz, dB | -12.752 | -12.729 | +0.024 | -12.638 |
| tt | S11 at 5 GHz, dB | -12.966 | -12.938 | +0.028 | -12.836 |
| slow | S21 at 5 GHz, dB | 12.674 | 12.661 | -0.013 | 12.564 |
| slow | S11, worst over 4.75 to 5.25 GHz, dB | -10.849 | -10.824 | +0.025 | -10.756 |
| slow | S11 at 5 GHz, dB | -11.026 | -11.003 | +0.023 | -10.934 |
| tt | OP1dB, dBm | 3.764 | 3.668 | -0.096 | 3.576 |
| tt | Idd at the P1dB drive, mA | 11.309 | 11.245 | -0.064 | 11.175 |
| tt | largest VCE at the P1dB drive, V | 1.2675 | 1.2642 | -0.0033 | 1.2602 |
| tt | least VCE at the P1dB drive, V | 0.4183 | 0.4189 | +0.0006 | 0.4182 |
| slow | OP1dB, dBm | 2.027 | 1.941 | -0.086 | 1.862 |
| slow | Idd at the P1dB drive, mA | 9.744 | 9.699 | -0.045 | 9.652 |
| slow | largest VCE at the P1dB drive, V | 1.1988 | 1.1970 | -0.0018 | 1.1946 |
| slow | least VCE at the P1dB drive, V | 0.4114 | 0.4119 | +0.0005 | 0.4108 |

Also, at tt: k_min 1.3675 before, 1.3684 after; S22 at 5 GHz -9.066 dB before, -9.043 dB
after; small-signal gain of the p1db deck 13.632 dB before, 13.617 dB after. The largest VCE
is Q2's and the least Q1's at both corners, before and after.

Every figure stays inside the specification's limits (S21 at least 12 dB, worst S11 at most
-10 dB, OP1dB at least 0 dBm, Idd at the P1dB drive at most 12 mA, VCE at most 1.5 V); the
nearest is S11 at slow, 0.82 dB inside after (0.76 dB with the cell vias). The wiring costs
about 0.015 dB of gain and 0.1 dB of OP1dB; even the bound with the cell vias costs 0.12 dB
of gain and 0.19 dB of OP1dB.

## What this does not cover

* The p1db deck's VCE probes read the label nodes (lc, c1, e1, ref, er), not the new pin
  nodes, so the VCE rows above leave out the drop across the added resistors themselves: at
  the pins every VCE is lower than at the labels by the collector current times the added C
  and E resistors. By hand, with a collector current peak of about 2 x 11.3 / 4 = 5.7 mA an
  instance at tt, about 6.5 mV for Q1 (5.7 mA x 1.133 ohm) and 13 mV for Q2 (5.7 mA x 2.24
  ohm). The largest VCE above is then an upper bound; the least VCE of Q1 at its pins is about
  0.412 V at tt and 0.406 V at slow, near the knee floor of 0.4 V that *pa_driver_5g: hand
  sizing* (step 1) designs to. This was not simulated.
* Each pin has one resistor to a star node; the meshes of b1, LC and cas are reduced to their
  values with all instances drawing alike, which is how the circuit drives them. A mismatch
  between instances sees the star, not the mesh.
* The b1 star does not follow where the signal enters: Cin feeds the bus at its left end, so
  for Q1_0 and Q1_1 the deck's path from Cin runs to the label (0.97 ohm in Magic's mesh) and
  back, where the drawing runs straight from the stack at Cin; the deck's base path of the two
  left columns is longer than drawn.
* Typical sheet and via values at every corner; the high-resistance variant of the kit's rules
  roughly doubles the via terms.
* Capacitance was not changed: the wiring's capacitance stays as Magic extracted it, on the
  label nodes.
* Only tt and slow were run; the other corners and the 40 mismatch samples were not.
