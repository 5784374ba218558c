# ----------------------------------------------------------------------------
# gm_cell.tcl   Magic layout of the Gm cell
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Devices of build/netlist/gm_cell.spice (W and L in um, nf = 1)
# ----------------------------------------------------------------------------

set devices {
    Maap   nfet_01v8_lvt   1.5   0.5   2   fn     INAP    taa
    Mban   nfet_01v8_lvt   1.5   0.5   2   fp     INBN    taa
    Mbap   nfet_01v8_lvt   1.5   0.5   2   fn     INBP    tba
    Maan   nfet_01v8_lvt   1.5   0.5   2   fp     INAN    tba
    Mabp   nfet_01v8_lvt   1.5   0.5   2   fn     INAP    tab
    Mbbn   nfet_01v8_lvt   1.5   0.5   2   fp     INBN    tab
    Mbbp   nfet_01v8_lvt   1.5   0.5   2   fn     INBP    tbb
    Mabn   nfet_01v8_lvt   1.5   0.5   2   fp     INAN    tbb
    Mtaa   nfet_01v8       5     2     16  taa    ITUNE   VSS
    Mtba   nfet_01v8       5     2     16  tba    ITUNE   VSS
    Mtab   nfet_01v8       5     2     16  tab    tailb   VSS
    Mtbb   nfet_01v8       5     2     16  tbb    tailb   VSS
    Msap   pfet_01v8_lvt   40    2     4   fp     sharea  VDD
    Msan   pfet_01v8_lvt   40    2     4   fn     sharea  VDD
    Msbp   pfet_01v8_lvt   40    2     4   fp     shareb  VDD
    Msbn   pfet_01v8_lvt   40    2     4   fn     shareb  VDD
    Mtrp   pfet_01v8_lvt   10    2     1   fp     CMC     VDD
    Mtrn   pfet_01v8_lvt   10    2     1   fn     CMC     VDD
    Mpcp   pfet_01v8_lvt   24    0.5   4   OUTP   VBPC    fp
    Mpcn   pfet_01v8_lvt   24    0.5   4   OUTN   VBPC    fn
    Mncp   nfet_01v8_lvt   2.5   0.5   8   OUTP   VBNC    kp
    Mncn   nfet_01v8_lvt   2.5   0.5   8   OUTN   VBNC    kn
    Mkap   nfet_01v8       2.5   8     4   kp     sinka   VSS
    Mkan   nfet_01v8       2.5   8     4   kn     sinka   VSS
    Mkbp   nfet_01v8       2.5   8     4   kp     sinkb   VSS
    Mkbn   nfet_01v8       2.5   8     4   kn     sinkb   VSS
    Md1    nfet_01v8_lvt   1     0.5   2   a      OUTP    t1
    Md2    nfet_01v8_lvt   1     0.5   2   CMO    VCM     t1
    Md3    nfet_01v8_lvt   1     0.5   2   a      OUTN    t2
    Md4    nfet_01v8_lvt   1     0.5   2   CMO    VCM     t2
    Mt1    nfet_01v8       2     2     2   t1     IBIAS   VSS
    Mt2    nfet_01v8       2     2     2   t2     IBIAS   VSS
    Mla    pfet_01v8_lvt   10    2     1   a      a       VDD
    Mlb    pfet_01v8_lvt   10    2     1   CMO    CMO     VDD
    Mri    nfet_01v8_lvt   1.5   0.5   1   ITUNE  VCM     rt
    Mrt    nfet_01v8       5     2     4   rt     ITUNE   VSS
    Msc    nfet_01v8       5     2     6   sc     ITUNE   VSS
    Mscc   nfet_01v8_lvt   1     0.5   2   sharea VCM     sc
    Msdc   pfet_01v8_lvt   24    0.5   1   sharea VBPC    sdm
    Msd    pfet_01v8_lvt   40    2     1   sdm    sharea  VDD
    Mkc    nfet_01v8       5     2     2   kc     ITUNE   VSS
    Mkcc   nfet_01v8_lvt   1     0.5   1   kpc    VCM     kc
    Mkpdc  pfet_01v8_lvt   5     0.5   1   kpc    VBPC    kpdm
    Mkpd   pfet_01v8_lvt   8     2     1   kpdm   kpc     VDD
    Mkp    pfet_01v8_lvt   8     2     1   kpm    kpc     VDD
    Mfp    pfet_01v8_lvt   8     2     1   kpm    pf      VDD
    Mkpc   pfet_01v8_lvt   5     0.5   1   sinka  VBPC    kpm
    Mkdc   nfet_01v8_lvt   2.5   0.5   1   sinka  VBNC    kdm
    Mkd    nfet_01v8       2.5   8     1   kdm    sinka   VSS
    Mbd    nfet_01v8       2     2     1   IBIAS  IBIAS   VSS
    Mfn    nfet_01v8       2     2     1   pf     IBIAS   VSS
    Mfd    pfet_01v8_lvt   8     2     2   pf     pf      VDD
    Mkpb   pfet_01v8_lvt   8     2     1   kpbm   kpc     VDD
    Mkpbc  pfet_01v8_lvt   5     0.5   1   skb    VBPC    kpbm
    Mkdbc  nfet_01v8_lvt   2.5   0.5   1   skb    VBNC    kdbm
    Mkdb   nfet_01v8       2.5   8     1   kdbm   skb     VSS
    Mip    pfet_01v8       1     0.15  1   rb     RANGE   VDD
    Min    nfet_01v8       0.5   0.15  1   rb     RANGE   VSS
    Mtgtn  nfet_01v8       0.42  1     1   tailb  RANGE   ITUNE
    Mtgtp  pfet_01v8       0.42  1     1   tailb  rb      ITUNE
    Mtoff  nfet_01v8       1     0.15  1   tailb  rb      VSS
    Mka    nfet_01v8       0.42  16    1   shareb IBIAS   VSS
    Mtgkn  nfet_01v8       1     0.15  1   sinkb  RANGE   skb
    Mtgkp  pfet_01v8       1     0.15  1   sinkb  rb      skb
    Mkoff  nfet_01v8       1     0.15  1   sinkb  rb      VSS
    Mscb   nfet_01v8       5     2     6   scb    tailb   VSS
    Msccb  nfet_01v8_lvt   1     0.5   2   shareb VCM     scb
    Msdcb  pfet_01v8_lvt   24    0.5   1   shareb VBPC    sdmb
    Msdb   pfet_01v8_lvt   40    2     1   sdmb   shareb  VDD
    MPDI   pfet_01v8       1     0.15  1   pdb    PD      VDD
    MNDI   nfet_01v8       0.5   0.15  1   pdb    PD      VSS
    MZOP   nfet_01v8       0.42  0.15  1   OUTP   PD      VSS
    MZON   nfet_01v8       0.42  0.15  1   OUTN   PD      VSS
    MZIT   nfet_01v8       0.42  0.15  1   ITUNE  PD      VSS
    MZIB   nfet_01v8       0.42  0.15  1   IBIAS  PD      VSS
    MZSA   pfet_01v8       0.42  0.15  1   sharea pdb     VDD
    MZSB   pfet_01v8       0.42  0.15  1   shareb pdb     VDD
    MZCM   pfet_01v8       0.42  0.15  1   CMO    pdb     VDD
}

