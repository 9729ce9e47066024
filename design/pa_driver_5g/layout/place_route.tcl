# place_route.tcl: the layout of pa_driver_5g.  Places the device cells that devices.py drew,
# wires them on Metal1 to TopMetal2, ties the substrate to VSS with ptap, labels the ports and
# the nets that the benches probe, and writes build/gds/pa_driver_5g.gds.
#
# Run from the project's root (the Makefile in this folder does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         design/pa_driver_5g/layout/place_route.tcl < /dev/null
# Environment (optional): PINS, the pins file of devices.py; GDS, the output file.
#
# No PCell geometry is written here: every position follows from the bounding boxes and
# terminals in the pins file, so new values in sizes.toml need no edit.  A floorplan that the
# sizes cannot fit stops the script with a "floorplan:" error.  Any Tcl error makes Magic exit
# with code 1, and no GDS is written.
#
# Floorplan (x to the right, y up; y = 0 is the top of the lower VSS rail):
#
#         CF   RF                                             VDD (rail, Metal2 + Metal3)
#         CF      ===== LC bus, TopMetal1 + TopMetal2 ===========|====  Cout -- RFOUT
#   Cin   CF   Q2_0 Q2_1 Q2_2 Q2_3 | lane  ---- cas line --- Rtop |       Cout  (right edge)
#   RFIN       Q1_0 Q1_1 Q1_2 Q1_3 | (cas) RB  Qr_0    Qr_1       |       Ct
#   at the     RE_0 RE_1 RE_2 RE_3 |           Rer  :       Rsu   |       Ct
#   left edge  RE_0 RE_1 RE_2 RE_3 |        [ Cer   :       Rsu   |     ]
#              RE_0 RE_1 RE_2 RE_3 |       Rm       :       Rsu   |
#              RE_0 RE_1 RE_2 RE_3 |   Rx  Rm       :       Rsu    MP1 MP2 MP3 (n-well, tie)
#              RE_0 RE_1 RE_2 RE_3 |  ===== m and su tracks ======= channel: five tracks  ref
#              RE_0 RE_1 RE_2 RE_3 | Qsh Rx Rm      :              MNd MNs MNi MN2 MN1 MN1b
#              ===== VSS rail: ptap, Metal1..Metal5 ====================== (Rbias under MN2) ==
#   Cin        Cdec (cas, from the lane)
#
#   (":" Rer's VSS plate, Metal1..Metal5 from its right head over to Rsu, down into the rail;
#   "[ Cer ]" lies on it and over Rsu and the VDD rail)
#
# RF path: RFIN on Cin's top plate at the left edge.  Cin's and CF's bottom plates (b1) are
# joined on Metal5 across a gap that keeps their top plates (RFIN, fb) apart; a Metal5 tab
# from the one level with Q1's bases goes down a stack to the b1 bus (Metal3 + Metal4) along
# Q1's base strips, with a Metal1..Metal4 stack beside every Q1 and RB's head at its end.
# Each RE stands (turned 90 degrees) directly under its Q1: its left head under the emitter
# plate on an e1 plate (Metal1..Metal3, a Metal4 sheet joining the four), its right head on a
# VSS plate (Metal1..Metal3, so the return is doubled and more) straight down into the rail.
# Every Q1 and Q2 collector strip is widened under a Via1 array.  c1 goes straight up on
# Metal2 from Q1's collector into Q2's emitter plate.  LC: a via stack on every Q2 collector
# into a TopMetal1 + TopMetal2 bus that runs over the bias group onto Cout's top plate, with RF
# (the feedback to CF and b1) at its left end and Ct under Cout.
# Via arrays everywhere on the RF, emitter and supply paths.
#
# Bias: the HBT mirror Qr_0 and Qr_1 stands in the Q1 row beside RB, with Rer (turned) under
# Qr_0, er on a plate (Metal1..Metal5) left of it and a bar (Metal2 + Metal3) under both
# emitters.  Rer's VSS head is on a plate (Metal1..Metal5) over to Rsu and down into the rail,
# because any ohm in series with Rer moves the mirror's current.  Cer lies under the er plate
# with its bottom plate (Metal5) on Rer's VSS plate, reaching over Rsu and the VDD rail onto
# Ct's Metal5 strap; a TopMetal1 sheet over the er plate comes down onto its top plate.  RB's
# lower head reaches below the Q1 row beside the er plate.  The feed leaves MP3's drain
# bar (Metal1 + Metal2) for the ref stack right of the MOS rows, runs on a TopMetal1 strap
# along the rail to the stack at RB's lower head, and from there on Metal2 over both Qr
# collectors.  The cascode base: the cas line along Q2's bases to Rtop (VDD) and the lane's
# stack down to Cdec, and a second stack in the lane down to Metal2 for the divider (Rx, Rm,
# Qsh) under the bias group.  Rsu stands under Qr_1 against the VDD rail.  The CMOS reference
# lies in the corner between the VDD rail, the VSS rail and Ct: an NMOS row on the VSS rail
# (its Activ within 20 um of the rail's ptap, LU.b), a channel of five Metal2 tracks (m, su,
# nb, pg, nx) that every net of the rows reaches by a Metal1 stub and a Via1, and over it a
# PMOS row in one n-well whose tie along the top carries the VDD bar (Metal1..Metal3) from the
# VDD rail's foot.  Substrate ties on VSS: the rail's ptap and every HBT's contacted guard ring.
#
# Labels: Magic's extraction joins the terminals of the four Q1 (and Q2) at one node of each
# net, placed where the net's label is; the e1 and b1 labels therefore sit in the middle of
# the four columns, and the VSS port on the rail under them, where the emitter current returns.
#
# Magic's names on IHP SG13G2: metal1..metal5 = Metal1..Metal5, metal6 = TopMetal1,
# metal7 = TopMetal2, via1..via4 = Via1..Via4, via5 = TopVia1, via6 = TopVia2,
# ptap/ptapc = substrate tie and its contacts, ntap/ntapc = n-well tie and its contacts,
# nwell = NWell, poly/polycont = GatPoly and its contacts.  Coordinates are um on the 5 nm grid.

set top pa_driver_5g
set pins_file [expr {[info exists env(PINS)] ? $env(PINS) : "build/layout/pa_driver_5g_pins.tcl"}]
set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/$top.gds"}]

# ---------------------------------------------------------------- drawing rules used here
# IHP SG13G2 layout rules: Metal1 space 0.18; Metal2..Metal5 space 0.21; TopMetal1 width and
# space 1.64; TopMetal2 width and space 2.0; unrelated TopMetal1 0.6 from MIM (MIM.e).
set TM1SP 1.64
# Magic fills a painted via area with cuts (the tech file's squares-grid), centred, with BORDER
# left at the area's edge.  INSET keeps a via area inside the pads that stack draws, so that the
# metal encloses the cuts: Via1..Via4 0.19 cuts, enclosure 0.05 (V*.c1, M*.c1); TopVia1 0.42
# cuts, Metal5 encloses by 0.10, TopMetal1 by 0.42; TopVia2 0.90 cuts, both metals by 0.50.
array set CUT    {1 0.19 2 0.19 3 0.19 4 0.19 5 0.42 6 0.90}
array set BORDER {1 0.005 2 0.005 3 0.005 4 0.005 5 0.10 6 0.50}
array set INSET  {1 0.05 2 0.05 3 0.05 4 0.05 5 0.33 6 0.0}
# Least side of a pad on each metal (width; area 0.09 on Metal1, 0.144 um2 on Metal2..5).
array set MINPAD {1 0.40 2 0.40 3 0.40 4 0.40 5 0.40 6 1.64 7 2.00}

# ---------------------------------------------------------------- floorplan constants (um)
set COLGAP   2.00   ;# between the Q1/Q2 columns (room for the VSS plates)
set RAILH    3.00   ;# lower VSS rail: ptap and Metal1..Metal5
set G_RE     0.40   ;# rail top to the lowest RE
set G_CIN    3.00   ;# Cin and CF to the first column (room for the b1 stack)
set G_INX    5.00   ;# Cin (RFIN, b1) to Cdec (cas, VSS) beside it
set G_CAP    2.00   ;# between capacitors
set G_CF     3.00   ;# Cin to CF (their top plates, RFIN and fb, kept apart)
set G_RAILC  2.00   ;# rail bottom to the capacitors under it
set G_DEV    0.60   ;# between devices of the bias group
set G_MOS    0.60   ;# between the Activ of two NMOS of the row
set G_PMOS   0.80   ;# between the Activ of two PMOS (their pSD, 0.18 um round each, 0.31 apart)
set TRACK    0.40   ;# width of a Metal2 track in the channel between the MOS rows
set TRACKP   0.70   ;# their pitch (Metal2 space 0.21, and 0.24 beside a wider line)
set LANE     2.20   ;# width of the cas lane (TopMetal1) right of the columns
set STACK    2.20   ;# side of a Metal1..TopMetal1 stack pad
set BUSH     3.00   ;# height of the Metal2..Metal5 pads over a Q2 collector
set BUSX     0.50   ;# TopMetal1/TopMetal2 bus beyond those pads
set ERH      2.00   ;# height of the er bar (Metal2 + Metal3) from Qr_0's emitter to Qr_1's
set DRBH     0.80   ;# height of MP3's drain bar (Metal1 + Metal2)
set RERW     4.00   ;# least width of Rer's VSS plate (Metal1..Metal5)

# ---------------------------------------------------------------- helpers
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# onto the 5 nm grid
proc mid {a b} { return [expr {($a + $b) / 2.0}] }
proc max2 {a b} { return [expr {$a > $b ? $a : $b}] }
proc min2 {a b} { return [expr {$a < $b ? $a : $b}] }

# rect LAYER X1 Y1 X2 Y2: paint a rectangle (corners in any order).
proc rect {layer x1 y1 x2 y2} {
    set a [g5 [min2 $x1 $x2]]; set b [g5 [min2 $y1 $y2]]
    set c [g5 [max2 $x1 $x2]]; set d [g5 [max2 $y1 $y2]]
    if {$c - $a < 0.004 || $d - $b < 0.004} { error "empty $layer rectangle ($x1 $y1 $x2 $y2)" }
    box values $a $b $c $d
    paint $layer
}

# Contacts are painted after all metal (pads first, then cuts), so they wait in a queue.
set QUEUE {}
proc later {layer x1 y1 x2 y2} { lappend ::QUEUE [list $layer $x1 $y1 $x2 $y2] }
proc flush {} {
    foreach item $::QUEUE { rect {*}$item }
    set ::QUEUE {}
}

