# ----------------------------------------------------------------------------
# bias_gen.tcl   Magic layout of the bias generator
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Devices of build/netlist/bias_gen.spice (W and L in um, nf = 1)
# ----------------------------------------------------------------------------

# A resistor has its upper end in the drain column and its lower end in the
# source column; the capacitor has its top plate in the drain column.
set devices {
    MNREFC1 nfet_01v8_lvt  20    0.5   1   IREF    IREF   NREF
    MNREF1  nfet_01v8      4     4     1   NREF    IREF   VSS
    MNREFC2 nfet_01v8_lvt  20    0.5   1   IREF    IREF   NREF
    MNREF2  nfet_01v8      4     4     1   NREF    IREF   VSS
    MNBPC   nfet_01v8_lvt  20    0.5   1   VBPC    IREF   NBP
    MNBP    nfet_01v8      4     4     1   NBP     IREF   VSS
    MNIBC   nfet_01v8_lvt  20    0.5   1   GIB     IREF   NIBN
    MNIB    nfet_01v8      4     4     1   NIBN    IREF   VSS
    MPBP1   pfet_01v8_lvt  0.88  0.75  1   NPB     VBPC   VDD
    MPBP2   pfet_01v8_lvt  2.5   0.5   1   VBPC    VBPC   NPB
    MPIB0   pfet_01v8_lvt  24    4     1   NIB0    GIB    VDD
    MPIBC0  pfet_01v8_lvt  16    1     1   GIB     VBPC   NIB0
    MPIB1   pfet_01v8_lvt  26.4  4     1   NIB1    GIB    VDD
    MPIBC1  pfet_01v8_lvt  17.6  1     1   IBIAS1  VBPC   NIB1
    MPIB2   pfet_01v8_lvt  26.4  4     1   NIB2    GIB    VDD
    MPIBC2  pfet_01v8_lvt  17.6  1     1   IBIAS2  VBPC   NIB2
    MPIB3   pfet_01v8_lvt  26.4  4     1   NIB3    GIB    VDD
    MPIBC3  pfet_01v8_lvt  17.6  1     1   IBIAS3  VBPC   NIB3
    MPIB4   pfet_01v8_lvt  26.4  4     1   NIB4    GIB    VDD
    MPIBC4  pfet_01v8_lvt  17.6  1     1   IBIAS4  VBPC   NIB4
    MPIB5   pfet_01v8_lvt  26.4  4     1   NIB5    GIB    VDD
    MPIBC5  pfet_01v8_lvt  17.6  1     1   IBIAS5  VBPC   NIB5
    MPNB    pfet_01v8_lvt  24    4     1   NIB6    GIB    VDD
    MPNBC   pfet_01v8_lvt  16    1     1   VBNC    VBPC   NIB6
    MNBN2   nfet_01v8_lvt  1.5   0.5   1   VBNC    VBNC   NNB
    MNBN1   nfet_01v8      0.85  8     1   NNB     VBNC   VSS
    MNTIC1  nfet_01v8_lvt  5     0.5   1   ITUNE   VBNC   NTI
    MNTI1   nfet_01v8      10    2     1   NTI     ITUNE  VSS
    MNTIC2  nfet_01v8_lvt  5     0.5   1   ITUNE   VBNC   NTI
    MNTI2   nfet_01v8      10    2     1   NTI     ITUNE  VSS
    MNTIC3  nfet_01v8_lvt  5     0.5   1   ITUNE   VBNC   NTI
    MNTI3   nfet_01v8      10    2     1   NTI     ITUNE  VSS
    MNTIC4  nfet_01v8_lvt  5     0.5   1   ITUNE   VBNC   NTI
    MNTI4   nfet_01v8      10    2     1   NTI     ITUNE  VSS
    MPT0    pfet_01v8_lvt  40    8     1   NT0     GIT    VDD
    MPTC0   pfet_01v8_lvt  80    0.5   1   GIT     VBPT   NT0
    RT      res_high_po    0.69  17.5  1   VBPT    -      GIT
    MNTOC   nfet_01v8_lvt  5     0.5   1   VBPT    VBNC   NTO
    MNTO    nfet_01v8      10    2     1   NTO     ITUNE  VSS
    MPT1    pfet_01v8_lvt  40    8     1   NT1     GIT    VDD
    MPTC1   pfet_01v8_lvt  80    0.5   1   ITUNE1  VBPT   NT1
    MPT2    pfet_01v8_lvt  40    8     1   NT2     GIT    VDD
    MPTC2   pfet_01v8_lvt  80    0.5   1   ITUNE2  VBPT   NT2
    MPT3    pfet_01v8_lvt  40    8     1   NT3     GIT    VDD
    MPTC3   pfet_01v8_lvt  80    0.5   1   ITUNE3  VBPT   NT3
    MPT4    pfet_01v8_lvt  40    8     1   NT4     GIT    VDD
    MPTC4   pfet_01v8_lvt  80    0.5   1   ITUNE4  VBPT   NT4
    MPT5    pfet_01v8_lvt  40    8     1   NT5     GIT    VDD
    MPTC5   pfet_01v8_lvt  80    0.5   1   ITUNE5  VBPT   NT5
    RCM1    res_high_po    0.69  77    1   NCMT    -      NCM1
    RCM2    res_high_po    0.69  77    1   VCM     -      NCM1
    RCM3    res_high_po    0.69  77    1   VCM     -      NCM2
    RCM4    res_high_po    0.69  77    1   NCM3    -      NCM2
    RCM5    res_high_po    0.69  77    1   NCM3    -      VSS
    CCM     cap_mim_m3_1   31.5  31.5  1   VCM     -      VSS
    MRS1    pfet_01v8      1     0.15  1   rsp     RANGE  VDD
    MRS2    pfet_01v8      1     0.15  1   rngb    RANGE  rsp
    MRS3    pfet_01v8      0.42  0.15  1   VSS     rngb   rsp
    MRS5    nfet_01v8      0.5   0.15  1   rngb    RANGE  rsn
    MRS4    nfet_01v8      0.5   0.15  1   rsn     RANGE  VSS
    MRS6    nfet_01v8      0.42  0.15  1   VDD     rngb   rsn
    MRI1    pfet_01v8      1     0.15  1   RSEL    rngb   VDD
    MRI2    nfet_01v8      0.5   0.15  1   RSEL    rngb   VSS
    MPS1    pfet_01v8      1     0.15  1   psp     PD     VDD
    MPS2    pfet_01v8      1     0.15  1   pdb     PD     psp
    MPS3    pfet_01v8      0.42  0.15  1   VSS     pdb    psp
    MPS5    nfet_01v8      0.5   0.15  1   pdb     PD     psn
    MPS4    nfet_01v8      0.5   0.15  1   psn     PD     VSS
    MPS6    nfet_01v8      0.42  0.15  1   VDD     pdb    psn
    MPI1    pfet_01v8      1     0.15  1   PDOWN   pdb    VDD
    MPI2    nfet_01v8      0.5   0.15  1   PDOWN   pdb    VSS
    MZIR    nfet_01v8      2     0.15  1   IREF    PDOWN  VSS
    MZIT    nfet_01v8      2     0.15  1   ITUNE   PDOWN  VSS
    MZBN    nfet_01v8      0.42  0.15  1   VBNC    PDOWN  VSS
    MZCM    nfet_01v8      0.42  0.15  1   VCM     PDOWN  VSS
    MZBP    pfet_01v8      0.42  0.15  1   VBPC    pdb    VDD
    MZGB    pfet_01v8      0.42  0.15  1   GIB     pdb    VDD
    MZGT    pfet_01v8      0.42  0.15  1   GIT     pdb    VDD
    MSCM    pfet_01v8      10    0.15  1   NCMT    PDOWN  VDD
    MPT6    pfet_01v8_lvt  40    8     1   NT6     GIT    VDD
    MPTC6   pfet_01v8_lvt  80    0.5   1   ISE     VBPT   NT6
    MPT7    pfet_01v8_lvt  40    8     1   NT7     GIT    VDD
    MPTC7   pfet_01v8_lvt  80    0.5   1   NSE7    VBPT   NT7
    MSE7    pfet_01v8      1     0.15  1   ISE     rngb   NSE7
    MPSF    pfet_01v8_lvt  24    8     1   NSF     GIB    VDD
    MPSFC   pfet_01v8_lvt  16    1     1   ISE     VBPC   NSF
    MZSE    nfet_01v8      0.42  0.15  1   ISE     PDOWN  VSS
    MPT8    pfet_01v8_lvt  40    8     1   NT8     GIT    VDD
    MPTC8   pfet_01v8_lvt  80    0.5   1   ITUNE6  VBPTM  NT8
    MPT9    pfet_01v8_lvt  40    8     1   NT9     GIT    VDD
    MPTC9   pfet_01v8_lvt  80    0.5   1   ITUNE7  VBPTM  NT9
    MPIB6   pfet_01v8_lvt  26.4  4     1   NIM6    GIB    VDD
    MPIBC6  pfet_01v8_lvt  17.6  1     1   IBIAS6  VBPCM  NIM6
    MPIB7   pfet_01v8_lvt  26.4  4     1   NIM7    GIB    VDD
    MPIBC7  pfet_01v8_lvt  17.6  1     1   IBIAS7  VBPCM  NIM7
    MPIB8   pfet_01v8_lvt  26.4  4     1   NIM8    GIB    VDD
    MPIBC8  pfet_01v8_lvt  17.6  1     1   IBIAS8  VBPCM  NIM8
    MOI1    pfet_01v8      1     0.15  1   oscb    OSC_EN VDD
    MOI2    nfet_01v8      0.5   0.15  1   oscb    OSC_EN VSS
    MTN1    nfet_01v8      1     0.15  1   VBPT    OSC_EN VBPTM
    MTP1    pfet_01v8      1     0.15  1   VBPTM   oscb   VBPT
    MTN2    nfet_01v8      1     0.15  1   VBPC    OSC_EN VBPCM
    MTP2    pfet_01v8      1     0.15  1   VBPCM   oscb   VBPC
    MUT     pfet_01v8      0.42  0.15  1   VBPTM   OSC_EN VDD
    MUC     pfet_01v8      0.42  0.15  1   VBPCM   OSC_EN VDD
}

