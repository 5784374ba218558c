# ----------------------------------------------------------------------------
# ladder_rc.tcl   Magic layout of the ladder capacitors and resistors
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Devices of build/netlist/ladder_rc.spice (W and L in um)
# ----------------------------------------------------------------------------

# MIM capacitors: top plate net first, then bottom plate net. D is a dummy
# unit with both plates on VSS, which LVS drops.
set capacitors {
    C1p    14.25  14.25   9   c1p   VSS
    C1pr   14.25   7.64   1   c1p   VSS
    C1n    14.25  14.25   9   c1n   VSS
    C1nr   14.25   7.64   1   c1n   VSS
    C2p    14.25  14.25  10   c2p   VSS
    C2pr   14.25   8.21   1   c2p   VSS
    C2n    14.25  14.25  10   c2n   VSS
    C2nr   14.25   8.21   1   c2n   VSS
    C3p    14.25  14.25  12   c3p   VSS
    C3pr   14.25   4.15   1   c3p   VSS
    C3n    14.25  14.25  12   c3n   VSS
    C3nr   14.25   4.15   1   c3n   VSS
    C4p    14.25  14.25   8   c4p   VSS
    C4pr   14.25  12.04   1   c4p   VSS
    C4n    14.25  14.25   8   c4n   VSS
    C4nr   14.25  12.04   1   c4n   VSS
    CBpa   14.25  14.25   1   V1P   V3P
    CBpb   14.25  14.25   1   V3P   V1P
    CBna   14.25  14.25   1   V1N   V3N
    CBnb   14.25  14.25   1   V3N   V1N
    CS     14.25  14.25   4   VCMI  VSS
    CSr    14.25  11.81   1   VCMI  VSS
    D      14.25  14.25   1   VSS   VSS
}

# series resistors, ladder node first
set series {
    R1p   res_generic_po   2   4.74   V1P    c1p
    R1n   res_generic_po   2   4.74   V1N    c1n
    R2p   res_generic_po   2   4.28   I2P    c2p
    R2n   res_generic_po   2   4.28   I2N    c2n
    R3p   res_generic_po   2   3.66   V3P    c3p
    R3n   res_generic_po   2   3.66   V3N    c3n
    R4p   res_generic_po   2   6.48   OUTP   c4p
    R4n   res_generic_po   2   6.48   OUTN   c4n
}

# common-mode sense arms, input first (the generator names res_high_po by
# its width)
set sense {
    RSp   res_high_po_0p69  0.69  200   INP   VCMI
    RSn   res_high_po_0p69  0.69  200   INN   VCMI
}

set ports {V1P V1N I2P I2N V3P V3N OUTP OUTN INP INN VCMI VSS}

# ----------------------------------------------------------------------------
# Unit array, top row first
# ----------------------------------------------------------------------------

# Each pair takes two neighbouring rows, p on one side of the spine and n
# on the other, crossed over in the second row, so p and n share their
# centre. The right half is the mirror image of the left half with p and n
# exchanged; the remainder units (r) sit at the row ends that balance them.
# Units of one net lie side by side under one metal5 strap to the spine.
# The floating units (CB) take the spine column of the two rows nearest the
# resistors, where both of their plates reach the spine without crossing a
# dummy and their port buses stay short.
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

# spine buses from the left (a dash is a free track); the c nets lead down
# to their resistors, the ports between them down to the resistors' ladder
# ends, and VCMI keeps a free track from its neighbours
set bus_order {c1p c2p c4p c3p V3P V1P - VCMI - V1N V3N c3n c4n c2n c1n}

# series resistors from the block edge inwards, as their buses
set resistor_order(left)  {R1p R2p R4p R3p}
set resistor_order(right) {R1n R2n R4n R3n}

# ----------------------------------------------------------------------------
# Drawing rules, in Magic's internal unit of 5 nm
# ----------------------------------------------------------------------------

set cell_gap      240
set row_gap       240
set edge_gap      400
set contact_cover 3
set strap_width   320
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
set pad_size      110
set mcon_size     34
set label_size    200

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

# vias from metal1 up to a metal, with pads on the metals between
proc stack {x y top} {
    global pad_size
    set metals {m1 m2 m3 m4}
    set vias [list via1 $::via1_size via2 $::via2_size via3 $::via3_size]
    for {set i 0} {$i < [lsearch $metals $top]} {incr i} {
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
        square m5 $x $y $::strap_width
        square via4 $x $y $::via4_size
    } else {
        square m4 $x $y $pad_size
    }
}

