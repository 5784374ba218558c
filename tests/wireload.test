# ----------------------------------------------------------------------------
# wireload.test   tests of the wire load estimate
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

namespace eval wireload {
    variable here   [file dirname [file normalize [info script]]]
    variable script [file join $here .. scripts wireload.tcl]
    variable cases  [file join $here cases]
    variable work   [makeDirectory wireload_[pid]]
}

# Copies a case to the work folder and runs the script on the copy.
# Returns {status output text}, where text is the written file or "".
proc wireload::run {name} {
    variable script
    variable cases
    variable work
    set input [file join $work $name]
    if {[file exists [file join $cases $name]]} {
        file copy -force [file join $cases $name] $input
    }
    set output "[file rootname $input].wl.spice"
    file delete -force $output
    set status 0
    if {[catch {exec [info nameofexecutable] $script $input 2>@1} message]} {
        set status 1
    }
    set text ""
    if {[file exists $output]} {
        set handle [open $output r]
        set text [read $handle]
        close $handle
    }
    return [list $status $message $text]
}

proc wireload::read_case {name} {
    variable cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines that the script added to a case, in order.
proc wireload::added {name text} {
    set before [split [read_case $name] \n]
    set result {}
    foreach line [split $text \n] {
        if {$line ni $before} { lappend result $line }
    }
    return $result
}

# ============================================================================
# Known answer
# ============================================================================

test wireload-1.1 {loads counted by hand, in order, before each .ends} -body {
    lassign [wireload::run wireload_cells.spice] status message text
    set lines [split $text \n]
    set ends [lsearch -all -exact $lines .ends]
    list $status \
        [lmap line [wireload::added wireload_cells.spice $text] {
            if {[string match {\**} $line]} continue
            set line
        }] \
        [lrange $lines [expr {[lindex $ends 0] - 2}] [lindex $ends 0]] \
        [lrange $lines [expr {[lindex $ends 1] - 1}] [lindex $ends 1]]
} -result {0 {{Cwire1 BIAS VSS 3.5f} {Cwire2 TOP VSS 2f} {Cwire1 MID vss 2.5f}} {{Cwire1 BIAS VSS 3.5f} {Cwire2 TOP VSS 2f} .ends} {{Cwire1 MID vss 2.5f} .ends}}

test wireload-1.2 {the written file says what it is and where it came from} -body {
    lassign [wireload::run wireload_cells.spice] status message text
    set comments [lsearch -all -inline -glob [wireload::added wireload_cells.spice $text] {\**}]
    list [llength $comments] \
        [string match {*scripts/wireload.tcl*wireload_cells.spice*} [lindex $comments 0]] \
        [string match {*1 fF plus 0.5 fF per device terminal*} [join $comments]]
} -result {3 1 1}

test wireload-1.3 {the plain netlist is left as it was} -body {
    wireload::run wireload_cells.spice
    set handle [open [file join $wireload::work wireload_cells.spice] r]
    set copy [read $handle]
    close $handle
    expr {$copy eq [wireload::read_case wireload_cells.spice]}
} -result 1

test wireload-1.4 {every case line is kept} -body {
    lassign [wireload::run wireload_cells.spice] status message text
    set written [split $text \n]
    set lost 0
    foreach line [split [wireload::read_case wireload_cells.spice] \n] {
        if {$line ni $written} { incr lost }
    }
    set lost
} -result 0

# ============================================================================
# Failures
# ============================================================================

test wireload-2.1 {a missing input fails} -body {
    lassign [wireload::run absent.spice] status message text
    list $status [string match {*no netlist*absent.spice*} $message] $text
} -result {1 1 {}}

test wireload-2.2 {a MOSFET without ad= fails} -body {
    lassign [wireload::run wireload_no_ad.spice] status message text
    list $status [string match {*XM2*no ad=*} $message] $text
} -result {1 1 {}}

test wireload-2.3 {a MOSFET without as= fails} -body {
    lassign [wireload::run wireload_no_as.spice] status message text
    list $status [string match {*XM1*no as=*} $message] $text
} -result {1 1 {}}

test wireload-2.4 {internal nets without a VSS port fail} -body {
    lassign [wireload::run wireload_no_vss.spice] status message text
    list $status [string match {*divider*no VSS port*} $message] $text
} -result {1 1 {}}

cleanupTests
