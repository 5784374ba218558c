# ----------------------------------------------------------------------------
# startup.tcl   settling time after the supply ramp
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set period         1e-6
set vcm_limit      10e-3
set amp_limit      0.05
set undecided_span 2e-6

# input tone of every deck that this script reads, peak differential
set tone_peak      0.05

measure::main {
    set folder [measure::run_folder]
    set path [file join $folder startup.dat]
    set table [measure::read_table $path {time vout vcm} 16]
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set vcm [measure::column $table vcm]
    set step [measure::uniform_step $times $path]
    set slack [expr {$measure::grid * $step}]
    set end_time [lindex $times end]

    if {abs([lindex $times 0]) > $slack} {
        measure::fail "$path: data starts at [lindex $times 0] s, not at 0"
    }
    if {$step > $period / 20} {
        measure::fail "$path: step [format %.6g $step] s is too coarse for\
                       a [format %.6g $period] s period"
    }
    if {$end_time < $period + $undecided_span - $slack} {
        measure::fail "$path: data ends at $end_time s, too short to decide"
    }

    # final values
    set final_start [expr {$end_time - $period}]
    set vcm_final [measure::mean [measure::slice $times $vcm $final_start $end_time]]
    set amp_final [measure::half_swing [measure::slice $times $vout $final_start $end_time]]
    if {$amp_final <= 0} {
        measure::fail "$path: no tone at the output over the last period"
    }

    # common mode
    set vcm_settle 0.0
    foreach time $times value $vcm {
        if {abs($value - $vcm_final) > $vcm_limit} {
            set vcm_settle $time
        }
    }

    # Tone windows are whole periods from t = 0. A sample on a boundary is
    # counted in both windows.
    set windows [expr {int(floor(($end_time + $slack) / $period))}]
    foreach time $times value $vout {
        set position [expr {$time / $period}]
        set index [expr {int(floor($position + $slack / $period))}]
        set members [list $index]
        if {abs($position - $index) * $period <= $slack} {
            lappend members [expr {$index - 1}]
        }
        foreach member $members {
            if {$member < 0 || $member >= $windows} {
                continue
            }
            if {![info exists low($member)]} {
                set low($member) $value
                set high($member) $value
            }
            set low($member) [expr {min($low($member), $value)}]
            set high($member) [expr {max($high($member), $value)}]
        }
    }
    set tone_settle 0.0
    for {set index 0} {$index < $windows} {incr index} {
        set amplitude [expr {($high($index) - $low($index)) / 2.0}]
        if {abs($amplitude - $amp_final) > $amp_limit * $amp_final} {
            set tone_settle [expr {($index + 1) * $period}]
        }
    }

    # decision
    set settle [expr {max($vcm_settle, $tone_settle)}]
    if {$settle > $end_time - $undecided_span + $slack} {
        measure::fail "$path: still unsettled at [format %.6g [expr {$settle * 1e6}]] us,\
                       within the last [expr {$undecided_span * 1e6}] us of the data"
    }
    measure::note [format "settle vcm %.3f us, tone %.3f us" \
                       [expr {$vcm_settle * 1e6}] [expr {$tone_settle * 1e6}]]
    measure::figure settle_us [expr {$settle * 1e6}]
    measure::figure pass_db [measure::db_ratio $amp_final $tone_peak "$path: tone"]
}
