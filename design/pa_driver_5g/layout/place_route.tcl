# place_route.tcl: the layout of pa_driver_5g.  Places the device cells that devices.py drew,
# wires them on Metal1 to TopMetal2, ties the substrate to VSS with ptap, labels the ports and
# the nets that the benches probe, and writes build/gds/pa_driver_5g.gds.
#
# Run from the project's root (the Makefile in this folder does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         design/pa_driver_5g/layout/place_route.tcl < /dev/null
# Environment (optional): PINS, the pins file of devices.py; GDS, the output.
#
# No PCell geometry is written here: every position follows from the bounding boxes and
# terminals in the pins file, so new values in sizes.toml need no edit.  A floorplan that
# the sizes cannot fit stops the script with an error.  Any Tcl error makes Magic exit with
# code 1, and the GDS is then not written.
#
# Floorplan (x to the right, y up; y = 0 is the top of the VSS rail):
#
#        CF  RF                                                   VDD
#   Cin      ===== LC: TopMetal1 + TopMetal2 ======================|=== LC === Cout -- RFOUT
#   (RFIN    Q2_0  Q2_1  Q2_2  Q2_3   cas -> (lane)        Rcas2 Rcas |     Ct
#    at the  Q1_0  Q1_1  Q1_2  Q1_3   b1 -> RB  Qr  Rref   Rcas2      |
#    left)   RE_0  RE_1  RE_2  RE_3             Rer        Rcas2      |
#            ============= VSS rail: ptap, Metal1 to Metal5 ==================
#                  Cdec  (cas, from the lane)        Cref (ref, from under RB)
#
# RF path: RFIN -> Cin's top plate; Cin's bottom plate (b1) -> a Metal5 tab -> a via stack
# -> the b1 bus on Metal3 along Q1's bases, with a stack to Metal1 beside every Q1.  Q1's
# emitter plates go straight down on Metal2 to RE's upper heads (the e1 bus); RE's lower heads
# go down to the rail on Metal1 and on Metal2 (two VSS returns).  c1: Metal2 straight up from
# Q1's collector to Q2's emitter plate.  LC: a via stack on every Q2 collector up to the
# TopMetal1 and TopMetal2 bus, which runs to RF (feedback, to CF and b1), Ct and Cout.
#
# Magic's names on IHP SG13G2: metal1..metal5 = Metal1..Metal5, metal6 = TopMetal1,
# metal7 = TopMetal2, via1..via4 = Via1..Via4, via5 = TopVia1, via6 = TopVia2,
# ptap/ptapc = substrate tie and its contacts.  Coordinates are um on the 5 nm grid.

set top pa_driver_5g
set pins_file [expr {[info exists env(PINS)] ? $env(PINS) : "build/layout/pa_driver_5g_pins.tcl"}]
set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/$top.gds"}]

# ---------------------------------------------------------------- drawing rules used here
# Spaces and widths (IHP SG13G2 layout rules): Metal1 0.18 space; Metal2..5 0.21 space;
# TopMetal1 1.64 width and space; TopMetal2 2.0 width and space.
set TM1SP 1.64
# Via areas: Magic fills a painted via area with cuts (the tech file's squares-grid), centred,
# with BORDER left at the area's edge.  INSET is how far a via area stays inside the metal
# pads that the stack procedure draws, so that the metal encloses the cuts:
#   Via1..Via4 0.19 cuts, metal enclosure 0.05 (V*.c1, M*.c1)
#   TopVia1   0.42 cuts, Metal5 enclosure 0.10, TopMetal1 0.42
#   TopVia2   0.90 cuts, TopMetal1 and TopMetal2 enclosure 0.50 (the border is 0.50)
array set CUT    {1 0.19 2 0.19 3 0.19 4 0.19 5 0.42 6 0.90}
array set BORDER {1 0.005 2 0.005 3 0.005 4 0.005 5 0.10 6 0.50}
array set INSET  {1 0.05 2 0.05 3 0.05 4 0.05 5 0.33 6 0.0}
# Least side of a pad on each metal (width; area for Metal1 0.09 and Metal2..5 0.144 um2).
array set MINPAD {1 0.40 2 0.40 3 0.40 4 0.40 5 0.40 6 1.64 7 2.00}

