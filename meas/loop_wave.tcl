# ----------------------------------------------------------------------------
# loop_wave.tcl   edges, levels and peaks of the loop bench's runs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loopwave {}

# Times of the rising crossings of a level, interpolated between samples
proc loopwave::rising_edges {times values level} {
    set edges {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_value < $level && $value >= $level} {
            set share [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend edges [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Mean frequency of the edges inside [start, stop], first to last
proc loopwave::edge_frequency {edges start stop what} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $stop} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        measure::fail "$what: [llength $inside] edges between\
                       [format %.4g $start] and [format %.4g $stop] s, too few"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Half the peak-to-peak swing inside [start, stop]
proc loopwave::half_swing {times values start stop what} {
    set inside {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend inside $value
        }
    }
    if {[llength $inside] < 10} {
        measure::fail "$what: [llength $inside] samples between\
                       [format %.4g $start] and [format %.4g $stop] s, too few"
    }
    return [expr {([tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]) / 2.0}]
}

# A logic level read from an analog node; anything between a quarter and
# three quarters of the supply is undecided and fails
proc loopwave::logic_level {value vdd what} {
    if {$value < 0.25 * $vdd} {
        return 0
    }
    if {$value > 0.75 * $vdd} {
        return 1
    }
    measure::fail "$what: [format %.4g $value] V is no logic level at VDD [format %.4g $vdd] V"
}

# Integer from levels listed most significant first
proc loopwave::code_of {values vdd what} {
    set code 0
    set index 0
    foreach value $values {
        set code [expr {2 * $code + [logic_level $value $vdd "$what bit $index"]}]
        incr index
    }
    return $code
}

# Icarus cannot step back when ngspice cuts back a step after an input
# crossed its threshold, and says so when the step is over its 1 ns tick.
# The logic's wrapper takes each crossing once (loop_wrap.sv), so the
# reversals are counted, all of them and those more than 0.1 us before
# the stop, and printed.
proc loopwave::reversals {path end} {
    if {![file isfile $path]} {
        measure::fail "missing log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set all 0
    set early 0
    foreach line [split $text \n] {
        if {![string match "*time reversal*" $line]} {
            continue
        }
        if {![regexp {^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$} $line -> from to]} {
            measure::fail "$path: unread time reversal '[string trim $line]'"
        }
        set from [measure::parse_number $from "time reversal in $path"]
        set to [measure::parse_number $to "time reversal in $path"]
        incr all
        if {$to < $end - 0.1e-6} {
            incr early
        }
    }
    return [list $all $early]
}

# DAC code from its lines, T14 .. T0 then B6 .. B0; the T lines must be a
# thermometer from T0 up
proc loopwave::dac_code {thermometer binary vdd what} {
    if {[llength $thermometer] != 15 || [llength $binary] != 7} {
        measure::fail "$what: [llength $thermometer] T lines and [llength $binary] B lines, not 15 and 7"
    }
    set units 0
    set index 14
    foreach value $thermometer {
        set level [logic_level $value $vdd "$what T$index"]
        if {$level} {
            incr units
        } elseif {$units > 0} {
            measure::fail "$what: T$index is low above a high line, no thermometer code"
        }
        incr index -1
    }
    return [expr {128 * $units + [code_of $binary $vdd "$what B"]}]
}

# Frequency of the largest magnitude, from a parabola through the highest
# point and its neighbours in log frequency; a peak at either end fails
proc loopwave::peak_frequency {frequencies magnitudes what} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $magnitudes] != $count} {
        measure::fail "$what: $count frequencies and [llength $magnitudes] magnitudes"
    }
    set best 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == $count - 1} {
        measure::fail "$what: the largest magnitude sits at the sweep's end,\
                       [format %.6g [lindex $frequencies $best]] Hz"
    }
    set x0 [expr {log([lindex $frequencies $best-1])}]
    set x1 [expr {log([lindex $frequencies $best])}]
    set x2 [expr {log([lindex $frequencies $best+1])}]
    set y0 [lindex $magnitudes $best-1]
    set y1 [lindex $magnitudes $best]
    set y2 [lindex $magnitudes $best+1]
    set denominator [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0)
                  + $x0 * $x0 * ($y1 - $y2)) / $denominator}]
    if {$a >= 0} {
        return [lindex $frequencies $best]
    }
    return [expr {exp(-$b / (2.0 * $a))}]
}

# x where a monotonic table of (x, y) reaches y, interpolated in log-log
proc loopwave::inverse_loglog {xs ys y what} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        measure::fail "$what: need two or more points"
    }
    set rising [expr {[lindex $ys end] > [lindex $ys 0]}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys $i-1]
        set y1 [lindex $ys $i]
        if {($y1 > $y0) != $rising || $y0 <= 0 || $y1 <= 0} {
            measure::fail "$what: values neither rise nor fall throughout"
        }
    }
    # the end pair extends the table a little either side
    set index 1
    while {$index < [llength $xs] - 1
           && (($rising && $y > [lindex $ys $index])
               || (!$rising && $y < [lindex $ys $index]))} {
        incr index
    }
    set x0 [lindex $xs $index-1]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys $index-1]
    set y1 [lindex $ys $index]
    set share [expr {log($y / $y0) / log($y1 / $y0)}]
    return [expr {$x0 * pow($x1 / $x0, $share)}]
}
