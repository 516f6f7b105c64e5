# ============================================================================
# arcif_flash.tcl  --  flash comparator array, ladder and tap capacitors
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# One line per schematic device: model, drain, gate, source, w, l, m. A device
# drawn as several fingers gets w*m divided by its finger count in each, and
# the finger count is the number of times it appears in the row patterns.

#                   model          drain gate  source  w     l     m
set device(XTA)  {  nfet_01v8      SA    VBN   VSS     1     1     3 }
set device(XTB)  {  nfet_01v8      SB    VBN   VSS     1     1     3 }
set device(XA1)  {  nfet_01v8      DX    INP   SA      12    1     1 }
set device(XA2)  {  nfet_01v8      DY    REFP  SA      12    1     1 }
set device(XB1)  {  nfet_01v8      DX    REFN  SB      12    1     1 }
set device(XB2)  {  nfet_01v8      DY    INN   SB      12    1     1 }
set device(XIX)  {  nfet_01v8_lvt  X     EN    DX      2     0.15  1 }
set device(XIY)  {  nfet_01v8_lvt  Y     EN    DY      2     0.15  1 }
set device(XVX)  {  nfet_01v8_lvt  VDDA  ENB   DX      2     0.15  1 }
set device(XVY)  {  nfet_01v8_lvt  VDDA  ENB   DY      2     0.15  1 }
set device(XCKN) {  nfet_01v8      CLKB  CLK   VSS     0.42  0.15  1 }
set device(XCKP) {  pfet_01v8      CLKB  CLK   VDDA    0.84  0.15  1 }
set device(XDR)  {  nfet_01v8      DET   CLKB  VSS     0.42  0.15  1 }
set device(XKD)  {  nfet_01v8      DET   VBN   VSS     0.42  2     1 }
set device(XDX)  {  pfet_01v8_lvt  DET   X     VDDA    4     0.35  1 }
set device(XDY)  {  pfet_01v8_lvt  DET   Y     VDDA    4     0.35  1 }
set device(XE1N) {  nfet_01v8      DETB  DET   VSS     1     0.15  1 }
set device(XE1P) {  pfet_01v8      DETB  DET   VDDA    0.42  0.15  1 }
set device(XE2N) {  nfet_01v8      ENB   DETB  VSS     0.42  0.15  1 }
set device(XE2P) {  pfet_01v8      ENB   DETB  VDDA    1.68  0.15  1 }
set device(XE3N) {  nfet_01v8      EN    ENB   VSS     0.84  0.15  1 }
set device(XE3P) {  pfet_01v8      EN    ENB   VDDA    1.68  0.15  1 }
set device(XMT)  {  nfet_01v8      LT    ENB   VSS     4     0.15  1 }
set device(XMLX) {  nfet_01v8_lvt  QN    X     LT      5     0.5   1 }
set device(XMLY) {  nfet_01v8_lvt  QP    Y     LT      5     0.5   1 }
set device(XNX)  {  nfet_01v8      P     N     QP      4     0.5   1 }
set device(XNY)  {  nfet_01v8      N     P     QN      4     0.5   1 }
set device(XPX)  {  pfet_01v8_lvt  P     N     VDDA    2     0.5   1 }
set device(XPY)  {  pfet_01v8_lvt  N     P     VDDA    2     0.5   1 }
set device(XRP)  {  pfet_01v8      P     CLK   VDDA    1     0.15  1 }
set device(XRN)  {  pfet_01v8      N     CLK   VDDA    1     0.15  1 }
set device(XRQP) {  pfet_01v8      QP    CLK   VDDA    0.42  0.15  1 }
set device(XRQN) {  pfet_01v8      QN    CLK   VDDA    0.42  0.15  1 }
set device(XRX)  {  pfet_01v8      X     CLK   VDDA    1     0.15  1 }
set device(XRY)  {  pfet_01v8      Y     CLK   VDDA    1     0.15  1 }
set device(XIP1) {  nfet_01v8      P1    P     VSS     0.84  0.15  1 }
set device(XJP1) {  pfet_01v8      P1    P     VDDA    0.42  0.15  1 }
set device(XIN1) {  nfet_01v8      N1    N     VSS     0.84  0.15  1 }
set device(XJN1) {  pfet_01v8      N1    N     VDDA    0.42  0.15  1 }
set device(XSET) {  nfet_01v8      QB    P1    VSS     1     0.15  1 }
set device(XRST) {  nfet_01v8      Q     N1    VSS     1     0.15  1 }
set device(XHQN) {  nfet_01v8      Q     QB    VSS     0.42  0.15  1 }
set device(XHQP) {  pfet_01v8      Q     QB    VDDA    0.42  0.15  1 }
set device(XHBN) {  nfet_01v8      QB    Q     VSS     0.42  0.15  1 }
set device(XHBP) {  pfet_01v8      QB    Q     VDDA    0.42  0.15  1 }
set device(XON)  {  nfet_01v8      OUT   QB    VSS     0.84  0.15  1 }
set device(XOP)  {  pfet_01v8      OUT   QB    VDDA    1.68  0.15  1 }

