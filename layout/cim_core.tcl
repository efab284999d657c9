# ============================================================================
# cim_core.tcl  Magic layout of the read-out core
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# W is the total width. The fingers are split evenly over the slots, which
# name a band and a position along it. The outer terminal (s or d) takes the
# even strips, so it holds one strip more than the inner one. A tap column
# (ntap, ptap) of length W ties its body net to the well within the latch-up
# distance of wide fingers.

#   name             model               W     L    nf  drain  gate   source body   outer slots
set devices {
    {column.M1       nfet_01v8           16    1.8   4   d1c    g1c    VSS    VSS    s  {primaries 3  primaries 10}}
    {column.M2       nfet_01v8           16    1.8   4   d2c    RBL    VSS    VSS    s  {primaries 4  primaries 9}}
    {reference.M1    nfet_01v8           32    3.6   8   d1r    g1r    VSS    VSS    s  {primaries 1  primaries 6  primaries 7  primaries 12}}
    {reference.M2    nfet_01v8           32    3.6   8   d2r    RBLR   VSS    VSS    s  {primaries 2  primaries 5  primaries 8  primaries 11}}
    {primaries.DL    nfet_01v8           8     3.6   2   VSS    VSS    VSS    VSS    s  {primaries 0}}
    {primaries.DR    nfet_01v8           8     3.6   2   VSS    VSS    VSS    VSS    s  {primaries 13}}

    {reference.M3    nfet_01v8_lvt       96    0.35  8   RBLR   VCASR  d1r    VBREF  d  {cascodes 0}}
    {column.M3       nfet_01v8_lvt       96    0.35  8   RBL    VCASC  d1c    VBCOL  d  {cascodes 1}}
    {column.M4       nfet_01v8_lvt       96    0.35  8   HZ     VCASC  d2c    VBCOL  d  {cascodes 2}}
    {reference.M4    nfet_01v8_lvt       96    0.35  8   VGP    VCASR  d2r    VBREF  d  {cascodes 3}}

    {fold.MP1        pfet_01v8_lvt       250   4     10  VGP    VGP    VDD    VDD    s  {pair 1 pair 4 pair 5 pair 8 pair 9 pair 12 pair 13 pair 16 pair 17 pair 20}}
    {fold.MP2        pfet_01v8_lvt       250   4     10  HZ     VGP    VDD    VDD    s  {pair 2 pair 3 pair 6 pair 7 pair 10 pair 11 pair 14 pair 15 pair 18 pair 19}}
    {pair.DL         pfet_01v8_lvt       25    4     1   VDD    VDD    VDD    VDD    s  {pair 0}}
    {pair.DR         pfet_01v8_lvt       25    4     1   VDD    VDD    VDD    VDD    s  {pair 21}}
    {pair.T          ntap                25    -     -   -      -      -      VDD    -  {pair 3.5  pair 7.5  pair 10.5  pair 13.5  pair 17.5}}

    {fold.MR         pfet_01v8_lvt       48    4     4   VR     VR     VDD    VDD    s  {fold_p 0}}
    {fold.MEP        pfet_01v8_lvt       8     0.35  1   VR     EQB    HZ     VDD    s  {fold_p 1}}
    {fold.MED        pfet_01v8_lvt       3     0.35  1   HZ     EQ     HZ     VDD    s  {fold_p 2}}
    {fold.MLO        pfet_01v8           1     0.15  1   HZ     YL     VDD    VDD    s  {fold_p 3}}
    {fold.MLK        pfet_01v8           0.5   0.15  1   YL     YL     VDD    VDD    s  {fold_p 4}}
    {fold.MLR        pfet_01v8_lvt       12    0.5   1   YL     VBA    VDD    VDD    s  {fold_p 5}}
    {fold.MAB        pfet_01v8_lvt       4     0.5   1   VBA    VBA    VDD    VDD    s  {fold_p 6}}
    {fold.SA         pfet_01v8_lvt       0.42  0.35  1   GA     EQB    VBA    VDD    s  {fold_p 7}}
    {fold.MA         pfet_01v8_lvt       4     0.5   1   NA     GA     VDD    VDD    s  {fold_p 8}}
    {fold.MBS        pfet_01v8_lvt       4     0.5   1   VBB    VBA    VDD    VDD    s  {fold_p 9}}
    {fold.MBP        pfet_01v8_lvt       2     0.5   1   PB     PB     VDD    VDD    s  {fold_p 10}}
    {fold.MBQ        pfet_01v8_lvt       2     0.5   1   YU     PB     VDD    VDD    s  {fold_p 11}}

    {fold.MS         nfet_01v8           2     2     1   VR     VBN    VSS    VSS    s  {fold_n 0}}
    {fold.MEN        nfet_01v8           4     0.15  1   HZ     EQ     VR     VSS    s  {fold_n 1}}
    {fold.MUO        nfet_01v8           1     0.15  1   HZ     YU     VSS    VSS    s  {fold_n 2}}
    {fold.MUK        nfet_01v8           0.5   0.15  1   YU     YU     VSS    VSS    s  {fold_n 3}}
    {fold.MUR        nfet_01v8           3     0.5   1   YU     VBB    VSS    VSS    s  {fold_n 4}}
    {fold.MBB        nfet_01v8           1     0.5   1   VBB    VBB    VSS    VSS    s  {fold_n 5}}
    {fold.SB         nfet_01v8           0.42  0.15  1   GB     EQ     VBB    VSS    s  {fold_n 6}}
    {fold.MB         nfet_01v8           1     0.5   1   PB     GB     VSS    VSS    s  {fold_n 7}}
    {fold.MAS        nfet_01v8           0.42  2     1   VBA    VBN    VSS    VSS    s  {fold_n 8}}
    {fold.MD         nfet_01v8           1     0.5   1   NA     NA     VSS    VSS    s  {fold_n 9}}
    {fold.MLM        nfet_01v8           1     0.5   1   YL     NA     VSS    VSS    s  {fold_n 10}}

    {latch.M1        pfet_01v8_lvt       12    0.35  4   X1     HZ     P      VDD    s  {quad_top 1  quad_bottom 2}}
    {latch.M2        pfet_01v8_lvt       12    0.35  4   X2     VS     P      VDD    s  {quad_top 2  quad_bottom 1}}
    {quad.DTL        pfet_01v8_lvt       6     0.35  2   VDD    VDD    VDD    VDD    s  {quad_top 0}}
    {quad.DTR        pfet_01v8_lvt       6     0.35  2   VDD    VDD    VDD    VDD    s  {quad_top 3}}
    {quad.DBL        pfet_01v8_lvt       6     0.35  2   VDD    VDD    VDD    VDD    s  {quad_bottom 0}}
    {quad.DBR        pfet_01v8_lvt       6     0.35  2   VDD    VDD    VDD    VDD    s  {quad_bottom 3}}

    {latch.MT        pfet_01v8_lvt       16    0.35  1   P      STBB   VDD    VDD    s  {latch_p 0}}
    {latch.MSP       pfet_01v8_lvt       4     0.35  1   VS     EQB    HZ     VDD    s  {latch_p 1}}
    {latch.M3        pfet_01v8_lvt       2     0.35  1   O1     O2     X1     VDD    s  {latch_p 2}}
    {latch.M4        pfet_01v8_lvt       2     0.35  1   O2     O1     X2     VDD    s  {latch_p 3}}
    {latch.MIP       pfet_01v8           4     0.15  1   STBB   STB    VDD    VDD    s  {latch_p 4}}
    {latch.MQP1      pfet_01v8           0.84  0.15  1   QA     O2     VDD    VDD    s  {latch_p 5}}
    {latch.MQP2      pfet_01v8           0.84  0.15  1   Q      QB     QA     VDD    s  {latch_p 6}}
    {latch.MBP1      pfet_01v8           0.84  0.15  1   QC     O1     VDD    VDD    s  {latch_p 7}}
    {latch.MBP2      pfet_01v8           0.84  0.15  1   QB     Q      QC     VDD    s  {latch_p 8}}
    {latch.MOP       pfet_01v8           4     0.15  1   DOUT   QB     VDD    VDD    s  {latch_p 9}}

    {latch.MSN       nfet_01v8           1     0.15  1   HZ     EQ     VS     VSS    s  {latch_n 0}}
    {latch.M5        nfet_01v8           1     0.15  1   O1     O2     VSS    VSS    s  {latch_n 1}}
    {latch.M6        nfet_01v8           1     0.15  1   O2     O1     VSS    VSS    s  {latch_n 2}}
    {latch.MR1       nfet_01v8           0.5   0.15  1   X1     STBB   VSS    VSS    s  {latch_n 3}}
    {latch.MR2       nfet_01v8           0.5   0.15  1   X2     STBB   VSS    VSS    s  {latch_n 4}}
    {latch.MR3       nfet_01v8           0.5   0.15  1   O1     STBB   VSS    VSS    s  {latch_n 5}}
    {latch.MR4       nfet_01v8           0.5   0.15  1   O2     STBB   VSS    VSS    s  {latch_n 6}}
    {latch.MIN       nfet_01v8           2     0.15  1   STBB   STB    VSS    VSS    s  {latch_n 7}}
    {latch.MQN1      nfet_01v8           0.42  0.15  1   Q      O2     VSS    VSS    s  {latch_n 8}}
    {latch.MQN2      nfet_01v8           0.42  0.15  1   Q      QB     VSS    VSS    s  {latch_n 9}}
    {latch.MBN1      nfet_01v8           0.42  0.15  1   QB     O1     VSS    VSS    s  {latch_n 10}}
    {latch.MBN2      nfet_01v8           0.42  0.15  1   QB     Q      VSS    VSS    s  {latch_n 11}}
    {latch.MON       nfet_01v8           2     0.15  1   DOUT   QB     VSS    VSS    s  {latch_n 12}}
}