# selection box of one layer inside an area of the loaded cell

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

foreach {name model w l node cap} $series {
    set resistor($name) [resistor_cell $model $w $l]
    set resistor_nets($name) [list $node $cap]
}
foreach {name model w l input output} $sense {
    set resistor($name) [resistor_cell $model $w $l]
}

# ----------------------------------------------------------------------------
# Every array unit against the device table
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

# heights from the bottom: sense resistors, ports, series resistors,
# fan-out of the buses, VSS sheet and dummy row, then the rows. The port
# buses turn outwards to the outer resistors (V1) below those to the inner
# ones (V3), so no turn crosses another bus.
set sense_height [dict get $resistor(RSp) width]
set sense_y(RSp) $edge_gap
set sense_y(RSn) [expr {$sense_y(RSp) + $sense_height + $edge_gap}]
set port_level(V1P) [expr {$sense_y(RSn) + $sense_height + 2 * $edge_gap}]
set port_level(V1N) $port_level(V1P)
set port_level(V3P) [expr {$port_level(V1P) + $level_pitch}]
set port_level(V3N) $port_level(V3P)
set resistor_y [expr {$port_level(V3P) + $edge_gap + $level_pitch}]
set tallest 0
foreach name [array names resistor_nets] {
    set tallest [expr {max($tallest, [dict get $resistor($name) height])}]
}
set fan_y [expr {$resistor_y + $tallest + $edge_gap}]
set bottom_row [expr {$fan_y + 4 * $level_pitch + $edge_gap}]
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