# input row dummies, each the size of one of the four input fingers, with
# every terminal on VSS so that LVS drops them
set device(XDM) [list nfet_01v8 VSS VSS VSS [expr {[lindex $device(XA1) 4] / 4.0}] [lindex $device(XA1) 5] 1]

# integration and hand-over capacitors (top plate, w = l)
set capacitor(XCX)  { X   2 }
set capacitor(XCY)  { Y   2 }
set capacitor(XCDX) { DX  3 }
set capacitor(XCDY) { DY  3 }

# span sink, servo and tail bias
set device(XPDN) {  nfet_01v8      PDB   PD    VSS     0.42  0.15  1 }
set device(XPDP) {  pfet_01v8      PDB   PD    VDDA    0.84  0.15  1 }
set device(XOFR) {  nfet_01v8      IREF  PD    VSS     0.42  0.15  1 }
set device(XOFV) {  nfet_01v8      VBN   PD    VSS     0.42  0.15  1 }
set device(XOFP) {  pfet_01v8      PB    PDB   VDDA    0.42  0.15  1 }
set device(XOFG) {  pfet_01v8      GATE  PDB   VDDA    0.42  0.15  1 }
set device(XPRE) {  pfet_01v8      R14   PDB   VDDA    2     0.15  1 }
set device(XRD)  {  nfet_01v8      IREF  IREF  VSS     4     4     1 }
set device(XSNK) {  nfet_01v8      R00   IREF  VSS     4     4     10 }
set device(XOT)  {  nfet_01v8      OTS   IREF  VSS     4     4     1 }
set device(XOM)  {  nfet_01v8      OTM   R07   OTS     10    1     1 }
set device(XOC)  {  nfet_01v8      GATE  VCM   OTS     10    1     1 }
set device(XOLM) {  pfet_01v8_lvt  OTM   OTM   VDDA    5     0.5   1 }
set device(XOLC) {  pfet_01v8_lvt  GATE  GATE  VDDA    5     0.5   1 }
set device(XPAS) {  pfet_01v8_lvt  R14   GATE  VDDA    5     0.5   26 }
set device(XBM)  {  nfet_01v8      PB    IREF  VSS     4     4     1 }
set device(XBP)  {  pfet_01v8      PB    PB    VDDA    2     1     1 }
set device(XBQ)  {  pfet_01v8      VBN   PB    VDDA    2     1     2 }
set device(XBV)  {  nfet_01v8      VBN   VBN   VSS     1     1     8 }

# ladder segments between taps R00..R14, all 5.73 um wide
set ladder { 5.980 4.010 3.125 2.630 2.325 2.170 2.080 2.080 2.170 2.325 2.630 3.125 4.010 5.980 }

# tap decoupling: each tap is two square MIM units in parallel
set tap_cap_side 22.22

# ----------------------------------------------------------------------------
# Row patterns
# ----------------------------------------------------------------------------
# A stack alternates strip nets and finger devices, left to right, and its
# fingers share diffusion. Every row has a core that is centred in the block
# and may have stacks hung off either side. The comparator core is mirrored
# about the unit's centre line: the X side on the left, the Y side on the
# right. The input pairs are common-centroid across both pairs.

set comparator_rows {
    N1 nmos {
        core {
            { VSS XTA SA XTA VSS XTA SA }
            { VSS XDM VSS }
            { DX XA1 SA XA2 DY XA2 SA XA1 DX XB1 SB XB2 DY XB2 SB XB1
              DX XB1 SB XB2 DY XB2 SB XB1 DX XA1 SA XA2 DY XA2 SA XA1 DX }
            { VSS XDM VSS }
            { SB XTB VSS XTB SB XTB VSS }
        }
    }
    N2 nmos {
        left  { { VSS XCKN CLKB } { VSS XDR DET } { DET XKD VSS } }
        core {
            { VSS XHQN Q } { Q XRST VSS } { VSS XIN1 N1 } { VDDA XVX DX } { DX XIX X }
            { N XNY QN } { QN XMLX LT } { VSS XMT LT }
            { LT XMT VSS } { LT XMLY QP } { QP XNX P }
            { Y XIY DY } { DY XVY VDDA } { P1 XIP1 VSS } { VSS XSET QB } { QB XHBN VSS }
        }
        right { { VSS XE1N DETB } { VSS XE2N ENB } { VSS XE3N EN } { VSS XON OUT } }
    }
    P1 pmos {
        left  { { VDDA XCKP CLKB } { VDDA XE1P DETB } }
        core {
            { VDDA XHQP Q } { VDDA XJN1 N1 } { VDDA XRQN QN } { VDDA XRN N } { VDDA XPY N }
            { VDDA XRX X } { VDDA XDX DET }
            { DET XDY VDDA } { Y XRY VDDA }
            { P XPX VDDA } { P XRP VDDA } { QP XRQP VDDA } { P1 XJP1 VDDA } { QB XHBP VDDA }
        }
        right { { VDDA XE2P ENB } { VDDA XE3P EN } { VDDA XOP OUT } }
    }
}

