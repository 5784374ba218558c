# ----------------------------------------------------------------------------
# branch.tcl   output branch current of every cell
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set cells {xg1 xg2 xg3 xg4 xg5}

# ============================================================================
# Netlist
# ============================================================================

# Subcircuits of a SPICE file as a dict of name to {ports lines}, with
# continuation lines joined
proc read_subcircuits {path} {
    if {![file isfile $path]} {
        measure::fail "missing netlist $path"
    }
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

    set subcircuits {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            dict set subcircuits $current [list [lrange $words 2 end] {}]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $keyword]} {
            set body [lindex [dict get $subcircuits $current] 1]
            lappend body $words
            dict set subcircuits $current [list [lindex [dict get $subcircuits $current] 0] $body]
        }
    }
    return $subcircuits
}

# Positional words of an instance line (parameters dropped)
proc positional {words} {
    set result {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            break
        }
        lappend result $word
    }
    return $result
}

# NMOS cascode units of the output branch: gate on VBNC, one side on OUTP.
# Returns {path model} for each. A subcircuit instance that carries OUTP and
# VBNC down is searched too.
proc cascode_units {subcircuits name {prefix ""} {map {}}} {
    set units {}
    lassign [dict get $subcircuits $name] ports body
    foreach words $body {
        set fields [positional $words]
        set instance [string tolower [lindex $fields 0]]
        set model [lindex $fields end]
        set nets [lrange $fields 1 end-1]
        set mapped {}
        foreach net $nets {
            lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
        }
        if {[string match sky130_fd_pr__nfet* $model] && [llength $mapped] == 4} {
            lassign $mapped drain gate source
            if {$gate eq "VBNC" && ($drain eq "OUTP" || $source eq "OUTP")} {
                lappend units [list $prefix$instance $model]
            }
        } elseif {[dict exists $subcircuits $model]} {
            set inner {}
            foreach port [lindex [dict get $subcircuits $model] 0] net $mapped {
                dict set inner $port $net
            }
            lappend units {*}[cascode_units $subcircuits $model \
                                  $prefix$instance. $inner]
        }
    }
    return $units
}

# ============================================================================
# Operating point
# ============================================================================

# Values of an ngspice ASCII raw file of one point, as a dict by name
proc read_raw {path} {
    if {![file isfile $path]} {
        measure::fail "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set names {}
    set values {}
    set section header
    foreach line $lines {
        if {$section eq "header"} {
            if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
                continue
            }
            if {[regexp {^No\. Points:\s*(\d+)} $line -> points] && $points != 1} {
                measure::fail "$path: $points points, expected one operating point"
            }
            if {$line eq "Variables:"} {
                set section variables
            }
        } elseif {$section eq "variables"} {
            if {$line eq "Values:"} {
                set section values
            } elseif {[llength $line] >= 2} {
                lappend names [lindex $line 1]
            }
        } else {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            if {[llength $values] == 0 && [llength $fields] == 2} {
                set fields [lrange $fields 1 end]
            }
            if {[llength $fields] != 1} {
                measure::fail "$path: unexpected value line '$line'"
            }
            lappend values [measure::parse_number [lindex $fields 0] "$path value"]
        }
    }
    if {$count eq "" || [llength $names] != $count || [llength $values] != $count} {
        measure::fail "$path: [llength $names] names and [llength $values] values,\
                       header says '$count'"
    }
    set table {}
    foreach name $names value $values {
        dict set table [string tolower $name] $value
    }
    return $table
}

measure::main {
    global cells
    set folder [measure::run_folder]
    set subcircuits [read_subcircuits [file join $folder cells.spice]]
    if {![dict exists $subcircuits gm_cell]} {
        measure::fail "no gm_cell in [file join $folder cells.spice]"
    }
    set units [cascode_units $subcircuits gm_cell]
    if {[llength $units] == 0} {
        measure::fail "no NMOS cascode on OUTP with its gate on VBNC in gm_cell"
    }
    set point [read_raw [file join $folder branch_op.raw]]

    # Extraction may list a unit's source first. BSIM4 orders drain and
    # source by voltage, so [id] is the channel current either way.
    set currents {}
    foreach cell $cells {
        set total 0.0
        foreach unit $units {
            lassign $unit path model
            set name "i(@m.xf.$cell.$path.m$model\[id\])"
            if {![dict exists $point $name]} {
                measure::fail "branch_op.raw holds no $name"
            }
            set total [expr {$total + abs([dict get $point $name])}]
        }
        measure::figure branch_${cell}_ua [expr {$total * 1e6}]
        lappend currents $total
    }

    set mean [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
    if {$mean <= 0} {
        measure::fail "mean branch current [format %.6g $mean] A is not positive"
    }
    set deviation 0.0
    foreach current $currents {
        set deviation [expr {max($deviation, abs($current - $mean) / $mean)}]
    }
    measure::note "[llength $units] cascode unit(s) a cell"
    measure::figure branch_dev_pct [expr {100.0 * $deviation}]
}