# strap heights spread over the row, so that neighbouring straps keep apart;
# a floating unit in the spine column takes the innermost strap
set slots [llength $strap_levels(left)]
for {set row 0} {$row < $rows} {incr row} {
    foreach side {left right} {
        set owners {}
        foreach segment [segments $row $side] {lappend owners [lindex $segment 1]}
        set spine_column [expr {$side eq "left" ? $half - 1 : $half}]
        if {[lindex $device([lindex $plan $row $spine_column]) 2] ne "VSS"} {
            lappend owners $spine_column
        }
        set count [llength $owners]
        if {$count > $slots} {error "row $row needs $count straps on the $side"}
        set i 0
        foreach columns $owners {
            set level [expr {$count == 1 ? 0 : round(double($i) * ($slots - 1) / ($count - 1))}]
            foreach column $columns {set strap($row,$column) $level}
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
        if {[info exists strap($row,$column)]} {
            set strap_y [expr {$y + [lindex $strap_levels($side) $strap($row,$column)]}]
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
            lappend strap_x($row,$side,$strap($row,$column)) [centre_x $plate]
            set strap_net($row,$side,$strap($row,$column)) $top
        }

        # a floating unit's bottom plate goes straight into the spine
        if {$name ne "D" && $bottom ne "VSS"} {
            set strip [dict get $parts strip]
            set stub_y [expr {$y + $bottom_level($side)}]
            set edge [expr {$flip ? [lindex $strip 0] : [lindex $strip 2]}]
            wire m4 $bus_width $edge $stub_y $landing_x($side) $stub_y
            stack_from_m3 $landing_x($side) $stub_y m4
            lappend line($bottom) [list $side $stub_y]
        }

        # grounded neighbours share the bottom-plate metal3
        if {$previous ne "" && [half_of [expr {$column - 1}]] eq $side} {
            set a [lindex $plan $row [expr {$column - 1}]]
            if {[lindex $device($a) 3] eq "VSS" && $bottom eq "VSS"} {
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
    set h [expr {$strap_width / 2}]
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
    foreach side {left right} column [list 0 [expr {2 * $half - 1}]] {
        set parts [place_mim $side_dummy $outer($side) $row_y($row) [expr {$side eq "right"}]]
        tie_dummy $parts
        if {$side eq "left"} {
            join_m3 $parts $cell($row,$column)
        } else {
            join_m3 $cell($row,$column) $parts
        }
    }
}

set ring_columns [list $outer(left)]
for {set column 0} {$column < 2 * $half} {incr column} {lappend ring_columns $column_x($column)}
lappend ring_columns $outer(right)
foreach y [list $bottom_row $top_row] {
    set previous ""
    foreach x $ring_columns index [lsearch -all $ring_columns *] {
        set key [expr {$index == 0 || $index == [llength $ring_columns] - 1 ? $corner : $end}]
        set parts [place_mim $key $x $y [expr {$x > $spine_left}]]
        tie_dummy $parts
        if {$previous ne ""} {join_m3 $previous $parts}
        set previous $parts
    }
}

# outer dummy columns joined down their row gaps
foreach side {left right} {
    paint_box m3 $outer($side) $bottom_row [expr {$outer($side) + $side_width}] \
        [expr {$top_row + $end_height}]
}

# ----------------------------------------------------------------------------
# Series resistors under the spine, sense resistors along the bottom
# ----------------------------------------------------------------------------

# Buses fan out to their resistors on metal4, the outermost turning highest,
# so no turn crosses another bus.
set vss_sheet [expr {$bottom_row + $end_height / 2}]
foreach side {left right} {
    set names $resistor_order($side)
    set count [llength $names]
    set c_buses {}
    foreach name $names {lappend c_buses [lindex $resistor_nets($name) 1]}
    if {$side eq "left"} {
        set x [expr {$bus_x([lindex $c_buses 0]) - $spine_margin}]
    } else {
        set x [expr {$bus_x([lindex $c_buses 0]) + $spine_margin}]
    }
    set shapes {}
    foreach name [lreverse $names] {
        set width [dict get $resistor($name) width]
        if {$side eq "left"} {incr x -$width}
        lassign [place [dict get $resistor($name) name] $x $resistor_y] rx ry
        lappend shapes $name [list $rx $ry]
        if {$side eq "left"} {incr x -$edge_gap} else {incr x [expr {$width + $edge_gap}]}
    }
    set index 0
    foreach name $names {
        lassign [dict get $shapes $name] rx ry
        set shape $resistor($name)
        set xm [expr {$rx + [dict get $shape width] / 2}]
        set ym [expr {$ry + [dict get $shape height] / 2}]
        lassign $resistor_nets($name) node cap

        # capacitor end from its bus
        set top [expr {$ym + [dict get $shape pad]}]
        set turn [expr {$fan_y + ($count - 1 - $index) * $level_pitch}]
        stack $xm $top m4
        wire m4 $bus_width $xm $top $xm $turn
        wire m4 $bus_width $xm $turn $bus_x($cap) $turn
        lappend bus_y($cap) $turn

        # ladder end, labelled, and joined to its bus where it has one
        set foot [expr {$ym - [dict get $shape pad]}]
        stack $xm $foot m4
        set h [expr {$label_size / 2}]
        set label_box($node) [list [expr {$xm - $h}] [expr {$foot - $h}] \
            [expr {$xm + $h}] [expr {$foot + $h}] metal4]
        if {[info exists bus_x($node)]} {
            set level $port_level($node)
            wire m4 $bus_width $xm $foot $xm $level
            wire m4 $bus_width $xm $level $bus_x($node) $level
            lappend bus_y($node) $level
        }

        # guard ring to the VSS sheet
        set ring_x [expr {$rx + [dict get $shape ring] + 100}]
        set ring_y [expr {$ry + [dict get $shape height] - [dict get $shape ring]}]
        square mcon $ring_x $ring_y $mcon_size
        stack $ring_x $ring_y m3
        wire m3 $line_width $ring_x $ring_y $ring_x $vss_sheet
        incr index
    }
}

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

# VSS on the metal3 sheet under the spine
set h [expr {$label_size / 2}]
set x [expr {($spine_left + $spine_right) / 2}]
paint_box m3 $spine_left [expr {$vss_sheet - $h}] $spine_right [expr {$vss_sheet + $h}]
set label_box(VSS) [list [expr {$x - $h}] [expr {$vss_sheet - $h}] \
    [expr {$x + $h}] [expr {$vss_sheet + $h}] metal3]
set h [expr {$bus_width / 2}]
set y [tcl::mathfunc::max {*}$bus_y(VCMI)]
set label_box(VCMI) [list [expr {$bus_x(VCMI) - $h}] [expr {$y - $label_size}] \
    [expr {$bus_x(VCMI) + $h}] $y metal4]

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
