#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# wireload.tcl   estimated wire loads on a cell netlist
# ----------------------------------------------------------------------------

set base_ff     1.0
set terminal_ff 0.5

proc fail {message} {
    puts stderr "wireload.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# SPICE line handling
# ----------------------------------------------------------------------------

# Split on blanks, keeping quoted expressions and braces in one token.
proc tokens {line} {
    set result {}
    set token ""
    set quote ""
    set depth 0
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append token $char
            if {$char eq $quote} { set quote "" }
        } elseif {$char eq "'" || $char eq "\""} {
            append token $char
            set quote $char
        } elseif {$char eq "\{"} {
            append token $char
            incr depth
        } elseif {$char eq "\}"} {
            append token $char
            incr depth -1
        } elseif {[string is space $char] && $depth == 0} {
            if {$token ne ""} { lappend result $token }
            set token ""
        } else {
            append token $char
        }
    }
    if {$quote ne "" || $depth != 0} {
        return -code error "unbalanced quote or brace"
    }
    if {$token ne ""} { lappend result $token }
    return $result
}

# Nodes of one element line, and the model or cell name where there is one.
proc element {words} {
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    switch -- $kind {
        x {
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} { break }
                lappend plain $word
            }
            if {[llength $plain] < 2} {
                return -code error "subcircuit call without nodes"
            }
            return [list [lrange $plain 0 end-1] [lindex $plain end]]
        }
        m { set count 4 }
        q { set count 3 }
        e - g { set count 4 }
        c - r - l - v - i - d - f - h - b { set count 2 }
        k { return [list {} {}] }
        default {
            return -code error "unknown element $name"
        }
    }
    if {[llength $words] < $count + 1} {
        return -code error "too few nodes"
    }
    return [list [lrange $words 1 $count] [lindex $words [expr {$count + 1}]]]
}

proc is_mosfet {name model} {
    if {[string match -nocase m* $name]} { return 1 }
    return [regexp -nocase {^sky130_fd_pr__[np]fet} $model]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/wireload.tcl CELL | NETLIST.spice"
}
set argument [lindex $argv 0]
if {[string match *.spice $argument]} {
    set input [file normalize $argument]
} else {
    set root  [file normalize [file join [file dirname [info script]] ..]]
    set input [file join $root build netlist $argument.spice]
}
set output "[file rootname $input].wl.spice"

if {![file isfile $input]} {
    fail "no netlist $input"
}
set handle [open $input r]
set raw [split [read $handle] \n]
close $handle
if {[string trim [join $raw ""]] eq ""} {
    fail "$input is empty"
}

# ----------------------------------------------------------------------------
# Join continuation lines
# ----------------------------------------------------------------------------

# Each logical line keeps the index of its last physical line, so the loads
# can be placed just before the matching .ends.
set logical {}
set current ""
set last -1
set index 0
foreach line $raw {
    set trimmed [string trim $line]
    if {[string index $trimmed 0] eq "+"} {
        if {$current eq ""} {
            fail "$input:[expr {$index + 1}]: continuation with no line before it"
        }
        append current " " [string range $trimmed 1 end]
        set last $index
    } elseif {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
        # comments do not break a continuation
    } else {
        if {$current ne ""} { lappend logical [list $current $last] }
        set current $trimmed
        set last $index
    }
    incr index
}
if {$current ne ""} { lappend logical [list $current $last] }

# ----------------------------------------------------------------------------
# Count terminals in every subcircuit
# ----------------------------------------------------------------------------

set insert [dict create]
set subckt ""
set found 0
foreach entry $logical {
    lassign $entry line position
    if {[catch {tokens $line} words]} {
        fail "$input:[expr {$position + 1}]: $words"
    }
    set first [string tolower [lindex $words 0]]

    if {$first eq ".subckt"} {
        if {$subckt ne ""} {
            fail "$input: .subckt [lindex $words 1] inside $subckt"
        }
        set subckt [lindex $words 1]
        set ports {}
        set vss ""
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} { break }
            lappend ports [string tolower $word]
            if {[string equal -nocase $word VSS]} { set vss $word }
        }
        set terminals [dict create]
        set spelling [dict create]
        incr found
        continue
    }

    if {$first eq ".ends"} {
        if {$subckt eq ""} {
            fail "$input:[expr {$position + 1}]: .ends with no .subckt"
        }
        set loads {}
        dict for {net count} $terminals {
            if {$net in $ports || $net eq "0"} { continue }
            if {$vss eq ""} {
                fail "$input: $subckt has internal nets but no VSS port"
            }
            set value [expr {$base_ff + $terminal_ff * $count}]
            lappend loads [format "Cwire%d %s %s %gf" \
                [expr {[llength $loads] + 1}] [dict get $spelling $net] $vss $value]
        }
        dict set insert $position $loads
        set subckt ""
        continue
    }

    if {$subckt eq "" || [string index $first 0] eq "."} { continue }

    if {[catch {element $words} parsed]} {
        fail "$input:[expr {$position + 1}]: $parsed"
    }
    lassign $parsed nodes model
    if {[is_mosfet [lindex $words 0] $model]} {
        set parameters [string tolower [join [lrange $words [expr {[llength $nodes] + 2}] end] " "]]
        foreach area {ad as} {
            if {![regexp "(^|\\s)$area\\s*=" $parameters]} {
                fail "$input:[expr {$position + 1}]: [lindex $words 0] in $subckt has no $area= (junction areas are required)"
            }
        }
    }
    foreach node $nodes {
        set key [string tolower $node]
        dict incr terminals $key
        if {![dict exists $spelling $key]} { dict set spelling $key $node }
    }
}
if {$subckt ne ""} {
    fail "$input: $subckt has no .ends"
}
if {$found == 0} {
    fail "$input holds no .subckt"
}

# ----------------------------------------------------------------------------
# Write the loaded netlist
# ----------------------------------------------------------------------------

set lines {}
lappend lines "* Generated by scripts/wireload.tcl from [file tail $input]. Do not edit."
lappend lines [format "* Wire load estimate before layout: %g fF plus %g fF per device terminal," \
    $base_ff $terminal_ff]
lappend lines "* from every internal net of each subcircuit to its VSS port."
set ends [lsort -integer [dict keys $insert]]
set index 0
foreach line $raw {
    if {$index in $ends} {
        lappend lines {*}[dict get $insert $index]
    }
    lappend lines $line
    incr index
}

set temporary "$output.tmp"
set handle [open $temporary w]
puts -nonewline $handle [join $lines \n]
close $handle
file rename -force $temporary $output
puts $output
