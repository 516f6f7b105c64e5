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
set device(XDX)  {  pfet_01v8_lvt  DET   X     CLK     4     0.35  1 }
set device(XDY)  {  pfet_01v8_lvt  DET   Y     CLK     4     0.35  1 }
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

# Input row dummies have every terminal on VSS, so LVS drops them. Each
# finger is as wide as an input finger.
set device(XDM) [list nfet_01v8 VSS VSS VSS [expr {[lindex $device(XA1) 4] / 2.0}] [lindex $device(XA1) 5] 1]
set dummies { XDM }

# hand-over capacitors (top plate, w = l)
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
# Mirror image
# ----------------------------------------------------------------------------
# The comparator is drawn about its centre line, the X side on the left.
# Each name here maps to its mirror image; any other name is its own.
set mirror_names {
    X Y     DX DY     SA SB     N P       QN QP     N1 P1     Q QB
    INP INN           REFP REFN
    XTA XTB XA1 XB2   XA2 XB1   XIX XIY   XVX XVY   XMLX XMLY XNY XNX
    XPY XPX XRN XRP   XRQN XRQP XRX XRY   XDX XDY   XIN1 XIP1 XJN1 XJP1
    XRST XSET         XHQN XHBN XHQP XHBP
}
foreach {a b} $mirror_names {
    set mirror($a) $b
    set mirror($b) $a
}

proc mirrored {name} {
    global mirror
    if {[info exists mirror($name)]} { return $mirror($name) }
    return $name
}

# A stack may open with g+ or g-, which sends its gates up or down and its
# strips the other way. The mark stays first in the mirror image.
proc stack_mark {stack} {
    if {[lindex $stack 0] in {g+ g-}} { return [lindex $stack 0] }
    return ""
}

proc stack_body {stack} {
    if {[lindex $stack 0] in {g+ g-}} { return [lrange $stack 1 end] }
    return $stack
}

proc mirror_stack {stack} {
    set image {}
    foreach item [lreverse [stack_body $stack]] { lappend image [mirrored $item] }
    if {[stack_mark $stack] ne ""} { set image [linsert $image 0 [stack_mark $stack]] }
    return $image
}

# ----------------------------------------------------------------------------
# Row patterns
# ----------------------------------------------------------------------------
# A stack alternates strip nets and finger devices, left to right, and its
# fingers share diffusion. A row is built about the block's centre line from
# its half (outer stack first), a centre stack or spacer, and the mirror image
# of the half. Left and right stacks stand outboard of that, a logic gap
# away. A number in a row is a spacer of that length, and a negative one
# closes up the gap to the next stack.
#
# Gates and strips of a stack face opposite channels: nmos gates down and
# pmos gates up unless the row or the stack says otherwise. The kit's
# 0.15 um fingers leave no room for a gate stub beside a strip stub, nor for
# two poly heads side by side, so every 0.15 um device is a stack of its
# own. An lvt finger never shares diffusion with a standard one, because
# lvtn must clear the other gate by 0.36 um.
#
# Every net that the mirror swaps stays in the symmetric part. The clock
# inverter and the enable and output inverters are drawn once, outboard in
# the two top rows, each pmos above its nmos. The detector reset, keeper and
# first inverter are placed at the centre of the top rows, right over the
# detectors, because every fF on DET delays the end of integration. Their
# DET pins all land between the two DET columns, and the centres of P2 and
# N3 are equally long, so that the hold latch stacks stay one over the other.
#
# XE1P and XE1N turn their gates to c4, so DET has tracks in c3.lower and c4
# only. XE2 turns its drains away from c4, so no ENB track runs past DET
# there. The spacer on the left keeps the clock inverter beside its clock
# column, and the right logic is pulled in by 0.635 um to keep the output
# column clear of the clock column's via4.

set row_names { N1 N2 P1 P2 N3 }
array set row_kind { N1 nmos N2 nmos P1 pmos P2 pmos N3 nmos }

set comparator_rows {
    N1 {
        half {
            { VSS XTA SA XTA VSS XTA SA }
            { VSS XDM VSS }
            { DX XA1 SA XA2 DY XA2 SA XA1 DX }
        }
        centre { { VSS XDM VSS } }
        down { VSS }
    }
    N2 {
        half {
            { N1 XIN1 VSS } { VDDA XVX DX } { DX XIX X }
            { g+ N XNY QN } -0.9 { g+ QN XMLX LT } { g+ LT XMT VSS }
        }
        centre 0.4
    }
    P1 {
        half {
            { N1 XJN1 VDDA } { QN XRQN VDDA } { N XRN VDDA }
            { VDDA XRX X } { g- N XPY VDDA } 1.5 { g- CLK XDX DET }
        }
        centre 3.0
        shift { DET 1.1 CLK -1.0 }
        trim { XDX 20 XDY 20 XRX 40 XRY 40 }
    }
    P2 {
        gates down
        left { { CLKB XCKP VDDA } 3.155 }
        half { 0.73 { VDDA XHQP Q } }
        centre { 3.69 { g+ VDDA XE1P DETB } 0.89 }
        right { -1.235 { g+ VDDA XE2P ENB } { VDDA XE3P EN } { VDDA XOP OUT } }
    }
    N3 {
        gates up
        left { { CLKB XCKN VSS } 3.155 }
        half { { Q XRST VSS } { VSS XHQN Q } }
        centre { 0.67 { VSS XDR DET } { g- VSS XE1N DETB } { DET XKD VSS } }
        right { -1.235 { g- VSS XE2N ENB } { VSS XE3N EN } { VSS XON OUT } }
    }
}

