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
#         CF   RF                                  VDD (rail to the top edge)
#         CF      === LC bus, TopMetal1 + TopMetal2 ====|=====  Cout -- RFOUT (right edge)
#   Cin   CF   Q2_0 Q2_1 Q2_2 Q2_3 | lane  Rcas Rcas2   |       Cout
#   RFIN       Q1_0 Q1_1 Q1_2 Q1_3 | (cas) RB Qr Rref  Rcas2    Ct
#   at the     RE_0 RE_1 RE_2 RE_3 |          Rer      Rcas2    Ct
#   left edge  ===== VSS rail: ptap, Metal1..Metal5 ===================
#   Cin        Cdec (cas, from the lane)      Cref (ref, from under RB)
#
# RF path: RFIN on Cin's top plate at the left edge.  Cin's and CF's bottom plates (b1) are
# joined on Metal5 across a gap that keeps their top plates (RFIN, fb) apart; a Metal5 tab
# from the one level with Q1's bases goes down a stack to the b1 bus (Metal3 + Metal4) along
# Q1's base strips, with a Metal1..Metal4 stack beside every Q1 and RB's head at its end.
# Each RE stands (turned 90 degrees) directly under its Q1: its left head under the emitter
# plate on an e1 plate (Metal1..Metal3, a Metal4 sheet joining the four), its right head on a
# VSS plate (Metal1..Metal3, so the return is doubled and more) straight down into the rail.
# c1 goes straight up on Metal2 from Q1's collector into Q2's emitter plate.  LC: a via stack
# on every Q2 collector into a TopMetal1 + TopMetal2 bus that runs over the bias group onto
# Cout's top plate, with RF (the feedback to CF and b1) at its left end and Ct under Cout.
# Via arrays everywhere on the RF, emitter and supply paths.  The only substrate tie is the
# rail's ptap, on VSS.
#
# Labels: Magic's extraction joins the terminals of the four Q1 (and Q2) at one node of each
# net, placed where the net's label is; the e1 and b1 labels therefore sit in the middle of
# the four columns, and the VSS port on the rail under them, where the emitter current returns.
#
# Magic's names on IHP SG13G2: metal1..metal5 = Metal1..Metal5, metal6 = TopMetal1,
# metal7 = TopMetal2, via1..via4 = Via1..Via4, via5 = TopVia1, via6 = TopVia2,
# ptap/ptapc = substrate tie and its contacts.  Coordinates are um on the 5 nm grid.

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
set LANE     2.20   ;# width of the cas lane (TopMetal1) right of the columns
set STACK    2.20   ;# side of a Metal1..TopMetal1 stack pad
set BUSH     3.00   ;# height of the Metal2..Metal5 pads over a Q2 collector
set BUSX     0.50   ;# TopMetal1/TopMetal2 bus beyond those pads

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
    global TM1SP COLGAP RAILH G_RE G_CIN G_INX G_CAP G_CF G_RAILC G_DEV LANE STACK BUSH BUSX RGAP

    foreach name {Q1_0 Q1_1 Q1_2 Q1_3 Q2_0 Q2_1 Q2_2 Q2_3 Qr RE_0 RE_1 RE_2 RE_3 Rer Rref RB RF
                  Rcas Rcas2 Cin CF Cdec Cref Ct Cout} {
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
    set hQ1 [ht Qr]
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
    set ybot [expr {$ycap - [max2 [ht Cdec] [ht Cref]]}]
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

    # --- Cdec under the columns (its top plate reaching under the cas lane), Cref beside it
    lassign [lpin Cdec PLUS] . . px2 .
    lassign [local Cdec] bx1 . . .
    set left [expr {$lane2 + 0.5 - ($px2 - $bx1)}]
    set left [max2 $left [expr {[max2 [bx2 Cin] [bx2 CF]] + $G_INX}]]
    place_at Cdec $left [expr {$ycap - [ht Cdec]}]
    place_at Cref [expr {[bx2 Cdec] + $G_CAP}] [expr {$ycap - [ht Cref]}]

    # --- bias group right of the lane, in the Q1 row: RB, Qr over Rer, Rref
    lassign [pin Q1_0 B] . by1 . by2
    need {abs([mid $by1 $by2] - $b1y) < 1e-6} "the b1 line moved"
    set xref [expr {$lane2 + $TM1SP + 0.05 + $STACK / 2.0}]
    lassign [lpin RB 2] . hy1 . hy2
    lassign [local RB] rx1 . rx2 .
    # centred on the ref stack's x, or (a wide RB) with its left edge 0.2 um right of the lane
    place RB [expr {max($xref - ($rx1 + $rx2) / 2.0, $lane2 + 0.2 - $rx1)}] [expr {$b1y - [mid $hy1 $hy2]}]
    need {[bx1 RB] >= $lane2 + 0.2 - 1e-6} "RB overlaps the cas lane"
    need {[bx1 RB] <= $xref - $STACK / 2.0 && [bx2 RB] >= $xref + $STACK / 2.0} "RB's heads do not cover the ref stack"
    # Qr, and Rer turned under it like RE under Q1
    lassign [local Qr] qx1 . qx2 .
    lassign [lpin Qr E] . . qex2 .
    lassign [lpin Rer 1 90] . . hx2 .
    lassign [local Rer 90] rx1 . rx2 ry2
    set qrleft [expr {[bx2 RB] + $G_DEV + max(0, ($hx2 - $rx1) - ($qex2 - $qx1))}]
    place_at Qr $qrleft $yQ1
    lassign [pin Qr E] . . qex2 .
    place Rer [expr {$qex2 - $hx2}] [expr {$yQ1 - $ry2}] 90
    # Rref right of Qr, its upper head (ref) level with Qr's collector strip
    lassign [pin Qr C] . qcy1 . qcy2
    lassign [lpin Rref 2] . hy1 . hy2
    lassign [local Rref] rx1 . . .
    place Rref [expr {max([bx2 Qr], [bx2 Rer]) + $G_DEV - $rx1}] [expr {[mid $qcy1 $qcy2] - [mid $hy1 $hy2]}]
    need {[by1 Rref] >= 0.5} "Rref runs into the rail"
    # Rcas2 (cas to VSS) stands on the RE row's floor; the cas line runs at Q2's base strips
    place_at Rcas2 [expr {[bx2 Rref] + $G_DEV}] $G_RE
    lassign [pin Q2_0 B] . cy1 . cy2
    set casy [mid $cy1 $cy2]
    set ch 0.3
    # Rcas (VDD to cas) above the cas line: lower head cas, upper head VDD
    place_at Rcas [expr {[bx2 Rcas2] + $G_DEV}] [expr {$casy + $ch + 0.3}]
    set xvdd1 [expr {[max2 [bx2 Rcas] [bx2 Rcas2]] + $G_DEV + 0.3}]
    set xvdd2 [expr {$xvdd1 + 3.0}]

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

    # ============================================================ nets
    # ---------------------------------------------------------------- VSS
    # Lower rail: ptap with a contact row along its whole length (LU.d1), Metal1..Metal3, and
    # Metal4/Metal5 in the bottom band from which Cdec's and Cref's bottom plates hang.
    set xr1 [expr {$x0 - 1.0}]
    set xr2 [max2 [max2 [bx2 Ct] [bx2 Cref]] [bx2 Cdec]]
    set yr1 [expr {-$RAILH}]
    foreach m {metal1 metal2 metal3 metal4 metal5} { rect $m $xr1 $yr1 $xr2 0 }
    rect ptap [expr {$xr1 + 0.2}] [expr {$yr1 + 0.2}] [expr {$xr2 - 0.2}] -0.2
    # The VSS port sits on the rail under the middle of the columns, where the emitter current
    # returns; a 2 um window there is left without contacts for its label.
    set xvss [mid $x0 [expr {$xQend - $COLGAP}]]
    foreach {a b} [list $xr1 [expr {$xvss - 1.0}] [expr {$xvss + 1.0}] $xr2] {
        later ptapc [expr {$a + 0.3}] [expr {$yr1 + 0.3}] [expr {$b - 0.3}] -0.3
        foreach k {1 2 3 4} { vias $k [expr {$a + 0.05}] [expr {$yr1 + 0.05}] [expr {$b - 0.05}] -0.05 }
    }
    foreach c {Cdec Cref} {
        lassign [pin $c MINUS] mx1 my1 mx2 my2
        rect metal5 [expr {$mx1 + 0.3}] [expr {$my2 - 0.4}] [expr {$mx2 - 0.3}] [expr {$yr1 + 0.5}]
    }
    # Each RE's right head (head 2) on a VSS plate, Metal1 + Metal2 + Metal3, straight down into
    # the rail; Rer alike; Rcas2's lower head on Metal1.
    set plates {}
    foreach i $cols { lappend plates RE_$i [expr {[lindex $colx $i] + [lindex $colw $i] + $COLGAP - 0.3}] }
    lappend plates Rer [expr {[bx2 Rer] + 0.3}]
    foreach {n px2} $plates {
        lassign [pin $n 2] hx1 hy1 hx2 hy2
        land $hx1 $hy1 $hx2 $hy2 $n 2
        need {$px2 - $hx1 >= 0.6} "no room for $n's VSS plate"
        foreach m {metal1 metal2 metal3} { rect $m $hx1 -0.1 $px2 $hy2 }
        vias 1 [expr {$hx1 + 0.05}] 0.05 [expr {$px2 - 0.05}] [expr {$hy2 - 0.05}]
        vias 2 [expr {$hx1 + 0.05}] 0.05 [expr {$px2 - 0.05}] [expr {$hy2 - 0.05}]
    }
    lassign [pin Rcas2 1] hx1 hy1 hx2 hy2
    rect metal1 $hx1 -0.1 $hx2 $hy2

    lassign [pin Qr B] qbx1 qby1 qbx2 qby2
    lassign [pin Qr C] qcx1 qcy1 qcx2 qcy2
    set barx2 [expr {min($qbx1, $qcx1) - 0.3}]
    set barx1 [expr {$barx2 - 0.3}]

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
    lassign [pin Qr E] ex1 ey1 ex2 ey2
    lassign [pin Rer 1] hx1 hy1 hx2 hy2
    set px1 [expr {min($ex1, $hx1) - 0.5}]
    set mx1 [expr {$hx1 - 0.5}]   ;# Metal1 stays clear of Qr's ref bar
    need {$mx1 >= $barx2 + 0.3} "er's Metal1 runs into Qr's ref bar"
    rect metal1 $mx1 $hy1 $hx2 $hy2
    rect metal2 $px1 $hy1 $ex2 $yQ1
    rect metal2 $ex1 $yQ1 $ex2 $ey2
    vias 1 [expr {$mx1 + 0.05}] [expr {$hy1 + 0.05}] [expr {$hx2 - 0.05}] [expr {$hy2 - 0.05}]

    # ---------------------------------------------------------------- c1
    # Q1's collector strip -> Via1 row -> Metal2 straight up into Q2's emitter plate; a Metal2
    # bar across the four columns at the Q1/Q2 boundary joins them.
    foreach i $cols {
        lassign [pin Q1_$i C] cx1 cy1 cx2 cy2
        lassign [pin Q2_$i E] ex1 ey1 ex2 ey2
        head_vias Q1_$i C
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
    # Qr: base and collector strips joined by a Metal1 bar left of its emitter; RB's lower head
    # to the bar; the collector strip on to Rref's upper head; a stack at RB's lower head up to
    # TopMetal1, and a TopMetal1 strap down over the rail onto Cref's top plate.
    need {$barx1 >= [bx1 Qr] + 0.3} "no room for Qr's ref bar"
    lassign [pin RB 1] r1x1 r1y1 r1x2 r1y2
    rect metal1 $barx1 [min2 $r1y1 $qby1] $barx2 $qcy2
    rect metal1 $barx1 $qby1 $qbx1 $qby2
    rect metal1 $barx1 $qcy1 $qcx1 $qcy2
    rect metal1 $r1x1 $r1y1 $barx2 $r1y2
    lassign [pin Rref 2] f2x1 f2y1 f2x2 f2y2
    rect metal1 $qcx2 $qcy1 [expr {$f2x1 + 0.4}] $qcy2
    rect metal1 $f2x1 [min2 $qcy1 $f2y1] [expr {$f2x1 + 0.4}] [max2 $qcy2 $f2y2]
    set sy2 $r1y2
    set sy1 [expr {$sy2 - $STACK}]
    set sx1 [expr {$xref - $STACK / 2.0}]
    set sx2 [expr {$xref + $STACK / 2.0}]
    need {$sy1 >= 0.5} "no room for the ref stack above the rail"
    stack $sx1 $sy1 $sx2 $sy2 1 6
    lassign [pin Cref PLUS] rpx1 rpy1 rpx2 rpy2
    set txr [expr {min(max($xref, $rpx1 + $STACK / 2.0 + 0.2), $rpx2 - $STACK / 2.0 - 0.2)}]
    set jy [expr {$yr1 + 0.5}]   ;# the TopMetal1 jogs run over the rail, clear of Cdec's plate
    set refx1 [min2 $sx1 [expr {$txr - $STACK / 2.0}]]
    rect metal6 $sx1 $sy2 $sx2 [expr {$jy - $STACK / 2.0}]
    rect metal6 $refx1 [expr {$jy - $STACK / 2.0}] [max2 $sx2 [expr {$txr + $STACK / 2.0}]] [expr {$jy + $STACK / 2.0}]
    rect metal6 [expr {$txr - $STACK / 2.0}] [expr {$jy + $STACK / 2.0}] [expr {$txr + $STACK / 2.0}] [expr {$rpy2 - 2.0}]

    # ---------------------------------------------------------------- cas
    # Q2's base strips joined on Metal1 along the cas line, on to Rcas2's upper head and Rcas's
    # lower head; a stack in the lane (below the LC bus) up to TopMetal1 and down onto Cdec.
    foreach i {1 2 3} {
        lassign [pin Q2_[expr {$i - 1}] B] . . px2 .
        lassign [pin Q2_$i B] bx1 by1 . by2
        rect metal1 $px2 $by1 $bx1 $by2
    }
    lassign [pin Q2_3 B] . . bx2 .
    lassign [pin Rcas 1] c1x1 c1y1 c1x2 c1y2
    lassign [pin Rcas2 2] c2x1 c2y1 c2x2 c2y2
    rect metal1 $bx2 [expr {$casy - $ch}] $c1x2 [expr {$casy + $ch}]
    rect metal1 $c1x1 [expr {$casy - $ch}] $c1x2 $c1y2
    rect metal1 $c2x1 [min2 [expr {$casy - $ch}] $c2y1] $c2x2 [max2 [expr {$casy + $ch}] $c2y2]
    set lx [mid $lane1 $lane2]
    set ly $yQ2
    rect metal1 [expr {$lx - 0.3}] $ly [expr {$lx + 0.3}] [expr {$casy + $ch}]
    stack $lane1 [expr {$ly - $STACK / 2.0}] $lane2 [expr {$ly + $STACK / 2.0}] 1 6
    lassign [pin Cdec PLUS] dpx1 dpy1 dpx2 dpy2
    set txc [expr {min(max($lx, $dpx1 + $LANE / 2.0 + 0.2), $dpx2 - $LANE / 2.0 - 0.2)}]
    set casx2 [max2 $lane2 [expr {$txc + $LANE / 2.0}]]
    need {$casx2 + $TM1SP <= $refx1} "the cas and ref straps meet"
    rect metal6 $lane1 $ly $lane2 [expr {$jy - $LANE / 2.0}]
    rect metal6 [min2 $lane1 [expr {$txc - $LANE / 2.0}]] [expr {$jy - $LANE / 2.0}] $casx2 [expr {$jy + $LANE / 2.0}]
    rect metal6 [expr {$txc - $LANE / 2.0}] [expr {$jy + $LANE / 2.0}] [expr {$txc + $LANE / 2.0}] [expr {$dpy2 - 2.0}]

    # ---------------------------------------------------------------- VDD
    # A rail (Metal2 + Metal3) right of Rcas from Rref's lower head up to the top edge; Rref's
    # lower head and Rcas's upper head reach it on Metal2.
    set ytop [max2 [max2 [by2 CF] [by2 Cout]] [by2 RF]]
    lassign [pin Rref 1] v1x1 v1y1 v1x2 v1y2
    lassign [pin Rcas 2] v2x1 v2y1 v2x2 v2y2
    set vy1 [expr {$v1y1 - 0.1}]
    need {$vy1 >= 0.3} "the VDD rail runs into the VSS rail"
    foreach m {metal2 metal3} { rect $m $xvdd1 $vy1 $xvdd2 $ytop }
    vias 2 [expr {$xvdd1 + 0.05}] [expr {$vy1 + 0.05}] [expr {$xvdd2 - 0.05}] [expr {$ytop - 2.5}]
    head_vias Rref 1
    rect metal2 $v1x1 $v1y1 $xvdd1 $v1y2
    head_vias Rcas 2
    rect metal2 $v2x1 $v2y1 $xvdd1 $v2y2

    # ---------------------------------------------------------------- LC
    # Every Q2 collector strip: Via1 row, Metal2..Metal5 pads above it with Via2..Via4 and TopVia1
    # arrays, into the TopMetal1 bus; TopMetal2 over the bus with a TopVia2 array; the bus runs
    # onto Cout's top plate, and a TopMetal1 strap goes down from that plate onto Ct's.
    foreach i $cols {
        lassign [pin Q2_$i C] cx1 cy1 cx2 cy2
        head_vias Q2_$i C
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
    # Metal1 onto the Q1 ring under it, Qr's onto Rer's VSS plate.  Where a Metal1 wire leaves a
    # device (Q1's base to the b1 stacks, the cas line along Q2's bases, Qr's ref wiring), the
    # ring's Metal1 stops short and a Metal2 strap joins its two sides.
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
    # Qr: RB's lower head reaches the ref bar across the ring's lower left corner, and the
    # collector strip reaches Rref across its right side (bridged).
    set g [list [list L $r1y1 $r1y2] [list B -1e9 $barx2] [list R $qcy1 $qcy2]]
    lassign [guard_ring Qr $g [list [list R $qcy1 $qcy2]]] ax1 ay1 ax2 ay2
    lassign [pin Rer 2] hx1 . . hy2
    set rx1 [max2 $hx1 [expr {$barx2 + $RGAP}]]
    set rx2 [min2 [expr {[bx2 Rer] + 0.3}] $ax2]
    need {$rx2 - $rx1 >= 0.6} "Rer's VSS plate is not under Qr's ring"
    rect metal1 $rx1 [expr {$hy2 - 0.1}] $rx2 [expr {$ay1 + 0.5}]

    # ---------------------------------------------------------------- contacts, then labels
    flush
    # ports: RFIN on Cin's top plate at the left edge; RFOUT on its tab at the right edge; LC on
    # the TopMetal2 bus over Cout; VDD at the top of its rail; VSS on the rail.
    lassign [pin Cin PLUS] ipx1 ipy1 ipx2 ipy2
    label_net RFIN  metal6 [expr {$ipx1 + 1.5}] [mid $ipy1 $ipy2] 1 1.0
    label_net RFOUT metal5 [expr {$xright - 1.0}] $ocy 2 0.5
    label_net LC    metal7 [expr {$opx1 + 1.0}] [mid $lcy1 $lcy2] 3 0.9
    label_net VDD   metal3 [mid $xvdd1 $xvdd2] [expr {$ytop - 1.0}] 4 0.5
    label_net VSS   metal1 $xvss [expr {-$RAILH / 2.0}] 5 0.5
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
    lassign [pin Qr E] ex1 ey1 ex2 ey2
    label_net er  metal2 [mid $ex1 $ex2] [expr {$yQ1 + 0.5}]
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
