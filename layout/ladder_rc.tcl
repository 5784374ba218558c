# ----------------------------------------------------------------------------
# ladder_rc.tcl   Magic layout of the ladder capacitors and series elements
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Devices of build/netlist/ladder_rc.spice (W and L in um)
# ----------------------------------------------------------------------------

# MIM capacitors: top plate net first, then bottom plate net. D is a dummy
# unit with both plates on VSS, which LVS drops.
set capacitors {
    C1p    14.25  14.25   9   V1P   b1p
    C1pr   14.25   7.64   1   V1P   b1p
    C1n    14.25  14.25   9   V1N   b1n
    C1nr   14.25   7.64   1   V1N   b1n
    C2p    14.25  14.25  10   I2P   b2p
    C2pr   14.25   8.21   1   I2P   b2p
    C2n    14.25  14.25  10   I2N   b2n
    C2nr   14.25   8.21   1   I2N   b2n
    C3p    14.25  14.25  12   V3P   b3p
    C3pr   14.25   4.15   1   V3P   b3p
    C3n    14.25  14.25  12   V3N   b3n
    C3nr   14.25   4.15   1   V3N   b3n
    C4p    14.25  14.25   8   OUTP  b4p
    C4pr   14.25  12.04   1   OUTP  b4p
    C4n    14.25  14.25   8   OUTN  b4n
    C4nr   14.25  12.04   1   OUTN  b4n
    CBpa   14.25  14.25   1   V1P   V3P
    CBpb   14.25  14.25   1   V3P   V1P
    CBna   14.25  14.25   1   V1N   V3N
    CBnb   14.25  14.25   1   V3N   V1N
    CS     14.25  14.25   4   VCMI  VSS
    CSr    14.25  11.81   1   VCMI  VSS
    D      14.25  14.25   1   VSS   VSS
}

# Series elements and the replica, nfet_01v8 with the finger width given
# (the schematic's W over nf), drain and gate nets; every source is on VSS.
# DE1, DER and DE4 are dummies with every terminal on VSS, which LVS drops.
set elements {
    ME1p   6.19   0.5   8   b1p   ISE
    ME1n   6.19   0.5   8   b1n   ISE
    ME2p   6.86   0.5   8   b2p   ISE
    ME2n   6.86   0.5   8   b2n   ISE
    ME3p   7.98   0.5   8   b3p   ISE
    ME3n   7.98   0.5   8   b3n   ISE
    ME4p   4.51   0.5   8   b4p   ISE
    ME4n   4.51   0.5   8   b4n   ISE
    MER    1      0.5   1   ISE   ISE
    DE1    6.19   0.5   2   VSS   VSS
    DER    1      0.5   1   VSS   VSS
    DE4    4.51   0.5   2   VSS   VSS
}

# common-mode sense arms, input first (the generator names res_high_po by
# its width)
set sense {
    RSp   res_high_po_0p69  0.69  200   INP   VCMI
    RSn   res_high_po_0p69  0.69  200   INN   VCMI
}

set ports {V1P V1N I2P I2N V3P V3N OUTP OUTN INP INN VCMI VSS ISE}

# ----------------------------------------------------------------------------
# Unit array, top row first
# ----------------------------------------------------------------------------

# Each pair takes two neighbouring rows, p on one side of the spine and n
# on the other, crossed over in the second row, so p and n share their
# centre. The right half is the mirror image of the left half with p and n
# exchanged; the remainder units (r) sit at the row ends that balance them.
# Units of one net lie side by side and share their bottom-plate metal3.
# Their top plates reach the spine on one metal5 strap and their bottom
# plates on another. The floating units (CB) take the spine column of the
# two rows nearest the series elements, where both of their plates reach
# the spine without crossing a dummy.
set plan {
    {C3n  C3n  C3n  C3n  C3n  C3n  D    D    C3p  C3p  C3p  C3p  C3p  C3p }
    {C3p  C3p  C3p  C3p  C3p  C3p  D    D    C3n  C3n  C3n  C3n  C3n  C3n }
    {C4n  C4n  C4n  C4n  CS   CSr  D    D    D    CS   C4p  C4p  C4p  C4p }
    {C4pr C4p  C4p  C4p  C4p  CS   D    D    CS   C4n  C4n  C4n  C4n  C4nr}
    {C2n  C2n  C2n  C2n  C2n  C3pr D    D    C3nr C2p  C2p  C2p  C2p  C2p }
    {C2pr C2p  C2p  C2p  C2p  C2p  D    D    C2n  C2n  C2n  C2n  C2n  C2nr}
    {C1n  C1n  C1n  C1n  C1n  D    CBnb CBpb D    C1p  C1p  C1p  C1p  C1p }
    {C1p  C1p  C1p  C1p  C1pr D    CBpa CBna D    C1nr C1n  C1n  C1n  C1n }
}
set plan [lreverse $plan]

