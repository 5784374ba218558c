# ----------------------------------------------------------------------------
# copies.test   bench copies against the gm_cell netlist
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Devices of a SPICE file as a dict of instance name to {model W L m}, with
# continuation lines joined; names are lower case
proc read_devices {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set devices {}
    set subcircuit ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set subcircuit [string tolower [lindex $words 1]]
            continue
        }
        if {![string match xm* $keyword] || ![string match sky130_fd_pr__* [lindex $words 5]]} {
            continue
        }
        set size {}
        foreach word [lrange $words 6 end] {
            if {[regexp {^(W|L|m)=([0-9.]+)$} $word -> key value]} {
                dict set size $key $value
            }
        }
        if {![dict exists $size m]} {
            dict set size m 1
        }
        dict set devices $subcircuit.$keyword \
            [list [lindex $words 5] [dict get $size W] [dict get $size L] [dict get $size m]]
    }
    return $devices
}

# Each copy of benches/sense.inc with the device of the netlist it stands for
set pairs {
    copy_fold.xm   gm_ota.xmpcp
    copy_tail.xm   gm_ota.xmtaa
    copy_ncasc.xm  gm_ota.xmncp
    copy_rtail.xm  gm_ctrl.xmrt
    copy_rinput.xm gm_ctrl.xmri
}

test copies-1.1 {every bench copy has the model and size of its original} -body {
    set netlist [file join $root build netlist gm_cell.spice]
    if {![file isfile $netlist]} {
        error "no $netlist: run make netlists first"
    }
    set originals [read_devices $netlist]
    set copies [read_devices [file join $root benches sense.inc]]
    set problems {}
    foreach {copy original} $pairs {
        if {[dict get $copies $copy] ne [dict get $originals $original]} {
            lappend problems "$copy [dict get $copies $copy] against $original\
                              [dict get $originals $original]"
        }
    }
    set problems
} -result {}

test copies-1.2 {a copy of another size is found} -body {
    # the test's own reader, on a netlist with the tail made 4 wide
    set folder [helpers::folder copies_wrong]
    set path [file join $folder gm_cell.spice]
    set channel [open $path w]
    puts $channel ".subckt gm_ota TAILA VSS"
    puts $channel "XMtaa taa TAILA VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1"
    puts $channel "+ mult=16 m=16"
    puts $channel ".ends"
    close $channel
    set originals [read_devices $path]
    set copies [read_devices [file join $root benches sense.inc]]
    expr {[dict get $copies copy_tail.xm] eq [dict get $originals gm_ota.xmtaa]}
} -result 0

cleanupTests