# vias K X1 Y1 X2 Y2: an array of via K over the area (the caller draws both metals).
# Stops if the area holds no cut: that would be an open that no check names.
proc vias {k x1 y1 x2 y2} {
    global CUT BORDER
    set need [expr {$CUT($k) + 2 * $BORDER($k) - 1e-6}]
    if {abs($x2 - $x1) < $need || abs($y2 - $y1) < $need} {
        error "via$k area ($x1 $y1 $x2 $y2) holds no cut"
    }
    later via$k $x1 $y1 $x2 $y2
}

# stack X1 Y1 X2 Y2 FROM TO: the box on every metal FROM..TO, and via arrays between them.
proc stack {x1 y1 x2 y2 from to} {
    global INSET MINPAD
    for {set k $from} {$k <= $to} {incr k} {
        if {abs($x2 - $x1) < $MINPAD($k) - 1e-6 || abs($y2 - $y1) < $MINPAD($k) - 1e-6} {
            error "stack ($x1 $y1 $x2 $y2) is too small for metal$k"
        }
        rect metal$k $x1 $y1 $x2 $y2
    }
    for {set k $from} {$k < $to} {incr k} {
        set i $INSET($k)
        vias $k [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
    }
}

# need COND TEXT: a floorplan check; stops with TEXT when COND is false.
proc need {cond text} { if {![uplevel 1 [list expr $cond]]} { error "floorplan: $text" } }

# ---------------------------------------------------------------- devices
# Orientation: 0 (as drawn) or 90 (Magic's "90": turned clockwise, (x, y) -> (y, -x)).
# Only resistors are turned; an npn13G2 stays as drawn.
proc turn {orient x1 y1 x2 y2} {
    if {$orient == 0} { return [list $x1 $y1 $x2 $y2] }
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}
# local NAME ?ORIENT?: the bounding box in the cell's frame, turned
proc local {name {orient 0}} { return [turn $orient {*}[dict get $::device($name) bbox]] }
proc lpin {name term {orient 0}} {
    if {![info exists ::pin($name,$term)]} { error "no terminal $term on $name" }
    return [turn $orient {*}[lrange $::pin($name,$term) 1 4]]
}
proc wd {name {orient 0}} { lassign [local $name $orient] x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc ht {name {orient 0}} { lassign [local $name $orient] x1 y1 x2 y2; return [expr {$y2 - $y1}] }

# place NAME X Y ?ORIENT?: the cell's origin at (X, Y)
proc place {name x y {orient 0}} {
    global device origin turned
    if {[info exists origin($name)]} { error "$name is placed twice" }
    if {$orient != 0 && [dict get $device($name) kind] eq "npn13G2"} { error "$name: an npn13G2 is not turned" }
    set cell [dict get $device($name) cell]
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [g5 $x] [g5 $y]
    } else {
        getcell $cell $orient child 0 0 parent [g5 $x] [g5 $y]
    }
    set origin($name) [list [g5 $x] [g5 $y]]
    set turned($name) $orient
}
# place_at NAME LEFT BOTTOM ?ORIENT?: the bounding box's lower left corner at (LEFT, BOTTOM)
proc place_at {name left bottom {orient 0}} {
    lassign [local $name $orient] x1 y1 x2 y2
    place $name [expr {$left - $x1}] [expr {$bottom - $y1}] $orient
}
proc shift {box ox oy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}
# bb NAME: the placed bounding box; pin NAME TERMINAL: the placed terminal {x1 y1 x2 y2}
proc bb {name} { return [shift [local $name $::turned($name)] {*}$::origin($name)] }
proc pin {name term} { return [shift [lpin $name $term $::turned($name)] {*}$::origin($name)] }
proc bx1 {name} { return [lindex [bb $name] 0] }
proc by1 {name} { return [lindex [bb $name] 1] }
proc bx2 {name} { return [lindex [bb $name] 2] }
proc by2 {name} { return [lindex [bb $name] 3] }

# land X1 Y1 X2 Y2 NAME TERMINAL: stop unless the rectangle lies inside the device's terminal.
proc land {x1 y1 x2 y2 name term} {
    lassign [pin $name $term] px1 py1 px2 py2
    if {$x1 < $px1 - 1e-6 || $y1 < $py1 - 1e-6 || $x2 > $px2 + 1e-6 || $y2 > $py2 + 1e-6} {
        error "($x1 $y1 $x2 $y2) is not inside $name $term ($px1 $py1 $px2 $py2)"
    }
}

# head_vias NAME TERM: a Via1 array along an rppd head or an npn strip (Metal1) and Metal2 over it.
# The array keeps 0.05 um from the strip's ends; across a strip too narrow for that (an npn13G2
# of Nx 1 has a 0.24 um collector strip) it is centred, with what is left on each side.
proc head_vias {name term} {
    global CUT BORDER
    lassign [pin $name $term] x1 y1 x2 y2
    set need [expr {$CUT(1) + 2 * $BORDER(1)}]
    set ix [expr {min(0.05, max(0.0, ($x2 - $x1 - $need) / 2.0))}]
    set iy [expr {min(0.05, max(0.0, ($y2 - $y1 - $need) / 2.0))}]
    if {$ix < 0.05 && $iy < 0.05} { error "$name $term ($x1 $y1 $x2 $y2) is too small for a Via1 array" }
    set a [list [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]]
    land {*}$a $name $term
    rect metal2 $x1 $y1 $x2 $y2
    vias 1 {*}$a
}

# collector NAME VIA_BOTTOM: an npn's collector strip widened on Metal1 up to 0.3 um under its
# guard ring's Metal1 (the ring's Activ lies 0.2 um inside the cell's box, 0.5 um wide), with a
# Via1 array over all of it from VIA_BOTTOM up: the strip alone holds one row of cuts.  The caller
# draws the Metal2 over it.  Returns the widened box.
proc collector {name vy1} {
    lassign [pin $name C] x1 y1 x2 y2
    set top [expr {[by2 $name] - 1.0}]
    need {$top - $vy1 >= 0.4} "no room to widen $name's collector strip"
    rect metal1 $x1 $y1 $x2 $top
    vias 1 [expr {$x1 + 0.05}] [expr {$vy1 + 0.05}] [expr {$x2 - 0.05}] [expr {$top - 0.05}]
    return [list $x1 $y1 $x2 $top]
}

# guard_ring NAME GAPS BRIDGES: contacts and Metal1 on the closed Activ+pSD ring that the
# npn13G2 PCell draws round NAME (0.5 um of Activ, 0.2 um inside the cell's box), a contact row
# (ptapc) along every side.  GAPS lists {SIDE LO HI}: a Metal1 wire of another net crosses side
# SIDE (L R B T) over LO..HI (y for L and R, x for B and T); the ring's Metal1 and contacts stop
# RGAP short of it.  BRIDGES lists {SIDE LO HI} of those gaps (L or R) that a Metal2 strap with
# a Via1 array at each end spans, so that the ring's Metal1 stays one conductor.
set RGAP 0.25
proc guard_ring {name gaps bridges} {
    global RGAP
    lassign [bb $name] x1 y1 x2 y2
    set ax1 [expr {$x1 + 0.2}]; set ay1 [expr {$y1 + 0.2}]
    set ax2 [expr {$x2 - 0.2}]; set ay2 [expr {$y2 - 0.2}]
    set w 0.5
    # each side: across (c1 c2) and along (a1 a2); along is y for L and R, x for B and T
    set sides [list L [list $ax1 [expr {$ax1 + $w}] $ay1 $ay2] R [list [expr {$ax2 - $w}] $ax2 $ay1 $ay2] \
                    B [list $ay1 [expr {$ay1 + $w}] $ax1 $ax2] T [list [expr {$ay2 - $w}] $ay2 $ax1 $ax2]]
    foreach {side span} $sides {
        lassign $span c1 c2 a1 a2
        set segs [list [list $a1 $a2]]
        foreach g $gaps {
            lassign $g gs lo hi
            if {$gs ne $side} continue
            set next {}
            foreach seg $segs {
                lassign $seg s1 s2
                if {$hi + $RGAP <= $s1 || $lo - $RGAP >= $s2} { lappend next $seg; continue }
                if {$lo - $RGAP > $s1} { lappend next [list $s1 [g5 [expr {$lo - $RGAP}]]] }
                if {$hi + $RGAP < $s2} { lappend next [list [g5 [expr {$hi + $RGAP}]] $s2] }
            }
            set segs $next
        }
        set n 0
        foreach seg $segs {
            lassign $seg s1 s2
            if {$s2 - $s1 < 0.6} continue
            incr n
            if {$side in {L R}} {
                rect metal1 $c1 $s1 $c2 $s2
                later ptapc [expr {$c1 + 0.1}] [expr {$s1 + 0.1}] [expr {$c2 - 0.1}] [expr {$s2 - 0.1}]
            } else {
                rect metal1 $s1 $c1 $s2 $c2
                later ptapc [expr {$s1 + 0.1}] [expr {$c1 + 0.1}] [expr {$s2 - 0.1}] [expr {$c2 - 0.1}]
            }
        }
        if {$n == 0} { error "guard ring of $name: no contact row left on side $side" }
    }
    foreach b $bridges {
        lassign $b side lo hi
        if {$side ni {L R}} { error "guard ring of $name: a bridge on side $side" }
        lassign [dict get $sides $side] c1 c2
        set cx [mid $c1 $c2]
        set b1 [g5 [expr {$lo - $RGAP}]]
        set b2 [g5 [expr {$hi + $RGAP}]]
        rect metal2 [expr {$cx - 0.2}] [expr {$b1 - 0.5}] [expr {$cx + 0.2}] [expr {$b2 + 0.5}]
        vias 1 [expr {$cx - 0.15}] [expr {$b1 - 0.45}] [expr {$cx + 0.15}] [expr {$b1 - 0.05}]
        vias 1 [expr {$cx - 0.15}] [expr {$b2 + 0.05}] [expr {$cx + 0.15}] [expr {$b2 + 0.45}]
    }
    return [list $ax1 $ay1 $ax2 $ay2]
}

# ---------------------------------------------------------------- MOS helpers
# A MOS of the pins file has Metal1 strips S0 D0 S1 D1 ... (left to right, a source first), gate
# fingers G0 G1 ... each drawn alone, and ACT, its Activ.  Every finger is joined by a poly bar
# PB_IN..PB_OUT outside the Activ (above it for an NMOS, under it for a PMOS); a contact on the
# bar sits where a strip crosses it (a diode) or over a source strip, which does not cross it.
set PB_IN  0.12   ;# Activ edge to the bar (GatPoly space to Activ 0.07; the fingers' end caps 0.18 overlap it)
set PB_OUT 0.56   ;# Activ edge to the bar's far edge: a 0.30 um contact area 0.19 from the Activ (Cnt.e 0.14)
# parts NAME KIND: the placed terminals S (sources), D (drains) or G (gate fingers), left to right
proc parts {name kind} {
    set out {}
    for {set n 0} {[info exists ::pin($name,$kind$n)]} {incr n} { lappend out [pin $name $kind$n] }
    if {$out eq ""} { error "$name has no terminal $kind" }
    return $out
}
proc act {name} { return [pin $name ACT] }
proc acth {name} { lassign [lpin $name ACT] . y1 . y2; return [expr {$y2 - $y1}] }
proc sx {box} { return [mid [lindex $box 0] [lindex $box 2]] }   ;# a strip's centre line
# gate_bar NAME SIDE X1 X2: the poly bar over (top) or under (bottom) NAME's Activ from X1 to X2
# (default: its first finger to its last); returns the bar's centre line y.
proc gate_bar {name side {x1 ""} {x2 ""}} {
    lassign [act $name] ax1 ay1 ax2 ay2
    set g [parts $name G]
    if {$x1 eq ""} { set x1 [lindex $g 0 0] }
    if {$x2 eq ""} { set x2 [lindex $g end 2] }
    if {$side eq "top"} {
        set y1 [expr {$ay2 + $::PB_IN}]; set y2 [expr {$ay2 + $::PB_OUT}]
    } else {
        set y1 [expr {$ay1 - $::PB_OUT}]; set y2 [expr {$ay1 - $::PB_IN}]
    }
    rect poly $x1 $y1 $x2 $y2
    return [mid $y1 $y2]
}
# gate_cont X Y: a poly contact centred at (X, Y) on a poly bar: a 0.30 um area, which Magic
# fills with one 0.16 um cut in its middle, so that poly and Metal1 (the area) enclose the cut
# by 0.07 um all round (Cnt.d, M1.c1).  The bar must reach 0.15 um past X on either side.
proc gate_cont {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    later polycont [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
# to_track NET X Y: a Metal1 stub 0.3 um wide at X from Y to NET's Metal2 track (TY1..TY2), a
# Via1 there; the track is drawn later over all of its taps (TLO..THI), and STUBS keeps every
# stub so that two of different nets can be checked apart.
proc to_track {net x y} {
    global TY1 TY2 TLO THI STUBS
    set y1 [min2 $y $TY1($net)]
    set y2 [max2 $y $TY2($net)]
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    tap $x $TY1($net) $TY2($net)
    set TLO($net) [min2 $TLO($net) [expr {$x - 0.3}]]
    set THI($net) [max2 $THI($net) [expr {$x + 0.3}]]
    lappend STUBS [list $net $x $y1 $y2]
}
# tap X Y1 Y2: a Via1 at X between a Metal1 wire and the Metal2 track Y1..Y2 (0.4 um) over it
proc tap {x y1 y2} {
    rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    vias 1 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y2 - 0.05}]
}

# label_net TEXT LAYER X Y ?PORT? ?HALF?: a label on LAYER at (X, Y) in this (the top) cell, over
# a patch of that metal (a label over no paint of its layer in this cell would be lost).  With
# PORT > 0 the label is a port of that index (Magic also writes the patch on the pin layer).
proc label_net {text layer x y {port 0} {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
    label $text c $layer
    if {$port} { port make $port }
}

# ================================================================= the drawing
proc draw {} {
    global top out device
    global TM1SP COLGAP RAILH G_RE G_CIN G_INX G_CAP G_CF G_RAILC G_DEV LANE STACK BUSH BUSX RGAP ERH RERW DRBH
    global G_MOS G_PMOS TRACK TRACKP PB_IN PB_OUT

    set nrow {MNd MNs MNi MN2 MN1 MN1b}   ;# the NMOS row, left to right
    set prow {MP1 MP2 MP3}                ;# the PMOS row
    foreach name [concat {Q1_0 Q1_1 Q1_2 Q1_3 Q2_0 Q2_1 Q2_2 Q2_3 RE_0 RE_1 RE_2 RE_3 RB RF
                  Cin CF Cdec Ct Cout Qr_0 Qr_1 Rer Cer Rtop Rx Rm Qsh Rsu Rbias} $nrow $prow] {
        if {![info exists device($name)]} { error "the pins file has no device $name" }
    }
    set cols {0 1 2 3}
    set H 1.5   ;# half side of the b1 stack at Cin
    set BH 1.0  ;# half height of the b1 bus (Metal3 + Metal4)

    # ============================================================ placement
    # --- rows (y): the rail's top at 0; RE (turned, standing) under Q1 under Q2.  The bounding
    # boxes abut: they keep the npn's TRANS 0.9 um from the rppd's poly (npnG2.d1).
    set hRE [ht Rer 90]
    foreach i $cols { set hRE [max2 $hRE [ht RE_$i 90]] }
    set yQ1 [expr {$G_RE + $hRE}]
    set hQ1 [max2 [ht Qr_0] [ht Qr_1]]
    foreach i $cols { set hQ1 [max2 $hQ1 [ht Q1_$i]] }
    set yQ2 [expr {$yQ1 + $hQ1}]

    # --- the four columns, left to right from x0 (known once the left capacitors are placed)
    # Each RE is turned so that its left head (head 1) ends where Q1's emitter plate ends.
    set colw {}
    foreach i $cols {
        lassign [local Q1_$i] qx1 . qx2 .
        lassign [lpin Q1_$i E] . . ex2 .
        lassign [lpin RE_$i 1 90] . . hx2 .
        lassign [local RE_$i 90] rx1 . rx2 .
        # RE's extent relative to Q1's left edge when its head 1 ends at ex2
        set reright [expr {($ex2 - $qx1) + ($rx2 - $hx2)}]
        lappend colw [max2 [max2 [wd Q1_$i] [wd Q2_$i]] [expr {$reright + 0.3}]]
    }

    # --- left edge: Cin, with CF on top of it (their bottom plates, b1, joined on Metal5); the
    # pair's bottom level with the capacitors under the rail, unless one of the two bottom plates
    # must be moved to meet the b1 line (Q1's base strips), where the b1 tab leaves.
    set ycap [expr {-$RAILH - $G_RAILC}]
    set ybot [expr {$ycap - [ht Cdec]}]
    lassign [lpin Q1_0 B] . by1 . by2
    set b1y [expr {$yQ1 - [lindex [local Q1_0] 1] + [mid $by1 $by2]}]
    lassign [local Cin] . cy1 . cy2
    lassign [lpin Cin MINUS] . my1 . my2
    set cinlo [expr {$ybot + $my1 - $cy1}]            ;# Cin's bottom plate, Metal5, placed at ybot
    set cinhi [expr {$ybot + $my2 - $cy1}]
    lassign [local CF] . fy1 . fy2
    lassign [lpin CF MINUS] . ny1 . ny2
    set cflo [expr {$ybot + ($cy2 - $cy1) + $G_CF + $ny1 - $fy1}]
    set cfhi [expr {$ybot + ($cy2 - $cy1) + $G_CF + $ny2 - $fy1}]
    set lo [expr {$b1y - $H - 0.5}]
    set hi [expr {$b1y + $H + 0.5}]
    set best ""
    foreach d [list 0 [expr {$hi - $cfhi}] [expr {$lo - $cflo}] [expr {$hi - $cinhi}] [expr {$lo - $cinlo}]] {
        set ok [expr {($lo >= $cflo + $d && $hi <= $cfhi + $d) || ($lo >= $cinlo + $d && $hi <= $cinhi + $d)}]
        if {$ok && ($best eq "" || abs($d) < abs($best))} { set best $d }
    }
    need {$best ne ""} "neither Cin's nor CF's bottom plate can meet the b1 line"
    place_at Cin 0 [expr {$ybot + $best}]
    place_at CF [expr {[bx2 Cin] - [wd CF]}] [expr {[by2 Cin] + $G_CF}]
    set x0 [expr {[max2 [bx2 Cin] [bx2 CF]] + $G_CIN}]

    set x $x0
    set colx {}
    foreach i $cols {
        lappend colx $x
        place_at Q1_$i $x $yQ1
        place_at Q2_$i $x $yQ2
        lassign [pin Q1_$i E] . . ex2 .
        lassign [lpin RE_$i 1 90] . . hx2 .
        lassign [local RE_$i 90] . . . ry2
        place RE_$i [expr {$ex2 - $hx2}] [expr {$yQ1 - $ry2}] 90
        set x [expr {$x + [lindex $colw $i] + $COLGAP}]
    }
    set xQend $x            ;# the last column's VSS plate ends 0.3 before this
    set lane1 [expr {$xQend + 0.3}]
    set lane2 [expr {$lane1 + $LANE}]

    # --- Cdec under the columns (its top plate reaching under the cas lane)
    lassign [lpin Cdec PLUS] . . px2 .
    lassign [local Cdec] bx1 . . .
    set left [expr {$lane2 + 0.5 - ($px2 - $bx1)}]
    set left [max2 $left [expr {[max2 [bx2 Cin] [bx2 CF]] + $G_INX}]]
    place_at Cdec $left [expr {$ycap - [ht Cdec]}]

    # --- bias group right of the lane, in the Q1 row: RB, the mirror Qr_0 and Qr_1, Rer under them
    lassign [pin Q1_0 B] . by1 . by2
    need {abs([mid $by1 $by2] - $b1y) < 1e-6} "the b1 line moved"
    set xref [expr {$lane2 + $TM1SP + 0.05 + $STACK / 2.0}]
    lassign [lpin RB 2] . hy1 . hy2
    lassign [local RB] rx1 . rx2 .
    # centred on the ref stack's x, or (a wide RB) with its left edge 0.2 um right of the lane
    place RB [expr {max($xref - ($rx1 + $rx2) / 2.0, $lane2 + 0.2 - $rx1)}] [expr {$b1y - [mid $hy1 $hy2]}]
    need {[bx1 RB] >= $lane2 + 0.2 - 1e-6} "RB overlaps the cas lane"
    need {[bx1 RB] <= $xref - $STACK / 2.0 && [bx2 RB] >= $xref + $STACK / 2.0} "RB's heads do not cover the ref stack"
    # Qr_0, and Rer turned under it like RE under Q1 (its er head ending where Qr_0's emitter
    # plate ends); Qr_1 beside Qr_0
    lassign [local Qr_0] qx1 . qx2 .
    lassign [lpin Qr_0 E] . . qex2 .
    lassign [lpin Rer 1 90] . . hx2 .
    lassign [local Rer 90] rx1 . rx2 ry2
    set qrleft [expr {[bx2 RB] + $G_DEV + max(0, ($hx2 - $rx1) - ($qex2 - $qx1))}]
    place_at Qr_0 $qrleft $yQ1
    lassign [pin Qr_0 E] . . qex2 .
    place Rer [expr {$qex2 - $hx2}] [expr {$yQ1 - $ry2}] 90
    place_at Qr_1 [expr {[bx2 Qr_0] + $G_DEV}] $yQ1
    # the cas line runs at Q2's base strips; Rtop (VDD to cas) stands on it over Qr_1, its lower
    # head cas, its upper head VDD
    lassign [pin Q2_0 B] . cy1 . cy2
    set casy [mid $cy1 $cy2]
    set ch 0.3
    place_at Rtop [expr {[bx2 Qr_1] - [wd Rtop]}] [expr {$casy + $ch + 0.3}]
    set xvdd1 [expr {[max2 [bx2 Qr_1] [bx2 Rtop]] + $G_DEV + 0.3}]
    set xvdd2 [expr {$xvdd1 + 3.0}]

    # --- under the bias group, right of the lane: Qsh on the RE row's floor, Rx and Rm standing
    # beside it (their lower heads m), and Rsu standing under Qr_1 against the VDD rail
    place_at Qsh [expr {$lane2 + 0.3}] $G_RE
    place_at Rx [expr {[bx2 Qsh] + $G_DEV}] $G_RE
    place_at Rm [expr {[bx2 Rx] + $G_DEV}] $G_RE
    lassign [pin Rer 2] rvx1 . . .
    need {[bx2 Rm] + $G_DEV <= $rvx1} "Rm runs into Rer's VSS plate"
    need {[by2 Rm] < [by1 Rer]} "Rm runs into Rer"
    place_at Rsu [expr {$xvdd1 - 0.3 - [wd Rsu]}] [expr {$yQ1 - [ht Rsu]}]
    # Rer's VSS plate (Metal1..Metal5) runs from its right head over to Rsu, and down to the rail
    set rvx2 [expr {[bx1 Rsu] - 0.3}]
    need {$rvx2 - $rvx1 >= $RERW} "no room for Rer's VSS plate between its head and Rsu"

    # --- right of the VDD rail, on the VSS rail: the NMOS row (Activ tops level; Rbias turned
    # under MN2, whose sources go down to the ns bar between them), a channel of Metal2 tracks
    # over it, the PMOS row over the channel (Activ bottoms level) and its n-well tie on top.
    set xb [expr {$xvdd2 + 1.5}]
    set ns1 [expr {$G_RE + [ht Rbias 90] + 0.4}]
    set ns2 [expr {$ns1 + 0.4}]
    set yn1 [expr {$ns2 + 0.4 + [acth MN2]}]
    foreach n $nrow { set yn1 [max2 $yn1 [expr {1.0 + [acth $n]}]] }
    set x $xb
    foreach n $nrow {
        lassign [lpin $n ACT] ax1 . ax2 ay2
        place $n [expr {$x - $ax1}] [expr {$yn1 - $ay2}]
        set x [expr {$x + ($ax2 - $ax1) + $G_MOS}]
    }
    set xnend [expr {$x - $G_MOS}]
    lassign [act MN2] ax1 ay1 ax2 .
    place_at Rbias $ax1 $G_RE 90
    need {[bx2 Rbias] <= $ax2} "Rbias is longer than MN2 is wide"
    need {[by2 Rbias] + 0.4 <= $ns1 + 1e-6} "Rbias runs into the ns bar"
    # NMOS drain bars, the tracks (bottom to top), MP3's drain bar, the PMOS row
    set ynd1 [expr {$yn1 + 0.9}]
    set ynd2 [expr {$yn1 + 1.3}]
    set k 0
    foreach t {m su nb pg nx} {
        set ty1($t) [expr {$ynd2 + 0.4 + $k * $TRACKP}]
        set ty2($t) [expr {$ty1($t) + $TRACK}]
        incr k
    }
    # MP3's drain bar keeps 1 um from the nx track: nearer, their coupling loads ref (S11).
    set ypd1 [expr {$ty2(nx) + 1.0}]
    set ypd2 [expr {$ypd1 + $DRBH}]
    set yp0 [expr {$ypd2 + 0.5}]
    set x $xb
    foreach n $prow {
        lassign [lpin $n ACT] ax1 ay1 ax2 .
        place $n [expr {$x - $ax1}] [expr {$yp0 - $ay1}]
        set x [expr {$x + ($ax2 - $ax1) + $G_PMOS}]
    }
    set xpend [expr {$x - $G_PMOS}]
    set yptop $yp0
    foreach n $prow { set yptop [max2 $yptop [lindex [act $n] 3]] }
    set ytap1 [expr {$yptop + 0.8}]       ;# the n-well tie, Metal1 over it the VDD bar
    set ytap2 [expr {$ytap1 + 1.0}]
    set ynw2 [expr {$ytap2 + 0.4}]
    # the ref stack (Metal1..TopMetal1) right of both rows, on MP3's drain bar
    set xrs1 [expr {[max2 $xnend $xpend] + 1.0}]
    set xrs2 [expr {$xrs1 + $STACK}]
    need {[by1 Rsu] >= $ty2(su) + 0.5} "Rsu reaches down into the channel"

    # --- LC bus over the Q2 collectors
    lassign [pin Q2_0 C] . ccy1 . .
    set lcy1 [expr {$ccy1 - $BUSX}]
    set lcy2 [expr {$ccy1 + $BUSH + $BUSX}]
    need {$lcy1 - ($yQ2 + $STACK / 2.0) >= $TM1SP} "the cas stack is too near the LC bus"

    # --- RF over the bus's left end; Cout centred on the bus right of the VDD rail, Ct under it
    place_at RF [expr {$x0 - 0.5}] [expr {$lcy2 + 0.5}]
    lassign [lpin Cout PLUS] . py1 . py2
    lassign [local Cout] bx1 . . .
    set xrc [expr {$xvdd2 + 1.5}]
    # A tall Cout goes up (its top plate still under the whole bus) to leave Ct room above
    # the rail.
    lassign [local Cout] . lby1 . .
    set ycout [expr {[mid $lcy1 $lcy2] - [mid $py1 $py2]}]
    set ycout [max2 $ycout [expr {0.5 + [ht Ct] + $G_CAP - $lby1}]]
    place Cout [expr {$xrc - $bx1}] $ycout
    lassign [pin Cout PLUS] . opy1c . opy2c
    need {$opy1c <= $lcy1 && $opy2c >= $lcy2} "Cout's top plate no longer covers the LC bus"
    place_at Ct $xrc [expr {[by1 Cout] - $G_CAP - [ht Ct]}]
    need {[by1 Ct] >= 0.5} "Ct does not fit between the rail and Cout"
    need {[by1 Ct] >= $ynw2 + 1.0} "the PMOS row runs into Ct"

    # --- Cer under the er plate, its bottom plate (VSS) lying on Rer's VSS plate: its top plate
    # TM1SP right of the ref strap, its Metal5 0.6 um under the er plate's and G_CAP under Ct
    lassign [lpin Cer PLUS] cpx1 . . .
    lassign [local Cer] cbx1 . . .
    set certop [min2 [expr {[lindex [pin Rer 1] 1] - 0.6}] [expr {[by1 Ct] - $G_CAP}]]
    place_at Cer [expr {$xref + $STACK / 2.0 + $TM1SP - ($cpx1 - $cbx1)}] [expr {$certop - [ht Cer]}]
    need {[by1 Cer] >= $ynw2 + 1.0} "Cer reaches down to the MOS rows and the ref stack beside them"

    # ============================================================ nets
    # ---------------------------------------------------------------- VSS
    # Lower rail: ptap with a contact row along its whole length (LU.d1), Metal1..Metal3, and
    # Metal4/Metal5 in the bottom band from which Cdec's bottom plate hangs.
    set xr1 [expr {$x0 - 1.0}]
    set xr2 [max2 [max2 [bx2 Ct] [bx2 Cdec]] [expr {$xrs2 + 0.5}]]
    set yr1 [expr {-$RAILH}]
    foreach m {metal1 metal2 metal3 metal4 metal5} { rect $m $xr1 $yr1 $xr2 0 }
    rect ptap [expr {$xr1 + 0.2}] [expr {$yr1 + 0.2}] [expr {$xr2 - 0.2}] -0.2
    later ptapc [expr {$xr1 + 0.3}] [expr {$yr1 + 0.3}] [expr {$xr2 - 0.3}] -0.3
    foreach k {1 2 3 4} { vias $k [expr {$xr1 + 0.05}] [expr {$yr1 + 0.05}] [expr {$xr2 - 0.05}] -0.05 }
    # The VSS port sits on the rail under the middle of the columns, where the emitter current
    # returns, on a TopMetal1 pad under the columns that takes the whole supply current down
    # through TopVia1 arrays on both sides of the label (a point feed on the rail's Metal1
    # crowds 1.7 times the kit's current density there).
    set padx1 $x0
    set padx2 [expr {$xQend - $COLGAP}]
    set xvss [mid $padx1 $padx2]
    rect metal6 $padx1 $yr1 $padx2 0
    foreach {a b} [list [expr {$padx1 + 0.42}] [expr {$xvss - 1.0}] [expr {$xvss + 1.0}] [expr {$padx2 - 0.42}]] {
        vias 5 $a [expr {$yr1 + 0.42}] $b -0.42
    }
    lassign [pin Cdec MINUS] mx1 my1 mx2 my2
    rect metal5 [expr {$mx1 + 0.3}] [expr {$my2 - 0.4}] [expr {$mx2 - 0.3}] [expr {$yr1 + 0.5}]
    # Each RE's right head (head 2) on a VSS plate, Metal1 + Metal2 + Metal3, straight down into
    # the rail.  Rer's right head gets its plate (Metal1..Metal5) after the channel's tracks,
    # which cross it; Rm's upper head is joined to it here, on Metal1.
    set plates {}
    foreach i $cols { lappend plates RE_$i [expr {[lindex $colx $i] + [lindex $colw $i] + $COLGAP - 0.3}] }
    foreach {n px2} $plates {
        lassign [pin $n 2] hx1 hy1 hx2 hy2
        land $hx1 $hy1 $hx2 $hy2 $n 2
        need {$px2 - $hx1 >= 0.6} "no room for $n's VSS plate"
        foreach m {metal1 metal2 metal3} { rect $m $hx1 -0.1 $px2 $hy2 }
        vias 1 [expr {$hx1 + 0.05}] 0.05 [expr {$px2 - 0.05}] [expr {$hy2 - 0.05}]
        vias 2 [expr {$hx1 + 0.05}] 0.05 [expr {$px2 - 0.05}] [expr {$hy2 - 0.05}]
    }
    lassign [pin Rm 2] hx1 hy1 hx2 hy2
    rect metal1 $hx1 $hy1 [expr {$rvx1 + 0.1}] $hy2

    # each Qr's ref bar: left of its emitter, inside its ring, joining its base and collector strips
    foreach q {Qr_0 Qr_1} {
        set qb($q) [pin $q B]
        set qc($q) [pin $q C]
        set bar2($q) [expr {min([lindex $qb($q) 0], [lindex $qc($q) 0]) - 0.3}]
        set bar1($q) [expr {$bar2($q) - 0.3}]
    }
    set barx1 $bar1(Qr_0); set barx2 $bar2(Qr_0)
    lassign $qb(Qr_0) qbx1 qby1 qbx2 qby2
    lassign $qc(Qr_0) qcx1 qcy1 qcx2 qcy2

    # ---------------------------------------------------------------- e1 and er
    # Each RE's left head (head 1) on an e1 plate, Metal1 + Metal2 + Metal3, from the column's
    # left edge to the end of Q1's emitter plate (a Via1 array over all of it, not only the head's
    # single row), and up on Metal2 into that plate.  A Metal4 sheet over the RE row joins the
    # four plates (the VSS plates lie between them on Metal1..Metal3).
    set e1y1 -1e9
    set e1plates {}
    foreach i $cols {
        lassign [pin Q1_$i E] ex1 ey1 ex2 ey2
        lassign [pin RE_$i 1] hx1 hy1 hx2 hy2
        land $hx1 $hy1 $hx2 $hy2 RE_$i 1
        set px1 [bx1 Q1_$i]
        foreach m {metal1 metal2 metal3} { rect $m $px1 $hy1 $hx2 $hy2 }
        rect metal2 $px1 $hy1 $ex2 $yQ1
        rect metal3 $px1 $hy1 $ex2 $yQ1
        rect metal2 $ex1 $yQ1 $ex2 $ey2
        vias 1 [expr {$px1 + 0.05}] [expr {$hy1 + 0.05}] [expr {$hx2 - 0.05}] [expr {$hy2 - 0.05}]
        vias 2 [expr {$px1 + 0.05}] [expr {$hy1 + 0.05}] [expr {$ex2 - 0.05}] [expr {$yQ1 - 0.05}]
        set e1y1 [max2 $e1y1 $hy1]
        lappend e1plates $px1 $ex2
    }
    # The sheet is at most 10 um tall: a wide RE (a tall head) would otherwise make it wider
    # than Metal4 may be without a slit (Slt.c.M4, 30 um).
    set e1y1 [max2 $e1y1 [expr {$yQ1 - 10.0}]]
    rect metal4 [lindex $e1plates 0] $e1y1 [lindex $e1plates end] $yQ1
    foreach {px1 px2} $e1plates {
        vias 3 [expr {$px1 + 0.05}] [expr {$e1y1 + 0.05}] [expr {$px2 - 0.05}] [expr {$yQ1 - 0.05}]
    }
    # er: Rer's left head on an er plate, Metal1 (a Via1 array over all of it) and Metal2..Metal5
    # (via arrays all over), from the head left to 0.3 um short of the ref stack's pads; the
    # plate's top is the er bar, Metal2 + Metal3 under the Q1 row, from Qr_0's emitter on to
    # Qr_1's; each Qr's emitter plate goes down into the bar on Metal2, doubled by Metal3 (a Via2
    # array) from the cell's edge to the plate.  Rer's VSS plate lies right of the head, under
    # the bar.
    lassign [pin Qr_0 E] ex1 ey1 ex2 ey2
    lassign [pin Qr_1 E] fx1 fy1 fx2 fy2
    lassign [pin Rer 1] hx1 hy1 hx2 hy2
    lassign [pin RB 1] . r1y1 . .
    set erx1 [expr {$xref + $STACK / 2.0 + 0.3}]
    set ery1 [expr {$yQ1 - $ERH}]
    need {$erx1 <= $hx1 - 0.5} "no room for the er plate left of Rer's head"
    need {$ex2 - $erx1 < 10.0} "the er plate is wider than 10 um (M2.f and the other wide-line spaces)"
    need {[lindex $qb(Qr_0) 1] >= $hy2 + 0.3} "Qr_0's base comes down onto the er plate"
    need {$ery1 >= $hy1 + 1.0} "the er bar is taller than Rer's head"
    # A long RB brings its lower head (ref, Metal1) down beside the plate's top, so the plate's
    # Metal1 then starts right of RB; Metal2..Metal5 pass over the head.
    set erm1 $erx1
    if {$r1y1 < $hy2 + 0.3} { set erm1 [max2 $erx1 [expr {[bx2 RB] + 0.3}]] }
    need {$erm1 <= $hx1 - 0.5} "no room for the er plate's Metal1 between RB and Rer's head"
    rect metal1 $erm1 $hy1 $hx2 $hy2
    vias 1 [expr {$erm1 + 0.05}] [expr {$hy1 + 0.05}] [expr {$hx2 - 0.05}] [expr {$hy2 - 0.05}]
    foreach m {metal2 metal3 metal4 metal5} { rect $m $erx1 $hy1 $ex2 $yQ1 }
    foreach k {2 3 4} { vias $k [expr {$erx1 + 0.05}] [expr {$hy1 + 0.05}] [expr {$ex2 - 0.05}] [expr {$yQ1 - 0.05}] }
    foreach m {metal2 metal3} { rect $m $ex2 $ery1 $fx2 $yQ1 }
    vias 2 [expr {$ex2 + 0.35}] [expr {$ery1 + 0.05}] [expr {$fx2 - 0.05}] [expr {$yQ1 - 0.05}]
    foreach {x1 y1 x2 y2} [list $ex1 $ey1 $ex2 $ey2 $fx1 $fy1 $fx2 $fy2] {
        rect metal2 $x1 $yQ1 $x2 $y2
        rect metal3 $x1 $yQ1 $x2 $y1
        vias 2 [expr {$x1 + 0.05}] [expr {$yQ1 + 0.35}] [expr {$x2 - 0.05}] [expr {$y1 - 0.05}]
    }
    # Cer's top plate: a TopMetal1 sheet over the er plate (a TopVia1 array all over), TM1SP
    # clear of the ref strap, and down onto the plate
    lassign [pin Cer PLUS] cpx1 cpy1 cpx2 cpy2
    set etx1 [expr {$xref + $STACK / 2.0 + $TM1SP}]
    need {$cpx2 >= $ex2} "Cer's top plate is narrower than the er plate's TopMetal1 sheet"
    rect metal6 $etx1 [expr {$cpy2 - 1.0}] $ex2 $yQ1
    vias 5 [expr {$etx1 + 0.33}] [expr {$hy1 + 0.33}] [expr {$ex2 - 0.33}] [expr {$yQ1 - 0.33}]

    # ---------------------------------------------------------------- c1
    # Q1's collector strip (widened) -> Via1 array -> Metal2 straight up into Q2's emitter plate;
    # a Metal2 bar across the four columns at the Q1/Q2 boundary joins them.
    foreach i $cols {
        lassign [pin Q1_$i C] cx1 cy1 cx2 cy2
        lassign [pin Q2_$i E] ex1 ey1 ex2 ey2
        collector Q1_$i $cy1
        rect metal2 [max2 $cx1 $ex1] $cy1 [min2 $cx2 $ex2] $ey2
        need {$cy2 + 0.3 <= $yQ2 - 1.0 && $ey1 - 0.3 >= $yQ2 + 0.5} "no room for the c1 bar"
    }
    lassign [pin Q1_0 C] cx1 . . .
    lassign [pin Q1_3 C] . . cx2 .
    rect metal2 $cx1 [expr {$yQ2 - 1.0}] $cx2 [expr {$yQ2 + 0.5}]

    # ---------------------------------------------------------------- b1
    # The bottom plate that reaches the b1 line (CF's, else Cin's) -> Metal5 tab -> a stack down to
    # Metal1 left of Q1_0; a Metal3 bus along the base strips, with a Metal1..Metal3 stack beside
    # every Q1 and the base strips widened out to them on Metal1; RB's upper head at the bus end.
    set xs [expr {$x0 - $G_CIN / 2.0}]
    set tab ""
    foreach c {CF Cin} {
        lassign [pin $c MINUS] mx1 my1 mx2 my2
        if {$tab eq "" && $b1y - $H >= $my1 + 0.5 && $b1y + $H <= $my2 - 0.5} { set tab $c }
    }
    need {$tab ne ""} "neither Cin's nor CF's bottom plate reaches the b1 line"
    lassign [pin $tab MINUS] mx1 my1 mx2 my2
    rect metal5 [expr {$mx2 - 0.5}] [expr {$b1y - $H}] $xs [expr {$b1y + $H}]
    # (its right edge 0.1 um short of the column, so that its Metal1 keeps 0.3 um from Q1_0's
    # guard ring: M1.e asks 0.22 um beside a line wider than 0.3 um)
    stack [expr {$xs - $H}] [expr {$b1y - $H}] [expr {$xs + $H - 0.1}] [expr {$b1y + $H}] 1 5
    # Cin's and CF's bottom plates: joined on Metal5 across the gap between them
    lassign [pin Cin MINUS] ax1 ay1 ax2 ay2
    lassign [pin CF MINUS] fx1 fy1 fx2 fy2
    rect metal5 [expr {max($fx1, $ax1) + 0.3}] [expr {$ay2 - 0.4}] [expr {min($fx2, $ax2) - 0.3}] [expr {$fy1 + 0.4}]
    set sx [list $xs]
    foreach i {0 1 2} { lappend sx [mid [lindex [pin Q1_$i B] 2] [lindex [pin Q1_[expr {$i + 1}] B] 0]] }
    lappend sx [expr {[bx2 Q1_3] + $COLGAP / 2.0}]   ;# in the gap right of Q1_3, clear of its guard ring
    foreach x [lrange $sx 1 end] {
        stack [expr {$x - 0.7}] [expr {$b1y - $BH}] [expr {$x + 0.7}] [expr {$b1y + $BH}] 1 4
    }
    foreach i $cols {
        lassign [pin Q1_$i B] bx1 by1 bx2 by2
        rect metal1 [lindex $sx $i] $by1 $bx1 $by2
        rect metal1 $bx2 $by1 [lindex $sx [expr {$i + 1}]] $by2
    }
    lassign [pin RB 2] rx1 ry1 rx2 ry2
    need {$ry1 >= $b1y - $BH && $ry2 <= $b1y + $BH} "RB's head is off the b1 bus"
    foreach m {metal3 metal4} { rect $m $xs [expr {$b1y - $BH}] $rx2 [expr {$b1y + $BH}] }
    # RB's upper head: Metal1 widened above it, and a Metal1..Metal4 stack into the bus end
    land [expr {$rx1 + 0.05}] [expr {$ry1 + 0.05}] [expr {$rx2 - 0.05}] [expr {$ry2 - 0.05}] RB 2
    stack $rx1 $ry1 $rx2 [expr {$b1y + $BH}] 1 4

    # ---------------------------------------------------------------- ref
    # Qr_0 and Qr_1: each one's base and collector strips joined by a Metal1 bar left of its
    # emitter, its collector strip widened (collector).  The feed comes from the stack on MP3's
    # drain bar along the rail on a TopMetal1 strap, up onto the stack at RB's lower head; from
    # there the stack's Metal2 rises into a plate over RB's body, which runs on up between RB and
    # Qr_0 and over both collectors, with a Via1 array into each.  RB's lower head is ref through
    # that stack alone.
    foreach q {Qr_0 Qr_1} {
        need {$bar1($q) >= [bx1 $q] + 0.3} "no room for $q's ref bar"
        lassign $qb($q) ubx1 uby1 . uby2
        lassign $qc($q) ucx1 ucy1 . ucy2
        rect metal1 $bar1($q) $uby1 $bar2($q) $ucy2
        rect metal1 $bar1($q) $uby1 $ubx1 $uby2
        rect metal1 $bar1($q) $ucy1 $ucx1 $ucy2
    }
    need {abs([lindex $qc(Qr_1) 1] - $qcy1) < 1e-6} "Qr_0's and Qr_1's collector strips are not level"
    lassign [pin Qr_0 E] qex1 . . qey2
    set ymb1 [expr {$qey2 + 0.3}]
    foreach q {Qr_0 Qr_1} { set qcw($q) [collector $q $ymb1] }
    set yqc2 [lindex $qcw(Qr_0) 3]
    lassign [pin RB 1] r1x1 r1y1 r1x2 r1y2
    set sy2 $r1y2
    set sy1 [expr {$sy2 - $STACK}]
    set sx1 [expr {$xref - $STACK / 2.0}]
    set sx2 [expr {$xref + $STACK / 2.0}]
    need {$sy1 >= 0.5} "no room for the ref stack above the rail"
    stack $sx1 $sy1 $sx2 $sy2 1 6
    lassign [pin RB 2] . r2y1 . .
    set yb1 [expr {$yQ1 + 0.3}]
    set yb2 [expr {$r2y1 - 0.3}]
    set xv1 [expr {[bx2 RB] + 0.3}]
    set xv2 [expr {$qex1 - 0.3}]
    need {$yb2 - $yb1 >= 1.0} "no room for the ref plate under RB"
    need {$xv2 - $xv1 >= 1.0} "no room for the ref plate between RB and Qr_0"
    rect metal2 $sx1 $sy1 $sx2 $yb2
    rect metal2 $sx1 $yb1 $xv2 $yb2
    rect metal2 $xv1 $yb1 $xv2 $yqc2
    rect metal2 $xv1 $ymb1 [lindex $qcw(Qr_1) 2] $yqc2
    set jy [expr {$yr1 + 0.5}]   ;# the TopMetal1 jogs run over the rail, clear of Cdec's plate
    set refx1 $sx1
    rect metal6 $sx1 $sy2 $sx2 [expr {$jy - $STACK / 2.0}]
    rect metal6 $refx1 [expr {$jy - $STACK / 2.0}] [max2 $xrs2 $sx2] [expr {$jy + $STACK / 2.0}]
    rect metal6 $xrs1 [expr {$jy + $STACK / 2.0}] $xrs2 $ypd2

    # ---------------------------------------------------------------- cas
    # Q2's base strips joined on Metal1 along the cas line, on to Rtop's lower head; a stack in
    # the lane (below the LC bus) up to TopMetal1 and down onto Cdec.  The divider: a second
    # stack in the lane, from the strap down to Metal2 level with Rx's upper head, and a Metal2
    # line from it over Qsh to that head, with Qsh's collector strip reaching up to it.
    foreach i {1 2 3} {
        lassign [pin Q2_[expr {$i - 1}] B] . . px2 .
        lassign [pin Q2_$i B] bx1 by1 . by2
        rect metal1 $px2 $by1 $bx1 $by2
    }
    lassign [pin Q2_3 B] . . bx2 .
    lassign [pin Rtop 1] c1x1 c1y1 c1x2 c1y2
    rect metal1 $bx2 [expr {$casy - $ch}] $c1x2 [expr {$casy + $ch}]
    rect metal1 $c1x1 [expr {$casy - $ch}] $c1x2 $c1y2
    set lx [mid $lane1 $lane2]
    set ly $yQ2
    rect metal1 [expr {$lx - 0.3}] $ly [expr {$lx + 0.3}] [expr {$casy + $ch}]
    stack $lane1 [expr {$ly - $STACK / 2.0}] $lane2 [expr {$ly + $STACK / 2.0}] 1 6
    lassign [pin Cdec PLUS] dpx1 dpy1 dpx2 dpy2
    set txc [expr {min(max($lx, $dpx1 + $LANE / 2.0 + 0.2), $dpx2 - $LANE / 2.0 - 0.2)}]
    set casx2 [max2 $lane2 [expr {$txc + $LANE / 2.0}]]
    need {$casx2 + $TM1SP <= $refx1} "the cas and ref straps meet"
    need {$padx2 + $TM1SP <= [min2 $lane1 [expr {$txc - $LANE / 2.0}]]} "the VSS pad and the cas strap meet"
    rect metal6 $lane1 $ly $lane2 [expr {$jy - $LANE / 2.0}]
    rect metal6 [min2 $lane1 [expr {$txc - $LANE / 2.0}]] [expr {$jy - $LANE / 2.0}] $casx2 [expr {$jy + $LANE / 2.0}]
    rect metal6 [expr {$txc - $LANE / 2.0}] [expr {$jy + $LANE / 2.0}] [expr {$txc + $LANE / 2.0}] [expr {$dpy2 - 2.0}]
    lassign [pin Rx 2] xx1 xy1 xx2 xy2
    set ycas [mid $xy1 $xy2]
    need {$ycas - $STACK / 2.0 >= $jy + $LANE / 2.0 + 0.5} "no room for the divider's cas stack in the lane"
    stack $lane1 [expr {$ycas - $STACK / 2.0}] $lane2 [expr {$ycas + $STACK / 2.0}] 2 6
    rect metal2 $lane2 [expr {$ycas - 0.3}] $xx2 [expr {$ycas + 0.3}]
    head_vias Rx 2
    head_vias Qsh C
    lassign [pin Qsh C] kx1 ky1 kx2 ky2
    rect metal2 $kx1 $ky1 $kx2 [expr {$ycas + 0.3}]

    # ---------------------------------------------------------------- VDD
    # A rail (Metal2 + Metal3) right of Qr_1 from the PMOS row's VDD bar up to the top edge;
    # Rtop's and Rsu's upper heads reach it on Metal2.  The VDD bar, Metal1 over the n-well tie
    # doubled by Metal2 and Metal3 (via arrays all along), runs from under the rail over the row.
    set ytop [max2 [max2 [by2 CF] [by2 Cout]] [by2 RF]]
    set vy1 $ytap1
    foreach m {metal2 metal3} { rect $m $xvdd1 $vy1 $xvdd2 $ytop }
    vias 2 [expr {$xvdd1 + 0.05}] [expr {$vy1 + 0.05}] [expr {$xvdd2 - 0.05}] [expr {$ytop - 2.5}]
    foreach r {Rtop Rsu} {
        lassign [pin $r 2] v2x1 v2y1 v2x2 v2y2
        head_vias $r 2
        rect metal2 $v2x1 $v2y1 $xvdd1 $v2y2
    }
    foreach m {metal1 metal2 metal3} { rect $m $xvdd1 $ytap1 [expr {$xpend + 0.4}] $ytap2 }
    foreach k {1 2} { vias $k [expr {$xvdd1 + 0.05}] [expr {$ytap1 + 0.05}] [expr {$xpend + 0.35}] [expr {$ytap2 - 0.05}] }

    # ---------------------------------------------------------------- the MOS rows
    # NMOS row: each device's gate fingers joined by a poly bar over its Activ; sources down on
    # Metal1 into the VSS rail (MN2's onto the ns bar over Rbias; MN1b's, nb, up); drains up
    # across the bar onto a drain bar.  Every net reaches its Metal2 track in the channel by a
    # Metal1 stub and a Via1 (to_track).  A diode (MN1, MN1b, MP1) has its poly contact where its
    # drain strip crosses the bar; other gates one over their first source strip, which stops at
    # the Activ.  PMOS row, mirrored: one poly bar under all three (pg), drains down across it,
    # sources up onto the VDD bar over the n-well tie; MP3's drains on a drain bar (Metal1 +
    # Metal2) that runs on right into the ref stack.  The drains are not joined by a Metal2 plate
    # over MP3, which would load ref with its capacitance to the gates and sources (S11).
    global TY1 TY2 TLO THI STUBS
    array unset TY1; array unset TY2; array unset TLO; array unset THI
    set STUBS {}
    foreach t {m su nb pg nx} {
        set TY1($t) $ty1($t); set TY2($t) $ty2($t); set TLO($t) 1e9; set THI($t) -1e9
    }
    foreach n $nrow {
        lassign [act $n] ax1 ay1 ax2 ay2
        set S [parts $n S]
        set D [parts $n D]
        # drains up onto the drain bar
        foreach d $D { rect metal1 [lindex $d 0] [expr {[lindex $d 3] - 0.05}] [lindex $d 2] $ynd2 }
        rect metal1 [lindex $D 0 0] $ynd1 [lindex $D end 2] $ynd2
        # sources
        if {$n eq "MN1b"} {
            set s0 [lindex $S 0]
            rect metal1 [lindex $s0 0] [expr {$ay2 - 0.05}] [lindex $s0 2] $ynd2
            to_track nb [sx $s0] $ynd1
        } elseif {$n eq "MN2"} {
            foreach s $S { rect metal1 [lindex $s 0] $ns1 [lindex $s 2] [expr {[lindex $s 1] + 0.05}] }
            rect metal1 [lindex $S 0 0] $ns1 [lindex $S end 2] $ns2
        } else {
            foreach s $S { rect metal1 [lindex $s 0] -0.1 [lindex $s 2] [expr {[lindex $s 1] + 0.05}] }
        }
        # gate: a diode's contact on its (first) drain strip, else over the first source strip
        if {$n in {MN1 MN1b}} {
            set xc [sx [lindex $D 0]]
            set yc [gate_bar $n top "" [max2 [lindex [parts $n G] end 2] [expr {$xc + 0.15}]]]
            gate_cont $xc $yc
        } else {
            set xg [sx [lindex $S 0]]
            set yc [gate_bar $n top [expr {$xg - 0.15}]]
            if {$n ne "MNi"} {
                gate_cont $xg $yc
                to_track nb $xg $yc
            }
        }
    }
    # drains and diodes to their tracks
    to_track m  [sx [pin MNd D0]] $ynd1
    to_track su [sx [pin MNs D0]] $ynd1
    to_track pg [sx [pin MNi D0]] $ynd1
    to_track pg [sx [pin MN2 D0]] $ynd1
    to_track nb [sx [pin MN1 D0]] $ynd1
    to_track nx [sx [pin MN1b D0]] $ynd1

    # MNi's gate (su), drawn apart in one piece: the poly contact over its source strip and a
    # Metal1 stub with a Via1 up to the su track
    set xg [sx [pin MNi S0]]
    set yc [mid [expr {[lindex [act MNi] 3] + $PB_IN}] [expr {[lindex [act MNi] 3] + $PB_OUT}]]
    gate_cont $xg $yc
    to_track su $xg $yc

    # ns: MN2's sources (above) and Rbias's left head; its right head down into the rail
    lassign [pin Rbias 1] hx1 hy1 hx2 hy2
    need {$hx1 >= [lindex [pin MN2 S0] 0]} "Rbias's ns head is not under the ns bar"
    rect metal1 $hx1 $hy1 $hx2 $ns2
    lassign [pin Rbias 2] hx1 hy1 hx2 hy2
    rect metal1 $hx1 -0.1 $hx2 $hy2

    # PMOS row
    foreach n $prow {
        foreach s [parts $n S] { rect metal1 [lindex $s 0] [expr {[lindex $s 3] - 0.05}] [lindex $s 2] [expr {$ytap1 + 0.05}] }
    }
    set ycp [expr {$yp0 - ($PB_IN + $PB_OUT) / 2.0}]
    rect poly [lindex [pin MP1 G0] 0] [expr {$yp0 - $PB_OUT}] [lindex [parts MP3 G] end 2] [expr {$yp0 - $PB_IN}]
    set xc [sx [pin MP1 D0]]
    gate_cont $xc $ycp
    to_track pg $xc [lindex [pin MP1 D0] 1]
    to_track nx [sx [pin MP2 D0]] [lindex [pin MP2 D0] 1]
    set D [parts MP3 D]
    foreach d $D { rect metal1 [lindex $d 0] $ypd1 [lindex $d 2] [expr {[lindex $d 1] + 0.05}] }
    foreach m {metal1 metal2} { rect $m [lindex $D 0 0] $ypd1 [expr {$xrs1 + 0.1}] $ypd2 }
    vias 1 [expr {[lindex $D 0 0] + 0.05}] [expr {$ypd1 + 0.05}] [expr {$xrs1 - 0.05}] [expr {$ypd2 - 0.05}]
    stack $xrs1 [expr {$ypd2 - $STACK}] $xrs2 $ypd2 1 6
    # the n-well over the row and its tie (VDD bar above)
    set xw1 [expr {[lindex [act MP1] 0] - 0.4}]
    set xw2 [expr {$xpend + 0.4}]
    rect nwell [expr {$xw1 - 0.4}] [expr {$yp0 - 0.31}] [expr {$xw2 + 0.4}] $ynw2
    rect ntap $xw1 $ytap1 $xw2 $ytap2
    later ntapc [expr {$xw1 + 0.1}] [expr {$ytap1 + 0.1}] [expr {$xw2 - 0.1}] [expr {$ytap2 - 0.1}]

    # ---------------------------------------------------------------- the divider (m)
    # Qsh's base strip out through its ring's right side, down and along Rx's and Rm's lower
    # heads (Metal1); Rm's lower head up on Metal2 to the m track, which runs left from MNd.
    lassign [pin Qsh B] sbx1 sby1 sbx2 sby2
    lassign [pin Rx 1] x1x1 x1y1 x1x2 x1y2
    lassign [pin Rm 1] m1x1 m1y1 m1x2 m1y2
    need {abs($x1y1 - $m1y1) < 1e-6} "Rx's and Rm's lower heads are not level"
    set xm1 [expr {[bx2 Qsh] + 0.05}]
    set xm2 [expr {$xm1 + 0.3}]
    need {$xm2 + 0.3 <= $x1x1} "no room for the m wire between Qsh and Rx"
    rect metal1 $sbx2 $sby1 $xm2 $sby2
    rect metal1 $xm1 $x1y1 $xm2 $sby2
    rect metal1 $xm1 $x1y1 $m1x2 $x1y2
    head_vias Rm 1
    rect metal2 $m1x1 $m1y1 $m1x2 $TY2(m)
    set TLO(m) [min2 $TLO(m) $m1x1]
    # su: the track runs left under Rsu, whose lower head comes down to it
    lassign [pin Rsu 1] hx1 hy1 hx2 hy2
    to_track su [mid $hx1 $hx2] $hy2
    # Qsh's emitter plate down into the rail on Metal2
    lassign [pin Qsh E] ex1 ey1 ex2 ey2
    rect metal2 $ex1 -0.1 $ex2 $ey2

    # the tracks, and no two stubs of different nets too near
    foreach t {m su nb pg nx} {
        if {$THI($t) > $TLO($t)} { rect metal2 $TLO($t) $TY1($t) $THI($t) $TY2($t) }
    }
    foreach a $STUBS {
        foreach b $STUBS {
            lassign $a na xa ya1 ya2
            lassign $b nb_ xb_ yb1 yb2
            if {$na eq $nb_} continue
            need {abs($xa - $xb_) >= 0.6 || $ya2 + 0.2 <= $yb1 || $yb2 + 0.2 <= $ya1} "stubs of $na and $nb_ meet at x $xa"
        }
    }

    # ---------------------------------------------------------------- Rer's VSS plate
    # Rer's right head on a plate from the head over to Rsu (rvx1..rvx2), straight down into the
    # rail: Metal1 the head's whole length, Metal2..Metal5 from the rail up to 0.3 um under the
    # er bar, via arrays all over.  Metal2 stops 0.3 um short of every channel track that
    # crosses the plate (the m track, on its way to Rm), and each piece gets its own Via1 and
    # Via2 arrays; Metal3..Metal5 run through.  Rer's bias current returns to VSS here: any ohm
    # in series with Rer moves the mirror's current.
    lassign [pin Rer 2] hx1 hy1 hx2 hy2
    land $hx1 $hy1 $hx2 $hy2 Rer 2
    set pvy2 [expr {$ery1 - 0.3}]
    rect metal1 $rvx1 -0.1 $rvx2 $hy2
    foreach m {metal3 metal4 metal5} { rect $m $rvx1 -0.1 $rvx2 $pvy2 }
    set gaps {}
    foreach t {m su nb pg nx} {
        if {$THI($t) > $TLO($t) && $TLO($t) < $rvx2 + 0.3 && $THI($t) > $rvx1 - 0.3} {
            lappend gaps [list [expr {$TY1($t) - 0.3}] [expr {$TY2($t) + 0.3}]]
        }
    }
    set py -0.1
    foreach g [concat [lsort -real -index 0 $gaps] [list [list $pvy2 $pvy2]]] {
        lassign $g g1 g2
        if {$g1 - $py >= 0.5} {
            rect metal2 $rvx1 $py $rvx2 $g1
            foreach k {1 2} { vias $k [expr {$rvx1 + 0.05}] [max2 0.05 [expr {$py + 0.05}]] [expr {$rvx2 - 0.05}] [expr {$g1 - 0.05}] }
        }
        set py [max2 $py $g2]
    }
    foreach k {3 4} { vias $k [expr {$rvx1 + 0.05}] 0.05 [expr {$rvx2 - 0.05}] [expr {$pvy2 - 0.05}] }
    # Below Rer and the er plate, above Rm, the plate widens to the left as far as the er plate
    # reaches (Metal1..Metal5; a line wider than 10 um, so 0.6 um from the er plate and Rm, M1.f
    # and Mn.f), with its own via arrays 0.3 um from the plate's.
    set wy1 [expr {[by2 Rm] + 0.6}]
    set wy2 [expr {[lindex [pin Rer 1] 1] - 0.6}]
    need {$wy2 - $wy1 >= 2.0} "no room for Rer's VSS plate to widen between Rm and Rer"
    need {$rvx2 - $erx1 < 30.0} "Rer's VSS plate is wider than 30 um (metal slits)"
    foreach m {metal1 metal2 metal3 metal4 metal5} { rect $m $erx1 $wy1 $rvx1 $wy2 }
    foreach k {1 2 3 4} { vias $k [expr {$erx1 + 0.05}] [expr {$wy1 + 0.05}] [expr {$rvx1 - 0.25}] [expr {$wy2 - 0.05}] }

    # ---------------------------------------------------------------- LC
    # Every Q2 collector strip (widened): Via1 array, Metal2..Metal5 pads above it with Via2..Via4
    # and TopVia1 arrays, into the TopMetal1 bus; TopMetal2 over the bus with a TopVia2 array; the
    # bus runs onto Cout's top plate, and a TopMetal1 strap goes down from that plate onto Ct's.
    foreach i $cols {
        lassign [pin Q2_$i C] cx1 cy1 cx2 cy2
        collector Q2_$i $cy1
        stack $cx1 $cy1 $cx2 [expr {$cy1 + $BUSH}] 2 6
    }
    lassign [pin Cout PLUS] opx1 opy1 opx2 opy2
    lassign [pin RF 1] fx1 fy1 fx2 fy2
    set lcx1 [expr {$fx1 - $BUSX}]
    set lcx2 [expr {$opx1 + 2.0}]
    foreach m {metal6 metal7} { rect $m $lcx1 $lcy1 $lcx2 $lcy2 }
    vias 6 $lcx1 $lcy1 [expr {$opx1 - 0.5}] $lcy2
    # RF's lower head: a Via1 row on the head, and a Metal2..TopMetal1 stack from it down into
    # the bus (no Metal1 below the head: Q2_0's guard ring runs there)
    land $fx1 $fy1 $fx2 $fy2 RF 1
    set lctop [expr {$fy2 + 0.45}]
    rect metal6 [expr {$fx1 - $BUSX}] $lcy1 [expr {$fx2 + $BUSX}] $lctop
    head_vias RF 1
    stack $fx1 [expr {$lcy2 - 2.2}] $fx2 $fy2 2 6
    # Ct: its top plate joined to Cout's by TopMetal1; its bottom plate down to the rail on Metal5
    lassign [pin Ct PLUS] tpx1 tpy1 tpx2 tpy2
    set w [min2 3.0 [expr {$tpx2 - $tpx1}]]
    rect metal6 $tpx1 [expr {$tpy2 - 1.0}] [expr {$tpx1 + $w}] [expr {$opy1 + 1.0}]
    lassign [pin Ct MINUS] tmx1 tmy1 tmx2 tmy2
    rect metal5 [expr {$tmx1 + 0.5}] -0.5 [expr {$tmx2 - 0.5}] [expr {$tmy1 + 0.4}]
    # Cout's bottom plate (RFOUT) out to the right edge on Metal5
    lassign [pin Cout MINUS] omx1 omy1 omx2 omy2
    set ocy [mid $omy1 $omy2]
    set xright [expr {$omx2 + 2.0}]
    rect metal5 [expr {$omx2 - 0.4}] [expr {$ocy - 1.5}] $xright [expr {$ocy + 1.5}]

    # ---------------------------------------------------------------- fb
    # RF's upper head: Via1 row, then Metal2..Metal5 up to where TopMetal1 clears the LC end by
    # its spacing, a TopVia1 array there, and a TopMetal1 strap (over, then down) onto CF's plate.
    lassign [pin RF 2] gx1 gy1 gx2 gy2
    head_vias RF 2
    set fbx1 [expr {[mid $gx1 $gx2] - 1.25}]
    set fbx2 [expr {[mid $gx1 $gx2] + 1.25}]
    set fby1 [max2 $gy1 [expr {$lctop + $TM1SP + 0.45}]]
    set fby2 [expr {$fby1 + 2.2}]
    foreach m {metal2 metal3 metal4 metal5} { rect $m $fbx1 $gy1 $fbx2 $fby2 }
    foreach k {2 3 4} { vias $k [expr {$fbx1 + 0.05}] [expr {$gy1 + 0.05}] [expr {$fbx2 - 0.05}] [expr {$fby2 - 0.05}] }
    vias 5 [expr {$fbx1 + 0.33}] [expr {$fby1 + 0.33}] [expr {$fbx2 - 0.33}] [expr {$fby2 - 0.33}]
    lassign [pin CF PLUS] cpx1 cpy1 cpx2 cpy2
    set fy [mid $fby1 $fby2]
    set tx [expr {min(max($fbx1, $cpx1 + 1.5), $cpx2 - 1.5)}]
    set ty [expr {min(max($fy, $cpy1 + 1.5), $cpy2 - 1.5)}]
    rect metal6 [expr {$tx - 1.0}] [expr {$fby1 - 0.45}] [expr {$fbx2 + 0.45}] [expr {$fby2 + 0.45}]
    rect metal6 [expr {$tx - 1.0}] [expr {$fby1 - 0.45}] [expr {$tx + 1.0}] [expr {$ty - 1.0}]
    # no TopMetal1 notch between the strap and the plate's top edge
    if {$fby1 - 0.45 > $cpy2 && $fby1 - 0.45 - $cpy2 < $TM1SP} {
        rect metal6 [expr {$tx - 1.0}] [expr {$cpy2 - 1.0}] $cpx2 [expr {$fby1 - 0.45}]
    }
    need {$tx + 1.0 + $TM1SP <= $lcx1 || $ty - 1.0 >= $lctop + $TM1SP} "the fb strap comes too near the LC bus"

    # ---------------------------------------------------------------- guard rings
    # Every HBT's own Activ+pSD ring, contacted on all four sides (LU.b: no N+ far from a tie)
    # and tied to VSS: each Q1 ring by Metal1 down onto its RE's VSS plate, each Q2 ring by
    # Metal1 onto the Q1 ring under it, Qr_0's onto Rer's VSS plate, Qr_1's onto Qr_0's, Qsh's
    # down into the rail.  Where a Metal1 wire leaves a device (Q1's base to the b1 stacks, the
    # cas line along Q2's bases, the ref wiring of Qr_0 and Qr_1, Qsh's base), the ring's Metal1
    # stops short and a Metal2 strap joins its two sides.
    foreach i $cols {
        lassign [pin Q1_$i B] . by1 . by2
        set g [list [list L $by1 $by2] [list R $by1 $by2]]
        lassign [guard_ring Q1_$i $g $g] ax1 ay1 ax2 ay2
        lassign [pin RE_$i 2] hx1 . . hy2
        set px2 [expr {[lindex $colx $i] + [lindex $colw $i] + $COLGAP - 0.3}]
        need {$hx1 >= $ax1 && $hx1 + 0.6 <= $ax2} "RE_$i's VSS plate is not under Q1_$i's ring"
        rect metal1 $hx1 [expr {$hy2 - 0.1}] [min2 $px2 $ax2] [expr {$ay1 + 0.5}]
        lassign [pin Q2_$i B] . by1 . by2
        set g {}
        if {$i > 0} { lappend g [list L $by1 $by2] }
        if {$i < 3} { lappend g [list R $by1 $by2] } else { lappend g [list R [expr {$casy - $ch}] [expr {$casy + $ch}]] }
        lassign [guard_ring Q2_$i $g $g] bx1 by1 bx2 .
        rect metal1 [max2 $ax1 $bx1] [expr {$ay2 - 0.5}] [min2 $ax2 $bx2] [expr {$by1 + 0.5}]
    }
    # Qr_0's ring onto Rer's VSS plate under it; Qr_1's joined to Qr_0's along their bottom sides.
    lassign [guard_ring Qr_0 {} {}] ax1 ay1 ax2 ay2
    lassign [pin Rer 2] hx1 . . hy2
    set rx1 [max2 $hx1 [expr {$barx2 + $RGAP}]]
    set rx2 [min2 $rvx2 $ax2]
    need {$rx2 - $rx1 >= 0.6} "Rer's VSS plate is not under Qr_0's ring"
    rect metal1 $rx1 [expr {$hy2 - 0.1}] $rx2 [expr {$ay1 + 0.5}]
    lassign [guard_ring Qr_1 {} {}] gx1 gy1 gx2 gy2
    rect metal1 [expr {$ax2 - 0.5}] $ay1 [expr {$gx1 + 0.5}] [expr {$ay1 + 0.5}]
    # Qsh: its base strip leaves across the ring's right side (bridged); the ring's bottom side
    # down into the rail on Metal1.
    set g [list [list R $sby1 $sby2]]
    lassign [guard_ring Qsh $g $g] gx1 gy1 gx2 gy2
    rect metal1 $gx1 -0.1 $gx2 [expr {$gy1 + 0.5}]

    # ---------------------------------------------------------------- contacts, then labels
    flush
    # ports: RFIN on Cin's top plate at the left edge; RFOUT on its tab at the right edge; LC on
    # the TopMetal2 bus over Cout; VDD at the top of its rail; VSS on the rail.
    lassign [pin Cin PLUS] ipx1 ipy1 ipx2 ipy2
    label_net RFIN  metal6 [expr {$ipx1 + 1.5}] [mid $ipy1 $ipy2] 1 1.0
    label_net RFOUT metal5 [expr {$xright - 1.0}] $ocy 2 0.5
    label_net LC    metal7 [expr {$opx1 + 1.0}] [mid $lcy1 $lcy2] 3 0.9
    label_net VDD   metal3 [mid $xvdd1 $xvdd2] [expr {$ytop - 1.0}] 4 0.5
    label_net VSS   metal6 $xvss [expr {-$RAILH / 2.0}] 5 0.5
    # inner nets that the benches probe, and fb
    lassign [pin Q1_0 C] cx1 cy1 cx2 cy2
    lassign [pin Q2_0 E] . ey1 . .
    label_net c1  metal2 [mid $cx1 $cx2] [mid $cy2 $ey1]
    label_net b1  metal4 [expr {[lindex $sx 2] + 1.0}] $b1y
    # e1 and b1: Magic's extraction joins the four HBTs' emitters (bases) at one node, where the
    # net's label is; the labels sit in the middle of the four columns, not at one end.
    set xmid [mid [bx2 Q1_1] [bx1 Q1_2]]
    label_net e1  metal4 $xmid [expr {$yQ1 - 0.5}]
    label_net cas metal1 [expr {$bx2 + 0.5}] $casy
    label_net ref metal1 [mid $barx1 $barx2] [mid $qby2 $qcy1] 0 0.15
    lassign [pin Qr_0 E] ex1 ey1 ex2 ey2
    label_net er  metal2 [mid $ex1 $ex2] [expr {$yQ1 + 0.5}]
    # the CMOS reference's nets, on their tracks (Metal2) and on the ns bar (Metal1)
    foreach t {m su nb pg nx} {
        label_net $t metal2 [expr {$TLO($t) + 0.5}] [mid $TY1($t) $TY2($t)]
    }
    label_net ns  metal1 [mid [lindex [pin MN2 S0] 0] [lindex [pin MN2 S0] 2]] [mid $ns1 $ns2]
    label_net fb  metal6 $tx [mid [expr {$fby1 - 0.45}] $ty] 0 0.5

    # ---------------------------------------------------------------- out
    select top cell
    lassign [box values] ax1 ay1 ax2 ay2
    puts [format "PLACED %.3f %.3f %.3f %.3f: %.1f x %.1f um, %.0f um2" $ax1 $ay1 $ax2 $ay2 \
              [expr {$ax2 - $ax1}] [expr {$ay2 - $ay1}] [expr {($ax2 - $ax1) * ($ay2 - $ay1)}]]
    file mkdir [file dirname $out]
    file delete -force $out
    gds write $out.part
    file rename -force $out.part $out
    puts "WROTE $out"
}

# ================================================================= main
# Any error, here or in the drawing, ends Magic with exit code 1 and no GDS.
if {[catch {
    source $pins_file
    drc off
    crashbackups stop
    # Keep the PCells' own GDS: Magic copies a read-only cell into its output unchanged.
    gds readonly true
    gds rescale false
    gds read $device_gds
    load $top -silent
    snap internal
    draw
} problem]} {
    puts "ERROR: $problem"
    catch {file delete -force $out.part}
    exit 1
}
quit -noprompt