set ports {IREF ITUNE RANGE PD VCM VBPC VBNC RSEL PDOWN ITUNE1 ITUNE2 ITUNE3
           ITUNE4 ITUNE5 IBIAS1 IBIAS2 IBIAS3 IBIAS4 IBIAS5 VDD VSS ISE
           OSC_EN ITUNE6 ITUNE7 IBIAS6 IBIAS7 IBIAS8 GIB}

# ----------------------------------------------------------------------------
# Floorplan, bottom row first
# ----------------------------------------------------------------------------

# Each entry is a number of rows and its groups. A matched group spreads
# every device's units evenly over the rows and mirrors them about the
# group's centre; a device with an odd share goes in the middle, the first
# one listed at the centre and the others alternately right and left of it.
# A matched group ends in a dummy on each side; a plain group is placed in
# order. The capacitor stays the last group of the top row, so that its
# bottom plate reaches the ring there.
set floorplan {
    1  {{matched {MNBP MNIB MNREF1 MNREF2}} {matched {MNBPC MNIBC MNREFC1 MNREFC2}}
        {matched {MNTO MNTI1 MNTI2 MNTI3 MNTI4}}
        {matched {MNTOC MNTIC1 MNTIC2 MNTIC3 MNTIC4}}}
    1  {{matched {MPIB0 MPIB6 MPIB7 MPIB1 MPIB2 MPIB3 MPIB4 MPIB5 MPNB MPSF MPIB8}}
        {matched {MPIBC0 MPIBC6 MPIBC7 MPIBC1 MPIBC2 MPIBC3 MPIBC4 MPIBC5 MPNBC MPSFC
                  MPIBC8}}}
    1  {{matched {MPT0 MPT8 MPT9 MPT1 MPT2 MPT3 MPT4 MPT5 MPT6 MPT7}}
        {matched {MPTC0 MPTC8 MPTC9 MPTC1 MPTC2 MPTC3 MPTC4 MPTC5 MPTC6 MPTC7}}}
    1  {{plain {MRS1 MRS2 MRS3 MRI1 MPS1 MPS2 MPS3 MPI1}}
        {plain {MZBP MZGB MZGT MSCM MSE7}} {plain {MPBP1 MPBP2}}}
    1  {{plain {MRS5 MRS4 MRS6 MRI2 MPS5 MPS4 MPS6 MPI2}}
        {plain {MZIR MZIT MZBN MZCM MZSE}} {plain {MNBN1 MNBN2}}}
    1  {{plain {MOI2 MTN1 MTN2}}}
    1  {{plain {MOI1 MTP1 MTP2 MUT MUC}}}
    1  {{matched {RCM4 RCM1 RCM2 RCM3 RCM5}} {plain {RT}} {plain {CCM}}}
}

