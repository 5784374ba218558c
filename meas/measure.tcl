# ----------------------------------------------------------------------------
# measure.tcl   waveform and spectrum measurements
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    variable output {}
    variable pi       3.14159265358979323846
    variable largest  1.7976931348623157e308
    variable number   {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Relative tolerance on sample times, as a share of one sample
    variable grid     1e-3
}

# ============================================================================
# Errors and output
# ============================================================================

proc measure::fail {message} {
    return -code error -errorcode {MEASURE FAIL} $message
}

proc measure::figure {name value} {
    variable output
    variable largest
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "bad figure name '$name'"
    }
    if {![string is double -strict $value] || $value != $value
            || abs($value) > $largest} {
        fail "figure $name is not a finite number ($value)"
    }
    lappend output [format "%s = %.6g" $name $value]
}

proc measure::note {text} {
    variable output
    if {[string first = $text] >= 0} {
        fail "informative line holds '=': $text"
    }
    lappend output $text
}

# Figures and notes are held back until the whole script has run, so a
# failure part way through leaves no partial set of figures on stdout.
proc measure::main {body} {
    variable output
    set script [file tail $::argv0]
    if {[catch {uplevel #0 $body} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "$script: error: $message"
        exit 1
    }
    if {[llength $output] == 0} {
        puts stderr "$script: error: nothing measured"
        exit 1
    }
    foreach line $output {
        puts $line
    }
    exit 0
}

# ============================================================================
# Run folder and environment
# ============================================================================

proc measure::run_folder {} {
    global argv env
    if {[llength $argv] > 1} {
        fail "usage: tclsh [file tail $::argv0] ?run_folder?"
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        fail "no run folder: set SIGNOFF_DIR or give the folder as argument"
    }
    if {![file isdirectory $folder]} {
        fail "run folder '$folder' does not exist"
    }
    return $folder
}

proc measure::parse_number {text what} {
    variable number
    variable largest
    set text [string trim $text]
    if {![regexp $number $text] || abs(double($text)) > $largest} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Numbers from an environment variable, or the default when it is unset
proc measure::env_numbers {name default count} {
    global env
    if {[info exists env($name)] && [string trim $env($name)] ne ""} {
        set text $env($name)
    } else {
        set text $default
    }
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != $count} {
        fail "$name must hold $count number(s), got '$text'"
    }
    set values {}
    foreach field $fields {
        lappend values [parse_number $field $name]
    }
    return $values
}

# ============================================================================
# Data files
# ============================================================================

# Reads a wrdata file (header of names, then rows of numbers) and returns a
# dict holding the names, the row count and one list per column.  A repeated
# name keeps its first column.
proc measure::read_table {path required {min_rows 2}} {
    variable number
    variable largest
    if {![file isfile $path]} {
        fail "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        fail "$path is empty"
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        fail "$path: first line is blank, expected column names"
    }
    foreach name $names {
        if {[regexp $number $name]} {
            fail "$path: first line holds numbers, expected column names\
                  (wr_vecnames not set?)"
        }
    }
    foreach name $required {
        if {$name ni $names} {
            fail "$path: column '$name' missing (columns: $names)"
        }
    }
    set width [llength $names]

    # rows
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path line $line_number: [llength $fields] fields,\
                  expected $width"
        }
        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) > $largest} {
                fail "$path line $line_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $min_rows} {
        fail "$path: [llength $rows] data rows, need at least $min_rows"
    }

    # columns
    set table [dict create names $names rows [llength $rows]]
    set index 0
    foreach name $names {
        if {![dict exists $table column $name]} {
            set values {}
            foreach row $rows {
                lappend values [expr {double([lindex $row $index])}]
            }
            dict set table column $name $values
        }
        incr index
    }
    return $table
}

proc measure::column {table name} {
    return [dict get $table column $name]
}

# ============================================================================
# Sweeps
# ============================================================================

proc measure::check_frequencies {frequencies what} {
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            fail "$what: frequency not positive and rising at [format %.6g $frequency] Hz"
        }
        set previous $frequency
    }
}

