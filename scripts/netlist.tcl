#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist.tcl   xschem cell to SPICE subcircuit netlist
# ----------------------------------------------------------------------------

# A failed run leaves no netlist behind, so make never takes it as up to date.
proc fail {message} {
    if {[info exists ::netlist]} {
        file delete -force $::netlist
    }
    puts stderr "netlist.tcl: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/netlist.tcl CELL"
}
set cell [lindex $argv 0]
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
    fail "bad cell name '$cell'"
}

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

set root      [file normalize [file join [file dirname [info script]] ..]]
set rcfile    [file join $root xschem xschemrc]
set schematic [file join $root xschem $cell.sch]
set outdir    [file join $root build netlist]
set netlist   [file join $outdir $cell.spice]
set logfile   [file join $outdir $cell.log]

if {![file isfile $schematic]} {
    fail "no schematic $schematic"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {![file isdir [file join $env(PDK_ROOT) sky130A libs.tech xschem]]} {
    fail "no sky130A xschem set-up under $env(PDK_ROOT)"
}
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    fail "HOME is not set"
}

# Without ~/.xschem some batch runs exit 1 and write nothing.
file mkdir [file join $env(HOME) .xschem]
file mkdir $outdir
file delete -force $netlist $logfile

# ----------------------------------------------------------------------------
# Run xschem
# ----------------------------------------------------------------------------

# Undo is kept in memory because two runs started in the same second share
# the on-disk undo folder.
set command [list xschem -n -s -q -x -l $logfile --rcfile $rcfile \
    --tcl {set top_is_subckt 1; set undo_type memory} \
    -o $outdir -N $cell.spice $schematic]

proc show_log {} {
    global logfile
    if {[file isfile $logfile]} {
        set handle [open $logfile r]
        puts stderr [string trim [read $handle]]
        close $handle
    }
}

# A non-zero status also reports ERC errors such as an undriven net, which
# xschem writes only to the log.
cd $root
if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr $output
    show_log
    fail "xschem failed on $cell"
}

# ----------------------------------------------------------------------------
# Check the result
# ----------------------------------------------------------------------------

if {![file isfile $netlist] || [file size $netlist] == 0} {
    show_log
    fail "xschem wrote no netlist for $cell"
}

set handle [open $netlist r]
set text [read $handle]
close $handle

if {![regexp -line -nocase "^\\.subckt\\s+${cell}(\\s|\$)" $text]} {
    fail "$netlist has no .subckt $cell line"
}
if {![regexp -line -nocase {^\.ends} $text]} {
    fail "$netlist has no .ends line"
}

# xschem writes a comment, not an error, for a symbol it cannot find.
set missing [regexp -all -inline -line {^\*.*IS MISSING.*$} $text]
if {[llength $missing] > 0} {
    puts stderr [join $missing \n]
    fail "$netlist refers to missing symbols"
}

# A symbol without its schematic is netlisted as an empty subcircuit.
set subckt ""
foreach line [split $text \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set subckt $name
        set elements 0
    } elseif {[regexp -nocase {^\.ends} $line]} {
        if {$subckt ne "" && $elements == 0} {
            fail "$netlist: subcircuit $subckt is empty"
        }
        set subckt ""
    } elseif {$subckt ne "" && [regexp {^[A-Za-z]} $line]} {
        incr elements
    }
}

set handle [open $logfile r]
set problems [regexp -all -inline -line \
    {^(?:Error:.*|.*Symbol not found.*|.*unable to open file.*)$} [read $handle]]
close $handle
if {[llength $problems] > 0} {
    puts stderr [join $problems \n]
    fail "xschem reported errors on $cell"
}

puts $netlist
