# ============================================================================
# cim_core.tcl  Magic layout of the read-out core
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# W is the total width and nf the finger count, as in the schematic. Cover is
# the share of the strip length, at its middle, that carries diffusion
# contacts on the nets listed under partial; every other strip is contacted
# over its full length. A contact strip's fringe to the gates beside it is
# most of the wiring capacitance of these drains.

#   name            model            W      L     nf  drain  gate   source body   cover  partial
set devices {
    {column.M1      nfet_01v8        40     1.8   10  d1c    g1c    VSS    VSS    100    {}}
    {column.M2      nfet_01v8        40     1.8   10  d2c    RBL    VSS    VSS    100    {}}
    {reference.M1   nfet_01v8        80     3.6   20  d1r    g1r    VSS    VSS    100    {}}
    {reference.M2   nfet_01v8        80     3.6   20  d2r    RBLR   VSS    VSS    100    {}}
    {column.M3      nfet_01v8_lvt    48     0.35  4   RBL    VCASC  d1c    VBCI   40     {RBL}}
    {column.M4      nfet_01v8_lvt    48     0.35  4   HZ     VCASC  d2c    VBCO   40     {HZ}}
    {reference.M3   nfet_01v8_lvt    48     0.35  4   RBLR   VCASR  d1r    VBRI   40     {RBLR}}
    {reference.M4   nfet_01v8_lvt    48     0.35  4   VGP    VCASR  d2r    VBRO   40     {VGP}}

    {fold.MP1       pfet_01v8_lvt    180    4     6   VGP    VGP    VDD    VDD    20     {VGP}}
    {fold.MP2       pfet_01v8_lvt    180    4     6   HZ     VGP    VDD    VDD    20     {HZ}}
    {fold.MCU       pfet_01v8_lvt    60     1     4   VSS    GU     HZ     VDD    50     {HZ}}
    {fold.MCL       nfet_01v8_lvt    40     0.35  4   VDD    GL     HZ     VSS    50     {HZ}}
    {fold.MCUS      pfet_01v8_lvt    60     1     4   VSS    GU     VS     VDD    50     {VS}}
    {fold.MCLS      nfet_01v8_lvt    40     0.35  4   VDD    GL     VS     VSS    50     {VS}}
    {fold.MEN       nfet_01v8        4      0.15  1   HZ     EQ     VR     VSS    100    {}}
    {fold.MEP       pfet_01v8_lvt    8      0.35  1   VR     EQB    HZ     VDD    100    {}}
    {fold.MED       pfet_01v8_lvt    3      0.35  1   HZ     EQ     HZ     VDD    100    {}}

    {fold.MT        nfet_01v8        4      2     1   tail   VBN    VSS    VSS    100    {}}
    {fold.MA        nfet_01v8_lvt    4      1     1   na     VGP    tail   VSS    100    {}}
    {fold.MB        nfet_01v8_lvt    4      1     1   VR     VR     tail   VSS    100    {}}
    {fold.ML1       pfet_01v8_lvt    4      1     1   na     na     VDD    VDD    100    {}}
    {fold.ML2       pfet_01v8_lvt    4      1     1   VR     na     VDD    VDD    100    {}}
    {fold.MSU       pfet_01v8        7      7     1   SU     VBP    VDD    VDD    100    {}}
    {fold.MSU2      pfet_01v8        1.5    7     1   SU     VBP    VDD    VDD    100    {}}
    {fold.MKL       pfet_01v8        1.5    7     1   GL     VBP    VDD    VDD    100    {}}
    {fold.MRU       pfet_01v8_lvt    15     1     1   GU     GU     SU     VDD    100    {}}
    {fold.MKU       nfet_01v8        0.42   2     1   GU     VBN    VSS    VSS    100    {}}
    {fold.MSL       nfet_01v8        2      2     1   SL     VBN    VSS    VSS    100    {}}
    {fold.MSL2      nfet_01v8        0.42   2     1   SL     VBN    VSS    VSS    100    {}}
    {fold.MRL       nfet_01v8_lvt    10     0.35  1   GL     GL     SL     VSS    100    {}}

    {latch.TEN      nfet_01v8        4      0.15  1   VS     EQ     VR     VSS    100    {}}
    {latch.TEP      pfet_01v8_lvt    8      0.35  1   VR     EQB    VS     VDD    100    {}}
    {latch.TED      pfet_01v8_lvt    3      0.35  1   VS     EQ     VS     VDD    100    {}}
    {latch.MAT      nfet_01v8        16     2     4   AT     VBN    VSS    VSS    100    {}}
    {latch.MA1      nfet_01v8_lvt    16     1     4   A1     HZ     AT     VSS    40     {A1 AT}}
    {latch.MA2      nfet_01v8_lvt    16     1     4   A2     VS     AT     VSS    40     {A2 AT}}
    {latch.MT       nfet_01v8        8      0.15  2   T      STBD   VSS    VSS    100    {}}
    {latch.M1       nfet_01v8        8      0.5   2   X1     A2     T      VSS    100    {}}
    {latch.M2       nfet_01v8        8      0.5   2   X2     A1     T      VSS    100    {}}
    {latch.M3       nfet_01v8        4      0.3   1   O1     O2     X1     VSS    100    {}}
    {latch.M4       nfet_01v8        4      0.3   1   O2     O1     X2     VSS    100    {}}
    {latch.M5       pfet_01v8        4      0.3   1   O1     O2     VDD    VDD    100    {}}
    {latch.M6       pfet_01v8        4      0.3   1   O2     O1     VDD    VDD    100    {}}
    {latch.MR1      pfet_01v8        1      0.15  1   X1     STBD   VDD    VDD    100    {}}
    {latch.MR2      pfet_01v8        1      0.15  1   X2     STBD   VDD    VDD    100    {}}
    {latch.MR3      pfet_01v8        1      0.15  1   O1     STBD   VDD    VDD    100    {}}
    {latch.MR4      pfet_01v8        1      0.15  1   O2     STBD   VDD    VDD    100    {}}
    {latch.MIP      pfet_01v8        2      0.15  1   STBB   STB    VDD    VDD    100    {}}
    {latch.MIN      nfet_01v8        1      0.15  1   STBB   STB    VSS    VSS    100    {}}
    {latch.MBUFP    pfet_01v8        4      0.15  1   STBD   STBB   VDD    VDD    100    {}}
    {latch.MBUFN    nfet_01v8        2      0.15  1   STBD   STBB   VSS    VSS    100    {}}
    {latch.MIP1     pfet_01v8        2      0.15  1   R1     O1     VDD    VDD    40     {R1 VDD}}
    {latch.MIN1     nfet_01v8        1      0.15  1   R1     O1     VSS    VSS    50     {R1 VSS}}
    {latch.MIP2     pfet_01v8        2      0.15  1   S2     O2     VDD    VDD    40     {S2 VDD}}
    {latch.MIN2     nfet_01v8        1      0.15  1   S2     O2     VSS    VSS    50     {S2 VSS}}
    {latch.MQP1     pfet_01v8        3.36   0.15  1   QA     R1     VDD    VDD    40     {QA VDD}}
    {latch.MQP2     pfet_01v8        3.36   0.15  1   Q      QB     QA     VDD    40     {Q QA}}
    {latch.MQN1     nfet_01v8        1      0.15  1   Q      R1     VSS    VSS    50     {Q VSS}}
    {latch.MQN2     nfet_01v8        1      0.15  1   Q      QB     VSS    VSS    50     {Q VSS}}
    {latch.MBP1     pfet_01v8        3.36   0.15  1   QC     S2     VDD    VDD    40     {QC VDD}}
    {latch.MBP2     pfet_01v8        3.36   0.15  1   QB     Q      QC     VDD    20     {QB QC}}
    {latch.MBN1     nfet_01v8        1      0.15  1   QB     S2     VSS    VSS    30     {QB VSS}}
    {latch.MBN2     nfet_01v8        1      0.15  1   QB     Q      VSS    VSS    30     {QB VSS}}
    {latch.MOP      pfet_01v8        4      0.15  1   DOUT   QB     VDD    VDD    40     {DOUT VDD}}
    {latch.MON      nfet_01v8        2      0.15  1   DOUT   QB     VSS    VSS    50     {DOUT VSS}}
}

# resistors: each R1 drawn upright with its first net at the top; RU and RL
# as two segments of L/2 joined at the bottom, the first net on the top of
# the first segment and the second net on the top of the second; RA1 and
# RA2 as three segments of L/3 on the 5 nm grid, the first net on the top
# of the outer one and the second on the bottom of the inner one
#   name            model                W      L     first  second
set resistors {
    {column.R1      res_high_po_0p69     0.69   1.25  g1c    RBL}
    {reference.R1   res_high_po_0p69     0.69   1.25  g1r    RBLR}
    {fold.RU        res_high_po_0p35     0.35   55    VR     SU}
    {fold.RL        res_high_po_0p35     0.35   55    SL     VR}
    {latch.RA1      res_high_po_0p35     0.35   14    VDD    A1}
    {latch.RA2      res_high_po_0p35     0.35   14    VDD    A2}
}

# MIM capacitors, top plate first. Cover is the share of the top plate
# under its contact and m4: Magic counts m4 over the bottom plate as wiring
# between the plates, 79 fF on CR at full cover.
#   name            W      L      top    bottom  cover
set capacitors {
    {fold.CR        30     30     VR     VSS     20}
    {fold.CGU       20     20     GU     VSS     20}
    {fold.CGL       20     20     GL     VSS     20}
    {latch.CS       8.0    8.0    VS     VSS     20}
}

# mirror primaries, top row left to right: C is one column finger, R two
# reference fingers on a shared drain, D a dummy of reference length. The
# bottom row is the top row turned by 180 degrees, so that every device has
# its centroid at the centre of the array.
set primary_row {D R1 R2 R1 R2 R1 C1 C2 C1 C2 C1 C2 C1 C2 C1 C2 R2 R1 R2 R1 R2 D}

# VS lines across the fold pair, centred on it, lengths in um from the
# first up: they balance the MP2 drain strips on HZ, and are retuned with CS
set vs_lines {30 30}

# fold pair: the strips of each group left to right, three groups between
# n+ tap columns. Three two-finger drain strips of each device cannot share
# a centre, so MP1's outer two are single fingers at the inner group ends
# and MP2 keeps three whole strips on HZ. A finger between two VDD strips
# is a dummy.
set fold_pattern {
    {VDD VDD MP2 VDD MP1}
    {VDD MP1 VDD MP2 VDD MP1 VDD}
    {MP1 VDD MP2 VDD VDD}
}

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------

set rule(m1)        0.17
set rule(m2)        0.20
set rule(m3)        0.30
set rule(m4)        0.30
set rule(tap_gap)   0.34
set rule(pwell_ring) 0.45
set rule(dnwell)     2.3

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
# Coordinates are in Magic's internal units of 5 nm.

snap internal

proc i {um} {return [expr {int(round($um * 200.0))}]}
proc um {value} {return [expr {$value / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
               [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc width {layer} {return [i $::rule($layer)]}

# wires along x or y, centred on the given line
proc hwire {layer y x0 x1 {w ""}} {
    if {$w eq ""} {set w [width $layer]}
    set h [expr {$w / 2}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y - $h + $w}]
}
proc vwire {layer x y0 y1 {w ""}} {
    if {$w eq ""} {set w [width $layer]}
    set h [expr {$w / 2}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x - $h + $w}] [expr {max($y0, $y1) + $h}]
}

proc square {layer x y s} {
    set h [expr {$s / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x - $h + $s}] [expr {$y - $h + $s}]
}

# contacts with their metal pads
proc mcon {x y {half 29}} {
    square mcon $x $y 34
    rect m1 [expr {$x - 23}] [expr {$y - $half}] [expr {$x + 23}] [expr {$y + $half}]
}
proc via1 {x y} {
    square via1 $x $y 52
    rect m1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect m2 [expr {$x - 36}] [expr {$y - 38}] [expr {$x + 36}] [expr {$y + 38}]
}
proc via2 {x y} {
    square via2 $x $y 56
    rect m2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect m3 [expr {$x - 42}] [expr {$y - 38}] [expr {$x + 42}] [expr {$y + 38}]
}
proc via3 {x y} {
    square via3 $x $y 64
    rect m3 [expr {$x - 42}] [expr {$y - 42}] [expr {$x + 42}] [expr {$y + 42}]
    rect m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

# via stack between two metal levels (1 to 4)
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via$level $x $y}
    if {$from < 3 && $to > 3} {square m3 $x $y 100}
}

proc bbox {layer} {
    box values -10000000 -10000000 10000000 10000000
    select clear
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

proc cellbox {} {
    select top cell
    set result [box values]
    select clear
    return $result
}

# ----------------------------------------------------------------------------
# Transistor units from the kit's generators
# ----------------------------------------------------------------------------
# A unit is one generator call, drawn with its diffusion contacts and gate
# contacts but no metal on the strips. Strips in the list full keep contacts
# over their whole length when cover is below 100. The geometry dictionary
# gives strip k at x = strip0 + k * pitch, the contact span of full and of
# partial strips, and the gate pad of each finger (side top or bottom).

proc contacttype {model} {
    return [expr {[string match nfet* $model] ? "ndc" : "pdc"}]
}

proc fet_unit {model w l nf {pads top} {cover 100} {full {}}} {
    set name [string map {. p - m} "u_[string range $model 0 3][string range $model 9 end]_w${w}_l${l}_f${nf}_${pads}_c${cover}_[join $full {}]"]
    if {[info exists ::unit($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set device sky130_fd_pr__$model
    set topc [expr {$pads eq "top"}]
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc [expr {!$topc}] full_metal 0 \
              viasrc 0 viadrn 0 viagate 100 diffcov 100]]
    sky130::${device}_draw $params
    set ctype [contacttype $model]
    lassign [bbox $ctype] cx0 cy0 cx1 cy1
    lassign [bbox [expr {[string match nfet* $model] ? "ndiff" : "pdiff"}]] dx0 dy0 dx1 dy1
    set pitch [expr {$nf > 0 ? ($cx1 - $cx0 - 34) / $nf : 0}]
    set strip0 [expr {$cx0 + 17}]
    set geometry [dict create kind fet nf $nf pitch $pitch strip0 $strip0 \
        full0 $cy0 full1 $cy1 part0 $cy0 part1 $cy1 l [i $l] model $model \
        cover $cover full $full]

    # partial strips: the contact is cut back to a centred span
    if {$cover < 100} {
        set keep [expr {int(($cy1 - $cy0) * $cover / 100.0) / 2 * 2}]
        set mid [expr {($cy0 + $cy1) / 2}]
        set p0 [expr {$mid - $keep / 2}]
        set p1 [expr {$mid + $keep / 2}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k in $full} continue
            set x [expr {$strip0 + $k * $pitch}]
            box values [expr {$x - 17}] [expr {$cy0 - 16}] [expr {$x + 17}] [expr {$cy1 + 16}]
            erase li
            erase $ctype
            box values [expr {$x - 17}] $cy0 [expr {$x + 17}] $cy1
            paint [expr {[string match nfet* $model] ? "ndiff" : "pdiff"}]
            box values [expr {$x - 17}] $p0 [expr {$x + 17}] $p1
            paint $ctype
            box values [expr {$x - 17}] [expr {$p0 - 16}] [expr {$x + 17}] [expr {$p1 + 16}]
            paint li
        }
        dict set geometry part0 $p0
        dict set geometry part1 $p1
    }
    dict set geometry diff0 $dy0
    dict set geometry diff1 $dy1

    # gate pads: the generator alternates them for short gates
    lassign [cellbox] bx0 by0 bx1 by1
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$strip0 + $k * $pitch + $pitch / 2}]
        foreach side {top bottom} y0 [list $dy1 $by0] y1 [list $by1 $dy0] {
            box values [expr {$gx - 2}] $y0 [expr {$gx + 2}] $y1
            select clear
            select area pc
            if {[lindex [what -list] 0] ne ""} {
                lassign [select bbox] - py0 - py1
                dict lappend geometry pads [list $side $gx [expr {($py0 + $py1) / 2}]]
            }
            select clear
        }
    }
    dict set geometry box [cellbox]
    set ::unit($name) $geometry
    if {[info exists ::top]} {load $::top}
    return $name
}