# Linear interpolation in log-frequency
proc measure::interp_log {frequencies values target what} {
    set count [llength $frequencies]
    if {$target < [lindex $frequencies 0] || $target > [lindex $frequencies end]} {
        fail "$what: [format %.6g $target] Hz lies outside the sweep\
              [format %.6g [lindex $frequencies 0]] to\
              [format %.6g [lindex $frequencies end]] Hz"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $frequencies $i] >= $target} {
            break
        }
    }
    if {$i == $count} {
        set i [expr {$count - 1}]
    }
    set f0 [lindex $frequencies $i-1]
    set f1 [lindex $frequencies $i]
    set y0 [lindex $values $i-1]
    set y1 [lindex $values $i]
    set share [expr {log($target / $f0) / log($f1 / $f0)}]
    return [expr {$y0 + ($y1 - $y0) * $share}]
}

# First downward crossing of a level, interpolated in log-frequency.
# Returns an empty string when the values never reach the level.
proc measure::crossing_down {frequencies values level} {
    set count [llength $frequencies]
    if {[lindex $values 0] <= $level} {
        return ""
    }
    for {set i 1} {$i < $count} {incr i} {
        set y1 [lindex $values $i]
        if {$y1 <= $level} {
            set y0 [lindex $values $i-1]
            set f0 [lindex $frequencies $i-1]
            set f1 [lindex $frequencies $i]
            set share [expr {($y0 - $level) / ($y0 - $y1)}]
            return [expr {$f0 * pow($f1 / $f0, $share)}]
        }
    }
    return ""
}

# Continuous phase in degrees.  The first point is placed in (-270, 90] so
# that a loop starting near 180 degrees reads as -180 and never as +180,
# which would give a phase margin above 180 degrees.
proc measure::unwrap_degrees {phases} {
    set first [lindex $phases 0]
    set first [expr {$first - 360.0 * ceil(($first - 90.0) / 360.0)}]
    set result [list $first]
    set offset [expr {$first - [lindex $phases 0]}]
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        set step [expr {$phase - $previous}]
        set offset [expr {$offset - 360.0 * round($step / 360.0)}]
        lappend result [expr {$phase + $offset}]
        set previous $phase
    }
    return $result
}

# ============================================================================
# Time series
# ============================================================================

# Checks that the times lie on one uniform grid and returns the step
proc measure::uniform_step {times what} {
    variable grid
    set count [llength $times]
    if {$count < 3} {
        fail "$what: $count samples, too few"
    }
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        fail "$what: time does not rise"
    }
    set index 0
    foreach time $times {
        if {abs($time - ($start + $index * $step)) > $grid * $step} {
            fail "$what: not uniformly sampled at t [format %.9g $time] s\
                  (step [format %.6g $step] s)"
        }
        incr index
    }
    return $step
}

# Values with times inside [start, stop], sample grid tolerance included
proc measure::slice {times values start stop} {
    variable grid
    set step [expr {([lindex $times end] - [lindex $times 0])
                    / ([llength $times] - 1)}]
    set low  [expr {$start - $grid * $step}]
    set high [expr {$stop + $grid * $step}]
    set result {}
    foreach time $times value $values {
        if {$time >= $low && $time <= $high} {
            lappend result $value
        }
    }
    return $result
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        fail "mean of no samples"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::half_swing {values} {
    if {[llength $values] == 0} {
        fail "swing of no samples"
    }
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low}  { set low $value }
        if {$value > $high} { set high $value }
    }
    return [expr {($high - $low) / 2.0}]
}

# Is a duration a whole number of microseconds, within the grid tolerance
proc measure::whole_us {duration step} {
    variable grid
    set periods [expr {round($duration / 1e-6)}]
    return [expr {$periods >= 1
                  && abs($duration - $periods * 1e-6) <= $grid * $step}]
}

