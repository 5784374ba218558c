#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# leafcut.tcl   drop leaf block subcircuits from a netlist
# ----------------------------------------------------------------------------

# xschem writes the whole hierarchy under a schematic that instantiates a
# leaf block. Signoff supplies each leaf block from its own netlist or
# extraction, so the copies written here must go.

proc fail {message} {
    puts stderr "leafcut.tcl: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/leafcut.tcl NETLIST.spice CELL ..."
}
set path  [lindex $argv 0]
set cells [lmap cell [lrange $argv 1 end] {string tolower $cell}]

if {![file isfile $path]} {
    fail "no netlist $path"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

# ----------------------------------------------------------------------------
# Copy every line outside the named subcircuits
# ----------------------------------------------------------------------------

set kept {}
set inside ""
set dropped {}
foreach line $lines {
    set words [regexp -inline -all {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$inside eq ""} {
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] in $cells} {
            set inside [string tolower [lindex $words 1]]
            lappend dropped $inside
            continue
        }
        lappend kept $line
    } elseif {$first eq ".ends"} {
        set inside ""
    }
}
if {$inside ne ""} {
    fail "$path: subcircuit $inside has no .ends"
}

# A named cell that is not there means the schematic changed under us.
foreach cell $cells {
    if {$cell ni $dropped} {
        fail "$path holds no subcircuit $cell"
    }
}

set temporary "$path.tmp"
set channel [open $temporary w]
puts -nonewline $channel [join $kept \n]
close $channel
file rename -force $temporary $path
puts $path
