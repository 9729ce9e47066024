# pa_driver_5g: wire resistance to the npn13G2 pins

Magic's extraction, as the sign-off runs it, joins every npn13G2 pin to its net's label node
with no wire between them (in the extracted netlist the HBT lines read `X20 c1 b1 e1 VSS
npn13g2 nx=2`). This note estimates, by hand from the drawn layout, the wire resistance from
each labelled net to each HBT's emitter, base and collector pin (Q1_0..3 on c1/b1/e1, Q2_0..3
on LC/cas/c1, Qr on ref/ref/er), then runs the sign-off's sparam and p1db decks at tt and slow
with those resistors added. The geometry is that of `layout/place_route.tcl` (widths, lengths,
via arrays) for the re-sized block (RE_0..3 rppd 116 x 0.5 um, Rer 58 x 0.5 um, RB 8 x 0.84 um,
Cout 49.5 um), read back from the GDS that the sign-off run of 2026-12-24 02:00 UTC extracted
(built at 02:00 UTC) with KLayout's Python module (`klayout -b -r`) for the
positions and for the number of cuts in every via array; sheet and via resistances are the
kit's typical values. The arithmetic is kept in `layout/wire_resistance.py`: the tables under
"The paths" are its output as printed, and `tests/test_wire_resistance.py` holds this note to
it, so the script is the check of the tables. `layout/add_wire_r.py` writes the per-instance
values into an extracted netlist.

## What the re-sized layout changed

Every position and every via count below was read again from the new GDS. The RE row now
stands 116.4 um tall (the 116 um heads turned upright under Q1), so every row above it moved
up by 87.0 um; x did not change for the four columns, the b1 stacks or the labels over them.
Relative to the devices they serve, these paths are drawn as before, and their figures did
not change:

* Q1's emitter riser (3.33 um), Q1's collector (9 Via1 cuts and the riser to the c1 bar),
  Q2's emitter riser, the cas chain, and the b1 network (stacks at the same x with 36 and 15
  cuts a level, the label at x 96.2). The b1 bus now runs on past S4 to RB's upper head at
  x 120.22 to 128.18 (RB is 8 um wide and placed with its left edge 0.2 um right of the cas
  lane); that stretch carries only RB's bias current, not a base's, so it is not in the b1
  network but in a comparison below.
* Qr's base, collector and emitter paths. Qr now sits right of the wider RB (origin x 132.35),
  but its ref bar, its links to the base and collector strips and its emitter riser to the er
  label are drawn as before relative to Qr: 1.135 um of bar to each link, links 0.30 and
  0.35 um, riser 2.83 um.

Re-measured with new figures:

* The LC bus from Q2_3's stack to the LC label: 36.855 um (35.055 before), since the bias
  group grew and Cout (now 49.5 um) with the label over it moved 1.8 um right. Each Q2
  collector gains 0.013 ohm.
* The e1 plate under each Q1, now along a 115.96 um RE head with 3133 Via1 cuts (28.96 um and
  780 cuts before); the Metal4 sheet that joins the four plates is now capped at 10 um height.
  It enters only the comparison "Q1 emitter to its own RE" (the netlist holds the plate part
  already): 0.280 ohm drawn, 0.843 with the cell's Via1 cuts (0.140 and 0.703 before).