# ring of narrow dummies round the array (w and l in um)
set dummy_side   {4      14.25}
set dummy_end    {14.25  4}
set dummy_corner {4      4}

# Spine buses from the left (a dash is a free track). The bottom-plate nets
# lie outside, in the order of their elements below. V1 and V3 sit side by
# side, because their coupling counts towards the floating pair, the ratio
# that falls furthest short. VCMI keeps a free track from its neighbours.
set bus_order {b1p b1n b2p b2n I2P V1P V3P OUTP - VCMI - OUTN V3N V1N I2N
               b3p b3n b4p b4n}

# Element row from the left. p and n of one node sit side by side, the
# replica in the middle between dummies, so the bottom-plate buses of each
# side fan out to their elements without crossing.
set element_row {DE1 ME1p ME1n ME2p ME2n DER MER DER ME3p ME3n ME4p ME4n DE4}

# ----------------------------------------------------------------------------
# Drawing rules, in Magic's internal unit of 5 nm
# ----------------------------------------------------------------------------

set cell_gap      240
set row_gap       240
set edge_gap      400
set contact_cover 3
set m5_width      320
set line_width    80
set bus_width     100
set bus_pitch     400
set spine_margin  600
set landing       240
set level_pitch   200
set via4_size     236
set via3_size     64
set via2_size     56
set via1_size     52
set via1_pad      64
set pad_size      110
set mcon_size     34
set label_size    200

# element row
set device_gap    100
set track_width   68
set track_pitch   120
set strap_width   46
set tap_width     58
set contact       34
set ring_margin   80

# strap heights in a row; the halves differ, so their lines in the spine
# never share a height
set strap_levels(left)  {400 1040 1680 2320}
set strap_levels(right) {680 1320 1960 2600}
set bottom_level(left)  140
set bottom_level(right) 2860

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc square {layer x y size} {
    set h [expr {$size / 2}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# wire of one layer along x or y, centred on the given line
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2}]
    if {$y1 == $y2} {
        paint_box $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        paint_box $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# vias from one metal up to another, with pads on the metals between
proc stack {x y top {bottom m1}} {
    global pad_size
    set metals {m1 m2 m3 m4}
    set vias [list via1 $::via1_size via2 $::via2_size via3 $::via3_size]
    for {set i [lsearch $metals $bottom]} {$i < [lsearch $metals $top]} {incr i} {
        square [lindex $metals $i] $x $y $pad_size
        square [lindex $metals [expr {$i + 1}]] $x $y $pad_size
        square [lindex $vias [expr {2 * $i}]] $x $y [lindex $vias [expr {2 * $i + 1}]]
    }
}

# vias from metal3 up to a metal
proc stack_from_m3 {x y top} {
    global landing pad_size
    square m3 $x $y $pad_size
    square via3 $x $y $::via3_size
    if {$top eq "m5"} {
        square m4 $x $y $landing
        square m5 $x $y $::m5_width
        square via4 $x $y $::via4_size
    } else {
        square m4 $x $y $pad_size
    }
}

# a cell placed by its lower left corner; returns where it landed
proc place {name x y args} {
    box values $x $y $x $y
    getcell $name {*}$args
    return [select bbox]
}

# a kit device drawn once, as a cell to place
proc generate {device args} {
    load ladder_rc
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device probe {*}$args
    set name [instance list celldef probe]
    select cell probe
    delete
    return $name
}

# ----------------------------------------------------------------------------
# Device cells, with their terminals relative to the lower left corner
# ----------------------------------------------------------------------------

# Magic would load an old ladder_rc.mag and paint over it, and every device
# cell lands next to it, so the script works in its own folder.
file delete -force build/layout/ladder_rc build/layout/ladder_rc.gds
file mkdir build/layout/ladder_rc
cd build/layout/ladder_rc
load ladder_rc -silent
drc off
snap internal

# MIM cell: plate is the top-plate metal4, strip the bottom-plate metal4.
# The top-plate contact is a narrow column, because Magic counts metal4 over
# the bottom plate as wiring although the top plate screens it.
proc mim_cell {w l} {
    global mim
    set key "$w $l"
    if {[info exists mim($key)]} {return $key}
    set name [generate cap_mim_m3_1 w $w l $l nx 1 ny 1 ccov $::contact_cover]
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set capm [layer_box capm $x0 $y0 $x1 $y1]
    set plate [layer_box m4 $x0 $y0 [lindex $capm 2] $y1]
    set strip [layer_box m4 [lindex $capm 2] $y0 $x1 $y1]
    set shift {{b x y} {list [expr {[lindex $b 0] - $x}] [expr {[lindex $b 1] - $y}] \
                           [expr {[lindex $b 2] - $x}] [expr {[lindex $b 3] - $y}]}}
    set mim($key) [dict create name $name \
        width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        plate [apply $shift $plate $x0 $y0] strip [apply $shift $strip $x0 $y0]]
    load ladder_rc
    return $key
}

foreach {name w l mult top bottom} $capacitors {
    set device($name) [list [mim_cell $w $l] $mult $top $bottom]
}
set unit   [mim_cell 14.25 14.25]
set side_dummy [mim_cell {*}$dummy_side]
set end    [mim_cell {*}$dummy_end]
set corner [mim_cell {*}$dummy_corner]

# resistor cell: pad is the offset of the metal1 ends from the centre, ring
# the inset of the guard ring's contacts from the cell edge
proc resistor_cell {model w l} {
    set name [generate $model w $w l $l]
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2}]
    set ym [expr {($y0 + $y1) / 2}]
    set high [layer_box m1 $x0 $ym $x1 $y1]
    set ring [layer_box psc $x0 [expr {$ym - 10}] $xm [expr {$ym + 10}]]
    load ladder_rc
    return [dict create name $name width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        pad [expr {([lindex $high 1] + [lindex $high 3]) / 2 - $ym}] \
        ring [expr {([lindex $ring 0] + [lindex $ring 2]) / 2 - $x0}]]
}