# ---------------------------------------------------------------- floorplan constants (um)
set COLGAP   0.40   ;# between the columns Q1_i/Q2_i/RE_i (RE bounding boxes)
set RAILH    3.00   ;# VSS rail height (ptap, Metal1..Metal3; Metal4/5 in its lower band)
set RAIL45   1.40   ;# height of the rail's Metal4/Metal5 band, at its bottom
set G_RE     0.40   ;# rail top to the RE row
set G_CIN    3.00   ;# Cin and CF to the first column (room for the b1 stack)
set G_CAP    2.00   ;# between capacitors
set G_RAILC  1.00   ;# rail bottom to the capacitors under it
set G_DEV    0.40   ;# between devices of the bias group
set LANE     2.20   ;# width of the cas lane (TopMetal1) right of the columns
set STACK    2.20   ;# side of a Metal1..TopMetal1 stack pad
set BUSH     3.00   ;# height of the Metal2..Metal5 pads over a Q2 collector
set BUSX     0.50   ;# TopMetal1/2 bus beyond those pads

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

# Contacts are painted after all metal (pads first, then cuts), so they are queued here.
set QUEUE {}
proc later {layer x1 y1 x2 y2} { lappend ::QUEUE [list $layer $x1 $y1 $x2 $y2] }
proc flush {} {
    foreach item $::QUEUE { rect {*}$item }
    set ::QUEUE {}
}

# vias K X1 Y1 X2 Y2: an array of via K over the area; the caller draws both metals.
# Stops if the area holds no cut (an open that no check would name).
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