set bias_rows {
    N1 {
        core {
            { IREF XRD VSS XSNK R00 XSNK VSS XSNK R00 XSNK VSS XSNK R00 XSNK VSS
              XSNK R00 XSNK VSS XSNK R00 XSNK VSS }
        }
    }
    N2 {
        core {
            { OTS XOT VSS } { VSS XBM PB }
            { OTM XOM OTS XOC GATE XOC OTS XOM OTM }
            { VBN XBV VSS XBV VBN XBV VSS XBV VBN XBV VSS XBV VBN XBV VSS XBV VBN }
            { VSS XPDN PDB } { IREF XOFR VSS } { VSS XOFV VBN }
        }
    }
    P1 {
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
set logic_gap       7.0
set track_pitch     0.68
set track_width     0.34
set column_pitch    0.7
set column_width    0.34
set stub_width      0.28
set crossover_reach 0.4
set side_columns    { VSS 0.6 VDDA 1.3 }
set cap_centre_y    11.51
set vss_rail        { 22.5 23.5 }
set band_base       24.2

# Global tracks under the comparators, bottom to top. A dash leaves a track
# empty, so the inputs couple less to each other and to the tail bias.
set band_nets { VBN - R00 R01 R02 R03 R04 R05 R06 R07 R08 R09 R10 R11 R12 R13 R14 - INN - - INP }

# Global tracks over the top row. The keeper's VBN is taken from here.
set top_nets { VBN VSS }

# The clock runs on a met5 strip above the top tracks, over bare field with
# only the output columns under it. At 3 um wide the 800 um run is about
# 8 Ohm, which the detectors' source current at each decision needs.
set clock_width     3.0
set clock_clearance 1.5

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

# A single finger, its gate contacted at one end only. A trim keeps the
# strips' contacts and met1 to that share of the strip at the end away from
# the gate contact.
proc mos_cell {model w l way {trim 100}} {
    if {$way eq "up"} { set ends {topc 1 botc 0} } else { set ends {topc 0 botc 1} }
    if {$trim < 100} {
        if {$way eq "up"} { set anchor + } else { set anchor - }
        lappend ends viasrc $anchor$trim viadrn $anchor$trim
    }
    return [generated sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 0 {*}$ends]
}

# The generator centres a one-sided cell on its outline, not on its
# diffusion, so each cell's diffusion centre is measured once and placed on
# the row's centre line.
proc diffusion_centre {cell} {
    global diffusion_y
    if {![info exists diffusion_y($cell)]} {
        set top [cellname list self]
        load $cell
        box values -100000 -100000 100000 100000
        select area ndiff,pdiff
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load $top
        set diffusion_y($cell) [expr {($y1 + $y2) / 2.0 * [cif scale out]}]
    }
    return $diffusion_y($cell)
}

proc cap_cell {side} {
    return [generated sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
# A finger of length l takes l + 0.29 between strip centres, and a stack is
# 0.29 longer than its fingers. Strips are contacted at the end that faces
# their channel, at the narrower neighbour's end, so that a stack and its
# mirror image put their vias alike. A gate is contacted only at the end that
# faces its channel, w/2 + 0.275 (nmos) or w/2 + 0.32 (pmos) from the row
# centre.
proc row_stacks {parts} {
    array set part {left {} half {} centre {} right {} core {}}
    array set part $parts
    set core $part(core)
    foreach stack $part(half) { lappend core $stack }
    foreach item $part(centre) { lappend core $item }
    foreach stack [lreverse $part(half)] { lappend core [mirror_stack $stack] }
    return [list $part(left) $core $part(right)]
}

proc is_spacer {stack} { return [string is double -strict $stack] }

proc finger_counts {rows} {
    set counts [dict create]
    foreach {row parts} $rows {
        foreach stack [concat {*}[row_stacks $parts]] {
            if {[is_spacer $stack]} continue
            set body [stack_body $stack]
            foreach {net name} [lrange $body 0 end-1] { dict incr counts $name }
        }
    }
    return $counts
}

proc stack_length {stack} {
    global device
    if {[is_spacer $stack]} { return $stack }
    set length 0.29
    foreach {net name} [lrange [stack_body $stack] 0 end-1] {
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

proc channel_of {row way} {
    global row_names
    set index [lsearch $row_names $row]
    if {$way eq "up"} { incr index }
    return c$index
}

# fingers {model w l x way trim} and pins {channel net x offset role way} of one row
proc plan_row {row parts centre counts} {
    global device stack_gap logic_gap row_kind dummies
    array set part {up {} down {} gates {} shift {} trim {}}
    array set part $parts
    foreach way {up down} {
        foreach net $part($way) { lappend part($way) [mirrored $net] }
    }
    lassign [row_stacks $parts] left core right

    set core_left [expr {$centre - [side_length $core] / 2.0}]
    set core_right [expr {$centre + [side_length $core] / 2.0}]
    set starts {}
    set x $core_left
    foreach stack $core {
        lappend starts $x $stack
        set x [expr {$x + [stack_length $stack] + $stack_gap}]
    }
    set x [expr {$core_right + $logic_gap}]
    foreach stack $right {
        lappend starts $x $stack
        set x [expr {$x + [stack_length $stack] + $stack_gap}]
    }
    set x [expr {$core_left - $logic_gap + $stack_gap}]
    foreach stack [lreverse $left] {
        set x [expr {$x - $stack_gap - [stack_length $stack]}]
        lappend starts $x $stack
    }

    if {$row_kind($row) eq "nmos"} {
        set row_gates down; set gate_offset 0.275
    } else {
        set row_gates up; set gate_offset 0.32
    }
    if {$part(gates) ne {}} { set row_gates $part(gates) }

    set fingers {}
    set pins {}
    foreach {x stack} $starts {
        if {[is_spacer $stack]} continue
        set gate_way $row_gates
        switch [stack_mark $stack] { g+ { set gate_way up } g- { set gate_way down } }
        set strip_way [dict get {up down down up} $gate_way]
        set stack [stack_body $stack]
        set strip [expr {$x + 0.145}]
        set strips {}
        for {set i 1} {$i < [llength $stack]} {incr i 2} {
            set left_net [lindex $stack [expr {$i - 1}]]
            set name [lindex $stack $i]
            set right_net [lindex $stack [expr {$i + 1}]]
            lassign $device($name) model drain gate source w l m
            if {[lsort [list $left_net $right_net]] ne [lsort [list $drain $source]]} {
                error "$name sits between $left_net and $right_net, not between $drain and $source"
            }
            if {$name ni $dummies} { set w [expr {$w * $m / double([dict get $counts $name])}] }
            set pitch [expr {$l + 0.29}]
            set centre_x [expr {$strip + $pitch / 2.0}]
            set way $gate_way
            if {$gate in $part(up)} { set way up } elseif {$gate in $part(down)} { set way down }
            if {$way eq "up"} { set sign 1 } else { set sign -1 }
            set pad [expr {$w / 2.0 + $gate_offset}]
            set trim 100
            if {[dict exists $part(trim) $name]} { set trim [dict get $part(trim) $name] }
            lappend fingers [list $model $w $l $centre_x $way $trim]
            lappend pins [list [channel_of $row $way] $gate $centre_x [expr {$sign * $pad}] gate $way]
            lappend strips [list $left_net $strip $w]
            set strip [expr {$strip + $pitch}]
            lappend strips [list $right_net $strip $w]
        }
        # a strip shared by two fingers is listed twice; keep the narrower
        set merged {}
        foreach item $strips {
            lassign $item net strip_x w
            if {[llength $merged] && abs([lindex $merged end 1] - $strip_x) < 0.001} {
                set w [expr {min($w, [lindex $merged end 2])}]
                set merged [lreplace $merged end end [list $net $strip_x $w]]
            } else {
                lappend merged $item
            }
        }
        foreach item $merged {
            lassign $item net strip_x w
            set way $strip_way
            if {$net in $part(up)} { set way up } elseif {$net in $part(down)} { set way down }
            if {$way eq "up"} { set sign 1 } else { set sign -1 }
            set via_x $strip_x
            if {[dict exists $part(shift) $net]} {
                set jog [dict get $part(shift) $net]
                if {$strip_x < $centre} { set via_x [expr {$strip_x + $jog}] } else { set via_x [expr {$strip_x - $jog}] }
            }
            lappend pins [list [channel_of $row $way] $net $via_x [expr {$sign * ($w / 2.0 - 0.18)}] sd $way $strip_x]
        }
    }
    return [list $fingers $pins]
}

# A block is planned in its own x. Each pin goes to a track of the channel
# below or above its row; channel ci lies under row i. A split channel keeps
# the tracks of the row below under those of the row above, so that their
# stubs never meet, and a net in both halves gets a column.
proc plan_block {block rows width split} {
    global plan
    set counts [finger_counts $rows]
    set plan($block,rows) {}
    set plan($block,channels) {}
    foreach {row parts} $rows {
        lassign [plan_row $row $parts [expr {$width / 2.0}] $counts] fingers pins
        lappend plan($block,rows) $row
        set plan($block,$row,fingers) $fingers
        set named {}
        foreach pin $pins {
            lassign $pin channel net x offset role way strip_x
            if {$channel in $split} {
                if {$way eq "up"} { append channel .lower } else { append channel .upper }
            }
            lappend named [list $channel $net $x $offset $role $way $strip_x]
            if {$channel ni $plan($block,channels)} { lappend plan($block,channels) $channel }
            if {![info exists plan($block,$channel,nets)]} { set plan($block,$channel,nets) {} }
            if {$net ni $plan($block,$channel,nets)} { lappend plan($block,$channel,nets) $net }
        }
        set plan($block,$row,pins) $named
    }
    set plan($block,width) $width
    set plan($block,columns) {}
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# A net that leaves its channel rises on a met4 column. Columns sit on a
# 0.7 um grid about the block's centre line, and no column crosses a
# capacitor but its own. Columns under the lowest row (zone low) and over it
# (zone high) may share a slot. A column joins its net's tracks in the
# channels it lists (all of them if none) and the far ends that the drawing
# gives its tag.
proc add_column {block net x {channels all} {tag ""}} {
    global plan
    if {$tag eq ""} { set tag $net }
    lappend plan($block,columns) [list $net $x $channels $tag]
}

proc slot_x {block k} {
    global plan column_pitch
    return [expr {$plan($block,width) / 2.0 + $k * $column_pitch}]
}

proc slot_free {block k keep_out zone} {
    global plan
    set x [slot_x $block $k]
    if {![info exists plan($block,used,$zone)]} { set plan($block,used,$zone) {} }
    if {$x < 2.0 || $x > $plan($block,width) - 2.0 || $k in $plan($block,used,$zone)} { return 0 }
    foreach {from to} $keep_out { if {$x > $from && $x < $to} { return 0 } }
    return 1
}

# takes the free slot nearest to want, and its mirror image too if asked
proc take_slot {block want keep_out zone {mirrored 0}} {
    global plan
    set best ""
    for {set k -40} {$k <= 40} {incr k} {
        if {![slot_free $block $k $keep_out $zone]} continue
        if {$mirrored && ($k == 0 || ![slot_free $block [expr {-$k}] $keep_out $zone])} continue
        set x [slot_x $block $k]
        if {$best eq "" || abs($x - $want) < abs($best - $want)} {
            set best $x
            set best_k $k
        }
    }
    if {$best eq ""} { error "no free column near $want in $block" }
    lappend plan($block,used,$zone) $best_k
    if {$mirrored} { lappend plan($block,used,$zone) [expr {-$best_k}] }
    return $best
}

proc pin_mean {block net {channels all}} {
    global plan
    set xs {}
    foreach row $plan($block,rows) {
        foreach pin $plan($block,$row,pins) {
            lassign $pin channel pin_net x
            if {$pin_net eq $net && ($channels eq "all" || $channel in $channels)} { lappend xs $x }
        }
    }
    if {$xs eq {}} { return [expr {$plan($block,width) / 2.0}] }
    return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}

# every net in more than one channel, or named in extra, gets a column
proc place_free_columns {block keep_out extra} {
    global plan
    set needed $extra
    foreach channel $plan($block,channels) {
        foreach net $plan($block,$channel,nets) { lappend seen($net) $channel }
    }
    foreach net [array names seen] {
        if {[llength $seen($net)] > 1 && $net ni $needed} { lappend needed $net }
    }
    foreach column $plan($block,columns) {
        set needed [lsearch -all -inline -not -exact $needed [lindex $column 0]]
    }
    foreach net [lsort $needed] {
        add_column $block $net [take_slot $block [pin_mean $block $net] $keep_out all]
    }
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# A channel's tracks are given bottom to top. A|B shares a track, A wholly
# left of B; for a mirrored pair that puts each net on its own half, so both
# see the same neighbours. A~B takes two tracks for a mirrored pair that has
# pins on both halves: A runs on the lower track on the left and the upper on
# the right, B the other way, and they cross at the centre line. A/ is a net
# that the mirror keeps, drawn in two halves with a gap at the centre line.
# Where no order is given, signals come first and supplies last.
proc arrange_tracks {block orders} {
    global plan
    array set order $orders
    foreach channel $plan($block,channels) {
        set nets $plan($block,$channel,nets)
        set rows {}
        if {[info exists order($channel)]} {
            foreach entry $order($channel) {
                if {$entry eq "-"} {
                    lappend rows {}
                } elseif {[string index $entry end] eq "/"} {
                    set net [string range $entry 0 end-1]
                    set plan($block,$channel,halved,$net) 1
                    lappend rows [list $net]
                } elseif {[string first ~ $entry] > 0} {
                    lassign [split $entry ~] a b
                    set lower [llength $rows]
                    set plan($block,$channel,twist,$a) [list $lower [expr {$lower + 1}]]
                    set plan($block,$channel,twist,$b) [list [expr {$lower + 1}] $lower]
                    set plan($block,$channel,twisted) [list $a $b $lower]
                    lappend rows [list $a $b] [list $b $a]
                } else {
                    lappend rows [split $entry |]
                }
            }
            set listed [lsort -unique [concat {*}$rows]]
            foreach net $nets {
                if {$net ni $listed} { error "the tracks of $block $channel leave out $net" }
            }
        } else {
            set supplies {}
            foreach net $nets {
                if {$net in {VSS VDDA}} { lappend supplies [list $net] } else { lappend rows [list $net] }
            }
            set rows [concat $rows [lsort $supplies]]
        }
        set plan($block,$channel,rows) $rows
        set index 0
        foreach row $rows {
            foreach net $row {
                if {![info exists plan($block,$channel,track,$net)]} {
                    set plan($block,$channel,track,$net) $index
                }
            }
            incr index
        }
    }

    # the upper half of a split channel starts over the lower one
    foreach channel $plan($block,channels) {
        set plan($block,$channel,base) [lindex [split $channel .] 0]
        set plan($block,$channel,offset) 0
        if {[string match *.upper $channel] && [info exists plan($block,[lindex [split $channel .] 0].lower,rows)]} {
            set plan($block,$channel,offset) [llength $plan($block,[lindex [split $channel .] 0].lower,rows)]
        }
    }
}

proc part_of {block channel net x} {
    global plan
    if {![info exists plan($block,$channel,twist,$net)] && ![info exists plan($block,$channel,halved,$net)]} {
        return all
    }
    if {$x < $plan($block,width) / 2.0} { return left } else { return right }
}

# the track of a net at x; a twisted net changes track at the centre line
proc track_index {block channel net x} {
    global plan
    if {[info exists plan($block,$channel,twist,$net)]} {
        lassign $plan($block,$channel,twist,$net) left right
        if {$x < $plan($block,width) / 2.0} { set index $left } else { set index $right }
    } else {
        set index $plan($block,$channel,track,$net)
    }
    return [expr {$index + $plan($block,$channel,offset)}]
}

# Stubs that would overlap: two pins of one row a channel shares, too close
# together, or a pin from below whose track is not under that of a pin from
# above at the same place. Pins near a crossing must not pass its tracks.
proc check_stubs {block} {
    global plan crossover_reach
    set centre [expr {$plan($block,width) / 2.0}]
    set all {}
    foreach row $plan($block,rows) {
        foreach pin $plan($block,$row,pins) {
            lassign $pin channel net x offset role way
            lappend all [list $row $channel $net $x $way [track_index $block $channel $net $x]]
        }
    }
    set count [llength $all]
    set problems {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $all $i] row channel net x way index
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $all $j] other_row other_channel other_net other_x other_way other_index
            if {$channel ne $other_channel || $net eq $other_net || abs($x - $other_x) >= 0.42} continue
            if {$row eq $other_row} {
                lappend problems "$row: stubs of $net and $other_net at $x and $other_x meet"
            }
            if {$way eq "up"} { set below $index; set above $other_index } else { set below $other_index; set above $index }
            if {$below >= $above} {
                lappend problems "$channel: the stubs of $net at $x and $other_net at $other_x cross"
            }
        }
        if {[info exists plan($block,$channel,twisted)] && abs($x - $centre) < $crossover_reach + 0.9} {
            set lower [expr {[lindex $plan($block,$channel,twisted) 2] + $plan($block,$channel,offset)}]
            if {($way eq "up" && $index >= $lower) || ($way eq "down" && $index <= $lower + 1)} {
                lappend problems "$channel: the stub of $net at $x passes the crossing"
            }
        }
    }
    if {$problems ne {}} { error "$block: [join $problems {; }]" }
}

# ----------------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------------
plan_block unit $comparator_rows $unit_width { c3 }
plan_block bias $bias_rows $bias_width { c0 c1 c2 c3 c4 c5 }

# The DX capacitor sits left of the pmos row and DY mirrored on the right,
# each under its own column. A MIM cell's plate is centred 0.73 um left of
# the cell (right, when mirrored).
set small_caps {}
set x 2.2
foreach name {XCDX} {
    set half [expr {[lindex $capacitor($name) 1] / 2.0 + 0.93}]
    set x [expr {$x + $half}]
    lappend small_caps $name $x
    set x [expr {$x + $half + 0.4}]
}
set cap_keep_out [list 2.0 [expr {$x + 0.3}] [expr {$unit_width - $x - 0.3}] [expr {$unit_width - 2.0}]]
foreach {name x} $small_caps {
    set image [mirrored $name]
    lappend small_caps $image [expr {$unit_width - $x}]
    set net [lindex $capacitor($name) 0]
    add_column unit $net [expr {$x - 0.73}] c2
    add_column unit [mirrored $net] [expr {$unit_width - $x + 0.73}] c2
}
foreach {net x} $side_columns {
    add_column unit $net $x
    add_column unit $net [expr {$unit_width - $x}]
    add_column bias $net $x
    add_column bias $net [expr {$bias_width - $x}]
}

# Two tap capacitor units side by side, each reached by its own column.
set tap_cap_half [expr {$tap_cap_side / 2.0 + 0.93}]
set tap_caps [list [expr {$unit_width / 2.0 - $tap_cap_half - 0.2}] [expr {$unit_width / 2.0 + $tap_cap_half + 0.2}]]
set tap_columns {}
foreach x $tap_caps { lappend tap_columns [take_slot unit [expr {$x - 0.73}] $cap_keep_out low] }

# Columns of the comparator. Nets that the mirror keeps rise on a pair of
# columns, so that both halves see them alike. Slots -4 to 4 stay free, so
# that no column passes near a crossing at the centre line. DET's short pair
# at slots 2 is the exception, because it rises only from c3.lower to c4 and
# stays 0.66 um clear of the crossing's met4.
proc take_fixed_slot {block k zone} {
    global plan
    if {![info exists plan($block,used,$zone)]} { set plan($block,used,$zone) {} }
    if {$k in $plan($block,used,$zone)} { error "slot $k of $block is taken twice" }
    lappend plan($block,used,$zone) $k
    return [slot_x $block $k]
}

proc column_pair {net k channels} {
    global unit_width
    set x [take_fixed_slot unit [expr {-$k}] high]
    take_fixed_slot unit $k high
    add_column unit $net $x $channels
    add_column unit [mirrored $net] [expr {$unit_width - $x}] $channels
}

lappend plan(unit,used,high) -4 -3 -1 0 1 3 4
foreach {net k} { DET 2 N1 6 DX 7 QN 8 N 9 ENB 10 EN 12 Q 13 } { column_pair $net $k all }

# A VSS column between the enable columns, from the VSS track of c1 to that
# of c4. Without it the two columns face each other over 40 um, and the
# enable hand-over sees the coupling twice.
foreach k { -11 11 } {
    add_column unit VSS [take_fixed_slot unit $k high] { c1 c2 c4 } VSS.shield
}
foreach net { INP REFP VBN } {
    set x [take_slot unit [pin_mean unit $net c0] $cap_keep_out low 1]
    if {$x > $unit_width / 2.0} { set x [expr {$unit_width - $x}] }
    add_column unit $net $x c0
    add_column unit [mirrored $net] [expr {$unit_width - $x}] c0
}

# The clock comes down on a pair of columns outboard of the reset devices,
# and the left one also feeds the clock inverter. The reset track is broken
# at the centre line, where DET rises between its halves.
column_pair CLK 24 c3.lower
lset plan(unit,columns) end-1 2 { c3.lower c3.upper c5 }

# The logic's own nets rise on single columns in the top rows, clear of the
# capacitors. DETB gets a fixed slot, because the nearest free one lies
# beside P1's column.
add_column unit DETB [take_fixed_slot unit 14 high]
foreach {net channels tag} { CLKB all CLKB OUT c4 OUT VBN c5 VBN.top } {
    add_column unit $net [take_slot unit [pin_mean unit $net $channels] {} high] $channels $tag
}

place_free_columns bias {} { R00 R07 R14 VBN IREF PD VCM VSS VDDA }

# Track orders of the comparator, first track at the bottom. The inputs and
# the integration nodes keep to the lower channels, the clock and the logic
# to the upper ones, with supply tracks between.
set comparator_tracks {
    c0       { VBN VSS REFP|REFN INP|INN }
    c1       { SA|SB DX~DY VSS ENB LT QN|QP N|P EN }
    c2       { ENB VSS DX|DY X|Y N1|P1 QN|QP VDDA P~N }
    c3.lower { CLK/ - N|P VDDA DET }
    c3.upper { CLK DETB ENB QB~Q VDDA }
    c4       { VDDA CLKB EN VSS Q|QB DET OUT DETB }
    c5       { N1|P1 VSS ENB VBN CLKB|DETB QB~Q CLK }
}

# Tracks of these nets keep their own extent in the top rows; every other
# track of the comparator also spans the mirror image of its partner's, so
# that the hold latch sees the logic alike from both sides.
set unmirrored_tracks {
    c3.upper { CLK DETB }
    c4       { CLKB DETB OUT }
    c5       { CLK CLKB DETB VBN }
}

arrange_tracks unit $comparator_tracks
arrange_tracks bias {}
check_stubs unit

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Bottom to top: the tap capacitors with the ladder under them, the VSS plate
# rail, the global tracks, then each row between its channels, and the global
# tracks on top. Track counts and row heights are the larger of the two
# blocks', so rails, rows and wells line up.
set index 0
foreach net $band_nets {
    if {$net ne "-"} { set band_y($net) [expr {$band_base + $index * $track_pitch}] }
    incr index
}
set y [expr {$band_base + ($index - 1) * $track_pitch + 0.5}]

proc channel_tracks {base} {
    global plan
    set count 0
    foreach block {unit bias} {
        set tracks 0
        foreach channel $plan($block,channels) {
            if {[lindex [split $channel .] 0] eq $base} {
                set tracks [expr {$tracks + [llength $plan($block,$channel,rows)]}]
            }
        }
        set count [expr {max($count, $tracks)}]
    }
    return $count
}

proc row_width {row} {
    global plan
    set widest 0
    foreach block {unit bias} {
        if {![info exists plan($block,$row,fingers)]} continue
        foreach finger $plan($block,$row,fingers) { set widest [expr {max($widest, [lindex $finger 1])}] }
    }
    return $widest
}

proc add_channel {channel} {
    global y channel_y track_pitch
    set channel_y($channel) [expr {$y + 0.34}]
    set y [expr {$y + 0.68 + max(0, [channel_tracks $channel] - 1) * $track_pitch + 0.3}]
}

# tap strip of each row: p below N1 and N2, n above P1 (P2 shares its well),
# p above N3
array set row_tap { N1 below N2 below P1 above P2 none N3 above }
set index 0
foreach row $row_names {
    set w [row_width $row]
    add_channel c$index
    switch "$row_kind($row) $row_tap($row)" {
        "nmos below" {
            set tap_y($row) [expr {$y + 0.4}]
            set row_y($row) [expr {$tap_y($row) + 0.8 + $w / 2.0 + 0.44}]
            set y [expr {$row_y($row) + $w / 2.0 + 0.44 + 0.3}]
        }
        "nmos above" {
            set row_y($row) [expr {$y + $w / 2.0 + 0.44}]
            set tap_y($row) [expr {$row_y($row) + $w / 2.0 + 0.8}]
            set y [expr {$tap_y($row) + 0.445 + 0.4}]
        }
        "pmos above" {
            set row_y($row) [expr {$y + $w / 2.0 + 0.485}]
            set tap_y($row) [expr {$row_y($row) + $w / 2.0 + 0.485 + 0.4}]
            set y [expr {$tap_y($row) + 0.445 + 0.4}]
        }
        "pmos none" {
            set row_y($row) [expr {$y + $w / 2.0 + 0.485}]
            set y [expr {$row_y($row) + $w / 2.0 + 0.485 + 0.3}]
        }
    }
    incr index
}
add_channel c$index
set well [list [expr {$row_y(P1) - [row_width P1] / 2.0 - 0.8}] \
    [expr {$row_y(P2) + [row_width P2] / 2.0 + 0.8}]]

set index 0
foreach net $top_nets {
    set top_y($net) [expr {$y + 0.34 + $index * $track_pitch}]
    incr index
}
set y [expr {$y + 0.34 + ($index - 1) * $track_pitch + $track_width / 2.0 + $clock_clearance}]
set clock_y [expr {$y + $clock_width / 2.0}]
set top_edge [expr {$y + $clock_width + 0.5}]
set array_width [expr {$bias_width + $units * $unit_width}]

proc track_y {block channel net x} {
    global plan channel_y track_pitch
    return [expr {$channel_y($plan($block,$channel,base)) + [track_index $block $channel $net $x] * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Drawing a block
# ----------------------------------------------------------------------------
# ends gives, for each column tag, the far ends of its columns besides their
# tracks: a global track, a via stack down to a tap strip, the met5 clock
# strip, or an open end.
proc draw_block {block x0 ends {unmirrored {}}} {
    global plan row_y channel_y track_pitch track_width column_width stub_width crossover_reach

    set width $plan($block,width)
    set centre [expr {$width / 2.0}]

    # devices
    foreach row $plan($block,rows) {
        foreach finger $plan($block,$row,fingers) {
            lassign $finger model w l x way trim
            set cell [mos_cell $model $w $l $way $trim]
            place $cell [expr {$x0 + $x}] [expr {$row_y($row) - [diffusion_centre $cell]}]
        }
    }

    # track extents, a twisted net in two parts
    array set span {}
    foreach row $plan($block,rows) {
        foreach pin $plan($block,$row,pins) {
            lassign $pin channel net x
            lappend span($channel,$net,[part_of $block $channel $net $x]) $x
        }
    }
    foreach column $plan($block,columns) {
        lassign $column net x channels
        foreach channel $plan($block,channels) {
            if {$channels ne "all" && $channel ni $channels} continue
            if {$net in $plan($block,$channel,nets)} {
                lappend span($channel,$net,[part_of $block $channel $net $x]) $x
            }
        }
    }
    foreach key [array names span] {
        set extent($key) [list [lowest $span($key)] [highest $span($key)]]
    }
    if {$block eq "unit"} {
        array set keep $unmirrored
        foreach key [array names span] {
            lassign [split $key ,] channel net part
            if {[info exists keep($channel)] && $net in $keep($channel)} continue
            set image [join [list $channel [mirrored $net] [dict get {all all left right right left} $part]] ,]
            if {![info exists span($image)]} continue
            lassign $extent($key) low high
            set low [expr {min($low, $width - [highest $span($image)])}]
            set high [expr {max($high, $width - [lowest $span($image)])}]
            if {abs($low - [lindex $extent($key) 0]) > 0.001 || abs($high - [lindex $extent($key) 1]) > 0.001} {
                puts "mirror extends $net in $channel ($part) to $low $high"
            }
            set extent($key) [list $low $high]
        }
    }

    # stubs from contacts to tracks
    foreach row $plan($block,rows) {
        foreach pin $plan($block,$row,pins) {
            lassign $pin channel net x offset role way strip_x
            set y [track_y $block $channel $net $x]
            set pin_y [expr {$row_y($row) + $offset}]
            if {$strip_x ne "" && abs($strip_x - $x) > 0.001} {
                paint_rect m1 [expr {$x0 + min($x, $strip_x) - 0.13}] [expr {$pin_y - 0.13}] \
                    [expr {$x0 + max($x, $strip_x) + 0.13}] [expr {$pin_y + 0.13}]
            }
            set x [expr {$x0 + $x}]
            if {$role eq "sd"} { via via1 $x $pin_y y } else { via via1 $x $pin_y x }
            paint_rect m2 [expr {$x - $stub_width / 2.0}] [expr {min($pin_y, $y)}] \
                [expr {$x + $stub_width / 2.0}] [expr {max($pin_y, $y)}]
            via via2 $x $y
        }
    }

    # columns
    foreach column $plan($block,columns) {
        lassign $column net x channels tag
        set ys {}
        foreach channel $plan($block,channels) {
            if {$channels ne "all" && $channel ni $channels} continue
            if {![info exists span($channel,$net,[part_of $block $channel $net $x])]} continue
            set y [track_y $block $channel $net $x]
            via via3 [expr {$x0 + $x}] $y
            lappend ys $y
        }
        set far {}
        if {[dict exists $ends $tag]} { set far [dict get $ends $tag] }
        foreach {kind y} $far {
            lappend ys $y
            switch $kind {
                track { via via3 [expr {$x0 + $x}] $y }
                stack { via_stack [expr {$x0 + $x}] $y }
                strip { centred via4 [expr {$x0 + $x}] $y 1.18 1.18 }
            }
        }
        if {[llength $ys] < 2} { error "the column of $net in $block at $x reaches one point only" }
        paint_rect m4 [expr {$x0 + $x - $column_width / 2.0}] [expr {[lowest $ys] - 0.165}] \
            [expr {$x0 + $x + $column_width / 2.0}] [expr {[highest $ys] + 0.165}]
    }

    # tracks; a twisted part stops at its crossing
    foreach key [array names extent] {
        lassign [split $key ,] channel net part
        lassign $extent($key) low high
        set low [expr {$low - 0.25}]
        set high [expr {$high + 0.25}]
        if {[info exists plan($block,$channel,halved,$net)]} {
            set x $low
        } elseif {$part eq "left"} {
            set high [expr {$centre - $crossover_reach}]
            set x $low
        } elseif {$part eq "right"} {
            set low [expr {$centre + $crossover_reach}]
            set x $high
        } else {
            set x $low
        }
        # a track that only joins a stub to its column still needs met3's
        # minimum area
        if {$high - $low < 0.72} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - 0.36}]
            set high [expr {$middle + 0.36}]
        }
        set y [track_y $block $channel $net $x]
        paint_rect m3 [expr {$x0 + $low}] [expr {$y - $track_width / 2.0}] \
            [expr {$x0 + $high}] [expr {$y + $track_width / 2.0}]
    }

    # Crossings at the centre line. The first net of a pair changes track on
    # met2, the second on met4 along the mirror image of the same path.
    foreach channel $plan($block,channels) {
        if {![info exists plan($block,$channel,twisted)]} continue
        set lower [expr {[lindex $plan($block,$channel,twisted) 2] + $plan($block,$channel,offset)}]
        set low_y [expr {$channel_y($plan($block,$channel,base)) + $lower * $track_pitch}]
        set high_y [expr {$low_y + $track_pitch}]
        set left [expr {$x0 + $centre - $crossover_reach}]
        set right [expr {$x0 + $centre + $crossover_reach}]
        via via2 $left $low_y
        paint_rect m2 [expr {$left - 0.14}] [expr {$low_y - 0.14}] [expr {$right + 0.14}] [expr {$low_y + 0.14}]
        paint_rect m2 [expr {$right - 0.14}] [expr {$low_y - 0.14}] [expr {$right + 0.14}] $high_y
        via via2 $right $high_y
        via via3 $right $low_y
        paint_rect m4 [expr {$left - 0.165}] [expr {$low_y - 0.165}] [expr {$right + 0.165}] [expr {$low_y + 0.165}]
        paint_rect m4 [expr {$left - 0.165}] [expr {$low_y - 0.165}] [expr {$left + 0.165}] [expr {$high_y + 0.165}]
        via via3 $left $high_y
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
              stack [expr {$tap_y(N1) + 0.3}] stack [expr {$tap_y(N2) + 0.3}] \
              stack [expr {$tap_y(N3) + 0.3}] track $top_y(VSS)] \
    VDDA [list stack [expr {$tap_y(P1) + 0.3}]]]

# span sink, servo and tail bias
set ends $supply_ends
foreach net { R00 R07 R14 } { lappend ends $net [list track $band_y($net)] }
lappend ends VBN [list track $band_y(VBN) track $top_y(VBN)]
foreach net { IREF PD VCM } { lappend ends $net [list open 0.3] }
draw_block bias 0 $ends
foreach column $plan(bias,columns) {
    lassign $column net x
    if {$net in { IREF PD VCM }} {
        pin_label $net m4 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] 0.6
    }
}

# comparator units
set cap_y $row_y(P1)
for {set k 1} {$k <= $units} {incr k} {
    set x0 [expr {$bias_width + ($k - 1) * $unit_width}]
    set refp [format R%02d [expr {$k - 1}]]
    set refn [format R%02d [expr {15 - $k}]]

    set ends $supply_ends
    dict lappend ends VSS track $cap_y
    foreach net { INP INN } { lappend ends $net [list track $band_y($net)] }
    lappend ends VBN [list track $band_y(VBN)] VBN.top [list track $top_y(VBN)]
    lappend ends CLK [list strip $clock_y]
    lappend ends REFP [list track $band_y($refp)] REFN [list track $band_y($refn)]
    lappend ends OUT [list open [expr {$top_edge - 0.3}]]
    foreach net { DX DY } { lappend ends $net [list open $cap_y] }
    draw_block unit $x0 $ends $unmirrored_tracks

    # output pin at the top edge
    foreach column $plan(unit,columns) {
        lassign $column net x
        if {$net eq "OUT"} {
            set x [expr {$x0 + $x}]
            pin_label T$k m4 [expr {$x - 0.17}] [expr {$top_edge - 0.6}] [expr {$x + 0.17}] $top_edge
        }
    }

    # hand-over capacitors on one met3 plate a side, tied to the VSS columns
    foreach {name x} $small_caps {
        if {$x < $unit_width / 2.0} { set orientation 0 } else { set orientation h }
        place [cap_cell [lindex $capacitor($name) 1]] [expr {$x0 + $x}] $cap_y $orientation
    }
    set inner [expr {[lindex $small_caps 1] + [lindex $capacitor(XCDX) 1] / 2.0 + 0.93}]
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
foreach row $row_names {
    switch "$row_kind($row) $row_tap($row)" {
        "nmos below" - "nmos above" { tap_strip p 0.3 [expr {$array_width - 0.3}] $tap_y($row) }
        "pmos above" { tap_strip n 0.3 [expr {$array_width - 0.3}] $tap_y($row) }
    }
}
paint_rect nwell 0 [lindex $well 0] $array_width [lindex $well 1]
paint_rect m3 0 [lindex $vss_rail 0] $array_width [lindex $vss_rail 1]
foreach net [array names band_y] {
    paint_rect m3 0 [expr {$band_y($net) - $track_width / 2.0}] $array_width [expr {$band_y($net) + $track_width / 2.0}]
}
foreach net [array names top_y] {
    paint_rect m3 0 [expr {$top_y($net) - $track_width / 2.0}] $array_width [expr {$top_y($net) + $track_width / 2.0}]
}
paint_rect m5 0 [expr {$clock_y - $clock_width / 2.0}] $array_width [expr {$clock_y + $clock_width / 2.0}]

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
foreach net { INP INN } {
    pin_label $net m3 0.1 [expr {$band_y($net) - 0.1}] 0.5 [expr {$band_y($net) + 0.1}]
}
pin_label CLK m5 0.1 [expr {$clock_y - 0.5}] 1.1 [expr {$clock_y + 0.5}]

# ladder nodes that the testbenches probe
foreach net { R00 R07 R14 } {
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