* New comparisons, for paths that grew with the re-size: Qr's emitter down its 58 um er plate
  to Rer, and RB's upper head to the b1 label.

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
  extracted netlist already holds 0.44 to 0.56 ohm from that label to each RE (Magic's mesh in
  the sign-off's extracted netlist, each RE alone; 0.48 to 0.62 ohm with all four drawing; see
  "Against the review's mesh estimate"). So the e1 value is the riser alone, from the emitter to
  the plate. Each Q1's collector current runs straight up on Metal2 into the emitter of the Q2
  above it; the c1 bar that joins the four columns carries no current when they are alike, so
  the c1 values run from each pin to the bar in its own column. A star from the c1 label (on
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
| Q2_0 | 2.167 (LC) | 29.379 (cas) | 0.085 (c1) |
| Q2_1 | 2.149 | 24.544 | 0.085 |
| Q2_2 | 2.113 | 14.873 | 0.085 |
| Q2_3 | 2.059 | 0.367 | 0.085 |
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
| bus, Q2_3 to the label | 1 | TopMetal1 + TopMetal2 | 4.000 | 36.855 | 9.214 | 0.0068 |  | 0.0629 |

Per instance, all drawing alike: Q2_0.c **2.167**, Q2_1.c **2.149**, Q2_2.c **2.113**, Q2_3.c **2.059** ohm; each alone: 1.924, 1.906, 1.888, 1.870 ohm.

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
| plate down to the RE head, current taken off evenly along it | 1 | Metal1 + Metal2 + Metal3 | 6.125 | 115.960 | 18.932 | 0.0314 (x 1/3) |  | 0.1983 |
| Via1 over the plate into the RE head's Metal1 | 1 | Via1 |  |  |  |  | 3133 x 9 | 0.0029 |
| Via1 inside the npn13G2 cell, fingers to the emitter plate | 1 | Via1 |  |  |  |  | 16 x 9 | 0.5625 |

Drawn wiring, riser to the RE head: **0.280 ohm**; with the cell's own Via1 cuts: **0.843 ohm**.

The Metal4 sheet over the plates' top 10 um is left out; it joins the four plates and carries no current when the columns are alike.

### For comparison: Qr emitter to its own Rer, all of it (not added)

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Metal2 riser, emitter middle to the plate top | 1 | Metal2 | 1.850 | 3.330 | 1.800 | 0.0880 |  | 0.1584 |
| plate down beside the Rer head, current taken off evenly along it | 1 | Metal2 | 2.350 | 57.960 | 24.664 | 0.0880 (x 1/3) |  | 0.7235 |
| Via1 from the plate into the Rer head's Metal1 | 1 | Via1 |  |  |  |  | 282 x 9 | 0.0319 |
| Via1 inside the npn13G2 cell, fingers to the emitter plate | 1 | Via1 |  |  |  |  | 8 x 9 | 1.1250 |

Drawn wiring, riser to the Rer head: **0.914 ohm**; with the cell's own Via1 cuts: **2.039 ohm**.

The plate is Metal2 alone here; the 0.8 um Metal1 under its right edge (the head widened) would take a fifth off the plate's term.

### For comparison: RB's upper head to the b1 label (not added)

| element | n | layer | width um | length um | squares | sheet ohm/sq | vias | ohm each |
|---|---|---|---|---|---|---|---|---|
| Via1, stack on RB's upper head | 1 | Via1 |  |  |  |  | 57 x 9 | 0.1579 |
| Via2, stack on RB's upper head | 1 | Via2 |  |  |  |  | 57 x 9 | 0.1579 |
| Via3, stack on RB's upper head | 1 | Via3 |  |  |  |  | 57 x 9 | 0.1579 |
| bus Metal3 + Metal4, RB's head to the label | 1 | Metal3 + Metal4 | 2.000 | 28.000 | 14.000 | 0.0440 |  | 0.6160 |

Drawn wiring, RB's head to the b1 label: **1.090 ohm**.

RB's bias current enters the b1 bus at its right end, past S4; the bases draw it from there, while the netlist takes it to the label and back.

## Against the review's mesh estimate

The review's figures were made for the layout before the re-size (RE 29 um wide); they are
kept as they were, for the comparison. The Magic figures are Magic's resistor mesh of the net
in the extracted netlist of the sign-off run of 2026-12-24 02:00 UTC, reduced from the label
node to each device's pin node (`wire_resistance.py --mesh CELLS NET NODE...`, on the copy
`/tmp/wire2/sparam_tt/cells.spice`; "alone" with one pin drawing, "all alike" with all of them).