set ports {INAP INAN INBP INBN OUTP OUTN CMO CMC ITUNE IBIAS RANGE PD VCM
           VBPC VBNC VDD VSS}

# ----------------------------------------------------------------------------
# Floorplan, bottom row first
# ----------------------------------------------------------------------------

# Each entry is a number of rows and its groups. A matched group spreads
# every device's units evenly over the rows, mirrors them about the group's
# centre and ends in a dummy on each side; a plain group is placed in order.
set floorplan {
    1  {{plain {Min Mtgtn Mtoff Mtgkn Mkoff}} {plain {Mka}}
        {plain {MZIT MZIB}}}
    1  {{matched {Msc Mscb Mkc}} {matched {Mscc Mkcc Msccb}}}
    4  {{matched {Mtaa Mtba Mtab Mtbb Mrt}}}
    1  {{matched {Maap Mban Mbap Maan Mabp Mbbn Mbbp Mabn Mri}}}
    1  {{matched {Mfd Mkpd Mkp Mkpb Mfp}} {matched {Mkpdc Mkpc Mkpbc}}
        {plain {Mip Mtgtp Mtgkp}}}
    1  {{matched {Msap Msan Msbp Msbn Msd Msdb}}}
    1  {{matched {Mpcp Mpcn Msdc Msdcb}} {matched {Mtrp Mtrn Mla Mlb}}
        {plain {MPDI MZSA MZSB MZCM}}}
    1  {{matched {Md1 Md2 Md3 Md4}} {matched {Mt1 Mt2 Mbd Mfn}}}
    1  {{matched {Mncp Mncn Mkdc Mkdbc}} {plain {MNDI MZOP MZON}}}
    4  {{matched {Mkap Mkan Mkbp Mkbn Mkd Mkdb}}}
}