foreach {name model w l input output} $sense {
    set resistor($name) [resistor_cell $model $w $l]
}

# nfet cell, gate contacts below the channel: columns are the diffusion
# contacts from the left (even ones the source), gates the poly contacts
proc nfet_cell {w l fingers} {
    set name [generate nfet_01v8 w $w l $l nf $fingers m 1 guard 0 topc 0 botc 1]
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set all [layer_box ndiffc $x0 $y0 $x1 $y1]
    set first [layer_box ndiffc $x0 $y0 [expr {$x0 + 100}] $y1]
    set poly [layer_box polycont $x0 $y0 $x1 $y1]
    set size [expr {[lindex $first 2] - [lindex $first 0]}]
    set pitch [expr {([lindex $all 2] - [lindex $all 0] - $size) / $fingers}]
    set start [expr {([lindex $first 0] + [lindex $first 2]) / 2 - $x0}]
    set columns {}
    set gates {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$start + $i * $pitch}]
        if {$i < $fingers} {lappend gates [expr {$start + $i * $pitch + $pitch / 2}]}
    }
    load ladder_rc
    return [dict create name $name width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        columns $columns gates $gates \
        contact_y [expr {([lindex $all 1] + [lindex $all 3]) / 2 - $y0}] \
        gate_y [expr {([lindex $poly 1] + [lindex $poly 3]) / 2 - $y0}]]
}

foreach {name w l fingers drain gate} $elements {
    set key "$w $l $fingers"
    if {![info exists nfet($key)]} {set nfet($key) [nfet_cell $w $l $fingers]}
    set element($name) [list $key $drain $gate]
}

# ----------------------------------------------------------------------------
# Every array unit and element against the device tables
# ----------------------------------------------------------------------------

foreach row $plan {
    foreach name $row {
        if {![info exists device($name)]} {error "plan holds unknown device $name"}
        incr placed($name)
    }
}
foreach name [array names device] {
    if {$name eq "D"} continue
    set wanted [lindex $device($name) 1]
    set found [expr {[info exists placed($name)] ? $placed($name) : 0}]
    if {$found != $wanted} {error "plan holds $found of $name, not $wanted"}
}