# ----------------------------------------------------------------------------
# Drawing rules, in Magic's internal unit of 5 nm
# ----------------------------------------------------------------------------

set device_gap    100
set strip_gap     240
set tall_device   3400
set group_gap     300
set track_width   68
set track_pitch   120
set strap_width   46
set via1_size     52
set via1_pad      64
set via2_size     56
set via3_size     64
set column_width  80
set column_pitch  160
set column_length 160
set tap_width     58
set contact       34
set ring_margin   80
set well_margin   40
set row_gap       {n 120 p 80 np 400}
set plate_width   120
set plate_margin  200
set poly_margin   40

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc via3_at {x y} {
    set h [expr {$::via3_size / 2}]
    paint_box via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc centre {b} {
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 2}]]
}

proc class_of {kind} {
    switch -glob -- $kind {
        res_* {return resistor}
        cap_* {return capacitor}
        default {return transistor}
    }
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generator, one per model and size
# ----------------------------------------------------------------------------

# Magic would load an old bias_gen.mag and paint over it. The cell files go
# in their own folder, because build/layout also holds gm_cell's.
file delete -force build/layout/bias_gen build/layout/bias_gen.gds
file mkdir build/layout/bias_gen
cd build/layout/bias_gen
load bias_gen -silent
cellname delete (UNNAMED)
drc off
snap internal

foreach {name model w l mult drain gate source} $devices {
    set kind "$model $w $l"
    set device($name) [list $kind $mult $drain $gate $source]
    if {[info exists cell($kind)]} continue

    load bias_gen
    box values 0 0 0 0
    switch [class_of $kind] {
        transistor {
            magic::gencell sky130::sky130_fd_pr__$model probe w $w l $l nf 1 m 1 \
                guard 0 topc 0 botc 1
        }
        resistor {
            set width [string map {. p} [format %.2f $w]]
            magic::gencell sky130::sky130_fd_pr__${model}_$width probe w $w l $l \
                m 1 nx 1 guard 0
        }
        capacitor {
            # the generator's GUI limit of 30 um would clip the plate
            magic::gencell sky130::sky130_fd_pr__$model probe w $w l $l \
                wmax $w lmax $l
        }
    }
    set cell($kind) [instance list celldef probe]
    select cell probe
    delete

    # terminal positions inside the device cell, each with its track side
    load $cell($kind)
    select top cell
    set bbox [box values]
    switch [class_of $kind] {
        transistor {
            set contact_type [expr {[string index $model 0] eq "n" ? "ndiffc" : "pdiffc"}]
            set terminals [list \
                drain  upper [centre [layer_box $contact_type -100000 -100000 0 100000]] \
                source upper [centre [layer_box $contact_type 0 -100000 100000 100000]] \
                gate   lower [centre [layer_box polycont -100000 -100000 100000 100000]]]
        }
        resistor {
            set terminals [list \
                drain  upper [centre [layer_box xpc -100000 0 100000 100000]] \
                source lower [centre [layer_box xpc -100000 -100000 100000 0]]]
        }
        capacitor {
            set terminals [list \
                drain  plate [centre [layer_box mimcc -100000 -100000 100000 100000]]]
        }
    }
    set shape($kind) [list \
        width     [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        height    [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
        origin    [lrange $bbox 0 1] \
        terminals $terminals]
}
load bias_gen

# ----------------------------------------------------------------------------
# Unit sequence of each row
# ----------------------------------------------------------------------------

proc polarity {kind} {return [expr {[string match pfet* $kind] ? "p" : "n"}]}
proc supply {kind} {return [expr {[polarity $kind] eq "n" ? "VSS" : "VDD"}]}

# units of one matched group in one of its rows: {kind drain gate source}
proc matched_row {names row rows} {
    global device
    set count [llength $names]
    set names [concat [lrange $names [expr {$row % $count}] end] \
                      [lrange $names 0 [expr {$row % $count - 1}]]]
    set half {}
    set centre {}
    foreach name $names {
        lassign $device($name) kind mult
        set share [expr {$mult / $rows}]
        if {($mult % $rows) > ($row + [lsearch $::device_order $name]) % $rows} {
            incr share
        }
        set left($name) [expr {$share / 2}]
        if {$share % 2} {
            if {[llength $centre] % 2} {
                lappend centre $name
            } else {
                set centre [linsert $centre 0 $name]
            }
        }
    }
    set more 1
    while {$more} {
        set more 0
        foreach name $names {
            if {$left($name) > 0} {
                lappend half $name
                incr left($name) -1
                set more 1
            }
        }
    }
    set units {}
    foreach name [concat $half $centre [lreverse $half]] {
        lassign $device($name) kind mult drain gate source
        lappend units [list $kind $drain $gate $source]
    }
    if {![llength $units]} {return {}}

    # dummies with every terminal on the supply
    set first [lindex $units 0 0]
    set last [lindex $units end 0]
    set net [supply $first]
    set units [linsert $units 0 [list $first $net $net $net]]
    set net [supply $last]
    return [lappend units [list $last $net $net $net]]
}

proc plain_row {names} {
    global device
    set units {}
    foreach name $names {
        lassign $device($name) kind mult drain gate source
        for {set i 0} {$i < $mult} {incr i} {
            lappend units [list $kind $drain $gate $source]
        }
    }
    return $units
}

set device_order {}
foreach {name model w l mult drain gate source} $devices {
    lappend device_order $name
}

# every device exactly once in the floorplan
set planned {}
foreach {copies groups} $floorplan {
    foreach group $groups {lappend planned {*}[lindex $group 1]}
}
if {[lsort $planned] ne [lsort -unique $device_order]} {
    error "floorplan and device table differ"
}

# rows as lists of groups, each a list of units
set rows {}
foreach {copies groups} $floorplan {
    for {set row 0} {$row < $copies} {incr row} {
        set placed {}
        foreach group $groups {
            lassign $group style names
            if {$style eq "matched"} {
                lappend placed [matched_row $names $row $copies]
            } else {
                lappend placed [plain_row $names]
            }
        }
        lappend rows $placed
    }
}

# ----------------------------------------------------------------------------
# Unit positions of a row
# ----------------------------------------------------------------------------

# A tap strip stands in every gap next to a tall transistor (LU.3 holds
# diffusion within 15 um of a tap). Resistors get none, because a strip in
# an ordinary gap would sit closer to the poly resistor than poly.9 allows.
proc tall {kind} {
    return [expr {[class_of $kind] eq "transistor"
                  && [dict get $::shape($kind) height] > $::tall_device}]
}

# x of each unit from the ring's inner edge, the strips and the width; a
# resistor at either end of the row keeps poly.9's distance from the ring
proc lay_out {placed} {
    global shape device_gap strip_gap group_gap poly_margin
    set units [concat {*}$placed]
    set x [expr {[class_of [lindex $units 0 0]] eq "resistor" ? $poly_margin : 0}]
    set offsets {}
    set strips {}
    set previous ""
    foreach units $placed {
        set first 1
        foreach unit $units {
            set kind [lindex $unit 0]
            if {$previous ne ""} {
                set strip [expr {([tall $kind] || [tall $previous])
                                 && [class_of $kind] ne "resistor"
                                 && [class_of $previous] ne "resistor"}]
                if {$first} {
                    set gap $group_gap
                } else {
                    set gap [expr {$strip ? $strip_gap : $device_gap}]
                }
                if {$strip} {lappend strips [expr {$x + $gap / 2}]}
                incr x $gap
            }
            lappend offsets $x
            incr x [dict get $shape($kind) width]
            set previous $kind
            set first 0
        }
    }
    if {[class_of $previous] eq "resistor"} {incr x $poly_margin}
    return [list $offsets $strips $x]
}

# ----------------------------------------------------------------------------
# Placement and tracks of each row
# ----------------------------------------------------------------------------

# row widths first, so that every row can be centred
set widest 0
foreach placed $rows {
    set height 0
    foreach unit [concat {*}$placed] {
        set height [expr {max($height, [dict get $shape([lindex $unit 0]) height])}]
    }
    set x [expr {[lindex [lay_out $placed] 2] + 2 * ($tap_width + $ring_margin)}]
    lappend row_width $x
    lappend row_height $height
    if {$x > $widest} {set widest $x}
}

set y 0
set previous ""
set index 0
foreach placed $rows width $row_width height $row_height {
    set kind [lindex $placed 0 0 0]
    set type [polarity $kind]
    if {$previous ne ""} {
        incr y [dict get $row_gap [expr {$previous eq $type ? $type : "np"}]]
    }
    set previous $type
    set net_supply [supply $kind]

    # nets on each side of the row
    set lower_nets [list $net_supply]
    set upper_nets [list $net_supply]
    foreach unit [concat {*}$placed] {
        lassign $unit k drain gate source
        foreach {terminal side at} [dict get $shape($k) terminals] {
            set net [set $terminal]
            if {$side eq "lower" && $net ni $lower_nets} {lappend lower_nets $net}
            if {$side eq "upper" && $net ni $upper_nets} {lappend upper_nets $net}
        }
    }

    set x0 [expr {($widest - $width) / 2}]
    set x1 [expr {$x0 + $width}]
    set lower_base [expr {$y + $tap_width + $ring_margin + $track_width / 2}]
    set device_base [expr {$lower_base + ([llength $lower_nets] - 1) * $track_pitch \
                           + $track_width / 2 + $ring_margin}]
    set upper_base [expr {$device_base + $height + $ring_margin + $track_width / 2}]
    set top [expr {$upper_base + ([llength $upper_nets] - 1) * $track_pitch \
                   + $track_width / 2 + $ring_margin + $tap_width}]
    set ring($index) [list $type $x0 $y $x1 $top]

    set i 0
    foreach net $lower_nets {
        set track_y($index,lower,$net) [expr {$lower_base + $i * $track_pitch}]
        incr i
    }
    set i 0
    foreach net $upper_nets {
        set track_y($index,upper,$net) [expr {$upper_base + $i * $track_pitch}]
        incr i
    }

    # devices and their straps
    lassign [lay_out $placed] offsets strip_offsets
    set inner [expr {$x0 + $tap_width + $ring_margin}]
    set strips($index) {}
    foreach strip $strip_offsets {lappend strips($index) [expr {$inner + $strip}]}
    foreach unit [concat {*}$placed] offset $offsets {
        set x [expr {$inner + $offset}]
        lassign $unit k drain gate source
        set s $shape($k)
        lassign [dict get $s origin] ox oy
        box values $x $device_base $x $device_base
        getcell $cell($k)
        foreach {terminal side at} [dict get $s terminals] {
            set net [set $terminal]
            lassign $at cx cy
            set px [expr {$x + $cx - $ox}]
            set py [expr {$device_base + $cy - $oy}]
            if {$side eq "plate"} {
                if {$source ne $net_supply} {
                    error "capacitor's bottom plate on $source, not $net_supply"
                }
                set plate [list $net $px $py $x $device_base \
                    [expr {$x + [dict get $s width]}] \
                    [expr {$device_base + [dict get $s height]}] $index]
                continue
            }
            set ty $track_y($index,$side,$net)
            set half [expr {$strap_width / 2}]
            paint_box metal1 [expr {$px - $half}] [expr {min($py, $ty)}] \
                [expr {$px + $half}] [expr {max($py, $ty)}]
            via1_at $px $ty
            lappend track_x($index,$side,$net) $px
            lappend net_x($net) $px
        }
    }

    # supply tracks reach the ring on both sides
    set left  [expr {$x0 + $tap_width / 2}]
    set right [expr {$x1 - $tap_width / 2}]
    foreach side {lower upper} {
        set ty $track_y($index,$side,$net_supply)
        via1_at $left $ty
        via1_at $right $ty
        lappend track_x($index,$side,$net_supply) $left $right
    }

    set y $top
    incr index
}
set cell_top $y

# ----------------------------------------------------------------------------
# Guard rings and wells
# ----------------------------------------------------------------------------

foreach index [array names ring] {
    draw_ring {*}$ring($index) $strips($index)
}

# ----------------------------------------------------------------------------
# Columns on metal3 and tracks on metal2
# ----------------------------------------------------------------------------

# a net needs a column when it has more than one track or is a port
foreach key [array names track_y] {
    lassign [split $key ,] index side net
    lappend net_tracks($net) [list $index $side]
}

# The capacitor's bottom plate is metal3, so no column may pass it. The
# keep-out reaches the ring, where the plate meets VSS.
lassign $plate plate_net plate_x plate_y cap_x0 cap_y0 cap_x1 cap_y1 plate_row
set keep_out [list [expr {$cap_x0 - $plate_margin}] [expr {$cap_y0 - $plate_margin}] \
                   [lindex $ring($plate_row) 3] [expr {$cap_y1 + $plate_margin}]]

set slots [expr {($widest - 2 * $column_pitch) / $column_pitch}]
set taken {}
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] < 2 && $net ni $ports} continue
    set sum 0
    foreach x $net_x($net) {incr sum $x}
    set want [expr {($sum / [llength $net_x($net)] - $column_pitch) / $column_pitch}]
    set ys {}
    foreach track $net_tracks($net) {
        lappend ys $track_y([join $track ,],$net)
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - $column_width / 2}]
    set high [expr {max([tcl::mathfunc::max {*}$ys] + $column_width / 2, \
                        $low + $column_length)}]
    set clear 0
    for {set step 0} {$step < 2 * $slots} {incr step} {
        set slot [expr {$want + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
        if {$slot < 0 || $slot >= $slots || $slot in $taken} continue
        set cx [expr {($slot + 1) * $column_pitch}]

        # keep clear of the straps' vias on this net's tracks
        set clear 1
        foreach track $net_tracks($net) {
            lassign $track index side
            foreach x $track_x($index,$side,$net) {
                if {abs($x - $cx) < $column_width} {set clear 0}
            }
        }
        lassign $keep_out k0 l0 k1 l1
        if {$cx + $column_width > $k0 && $cx - $column_width < $k1
            && $high > $l0 && $low < $l1} {
            set clear 0
        }
        if {$clear} break
    }
    if {!$clear} {error "no free column for $net"}
    lappend taken $slot
    set column($net) $cx
}

foreach net [array names net_tracks] {
    set ys {}
    foreach track $net_tracks($net) {
        lassign $track index side
        set xs $track_x($index,$side,$net)
        set ty $track_y($index,$side,$net)
        if {[info exists column($net)]} {
            lappend xs $column($net)
            via2_at $column($net) $ty
            lappend ys $ty
        }
        set half [expr {$track_width / 2}]
        set reach [expr {$column_width / 2}]
        paint_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $reach}] [expr {$ty + $half}]
    }
    if {[info exists column($net)]} {
        set half [expr {$column_width / 2}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $half}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + $half, $low + $column_length)}]
        paint_box metal3 [expr {$column($net) - $half}] $low \
            [expr {$column($net) + $half}] $high
        set column_top($net) $high
    }
}