# Track order from the bottom of the row that holds the named device; nets
# left out follow in their usual order. The input gates take one common
# span, and VSS keeps VCM off them, so the a and b gates of every tail see
# the same length and the same crossings. The tails lie next to the devices
# and the folding nodes beyond them, all on one span, so every tail track
# crosses each folding node's straps equally often.
set track_plan {
    Maap  {gate {VCM VSS INAP INBN INBP INAN}
           sd   {VSS taa tba tab tbb ITUNE rt fn fp}
           even {INAP INBN INBP INAN taa tba tab tbb fn fp}}
}

# ----------------------------------------------------------------------------
# Drawing rules, in Magic's internal unit of 5 nm
# ----------------------------------------------------------------------------

set device_gap    100
set strip_gap     240
set tall_device   4000
set group_gap     300
set track_width   68
set track_pitch   120
set strap_width   46
set via1_size     52
set via1_pad      64
set via2_size     56
set column_width  80
set column_pitch  160
set column_length 160
set tap_width     58
set contact       34
set ring_margin   80
set well_margin   40
set row_gap       {n 120 p 80 np 400}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Device cells from the kit's generator, one per model and size
# ----------------------------------------------------------------------------

# Magic would load an old gm_cell.mag and paint over it. Other blocks'
# layouts share the folder, so only this cell's own files go.
file mkdir build/layout
file delete -force {*}[glob -nocomplain build/layout/gm_cell.*]
cd build/layout
load gm_cell -silent
drc off
snap internal

