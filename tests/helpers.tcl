# ----------------------------------------------------------------------------
# helpers.tcl   shared procs for the measurement tests
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval helpers {
    variable tests [file dirname [file normalize [info script]]]
    variable root  [file dirname $tests]
    variable cases [file join $tests cases]
    variable pi    3.14159265358979323846

    # Variables the scripts read, cleared before every run
    variable controlled {SIGNOFF_DIR DL_EDGE_RATIO DL_WIN0 DL_WIN1 DL_EDGE DL_FC}
}

# ============================================================================
# Run folders and data files
# ============================================================================

# Fresh, empty run folder under the tcltest temporary directory
proc helpers::folder {name} {
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# Writes columns in the wrdata layout: a header of names, then rows in %e
proc helpers::write_columns {path names columns} {
    set channel [open $path w]
    set header ""
    foreach name $names {
        append header [format " %-15s" $name]
    }
    puts $channel $header
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        set line ""
        foreach column $columns {
            append line [format " %.8e" [lindex $column $row]]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

# Replaces one line of a file (1 is the header) with the given text
proc helpers::replace_line {path number text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines [expr {$number - 1}] $text
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc helpers::copy_case {name folder} {
    variable cases
    file copy -force [file join $cases $name] $folder
}

# ============================================================================
# Grids
# ============================================================================

# Log-spaced frequencies, points a decade, the last one clipped to stop
proc helpers::log_sweep {start stop per_decade} {
    set result {}
    for {set index 0} {$index < 100000} {incr index} {
        set frequency [expr {$start * 10.0 ** ($index / double($per_decade))}]
        if {$frequency >= $stop * (1 - 1e-9)} {
            lappend result $stop
            return $result
        }
        lappend result $frequency
    }
    error "log_sweep: too many points"
}

proc helpers::time_grid {start stop step} {
    set count [expr {round(($stop - $start) / $step)}]
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {$start + $index * $step}]
    }
    return $result
}

# Phase in degrees folded into (-180, 180], as ngspice ph() gives it
proc helpers::wrap_degrees {phase} {
    return [expr {$phase - 360.0 * ceil(($phase - 180.0) / 360.0)}]
}

proc helpers::db {value} {
    return [expr {20.0 * log10($value)}]
}

# ============================================================================
# Running a script
# ============================================================================

# Runs meas/SCRIPT on a folder with the given environment and returns a
# dict of status, stdout and stderr.  An empty folder runs it without an
# argument.
proc helpers::run {script folder {environment {}}} {
    variable root
    variable controlled
    global env

    set saved {}
    foreach name $controlled {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
            unset env($name)
        }
    }
    dict for {name value} $environment {
        set env($name) $value
    }

    set command [list [info nameofexecutable] [file join $root meas $script]]
    if {$folder ne ""} {
        lappend command $folder
    }
    set error_file [file join [temporaryDirectory] stderr_[pid].txt]
    set status [catch {exec {*}$command 2> $error_file} stdout options]

    foreach name $controlled {
        unset -nocomplain env($name)
    }
    dict for {name value} $saved {
        set env($name) $value
    }

    set channel [open $error_file r]
    set stderr [read $channel]
    close $channel
    file delete $error_file
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $stdout
        }
        set status [lindex $code 2]
    }
    return [dict create status $status stdout $stdout stderr $stderr]
}

# Figure lines as a flat list of name and value; any other line that holds
# '=' is an error
proc helpers::figures {result} {
    set figures {}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {[string first = $line] >= 0} {
            error "stray '=' in line: $line"
        }
    }
    return $figures
}

# Compares figures with a list of {name value tolerance} in print order and
# returns a list of problems, empty when all agree
proc helpers::check {result expected} {
    if {[dict get $result status] != 0} {
        return [list "exit status [dict get $result status]:\
                      [string trim [dict get $result stderr]]"]
    }
    set figures [helpers::figures $result]
    set problems {}
    set names {}
    foreach entry $expected {
        lappend names [lindex $entry 0]
    }
    set printed [dict keys $figures]
    if {[llength $figures] != 2 * [llength $printed]} {
        lappend problems "a figure is printed twice: $figures"
    }
    if {$printed ne $names} {
        lappend problems "figures $printed, expected $names"
    }
    foreach entry $expected {
        lassign $entry name value tolerance
        if {![dict exists $figures $name]} {
            continue
        }
        set actual [dict get $figures $name]
        if {abs($actual - $value) > $tolerance} {
            lappend problems [format "%s %s, expected %.6g +- %.3g" \
                                  $name $actual $value $tolerance]
        }
    }
    return $problems
}

# A run that must fail: non-zero status, no figures, and a message on
# stderr that matches the pattern.  Returns "failed" or what went wrong.
proc helpers::failure {result pattern} {
    set stdout [dict get $result stdout]
    set stderr [dict get $result stderr]
    if {[dict get $result status] == 0} {
        return "passed with: $stdout"
    }
    if {[string first = $stdout] >= 0} {
        return "printed figures: $stdout"
    }
    if {![string match -nocase $pattern $stderr]} {
        return "message '[string trim $stderr]' does not match '$pattern'"
    }
    return failed
}

# Informative lines (those without '=') that match a pattern
proc helpers::notes {result pattern} {
    set notes {}
    foreach line [split [dict get $result stdout] \n] {
        if {[string first = $line] < 0 && [string match $pattern $line]} {
            lappend notes $line
        }
    }
    return $notes
}

# Temporary files go under TMPDIR (or /tmp), never into the project
if {[temporaryDirectory] eq [workingDirectory]} {
    set helpers::scratch [file join \
        [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        measure_tests_[pid]]
    file mkdir $helpers::scratch
    configure -tmpdir $helpers::scratch
    proc tcltest::cleanupTestsHook {} {
        file delete -force $::helpers::scratch
    }
}