# Samples of a DFT window [start, stop) on a uniform grid of the given step.  The window must
# last whole microseconds and lie inside the data.
proc measure::dft_window {times values step start stop what} {
    variable grid
    set duration [expr {$stop - $start}]
    if {$duration <= 0 || ![whole_us $duration $step]} {
        fail "$what: window [format %.6g $start] to [format %.6g $stop] s\
              is not a whole number of microseconds"
    }
    set first_time [lindex $times 0]
    set last_time [lindex $times end]
    if {$start < $first_time - $grid * $step
            || $stop > $last_time + $grid * $step} {
        fail "$what: window [format %.6g $start] to [format %.6g $stop] s\
              lies outside the data [format %.6g $first_time] to\
              [format %.6g $last_time] s"
    }
    set count [expr {round($duration / $step)}]
    if {abs($duration / $step - $count) > $grid} {
        fail "$what: window is not a whole number of samples"
    }
    set first [expr {max(0, int(ceil(($start - $first_time) / $step - $grid)))}]
    set last [expr {$first + $count - 1}]
    if {$last >= [llength $times]} {
        fail "$what: window runs past the last sample"
    }
    return [lrange $values $first $last]
}

# Single-bin DFT amplitude (peak) at one frequency, mean removed
proc measure::tone_amplitude {samples step frequency what} {
    variable pi
    set count [llength $samples]
    if {$count < 16} {
        fail "$what: $count samples in the window, too few"
    }
    if {$frequency >= 0.5 / $step} {
        fail "$what: [format %.6g $frequency] Hz is above half the\
              sample rate"
    }
    set average [mean $samples]
    set real 0.0
    set imag 0.0
    set omega [expr {2.0 * $pi * $frequency * $step}]
    set index 0
    foreach sample $samples {
        set value [expr {$sample - $average}]
        set angle [expr {$omega * $index}]
        set real [expr {$real + $value * cos($angle)}]
        set imag [expr {$imag - $value * sin($angle)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imag) / $count}]
}

proc measure::db_ratio {numerator denominator what} {
    if {$numerator <= 0 || $denominator <= 0} {
        fail "$what: zero amplitude, no ratio in dB"
    }
    return [expr {20.0 * log10($numerator / $denominator)}]
}

# ============================================================================
# Device quantities in the ladder
# ============================================================================

# Column names of the given devices in each of the five cells (xg1_pcp ...)
proc measure::cell_columns {devices} {
    set names {}
    foreach cell {xg1 xg2 xg3 xg4 xg5} {
        foreach device $devices {
            lappend names ${cell}_$device
        }
    }
    return $names
}

proc measure::check_times {times what} {
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            fail "$what: time does not rise at [format %.9g $time] s"
        }
        set previous $time
    }
}

# Device quantities over time, with the named columns
proc measure::read_run {path names} {
    set table [read_table $path [linsert $names 0 time] 2]
    check_times [column $table time] $path
    return $table
}

# Rest values of the named columns, from a file of exactly one row
proc measure::rest_values {path names} {
    set table [read_table $path $names 1]
    if {[dict get $table rows] != 1} {
        fail "$path: [dict get $table rows] rows, expected one"
    }
    set rest {}
    foreach name $names {
        set value [lindex [column $table $name] 0]
        if {$value <= 0} {
            fail "$path: rest value of $name is [format %.6g $value], not positive"
        }
        dict set rest $name $value
    }
    return $rest
}

# Least value of the named columns over the rows with time in [start, stop)
# (every row when both are empty), each column divided by its scale when a
# dict of scales is given.  Returns {value column time}.
proc measure::least_over {table names what {start ""} {stop ""} {scales {}}} {
    set times [column $table time]
    set least ""
    foreach name $names {
        set scale 1.0
        if {[dict size $scales] > 0} {
            set scale [dict get $scales $name]
        }
        foreach time $times value [column $table $name] {
            if {($start ne "" && $time < $start) || ($stop ne "" && $time >= $stop)} {
                continue
            }
            set value [expr {$value / $scale}]
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $name $time]
            }
        }
    }
    if {$least eq ""} {
        fail "$what: no samples in the window"
    }
    return $least
}