# series resistors, drawn upright: top end, bottom end
#   name             model                     W     L    top    bottom  slots
set resistors {
    {column.R1       res_high_po_0p69          0.69  4    g1c    RBL     {resistors 0}}
    {reference.R1    res_high_po_0p69          0.69  4    g1r    RBLR    {resistors 1}}
}

# MIM capacitors over the bands: x from the band's left end, centred on it
#   name             W     L     top    bottom  band      x
set capacitors {
    {fold.CR         30    30    VR     VSS     fold_p    4}
    {fold.CA         3.2   3.2   HZ     GA      latch_p   8}
    {fold.CB         3.2   3.2   HZ     GB      fold_n    8}
    {latch.CS        8.6   8.6   VS     VSS     latch_n   6}
}

# ----------------------------------------------------------------------------
# Bands, top to bottom on each side of the spine
# ----------------------------------------------------------------------------
# kind p bands sit in n-well. Gap is the space between units, above the
# space to the band above (all in um).

#   band         kind  gap   above  side
set bands {
    {resistors   n     1.5   0      left}
    {primaries   n     0.6   4      left}
    {cascodes    n     5.8   4      left}
    {pair        p     0.6   5      left}
    {latch_p     p     0.8   0      right}
    {quad_top    p     0.6   5      right}
    {quad_bottom p     0.6   1      right}
    {latch_n     n     0.8   5      right}
    {fold_n      n     0.8   4      right}
    {fold_p      p     0.8   5      right}
}

