# ----------------------------------------------------------------------------
# recovery.tcl   supply current in a flagged span and recovery after it
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval recovery {
    variable period         1e-6
    variable idd_span       2e-6
    variable vcm_limit      10e-3
    variable gain_limit_db  0.1
    variable undecided_span 2e-6
}

# Times where the flag crosses half of its high level, rising then falling
proc recovery::edges {times levels what} {
    set high [tcl::mathfunc::max {*}$levels]
    if {$high < 0.5} {
        measure::fail "$what: the flag never rises (highest [format %.3g $high] V)"
    }
    set threshold [expr {$high / 2.0}]
    set found {}
    set previous [lindex $levels 0]
    if {$previous > $threshold} {
        measure::fail "$what: the flag is high at the start"
    }
    foreach time $times level $levels {
        if {($previous <= $threshold) != ($level <= $threshold)} {
            lappend found $time
        }
        set previous $level
    }
    if {[llength $found] != 2} {
        measure::fail "$what: the flag changes [llength $found] times, not twice"
    }
    return $found
}

# Last time a value lies outside limit of its final value, from start on
proc recovery::last_outside {times values start final limit} {
    set last $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $limit} {
            set last $time
        }
    }
    return $last
}

# Mean supply current over the last idd_span of the flagged span, and the time from its
# falling edge to a settled output
proc recovery::run {path} {
    variable period
    variable idd_span
    variable vcm_limit
    variable gain_limit_db
    variable undecided_span

    set table [measure::read_table $path {time vout vcm vpd idd} 16]
    set times [measure::column $table time]
    set step [measure::uniform_step $times $path]
    if {$step > $period / 20} {
        measure::fail "$path: step [format %.6g $step] s is too coarse"
    }
    lassign [edges $times [measure::column $table vpd] $path] rise fall
    if {$fall - $rise < $idd_span + $period} {
        measure::fail "$path: the flagged span lasts [format %.3g [expr {($fall - $rise) * 1e6}]] us, too short"
    }
    # The window ends a sample before the falling edge is seen.
    set idd [measure::mean [measure::slice $times [measure::column $table idd] \
                                [expr {$fall - $step - $idd_span}] [expr {$fall - $step}]]]

    # final values over the last whole period
    set end_time [lindex $times end]
    set final_start [expr {$end_time - $period}]
    set vout [measure::column $table vout]
    set vcm [measure::column $table vcm]
    set vcm_final [measure::mean [measure::slice $times $vcm $final_start $end_time]]
    set samples [measure::dft_window $times $vout $step $final_start $end_time $path]
    set amp_final [measure::tone_amplitude $samples $step [expr {1.0 / $period}] $path]
    if {$amp_final <= 0} {
        measure::fail "$path: no tone at the output over the last period"
    }

    # Tone windows last one period and slide by a tenth of it from the
    # falling edge; a window off the final gain marks its end as unsettled.
    set vcm_settle [last_outside $times $vcm $fall $vcm_final $vcm_limit]
    set tone_settle $fall
    set hops [expr {int(floor(($final_start - $fall) / ($period / 10) + 1e-6))}]
    for {set hop 0} {$hop <= $hops} {incr hop} {
        set start [expr {$fall + $hop * $period / 10}]
        set start [expr {[lindex $times 0] + round(($start - [lindex $times 0]) / $step) * $step}]
        set stop [expr {$start + $period}]
        set window [measure::dft_window $times $vout $step $start $stop $path]
        set amplitude [measure::tone_amplitude $window $step [expr {1.0 / $period}] $path]
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $amp_final)) > $gain_limit_db} {
            set tone_settle $stop
        }
    }
    set settle [expr {max($vcm_settle, $tone_settle)}]
    if {$settle > $end_time - $undecided_span} {
        measure::fail "$path: still unsettled at [format %.3f [expr {$settle * 1e6}]] us,\
                       within the last [expr {$undecided_span * 1e6}] us of the data"
    }
    return [list $idd [expr {$settle - $fall}]]
}