set bias_rows {
    N1 nmos {
        core {
            { IREF XRD VSS XSNK R00 XSNK VSS XSNK R00 XSNK VSS XSNK R00 XSNK VSS
              XSNK R00 XSNK VSS XSNK R00 XSNK VSS }
        }
    }
    N2 nmos {
        core {
            { OTS XOT VSS } { VSS XBM PB }
            { OTM XOM OTS XOC GATE XOC OTS XOM OTM }
            { VBN XBV VSS XBV VBN XBV VSS XBV VBN XBV VSS XBV VBN XBV VSS XBV VBN }
            { VSS XPDN PDB } { IREF XOFR VSS } { VSS XOFV VBN }
        }
    }
    P1 pmos {
        core {
            { VDDA XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA
              XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA
              XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA XPAS R14 XPAS VDDA
              XPAS R14 XPAS VDDA }
            { OTM XOLM VDDA XOLC GATE }
            { PB XBP VDDA XBQ VBN XBQ VDDA }
            { VDDA XPDP PDB } { PB XOFP VDDA } { GATE XOFG VDDA } { VDDA XPRE R14 }
        }
    }
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
set unit_width      50.0
set bias_width      50.0
set units           15
set stack_gap       0.6
set track_pitch     0.68
set track_width     0.34
set column_pitch    0.7
set column_width    0.34
set stub_width      0.28
set side_columns    { VSS 0.6 VDDA 1.3 }
set cap_centre_y    11.51
set vss_rail        { 22.5 23.5 }
set band_base       24.2

# Global tracks under the comparators, bottom to top. A dash leaves a track
# empty, so the inputs couple less to each other and to the tail bias. INP
# lies next to its own gate track, so the input columns stay short.
set band_nets { VBN - R00 R01 R02 R03 R04 R05 R06 R07 R08 R09 R10 R11 R12 R13 R14 - INN - - INP }

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

# box values is quiet, where box prints every call into the log
proc set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc lowest {values} { return [tcl::mathfunc::min {*}$values] }
proc highest {values} { return [tcl::mathfunc::max {*}$values] }

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y width height} {
    paint_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# a via between adjacent metals; long is the way the lower metal runs
proc via {cut x y {long y}} {
    switch $cut {
        via1 {
            centred via1 $x $y 0.26 0.26
            if {$long eq "y"} {
                centred m1 $x $y 0.26 0.36
                centred m2 $x $y 0.26 0.36
            } else {
                centred m1 $x $y 0.36 0.26
                centred m2 $x $y 0.36 0.26
            }
        }
        via2 {
            centred via2 $x $y 0.28 0.28
            centred m2 $x $y 0.28 0.38
            centred m3 $x $y 0.38 0.33
        }
        via3 {
            centred via3 $x $y 0.32 0.32
            centred m3 $x $y 0.42 0.32
            centred m4 $x $y 0.33 0.33
        }
    }
}

# met1 to met4, with middle pads large enough on their own
proc via_stack {x y} {
    via via1 $x $y x
    via via2 $x $y
    via via3 $x $y
    centred m2 $x $y 0.5 0.5
    centred m3 $x $y 0.5 0.5
}

proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} { set contact psc; set diffusion psd } else { set contact nsc; set diffusion nsd }
    paint_rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint_rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    paint_rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.425}]
    paint_rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    paint_rect m1 $x1 [expr {$y + 0.155}] $x2 [expr {$y + 0.445}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Each size is generated once, then placed by its centre.
proc generated {generator args} {
    global generated_cell
    set key "$generator $args"
    if {![info exists generated_cell($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$generator scratch {*}$args
        set generated_cell($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $generated_cell($key)
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc mos_cell {model w l} {
    return [generated sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 0]
}

proc cap_cell {side} {
    return [generated sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
# A finger of length l takes l + 0.29 between strip centres, and a stack is
# 0.29 longer than its fingers. Strips are contacted at the end that faces
# their tracks. Gate contacts sit w/2 + 0.275 (nmos) or w/2 + 0.32 (pmos) from
# the row centre; the one facing away from the gate tracks gets a met1 patch
# for the minimum area.
proc finger_counts {rows} {
    set counts [dict create]
    foreach {row kind parts} $rows {
        foreach {side stacks} $parts {
            foreach stack $stacks {
                foreach {net name} [lrange $stack 0 end-1] { dict incr counts $name }
            }
        }
    }
    return $counts
}

proc stack_length {stack} {
    global device
    set length 0.29
    foreach {net name} [lrange $stack 0 end-1] {
        set length [expr {$length + [lindex $device($name) 5] + 0.29}]
    }
    return $length
}

proc side_length {stacks} {
    global stack_gap
    set length 0
    foreach stack $stacks { set length [expr {$length + [stack_length $stack] + $stack_gap}] }
    return [expr {$length - $stack_gap}]
}

# fingers {model w l x spare_pad} and pins {role net x offset} of one row
proc plan_row {kind parts centre counts} {
    global device stack_gap
    array set part {left {} core {} right {}}
    array set part $parts

    set core_left [expr {$centre - [side_length $part(core)] / 2.0}]
    set starts {}
    set x $core_left
    foreach stack $part(core) {
        lappend starts $x $stack
        set x [expr {$x + [stack_length $stack] + $stack_gap}]
    }
    foreach stack $part(right) {
        lappend starts $x $stack
        set x [expr {$x + [stack_length $stack] + $stack_gap}]
    }
    set x $core_left
    foreach stack [lreverse $part(left)] {
        set x [expr {$x - $stack_gap - [stack_length $stack]}]
        lappend starts $x $stack
    }

    if {$kind eq "nmos"} { set side -1; set gate_offset 0.275 } else { set side 1; set gate_offset 0.32 }
    set fingers {}
    set pins {}
    foreach {x stack} $starts {
        set strip [expr {$x + 0.145}]
        for {set i 1} {$i < [llength $stack]} {incr i 2} {
            set left [lindex $stack [expr {$i - 1}]]
            set name [lindex $stack $i]
            set right [lindex $stack [expr {$i + 1}]]
            lassign $device($name) model drain gate source w l m
            if {[lsort [list $left $right]] ne [lsort [list $drain $source]]} {
                error "$name sits between $left and $right, not between $drain and $source"
            }
            set w [expr {$w * $m / double([dict get $counts $name])}]
            set pitch [expr {$l + 0.29}]
            set strip_offset [expr {-$side * ($w / 2.0 - 0.18)}]
            set pad [expr {$w / 2.0 + $gate_offset}]
            set centre_x [expr {$strip + $pitch / 2.0}]
            if {$i == 1} { lappend pins [list sd $left $strip $strip_offset] }
            lappend fingers [list $model $w $l $centre_x [expr {-$side * $pad}]]
            lappend pins [list gate $gate $centre_x [expr {$side * $pad}]]
            set strip [expr {$strip + $pitch}]
            lappend pins [list sd $right $strip $strip_offset]
        }
    }
    return [list $fingers $pins]
}

# A block is planned in its own x. Its groups of tracks are named after the
# rows: nmos rows send gates down and strips up, pmos rows the other way.
proc plan_block {block rows width} {
    global plan
    set counts [finger_counts $rows]
    foreach {row kind parts} $rows {
        lassign [plan_row $kind $parts [expr {$width / 2.0}] $counts] fingers pins
        set plan($block,$row,kind) $kind
        set plan($block,$row,fingers) $fingers
        set grouped {}
        foreach pin $pins {
            lassign $pin role net x offset
            if {($kind eq "nmos") == ($role eq "gate")} { set group $row.below } else { set group $row.above }
            lappend grouped [list $group $net $x $offset $role]
            if {![info exists plan($block,$group,nets)]} { set plan($block,$group,nets) {} }
            if {$net ni $plan($block,$group,nets)} { lappend plan($block,$group,nets) $net }
        }
        set plan($block,$row,pins) $grouped
    }
    set plan($block,width) $width
    set plan($block,used) {}
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# A net that leaves its group rises on its own met4 column. Columns sit on a
# 0.7 um grid about the block's centre line, mirrored nets take mirrored
# columns, and no column crosses a capacitor but its own.
proc slot_free {block k keep_out} {
    global plan column_pitch
    set x [expr {$plan($block,width) / 2.0 + $k * $column_pitch}]
    if {$x < 2.0 || $x > $plan($block,width) - 2.0 || $k in $plan($block,used)} { return 0 }
    foreach {from to} $keep_out { if {$x > $from && $x < $to} { return 0 } }
    return 1
}

# takes the free slot nearest to want, and its mirror image too if asked
proc take_slot {block want keep_out {mirrored 0}} {
    global plan column_pitch
    set centre [expr {$plan($block,width) / 2.0}]
    set best ""
    for {set k -40} {$k <= 40} {incr k} {
        if {![slot_free $block $k $keep_out]} continue
        if {$mirrored && ($k == 0 || ![slot_free $block [expr {-$k}] $keep_out])} continue
        set x [expr {$centre + $k * $column_pitch}]
        if {$best eq "" || abs($x - $want) < abs($best - $want)} {
            set best $x
            set best_k $k
        }
    }
    if {$best eq ""} { error "no free column near $want in $block" }
    lappend plan($block,used) $best_k
    if {$mirrored} { lappend plan($block,used) [expr {-$best_k}] }
    return $best
}

# fixed: net and its places; pairs: mirrored nets; guarded: those of them
# whose neighbouring slots stay empty; extra: nets that need a column besides
# those in more than one group
proc place_columns {block fixed pairs guarded keep_out extra} {
    global plan column
    foreach row {N1 N2 P1} {
        foreach pin $plan($block,$row,pins) {
            lassign $pin group net x
            lappend xs($net) $x
            set groups($net,$group) 1
        }
    }
    set needed $extra
    foreach net [array names xs] {
        if {[llength [array names groups $net,*]] > 1 && $net ni $needed} { lappend needed $net }
    }
    foreach {net places} $fixed {
        set column($block,$net) $places
        set needed [lsearch -all -inline -not -exact $needed $net]
    }
    foreach {a b} $pairs {
        set x [take_slot $block [expr {[tcl::mathop::+ {*}$xs($a)] / [llength $xs($a)]}] $keep_out 1]
        if {$a in $guarded} {
            set k [lindex $plan($block,used) end-1]
            lappend plan($block,used) [expr {$k - 1}] [expr {$k + 1}] [expr {-$k - 1}] [expr {-$k + 1}]
        }
        set column($block,$a) [list $x]
        set column($block,$b) [list [expr {$plan($block,width) - $x}]]
        set needed [lsearch -all -inline -not -exact $needed $a]
        set needed [lsearch -all -inline -not -exact $needed $b]
    }
    foreach net [lsort $needed] {
        if {[info exists xs($net)]} {
            set want [expr {[tcl::mathop::+ {*}$xs($net)] / [llength $xs($net)]}]
        } else {
            set want [expr {$plan($block,width) / 2.0}]
        }
        set column($block,$net) [list [take_slot $block $want $keep_out]]
    }
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Mirrored nets whose spans do not meet share one track, X on the left half
# and Y on the right, so both see the same neighbours. Mirrored nets that
# cross the centre line take tracks placed symmetrically about the shared
# ones, between the supplies. A hand order replaces this where given.
proc arrange_tracks {block pairs} {
    global plan column track_order
    foreach row {N1 N2 P1} {
        foreach pin $plan($block,$row,pins) {
            lassign $pin group net x
            lappend xs($group,$net) $x
        }
    }
    foreach key [array names plan $block,*,nets] {
        set group [lindex [split $key ,] 1]
        set nets $plan($key)
        foreach net $nets {
            set span $xs($group,$net)
            if {[info exists column($block,$net)]} { set span [concat $span $column($block,$net)] }
            set low($net) [lowest $span]
            set high($net) [highest $span]
        }

        set rows {}
        set supplies {}
        set first {}
        set shared {}
        set second {}
        set paired {}
        foreach {a b} $pairs {
            if {$a ni $nets || $b ni $nets} continue
            lappend paired $a $b
            if {$high($a) + 0.8 < $low($b)} {
                lappend shared [list $a $b]
            } else {
                lappend first [list $a]
                set second [linsert $second 0 [list $b]]
            }
        }
        foreach net $nets {
            if {$net in {VSS VDDA}} {
                lappend supplies [list $net]
            } elseif {$net ni $paired} {
                lappend rows [list $net]
            }
        }
        set rows [concat $rows [lrange $supplies 0 0] $first $shared $second [lrange $supplies 1 1]]

        if {[info exists track_order($block,$group)]} {
            set rows {}
            foreach row $track_order($block,$group) {
                if {$row eq "-"} { lappend rows {} } else { lappend rows [split $row |] }
            }
            if {[lsort [concat {*}$rows]] ne [lsort $nets]} {
                error "the track order of $block $group does not hold the nets $nets"
            }
            foreach row $rows {
                if {[llength $row] == 2 && $high([lindex $row 0]) + 0.8 >= $low([lindex $row 1])} {
                    error "[join $row |] in $block $group cannot share a track"
                }
            }
        }

        set plan($block,$group,rows) $rows
        set index 0
        foreach row $rows {
            foreach net $row { set plan($block,$group,track,$net) $index }
            incr index
        }
    }
}

# ----------------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------------
plan_block unit $comparator_rows $unit_width
plan_block bias $bias_rows $bias_width

# X and DX capacitors sit left of the pmos row, Y and DY mirrored on the
# right, each under its own column. A MIM cell's plate is centred 0.73 um
# left of the cell (right, when mirrored).
set small_caps {}
set x 2.2
foreach name {XCDX XCX} {
    set half [expr {[lindex $capacitor($name) 1] / 2.0 + 0.93}]
    set x [expr {$x + $half}]
    lappend small_caps $name $x
    set x [expr {$x + $half + 0.4}]
}
set cap_keep_out [list 2.0 [expr {$x + 0.3}] [expr {$unit_width - $x - 0.3}] [expr {$unit_width - 2.0}]]
set fixed {}
foreach {name x} $small_caps {
    set mirrored [dict get {XCX XCY XCDX XCDY} $name]
    lappend small_caps $mirrored [expr {$unit_width - $x}]
    lappend fixed [lindex $capacitor($name) 0] [list [expr {$x - 0.73}]]
    lappend fixed [lindex $capacitor($mirrored) 0] [list [expr {$unit_width - $x + 0.73}]]
}
foreach {net x} $side_columns { lappend fixed $net [list $x [expr {$unit_width - $x}]] }
place_columns unit $fixed { N P QN QP N1 P1 Q QB INP INN REFP REFN } { N QN } $cap_keep_out \
    { VBN INP INN CLK REFP REFN OUT VSS VDDA X Y DX DY }

set fixed {}
foreach {net x} $side_columns { lappend fixed $net [list $x [expr {$bias_width - $x}]] }
place_columns bias $fixed {} {} {} { R00 R07 R14 VBN IREF PD VCM VSS VDDA }

# two tap capacitor units side by side, each reached by its own column
set tap_cap_half [expr {$tap_cap_side / 2.0 + 0.93}]
set tap_caps [list [expr {$unit_width / 2.0 - $tap_cap_half - 0.2}] [expr {$unit_width / 2.0 + $tap_cap_half + 0.2}]]
set tap_columns {}
foreach x $tap_caps { lappend tap_columns [take_slot unit [expr {$x - 0.73}] $cap_keep_out] }

# Hand orders for the comparator's gate groups and its input drains, first
# track at the bottom. The tail bias stays off the inputs. X|Y takes the
# track farthest from its row, which no other net's stub crosses, and the
# clock and enable nets take those nearest the row, whose stubs cross none.
set track_order(unit,N1.below) { INP REFP REFN INN VSS VBN }
set track_order(unit,N1.above) { SA DX DY SB VSS }
set track_order(unit,N2.below) { X|Y N1|P1 N P QB Q VBN EN ENB DETB DET CLKB CLK }
set track_order(unit,P1.above) { CLK ENB DETB DET Q QB P N X|Y - }

arrange_tracks unit { X Y DX DY N P QN QP N1 P1 Q QB }
arrange_tracks bias {}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Bottom to top: the tap capacitors with the ladder under them, the VSS plate
# rail, the global tracks, each row between its groups of tracks, and the
# clock track, kept away from the inputs. Track counts and row heights are
# the larger of the two blocks', so rails, rows and wells line up.
set index 0
foreach net $band_nets {
    if {$net ne "-"} { set band_y($net) [expr {$band_base + $index * $track_pitch}] }
    incr index
}
set y [expr {$band_base + ($index - 1) * $track_pitch + 0.5}]

proc group_tracks {group} {
    global plan
    set count 0
    foreach block {unit bias} {
        if {[info exists plan($block,$group,rows)]} {
            set count [expr {max($count, [llength $plan($block,$group,rows)])}]
        }
    }
    return $count
}

proc row_width {row} {
    global plan
    set widest 0
    foreach block {unit bias} {
        foreach finger $plan($block,$row,fingers) { set widest [expr {max($widest, [lindex $finger 1])}] }
    }
    return $widest
}

proc add_group {group} {
    global y group_y track_pitch
    set group_y($group) [expr {$y + 0.34}]
    set y [expr {$y + 0.68 + max(0, [group_tracks $group] - 1) * $track_pitch + 0.3}]
}

foreach row {N1 N2 P1} {
    set w [row_width $row]
    add_group $row.below
    if {$plan(unit,$row,kind) eq "nmos"} {
        set tap_y($row) [expr {$y + 0.4}]
        set row_y($row) [expr {$tap_y($row) + 0.8 + $w / 2.0 + 0.44}]
        set y [expr {$row_y($row) + $w / 2.0 + 0.44 + 0.3}]
    } else {
        set row_y($row) [expr {$y + $w / 2.0 + 0.485}]
        set tap_y($row) [expr {$row_y($row) + $w / 2.0 + 0.485 + 0.4}]
        set well($row) [list [expr {$row_y($row) - $w / 2.0 - 0.8}] [expr {$tap_y($row) + 0.8}]]
        set y [expr {$tap_y($row) + 0.445 + 0.4}]
    }
    add_group $row.above
}
set clock_y [expr {$y + 0.34}]
set top_y [expr {$clock_y + 0.17 + 0.6}]
set array_width [expr {$bias_width + $units * $unit_width}]

proc track_y {block group net} {
    global plan group_y track_pitch
    return [expr {$group_y($group) + $plan($block,$group,track,$net) * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Drawing a block
# ----------------------------------------------------------------------------
# ends gives, for each net, the far ends of its column besides its tracks:
# a global track, a via stack down to a tap strip, or an open end.
proc draw_block {block x0 ends} {
    global plan column row_y group_y track_width column_width stub_width

    # devices
    foreach row {N1 N2 P1} {
        foreach finger $plan($block,$row,fingers) {
            lassign $finger model w l x spare
            place [mos_cell $model $w $l] [expr {$x0 + $x}] $row_y($row)
            centred m1 [expr {$x0 + $x}] [expr {$row_y($row) + $spare}] 0.36 0.26
        }
    }

    # stubs from contacts to tracks
    array set span {}
    foreach row {N1 N2 P1} {
        foreach pin $plan($block,$row,pins) {
            lassign $pin group net x offset role
            set y [track_y $block $group $net]
            set pin_y [expr {$row_y($row) + $offset}]
            set x [expr {$x0 + $x}]
            if {$role eq "sd"} { via via1 $x $pin_y y } else { via via1 $x $pin_y x }
            paint_rect m2 [expr {$x - $stub_width / 2.0}] [expr {min($pin_y, $y)}] \
                [expr {$x + $stub_width / 2.0}] [expr {max($pin_y, $y)}]
            via via2 $x $y
            lappend span($group,$net) $x
        }
    }

    # columns
    foreach key [array names column $block,*] {
        set net [lindex [split $key ,] 1]
        set far {}
        if {[dict exists $ends $net]} { set far [dict get $ends $net] }
        foreach x $column($key) {
            set x [expr {$x0 + $x}]
            set ys {}
            foreach group [array names group_y] {
                if {[info exists span($group,$net)]} {
                    set y [track_y $block $group $net]
                    via via3 $x $y
                    lappend ys $y
                    lappend span($group,$net) $x
                }
            }
            foreach {kind y} $far {
                lappend ys $y
                switch $kind {
                    track { via via3 $x $y }
                    stack { via_stack $x $y }
                }
            }
            if {[llength $ys] < 2} { error "the column of $net in $block reaches one point only" }
            paint_rect m4 [expr {$x - $column_width / 2.0}] [expr {[lowest $ys] - 0.165}] \
                [expr {$x + $column_width / 2.0}] [expr {[highest $ys] + 0.165}]
        }
    }

    # tracks
    foreach key [array names span] {
        lassign [split $key ,] group net
        set y [track_y $block $group $net]
        set xs [lsort -real $span($key)]
        paint_rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $track_width / 2.0}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + $track_width / 2.0}]
    }
}

proc pin_label {net layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    set_box $x1 $y1 $x2 $y2
    label $net c $layer
}

# ----------------------------------------------------------------------------
# Drawing the array
# ----------------------------------------------------------------------------
drc off
cellname rename (UNNAMED) arcif_flash

# The VSS columns land on the upper half of the plate rail, clear of the
# tap capacitors' own met4 strips.
set supply_ends [list \
    VSS  [list track [expr {[lindex $vss_rail 1] - 0.2}] \
              stack [expr {$tap_y(N1) + 0.3}] stack [expr {$tap_y(N2) + 0.3}]] \
    VDDA [list stack [expr {$tap_y(P1) + 0.3}]]]

# span sink, servo and tail bias
set ends $supply_ends
foreach net { R00 R07 R14 VBN } { lappend ends $net [list track $band_y($net)] }
foreach net { IREF PD VCM } { lappend ends $net [list open 0.3] }
draw_block bias 0 $ends
foreach net { IREF PD VCM } {
    set x [lindex $column(bias,$net) 0]
    pin_label $net m4 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] 0.6
}

# comparator units
set cap_y $row_y(P1)
for {set k 1} {$k <= $units} {incr k} {
    set x0 [expr {$bias_width + ($k - 1) * $unit_width}]
    set refp [format R%02d [expr {$k - 1}]]
    set refn [format R%02d [expr {15 - $k}]]

    set ends $supply_ends
    dict lappend ends VSS track $cap_y
    foreach net { VBN INP INN } { lappend ends $net [list track $band_y($net)] }
    lappend ends CLK [list track $clock_y]
    lappend ends REFP [list track $band_y($refp)] REFN [list track $band_y($refn)]
    lappend ends OUT [list open [expr {$top_y - 0.3}]]
    foreach net { X Y DX DY } { lappend ends $net [list open $cap_y] }
    draw_block unit $x0 $ends

    # output pin at the top edge
    set x [expr {$x0 + [lindex $column(unit,OUT) 0]}]
    pin_label T$k m4 [expr {$x - 0.17}] [expr {$top_y - 0.6}] [expr {$x + 0.17}] $top_y

    # integration capacitors on one met3 plate a side, tied to the VSS columns
    foreach {name x} $small_caps {
        if {$x < $unit_width / 2.0} { set orientation 0 } else { set orientation h }
        place [cap_cell [lindex $capacitor($name) 1]] [expr {$x0 + $x}] $cap_y $orientation
    }
    set inner [expr {[lindex $small_caps 3] + [lindex $capacitor(XCX) 1] / 2.0 + 0.93}]
    set plate [expr {[lindex $capacitor(XCDX) 1] / 2.0 + 0.2}]
    paint_rect m3 [expr {$x0 + 0.39}] [expr {$cap_y - $plate}] [expr {$x0 + $inner}] [expr {$cap_y + $plate}]
    paint_rect m3 [expr {$x0 + $unit_width - $inner}] [expr {$cap_y - $plate}] \
        [expr {$x0 + $unit_width - 0.39}] [expr {$cap_y + $plate}]

    # Tap capacitor on REFP's tap. The two plates are joined into one, since
    # the edge of a separate plate would lie within 1.34 um of the other's
    # capm (capm.11).
    paint_rect m3 [expr {$x0 + [lindex $tap_caps 0]}] [expr {$cap_centre_y - $tap_cap_side / 2.0 - 0.2}] \
        [expr {$x0 + [lindex $tap_caps 1]}] [expr {$cap_centre_y + $tap_cap_side / 2.0 + 0.2}]
    foreach x $tap_caps column_x $tap_columns {
        place [cap_cell $tap_cap_side] [expr {$x0 + $x}] $cap_centre_y
        set x [expr {$x0 + $column_x}]
        via via3 $x $band_y($refp)
        paint_rect m4 [expr {$x - $column_width / 2.0}] [expr {$cap_centre_y - 2.0}] \
            [expr {$x + $column_width / 2.0}] [expr {$band_y($refp) + 0.165}]
    }

    # ladder segment up to the next tap, under the first capacitor unit
    if {$k < $units} {
        set length [lindex $ladder [expr {$k - 1}]]
        set x [expr {$x0 + [lindex $tap_caps 0]}]
        place [generated sky130_fd_pr__res_high_po_5p73 l $length] $x $cap_centre_y
        set pad [expr {($length - 0.16) / 2.0 + 1.0775}]
        foreach end {-1 1} net [list $refp [format R%02d $k]] {
            set px [expr {$x + $end * 2.2}]
            set py [expr {$cap_centre_y + $end * $pad}]
            via via1 $px $py y
            paint_rect m2 [expr {$px - 0.14}] $py [expr {$px + 0.14}] $band_y($net)
            via via2 $px $band_y($net)
        }
    }
}

# ----------------------------------------------------------------------------
# Rails, wells and global tracks
# ----------------------------------------------------------------------------
tap_strip p 0.3 [expr {$array_width - 0.3}] $tap_y(N1)
tap_strip p 0.3 [expr {$array_width - 0.3}] $tap_y(N2)
tap_strip n 0.3 [expr {$array_width - 0.3}] $tap_y(P1)
paint_rect nwell 0 [lindex $well(P1) 0] $array_width [lindex $well(P1) 1]
paint_rect m3 0 [lindex $vss_rail 0] $array_width [lindex $vss_rail 1]
set band_y(CLK) $clock_y
foreach net [array names band_y] {
    paint_rect m3 0 [expr {$band_y($net) - $track_width / 2.0}] $array_width [expr {$band_y($net) + $track_width / 2.0}]
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
foreach net { INP INN CLK } {
    pin_label $net m3 0.1 [expr {$band_y($net) - 0.1}] 0.5 [expr {$band_y($net) + 0.1}]
}
pin_label VSS m1 0.4 [expr {$tap_y(N1) + 0.2}] 0.8 [expr {$tap_y(N1) + 0.4}]
pin_label VDDA m1 0.4 [expr {$tap_y(P1) + 0.2}] 0.8 [expr {$tap_y(P1) + 0.4}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
file mkdir build/layout
gds write build/layout/arcif_flash.gds
quit -noprompt