| path | review | here, all alike | here, one alone | why they differ |
|---|---|---|---|---|
| b1 label to each Q1 base | 1.5 to 1.7 | 1.63 to 2.01 | 1.16 to 1.24 | The stacks between the columns each feed two bases, so with all four drawing their vias carry twice the current; one base alone sees about 1.2 ohm. The review's range lies between the two. |
| LC to each Q2 collector | about 2.0 | 2.06 to 2.17 | 1.87 to 1.92 | Agrees; 1.81 ohm is the collector's own via stack (Via1 row 1.00, Via2..4 0.19 each, TopVia1 0.24), the rest the shared bus, 1.8 um longer than before. |
| each Q1 emitter to its own RE | 0.72 (0.18 for the four) | 0.079 added; 0.280 drawn in all | | The drawn wiring from the emitter plate to the 116 um RE head is 0.280 ohm (riser 0.079, plate 0.198, Via1 over the plate 0.003); with the 16 Via1 cuts inside the npn13G2 cell (0.56 ohm) 0.84 ohm. On the 29 um RE the same count gave 0.70 ohm, the review's figure within 0.02, which suggests that the review counted those cuts. Here they are the device's (see "How a path is counted"), and the run with them added below is the bound. |
| e1 label to each RE, in the extracted netlist | | 0.48 to 0.62 (Magic) | 0.44 to 0.56 (Magic) | More than twice the drawn plate path (0.20 ohm), because the mesh runs from the label's point on the Metal4 sheet to one node for each 116 um head, where the drawing spreads the current along the head. The deck's emitter to RE is therefore 0.079 + 0.48..0.62 = 0.56 to 0.70 ohm an instance: two to two and a half times the drawn 0.28, less than the 0.84 with the cell's vias. |
| er label to Rer, in the extracted netlist | | 1.24 (Magic) | | The drawn path from the label (0.5 um of the riser, the 58 um er plate on Metal2, 282 Via1 cuts) is about 0.78 ohm, 0.024 + 0.724 + 0.032 (comparison table above); Magic's one node for the head again makes it longer. |
| b1 label to RB's upper head, in the extracted netlist | | | 1.71 (Magic) | Drawn 1.09 ohm (comparison table above): the stack on RB's head 0.47, the bus 0.62. |
| cas label to each Q2 base | (none) | 0.37 to 29.4 | 0.09 to 14.6 | Not in the review. |
| c1: Q1 collector to the Q2 emitter above it | (none) | 1.054 + 0.085 = 1.14 | | Not in the review; the Via1 row on the collector strip is 1.00 of it. |

R_E for comparison: each RE (rppd 116 x 0.5 um) is 260 x 0.5 / 116.006 + 70 / 116 = 1.72 ohm
and the four in parallel 0.43 ohm, by the kit's rppd figures in the opening of
*pa_driver_5g: hand sizing*; Rer (58 x 0.5 um) is 3.45 ohm. The emitter wiring added to the deck is
0.079 ohm an instance (4.6 % of an RE), the drawn wiring 0.280 ohm (16 %), and with the
cell's Via1 cuts 0.84 ohm (49 %); Magic's mesh from the e1 label to each RE, already in the
deck, is 0.48 to 0.62 ohm (28 to 36 %). With each RE a quarter of its former value, wiring of
the same ohms weighs four times as much against it. The model card's own emitter resistance is
7.13 ohm x 4 / Nx, 14.3 ohm at Nx=2.

## Deck runs

