# ----------------------------------------------------------------------------
# branch.test   tests of meas/branch.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ASCII raw file of one operating point with the given currents by name,
# plus a node voltage and an unrelated current in front
proc write_raw {path currents} {
    set names [concat v(vdd) {i(@c.xf.cwire1[i])} [dict keys $currents]]
    set values [concat 1.8 0.0 [dict values $currents]]
    set channel [open $path w]
    puts $channel "Title: test point"
    puts $channel "Plotname: Operating Point"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: 1"
    puts $channel "Variables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\tcurrent"
        incr index
    }
    puts $channel "Values:"
    set first 1
    foreach value $values {
        puts $channel [expr {$first ? " 0\t$value" : "\t$value"}]
        set first 0
    }
    close $channel
}

# Flat case: units x4, x7 and x11 of each cell carry the given currents in
# uA; decoys x1 (OUTN) and x12 (sink gate) carry 1 mA
proc write_flat {folder branches} {
    helpers::copy_case branch_flat.spice $folder
    file rename [file join $folder branch_flat.spice] [file join $folder cells.spice]
    set currents {}
    set index 1
    foreach branch $branches {
        set unit [expr {$branch * 1e-6 / 3.0}]
        foreach device {x4 x7 x11} {
            dict set currents "i(@m.xf.xg$index.$device.msky130_fd_pr__nfet_01v8_lvt\[id\])" $unit
        }
        dict set currents "i(@m.xf.xg$index.x1.msky130_fd_pr__nfet_01v8_lvt\[id\])" 1e-3
        dict set currents "i(@m.xf.xg$index.x12.msky130_fd_pr__nfet_01v8\[id\])" 1e-3
        incr index
    }
    write_raw [file join $folder branch_op.raw] $currents
    return $folder
}

proc expected {branches} {
    set mean [expr {[tcl::mathop::+ {*}$branches] / 5.0}]
    set expected {}
    set deviation 0.0
    set index 1
    foreach branch $branches {
        lappend expected [list branch_xg${index}_ua $branch 1e-4]
        set deviation [expr {max($deviation, abs($branch - $mean) / $mean)}]
        incr index
    }
    lappend expected [list branch_dev_pct [expr {100.0 * $deviation}] 1e-4]
    return $expected
}

# ============================================================================
# Known answers
# ============================================================================

test branch-1.1 {three units summed in either orientation, decoys left out} -body {
    set branches {60 61 59 62 58}
    helpers::check [helpers::run branch.tcl \
        [write_flat [helpers::folder branch_flat] $branches]] [expected $branches]
} -result {}

test branch-1.2 {largest departure first, then last} -body {
    # mean 60: 66 departs by 10 %, 57 by 5 %
    set first [helpers::figures [helpers::run branch.tcl \
        [write_flat [helpers::folder branch_first] {66 59 58 60 57}]]]
    set last [helpers::figures [helpers::run branch.tcl \
        [write_flat [helpers::folder branch_last] {57 59 58 60 66}]]]
    list [dict get $first branch_dev_pct] [dict get $last branch_dev_pct]
} -result {10 10}

test branch-1.3 {cascode inside a child subcircuit, one instance with mult} -body {
    set folder [helpers::folder branch_hier]
    helpers::copy_case branch_hier.spice $folder
    file rename [file join $folder branch_hier.spice] [file join $folder cells.spice]
    set currents {}
    foreach index {1 2 3 4 5} branch {60 60 60 60 63} {
        dict set currents "i(@m.xf.xg$index.x1.xmncp.msky130_fd_pr__nfet_01v8_lvt\[id\])" \
            [expr {$branch * 1e-6}]
        dict set currents "i(@m.xf.xg$index.x1.xmncn.msky130_fd_pr__nfet_01v8_lvt\[id\])" 1e-3
    }
    write_raw [file join $folder branch_op.raw] $currents
    helpers::check [helpers::run branch.tcl $folder] [expected {60 60 60 60 63}]
} -result {}

# ============================================================================
# Bad input
# ============================================================================

test branch-2.1 {a missing operating point fails} -body {
    set folder [write_flat [helpers::folder branch_no_raw] {60 60 60 60 60}]
    file delete [file join $folder branch_op.raw]
    helpers::failure [helpers::run branch.tcl $folder] "*missing data file*branch_op.raw*"
} -result failed

test branch-2.2 {a missing netlist fails} -body {
    set folder [write_flat [helpers::folder branch_no_cells] {60 60 60 60 60}]
    file delete [file join $folder cells.spice]
    helpers::failure [helpers::run branch.tcl $folder] "*missing netlist*cells.spice*"
} -result failed

test branch-2.3 {a unit current missing from the point fails} -body {
    set folder [write_flat [helpers::folder branch_short] {60 60 60 60 60}]
    set path [file join $folder branch_op.raw]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {xg3.x7. xg3.x8.} $text]
    close $channel
    helpers::failure [helpers::run branch.tcl $folder] "*holds no i(@m.xf.xg3.x7.*"
} -result failed

test branch-2.4 {a garbled value fails} -body {
    set folder [write_flat [helpers::folder branch_garbled] {60 60 60 60 60}]
    helpers::replace_line [file join $folder branch_op.raw] 40 "\t2.0e-05x"
    helpers::failure [helpers::run branch.tcl $folder] "*not a number*"
} -result failed

test branch-2.5 {a netlist without the cascode fails} -body {
    set folder [write_flat [helpers::folder branch_none] {60 60 60 60 60}]
    set path [file join $folder cells.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"VBNC OUTP" "VBPC OUTP" "OUTP VBNC" "OUTP VBPC"} $text]
    close $channel
    helpers::failure [helpers::run branch.tcl $folder] "*no NMOS cascode*"
} -result failed

cleanupTests