foreach name $element_row {
    if {![info exists element($name)]} {error "element row holds unknown device $name"}
    incr in_row($name)
}
foreach name [array names element] {
    if {[lindex $element($name) 1] eq "VSS"} continue
    if {![info exists in_row($name)] || $in_row($name) != 1} {
        error "element row must hold $name once"
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set rows [llength $plan]
set half [expr {[llength [lindex $plan 0]] / 2}]
set unit_width  [dict get $mim($unit) width]
set unit_height [dict get $mim($unit) height]
set side_width  [dict get $mim($side_dummy) width]
set end_height  [dict get $mim($end) height]
set pitch [expr {$unit_width + $cell_gap}]
set row_pitch [expr {$unit_height + $row_gap}]

# columns: outer dummy, the half's columns, spine, and the mirror image
set outer(left) $edge_gap
set x [expr {$outer(left) + $side_width + $cell_gap}]
for {set column 0} {$column < $half} {incr column} {
    set column_x($column) $x
    incr x $pitch
}
set spine_left $x
set i 0
foreach net $bus_order {
    set bus_x($net) [expr {$spine_left + $spine_margin + $i * $bus_pitch}]
    incr i
}
unset bus_x(-)
set bus_order [lsearch -all -inline -not $bus_order -]
set spine_right [expr {$bus_x([lindex $bus_order end]) + $spine_margin}]
set x [expr {$spine_right + $cell_gap}]
for {set column $half} {$column < 2 * $half} {incr column} {
    set column_x($column) $x
    incr x $pitch
}
set outer(right) $x
set landing_x(left)  [expr {$spine_left + $landing / 2 + $cell_gap}]
set landing_x(right) [expr {$spine_right - $landing / 2 - $cell_gap}]

# element row width and tallest device
set tallest 0
set row_width [expr {2 * ($tap_width + $ring_margin) - $device_gap}]
foreach name $element_row {
    set shape $nfet([lindex $element($name) 0])
    set tallest [expr {max($tallest, [dict get $shape height])}]
    incr row_width [expr {[dict get $shape width] + $device_gap}]
}

# The row is placed so that VCMI, which crosses it on metal4, passes over
# the dummy right of the replica and clear of the replica's ISE link.
set x [expr {$tap_width + $ring_margin}]
foreach name $element_row {
    set width [dict get $nfet([lindex $element($name) 0]) width]
    lappend element_x $x
    incr x [expr {$width + $device_gap}]
}
set after [expr {[lsearch $element_row MER] + 1}]
set width [dict get $nfet([lindex $element([lindex $element_row $after]) 0]) width]
set row_left [expr {$bus_x(VCMI) - [lindex $element_x $after] - $width / 2}]
set row_right [expr {$row_left + $row_width}]

# one fan-out height for each bottom-plate bus on the busier side of VCMI
array set fan_count {0 0 1 0}
foreach {name w l fingers drain gate} $elements {
    if {$drain ni {VSS ISE}} {incr fan_count([expr {$bus_x($drain) < $bus_x(VCMI)}])}
}
set fan_levels [expr {max($fan_count(0), $fan_count(1))}]

# Heights from the bottom: sense resistors, element row, fan-out of the
# bottom-plate buses, VSS sheet and dummy row, then the rows. The element
# row's tracks from the ring upwards are VSS for the dummies' gates, ISE,
# VSS for the sources and the drains.
set sense_height [dict get $resistor(RSp) width]
set sense_y(RSp) $edge_gap
set sense_y(RSn) [expr {$sense_y(RSp) + $sense_height + $edge_gap}]
set ring_bottom [expr {$sense_y(RSn) + $sense_height + 2 * $edge_gap}]
set track_y(dummy_gate) [expr {$ring_bottom + $tap_width + $ring_margin + $track_width / 2}]
set track_y(gate) [expr {$track_y(dummy_gate) + $track_pitch}]
set device_y [expr {$track_y(gate) + $track_width / 2 + $ring_margin}]
set track_y(source) [expr {$device_y + $tallest + $ring_margin + $track_width / 2}]
set track_y(drain) [expr {$track_y(source) + $track_pitch}]
set ring_top [expr {$track_y(drain) + $track_width / 2 + $ring_margin + $tap_width}]
set fan_y [expr {$ring_top + $edge_gap}]
set bottom_row [expr {$fan_y + $fan_levels * $level_pitch + $edge_gap}]
set y [expr {$bottom_row + $end_height + $row_gap}]
for {set row 0} {$row < $rows} {incr row} {
    set row_y($row) $y
    incr y $row_pitch
}
set top_row $y

# ----------------------------------------------------------------------------
# MIM units
# ----------------------------------------------------------------------------

# The right half is mirrored, so every strip faces the spine.
proc place_mim {key x y flip} {
    global mim
    lassign [place [dict get $mim($key) name] $x $y] x y
    if {$flip} {sideways}
    set width [dict get $mim($key) width]
    set result [list x $x y $y width $width height [dict get $mim($key) height]]
    foreach part {plate strip} {
        lassign [dict get $mim($key) $part] x1 y1 x2 y2
        if {$flip} {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
        }
        lappend result $part [list [expr {$x + $x1}] [expr {$y + $y1}] \
                                   [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $result
}

proc centre_x {box} {return [expr {([lindex $box 0] + [lindex $box 2]) / 2}]}

# a dummy's top plate tied to its own bottom-plate strip
proc tie_dummy {parts} {
    set plate [dict get $parts plate]
    set strip [dict get $parts strip]
    set y [expr {([lindex $plate 1] + [lindex $plate 3]) / 2}]
    paint_box m4 [centre_x $plate] [expr {$y - 100}] [centre_x $strip] [expr {$y + 100}]
}

# bottom plates of one row side by side on metal3
proc join_m3 {a b} {
    set x1 [expr {[dict get $a x] + [dict get $a width]}]
    set x2 [dict get $b x]
    set y1 [expr {max([dict get $a y], [dict get $b y])}]
    set y2 [expr {min([dict get $a y] + [dict get $a height], [dict get $b y] + [dict get $b height])}]
    paint_box m3 $x1 $y1 $x2 $y2
}

# bottom plates of one column across a row gap, a below b
proc join_m3_up {a b} {
    set x1 [expr {max([dict get $a x], [dict get $b x])}]
    set x2 [expr {min([dict get $a x] + [dict get $a width], [dict get $b x] + [dict get $b width])}]
    paint_box m3 $x1 [expr {[dict get $a y] + [dict get $a height]}] $x2 [dict get $b y]
}

proc half_of {column} {return [expr {$column < $::half ? "left" : "right"}]}

# segments of each half row, outermost first: {net columns}
proc segments {row side} {
    global plan half device
    set columns {}
    for {set i 0} {$i < $half - 1} {incr i} {
        lappend columns [expr {$side eq "left" ? $i : 2 * $half - 1 - $i}]
    }
    set found {}
    set previous ""
    foreach column $columns {
        lassign $device([lindex $plan $row $column]) key mult net
        if {$net eq "VSS"} {
            set previous ""
            continue
        }
        if {$net ne $previous} {lappend found [list $net {}]}
        lset found end 1 [concat [lindex $found end 1] $column]
        set previous $net
    }
    return $found
}

# a row gap for a bottom-plate line, below the row if free, else above; in
# the spine the line must stay clear of the other half's line in that gap
proc free_gap {row side net} {
    global gap_net bus_x bus_pitch
    set other [expr {$side eq "left" ? "right" : "left"}]
    foreach gap [list $row [expr {$row + 1}]] {
        if {[info exists gap_net($gap,$side)]} continue
        if {[info exists gap_net($gap,$other)]} {
            set nets [list $net $gap_net($gap,$other)]
            if {$side eq "right"} {set nets [lreverse $nets]}
            lassign $nets left right
            if {$bus_x($left) + $bus_pitch > $bus_x($right)} continue
        }
        set gap_net($gap,$side) $net
        return $gap
    }
    error "no row gap for $net in row $row"
}

# Strap heights spread over the row, so that neighbouring straps keep apart.
# The left half takes them from the top down, so each floating unit's strap
# lies next to its bottom-plate stub on both sides of the spine.
# A segment whose bottom plate is not on VSS gets a second strap from the
# strip of its unit nearest the spine. In the rows of the floating pair that
# strap would cross the pair, and Magic counts metal5 over a top plate as
# capacitance to the bottom plate below, here a ladder node; so it runs
# along a row gap on metal4 instead.
set slots [llength $strap_levels(left)]
for {set row 0} {$row < $rows} {incr row} {
    foreach side {left right} {
        set spine_column [expr {$side eq "left" ? $half - 1 : $half}]
        set floating [expr {[lindex $device([lindex $plan $row $spine_column]) 2] ne "VSS"}]
        set owners {}
        foreach segment [segments $row $side] {
            lassign $segment net columns
            lappend owners [list plate $columns]
            set inner [lindex $columns end]
            set bottom [lindex $device([lindex $plan $row $inner]) 3]
            if {$bottom eq "VSS"} continue
            if {$floating} {
                set gap_line($row,$inner) [free_gap $row $side $bottom]
            } else {
                lappend owners [list strip $inner]
            }
        }
        if {$floating} {lappend owners [list plate $spine_column]}
        set count [llength $owners]
        if {$count > $slots} {error "row $row needs $count straps on the $side"}
        set i 0
        foreach owner $owners {
            lassign $owner part columns
            set level [expr {$count == 1 ? 0 : round(double($i) * ($slots - 1) / ($count - 1))}]
            if {$side eq "left"} {set level [expr {$slots - 1 - $level}]}
            foreach column $columns {set ${part}_strap($row,$column) $level}
            incr i
        }
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set previous ""
    for {set column 0} {$column < 2 * $half} {incr column} {
        set side [half_of $column]
        set flip [expr {$side eq "right"}]
        set name [lindex $plan $row $column]
        lassign $device($name) key mult top bottom
        set y $row_y($row)

        # a short unit centred on its strap
        if {[info exists plate_strap($row,$column)]} {
            set strap_y [expr {$y + [lindex $strap_levels($side) $plate_strap($row,$column)]}]
            set height [dict get $mim($key) height]
            set low [expr {$strap_y - $height / 2}]
            set y [expr {max($y, min($low, $y + $unit_height - $height))}]
        }
        set parts [place_mim $key $column_x($column) $y $flip]
        set cell($row,$column) $parts

        if {$name eq "D"} {
            tie_dummy $parts
        } else {
            set plate [dict get $parts plate]
            if {$strap_y - $via4_size / 2 < [lindex $plate 1] ||
                $strap_y + $via4_size / 2 > [lindex $plate 3]} {
                error "$name in row $row misses its strap"
            }
            square m4 [centre_x $plate] $strap_y $landing
            square via4 [centre_x $plate] $strap_y $via4_size
            lappend strap_x($row,$side,$plate_strap($row,$column)) [centre_x $plate]
            set strap_net($row,$side,$plate_strap($row,$column)) $top
        }

        # The bottom-plate strap lands on the strip, which is lengthened on
        # metal4 where a short unit ends below or above the strap.
        if {[info exists strip_strap($row,$column)]} {
            set level $strip_strap($row,$column)
            set level_y [expr {$row_y($row) + [lindex $strap_levels($side) $level]}]
            lassign [dict get $parts strip] x1 y1 x2 y2
            set h [expr {$landing / 2}]
            paint_box m4 $x1 [expr {min($y1, $level_y - $h)}] $x2 [expr {max($y2, $level_y + $h)}]
            set x [expr {($x1 + $x2) / 2}]
            square m4 $x $level_y $landing
            square via4 $x $level_y $via4_size
            lappend strap_x($row,$side,$level) $x
            set strap_net($row,$side,$level) $bottom
        }

        # bottom-plate line along a row gap into the spine
        if {[info exists gap_line($row,$column)]} {
            set gap $gap_line($row,$column)
            set gap_y [expr {($gap < $rows ? $row_y($gap) : $top_row) - $row_gap / 2}]
            lassign [dict get $parts strip] x1 y1 x2 y2
            set h [expr {$bus_width / 2}]
            paint_box m4 $x1 [expr {min($y1, $gap_y - $h)}] $x2 [expr {max($y2, $gap_y + $h)}]
            wire m4 $bus_width [expr {($x1 + $x2) / 2}] $gap_y $landing_x($side) $gap_y
            stack_from_m3 $landing_x($side) $gap_y m4
            lappend line($bottom) [list $side $gap_y]
        }

        # a floating unit's bottom plate goes straight into the spine
        if {($column == $half - 1 || $column == $half) && $bottom ne "VSS"} {
            set strip [dict get $parts strip]
            set stub_y [expr {$y + $bottom_level($side)}]
            set edge [expr {$flip ? [lindex $strip 0] : [lindex $strip 2]}]
            wire m4 $bus_width $edge $stub_y $landing_x($side) $stub_y
            stack_from_m3 $landing_x($side) $stub_y m4
            lappend line($bottom) [list $side $stub_y]
        }

        # neighbours on one bottom-plate net share their metal3
        if {$previous ne "" && [half_of [expr {$column - 1}]] eq $side} {
            set a [lindex $plan $row [expr {$column - 1}]]
            if {[lindex $device($a) 3] eq $bottom} {
                join_m3 $previous $parts
            }
        }
        set previous $parts
    }
}

# ----------------------------------------------------------------------------
# Straps on metal5 to the spine, lines on metal3 to the buses
# ----------------------------------------------------------------------------

foreach key [array names strap_x] {
    lassign [split $key ,] row side level
    set y [expr {$row_y($row) + [lindex $strap_levels($side) $level]}]
    set xs [concat $strap_x($key) $landing_x($side)]
    set h [expr {$m5_width / 2}]
    paint_box m5 [expr {[tcl::mathfunc::min {*}$xs] - $h}] [expr {$y - $h}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $h}] [expr {$y + $h}]
    stack_from_m3 $landing_x($side) $y m5
    lappend line($strap_net($key)) [list $side $y]
}

foreach net [array names line] {
    foreach entry $line($net) {
        lassign $entry side y
        wire m3 $line_width $landing_x($side) $y $bus_x($net) $y
        square via3 $bus_x($net) $y $via3_size
        lappend bus_y($net) $y
    }
}

# ----------------------------------------------------------------------------
# Dummy ring and the VSS metal3 round the array
# ----------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    foreach side {left right} {
        set parts [place_mim $side_dummy $outer($side) $row_y($row) [expr {$side eq "right"}]]
        tie_dummy $parts
    }
}

set ring_columns [list $outer(left)]
for {set column 0} {$column < 2 * $half} {incr column} {lappend ring_columns $column_x($column)}
lappend ring_columns $outer(right)

# The bottom dummy row meets across the spine only through the narrow VSS
# sheet, because a full-height join would be wide metal3 within 0.4 um of
# the landings in the row gap above it.
foreach y [list $bottom_row $top_row] edge {bottom top} {
    set previous ""
    foreach x $ring_columns index [lsearch -all $ring_columns *] {
        set key [expr {$index == 0 || $index == [llength $ring_columns] - 1 ? $corner : $end}]
        set parts [place_mim $key $x $y [expr {$x > $spine_left}]]
        tie_dummy $parts
        if {$previous ne "" && ($edge eq "top" || $index != $half + 1)} {
            join_m3 $previous $parts
        }
        set previous $parts
        set ring_cell($edge,[expr {$index - 1}]) $parts
    }
}

# outer dummy columns joined down their row gaps
foreach side {left right} {
    paint_box m3 $outer($side) $bottom_row [expr {$outer($side) + $side_width}] \
        [expr {$top_row + $end_height}]
}

# The bottom-plate nets cut the inner VSS plates (dummies and the sense
# capacitor) off from the outer ring, so these join down their columns to
# the dummy rows.
for {set column 0} {$column < 2 * $half} {incr column} {
    set below $ring_cell(bottom,$column)
    set grounded 1
    for {set row 0} {$row <= $rows} {incr row} {
        if {$row < $rows} {
            set parts $cell($row,$column)
            set bottom [lindex $device([lindex $plan $row $column]) 3]
        } else {
            set parts $ring_cell(top,$column)
            set bottom VSS
        }
        if {$grounded && $bottom eq "VSS"} {join_m3_up $below $parts}
        set below $parts
        set grounded [expr {$bottom eq "VSS"}]
    }
}

# ----------------------------------------------------------------------------
# Series elements in one row under the spine
# ----------------------------------------------------------------------------

# Sources and drains reach their tracks above the row on metal1, gates
# those below; a dummy's drains and gate go to VSS with its sources.
foreach name $element_row offset $element_x {
    lassign $element($name) key drain gate
    set shape $nfet($key)
    lassign [place [dict get $shape name] [expr {$row_left + $offset}] $device_y] x
    set contact_y [expr {$device_y + [dict get $shape contact_y]}]
    set gate_y [expr {$device_y + [dict get $shape gate_y]}]
    set i 0
    foreach column [dict get $shape columns] {
        set cx [expr {$x + $column}]
        set net [expr {$i % 2 ? $drain : "VSS"}]
        set track [expr {$net eq "VSS" ? "source" : "drain"}]
        wire m1 $strap_width $cx $contact_y $cx $track_y($track)
        via1_at $cx $track_y($track)
        if {$track eq "drain"} {lappend drain_x($name) $cx}
        incr i
    }
    foreach gate_x [dict get $shape gates] {
        set gx [expr {$x + $gate_x}]
        set track [expr {$gate eq "VSS" ? "dummy_gate" : "gate"}]
        wire m1 $strap_width $gx $gate_y $gx $track_y($track)
        via1_at $gx $track_y($track)
        if {$track eq "gate"} {lappend ise_x $gx}
    }
}

draw_ring n $row_left $ring_bottom $row_right $ring_top {}

# tracks on metal2; the VSS tracks end on the ring at both sides
set ring_left  [expr {$row_left + $tap_width / 2}]
set ring_right [expr {$row_right - $tap_width / 2}]
foreach track {source dummy_gate} {
    via1_at $ring_left $track_y($track)
    via1_at $ring_right $track_y($track)
    wire m2 $track_width $ring_left $track_y($track) $ring_right $track_y($track)
}
foreach name [array names drain_x] {
    set xs $drain_x($name)
    wire m2 $track_width [tcl::mathfunc::min {*}$xs] $track_y(drain) \
        [tcl::mathfunc::max {*}$xs] $track_y(drain)
}

# The replica's drain rises to its own track and comes back down to the
# ISE track on metal3 over the replica's channel.
set link [lindex $drain_x(MER) 0]
stack $link $track_y(drain) m3 m2
stack $link $track_y(gate) m3 m2
wire m3 $line_width $link $track_y(drain) $link $track_y(gate)
lappend ise_x $link
wire m2 $track_width [tcl::mathfunc::min {*}$ise_x] $track_y(gate) \
    [tcl::mathfunc::max {*}$ise_x] $track_y(gate)

# ring to the VSS metal3 of the dummy row above
set vss_sheet [expr {$bottom_row + $end_height / 2}]
foreach x [list $ring_left $ring_right] {
    set y [expr {$ring_top - $tap_width / 2}]
    stack $x $y m3
    wire m3 $line_width $x $y $x $vss_sheet
}

# ----------------------------------------------------------------------------
# Bottom-plate buses down to their elements
# ----------------------------------------------------------------------------

# Each bus turns towards its element at its own height, the one farthest
# from VCMI highest, and drops onto the drain track at the drain contact
# nearest to it; no turn or drop may cross another bus or VCMI.
foreach name [array names drain_x] {
    set net [lindex $element($name) 1]
    if {$net eq "ISE"} continue
    set best ""
    foreach x $drain_x($name) {
        if {$best eq "" || abs($x - $bus_x($net)) < abs($best - $bus_x($net))} {set best $x}
    }
    set drop($net) $best
    set side [expr {$bus_x($net) < $bus_x(VCMI) ? "left" : "right"}]
    lappend fan($side) [list $net [expr {abs($bus_x($net) - $bus_x(VCMI))}]]
}
set clearance [expr {$bus_pitch / 2}]
foreach side {left right} {
    set nets {}
    foreach entry [lsort -real -decreasing -index 1 $fan($side)] {lappend nets [lindex $entry 0]}
    set level [expr {$fan_y + ([llength $nets] - 1) * $level_pitch}]
    foreach net $nets {
        set turn($net) $level
        incr level -$level_pitch
    }
    foreach upper $nets {
        set low [expr {min($drop($upper), $bus_x($upper)) - $clearance}]
        set high [expr {max($drop($upper), $bus_x($upper)) + $clearance}]
        if {$bus_x(VCMI) > $low && $bus_x(VCMI) < $high} {error "$upper turns across VCMI"}
        foreach lower $nets {
            if {$turn($lower) >= $turn($upper)} continue
            if {($bus_x($lower) > $low && $bus_x($lower) < $high) ||
                ($drop($upper) > min($drop($lower), $bus_x($lower)) - $clearance &&
                 $drop($upper) < max($drop($lower), $bus_x($lower)) + $clearance)} {
                error "buses $upper and $lower cross"
            }
        }
    }
}
foreach net [array names drop] {
    stack $drop($net) $track_y(drain) m4 m2
    wire m4 $bus_width $drop($net) $track_y(drain) $drop($net) $turn($net)
    wire m4 $bus_width $drop($net) $turn($net) $bus_x($net) $turn($net)
    lappend bus_y($net) $turn($net)
}

# ----------------------------------------------------------------------------
# Sense resistors along the bottom
# ----------------------------------------------------------------------------

# sense resistors lie flat, VCMI at their right ends
set sense_x [expr {$outer(left) + $side_width}]
set vcmi_x {}
foreach {name model w l input output} $sense {
    set shape $resistor($name)
    set length [dict get $shape height]
    lassign [place [dict get $shape name] $sense_x $sense_y($name) 90] x y
    set xm [expr {$x + $length / 2}]
    set ym [expr {$y + $sense_height / 2}]
    set pad [dict get $shape pad]

    set right [expr {$xm + $pad}]
    stack $right $ym m4
    lappend vcmi_x $right
    lappend vcmi_y $ym

    set left [expr {$xm - $pad}]
    set h [expr {$label_size / 2}]
    paint_box m1 [expr {$left - $h}] [expr {$ym - $h}] [expr {$left + $h}] [expr {$ym + $h}]
    set label_box($input) [list [expr {$left - $h}] [expr {$ym - $h}] \
        [expr {$left + $h}] [expr {$ym + $h}] metal1]

    # guard ring to the VSS sheet up the left edge
    set ring_x [expr {$x + 1000}]
    set ring_y [expr {$y + $sense_height - [dict get $shape ring]}]
    square mcon $ring_x $ring_y $mcon_size
    stack $ring_x $ring_y m3
    lappend sense_ring $ring_x $ring_y
}
if {[lindex $vcmi_x 0] != [lindex $vcmi_x 1]} {error "sense resistors are not aligned"}
set top_sense [lindex $vcmi_y end]
wire m4 $bus_width [lindex $vcmi_x 0] [lindex $vcmi_y 0] [lindex $vcmi_x 0] $top_sense
wire m4 $bus_width [lindex $vcmi_x 0] $top_sense $bus_x(VCMI) $top_sense
lappend bus_y(VCMI) $top_sense
lassign $sense_ring ring_x
wire m3 $line_width $ring_x [lindex $sense_ring 1] $ring_x $vss_sheet
paint_box m3 [expr {$ring_x - $line_width / 2}] [expr {$vss_sheet - $line_width / 2}] \
    [expr {$outer(left) + $side_width}] [expr {$vss_sheet + $line_width / 2}]

# ----------------------------------------------------------------------------
# Buses on metal4, ports
# ----------------------------------------------------------------------------

foreach net $bus_order {
    wire m4 $bus_width $bus_x($net) [tcl::mathfunc::min {*}$bus_y($net)] \
        $bus_x($net) [tcl::mathfunc::max {*}$bus_y($net)]
}

# ladder ports at the lower end of their buses
set h [expr {$bus_width / 2}]
foreach net {V1P V1N I2P I2N V3P V3N OUTP OUTN} {
    set y [tcl::mathfunc::min {*}$bus_y($net)]
    set label_box($net) [list [expr {$bus_x($net) - $h}] [expr {$y - $h}] \
        [expr {$bus_x($net) + $h}] [expr {$y + $h}] metal4]
}
set y [tcl::mathfunc::max {*}$bus_y(VCMI)]
set label_box(VCMI) [list [expr {$bus_x(VCMI) - $h}] [expr {$y - $label_size}] \
    [expr {$bus_x(VCMI) + $h}] $y metal4]

# VSS on the metal3 sheet under the spine
set h [expr {$label_size / 2}]
set x [expr {($spine_left + $spine_right) / 2}]
paint_box m3 [expr {$spine_left - $cell_gap}] [expr {$vss_sheet - $h}] \
    [expr {$spine_right + $cell_gap}] [expr {$vss_sheet + $h}]
set label_box(VSS) [list [expr {$x - $h}] [expr {$vss_sheet - $h}] \
    [expr {$x + $h}] [expr {$vss_sheet + $h}] metal3]

# ISE on its track, left of the replica
set h [expr {$track_width / 2}]
set x [lindex [lsort -integer $ise_x] 0]
set label_box(ISE) [list [expr {$x - $h}] [expr {$track_y(gate) - $h}] \
    [expr {$x + $h}] [expr {$track_y(gate) + $h}] metal2]

set order 1
foreach net $ports {
    lassign $label_box($net) x1 y1 x2 y2 layer
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $order
    incr order
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts "ladder_rc: [expr {($x2 - $x1) / 200.0}] um x [expr {($y2 - $y1) / 200.0}] um"
save ladder_rc
writeall force
gds write ../ladder_rc.gds
quit -noprompt