The sign-off's run folders of 2026-12-24 02:00 UTC (`build/signoff/pa_driver_5g`, extraction
of the GDS above; the sparam and p1db folders of tt and slow hold the same extracted netlist,
with `rppd l=0.5u w=0.116m` for each RE) were copied to `/tmp/wire2/` before a later run could
overwrite them, each with the sign-off's `spice/.spiceinit` (one thread, `set num_threads=1`)
beside `run.sp`, and run at most two at a time on two cores:

    S=build/signoff/pa_driver_5g; W=/tmp/wire2
    cp -r $S/spec/sparam/tt $W/sparam_tt            # and so sparam_slow, p1db_tt, p1db_slow
    cp $S/spice/.spiceinit $W/
    mkdir $W/sparam_tt_orig $W/sparam_tt_wire $W/sparam_tt_cellvias
    cp $W/sparam_tt/{run.sp,cells.spice} $W/.spiceinit $W/sparam_tt_orig/             # before
    cp $W/sparam_tt/run.sp $W/.spiceinit $W/sparam_tt_wire/          # and to sparam_tt_cellvias
    .venv/bin/python design/pa_driver_5g/layout/add_wire_r.py $W/sparam_tt/cells.spice \
        $W/sparam_tt_wire/cells.spice                                                  # after
    .venv/bin/python design/pa_driver_5g/layout/add_wire_r.py $W/sparam_tt/cells.spice \
        $W/sparam_tt_cellvias/cells.spice --cell-vias                                 # bound
    cd $W/sparam_tt_wire && taskset -c 4,5 ngspice -b run.sp > run.log        # each of the 12
    # p1db likewise from $W/p1db_{tt,slow}, then, from the project's root:
    .venv/bin/python -m goulan.post p1db $W/p1db_tt_wire > $W/p1db_tt_wire/post.log

"Before" is the sign-off's netlist as extracted; its runs reproduce the sign-off's own figures
of that run to the last digit printed. "After" has the 27 resistors of the table above. "Cell
vias" also puts the 16 (8 at Nx=1) Via1 cuts inside each cell on every emitter: the bound for a
model card that would not hold them.

| corner | figure | before | after | change | cell vias |
|---|---|---|---|---|---|
| tt | S21 at 5 GHz, dB | 13.446 | 13.430 | -0.016 | 13.324 |
| tt | S11, worst over 4.75 to 5.25 GHz, dB | -12.379 | -12.360 | +0.019 | -12.269 |
| tt | S11 at 5 GHz, dB | -12.654 | -12.631 | +0.023 | -12.526 |
| slow | S21 at 5 GHz, dB | 12.519 | 12.504 | -0.014 | 12.409 |
| slow | S11, worst over 4.75 to 5.25 GHz, dB | -11.147 | -11.120 | +0.027 | -11.019 |
| slow | S11 at 5 GHz, dB | -11.219 | -11.194 | +0.025 | -11.096 |
| tt | OP1dB, dBm | 2.656 | 2.593 | -0.063 | 2.497 |
| tt | Idd at the P1dB drive, mA | 9.717 | 9.680 | -0.037 | 9.616 |
| tt | largest VCE at the P1dB drive (Q2), V | 1.22324 | 1.22108 | -0.00216 | 1.21738 |
| tt | least VCE at the P1dB drive (Q1), V | 0.42937 | 0.42942 | +0.00005 | 0.42815 |
| slow | OP1dB, dBm | 1.012 | 0.953 | -0.058 | 0.882 |
| slow | Idd at the P1dB drive, mA | 8.486 | 8.461 | -0.026 | 8.420 |
| slow | largest VCE at the P1dB drive (Q2), V | 1.17296 | 1.17154 | -0.00142 | 1.16929 |
| slow | least VCE at the P1dB drive (Q1), V | 0.41651 | 0.41647 | -0.00004 | 0.41533 |

Also, at tt: k_min 1.5185 before, 1.5196 after; S22 at 5 GHz -8.299 dB before, -8.277 dB
after; small-signal gain of the p1db deck 13.424 dB before, 13.408 dB after. The largest VCE
is Q2's and the least Q1's at both corners, in all three netlists.

The runs of the layout before the re-size (RE 29 um; GDS of 01:21 UTC; the p1db bench before
it settled 15 ns) are superseded; for the record, before / after / cell vias: tt S21 13.653 /
13.638 / 13.529 dB, worst S11 -12.752 / -12.729 / -12.638 dB, OP1dB 3.764 / 3.668 / 3.576 dBm,
Idd 11.309 / 11.245 / 11.175 mA, least VCE 0.4183 / 0.4189 / 0.4182 V; slow S21 12.674 /
12.661 / 12.564 dB, worst S11 -10.849 / -10.824 / -10.756 dB, OP1dB 2.027 / 1.941 / 1.862 dBm.