# guard rings: net and the bands they enclose
set rings {
    {VSS {primaries}}
    {VSS {resistors}}
    {VSS {fold_n}}
    {VSS {latch_n}}
    {VDD {latch_p}}
    {VDD {quad_top quad_bottom}}
    {VDD {fold_p}}
    {VDD {pair}}
}

# ports in the order of the subcircuit, and inner nets named for probes
set ports {RBL RBLR VCASC VCASR VBCOL VBREF EQ EQB STB DOUT VBN VDD VSS}
set named {HZ VGP VR}

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------

set rule(track)      0.38
set rule(pitch)      0.8
set rule(clear)      0.6
set rule(stub)       0.23
set rule(ring)       0.36
set rule(ringspace)  0.75
set rule(riser)      0.42
set rule(spine)      0.8
set rule(line)       0.5
set rule(pwell_ring) 0.45
set rule(dnwell)     2.3

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

snap internal

proc i {um} {return [expr {int(round($um * 200.0))}]}
proc um {value} {return [expr {$value / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
               [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# centred square, side s (internal units)
proc square {layer x y s} {
    set h [expr {$s / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x - $h + $s}] [expr {$y - $h + $s}]
}

# via1 on a vertical m1 stub and a horizontal m2 track
proc via1 {x y} {
    square via1 $x $y 52
    rect m1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect m2 [expr {$x - 36}] [expr {$y - 38}] [expr {$x + 36}] [expr {$y + 38}]
}

# via2 on a horizontal m2 track and a vertical m3 riser
proc via2 {x y} {
    square via2 $x $y 56
    rect m2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect m3 [expr {$x - 42}] [expr {$y - 38}] [expr {$x + 42}] [expr {$y + 38}]
}

# via3 on a vertical m3 riser or plate and a horizontal m4 line
proc via3 {x y} {
    square via3 $x $y 64
    rect m3 [expr {$x - 42}] [expr {$y - 42}] [expr {$x + 42}] [expr {$y + 42}]
    rect m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

# mcon onto li, with its m1 pad
proc mcon {x y} {
    square mcon $x $y 34
    rect m1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

proc cellbox {} {
    select top cell
    return [box values]
}

# bounding box of one layer in the cell being edited
proc layerbox {layer} {
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

proc gatetype {model} {
    return [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos pfet_01v8_lvt pmoslvt} $model]
}

# ----------------------------------------------------------------------------
# Unit cells from the kit's generators
# ----------------------------------------------------------------------------
# Each unit is one generator call in a cell of its own. The gate contact is on
# top only, so source and drain leave downwards past the bare poly end.

proc mos_unit {model w l nf} {
    set name [string map {. p} "u_${model}_w${w}_l${l}_f${nf}"]
    if {[info exists ::unit($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set device sky130_fd_pr__$model
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]]
    sky130::${device}_draw $params
    set gates [layerbox [gatetype $model]]
    set pads [layerbox pc]
    set pitch [i [expr {$l + 0.29}]]
    set strip0 [expr {[lindex $gates 0] - 29}]
    set ::unit($name) [dict create kind mos box [cellbox] nf $nf pitch $pitch \
        strip0 $strip0 dtop [lindex $gates 3] dbottom [lindex $gates 1] \
        pad [expr {([lindex $pads 1] + [lindex $pads 3]) / 2}] \
        padx0 [lindex $pads 0] padx1 [lindex $pads 2]]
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
    set metal [layerbox m1]
    set ::unit($name) [dict create kind res box [cellbox] \
        top [expr {[lindex $metal 3] - 60}] bottom [expr {[lindex $metal 1] + 60}]]
    return $name
}

proc cap_unit {w l} {
    set name [string map {. p} "u_cap_mim_w${w}_l${l}"]
    if {[info exists ::unit($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    set plate [layerbox mimcc]
    set contact [layerbox via3]
    set ::unit($name) [dict create kind cap box [cellbox] \
        topx [expr {([lindex $plate 0] + [lindex $plate 2]) / 2}] topy [lindex $plate 3] \
        botx [expr {([lindex $contact 0] + [lindex $contact 2]) / 2}] \
        boty [expr {([lindex $contact 1] + [lindex $contact 3]) / 2}]]
    return $name
}

# well tap column, contacted to m1 at its lower end
proc tap_unit {model length} {
    set name [string map {. p} "u_${model}_l${length}"]
    if {[info exists ::unit($name)]} {return $name}
    load $name -silent
    set half [expr {[i $length] / 2}]
    set type [string index $model 0]
    rect ${type}sc -17 -$half 17 $half
    rect li -17 [expr {-$half - 16}] 17 [expr {$half + 16}]
    rect ${type}sd -17 [expr {-$half - 24}] 17 [expr {$half + 24}]
    mcon 0 [expr {-$half + 17}]
    set ::unit($name) [dict create kind tap box [cellbox] pin [expr {-$half + 17}]]
    return $name
}

# a cascode in its own deep n-well: its p-well is the body, tapped by a p+
# ring, and the n-well ring of the deep n-well is tied to VDD
proc island_unit {device} {
    set name "i_$device"
    if {[info exists ::unit($name)]} {return $name}
    set geometry $::unit($device)
    load $name -silent
    set dy [expr {-([dict get $geometry dtop] + [dict get $geometry dbottom]) / 2}]
    box values 0 $dy 0 $dy
    getcell $device child 0 0 parent 0 $dy
    lassign [dict get $geometry box] x0 y0 x1 y1
    set grow [i $::rule(pwell_ring)]
    set px0 [expr {$x0 - $grow}]
    set py0 [expr {$y0 + $dy - $grow}]
    set px1 [expr {$x1 + $grow}]
    set py1 [expr {$y1 + $dy + $grow}]
    box values $px0 $py0 $px1 $py1
    sky130::subconn_guard_draw
    set deep [i $::rule(dnwell)]
    box values [expr {$px0 - $deep}] [expr {$py0 - $deep}] [expr {$px1 + $deep}] [expr {$py1 + $deep}]
    sky130::deep_nwell_draw
    set bodyx [expr {$px0 + 40}]
    mcon $bodyx $py0
    set ringy [expr {$py0 - $deep - 6}]
    set ringx [expr {$px1 + $deep - 100}]
    mcon $ringx $ringy
    set ::unit($name) [dict merge $geometry [dict create kind island device $device \
        box [cellbox] shift $dy bodyx $bodyx bodyy $py0 ringx $ringx ringy $ringy]]
    return $name
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# units of each band: slot, device, cell, nets
foreach band $bands {set members([lindex $band 0]) {}}

foreach device $devices {
    lassign $device name model w l nf drain gate source body outer slots
    if {$model in {ntap ptap}} {
        set cell [tap_unit $model $w]
        foreach {band slot} $slots {lappend members($band) [list $slot $name $cell "" {} $body]}
        continue
    }
    set count [expr {[llength $slots] / 2}]
    if {$nf % $count != 0} {error "$name: $nf fingers over $count slots"}
    set fingers [expr {$nf / $count}]
    set cell [mos_unit $model [format %g [expr {double($w) / $nf}]] $l $fingers]
    set isolated [expr {[string match nfet* $model] && $body ne "VSS"}]
    if {$isolated} {set cell [island_unit $cell]}
    if {$outer eq "s"} {set nets [list $source $drain]} else {set nets [list $drain $source]}
    foreach {band slot} $slots {
        lappend members($band) [list $slot $name $cell $gate $nets $body]
    }
}

foreach resistor $resistors {
    lassign $resistor name model w l top bottom slots
    set cell [res_unit $model $w $l]
    foreach {band slot} $slots {
        lappend members($band) [list $slot $name $cell $top [list $bottom] ""]
    }
}

load cim_core -silent
load cim_core
snap internal

foreach band $bands {
    lassign $band name kind gap above side
    set units [lsort -real -index 0 $members($name)]
    set x 0
    set placed {}
    foreach member $units {
        lassign $member slot device cell gate nets body
        set geometry $::unit($cell)
        lassign [dict get $geometry box] x0 y0 x1 y1
        set ox [expr {$x - $x0}]
        switch [dict get $geometry kind] {
            mos    {set oy [expr {-([dict get $geometry dtop] + [dict get $geometry dbottom]) / 2}]}
            island {set oy 0}
            res    {set oy [expr {-([dict get $geometry top] + [dict get $geometry bottom]) / 2}]}
            tap    {set oy 0}
        }
        lappend placed [list $cell $ox $oy $gate $nets $body]
        set x [expr {$x + $x1 - $x0 + [i $gap]}]
    }
    set band_units($name) $placed
    set band_width($name) [expr {$x - [i $gap]}]
    set band_kind($name) $kind
    set band_above($name) [i $above]
    set band_side($name) $side
}

# pins of a unit, relative to the band line
proc unit_pins {cell ox oy gate nets body} {
    set geometry $::unit($cell)
    set result {}
    set kind [dict get $geometry kind]
    if {$kind eq "tap"} {
        return [list [list bottom $body $ox [expr {$oy + [dict get $geometry pin]}]]]
    }
    if {$kind eq "res"} {
        lappend result [list top $gate $ox [expr {$oy + [dict get $geometry top]}]]
        lappend result [list bottom [lindex $nets 0] $ox [expr {$oy + [dict get $geometry bottom]}]]
        return $result
    }
    set shift 0
    if {$kind eq "island"} {
        set shift [dict get $geometry shift]
        lappend result [list bottom $body [expr {$ox + [dict get $geometry bodyx]}] \
            [expr {$oy + [dict get $geometry bodyy]}]]
        lappend result [list bottom VDD [expr {$ox + [dict get $geometry ringx]}] \
            [expr {$oy + [dict get $geometry ringy]}]]
    }
    set padx [expr {$ox + ([dict get $geometry padx0] + [dict get $geometry padx1]) / 2}]
    lappend result [list top $gate $padx [expr {$oy + $shift + [dict get $geometry pad]}]]
    for {set k 0} {$k <= [dict get $geometry nf]} {incr k} {
        set sx [expr {$ox + [dict get $geometry strip0] + $k * [dict get $geometry pitch]}]
        lappend result [list bottom [lindex $nets [expr {$k % 2}]] $sx \
            [expr {$oy + $shift + [dict get $geometry dbottom] + 20}]]
    }
    return $result
}

# tracks of each band and side, in order of first use
foreach band $bands {
    set name [lindex $band 0]
    set pins {}
    foreach placed $band_units($name) {
        foreach pin [unit_pins {*}$placed] {lappend pins $pin}
    }
    foreach side {top bottom} {
        set order {}
        foreach pin $pins {
            lassign $pin pside net
            if {$pside eq $side && [lsearch -exact $order $net] < 0} {lappend order $net}
        }
        set band_tracks($name,$side) $order
    }
}

# ring nets need a track on the lowest band they enclose
foreach ring $rings {
    lassign $ring net enclosed
    set last [lindex $enclosed end]
    if {[lsearch -exact $band_tracks($last,bottom) $net] < 0} {lappend band_tracks($last,bottom) $net}
}

# spine nets: every net in more than one band side or capacitor, and ports
set uses {}
foreach band $bands {
    set name [lindex $band 0]
    foreach side {top bottom} {
        foreach net $band_tracks($name,$side) {dict lappend uses $net [list $name,$side $band_side($name)]}
    }
}
foreach capacitor $capacitors {
    set side $band_side([lindex $capacitor 5])
    foreach net [lrange $capacitor 3 4] {dict lappend uses $net [list cap $side]}
}
set spine_nets {}
foreach net [dict keys $uses] {
    if {[llength [dict get $uses $net]] > 1 || $net in $ports} {lappend spine_nets $net}
}
foreach net $ports {if {$net ni $spine_nets} {error "port $net is not drawn"}}

# each side of the spine has its own risers, so that the tracks coming in
# from the left never run past those coming in from the right
foreach side {left right} {set spine_side($side) {}}
foreach net $spine_nets {
    foreach side {left right} {
        if {[lsearch -exact -index 1 [dict get $uses $net] $side] >= 0} {lappend spine_side($side) $net}
    }
}

# left bands end at the spine and right bands start beyond it, which keeps
# the tracks of short rows short
set widest 0
foreach band $bands {
    set name [lindex $band 0]
    if {$band_side($name) eq "left"} {set widest [expr {max($widest, $band_width($name))}]}
}
set spine0 [expr {$widest + [i 4]}]
set spine1 [expr {$spine0 + ([llength $spine_side(left)] + [llength $spine_side(right)]) * [i $rule(spine)]}]
foreach band $bands {
    set name [lindex $band 0]
    if {$band_side($name) eq "left"} {
        set shift [expr {$widest - $band_width($name)}]
    } else {
        set shift [expr {$spine1 + [i 4]}]
    }
    set band_shift($name) $shift
    set moved {}
    foreach placed $band_units($name) {
        lset placed 1 [expr {[lindex $placed 1] + $shift}]
        lappend moved $placed
    }
    set band_units($name) $moved
    set band_pins($name) {}
    foreach placed $band_units($name) {
        foreach pin [unit_pins {*}$placed] {lappend band_pins($name) $pin}
    }
}

# vertical extent of each band around its line, tracks included
foreach band $bands {
    set name [lindex $band 0]
    set top -1000000
    set bottom 1000000
    set left 1000000
    set right 0
    foreach placed $band_units($name) {
        lassign $placed cell ox oy
        lassign [dict get $::unit($cell) box] x0 y0 x1 y1
        set top [expr {max($top, $oy + $y1)}]
        set bottom [expr {min($bottom, $oy + $y0)}]
        set left [expr {min($left, $ox + $x0)}]
        set right [expr {max($right, $ox + $x1)}]
    }
    set clear [i $rule(clear)]
    set pitch [i $rule(pitch)]
    set band_first($name,top) [expr {$top + $clear}]
    set band_first($name,bottom) [expr {$bottom - $clear}]
    set ntop [llength $band_tracks($name,top)]
    set nbottom [llength $band_tracks($name,bottom)]
    set band_hi($name) [expr {$top + $clear + max(0, $ntop - 1) * $pitch + [i $rule(track)]}]
    set band_lo($name) [expr {$bottom - $clear - max(0, $nbottom - 1) * $pitch - [i $rule(track)]}]
    set band_left($name) $left
    set band_right($name) $right
}

# stack the bands of each side
set cursor(left) 0
set cursor(right) 0
foreach band $bands {
    set name [lindex $band 0]
    set side $band_side($name)
    set line [expr {$cursor($side) - $band_above($name) - $band_hi($name)}]
    set band_line($name) $line
    set cursor($side) [expr {$line + $band_lo($name)}]
}

proc track_y {band side index} {
    set step [expr {$index * [i $::rule(pitch)]}]
    if {$side eq "top"} {
        return [expr {$::band_line($band) + $::band_first($band,top) + $step}]
    }
    return [expr {$::band_line($band) + $::band_first($band,bottom) - $step}]
}

# ----------------------------------------------------------------------------
# Units and their local wiring
# ----------------------------------------------------------------------------

foreach band $bands {
    set name [lindex $band 0]
    set line $band_line($name)
    foreach placed $band_units($name) {
        lassign $placed cell ox oy
        box values $ox [expr {$line + $oy}] $ox [expr {$line + $oy}]
        getcell $cell child 0 0 parent $ox [expr {$line + $oy}]
        set geometry $::unit($cell)
        # join the gate contacts of a multi-finger unit
        if {[dict get $geometry kind] in {mos island} && [dict get $geometry nf] > 1} {
            set shift [expr {[dict get $geometry kind] eq "island" ? [dict get $geometry shift] : 0}]
            set pady [expr {$line + $oy + $shift + [dict get $geometry pad]}]
            set first [expr {$ox + [dict get $geometry strip0] + 29 - 12}]
            set last [expr {$ox + [dict get $geometry strip0] + [dict get $geometry nf] * [dict get $geometry pitch] - 29 + 12}]
            rect m1 $first [expr {$pady - 23}] $last [expr {$pady + 23}]
        }
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

set cap_pins {}
foreach capacitor $capacitors {
    lassign $capacitor name w l top bottom band x
    set cell [cap_unit $w $l]
    load cim_core
    set geometry $::unit($cell)
    lassign [dict get $geometry box] x0 y0 x1 y1
    set ox [expr {$band_shift($band) + [i $x] - $x0}]
    set oy [expr {$band_line($band) - ($y0 + $y1) / 2}]
    getcell $cell child 0 0 parent $ox $oy
    load cim_core
    set side $band_side($band)
    lappend cap_pins [list $top,$side [expr {$ox + [dict get $geometry topx]}] [expr {$oy + [dict get $geometry topy]}] \
        [expr {$oy + $y1 + [i 1.0]}]]
    lappend cap_pins [list $bottom,$side [expr {$ox + [dict get $geometry botx]}] [expr {$oy + [dict get $geometry boty]}] \
        [expr {$oy + $y0 - [i 1.0]}]]
}

# ----------------------------------------------------------------------------
# Spine: m3 risers for the nets that leave their band
# ----------------------------------------------------------------------------

set riser_index 0
foreach side {left right} {
    foreach net $spine_side($side) {
        set riser($net,$side) [expr {$spine0 + $riser_index * [i $rule(spine)]}]
        set riser_lo($net,$side) 1000000
        set riser_hi($net,$side) -1000000
        incr riser_index
    }
    incr riser_index
}

proc riser_reach {key y} {
    set ::riser_lo($key) [expr {min($::riser_lo($key), $y)}]
    set ::riser_hi($key) [expr {max($::riser_hi($key), $y)}]
}

# ----------------------------------------------------------------------------
# Band wiring: m1 stubs down or up to m2 tracks
# ----------------------------------------------------------------------------

set half_track [expr {[i $rule(track)] / 2}]
set half_stub [expr {[i $rule(stub)] / 2}]

foreach band $bands {
    set name [lindex $band 0]
    set line $band_line($name)
    foreach side {top bottom} {
        set index 0
        foreach net $band_tracks($name,$side) {
            set ty [track_y $name $side $index]
            set xs {}
            foreach pin $band_pins($name) {
                lassign $pin pside pnet px py
                if {$pside ne $side || $pnet ne $net} continue
                set py [expr {$line + $py}]
                rect m1 [expr {$px - $half_stub}] $py [expr {$px + $half_stub}] $ty
                via1 $px $ty
                lappend xs $px
            }
            if {![llength $xs]} {
                lappend xs [expr {$band_side($name) eq "left" ? $band_right($name) : $band_left($name)}]
            }
            if {$net in $spine_nets} {
                set key $net,$band_side($name)
                lappend xs $riser($key)
                via2 $riser($key) $ty
                riser_reach $key $ty
            }
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 [tcl::mathfunc::max {*}$xs]
            rect m2 [expr {$x0 - 36}] [expr {$ty - $half_track}] [expr {$x1 + 36}] [expr {$ty + $half_track}]
            set track_at($name,$net) $ty
            incr index
        }
    }
}

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
# p+ ring to VSS around NMOS, n+ ring to VDD in the n-well around PMOS. The
# ring net's track takes a via1 where it crosses the side facing the spine.

set space [i $rule(ringspace)]
set half_ring [expr {[i $rule(ring)] / 2}]
foreach ring $rings {
    lassign $ring net enclosed
    set x0 1000000
    set x1 -1000000
    set y0 1000000
    set y1 -1000000
    foreach name $enclosed {
        set x0 [expr {min($x0, $band_left($name))}]
        set x1 [expr {max($x1, $band_right($name))}]
        set y0 [expr {min($y0, $band_line($name) + $band_lo($name))}]
        set y1 [expr {max($y1, $band_line($name) + $band_hi($name))}]
    }
    set x0 [expr {$x0 - $space}]
    set x1 [expr {$x1 + $space}]
    set y0 [expr {$y0 - $space}]
    set y1 [expr {$y1 + $space}]
    box values $x0 $y0 $x1 $y1
    if {$band_kind([lindex $enclosed 0]) eq "p"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect mcon [expr {$ax0 - 17}] [expr {$ay0 - 17}] [expr {$ax1 + 17}] [expr {$ay1 + 17}]
        rect m1 [expr {$ax0 - $half_ring}] [expr {$ay0 - $half_ring}] [expr {$ax1 + $half_ring}] [expr {$ay1 + $half_ring}]
    }
    set last [lindex $enclosed end]
    via1 [expr {$band_side($last) eq "left" ? $x1 : $x0}] $track_at($last,$net)
}

# ----------------------------------------------------------------------------
# Capacitor lines: m4 from each plate to its riser
# ----------------------------------------------------------------------------
# The top plate leaves upwards and the bottom plate downwards, clear of the
# cap, so that neither line crosses the other plate on its way to the spine.

set half_line [expr {[i $rule(line)] / 2}]
foreach pin $cap_pins {
    lassign $pin key px py ly
    set end [expr {$ly > $py ? $ly + $half_line : $ly - $half_line}]
    rect m4 [expr {$px - $half_line}] $py [expr {$px + $half_line}] $end
    rect m4 [expr {min($px, $riser($key)) - 50}] [expr {$ly - $half_line}] \
            [expr {max($px, $riser($key)) + 50}] [expr {$ly + $half_line}]
    via3 $riser($key) $ly
    riser_reach $key $ly
}

# ----------------------------------------------------------------------------
# Risers and port labels
# ----------------------------------------------------------------------------

# a net on both sides is bridged in m4 where its two risers overlap, clear of
# the capacitor lines and of the other bridges
set half_riser [expr {[i $rule(riser)] / 2}]
set clearance [i $rule(spine)]
set taken {}
foreach pin $cap_pins {lappend taken [lindex $pin 3]}
foreach net $spine_nets {
    if {$net ni $spine_side(left) || $net ni $spine_side(right)} continue
    set lo [expr {max($riser_lo($net,left), $riser_lo($net,right))}]
    set hi [expr {min($riser_hi($net,left), $riser_hi($net,right))}]
    set target [expr {($lo + $hi) / 2}]
    for {set step 0} {1} {incr step} {
        set y [expr {$target + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $clearance}]
        set free 1
        foreach other $taken {if {abs($other - $y) < $clearance} {set free 0}}
        if {$free} break
    }
    lappend taken $y
    foreach side {left right} {
        via3 $riser($net,$side) $y
        riser_reach $net,$side $y
    }
    rect m4 [expr {$riser($net,left) - 50}] [expr {$y - $half_line}] \
            [expr {$riser($net,right) + 50}] [expr {$y + $half_line}]
}

# labels sit on the top of a riser, which is lengthened to hold them
proc first_riser {net} {
    if {$net in $::spine_side(left)} {return $net,left}
    return $net,right
}
foreach net [concat $ports $named] {
    set key [first_riser $net]
    set riser_hi($key) [expr {$riser_hi($key) + [i 1.5]}]
}
foreach key [array names riser] {
    rect m3 [expr {$riser($key) - $half_riser}] [expr {$riser_lo($key) - 42}] \
            [expr {$riser($key) + $half_riser}] [expr {$riser_hi($key) + 42}]
}
proc riser_label {net} {
    set key [first_riser $net]
    box values [expr {$::riser($key) - $::half_riser}] [expr {$::riser_hi($key) - [i 1]}] \
               [expr {$::riser($key) + $::half_riser}] $::riser_hi($key)
    label $net c metal3
}
foreach net $named {riser_label $net}
set index 1
foreach net $ports {
    riser_label $net
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
set size [box values]
puts [format "cim_core: %.2f um x %.2f um" [um [expr {[lindex $size 2] - [lindex $size 0]}]] \
    [um [expr {[lindex $size 3] - [lindex $size 1]}]]]
writeall force
gds write cim_core.gds
quit -noprompt