# ----------------------------------------------------------------------------
# Capacitor plates
# ----------------------------------------------------------------------------

# top plate from the top of its net's column, on metal4
set cx $column($plate_net)
set cy [expr {$column_top($plate_net) - $column_width / 2}]
set half [expr {$plate_width / 2}]
via3_at $cx $cy
paint_box metal4 [expr {min($cx, $plate_x) - $half}] [expr {$cy - $half}] \
    [expr {max($cx, $plate_x) + $half}] [expr {$cy + $half}]
paint_box metal4 [expr {$plate_x - $half}] [expr {min($cy, $plate_y) - $half}] \
    [expr {$plate_x + $half}] [expr {max($cy, $plate_y) + $half}]

# bottom plate to the ring's metal1 on the right
set ring_x [expr {[lindex $ring($plate_row) 3] - $tap_width / 2}]
set ring_y [expr {($cap_y0 + $cap_y1) / 2}]
set half [expr {$column_width / 2}]
via1_at $ring_x $ring_y
paint_box metal2 [expr {$ring_x - $half}] [expr {$ring_y - $half}] \
    [expr {$ring_x + $half}] [expr {$ring_y + $half}]
via2_at $ring_x $ring_y
paint_box metal3 [expr {$cap_x1 - $half}] [expr {$ring_y - $half}] \
    [expr {$ring_x + $half}] [expr {$ring_y + $half}]

# ----------------------------------------------------------------------------
# Ports at the upper end of their columns
# ----------------------------------------------------------------------------

set order 1
foreach net $ports {
    set half [expr {$column_width / 2}]
    box values [expr {$column($net) - $half}] [expr {$column_top($net) - $column_width}] \
        [expr {$column($net) + $half}] $column_top($net)
    label $net c metal3
    port make $order
    incr order
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "bias_gen: [expr {$widest / 200.0}] um x [expr {$cell_top / 200.0}] um"
save bias_gen
writeall force
gds write ../bias_gen.gds
quit -noprompt