proc res_unit {model w l} {
    set name [string map {. p} "u_${model}_w${w}_l${l}"]
    if {[info exists ::unit($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set device sky130_fd_pr__$model
    set params [dict merge [sky130::${device}_defaults] [list w $w l $l guard 0]]
    sky130::${device}_draw $params
    lassign [bbox m1] mx0 my0 mx1 my1
    set ::unit($name) [dict create kind res box [cellbox] x [expr {($mx0 + $mx1) / 2}] \
        top [expr {$my1 - 60}] bottom [expr {$my0 + 60}]]
    if {[info exists ::top]} {load $::top}
    return $name
}

proc device {name} {
    foreach row $::devices {if {[lindex $row 0] eq $name} {return $row}}
    error "no device $name"
}

# place a unit cell with its origin at (x, y)
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    return [list $cell $x $y]
}

# strip k of a placed unit: x, and the span of its contact
proc strip {placed k} {
    lassign $placed cell ox oy
    set g $::unit($cell)
    set x [expr {$ox + [dict get $g strip0] + $k * [dict get $g pitch]}]
    return [list $x [expr {$oy + [dict get $g full0]}] [expr {$oy + [dict get $g full1]}] \
                    [expr {$oy + [dict get $g part0]}] [expr {$oy + [dict get $g part1]}]]
}

# gate pad of finger k: side, x, y
proc pad {placed k} {
    lassign $placed cell ox oy
    lassign [lindex [dict get $::unit($cell) pads] $k] side x y
    return [list $side [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc unit_box {placed} {
    lassign $placed cell ox oy
    lassign [dict get $::unit($cell) box] x0 y0 x1 y1
    return [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
}

proc diff_span {placed} {
    lassign $placed cell ox oy
    set g $::unit($cell)
    return [list [expr {$oy + [dict get $g diff0]}] [expr {$oy + [dict get $g diff1]}]]
}

# mcon strip and m1 over a contact span
proc strap {x y0 y1} {
    rect mcon [expr {$x - 17}] $y0 [expr {$x + 17}] $y1
    rect m1 [expr {$x - 23}] [expr {$y0 - 12}] [expr {$x + 23}] [expr {$y1 + 12}]
}

# contact span of strip k, partial or full
proc contact_span {placed k} {
    lassign [strip $placed $k] x f0 f1 p0 p1
    set g $::unit([lindex $placed 0])
    if {[dict get $g cover] < 100 && $k ni [dict get $g full]} {return [list $x $p0 $p1]}
    return [list $x $f0 $f1]
}

# mcon on strip k at its top, bottom or middle, and an m1 stub from there to
# y, ending in a via1 unless via is 0; returns x
proc stub {placed k end y {via 1}} {
    lassign [contact_span $placed $k] x c0 c1
    switch $end {
        top    {set yc [expr {$c1 - 17}]}
        bottom {set yc [expr {$c0 + 17}]}
        middle {set yc [expr {($c0 + $c1) / 2}]}
    }
    mcon $x $yc
    if {$y != $yc} {vwire m1 $x $yc $y 34}
    if {$via} {via1 $x $y}
    return $x
}

# m1 over the gate pads of fingers first to last of a unit
proc gate_bar {placed {first 0} {last end}} {
    set pads [lrange [dict get $::unit([lindex $placed 0]) pads] $first $last]
    lassign $placed - ox oy
    set x0 [expr {$ox + [lindex $pads 0 1]}]
    set x1 [expr {$ox + [lindex $pads end 1]}]
    set y [expr {$oy + [lindex $pads 0 2]}]
    set half [expr {max(23, [dict get $::unit([lindex $placed 0]) l] / 2 - 10)}]
    rect m1 [expr {$x0 - $half}] [expr {$y - 23}] [expr {$x1 + $half}] [expr {$y + 23}]
    return [list $x0 $x1 $y]
}

# m1 from the pad of finger k to y, ending in a via1; returns x
proc gate_stub {placed k y {via 1}} {
    lassign [pad $placed $k] - x py
    if {$y != $py} {vwire m1 $x $py $y 34}
    if {$via} {via1 $x $y}
    return $x
}

# ----------------------------------------------------------------------------
# Wells, taps and guard rings
# ----------------------------------------------------------------------------
# kind n: n-well and an n+ ring (VDD); kind p: a p+ ring in the substrate
# (VSS). Straps lists the sides (n s e w) that get mcon and m1 over the li.

proc ring {kind x0 y0 x1 y1 {straps {n s e w}}} {
    box values $x0 $y0 $x1 $y1
    if {$kind eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    set inset [i 0.4]
    foreach side $straps {
        switch $side {
            n {rect mcon [expr {$x0 + $inset}] [expr {$y1 - 17}] [expr {$x1 - $inset}] [expr {$y1 + 17}]
               hwire m1 $y1 [expr {$x0 + $inset}] [expr {$x1 - $inset}] 46}
            s {rect mcon [expr {$x0 + $inset}] [expr {$y0 - 17}] [expr {$x1 - $inset}] [expr {$y0 + 17}]
               hwire m1 $y0 [expr {$x0 + $inset}] [expr {$x1 - $inset}] 46}
            e {rect mcon [expr {$x1 - 17}] [expr {$y0 + $inset}] [expr {$x1 + 17}] [expr {$y1 - $inset}]
               vwire m1 $x1 [expr {$y0 + $inset}] [expr {$y1 - $inset}] 46}
            w {rect mcon [expr {$x0 - 17}] [expr {$y0 + $inset}] [expr {$x0 + 17}] [expr {$y1 - $inset}]
               vwire m1 $x0 [expr {$y0 + $inset}] [expr {$y1 - $inset}] 46}
        }
    }
}

# n+ (ntap) or p+ (ptap) column of the given span, with li, mcon and m1
proc tap_column {type x y0 y1} {
    set c [expr {$type eq "n" ? "nsc" : "psc"}]
    set d [expr {$type eq "n" ? "nsd" : "psd"}]
    rect $d [expr {$x - 17}] [expr {$y0 - 24}] [expr {$x + 17}] [expr {$y1 + 24}]
    rect $c [expr {$x - 17}] $y0 [expr {$x + 17}] $y1
    rect li [expr {$x - 17}] [expr {$y0 - 16}] [expr {$x + 17}] [expr {$y1 + 16}]
    strap $x $y0 $y1
}

# ----------------------------------------------------------------------------
# Fold pair
# ----------------------------------------------------------------------------
# Six drain strips in three groups, as fold_pattern gives, a dummy finger at
# each end and an n+ tap column between groups. Gates are contacted along
# the bottom and joined by one m1 bar (VGP), the sources run up in m1 to the
# ring, the MP2 drains meet an m2 line across the middle of the fingers (HZ)
# and the MP1 drains drop in m1 onto the gate bar.

proc draw_fold {xc ybottom} {
    lassign [device fold.MP1] - model w l nf - - - - cover
    set groups [llength $::fold_pattern]
    set finger [expr {double($w) / $nf}]
    set gap [i $::rule(tap_gap)]

    # group cells
    set layouts {}
    foreach nets $::fold_pattern {
        set full {}
        for {set k 0} {$k < [llength $nets]} {incr k} {
            if {[lindex $nets $k] eq "VDD"} {lappend full $k}
        }
        set cell [fet_unit $model $finger $l [expr {[llength $nets] - 1}] bottom $cover $full]
        lappend layouts [list $cell $nets]
    }
    load cim_core

    # widths along x: group diffusion, tap column between groups
    set total 0
    foreach item $layouts {
        lassign [dict get $::unit([lindex $item 0]) box] x0 - x1 -
        incr total [expr {$x1 - $x0}]
    }
    incr total [expr {($groups - 1) * (2 * $gap + 34)}]
    set cursor [expr {$xc - $total / 2}]

    set placed {}
    set taps {}
    for {set g 0} {$g < $groups} {incr g} {
        lassign [lindex $layouts $g] cell nets
        lassign [dict get $::unit($cell) box] x0 y0 x1 y1
        set unit [place $cell [expr {$cursor - $x0}] [expr {$ybottom - $y0}]]
        lappend placed [list $unit $nets]
        set cursor [expr {$cursor + $x1 - $x0}]
        if {$g < $groups - 1} {
            lappend taps [expr {$cursor + $gap + 17}]
            set cursor [expr {$cursor + 2 * $gap + 34}]
        }
    }

    lassign [diff_span [lindex $placed 0 0]] d0 d1
    set mid [expr {($d0 + $d1) / 2}]
    set hz_x {}
    set gates {}
    set dummies {}
    foreach item $placed {
        lassign $item unit nets
        for {set k 0} {$k < [llength $nets]} {incr k} {
            lassign [strip $unit $k] x f0 f1 p0 p1
            switch [lindex $nets $k] {
                VDD {strap $x $f0 $f1
                     vwire m1 $x $f1 [expr {$d1 + [i 0.9]}] 46}
                MP2 {mcon $x $mid
                     via1 $x $mid
                     lappend hz_x $x}
                MP1 {set y [expr {$mid - [i 1.0]}]
                     mcon $x $y
                     lassign [pad $unit 0] - - pady
                     vwire m1 $x $y $pady 46}
            }
        }
        for {set k 0} {$k < [llength $nets] - 1} {incr k} {
            if {[lindex $nets $k] eq "VDD" && [lindex $nets $k+1] eq "VDD"} {
                lappend dummies [pad $unit $k]
            } else {
                lappend gates [pad $unit $k]
            }
        }
    }

    # taps between the groups
    foreach x $taps {
        tap_column n $x [expr {$d0 + 12}] [expr {$d1 - 12}]
        vwire m1 $x [expr {$d1 - 12}] [expr {$d1 + [i 0.9]}] 46
    }

    # gate bar, from the first to the last real finger
    set half [expr {[i $l] / 2}]
    set pady [lindex $gates 0 2]
    set bar0 [expr {[lindex $gates 0 1] - $half + 10}]
    set bar1 [expr {[lindex $gates end 1] + $half - 10}]
    rect m1 $bar0 [expr {$pady - 23}] $bar1 [expr {$pady + 23}]

    # HZ line across the MP2 drains
    hwire m2 $mid [tcl::mathfunc::min {*}$hz_x] [tcl::mathfunc::max {*}$hz_x]

    # ring, strapped on every side
    lassign [unit_box [lindex $placed 0 0]] rx0 ry0 - -
    lassign [unit_box [lindex $placed end 0]] - - rx1 -
    set ry0 [expr {$pady - [i 0.85]}]
    set ry1 [expr {$d1 + [i 0.9]}]
    set rx0 [expr {$rx0 - [i 0.35]}]
    set rx1 [expr {$rx1 + [i 0.35]}]
    ring n $rx0 $ry0 $rx1 $ry1

    # dummy gates to the ring below
    foreach dummy $dummies {
        lassign $dummy - x y
        vwire m1 $x $y $ry0 46
    }

    set ::pin(fold,hz) [list $hz_x $mid]
    set ::pin(fold,vgp) [list $bar0 $bar1 $pady]
    set ::pin(fold,box) [list $rx0 $ry0 $rx1 $ry1]
}

# ----------------------------------------------------------------------------
# Mirror primaries
# ----------------------------------------------------------------------------
# Two rows with the drains in the channel between them and the gates on the
# outside. The channel holds an m2 track for each drain net, and each gate
# net has a track above the top row and one below the bottom row, joined by
# an m3 riser through the middle of the array.

proc primary_unit {code row} {
    set letter [string index $code 0]
    if {$letter eq "D"} {
        lassign [device reference.M1] - model w l nf
        return [list [fet_unit $model [format %g [expr {double($w) / $nf}]] $l 1 $row] {VSS VSS} VSS]
    }
    set device [dict get {C1 column.M1 C2 column.M2 R1 reference.M1 R2 reference.M2} $code]
    lassign [device $device] - model w l nf drain gate
    set finger [format %g [expr {double($w) / $nf}]]
    if {$letter eq "C"} {
        set nets [expr {$row eq "top" ? [list $drain VSS] : [list VSS $drain]}]
        return [list [fet_unit $model $finger $l 1 $row] $nets $gate]
    }
    return [list [fet_unit $model $finger $l 2 $row] [list VSS $drain VSS] $gate]
}

proc draw_primaries {xc ytop} {
    set gap [i 0.3]
    set pitch [i 0.6]
    # top-row and bottom-row strips of one x carry different nets, so VSS
    # and the reference drains get a track for each row
    set channel {d1r.t d2r.t VSS.t d1c d2c VSS.b d1r.b d2r.b}
    set gate_order {RBL g1c RBLR g1r}

    set rows [list top $::primary_row bottom [lreverse $::primary_row]]
    set made {}
    foreach {row codes} $rows {
        set units {}
        foreach code $codes {lappend units [primary_unit $code $row]}
        lappend made $row $units
    }
    load cim_core

    # x positions: both rows have the same widths in mirror order
    set total [expr {-$gap}]
    foreach unit [dict get $made top] {
        lassign [dict get $::unit([lindex $unit 0]) box] x0 - x1 -
        incr total [expr {$x1 - $x0 + $gap}]
    }

    # rows: the top row's diffusion top at ytop
    set first [lindex [dict get $made top] 0 0]
    set d1 [dict get $::unit($first) diff1]
    set d0 [dict get $::unit($first) diff0]
    set top_line [expr {$ytop - $d1}]
    set channel_top [expr {$top_line + $d0 - [i 0.5]}]
    set channel_bottom [expr {$channel_top - ([llength $channel] - 1) * $pitch}]
    set bfirst [lindex [dict get $made bottom] 0 0]
    set bottom_line [expr {$channel_bottom - [i 0.5] - [dict get $::unit($bfirst) diff1]}]

    set placed {}
    foreach {row units} $made {
        set cursor [expr {$xc - $total / 2}]
        set line [expr {$row eq "top" ? $top_line : $bottom_line}]
        foreach unit $units {
            lassign $unit cell nets gate
            lassign [dict get $::unit($cell) box] x0 - x1 -
            set p [place $cell [expr {$cursor - $x0}] $line]
            lappend placed [list $row $p $nets $gate]
            set cursor [expr {$cursor + $x1 - $x0 + $gap}]
        }
    }

    # channel: stubs from every strip to its track
    for {set k 0} {$k < [llength $channel]} {incr k} {
        set track_y([lindex $channel $k]) [expr {$channel_top - $k * $pitch}]
    }
    foreach item $placed {
        lassign $item row p nets gate
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set net [lindex $nets $k]
            if {$net in {d1r d2r VSS}} {append net [expr {$row eq "top" ? ".t" : ".b"}]}
            set end [expr {$row eq "top" ? "bottom" : "top"}]
            set x [stub $p $k $end $track_y($net)]
            lappend track_x($net) $x
        }
    }

    # gate tracks, outward from the pads of each row
    set top_pad [lindex [pad [lindex $placed 1 1] 0] 2]
    set bottom_pad [lindex [pad [lindex $placed end-1 1] 0] 2]
    for {set k 0} {$k < [llength $gate_order]} {incr k} {
        set net [lindex $gate_order $k]
        set gate_y(top,$net) [expr {$top_pad + [i 0.55] + $k * $pitch}]
        set gate_y(bottom,$net) [expr {$bottom_pad - [i 0.55] - $k * $pitch}]
    }
    set dummies {}
    foreach item $placed {
        lassign $item row p nets gate
        if {$gate eq "VSS"} {lappend dummies [list $row $p]; continue}
        set fingers [llength [dict get $::unit([lindex $p 0]) pads]]
        if {$fingers > 1} {gate_bar $p}
        set x [gate_stub $p 0 $gate_y($row,$gate)]
        lappend gate_x($row,$gate) $x
    }

    # tracks: VSS reaches the ring on both sides
    set rx0 [expr {$xc - $total / 2 - [i 0.6]}]
    set rx1 [expr {$xc + $total / 2 + [i 0.6]}]
    foreach net $channel {
        set xs $track_x($net)
        if {[string match VSS.* $net]} {
            lappend xs $rx0 $rx1
            via1 $rx0 $track_y($net)
            via1 $rx1 $track_y($net)
        }
        hwire m2 $track_y($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set ::pin(primaries,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y($net)]
    }
    foreach net {d1r d2r} {set ::pin(primaries,$net) $::pin(primaries,$net.t)}
    # gate risers, all four beside the middle of the array, where the two
    # series resistors sit below the bottom row
    set middle [expr {[llength $::primary_row] / 2}]
    lassign [unit_box [lindex $placed [expr {$middle - 1}] 1]] - - left -
    lassign [unit_box [lindex $placed $middle 1]] right - - -
    set centre [expr {($left + $right) / 2}]
    set riser_x(RBL) [expr {$centre - [i 1.2]}]
    set riser_x(g1c) [expr {$centre - [i 0.4]}]
    set riser_x(RBLR) [expr {$centre + [i 0.4]}]
    set riser_x(g1r) [expr {$centre + [i 1.2]}]
    foreach net $gate_order {
        set x $riser_x($net)
        foreach row {top bottom} {
            lappend gate_x($row,$net) $x
            via2 $x $gate_y($row,$net)
            set xs $gate_x($row,$net)
            hwire m2 $gate_y($row,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            set ::pin(primaries,$row,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $gate_y($row,$net)]
        }
        vwire m3 $x $gate_y(bottom,$net) $gate_y(top,$net)
        set ::pin(primaries,$net) [list $x $gate_y(bottom,$net) $gate_y(top,$net)]
    }

    # series resistors side by side below the bottom gate tracks: the
    # column's between g1c and RBL, the reference's between g1r and RBLR
    set low [expr {$gate_y(bottom,[lindex $gate_order end]) - [i 0.8]}]
    foreach name {column.R1 reference.R1} side {-1 1} {
        foreach row $::resistors {if {[lindex $row 0] eq $name} {lassign $row - model w l top bottom}}
        set cell [res_unit $model $w $l]
        set g $::unit($cell)
        lassign [dict get $g box] x0 y0 x1 y1
        set rx [expr {$centre + $side * [i 3.0]}]
        set p [place $cell [expr {$rx - [dict get $g x]}] [expr {$low - $y1}]]
        lassign $p - ox oy
        set yt [expr {$oy + [dict get $g top]}]
        set yb [expr {$oy + [dict get $g bottom]}]
        foreach net [list $top $bottom] y [list $yt $yb] {
            via1 $rx $y
            hwire m2 $y $rx $riser_x($net)
            via2 $riser_x($net) $y
            vwire m3 $riser_x($net) $y $gate_y(bottom,$net)
            set ::pin(primaries,$net,low) [list $riser_x($net) $y]
        }
        set floor [expr {$oy + $y0}]
    }

    # ring around both rows, their gate tracks and the series resistors
    set rx0 [expr {$xc - $total / 2 - [i 0.6]}]
    set rx1 [expr {$xc + $total / 2 + [i 0.6]}]
    set ry1 [expr {$gate_y(top,[lindex $gate_order end]) + [i 0.6]}]
    set ry0 [expr {$floor - [i 0.6]}]
    ring p $rx0 $ry0 $rx1 $ry1
    foreach dummy $dummies {
        lassign $dummy row p
        lassign [pad $p 0] - x y
        vwire m1 $x $y [expr {$row eq "top" ? $ry1 : $ry0}] 46
    }

    set ::pin(primaries,box) [list $rx0 $ry0 $rx1 $ry1]
}

# ----------------------------------------------------------------------------
# Units of the small devices
# ----------------------------------------------------------------------------
# Each unit is placed by its diffusion centre and recorded as at(GROUP,KEY)
# with its strip nets left to right. A device drawn as several units (the
# latch tail, the input pair) has one key for each.

proc unit_of {device pads {fingers ""}} {
    lassign [device $device] - model w l nf drain gate source body cover partial
    if {$fingers eq ""} {set fingers $nf}
    set finger [format %g [expr {double($w) / $nf}]]
    return [list $model $finger $l $fingers $pads $cover $partial]
}

# strip of a unit by net: the k-th strip (from the left) carrying net
proc net_strip {name key net {which 0}} {
    lassign $::at($name,$key) p nets
    set found [lsearch -all -exact $nets $net]
    return [lindex $found $which]
}

proc at {name key} {return [lindex $::at($name,$key) 0]}

# one unit of a device centred on (xc, y), recorded under group name and key
proc unit_at {name key device pads nets xc y} {
    lassign [unit_of $device $pads [expr {[llength $nets] - 1}]] model finger l fingers - cover partial
    set full {}
    for {set k 0} {$k < [llength $nets]} {incr k} {
        if {[lindex $nets $k] ni $partial} {lappend full $k}
    }
    set cell [fet_unit $model $finger $l $fingers $pads $cover $full]
    load cim_core
    set g $::unit($cell)
    set cx [expr {[dict get $g strip0] + $fingers * [dict get $g pitch] / 2}]
    set oy [expr {$y - ([dict get $g diff0] + [dict get $g diff1]) / 2}]
    set p [place $cell [expr {$xc - $cx}] $oy]
    set ::at($name,$key) [list $p $nets $device]
    return $p
}

# mcon and via1 in the middle of strip k, and m2 from there to y
proc drop {p k y} {
    lassign [contact_span $p $k] x c0 c1
    set yc [expr {($c0 + $c1) / 2}]
    mcon $x $yc
    via1 $x $yc
    vwire m2 $x $yc $y
    return $x
}

# half width of a unit's diffusion
proc half_width {device fingers} {
    lassign [unit_of $device top $fingers] model finger l
    set cell [fet_unit $model $finger $l $fingers top]
    set g $::unit($cell)
    return [expr {($fingers * [dict get $g pitch] + 58) / 2}]
}

# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------
# A band is a row of units with their gate pads on top, placed left to right
# from x0 with their diffusion centres on y. Gates reach m2 tracks above the
# band from their first finger (their last in a band drawn as a mirror
# image) and sources and drains m2 tracks below it, in the order given;
# strips of the net mid instead drop to an m2 line along the band's centre.
# Entries are {key device nets ?gap?}. Each track is recorded as
# band(NAME,NET) = {x0 x1 y} and the band's outline, tracks included, as
# band(NAME,box).

proc band {name x0 y entries top_nets bottom_nets {mid ""} {mirror 0}} {
    set cursor $x0
    set pads -10000000
    set floor 10000000
    set left 10000000
    set right -10000000
    foreach entry $entries {
        lassign $entry key device nets gap
        if {$gap eq ""} {set gap 0.3}
        set half [half_width $device [expr {[llength $nets] - 1}]]
        set p [unit_at $name $key $device top $nets [expr {$cursor + $half}] $y]
        set cursor [expr {$cursor + 2 * $half + [i $gap]}]
        lassign [unit_box $p] bx0 by0 bx1 by1
        lassign [pad $p 0] - - py
        set pads [expr {max($pads, $py)}]
        lassign [diff_span $p] d0 d1
        set floor [expr {min($floor, $d0)}]
        set left [expr {min($left, $bx0)}]
        set right [expr {max($right, $bx1)}]
        lappend keys $key
    }
    set pitch [i 0.6]
    foreach net $top_nets k [iota [llength $top_nets]] {
        set ty($net) [expr {$pads + [i 0.55] + $k * $pitch}]
    }
    foreach net $bottom_nets k [iota [llength $bottom_nets]] {
        set by($net) [expr {$floor - [i 0.55] - $k * $pitch}]
    }
    foreach key $keys {
        lassign $::at($name,$key) p nets
        set fingers [expr {[llength $nets] - 1}]
        if {$fingers > 1} {gate_bar $p}
        set gate [lindex [device [lindex $::at($name,$key) 2]] 6]
        set gx [gate_stub $p [expr {$mirror ? $fingers - 1 : 0}] $ty($gate)]
        lappend xs(top,$gate) $gx
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [lindex $nets $k]
            if {$net eq $mid} {
                lappend xs(mid,$net) [drop $p $k $y]
            } else {
                lappend xs(bottom,$net) [stub $p $k bottom $by($net)]
            }
        }
    }
    foreach key [array names xs] {
        lassign [split $key ,] where net
        switch $where {
            top    {set yy $ty($net)}
            bottom {set yy $by($net)}
            mid    {set yy $y}
        }
        set a [tcl::mathfunc::min {*}$xs($key)]
        set b [tcl::mathfunc::max {*}$xs($key)]
        hwire m2 $yy $a $b
        set ::band($name,$net,$where) [list $a $b $yy]
    }
    set top [expr {[llength $top_nets] ? $ty([lindex $top_nets end]) : $pads}]
    set bottom [expr {[llength $bottom_nets] ? $by([lindex $bottom_nets end]) : $floor}]
    set ::band($name,box) [list $left $bottom $right $top]
}

proc iota {n} {
    set result {}
    for {set k 0} {$k < $n} {incr k} {lappend result $k}
    return $result
}

# ----------------------------------------------------------------------------
# Cross quads
# ----------------------------------------------------------------------------
# Two rows of units about x = xc: the first device upper left and lower
# right, the second upper right and lower left, and a one-finger dummy at
# each row end. Each unit carries half the fingers of its device, with a
# source strip at its outer end and sources and drains alternating inwards
# (a one-finger unit has its drain inside, a two-finger unit its drain in
# the middle). Upper units have their gate pads on top and lower ones below.
# Between the rows the sources run straight through in m1 onto an m2 line
# (ytc), and each drain crosses to its lower unit on an m2 line (the first
# device's at ya, the second's at yc) and an m3 jumper. The inner gap leaves
# room for an m3 line on the axis beside the jumpers.

proc centre_of {p k} {
    lassign [contact_span $p $k] x c0 c1
    return [list $x [expr {($c0 + $c1) / 2}]]
}

# strip nets of a quad unit from its outer end inwards
proc quad_nets {fingers source drain} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

proc draw_quad {name xc q1_top first second ring_x} {
    lassign [device $first] - - - - nf drain1 - source
    lassign [device $second] - - - - - drain2
    set fingers [expr {$nf / 2}]
    set hq [half_width $first $fingers]
    set hd [half_width $first 1]
    set cq [expr {[i 0.6] + $hq}]
    set cd [expr {$cq + $hq + [i 0.3] + $hd}]
    set q1_line [expr {$q1_top - [i 2.0]}]
    set q2_line [expr {$q1_line - [i 7.0]}]
    set outer1 [quad_nets $fingers $source $drain1]
    set outer2 [quad_nets $fingers $source $drain2]
    unit_at $name Q1L $first top $outer1 [expr {$xc - $cq}] $q1_line
    unit_at $name Q1R $second top [lreverse $outer2] [expr {$xc + $cq}] $q1_line
    unit_at $name Q2L $second bottom $outer2 [expr {$xc - $cq}] $q2_line
    unit_at $name Q2R $first bottom [lreverse $outer1] [expr {$xc + $cq}] $q2_line
    foreach row {Q1 Q2} line [list $q1_line $q2_line] pads {top bottom} {
        unit_at $name ${row}DL $first $pads {VSS VSS} [expr {$xc - $cd}] $line
        unit_at $name ${row}DR $first $pads {VSS VSS} [expr {$xc + $cd}] $line
    }

    # channel lines
    set ya [expr {$q1_top - [i 4.6]}]
    set yc [expr {$ya - [i 0.55]}]
    set ytc [expr {$yc - [i 0.55]}]
    set ybd [expr {$ytc - [i 0.55]}]

    # sources
    set tx {}
    foreach upper {Q1L Q1R} lower {Q2L Q2R} {
        foreach k [lsearch -all -exact [lindex $::at($name,$upper) 1] $source] {
            lassign [contact_span [at $name $upper] $k] x u0 -
            lassign [contact_span [at $name $lower] $k] - - d1
            mcon $x [expr {$u0 + 17}]
            mcon $x [expr {$d1 - 17}]
            vwire m1 $x [expr {$u0 + 17}] [expr {$d1 - 17}] 34
            via1 $x $ytc
            lappend tx $x
        }
    }
    hwire m2 $ytc [tcl::mathfunc::min {*}$tx] [tcl::mathfunc::max {*}$tx]

    # drains
    foreach upper {Q1L Q1R} lower {Q2R Q2L} yh [list $ya $yc] net [list $drain1 $drain2] {
        set xs {}
        foreach k [lsearch -all -exact [lindex $::at($name,$upper) 1] $net] {
            lappend xs [stub [at $name $upper] $k bottom $yh]
        }
        set x0 [lindex $xs 0]
        foreach k [lsearch -all -exact [lindex $::at($name,$lower) 1] $net] {
            lassign [contact_span [at $name $lower] $k] x1 - d1
            stack $x1 $yh 2 3
            vwire m3 $x1 $yh $ybd
            stack $x1 $ybd 1 3
            mcon $x1 [expr {$d1 - 17}]
            vwire m1 $x1 [expr {$d1 - 17}] $ybd 34
            lappend xs $x1
        }
        hwire m2 $yh [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set ::quad($name,$net) [list $x0 $x1 $yh]
    }

    # dummies: strips and gates to VSS, out to the ring sides
    foreach row {Q1 Q2} end {bottom top} {
        foreach side {L R} {
            set dummy [at $name ${row}D$side]
            foreach k {0 1} {
                lassign [contact_span $dummy $k] x c0 c1
                set yc0 [expr {$end eq "bottom" ? $c0 + 17 : $c1 - 17}]
                mcon $x $yc0
                vwire m1 $x $yc0 $ytc 34
            }
            lassign [pad $dummy 0] - px py
            lassign [contact_span $dummy [expr {$side eq "L" ? 0 : 1}]] ox c0 c1
            set yc0 [expr {$end eq "bottom" ? $c1 - 17 : $c0 + 17}]
            mcon $ox $yc0
            hwire m1 $py $px $ox 58
            vwire m1 $ox $py $yc0 46
        }
    }
    foreach side {-1 1} {
        set x0 [lindex [contact_span [at $name Q1D[expr {$side < 0 ? "L" : "R"}]] [expr {$side < 0 ? 1 : 0}]] 0]
        hwire m1 $ytc $x0 [expr {$xc + $side * $ring_x}] 34
    }
    set ::quad($name,lines) [list $ya $yc $ytc $ybd]
}

# ----------------------------------------------------------------------------
# Preamplifier
# ----------------------------------------------------------------------------
# The input pair MA1 and MA2 sets the decision offset, so it takes the cross
# quad between the HZ and VS trunks, in units of two fingers, MA1 on the HZ
# side. Its tail MAT lies below it in the same p+ ring, and the loads RA1
# and RA2 above the ring, side by side and mirrored about the axis. A1 and
# A2 leave the channel of the quad side by side towards the StrongARM on
# the right.

proc draw_preamp {xc q1_top trunk rx} {
    set q2_top [expr {$q1_top - [i 7.0]}]
    set t_top [expr {$q2_top - [i 7.0]}]
    set t_line [expr {$t_top - [i 2.0]}]
    set t_bottom [expr {$t_top - [i 4.0]}]
    set s_ring [expr {$t_bottom - [i 1.3]}]
    set n_ring [expr {$q1_top + [i 1.0]}]

    draw_quad preamp $xc $q1_top latch.MA1 latch.MA2 $rx
    lassign $::quad(preamp,lines) ya yc ytc ybd
    unit_at preamp MT latch.MAT bottom {VSS AT VSS AT VSS} $xc $t_line
    ring p [expr {$xc - $rx}] $s_ring [expr {$xc + $rx}] $n_ring

    # inputs: HZ (VS) meets the upper unit's pad at its outer end and the
    # lower unit's pad through a line under the quad
    foreach side {-1 1} upper {Q1L Q1R} lower {Q2R Q2L} {
        set trunk_x [expr {$xc + $side * $trunk}]
        lassign [gate_bar [at preamp $upper]] bx0 bx1 by
        set bx [expr {$side < 0 ? $bx0 - [i 0.1] : $bx1 + [i 0.1]}]
        via1 $bx $by
        hwire m2 $by $trunk_x $bx
        via2 $trunk_x $by
        lassign [gate_bar [at preamp $lower]] lx0 lx1 ly
        set lx [expr {$side < 0 ? $lx1 + [i 0.1] : $lx0 - [i 0.1]}]
        set ll [expr {$ly - ($side < 0 ? [i 0.6] : [i 1.15])}]
        vwire m1 $lx $ly $ll 34
        via1 $lx $ll
        hwire m2 $ll $trunk_x $lx
        via2 $trunk_x $ll
        set ::pin(preamp,$side) [list $trunk_x $by $ll]
    }

    # loads: the outer segment's top on VDD, the inner segment's bottom
    # straight above the drain strip of the upper unit
    set pitch [i 1.0]
    foreach name {latch.RA1 latch.RA2} side {-1 1} upper {Q1L Q1R} {
        foreach row $::resistors {if {[lindex $row 0] eq $name} {lassign $row - model w l first second}}
        set cell [res_unit $model $w [format %g [expr {round($l / 3.0 * 200) / 200.0}]]]
        set g $::unit($cell)
        lassign [dict get $g box] bx0 by0 bx1 by1
        set k [net_strip preamp $upper $second]
        lassign [centre_of [at preamp $upper] $k] ax ay
        for {set s 0} {$s < 3} {incr s} {
            set x [expr {$ax + $side * (2 - $s) * $pitch}]
            set p [place $cell [expr {$x - [dict get $g x]}] [expr {$n_ring + [i 0.8] - $by0}]]
            lassign $p - ox oy
            set seg_x($s) $x
            set top_y($s) [expr {$oy + [dict get $g top]}]
            set yb($s) [expr {$oy + [dict get $g bottom]}]
        }
        hwire m1 $yb(0) $seg_x(0) $seg_x(1) 46
        hwire m1 $top_y(1) $seg_x(1) $seg_x(2) 46
        via1 $ax $yb(2)
        drop [at preamp $upper] $k $yb(2)
        set ::pin(preamp,vdd,$side) [list $seg_x(0) $top_y(0)]
        set top [expr {$oy + $by1}]
    }

    # tail: its drains join in m2 across the middle of the fingers and rise
    # on the axis in m3 to the source line of the channel; its sources run
    # up in m1 to a line over the fingers that ends on the ring's sides,
    # and its gate bar lies below
    set tail [at preamp MT]
    set ta [stub $tail 1 middle $t_line]
    set tb [stub $tail 3 middle $t_line]
    hwire m2 $t_line $ta $tb
    via2 $xc $t_line
    via2 $xc $ytc
    vwire m3 $xc $t_line $ytc
    set ys [expr {$t_top + [i 0.35]}]
    foreach k {0 2 4} {stub $tail $k top $ys 0}
    hwire m1 $ys [expr {$xc - $rx}] [expr {$xc + $rx}] 34
    lassign [gate_bar $tail] - - ay
    stack $xc $ay 1 4

    set ::pin(preamp,vbn) [list $xc $ay [expr {$n_ring + [i 0.4]}]]
    set ::pin(preamp,AT) [list metal2 [expr {($xc + $tb) / 2}] $t_line]
    set ::pin(preamp,box) [list [expr {$xc - $rx}] $s_ring [expr {$xc + $rx}] $n_ring]
    set ::pin(preamp,top) $top
}

# ----------------------------------------------------------------------------
# StrongARM and SR latch
# ----------------------------------------------------------------------------
# The StrongARM is drawn mirror-symmetric about x = xc, with the X1 side on
# the left and the X2 side on the right. From the top: the PMOS row (M5,
# M6, the reset devices, the output inverters and the NOR gates) in its
# n-well, the NMOS row (M3, M4 and the NMOS of the inverters and NOR gates),
# the input pair as a cross quad in two rows, and the tail. Each NOR gate
# stands outside the inverter that drives it, in two columns (A on the
# inverter's output, B on the other NOR gate's output), and the output
# buffer outside the right NOR gate. The gate pads of M5, M3, the inverters,
# the NOR gates and the buffer face the gap between the upper two rows,
# where Q and QB cross. Both input trunks stand on the west side, facing the
# preamplifier.

# outer columns of each side, from the inverter outwards: column, PMOS and
# NMOS device, and their strip nets from the outer end inwards
set sr_left {
    {A  MQP1 {QA VDD}   MQN1 {Q VSS}}
    {B  MQP2 {Q QA}     MQN2 {Q VSS}}
}
set sr_right {
    {A  MBP1 {QC VDD}   MBN1 {QB VSS}}
    {B  MBP2 {QB QC}    MBN2 {QB VSS}}
    {O  MOP  {DOUT VDD} MON  {DOUT VSS}}
}

proc draw_strongarm {xc ytop trunk} {
    set gap [i 0.3]
    set h5 [half_width latch.M5 1]
    set hr [half_width latch.MR1 1]
    set hi [half_width latch.MIP1 1]
    set ht [half_width latch.MT 1]
    set c5 [expr {[i 0.31] + $h5}]
    set c3 [expr {$c5 + $h5 + $gap + $hr}]
    set c1 [expr {$c3 + 2 * $hr + $gap}]
    set ci [expr {$c1 + $hr + [i 0.7] + $hi}]
    set ct [expr {$gap / 2 + $ht}]

    # rows, from the top: diffusion bottom of the PMOS row, tops below it
    set ring_top $ytop
    set p_bottom [expr {$ytop - [i 4.9]}]
    set n_top [expr {$p_bottom - [i 2.6]}]
    set q1_top [expr {$n_top - [i 6.6]}]
    set q2_top [expr {$q1_top - [i 7.0]}]
    set t_top [expr {$q2_top - [i 7.0]}]
    set p_line [expr {$p_bottom + [i 2.0]}]
    set n_line [expr {$n_top - [i 2.0]}]

    # strip nets left to right, mirrored on the right half
    foreach side {-1 1} {
        if {$side < 0} {
            set M5 M5; set M3 M3; set MR3 MR3; set MR1 MR1; set MIP MIP1; set MIN MIN1
            set n5 {O1 VDD}; set n3 {O1 X1}; set nr3 {VDD O1}; set nr1 {VDD X1}; set nip {R1 VDD}; set nin {R1 VSS}
        } else {
            set M5 M6; set M3 M4; set MR3 MR4; set MR1 MR2; set MIP MIP2; set MIN MIN2
            set n5 {VDD O2}; set n3 {X2 O2}; set nr3 {O2 VDD}; set nr1 {X2 VDD}; set nip {VDD S2}; set nin {VSS S2}
        }
        unit_at latch $M5 latch.$M5 bottom $n5 [expr {$xc + $side * $c5}] $p_line
        unit_at latch $MR3 latch.$MR3 top $nr3 [expr {$xc + $side * $c3}] [expr {$p_bottom + [i 0.5]}]
        unit_at latch $MR1 latch.$MR1 top $nr1 [expr {$xc + $side * $c1}] [expr {$p_bottom + [i 0.5]}]
        unit_at latch $MIP latch.$MIP bottom $nip [expr {$xc + $side * $ci}] [expr {$p_bottom + [i 1.0]}]
        unit_at latch $M3 latch.$M3 top $n3 [expr {$xc + $side * $c5}] $n_line
        unit_at latch $MIN latch.$MIN top $nin [expr {$xc + $side * $ci}] [expr {$n_top - [i 0.5]}]

        # NOR gates and output buffer, diffusions on the row edges
        set c $ci
        foreach column [expr {$side < 0 ? $::sr_left : $::sr_right}] {
            lassign $column name pmos pnets nmos nnets
            set c [expr {$c + 2 * $hi + $gap}]
            if {$side > 0} {
                set pnets [lreverse $pnets]
                set nnets [lreverse $nnets]
            }
            set x [expr {$xc + $side * $c}]
            unit_at latch $pmos latch.$pmos bottom $pnets $x \
                [expr {$p_bottom + [i [lindex [device latch.$pmos] 2]] / 2}]
            unit_at latch $nmos latch.$nmos top $nnets $x \
                [expr {$n_top - [i [lindex [device latch.$nmos] 2]] / 2}]
            set col($side,$name) [list $x $pmos $nmos]
        }
        set edge($side) [expr {$c + $hi + [i 0.5]}]
    }

    # input pair: M1 upper left and lower right, M2 upper right and lower left
    set rx [expr {$ci + $hi + [i 0.5]}]
    draw_quad latch $xc $q1_top latch.M1 latch.M2 $rx
    lassign $::quad(latch,lines) ya yc ytc ybd
    set t_line [expr {$t_top - [i 2.0]}]
    unit_at latch MTL latch.MT bottom {VSS T} [expr {$xc - $ct}] $t_line
    unit_at latch MTR latch.MT bottom {T VSS} [expr {$xc + $ct}] $t_line

    # rings: n-well around the PMOS row, p+ around the NMOS rows; the quad's
    # dummy ties and the tail's sources run on to the sides of the p+ ring
    set west [expr {$xc - $edge(-1)}]
    set east [expr {$xc + $edge(1)}]
    set p_ring [expr {$p_bottom - [i 0.76]}]
    set n_ring [expr {$p_bottom - [i 1.7]}]
    set t_bottom [expr {$t_top - [i 4.0]}]
    set s_ring [expr {$t_bottom - [i 1.3]}]
    ring n $west $p_ring $east $ring_top {n e w}
    ring p $west $s_ring $east $n_ring {s e w}
    hwire m1 $ytc $west [expr {$xc - $rx}] 34
    hwire m1 $ytc [expr {$xc + $rx}] $east 34

    # lines in the gap between the PMOS and NMOS rows
    set y1 [expr {$p_bottom - [i 1.1]}]
    set y2 [expr {$p_bottom - [i 1.8]}]
    set nudge [i 0.3]

    foreach side {-1 1} {
        if {$side < 0} {
            set M5 M5; set M3 M3; set MR3 MR3; set MR1 MR1; set MIP MIP1; set MIN MIN1
            set o O1; set x X1; set yo $y1; set yg $y2; set upper Q1L
        } else {
            set M5 M6; set M3 M4; set MR3 MR4; set MR1 MR2; set MIP MIP2; set MIN MIN2
            set o O2; set x X2; set yo $y2; set yg $y1; set upper Q1R
        }
        set k5 [net_strip latch $M5 $o]
        set k3 [net_strip latch $M3 $o]

        # output node: the M5 and M3 drains meet in m2 across the gap, the
        # reset drain drops onto the line that reaches the other side's gates
        lassign [centre_of [at latch $M3] $k3] - m3y
        drop [at latch $M5] $k5 $m3y
        drop [at latch $M3] $k3 $m3y
        stub [at latch $MR3] [net_strip latch $MR3 $o] bottom $yo
        lassign [pad [at latch $MIP] 0] - ipx ipy
        set far [expr {$ipx - $side * [i 0.715]}]
        set near [expr {$xc - $side * $nudge}]
        hwire m2 $yo $far $near
        via1 $far $yo
        hwire m1 $yo $ipx $far 34
        via1 $near $yo

        # gates of this side's inverter pair and of the other side's M5/M3
        lassign [pad [at latch $MIN] 0] - - inpy
        vwire m1 $ipx $ipy $inpy 34
        lassign [pad [at latch $M5] 0] - gx gpy
        lassign [pad [at latch $M3] 0] - - gny
        vwire m1 $gx $gpy $gny 34
        hwire m1 $yg $gx [expr {$xc + $side * $nudge}] 34

        # reset sources onto the bottom side of the n-well ring
        foreach unit [list $MR1 $MR3] {
            set x0 [stub [at latch $unit] [net_strip latch $unit VDD] bottom $p_ring 0]
            mcon $x0 $p_ring
        }

        # the inner node: m1 down from the M3 source and the reset drain into
        # the next gap, where the upper input unit's drain comes up in m3; the
        # gate pads of the input pair leave no room for m1 beside them
        set y_jog [expr {$q1_top + [i 1.5]}]
        set sx [stub [at latch $M3] [net_strip latch $M3 $x] bottom $y_jog]
        lassign [centre_of [at latch $upper] [net_strip latch $upper $x]] qx qy
        mcon $qx $qy
        stack $qx $qy 1 3
        vwire m3 $qx $qy $y_jog
        via2 $qx $y_jog
        set xr [stub [at latch $MR1] [net_strip latch $MR1 $x] bottom $y_jog]
        hwire m2 $y_jog $xr $sx
        set ::pin(latch,$x) [list metal2 [expr {($xr + $qx) / 2}] $y_jog]
        set ::pin(latch,$o) [list metal2 [expr {($far + $near) / 2}] $yo]
    }

    # SR latch. Each column's gates meet in m1 across the gap. Outputs leave
    # their PMOS strip from its middle and their NMOS strips from below, and
    # join in m2 on the column's outer strip, which carries the output to its
    # line across the gap. Each line lands beside the far NOR gate's B
    # column, on its inner side; QB runs on to the output buffer. QB also
    # carries the buffer's gates, so it crosses in m4 and its drain strips
    # have shorter contacts, which keeps it within 0.5 fF of Q.
    set ys [expr {$n_top - [i 0.8]}]
    set yv [expr {$n_top - [i 1.45]}]
    set yr [expr {$p_bottom - [i 1.4]}]
    set yline(Q) [expr {$p_bottom - [i 0.8]}]
    set yline(QB) [expr {$p_bottom - [i 2.2]}]
    set level(Q) 3
    set level(QB) 4
    set land [i 0.35]
    foreach side {-1 1} {
        if {$side < 0} {
            set MIP MIP1; set MIN MIN1; set in R1; set own Q; set other QB; set ink QA
        } else {
            set MIP MIP2; set MIN MIN2; set in S2; set own QB; set other Q; set ink QC
        }
        foreach name [array names col $side,*] {
            lassign $col($name) cx pmos nmos
            lassign [pad [at latch $pmos] 0] - - py
            lassign [pad [at latch $nmos] 0] - - ny
            vwire m1 $cx $py $ny 34
        }

        # inverter output to column A's gates
        lassign $col($side,A) xa pa na
        set xin [drop [at latch $MIP] [net_strip latch $MIP $in] $ys]
        stub [at latch $MIN] [net_strip latch $MIN $in] bottom $ys
        hwire m2 $yr $xin $xa
        via1 $xa $yr
        set ::pin(latch,$in) [list metal2 $xin $yr]

        # this gate's output on the outer strip of column B
        lassign $col($side,B) xb pb nb
        set xo [drop [at latch $pb] [net_strip latch $pb $own] $ys]
        set xs $xo
        foreach nmos [list $na $nb] {
            lappend xs [stub [at latch $nmos] [net_strip latch $nmos $own] bottom $ys]
        }
        hwire m2 $ys [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        stack $xo $yline($own) 2 $level($own)
        lappend ends($own) $xo
        set ::pin(latch,$own) [list metal2 $xo $ys]

        # the other gate's output lands beside column B, clear of the m2 on
        # its outer strip
        set xl [expr {$xb - $side * $land}]
        hwire m1 $yline($other) $xb $xl 72
        stack $xl $yline($other) 1 $level($other)
        lappend ends($other) $xl

        # series node of the PMOS pair
        set xs {}
        foreach pmos [list $pa $pb] {
            lappend xs [stub [at latch $pmos] [net_strip latch $pmos $ink] top [expr {$p_bottom + [i 3.55]}] 0]
        }
        hwire m1 [expr {$p_bottom + [i 3.55]}] {*}$xs 34
    }

    # QB on in m2 to the output buffer's gates, DOUT from its drains
    lassign $col(1,O) xd pd nd
    set xl [expr {$xd - $land}]
    lassign $::pin(latch,QB) - xo
    hwire m2 $yline(QB) $xo $xl 76
    via1 $xl $yline(QB)
    hwire m1 $yline(QB) $xd $xl 72
    lassign [centre_of [at latch $nd] [net_strip latch $nd DOUT]] - ydout
    set x [drop [at latch $pd] [net_strip latch $pd DOUT] $ydout]
    drop [at latch $nd] [net_strip latch $nd DOUT] $ydout
    set ::pin(latch,DOUT) [list metal2 $x [expr {($p_bottom + $ydout) / 2}]]
    foreach net {Q QB} {
        hwire m$level($net) $yline($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]
    }

    # inputs: both trunks west of the quad, A1 outside A2 and 2.5 um from
    # it, which keeps their coupling down. Each net takes one pad of its own
    # row at the row's west end and the far pad of the other row across the
    # quad.
    set a1_x [expr {$xc - $trunk}]
    set a2_x [expr {$a1_x + [i 2.5]}]
    foreach key {Q1L Q1R Q2L Q2R} {gate_bar [at latch $key]}
    lassign [pad [at latch Q1L] 0] - ulx uy
    lassign [pad [at latch Q1R] 0] - urx -
    lassign [pad [at latch Q2L] 0] - llx ly
    lassign [pad [at latch Q2R] 0] - lrx -
    set ya1 [expr {$uy + [i 0.55]}]
    set yl1 [expr {$ly - [i 0.6]}]
    set yl2 [expr {$ly - [i 1.15]}]
    set x [expr {$ulx - [i 0.1]}]
    via1 $x $uy
    hwire m2 $uy $a2_x $x
    set x [expr {$lrx + [i 0.1]}]
    vwire m1 $x $ly $yl2 34
    via1 $x $yl2
    hwire m2 $yl2 $a2_x $x
    set x [expr {$urx + [i 0.1]}]
    vwire m1 $x $uy $ya1 34
    via1 $x $ya1
    hwire m2 $ya1 $a1_x $x
    set x [expr {$llx - [i 0.1]}]
    vwire m1 $x $ly $yl1 34
    via1 $x $yl1
    hwire m2 $yl1 $a1_x $x
    foreach y [list $ya1 $yl1] {via2 $a1_x $y}
    foreach y [list $uy $yl2] {via2 $a2_x $y}
    vwire m3 $a1_x $yl1 $ya1
    vwire m3 $a2_x $yl2 $uy
    set ::pin(latch,A1) [list $a1_x $yl1 $ya1]
    set ::pin(latch,A2) [list $a2_x $yl2 $uy]

    # tail: its drains up into the gap under the quad, then an m3 line on
    # the axis to the tail strips of the channel
    set yt [expr {$t_top + [i 0.75]}]
    set ta [stub [at latch MTL] 1 top $yt]
    set tb [stub [at latch MTR] 0 top $yt]
    hwire m2 $yt $ta $tb
    set ::pin(latch,T) [list metal2 $xc $yt]
    via2 $xc $yt
    via2 $xc $ytc
    vwire m3 $xc $yt $ytc
    foreach key {MTL MTR} k {0 1} side {-1 1} {
        set x0 [stub [at latch $key] $k top [expr {$t_top + [i 0.35]}] 0]
        hwire m1 [expr {$t_top + [i 0.35]}] $x0 [expr {$side < 0 ? $west : $east}] 34
    }

    # supplies: PMOS with pads below up to the ring, NMOS of the upper row
    # down to a line out to the ring's sides
    foreach key {MIP1 MIP2 M5 M6 MQP1 MBP1 MOP} {
        stub [at latch $key] [net_strip latch $key VDD] top $ring_top 0
    }
    foreach key {MIN1 MQN1 MQN2 MIN2 MBN1 MBN2 MON} {
        lappend vss [stub [at latch $key] [net_strip latch $key VSS] bottom $yv 0]
    }
    hwire m1 $yv $west [tcl::mathfunc::max {*}[lrange $vss 0 2]] 34
    hwire m1 $yv [tcl::mathfunc::min {*}[lrange $vss 3 end]] $east 34

    # strobe: the reset gates on an m2 line above the PMOS row and the tail
    # gates on one below the tail, joined by one m4 riser on the axis, which
    # passes under QB's line in m3
    set ys1 [expr {$p_bottom + [i 3.1]}]
    set ys0 [expr {$t_bottom - [i 0.75]}]
    set sx {}
    foreach key {MR1 MR3 MR4 MR2} {lappend sx [gate_stub [at latch $key] 0 $ys1]}
    lassign [pad [at latch MTL] 0] - ax ay
    lassign [pad [at latch MTR] 0] - bx by
    hwire m1 $ay $ax $bx 46
    vwire m1 $xc $ay $ys0 34
    via1 $xc $ys0
    hwire m2 $ys1 [tcl::mathfunc::min {*}$sx] [tcl::mathfunc::max {*}$sx]
    stack $xc $ys1 2 4
    stack $xc $ys0 2 4
    set under0 [expr {$yline(QB) - [i 1.0]}]
    set under1 [expr {$yline(QB) + [i 0.72]}]
    vwire m4 $xc $ys0 $under0
    via3 $xc $under0
    vwire m3 $xc $under0 $under1
    via3 $xc $under1
    vwire m4 $xc $under1 $ys1
    set ::pin(latch,stbd) [list $xc $ys0]
    set ::pin(latch,box) [list $west $s_ring $east $ring_top]
    set ::pin(latch,ring) [list $west $s_ring $east $n_ring]
}

# ----------------------------------------------------------------------------
# Strobe buffer
# ----------------------------------------------------------------------------
# Two inverters beside the StrongARM's tail, PMOS above NMOS with the gate
# pads facing each other, the second (MBUFP, MBUFN) on the StrongARM's side.
# STBD leaves its NMOS on the level of the tail gates' line.

proc draw_strobe {x0 ys0 ybottom} {
    set h [half_width latch.MBUFP 1]
    set x2 [expr {$x0 + [i 0.5] + $h}]
    set x1 [expr {$x2 + 2 * $h + [i 0.3]}]
    set x3 [expr {$x1 + $h + [i 0.5]}]
    set n_top [expr {$ys0 + [i 2.05]}]
    set p_bottom [expr {$n_top + [i 2.6]}]
    set ring_top [expr {$p_bottom + [i 4.9]}]
    set p_ring [expr {$p_bottom - [i 0.76]}]
    set n_ring [expr {$p_bottom - [i 1.7]}]
    foreach pmos {MBUFP MIP} nmos {MBUFN MIN} x [list $x2 $x1] net {STBD STBB} {
        unit_at strobe $pmos latch.$pmos bottom [list $net VDD] $x \
            [expr {$p_bottom + [i [lindex [device latch.$pmos] 2]] / 2}]
        unit_at strobe $nmos latch.$nmos top [list $net VSS] $x \
            [expr {$n_top - [i [lindex [device latch.$nmos] 2]] / 2}]
    }
    ring n $x0 $p_ring $x3 $ring_top {n e w}
    ring p $x0 $ybottom $x3 $n_ring {s e w}

    # gates across the gap
    foreach pmos {MBUFP MIP} nmos {MBUFN MIN} {
        lassign [pad [at strobe $pmos] 0] - gx gy
        lassign [pad [at strobe $nmos] 0] - - ny
        vwire m1 $gx $gy $ny 34
    }
    set ygap [expr {($p_ring + $n_ring) / 2}]

    # STBB to the second inverter's gates, STBD down to the tail gates' line
    set yb [expr {$n_top - [i 1.15]}]
    set x [drop [at strobe MIP] 0 $yb]
    stub [at strobe MIN] 0 bottom $yb
    set y [expr {$ygap - [i 0.2]}]
    set xl [expr {$x2 + [i 0.3]}]
    hwire m2 $y $x $xl
    via1 $xl $y
    hwire m1 $y $x2 $xl 72
    set ::pin(strobe,STBB) [list [expr {($x + $xl) / 2}] $y]
    set x [drop [at strobe MBUFP] 0 $ys0]
    stub [at strobe MBUFN] 0 bottom $ys0

    # supplies
    foreach key {MBUFP MIP} {stub [at strobe $key] 1 top $ring_top 0}
    foreach key {MBUFN MIN} {stub [at strobe $key] 1 bottom $ybottom 0}

    set ::pin(strobe,STBD) $x
    set ::pin(strobe,STB) [list metal1 $x1 [expr {$ygap + [i 0.2]}]]
    set ::pin(strobe,box) [list $x0 $ybottom $x3 $ring_top]
    set ::pin(strobe,n) [list $x3 [expr {($p_ring + $ring_top) / 2}]]
    set ::pin(strobe,p) [list $x0 [expr {($ybottom + $n_ring) / 2}]]
}

proc band_width {entries} {
    set total 0
    foreach entry $entries {
        lassign $entry key device nets gap
        if {$gap eq ""} {set gap 0.3}
        incr total [expr {2 * [half_width $device [expr {[llength $nets] - 1}]] + [i $gap]}]
    }
    return [expr {$total - [i [expr {$gap eq "" ? 0.3 : $gap}]]}]
}

# a supply track of a band carried to the west side of its ring
proc tie {name net} {
    lassign $::band($name,$net,bottom) x0 x1 y
    lassign $::band($name,ring) rx0 - - -
    hwire m2 $y $rx0 $x1
    via1 $rx0 $y
}

# extent of a band above and below its centre line, ring included
proc band_extent {entries top_nets bottom_nets} {
    set up 0
    set down 0
    foreach entry $entries {
        lassign $entry key device nets
        lassign [unit_of $device top [expr {[llength $nets] - 1}]] model finger l fingers
        set cell [fet_unit $model $finger $l $fingers top]
        set g $::unit($cell)
        set centre [expr {([dict get $g diff0] + [dict get $g diff1]) / 2}]
        set up [expr {max($up, [lindex [dict get $g pads] 0 2] - $centre)}]
        set down [expr {max($down, $centre - [dict get $g diff0])}]
    }
    set above [expr {$up + [i 0.55] + max(0, [llength $top_nets] - 1) * [i 0.6] + [i 0.6]}]
    set below [expr {$down + [i 0.55] + max(0, [llength $bottom_nets] - 1) * [i 0.6] + [i 0.6]}]
    return [list $above $below]
}

# ring around a band, a margin outside its units and tracks
proc band_ring {name kind {straps {n s e w}}} {
    lassign $::band($name,box) x0 y0 x1 y1
    set m [i 0.6]
    ring $kind [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}] $straps
    set ::band($name,ring) [list [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]]
}

# m3 riser at x through band tracks, each given as {band net where}; every
# track is carried on in m2 to the riser
proc riser {x keys {from ""} {to ""}} {
    set ys {}
    foreach key $keys {
        lassign $key name net where
        lassign $::band($name,$net,$where) x0 x1 y
        hwire m2 $y [expr {min($x0, $x)}] [expr {max($x1, $x)}]
        via2 $x $y
        set ::band($name,$net,$where) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}] $y]
        lappend ys $y
    }
    if {$from ne ""} {lappend ys $from}
    if {$to ne ""} {lappend ys $to}
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# track of a band, as {x0 x1 y}
proc track {name net where} {return $::band($name,$net,$where)}

# ----------------------------------------------------------------------------
# HZ and VS clusters
# ----------------------------------------------------------------------------
# The switches and clamps on HZ sit left of the HZ trunk, and their twins
# on VS right of the VS trunk as its mirror image, row for row and track
# for track. Each band's HZ (VS) strips drop onto an m2 line along its
# centre that ends on the trunk.

set hz_p {{MCU fold.MCU {VSS HZ VSS HZ VSS}} {MEP fold.MEP {VR HZ}} {MED fold.MED {HZ HZ}}}
set hz_n {{MCL fold.MCL {VDD HZ VDD HZ VDD}} {MEN fold.MEN {VR HZ}}}
set vs_p {{TED latch.TED {VS VS}} {TEP latch.TEP {VS VR}} {MCUS fold.MCUS {VSS VS VSS VS VSS}}}
set vs_n {{TEN latch.TEN {VS VR}} {MCLS fold.MCLS {VDD VS VDD VS VDD}}}

proc draw_clusters {xc trunk ytop} {
    set clear [i 1.8]
    set hx [expr {$xc - $trunk - $clear}]
    set vx [expr {$xc + $trunk + $clear}]
    set yp [expr {$ytop - [i 10.3]}]
    set yn [expr {$yp - [i 17.3]}]

    band hzp [expr {$hx - [band_width $::hz_p]}] $yp $::hz_p {GU EQB EQ} {VSS VR} HZ
    band_ring hzp n {n e w}
    band hzn [expr {$hx - [band_width $::hz_n]}] $yn $::hz_n {GL EQ} {VDD VR} HZ
    band_ring hzn p {s e w}
    band vsp $vx $yp $::vs_p {GU EQB EQ} {VSS VR} VS 1
    band_ring vsp n {n e w}
    band vsn $vx $yn $::vs_n {GL EQ} {VDD VR} VS 1
    band_ring vsn p {s e w}

    foreach name {hzp hzn} {
        lassign $::band($name,HZ,mid) a b y
        hwire m2 $y $b [expr {$xc - $trunk}]
        via2 [expr {$xc - $trunk}] $y
    }
    foreach name {vsp vsn} {
        lassign $::band($name,VS,mid) a b y
        hwire m2 $y [expr {$xc + $trunk}] $a
        via2 [expr {$xc + $trunk}] $y
    }
}

# ----------------------------------------------------------------------------
# Cascodes
# ----------------------------------------------------------------------------
# Each cascode sits in its own deep n-well. A p+ ring taps its p-well to the
# body port, and the deep n-well's n-well ring goes to VDD. Sources join on
# an m2 track below the fingers. The input cascodes' drains run down in m1
# to a track of their own, and the output cascodes' drains meet on an m2
# line at the middle of their partial contacts, where the HZ trunk and the
# VGP riser land.

proc draw_island {name xc ybottom drain_exit {gate_side left}} {
    lassign [device $name] - model w l nf drain gate source body cover
    set finger [format %g [expr {double($w) / $nf}]]
    set full {}
    # sources on the inner strips, so the forward-biased source junction
    # has two strips of area rather than three
    for {set k 1} {$k < $nf} {incr k 2} {lappend full $k}
    set cell [fet_unit $model $finger $l $nf top $cover $full]
    load cim_core
    set g $::unit($cell)
    lassign [dict get $g box] bx0 by0 bx1 by1
    set grow [i $::rule(pwell_ring)]
    set deep [i $::rule(dnwell)]
    set pitch [i 0.6]

    # vertical budget inside the p+ ring, bottom to top
    set below [expr {$drain_exit eq "bottom" ? 2 : 1}]
    set py0 [expr {$ybottom + $deep}]
    set track0 [expr {$py0 + $grow + [i 0.2]}]
    set unit_y [expr {$track0 + $below * $pitch + [i 0.3] - [dict get $g diff0]}]
    set p [place $cell [expr {$xc - ($bx0 + $bx1) / 2}] $unit_y]
    lassign [unit_box $p] ux0 uy0 ux1 uy1
    lassign [pad $p 0] - - pady
    set gate_y [expr {$pady + [i 0.55]}]
    set px0 [expr {$ux0 - $grow}]
    set px1 [expr {$ux1 + $grow}]
    set py1 [expr {$gate_y + $grow + [i 0.2]}]

    # sources and drains
    set source_y [expr {$track0 + ($below - 1) * $pitch}]
    set drain_y $track0
    set sx {}
    set dx {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k in $full} {
            lappend sx [stub $p $k bottom $source_y]
            continue
        }
        lassign [contact_span $p $k] x c0 c1
        set yc [expr {($c0 + $c1) / 2}]
        mcon $x $yc
        if {$drain_exit eq "bottom"} {
            vwire m1 $x $yc $drain_y 34
            via1 $x $drain_y
        } else {
            via1 $x $yc
            set drain_y $yc
        }
        lappend dx $x
    }
    hwire m2 $source_y [tcl::mathfunc::min {*}$sx] [tcl::mathfunc::max {*}$sx]
    hwire m2 $drain_y [tcl::mathfunc::min {*}$dx] [tcl::mathfunc::max {*}$dx]

    # gate: the bar runs on past the first (or last) finger to its via
    lassign [gate_bar $p] gx0 gx1 gy
    if {$gate_side eq "left"} {
        set gx [expr {$gx0 - [dict get $g pitch]}]
        rect m1 [expr {$gx - 23}] [expr {$gy - 23}] $gx0 [expr {$gy + 23}]
    } else {
        set gx [expr {$gx1 + [dict get $g pitch]}]
        rect m1 $gx1 [expr {$gy - 23}] [expr {$gx + 23}] [expr {$gy + 23}]
    }
    vwire m1 $gx $gy $gate_y 34
    via1 $gx $gate_y

    # p-well tap ring and the deep n-well around it
    box values $px0 $py0 $px1 $py1
    sky130::subconn_guard_draw
    box values [expr {$px0 - $deep}] [expr {$py0 - $deep}] [expr {$px1 + $deep}] [expr {$py1 + $deep}]
    sky130::deep_nwell_draw

    # body tap on the left side of the p+ ring, VDD tap on the right side
    # of the deep n-well's ring
    set body_y [expr {($py0 + $py1) / 2}]
    mcon $px0 $body_y 45
    set ring_x [expr {$px1 + $deep + 6}]
    mcon $ring_x $body_y 45

    set ::pin($name,source) [list [tcl::mathfunc::min {*}$sx] [tcl::mathfunc::max {*}$sx] $source_y]
    set ::pin($name,drain) [list [tcl::mathfunc::min {*}$dx] [tcl::mathfunc::max {*}$dx] $drain_y]
    set ::pin($name,gate) [list $gx $gate_y]
    set ::pin($name,body) [list $px0 $body_y]
    set ::pin($name,vdd) [list $ring_x $body_y]
    set ::pin($name,box) [list [expr {$px0 - $deep - [i 0.4]}] [expr {$py0 - $deep - [i 0.4]}] \
                              [expr {$px1 + $deep + [i 0.4]}] [expr {$py1 + $deep + [i 0.4]}]]
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# The generator's cell has the bottom plate in m3, m4 over the top plate,
# and an m4 strip along its right edge tied to the bottom plate by via3.

proc cap_unit {w l cover} {
    set name [string map {. p} "u_cap_mim_w${w}_l${l}_c${cover}"]
    if {[info exists ::unit($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l ccov $cover]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    set plate [bbox mimcc]
    set strip [bbox via3]
    set ::unit($name) [dict create kind cap box [cellbox] plate $plate strip $strip]
    if {[info exists ::top]} {load $::top}
    return $name
}

# MIM capacitor with its m3 plate's lower left corner at (x, y); records the
# top plate centre and the bottom plate strip
proc draw_cap {name x y} {
    foreach row $::capacitors {if {[lindex $row 0] eq $name} {lassign $row - w l top bottom cover}}
    set cell [cap_unit $w $l $cover]
    set g $::unit($cell)
    lassign [dict get $g box] x0 y0 x1 y1
    set p [place $cell [expr {$x - $x0}] [expr {$y - $y0}]]
    lassign $p - ox oy
    lassign [dict get $g plate] a b c d
    set ::pin($name,top) [list [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($b + $d) / 2}] \
        [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]]
    lassign [dict get $g strip] a b c d
    set ::pin($name,bottom) [list [expr {$ox + ($a + $c) / 2}] [expr {$oy + $b}] [expr {$oy + $d}]]
    set ::pin($name,box) [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
}

# ----------------------------------------------------------------------------
# Clamp bias string
# ----------------------------------------------------------------------------
# RU and RL are each drawn as two 27.5 um segments in series, joined at the
# bottom, so that the 55 um resistors fit the height of the latch. All four
# outer ends are at the top. The PMOS devices of the string sit above the
# NMOS ones, CGU over the first and CGL over the second.

set string_p {{MKL fold.MKL {VDD GL}} {MSU fold.MSU {VDD SU}} {MSU2 fold.MSU2 {VDD SU}} {MRU fold.MRU {SU GU}}}
set string_n {{MSL fold.MSL {VSS SL}} {MSL2 fold.MSL2 {VSS SL}} {MKU fold.MKU {VSS GU}} {MRL fold.MRL {SL GL}}}

proc draw_string {x0 ytop} {
    # resistor segments left to right: the halves of RU, then of RL
    set seg_x {}
    set tops {}
    foreach name {fold.RU fold.RU fold.RL fold.RL} k {0 1 2 3} {
        foreach row $::resistors {if {[lindex $row 0] eq $name} {lassign $row - model w l first second}}
        lappend tops [expr {$k % 2 ? $second : $first}]
        set cell [res_unit $model $w [format %g [expr {$l / 2.0}]]]
        set g $::unit($cell)
        lassign [dict get $g box] bx0 by0 bx1 by1
        set x [expr {$x0 + $k * [i 2.0]}]
        set p [place $cell [expr {$x - [dict get $g x]}] [expr {$ytop - [i 0.8] - $by1}]]
        lassign $p - ox oy
        set yt($k) [expr {$oy + [dict get $g top]}]
        set yb($k) [expr {$oy + [dict get $g bottom]}]
        lappend seg_x $x
    }
    foreach a {0 2} b {1 3} {
        hwire m1 $yb($a) [lindex $seg_x $a] [lindex $seg_x $b] 46
    }
    foreach k {0 1 2 3} {
        via1 [lindex $seg_x $k] $yt($k)
        set ::pin(string,[lindex $tops $k],$k) [list [lindex $seg_x $k] $yt($k)]
    }

    # devices
    set bx [expr {$x0 + [i 8.0]}]
    lassign [band_extent $::string_p {VBP GU} {VDD SU GL GU}] pa pb
    lassign [band_extent $::string_n {VBN GL} {VSS SL GL GU}] na nb
    set yp [expr {$ytop - $pa}]
    set yn [expr {$yp - $pb - [i 1.2] - $na}]
    band sp $bx $yp $::string_p {VBP GU} {VDD SU GL GU}
    band_ring sp n {n e w}
    tie sp VDD
    band sn $bx $yn $::string_n {VBN GL} {VSS SL GL GU}
    band_ring sn p {s e w}
    tie sn VSS

    # resistor ends onto the string tracks: SU and SL turn down past the
    # other tops before they run to their risers
    lassign $::pin(string,SU,1) x y
    set rx [expr {$bx - [i 1.0]}]
    set low [expr {$y - [i 1.6]}]
    vwire m2 $x $y $low
    hwire m2 $low $x $rx
    via2 $rx $low
    riser $rx {{sp SU bottom}} $low
    lassign $::pin(string,SL,2) x y
    set rx [expr {$bx - [i 2.0]}]
    set low [expr {$y - [i 0.8]}]
    vwire m2 $x $y $low
    hwire m2 $low $x $rx
    via2 $rx $low
    riser $rx {{sn SL bottom}} $low
    lassign $::pin(string,VR,0) xa ya
    lassign $::pin(string,VR,3) xb -
    set ::pin(string,VR) [list $xa $xb $ya]

    # GU and GL join on risers right of the bands
    lassign $::band(sp,box) - - right -
    set gu [expr {$right + [i 1.6]}]
    set gl [expr {$right + [i 2.4]}]
    riser $gu {{sp GU top} {sp GU bottom} {sn GU bottom}}
    riser $gl {{sp GL bottom} {sn GL top} {sn GL bottom}}
    set ::pin(string,GU) $gu
    set ::pin(string,GL) $gl
}

# ----------------------------------------------------------------------------
# VR follower
# ----------------------------------------------------------------------------
# Five-transistor follower under CR, its risers left of the capacitor.

set follower_p {{ML1 fold.ML1 {na VDD}} {ML2 fold.ML2 {VDD VR}}}
set follower_n {{MA fold.MA {na tail}} {MB fold.MB {tail VR}} {MT fold.MT {tail VSS}}}

proc draw_follower {x0 ytop} {
    lassign [band_extent $::follower_p {na} {VDD na VR}] pa pb
    lassign [band_extent $::follower_n {VGP VR VBN} {na tail VR VSS}] na nb
    set yp [expr {$ytop - $pa}]
    set yn [expr {$yp - $pb - [i 1.2] - $na}]
    band fp $x0 $yp $::follower_p {na} {VDD na VR}
    band_ring fp n {n e w}
    tie fp VDD
    band fn $x0 $yn $::follower_n {VGP VR VBN} {na tail VR VSS}
    band_ring fn p {s e w}
    tie fn VSS
    set r [expr {$x0 - [i 2.0]}]
    riser $r {{fp na top} {fp na bottom} {fn na bottom}}
    set r [expr {$x0 - [i 2.8]}]
    riser $r {{fp VR bottom} {fn VR top} {fn VR bottom}}
    set ::pin(follower,VR) $r
    set ::pin(follower,VGP) [expr {$x0 - [i 3.6]}]
    set ::pin(follower,VBN) [expr {$x0 - [i 4.4]}]
}

# ----------------------------------------------------------------------------
# Mirror wiring
# ----------------------------------------------------------------------------
# Cascode sources drop in m3 onto their channel tracks and the input
# cascodes' drains onto the top gate tracks of the primaries. The output
# cascodes' drains are met by the HZ trunk and the VGP riser.

proc wire_mirrors {hz_x} {
    foreach name {column.M3 column.M4 reference.M3 reference.M4} net {d1c d2c d1r d2r} end {1 0 1 0} {
        lassign $::pin($name,source) x0 x1 y
        set x [expr {$end ? $x1 : $x0}]
        lassign $::pin(primaries,$net) - - ty
        if {[info exists ::pin(primaries,$net.b)]} {lassign $::pin(primaries,$net.b) - - ty}
        via2 $x $y
        via2 $x $ty
        if {[info exists ::pin(primaries,$net.t)]} {via2 $x [lindex $::pin(primaries,$net.t) 2]}
        vwire m3 $x $y $ty
    }
    foreach name {column.M3 reference.M3} net {RBL RBLR} {
        lassign $::pin($name,drain) x0 x1 y
        lassign $::pin(primaries,top,$net) - - ty
        via2 $x0 $y
        via2 $x0 $ty
        vwire m3 $x0 $y $ty
    }

    # gates: VCASC in m2 between the column cascodes, VCASR in m4
    lassign $::pin(column.M4,gate) ax ay
    lassign $::pin(column.M3,gate) bx by
    hwire m2 $ay $ax [expr {$bx - [i 1.0]}]
    vwire m2 [expr {$bx - [i 1.0]}] $ay $by
    hwire m2 $by [expr {$bx - [i 1.0]}] $bx
    set ::pin(VCASC) [list [expr {($ax + $bx) / 2}] $ay metal2]
    lassign $::pin(reference.M4,gate) ax ay
    lassign $::pin(reference.M3,gate) bx by
    stack $ax $ay 2 4
    stack $bx $by 2 4
    hwire m4 $ay $ax $bx 100
    vwire m4 $bx $ay $by 100
    set ::pin(VCASR) [list $bx $ay metal4]

    # HZ trunk: from the fold pair's drain line to the output cascode
    lassign $::pin(fold,hz) xs hy
    lassign $::pin(column.M4,drain) x0 x1 dy
    hwire m2 $dy $x0 $hz_x
    via2 $hz_x $dy
    via2 $hz_x $hy
    vwire m3 $hz_x $hy $dy

    # VGP: from the reference output cascode up to the gate bar
    lassign $::pin(reference.M4,drain) x0 x1 dy
    lassign $::pin(fold,vgp) - - by
    set x [expr {($x0 + $x1) / 2}]
    hwire m2 $dy $x0 $x1
    via2 $x $dy
    stack $x $by 1 3
    vwire m3 $x $dy $by
}

# ----------------------------------------------------------------------------
# Control and bias lines
# ----------------------------------------------------------------------------
# EQ, VR and EQB cross the core in m4 just below the fold pair's ring,
# clear of its gates. VR runs between EQ and EQB, whose opposite edges at
# release then couple charge of opposite sign into it. VBN runs over the
# lower end of the fold pair's fingers, away from VR, and drops to the
# preamplifier's tail on its axis. Each band reaches the lines on an m3
# riser beside it. GU and GL cross below EQB from the string's risers over
# both clusters, and drop onto the gate tracks of the clamps on each side.

proc wire_globals {} {
    lassign $::pin(fold,box) - fy0 - -
    set y(EQ) [expr {$fy0 - [i 0.4]}]
    set y(VR) [expr {$fy0 - [i 1.2]}]
    set y(EQB) [expr {$fy0 - [i 2.0]}]
    set y(VBN) [expr {$fy0 + [i 1.7]}]
    set y(GU) [expr {$fy0 - [i 2.8]}]
    set y(GL) [expr {$fy0 - [i 3.6]}]

    # HZ side: VR, EQ and EQB risers left of the clusters, GU and GL carried
    # on to the string's risers
    set hx [expr {[lindex $::band(hzp,ring) 0] - [i 1.0]}]
    foreach net {VR EQ EQB} k {0 1 2} {set rx($net) [expr {$hx - $k * [i 0.8]}]}
    riser $rx(VR) {{hzp VR bottom} {hzn VR bottom}} "" $y(VR)
    via3 $rx(VR) $y(VR)
    riser $rx(EQ) {{hzp EQ top} {hzn EQ top}} "" $y(EQ)
    via3 $rx(EQ) $y(EQ)
    riser $rx(EQB) {{hzp EQB top}} "" $y(EQB)
    via3 $rx(EQB) $y(EQB)
    lassign [track hzp GU top] a b ty
    hwire m2 $ty $::pin(string,GU) $b
    via2 $::pin(string,GU) $ty
    vwire m3 $::pin(string,GU) $ty [lindex [track sp GU top] 2]
    lassign [track hzn GL top] a b ty
    hwire m2 $ty $::pin(string,GL) $b
    via2 $::pin(string,GL) $ty

    # VS side, the mirror image. EQB, whose riser is the shortest, stands
    # nearest to the StrongARM's A1 trunk.
    set vx [expr {[lindex $::band(vsp,ring) 2] + [i 1.0]}]
    foreach net {VR EQ EQB} k {0 1 2} {set sx($net) [expr {$vx + $k * [i 0.8]}]}
    riser $sx(VR) {{vsp VR bottom} {vsn VR bottom}} "" $y(VR)
    via3 $sx(VR) $y(VR)
    riser $sx(EQ) {{vsp EQ top} {vsn EQ top}} "" $y(EQ)
    via3 $sx(EQ) $y(EQ)
    riser $sx(EQB) {{vsp EQB top}} "" $y(EQB)
    via3 $sx(EQB) $y(EQB)

    # GU leaves the string's riser under CGU's landing, GL the top of its
    # riser, which runs on up in m3
    set gu $::pin(string,GU)
    set gl $::pin(string,GL)
    set landing [expr {[lindex $::band(sp,ring) 3] + [i 0.2]}]
    via3 $gu $y(GU)
    vwire m3 $gu $y(GU) $landing 84
    vwire m4 $gu $y(GU) $landing 100
    vwire m3 $gl [lindex [track sp GL bottom] 2] $y(GL)
    via3 $gl $y(GL)

    # each clamp's gate track drops from the line above it in m3 at its own
    # gate stub, the GL drops passing over the PMOS rows
    foreach side {hz vs} {
        lassign [track ${side}p GU top] a - ty
        via2 $a $ty
        vwire m3 $a $ty $y(GU)
        via3 $a $y(GU)
        lappend ends(GU) $a
        lassign [track ${side}n GL top] a - ty
        via2 $a $ty
        vwire m3 $a $ty $y(GL)
        via3 $a $y(GL)
        lappend ends(GL) $a
    }
    hwire m4 $y(GU) $gu [lindex $ends(GU) end]
    hwire m4 $y(GL) $gl [lindex $ends(GL) end]
    set ::pin(line,GU) [list [lindex $ends(GU) end] $y(GU)]
    set ::pin(line,GL) [list [lindex $ends(GL) end] $y(GL)]

    # string: VR at the tops of the outer segments, joined in m4 over the
    # inner tops, VBN from the NMOS band
    lassign $::pin(string,VR) xa xb yr
    stack $xa $yr 2 4
    stack $xb $yr 2 4
    hwire m4 $yr $xa $xb
    vwire m4 $xa $yr $y(VR)
    set vb [expr {[lindex $::band(sn,ring) 0] - [i 3.0]}]
    riser $vb {{sn VBN top}} "" $y(VBN)
    via3 $vb $y(VBN)

    # follower: VR, VBN and VGP
    lassign [track fn VR top] - - fy
    vwire m3 $::pin(follower,VR) $fy $y(VR)
    via3 $::pin(follower,VR) $y(VR)
    riser $::pin(follower,VBN) {{fn VBN top}} "" $y(VBN)
    via3 $::pin(follower,VBN) $y(VBN)
    lassign $::pin(fold,vgp) bar0 bar1 by
    set x $::pin(follower,VGP)
    riser $x {{fn VGP top}} "" $by
    if {$x > $bar1} {
        via2 $x $by
        hwire m2 $by $bar1 $x
        via1 $bar1 $by
    } else {
        stack $x $by 1 3
    }

    # preamplifier tail: down the axis in m3 to just above the quad's ring,
    # then in m4 over the quad, whose channel holds m3 on the axis
    lassign $::pin(preamp,vbn) px py pb
    via3 $px $y(VBN)
    vwire m3 $px $y(VBN) $pb
    via3 $px $pb
    vwire m4 $px $pb $py

    # CR's top plate hangs from the VR line
    lassign $::pin(fold.CR,top) cx - - - - cy1
    vwire m4 $cx $cy1 $y(VR)

    hwire m4 $y(VR) $xa $cx
    hwire m4 $y(EQ) $rx(EQ) $sx(EQ)
    hwire m4 $y(EQB) $rx(EQB) $sx(EQB)
    hwire m4 $y(VBN) $vb $::pin(follower,VBN)
    foreach net {VR EQ EQB VBN} {set ::pin(line,$net) $y($net)}
    set ::pin(line,x) [list $xa $cx]
}

# ----------------------------------------------------------------------------
# Latch links
# ----------------------------------------------------------------------------
# STBD runs from the strobe buffer along the tail gates' line to the foot
# of the StrongARM's riser, and the strobe buffer's p+ ring joins the
# StrongARM's.

proc wire_latch {} {
    lassign $::pin(latch,stbd) x y
    hwire m2 $y $x $::pin(strobe,STBD)
    lassign $::pin(strobe,p) x y
    hwire m1 $y [lindex $::pin(latch,ring) 2] $x 46
}

# ----------------------------------------------------------------------------
# VS trunk
# ----------------------------------------------------------------------------
# The VS trunk mirrors the HZ trunk down to the twin switches, and the VS
# lines run across the fold pair above the HZ drain line, so that both
# comparison nodes see the same neighbours. CS sits beside the fold pair
# and meets the top of the trunk in m4.

proc wire_vs {vs_x offset} {
    lassign $::pin(fold,hz) - hy
    lassign $::pin(fold,box) fx0 - fx1 -
    set xc [expr {($fx0 + $fx1) / 2}]
    set y [expr {$hy + $offset}]
    set k 0
    foreach length $::vs_lines {
        set half [expr {[i $length] / 2}]
        set yk [expr {$y + $k * [i 3.0]}]
        hwire m2 $yk [expr {$xc - $half}] [expr {$xc + $half}]
        via2 $vs_x $yk
        incr k
    }
    set y [expr {$y + ($k - 1) * [i 3.0]}]
    lassign $::band(vsn,VS,mid) - - low
    vwire m3 $vs_x $y $low

    # CS's top plate meets the top of the trunk in m4, at the middle of its
    # contact whatever CS's size
    lassign $::pin(latch.CS,top) cx cy a b c d
    via3 $vs_x $y
    hwire m4 $y $vs_x $cx
    vwire m4 $cx $y $cy
    set ::pin(vs,trunk) [list $vs_x $y $low]
}

# ----------------------------------------------------------------------------
# A1 and A2
# ----------------------------------------------------------------------------
# The preamplifier's drain lines leave its channel side by side and part in
# m3 just past the quad, A1 up and A2 down, so that the long lines to the
# StrongARM's input trunks run 2.2 um apart. The long lines are m4, which
# passes over the VS devices and is lighter than m2.

proc wire_pair {} {
    foreach net {A1 A2} x_jog {2.8 3.6} shift {0.6 -1.6} {
        lassign $::quad(preamp,$net) x0 x1 y
        lassign $::pin(latch,$net) x
        set xj [i $x_jog]
        set yl [expr {$y + [i $shift]}]
        hwire m2 $y [expr {min($x0, $x1)}] $xj
        via2 $xj $y
        vwire m3 $xj $y $yl 84
        via3 $xj $yl
        hwire m4 $yl $xj $x
        via3 $x $yl
        set ::pin(pair,$net) [list metal4 [expr {($xj + $x) / 2}] $yl]
    }
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# The n-well rings below the fold pair and the tops of RA1 and RA2 strap up
# in m1 to a line along the lower side of the fold pair's ring, which runs
# on to the rings beyond it. On the right an m3 rail pair (VDD, VSS) takes
# the strobe buffer's n-well, the follower's NMOS, CR, CS and, through an
# m4 line across the deep n-wells, the cascodes' n-well rings. The
# preamplifier's p+ ring drops to the primaries' ring between the column
# cascodes.

proc wire_supplies {} {
    lassign $::pin(fold,box) fx0 fy0 fx1 fy1
    set straps {}
    foreach name {hzp vsp sp fp} {
        lassign $::band($name,ring) x0 y0 x1 y1
        foreach x [list [expr {$x0 + [i 1.0]}] [expr {$x1 - [i 1.0]}]] {
            vwire m1 $x $y1 $fy0 46
            lappend straps $x
        }
    }
    lassign $::pin(latch,box) sx0 sy0 sx1 sy1
    foreach x [list [expr {$sx0 + [i 0.8]}] [expr {$sx1 - [i 0.8]}]] {vwire m1 $x $sy1 $fy0 46}
    foreach side {-1 1} {
        lassign $::pin(preamp,vdd,$side) x y
        vwire m1 $x $y $fy0 46
    }
    hwire m1 $fy0 [tcl::mathfunc::min {*}$straps] [tcl::mathfunc::max {*}$straps] 46
    lassign $::pin(preamp,box) lx0 ly0 lx1 ly1

    # rails on the right
    lassign $::pin(fold.CR,box) - - crx1 -
    set vdd [expr {$crx1 + [i 2.0]}]
    set vss [expr {$vdd + [i 1.5]}]
    lassign $::pin(primaries,box) px0 py0 px1 py1
    set top [expr {$fy0 + [i 6.0]}]
    hwire m2 $top $fx1 $vdd
    via1 $fx1 $top
    via2 $vdd $top
    lassign $::pin(strobe,n) x y
    hwire m2 $y $x $vdd
    via1 $x $y
    via2 $vdd $y
    set yd [expr {[lindex $::pin(column.M4,vdd) 1] - [i 0.3]}]
    via3 $vdd $yd
    vwire m3 $vdd $top $yd
    foreach name {reference.M4 column.M4 column.M3 reference.M3} {
        lassign $::pin($name,vdd) x y
        stack $x $y 1 4
        vwire m4 $x $y $yd 100
    }
    hwire m4 $yd [lindex $::pin(reference.M4,vdd) 0] $vdd

    # the clamps' VDD drains reach the m4 line left of the output cascode
    # and at its mirror image
    lassign [track hzn VDD bottom] a b y
    set x [expr {[lindex $::pin(column.M4,box) 0] - [i 1.0]}]
    hwire m2 $y $x $b
    via2 $x $y
    via3 $x $yd
    vwire m3 $x $y $yd
    lassign [track vsn VDD bottom] a b y
    set x [expr {-$x}]
    hwire m2 $y $a $x
    via2 $x $y
    via3 $x $yd
    vwire m3 $x $y $yd

    # VSS: rail to the primaries' ring and the follower's ring
    set yv [expr {$py1 - [i 2.0]}]
    hwire m2 $yv $px1 $vss
    via1 $px1 $yv
    via2 $vss $yv
    lassign $::band(fn,ring) - y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    hwire m2 $y $x1 $vss
    via1 $x1 $y
    via2 $vss $y
    lassign $::band(fn,ring) - - - fn1
    vwire m3 $vss $fn1 $yv
    lassign $::pin(fold.CR,bottom) sx sy0 sy1
    set y [expr {($sy0 + $sy1) / 2}]
    hwire m4 $y $sx $vss
    via3 $vss $y

    # preamplifier ring down to the primaries' ring, VSS m4 line to the rail
    set xc [expr {($lx0 + $lx1) / 2 - [i 2.0]}]
    stack $xc $ly0 1 3
    stack $xc $py1 1 3
    vwire m3 $xc $ly0 $py1
    set ys [expr {$ly0 - [i 6.2]}]
    via3 $xc $ys
    hwire m4 $ys $xc $vss
    via3 $vss $ys

    # CS's plate reaches the VSS rail, carried up beside the fold pair
    lassign $::pin(latch.CS,bottom) cx cy0 cy1
    set y [expr {($cy0 + $cy1) / 2}]
    hwire m4 $y $cx $vss
    via3 $vss $y
    vwire m3 $vss $fn1 $y

    # the clusters' p+ rings join the preamplifier's beside the trunks, and
    # the twin switches' ring the StrongARM's beyond the input trunks
    foreach name {hzn vsn} {
        lassign $::band($name,ring) x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2}]
        if {$name eq "hzn"} {hwire m1 $y $x1 $lx0 46} else {hwire m1 $y $lx1 $x0 46}
    }
    hwire m1 $y $x1 [lindex $::pin(latch,ring) 0] 46
    # the clamps' VSS drains land on the NMOS rings below
    lassign [track hzp VSS bottom] a b y
    set x [expr {[lindex $::band(hzn,ring) 0] + [i 0.8]}]
    via1 $x $y
    lassign $::band(hzn,ring) - - - ny1
    vwire m1 $x $y $ny1 34
    mcon $x $ny1
    lassign [track vsp VSS bottom] a b y
    set x [expr {[lindex $::band(vsn,ring) 2] - [i 0.8]}]
    via1 $x $y
    lassign $::band(vsn,ring) - - - ny1
    vwire m1 $x $y $ny1 34
    mcon $x $ny1

    # the string's NMOS ring to the primaries' ring, left of CGL
    lassign $::band(sn,ring) x0 y0 - -
    set x [expr {$x0 + [i 0.6]}]
    stack $x $y0 1 3
    stack $x $py1 1 3
    vwire m3 $x $y0 $py1
    set ::pin(vdd) [list $vdd $top]
    set ::pin(vss) [list $vss $yv]
}

# ----------------------------------------------------------------------------
# Clamp bias capacitors
# ----------------------------------------------------------------------------
# CGU over the string's PMOS band, CGL over its NMOS band; the top plates
# meet the GU and GL risers in m4 and the bottom plates the string's VSS.

proc wire_bias_caps {} {
    lassign $::band(sp,ring) x0 y0 x1 y1
    draw_cap fold.CGU [expr {$x0 + [i 2.9]}] [expr {$y1 - [i 20.9]}]
    lassign $::pin(fold.CGU,box) - cy0 - -
    draw_cap fold.CGL [expr {$x0 + [i 2.9]}] [expr {$cy0 - [i 1.6] - [i 20.4]}]

    # top plates: CGU leaves over its top edge, CGL under its bottom edge,
    # each clear of the bottom plates' strips on the right
    lassign $::pin(fold.CGU,top) cx cy a b c d
    set y [expr {$y1 + [i 0.2]}]
    vwire m4 $cx $d $y
    hwire m4 $y $cx $::pin(string,GU)
    stack $::pin(string,GU) $y 3 4
    vwire m3 $::pin(string,GU) $y [lindex [track hzp GU top] 2]
    lassign $::pin(fold.CGL,top) cx cy a b c d
    set y [expr {$b - [i 0.9]}]
    vwire m4 $cx $b $y
    hwire m4 $y $cx $::pin(string,GL)
    stack $::pin(string,GL) $y 3 4
    vwire m3 $::pin(string,GL) $y [lindex [track sn GL bottom] 2]

    # bottom plates: the strips meet in m4 across the gap, and CGL's plate
    # drops through a via2 beside its strip onto the NMOS ring of the string
    lassign $::pin(fold.CGU,bottom) sx sa sb
    lassign $::pin(fold.CGL,bottom) tx ta tb
    vwire m4 $sx $sa $tb 100
    lassign $::pin(fold.CGL,box) bx0 by0 bx1 by1
    lassign $::band(sn,ring) nx0 ny0 nx1 ny1
    set x [expr {$bx1 - [i 0.5]}]
    set y [expr {($ny0 + $ny1) / 2}]
    via2 $x $y
    hwire m2 $y $nx1 $x
    via1 $nx1 $y
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc tag {net layer x y} {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $net c $layer
}

# ports in the order of the subcircuit
set ports {RBL RBLR VCASC VCASR VBCI VBCO VBRI VBRO EQ EQB STB DOUT VBN VBP HZ VR VDD VSS}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

load cim_core -silent
load cim_core
snap internal
set top cim_core

# fold pair on top, the preamplifier with the HZ and VS clusters under its
# middle and the StrongARM right of them, clear of the VS side's risers,
# the cascodes above the primaries; the trunks run 7.3 um either side of
# the preamplifier's axis, the output cascode under the HZ trunk. The
# quads of the preamplifier and the StrongARM share their rows.
set trunk [i 7.3]
draw_fold 0 0
draw_preamp 0 [i -17.1] $trunk [i 6.47]
draw_strongarm [i 27.6] [i -3] [i 6.4]
draw_strobe [expr {[lindex $pin(latch,ring) 2] + [i 0.9]}] [lindex $pin(latch,stbd) 1] \
    [lindex $pin(latch,ring) 1]
draw_clusters 0 $trunk [i -3.0]
draw_primaries 0 [i -69]
draw_island reference.M4 [i -22.2] [i -61] top right
draw_island column.M4 [i -7.4] [i -61] top
draw_island column.M3 [i 7.4] [i -61] bottom
draw_island reference.M3 [i 22.2] [i -61] bottom
wire_mirrors [expr {-$trunk}]

# bias string on the left, follower under CR on the right, clear of the
# SR latch, CS beside the fold pair with its top just under the top VS line
draw_string [i -59] [i -3.0]
draw_follower [i 40.7] [i -3.0]
draw_cap fold.CR [i 40.3] [i -34.6]
lassign $pin(fold,box) - - fx1 -
lassign $pin(fold,hz) - hy
foreach row $capacitors {if {[lindex $row 0] eq "latch.CS"} {set cs_height [i [lindex $row 2]]}}
draw_cap latch.CS [expr {$fx1 + [i 2.0]}] \
    [expr {$hy + [i 8.0] + ([llength $vs_lines] - 1) * [i 3.0] - [i 0.8] - $cs_height}]

wire_globals
wire_latch
wire_pair
wire_vs $trunk [i 8.0]
wire_bias_caps
wire_supplies

# ----------------------------------------------------------------------------
# Ports and probe labels
# ----------------------------------------------------------------------------

lassign $pin(primaries,RBL,low) x y
set at_port(RBL) [list metal3 $x $y]
lassign $pin(primaries,RBLR,low) x y
set at_port(RBLR) [list metal3 $x $y]
lassign $pin(VCASC) x y
set at_port(VCASC) [list metal2 $x $y]
lassign $pin(VCASR) x y
set at_port(VCASR) [list metal4 $x $y]
foreach name {column.M3 column.M4 reference.M3 reference.M4} port {VBCI VBCO VBRI VBRO} {
    lassign $pin($name,body) x y
    set at_port($port) [list metal1 $x $y]
}
lassign $pin(line,x) x0 x1
foreach net {EQ EQB VBN} {set at_port($net) [list metal4 0 $pin(line,$net)]}
set at_port(VR) [list metal4 $x0 $pin(line,VR)]
set at_port(STB) $pin(strobe,STB)
set at_port(DOUT) $pin(latch,DOUT)
lassign [track sp VBP top] x0 x1 y
set at_port(VBP) [list metal2 $x0 $y]
lassign $pin(fold,hz) xs y
set at_port(HZ) [list metal2 [lindex $xs 0] $y]
lassign $pin(vdd) x y
set at_port(VDD) [list metal3 $x $y]
lassign $pin(vss) x y
set at_port(VSS) [list metal3 $x $y]

set index 1
foreach net $ports {
    tag $net {*}$at_port($net)
    port make $index
    incr index
}

lassign $pin(vs,trunk) x y0 y1
tag VS metal3 $x [expr {($y0 + $y1) / 2}]
foreach net {GU GL} {tag $net metal4 {*}$pin(line,$net)}
lassign $pin(fold,vgp) x0 x1 y
tag VGP metal1 $x0 $y
foreach net {X1 X2 O1 O2 T R1 S2 Q QB} {
    lassign $pin(latch,$net) layer x y
    tag $net $layer $x $y
}
foreach net {A1 A2} {
    lassign $pin(pair,$net) layer x y
    tag $net $layer $x $y
}
lassign $pin(preamp,AT) layer x y
tag AT $layer $x $y
lassign $pin(latch,stbd) x y
tag STBD metal2 [expr {($x + $pin(strobe,STBD)) / 2}] $y
lassign $pin(strobe,STBB) x y
tag STBB metal2 $x $y

select top cell
set size [box values]
puts [format "cim_core: %.2f um x %.2f um" [um [expr {[lindex $size 2] - [lindex $size 0]}]] \
    [um [expr {[lindex $size 3] - [lindex $size 1]}]]]
writeall force
gds write cim_core.gds
quit -noprompt