foreach {name model w l mult drain gate source} $devices {
    set kind "$model $w $l"
    set device($name) [list $kind $mult $drain $gate $source]
    if {[info exists cell($kind)]} continue

    load gm_cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model probe w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 1
    set cell($kind) [instance list celldef probe]
    select cell probe
    delete

    # terminal positions inside the device cell
    load $cell($kind)
    select top cell
    set bbox [box values]
    set contact_type [expr {[string index $model 0] eq "n" ? "ndiffc" : "pdiffc"}]
    set left  [layer_box $contact_type -100000 -100000 0 100000]
    set right [layer_box $contact_type 0 -100000 100000 100000]
    set poly  [layer_box polycont -100000 -100000 100000 100000]
    set centre {{b} {list [expr {([lindex $b 0] + [lindex $b 2]) / 2}] \
                          [expr {([lindex $b 1] + [lindex $b 3]) / 2}]}}
    set shape($kind) [list \
        width  [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        height [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
        origin [lrange $bbox 0 1] \
        drain  [apply $centre $left] \
        source [apply $centre $right] \
        gate   [apply $centre $poly]]
}
load gm_cell

# ----------------------------------------------------------------------------
# Unit sequence of each row
# ----------------------------------------------------------------------------

proc polarity {kind} {return [string index $kind 0]}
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
        if {$share % 2} {lappend centre $name}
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
set row_devices {}
foreach {copies groups} $floorplan {
    for {set row 0} {$row < $copies} {incr row} {
        set placed {}
        set members {}
        foreach group $groups {
            lassign $group style names
            lappend members {*}$names
            if {$style eq "matched"} {
                lappend placed [matched_row $names $row $copies]
            } else {
                lappend placed [plain_row $names]
            }
        }
        lappend rows $placed
        lappend row_devices $members
    }
}

# planned order first, then the rest as found
proc track_order {found planned} {
    foreach net $planned {
        if {$net ni $found} {error "track plan names $net, not in the row"}
    }
    set order $planned
    foreach net $found {
        if {$net ni $order} {lappend order $net}
    }
    return $order
}

# ----------------------------------------------------------------------------
# Placement and tracks of each row
# ----------------------------------------------------------------------------

# row widths first, so that every row can be centred; rows of tall devices
# get a tap strip in every gap (LU.3 holds diffusion within 15 um of a tap)
set widest 0
foreach placed $rows {
    set height 0
    foreach unit [concat {*}$placed] {
        set height [expr {max($height, [dict get $shape([lindex $unit 0]) height])}]
    }
    set gap [expr {$height > $tall_device ? $strip_gap : $device_gap}]
    set x [expr {2 * ($tap_width + $ring_margin) - $group_gap}]
    foreach units $placed {
        incr x $group_gap
        foreach unit $units {
            incr x [expr {[dict get $shape([lindex $unit 0]) width] + $gap}]
        }
        incr x -$gap
    }
    lappend row_width $x
    lappend row_height $height
    lappend row_spacing $gap
    if {$x > $widest} {set widest $x}
}

set y 0
set previous ""
set index 0
foreach placed $rows width $row_width height $row_height gap $row_spacing \
        members $row_devices {
    set kind [lindex $placed 0 0 0]
    set type [polarity $kind]
    if {$previous ne ""} {
        incr y [dict get $row_gap [expr {$previous eq $type ? $type : "np"}]]
    }
    set previous $type
    set net_supply [supply $kind]

    # nets on each side of the row
    set gate_nets [list $net_supply]
    set sd_nets [list $net_supply]
    foreach unit [concat {*}$placed] {
        lassign $unit k drain gate source
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {$net ni $sd_nets} {lappend sd_nets $net}
        }
    }
    set plan {}
    foreach name $members {
        if {[dict exists $track_plan $name]} {set plan [dict get $track_plan $name]}
    }
    foreach side {gate sd} {
        if {[dict exists $plan $side]} {
            set ${side}_nets [track_order [set ${side}_nets] [dict get $plan $side]]
        }
    }

    set x0 [expr {($widest - $width) / 2}]
    set x1 [expr {$x0 + $width}]
    set gate_base [expr {$y + $tap_width + $ring_margin + $track_width / 2}]
    set device_base [expr {$gate_base + ([llength $gate_nets] - 1) * $track_pitch \
                           + $track_width / 2 + $ring_margin}]
    set sd_base [expr {$device_base + $height + $ring_margin + $track_width / 2}]
    set top [expr {$sd_base + ([llength $sd_nets] - 1) * $track_pitch \
                   + $track_width / 2 + $ring_margin + $tap_width}]
    set ring($index) [list $type $x0 $y $x1 $top]

    set i 0
    foreach net $gate_nets {
        set track_y($index,gate,$net) [expr {$gate_base + $i * $track_pitch}]
        incr i
    }
    set i 0
    foreach net $sd_nets {
        set track_y($index,sd,$net) [expr {$sd_base + $i * $track_pitch}]
        incr i
    }

    # devices and their straps
    set strips($index) {}
    set x [expr {$x0 + $tap_width + $ring_margin - $group_gap}]
    foreach units $placed {
        incr x $group_gap
        foreach unit $units {
            if {$gap == $strip_gap && [info exists last_end]} {
                lappend strips($index) [expr {($last_end + $x) / 2}]
            }
            lassign $unit k drain gate source
            set s $shape($k)
            lassign [dict get $s origin] ox oy
            box values $x $device_base $x $device_base
            getcell $cell($k)
            foreach terminal {drain source gate} net [list $drain $source $gate] {
                lassign [dict get $s $terminal] cx cy
                set px [expr {$x + $cx - $ox}]
                set py [expr {$device_base + $cy - $oy}]
                set side [expr {$terminal eq "gate" ? "gate" : "sd"}]
                set ty $track_y($index,$side,$net)
                set half [expr {$strap_width / 2}]
                paint_box metal1 [expr {$px - $half}] [expr {min($py, $ty)}] \
                    [expr {$px + $half}] [expr {max($py, $ty)}]
                via1_at $px $ty
                lappend track_x($index,$side,$net) $px
                lappend net_x($net) $px
            }
            set last_end [expr {$x + [dict get $s width]}]
            incr x [expr {[dict get $s width] + $gap}]
        }
        incr x -$gap
    }
    unset -nocomplain last_end

    # tracks of one span on each side
    foreach side {gate sd} {
        set nets {}
        set reach {}
        if {[dict exists $plan even]} {
            foreach net [dict get $plan even] {
                if {[info exists track_x($index,$side,$net)]} {
                    lappend nets $net
                    lappend reach {*}$track_x($index,$side,$net)
                }
            }
        }
        if {![llength $nets]} continue
        set low [tcl::mathfunc::min {*}$reach]
        set high [tcl::mathfunc::max {*}$reach]
        foreach net $nets {
            lappend track_x($index,$side,$net) $low $high
        }
    }

    # supply tracks reach the ring on both sides
    set left  [expr {$x0 + $tap_width / 2}]
    set right [expr {$x1 - $tap_width / 2}]
    foreach side {gate sd} {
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

set slots [expr {($widest - 2 * $column_pitch) / $column_pitch}]
set taken {}
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] < 2 && $net ni $ports} continue
    set sum 0
    foreach x $net_x($net) {incr sum $x}
    set want [expr {($sum / [llength $net_x($net)] - $column_pitch) / $column_pitch}]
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
puts "gm_cell: [expr {$widest / 200.0}] um x [expr {$cell_top / 200.0}] um"
save gm_cell
writeall force
gds write gm_cell
quit -noprompt