# stackc X Y FROM TO ?SIDE?: a square stack centred on (X, Y).
proc stackc {x y from to {side 0}} {
    if {$side == 0} { set side $::STACK }
    set h [expr {$side / 2.0}]
    stack [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $from $to
}

# ---------------------------------------------------------------- devices
# place NAME X Y: the device cell's origin at (X, Y), unrotated.
proc place {name x y} {
    global device origin
    if {[info exists origin($name)]} { error "$name is placed twice" }
    set cell [dict get $device($name) cell]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g5 $x] [g5 $y]
    set origin($name) [list [g5 $x] [g5 $y]]
}
# place_at NAME LEFT BOTTOM: the device's bounding box with its lower left corner at (LEFT, BOTTOM).
proc place_at {name left bottom} {
    lassign [dict get $::device($name) bbox] x1 y1 x2 y2
    place $name [expr {$left - $x1}] [expr {$bottom - $y1}]
}
# width, height of a device's bounding box
proc wd {name} { lassign [dict get $::device($name) bbox] x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc ht {name} { lassign [dict get $::device($name) bbox] x1 y1 x2 y2; return [expr {$y2 - $y1}] }
# bb NAME: the placed bounding box {x1 y1 x2 y2}
proc bb {name} {
    lassign [dict get $::device($name) bbox] x1 y1 x2 y2
    lassign $::origin($name) ox oy
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}
# pin NAME TERMINAL: the placed terminal {x1 y1 x2 y2} (its layer: pinlayer)
proc pin {name term} {
    global pin origin
    if {![info exists pin($name,$term)]} { error "no terminal $term on $name" }
    lassign $pin($name,$term) layer x1 y1 x2 y2
    lassign $origin($name) ox oy
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}
proc pinlayer {name term} { return [lindex $::pin($name,$term) 0] }

# land X1 Y1 X2 Y2 NAME TERMINAL: stop unless the rectangle lies inside the device's terminal.
proc land {x1 y1 x2 y2 name term} {
    lassign [pin $name $term] px1 py1 px2 py2
    if {$x1 < $px1 - 1e-6 || $y1 < $py1 - 1e-6 || $x2 > $px2 + 1e-6 || $y2 > $py2 + 1e-6} {
        error "($x1 $y1 $x2 $y2) is not inside $name $term ($px1 $py1 $px2 $py2)"
    }
}

# head_vias NAME TERM: a Via1 array along an rppd head or an npn strip (Metal1), and the Metal2
# over it; returns the via area.
proc head_vias {name term} {
    lassign [pin $name $term] x1 y1 x2 y2
    set a [list [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]]
    land {*}$a $name $term
    rect metal2 $x1 $y1 $x2 $y2
    vias 1 {*}$a
    return $a
}

# need COND TEXT: a floorplan check; stops with TEXT when COND is false.
proc need {cond text} { if {![uplevel 1 [list expr $cond]]} { error "floorplan: $text" } }

# label_net TEXT LAYER X Y ?PORT? ?HALF?: a label on LAYER at (X, Y), in this (the top) cell,
# over a patch of that metal (a label over no paint of its layer in this cell is lost).
# With PORT > 0 the label is a port of that index (Magic also writes the patch as a pin shape).
proc label_net {text layer x y {port 0} {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
    label $text c $layer
    if {$port} { port make $port }
}

# ================================================================= the drawing
proc draw {} {
    global top out device_gds device_names device pin origin
    global COLGAP RAILH RAIL45 G_RE G_CIN G_CAP G_RAILC G_DEV LANE STACK BUSH BUSX TM1SP

    foreach name {Q1_0 Q1_1 Q1_2 Q1_3 Q2_0 Q2_1 Q2_2 Q2_3 Qr RE_0 RE_1 RE_2 RE_3 Rer Rref RB RF
                  Rcas Rcas2 Cin CF Cdec Cref Ct Cout} {
        if {![info exists device($name)]} { error "the pins file has no device $name" }
    }
    set cols {0 1 2 3}

    # ============================================================ placement
    # --- rows: rail top at y = 0; RE row, Q1 row and Q2 row abut (their bounding boxes keep
    # the npn's TRANS 0.9 um or more from the rppd's poly, npnG2.d1).
    set yRE $G_RE
    set hRE 0
    foreach n {RE_0 RE_1 RE_2 RE_3 Rer} { set hRE [max2 $hRE [ht $n]] }
    set yQ1 [expr {$yRE + $hRE}]
    set hQ1 0
    foreach i $cols { set hQ1 [max2 $hQ1 [ht Q1_$i]] }
    set hQ1 [max2 $hQ1 [ht Qr]]
    set yQ2 [expr {$yQ1 + $hQ1}]

    # --- input capacitor at the left edge, its top level with the Q1/Q2 boundary; CF above it,
    # the two bottom plates (b1) touching.
    place_at Cin 0 [expr {$yQ2 - [ht Cin]}]
    lassign [bb Cin] cinx1 ciny1 cinx2 ciny2
    place_at CF [expr {$cinx2 - [wd CF]}] $ciny2
    lassign [bb CF] cfx1 cfy1 cfx2 cfy2
    set x0 [expr {[max2 $cinx2 $cfx2] + $G_CIN}]

    # --- the four columns: RE_i under Q1_i under Q2_i, centred on one line
    set x $x0
    foreach i $cols {
        set w [max2 [max2 [wd Q1_$i] [wd Q2_$i]] [wd RE_$i]]
        set cx [expr {$x + $w / 2.0}]
        place_at RE_$i [expr {$cx - [wd RE_$i] / 2.0}] $yRE
        place_at Q1_$i [expr {$cx - [wd Q1_$i] / 2.0}] $yQ1
        place_at Q2_$i [expr {$cx - [wd Q2_$i] / 2.0}] $yQ2
        set x [expr {$x + $w + $COLGAP}]
    }
    set xQend [expr {$x - $COLGAP}]

    # --- the cas lane (TopMetal1 from Q2's bases down to Cdec), right of the columns
    set lane1 [expr {$xQend + 0.3}]
    set lane2 [expr {$lane1 + $LANE}]

    # --- Cdec and Cref under the rail; Cdec's top plate reaches under the lane
    set ycap [expr {-$RAILH - $G_RAILC}]
    lassign [pin_local Cdec PLUS] px1 py1 px2 py2
    lassign [dict get $device(Cdec) bbox] bx1 by1 bx2 by2
    set left [expr {$lane2 + 0.5 - ($px2 - $bx1)}]
    set left [max2 $left [expr {$cinx2 + $G_CAP}]]
    place_at Cdec $left [expr {$ycap - [ht Cdec]}]
    place_at Cref [expr {[lindex [bb Cdec] 2] + $G_CAP}] [expr {$ycap - [ht Cref]}]

    # --- bias group right of the lane, in the Q1 row: RB, Qr over Rer, Rref
    # RB's upper head on the b1 line (Q1's base strip); the ref stack under RB lands on Cref.
    lassign [pin Q1_0 B] . by1 . by2
    set b1y [mid $by1 $by2]
    lassign [pin Cref PLUS] rpx1 rpy1 rpx2 rpy2
    set xref [max2 [expr {$lane2 + $TM1SP + $STACK / 2.0}] [expr {$rpx1 + $STACK / 2.0 + 0.2}]]
    lassign [pin_local RB 2] . hy1 . hy2
    place RB [expr {$xref - ([lindex [dict get $device(RB) bbox] 0] + [lindex [dict get $device(RB) bbox] 2]) / 2.0}] \
             [expr {$b1y - [mid $hy1 $hy2]}]
    need {[lindex [bb RB] 0] >= $lane2 + 0.2} "RB overlaps the cas lane"
    set wqr [max2 [wd Qr] [wd Rer]]
    set cqr [expr {[lindex [bb RB] 2] + $G_DEV + $wqr / 2.0}]
    place_at Qr [expr {$cqr - [wd Qr] / 2.0}] $yQ1
    place_at Rer [expr {$cqr - [wd Rer] / 2.0}] $yRE
    set x [expr {$cqr + $wqr / 2.0 + $G_DEV}]
    place_at Rref $x $yRE
    need {[lindex [bb Rref] 3] <= $yQ2} "Rref is taller than the RE and Q1 rows"
    set x [expr {[lindex [bb Rref] 2] + $G_DEV}]
    # Rcas2 (cas to VSS) stands from the RE row up to the Q2 row.
    place_at Rcas2 $x $yRE
    # the cas line: Q2's base strip level
    lassign [pin Q2_0 B] . cy1 . cy2
    set casy [mid $cy1 $cy2]
    set x [expr {[lindex [bb Rcas2] 2] + $G_DEV}]
    # Rcas (VDD to cas) above the cas line: its lower head is cas, its upper head VDD.
    place_at Rcas $x [expr {$cy2 + 0.3}]
    set xvdd1 [expr {[lindex [bb Rcas] 2] + $G_DEV + 0.3}]
    set xvdd2 [expr {$xvdd1 + 2.0}]

    # --- LC bus: over the Q2 collectors
    lassign [pin Q2_0 C] . ccy1 . ccy2
    set lcy1 [expr {$ccy1 - $BUSX}]
    set lcy2 [expr {$ccy1 + $BUSH + $BUSX}]
    need {$lcy1 - ($yQ2 + $STACK / 2.0) >= $TM1SP} "the cas stack is too near the LC bus"

    # --- RF above the bus's left end; Ct under the bus's right end, Cout beyond it
    place_at RF [expr {$x0 - 0.5}] [expr {$lcy2 + 0.5}]
    set xct [expr {$xvdd2 + 1.5}]
    place_at Ct $xct [expr {$lcy1 - 0.5 - [ht Ct]}]
    need {[lindex [bb Ct] 1] >= 0.5} "Ct does not fit between the rail and the LC bus"
    lassign [pin_local Cout PLUS] px1 py1 px2 py2
    lassign [dict get $device(Cout) bbox] bx1 by1 bx2 by2
    place Cout [expr {[lindex [bb Ct] 2] + $G_CAP - $bx1}] [expr {[mid $lcy1 $lcy2] - [mid $py1 $py2]}]

    # ============================================================ nets
    # ---------------------------------------------------------------- VSS rail
    set xr1 [expr {$x0 - 1.0}]
    set xr2 [max2 [lindex [bb Ct] 2] [lindex [bb Cref] 2]]
    set xr2 [max2 $xr2 [lindex [bb Cdec] 2]]
    set yr1 [expr {-$RAILH}]
    set yr45 [expr {-$RAILH + $RAIL45}]
    rect metal1 $xr1 $yr1 $xr2 0
    rect metal2 $xr1 $yr1 $xr2 0
    rect metal3 $xr1 $yr1 $xr2 0
    rect metal4 $xr1 $yr1 $xr2 $yr45
    rect metal5 $xr1 $yr1 $xr2 $yr45
    # substrate tie: ptap with a contact row along the whole rail (LU.d1)
    rect ptap [expr {$xr1 + 0.2}] [expr {$yr1 + 0.2}] [expr {$xr2 - 0.2}] -0.2
    later ptapc [expr {$xr1 + 0.3}] [expr {$yr1 + 0.3}] [expr {$xr2 - 0.3}] -0.3
    vias 1 [expr {$xr1 + 0.05}] [expr {$yr1 + 0.05}] [expr {$xr2 - 0.05}] -0.05
    vias 2 [expr {$xr1 + 0.05}] [expr {$yr1 + 0.05}] [expr {$xr2 - 0.05}] -0.05
    vias 3 [expr {$xr1 + 0.05}] [expr {$yr1 + 0.05}] [expr {$xr2 - 0.05}] [expr {$yr45 - 0.05}]
    vias 4 [expr {$xr1 + 0.05}] [expr {$yr1 + 0.05}] [expr {$xr2 - 0.05}] [expr {$yr45 - 0.05}]
    # the bottom plates (Metal5) of Cdec and Cref hang from the rail
    foreach c {Cdec Cref} {
        lassign [pin $c MINUS] mx1 my1 mx2 my2
        rect metal5 [expr {$mx1 + 0.3}] [expr {$my2 - 0.4}] [expr {$mx2 - 0.3}] [expr {$yr1 + 0.5}]
    }
    # RE and Rer lower heads and Rcas2's lower head: Metal1 straight down to the rail; the RE
    # heads also on Metal2 with a via row (two returns).
    foreach n {RE_0 RE_1 RE_2 RE_3 Rer Rcas2} {
        lassign [pin $n 1] hx1 hy1 hx2 hy2
        rect metal1 $hx1 -0.1 $hx2 $hy2
        if {[string match RE_* $n] || $n eq "Rer"} {
            head_vias $n 1
            rect metal2 $hx1 -0.1 $hx2 $hy2
        }
    }

    # ---------------------------------------------------------------- e1 and er
    # Q1's emitter plates (Metal2) down to the RE upper heads; the heads joined on Metal2.
    foreach i $cols {
        lassign [pin Q1_$i E] ex1 ey1 ex2 ey2
        lassign [pin RE_$i 2] hx1 hy1 hx2 hy2
        need {$ex1 >= $hx1 && $ex2 <= $hx2} "Q1_$i's emitter is wider than RE_$i"
        rect metal2 $ex1 $hy1 $ex2 $ey2
        head_vias RE_$i 2
    }
    lassign [pin RE_0 2] hx1 hy1 . hy2
    lassign [pin RE_3 2] . . hx2 .
    rect metal2 $hx1 $hy1 $hx2 $hy2
    lassign [pin Qr E] ex1 ey1 ex2 ey2
    lassign [pin Rer 2] hx1 hy1 hx2 hy2
    rect metal2 $ex1 $hy1 $ex2 $ey2
    head_vias Rer 2

    # ---------------------------------------------------------------- c1
    # Q1's collector strip -> Via1 row -> Metal2 straight up into Q2's emitter plate.
    foreach i $cols {
        lassign [pin Q1_$i C] cx1 cy1 cx2 cy2
        lassign [pin Q2_$i E] ex1 ey1 ex2 ey2
        head_vias Q1_$i C
        rect metal2 [max2 $cx1 $ex1] $cy1 [min2 $cx2 $ex2] $ey2
    }

    # ---------------------------------------------------------------- b1
    # Cin's bottom plate -> Metal5 tab -> stack down to Metal1 left of Q1_0; a Metal3 bus along
    # the base strips, with a Metal1..Metal3 stack beside every Q1; RB's upper head at its end.
    set bh 0.45
    set xs [mid [lindex [bb Cin] 2] $x0]
    lassign [pin Cin MINUS] mx1 my1 mx2 my2
    need {$b1y - 1.0 >= $my1 && $b1y + 1.0 <= $my2} "Cin's bottom plate does not reach the b1 line"
    rect metal5 [expr {$mx2 - 0.5}] [expr {$b1y - 1.0}] [expr {$xs + 1.0}] [expr {$b1y + 1.0}]
    stack [expr {$xs - 1.0}] [expr {$b1y - 1.0}] [expr {$xs + 1.0}] [expr {$b1y + 1.0}] 1 5
    # CF's bottom plate touches Cin's: join them on Metal5 as well
    lassign [pin CF MINUS] fx1 fy1 fx2 fy2
    rect metal5 [expr {max($fx1, $mx1) + 0.3}] [expr {$my2 - 0.4}] [expr {min($fx2, $mx2) - 0.3}] [expr {$fy1 + 0.4}]
    # stacks: left of Q1_0, between the columns, right of Q1_3
    set sx [list $xs]
    foreach i {0 1 2} {
        lappend sx [mid [lindex [bb Q1_$i] 2] [lindex [bb Q1_[expr {$i + 1}]] 0]]
    }
    lappend sx [expr {[lindex [bb Q1_3] 2] + 0.9}]
    foreach x [lrange $sx 1 end] {
        stack [expr {$x - 0.5}] [expr {$b1y - $bh}] [expr {$x + 0.5}] [expr {$b1y + $bh}] 1 3
    }
    # base strips widened out to the stacks on Metal1 (only the strip's own height inside the npn)
    foreach i $cols {
        lassign [pin Q1_$i B] bx1 by1 bx2 by2
        set l [lindex $sx $i]
        set r [lindex $sx [expr {$i + 1}]]
        rect metal1 $l $by1 $bx1 $by2
        rect metal1 $bx2 $by1 $r $by2
    }
    lassign [pin RB 2] rx1 ry1 rx2 ry2
    rect metal3 $xs [expr {$b1y - 0.5}] $rx2 [expr {$b1y + 0.5}]
    # RB's upper head: Via1 row, Metal2, Via2 to the bus end
    head_vias RB 2
    vias 2 [expr {$rx1 + 0.05}] [expr {$ry1 + 0.05}] [expr {$rx2 - 0.05}] [expr {$ry2 - 0.05}]
    need {$ry1 >= $b1y - 0.5 && $ry2 <= $b1y + 0.5} "RB's head is off the b1 bus"

    # ---------------------------------------------------------------- ref
    # Qr: base and collector strips joined by a Metal1 bar left of its emitter; RB's lower head
    # to the bar; the collector strip to Rref's upper head; a stack under RB up to TopMetal1
    # and down onto Cref's top plate.
    lassign [pin Qr B] qbx1 qby1 qbx2 qby2
    lassign [pin Qr C] qcx1 qcy1 qcx2 qcy2
    set barx2 [expr {min($qbx1, $qcx1) - 0.3}]
    set barx1 [expr {$barx2 - 0.3}]
    lassign [pin RB 1] r1x1 r1y1 r1x2 r1y2
    need {$barx1 >= [lindex [bb Qr] 0] + 0.3} "no room for Qr's ref bar"
    rect metal1 $barx1 [min2 $r1y1 $qby1] $barx2 $qcy2
    rect metal1 $barx1 $qby1 $qbx1 $qby2
    rect metal1 $barx1 $qcy1 $qcx1 $qcy2
    rect metal1 $r1x1 $r1y1 $barx2 $r1y2
    lassign [pin Rref 2] f2x1 f2y1 f2x2 f2y2
    rect metal1 $qcx2 $qcy1 [expr {$f2x1 + 0.4}] $qcy2
    rect metal1 $f2x1 [min2 $qcy1 $f2y1] [expr {$f2x1 + 0.4}] [max2 $qcy2 $f2y2]
    # the ref stack under RB, and its TopMetal1 strap onto Cref's top plate
    set sy2 [expr {$r1y2}]
    set sy1 [expr {$sy2 - $STACK}]
    need {$sy1 >= 0.3} "no room for the ref stack above the rail"
    set sx1 [expr {$xref - $STACK / 2.0}]
    set sx2 [expr {$xref + $STACK / 2.0}]
    stack $sx1 $sy1 $sx2 $sy2 1 6
    set txr [expr {min(max($xref, $rpx1 + $STACK / 2.0 + 0.2), $rpx2 - $STACK / 2.0 - 0.2)}]
    set jy [expr {$yr1 + 0.2}]
    set refx1 [min2 $sx1 [expr {$txr - $STACK / 2.0}]]
    rect metal6 $sx1 $sy2 $sx2 [expr {$jy - $STACK / 2.0}]
    rect metal6 $refx1 [expr {$jy - $STACK / 2.0}] [max2 $sx2 [expr {$txr + $STACK / 2.0}]] [expr {$jy + $STACK / 2.0}]
    rect metal6 [expr {$txr - $STACK / 2.0}] [expr {$jy + $STACK / 2.0}] [expr {$txr + $STACK / 2.0}] [expr {$rpy2 - 2.0}]

    # ---------------------------------------------------------------- cas
    # Q2's base strips joined on Metal1 along the cas line, on to Rcas2's upper head and Rcas's
    # lower head; a stack in the lane (below the LC bus) up to TopMetal1 and down onto Cdec.
    set ch 0.3
    foreach i $cols {
        lassign [pin Q2_$i B] bx1 by1 bx2 by2
        if {$i > 0} {
            lassign [pin Q2_[expr {$i - 1}] B] px1 . px2 .
            rect metal1 $px2 $by1 $bx1 $by2
        }
    }
    lassign [pin Q2_3 B] bx1 by1 bx2 by2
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
    set ytop [lindex [bb CF] 3]
    foreach n {RF Cout} { set ytop [max2 $ytop [lindex [bb $n] 3]] }
    lassign [pin Rref 1] v1x1 v1y1 v1x2 v1y2
    lassign [pin Rcas 2] v2x1 v2y1 v2x2 v2y2
    set vy1 [expr {$v1y1 - 0.1}]
    need {$vy1 >= 0.3} "the VDD rail runs into the VSS rail"
    rect metal2 $xvdd1 $vy1 $xvdd2 $ytop
    rect metal3 $xvdd1 $vy1 $xvdd2 $ytop
    vias 2 [expr {$xvdd1 + 0.05}] [expr {$vy1 + 0.05}] [expr {$xvdd2 - 0.05}] [expr {$ytop - 0.05}]
    head_vias Rref 1
    rect metal2 $v1x1 $v1y1 $xvdd1 $v1y2
    head_vias Rcas 2
    rect metal2 $v2x1 $v2y1 $xvdd1 $v2y2

    # ---------------------------------------------------------------- LC
    # Every Q2 collector strip: Via1 row, Metal2..Metal5 pads above it with Via2..Via4 and
    # TopVia1 arrays, into the TopMetal1 bus; TopMetal2 over the bus with a TopVia2 array.
    foreach i $cols {
        lassign [pin Q2_$i C] cx1 cy1 cx2 cy2
        head_vias Q2_$i C
        stack $cx1 $cy1 $cx2 [expr {$cy1 + $BUSH}] 2 6
    }
    lassign [pin Cout PLUS] opx1 opy1 opx2 opy2
    lassign [pin RF 1] fx1 fy1 fx2 fy2
    set lcx1 [expr {$fx1 - $BUSX}]
    set lcx2 [expr {$opx1 + 2.0}]
    rect metal6 $lcx1 $lcy1 $lcx2 $lcy2
    rect metal7 $lcx1 $lcy1 $lcx2 $lcy2
    vias 6 $lcx1 $lcy1 $lcx2 $lcy2
    # RF's lower head: a stack from the head down into the bus
    set fb1 [list $fx1 [expr {$lcy2 - 0.6 - 1.6}] $fx2 $fy2]
    rect metal6 [expr {$fx1 - $BUSX}] $lcy1 [expr {$fx2 + $BUSX}] [expr {$fy2 + 0.45}]
    stack {*}$fb1 1 6
    land $fx1 $fy1 $fx2 $fy2 RF 1
    # Ct: TopMetal1 from the bus down onto its top plate; its bottom plate down to the rail on Metal5
    lassign [pin Ct PLUS] tpx1 tpy1 tpx2 tpy2
    rect metal6 $tpx1 [expr {$tpy2 - 1.0}] $tpx2 [expr {$lcy1 + 0.5}]
    lassign [pin Ct MINUS] tmx1 tmy1 tmx2 tmy2
    rect metal5 [expr {$tmx1 + 0.5}] [expr {$yr45 - 0.5}] [expr {$tmx2 - 0.5}] [expr {$tmy1 + 0.4}]
    # Cout: the bus runs onto its top plate; its bottom plate (RFOUT) out to the right edge
    lassign [pin Cout MINUS] omx1 omy1 omx2 omy2
    set ocy [mid $omy1 $omy2]
    set xright [expr {$omx2 + 2.0}]
    rect metal5 [expr {$omx2 - 0.4}] [expr {$ocy - 1.5}] $xright [expr {$ocy + 1.5}]

    # ---------------------------------------------------------------- fb
    # RF's upper head: a stack up to TopMetal1, and a TopMetal1 strap onto CF's top plate.
    lassign [pin RF 2] gx1 gy1 gx2 gy2
    set fb2 [list $gx1 $gy1 $gx2 [expr {$gy1 + 1.6 + 0.3}]]
    stack {*}$fb2 1 6
    lassign [pin CF PLUS] cpx1 cpy1 cpx2 cpy2
    set fy [expr {min(max([mid $gy1 [lindex $fb2 3]], $cpy1 + 1.5), $cpy2 - 1.5)}]
    rect metal6 [expr {$cpx2 - 2.0}] [expr {$fy - 1.0}] [expr {$gx2 + 0.45}] [expr {$fy + 1.0}]
    set fbt [expr {[lindex $fb2 3] + 0.45}]
    set fbb [min2 [expr {$gy1 - 0.45}] [expr {$fy - 1.0}]]
    rect metal6 [expr {$gx1 - 0.45}] $fbb [expr {$gx2 + 0.45}] [max2 $fbt [expr {$fy + 1.0}]]
    need {$fbb - ($fy2 + 0.45) >= $TM1SP} "RF is too short for two TopMetal1 ends"

    # ---------------------------------------------------------------- contacts, then labels
    flush
    # ports: RFIN on Cin's top plate at the left edge, RFOUT on the Metal5 tab at the right
    # edge, LC on the TopMetal2 bus over Ct, VDD at the top of its rail, VSS on the rail.
    lassign [pin Cin PLUS] ipx1 ipy1 ipx2 ipy2
    label_net RFIN  metal6 [expr {$ipx1 + 1.5}] [mid $ipy1 $ipy2] 1 1.0
    label_net RFOUT metal5 [expr {$xright - 1.0}] $ocy 2 0.5
    label_net LC    metal7 [mid $tpx1 $tpx2] [mid $lcy1 $lcy2] 3 1.0
    label_net VDD   metal3 [mid $xvdd1 $xvdd2] [expr {$ytop - 1.0}] 4 0.5
    label_net VSS   metal1 [expr {$xr2 - 1.0}] [expr {-$RAILH / 2.0}] 5 0.5
    # probed inner nets
    lassign [pin Q1_0 C] cx1 cy1 cx2 cy2
    lassign [pin Q2_0 E] . ey1 . .
    label_net c1  metal2 [mid $cx1 $cx2] [mid $cy2 $ey1]
    label_net b1  metal3 [lindex $sx 1] $b1y
    lassign [pin RE_0 2] hx1 hy1 hx2 hy2
    label_net e1  metal2 [expr {$hx1 + 0.5}] [expr {$hy2 + 0.3}]
    label_net cas metal1 [expr {$bx2 + 0.5}] $casy
    label_net ref metal1 [mid $barx1 $barx2] [mid $qby2 $qcy1] 0 0.15
    lassign [pin Qr E] ex1 ey1 ex2 ey2
    lassign [pin Rer 2] hx1 hy1 hx2 hy2
    label_net er  metal2 [mid $ex1 $ex2] [mid $hy2 $ey1]
    label_net fb  metal6 [expr {$cpx2 - 1.0}] $fy 0 0.5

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

# pin_local NAME TERMINAL: a terminal in the cell's own frame (before placement)
proc pin_local {name term} { return [lrange $::pin($name,$term) 1 4] }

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