Every figure stays inside the specification's limits (S21 at least 12 dB, worst S11 at most
-10 dB, OP1dB at least 0 dBm, Idd at the P1dB drive at most 12 mA, largest VCE at most 1.5 V)
and the project's row on the least VCE (at least 0.4 V). The nearest are the least VCE at slow,
16.5 mV inside after at the label nodes (15.3 mV with the cell vias; at Q1's pins see below),
and S21 at slow, 0.50 dB inside after (0.41 dB with the cell vias); OP1dB at slow is 0.95 dB
inside after (0.88 dB with the cell vias). The wiring costs about 0.015 dB of gain and 0.06 dB
of OP1dB; the bound with the cell vias costs 0.11 to 0.12 dB of gain and 0.13 to 0.16 dB of
OP1dB.

### VCE is read at the label nodes

The p1db bench's VCE probes read the label nodes of the subcircuit (lc, c1, e1, ref, er), not
the new pin nodes, so the VCE rows above leave out the drop across the added resistors
themselves: at its pins every HBT's VCE is lower than at the labels by its collector current
times its added C and E resistors. For the least VCE of Q1, by hand from the runs' captures:
it falls where Q1's current peaks, when e1 stands highest. e1 there, interpolated to the
P1dB drive between the captures of the drives on either side, is 15.6 mV at tt and 13.8 mV at
slow. The deck's e1 label to VSS is 0.77 ohm at tt and 0.80 ohm at slow (the dc bench's ve1 of
the same sign-off run, 5.65 and 5.26 mV, over Q1's emitter current, 7.32 and 6.58 mA: its Idd
of 8.31 and 7.47 mA less the current of Rref, 0.92 and 0.83 mA by hand from the dc bench's
vref and Rref, and of Rcas, 0.10 mA). So an
instance carries 15.6 / 0.772 / 4 = 5.1 mA at tt and 13.8 / 0.80 / 4 = 4.3 mA at slow, and its
added C and E resistors, 1.054 + 0.079 = 1.134 ohm, drop 5.7 and 4.9 mV. The least VCE of Q1
at its pins is then about 0.4294 - 0.0057 = 0.424 V at tt and 0.4165 - 0.0049 = 0.412 V at
slow; with the cell vias (1.696 ohm) about 0.420 V and 0.408 V. Above the 0.4 V row at both
corners, by 12 mV at slow (8 mV with the cell vias). This was not simulated. The largest VCE
(Q2's, where its current is least) is an upper bound at the labels.

## What this does not cover

* Each pin has one resistor to a star node; the meshes of b1, LC and cas are reduced to their
  values with all instances drawing alike, which is how the circuit drives them. A mismatch
  between instances sees the star, not the mesh.
* The b1 star does not follow where the currents enter: Cin feeds the bus at its left end, so
  for Q1_0 and Q1_1 the deck's RF path from Cin runs to the label (1.02 ohm alone in Magic's
  mesh) and back, where the drawing runs straight from the stack at Cin; and RB's bias current
  enters at the right end, past S4, where the deck takes it to the label (1.71 ohm) and back.
  The base currents are tens of microamperes, so the bias error is below a millivolt.
* Likewise on ref: Qr's collector strip runs on to Rref's upper head, so Rref's current reaches
  Qr's collector at the strip's right end, while the deck takes it through the label and the
  bar (0.58 ohm, about 0.9 mA: 0.5 mV).
* Magic's mesh stands each 116 um RE head and the 58 um Rer head for one node, and gives about
  twice the drawn resistance from the e1 and er labels to them (0.48 to 0.62 against 0.20 ohm,
  1.24 against 0.78 ohm). That is in the sign-off's netlist, before and after alike; it was not
  changed here.
* Typical sheet and via values at every corner; the high-resistance variant of the kit's rules
  roughly doubles the via terms.
* Capacitance was not changed: the wiring's capacitance stays as Magic extracted it, on the
  label nodes.
* Only tt and slow were run; the other corners and the 40 mismatch samples were not.
