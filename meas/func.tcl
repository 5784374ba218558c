# ----------------------------------------------------------------------------
# func.tcl   passband, rejection and CM step across RANGE
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set tone_pass    1e6
set tone_reject  40e6
set before_cm    0.5e-6
set after_cm     3e-6

# Least input tone, as a share of the larger one
set input_share  0.01

set fold_columns [measure::cell_columns {pcp pcn}]

# The branch is judged from fold_settle after the RANGE edge, because the
# edge itself moves every bias of unit B; the least share within that span
# is printed apart.
set fold_settle  1e-6

# Pass and reject in dB over one window
proc measure_window {table step start stop what} {
    global tone_pass tone_reject input_share
    set times [measure::column $table time]
    foreach signal {vin vout} {
        set samples [measure::dft_window $times [measure::column $table $signal] \
                         $step $start $stop "func.dat $what"]
        foreach frequency [list $tone_pass $tone_reject] {
            dict set amplitude $signal $frequency \
                [measure::tone_amplitude $samples $step $frequency "func.dat $what"]
        }
    }
    set larger [expr {max([dict get $amplitude vin $tone_pass],
                          [dict get $amplitude vin $tone_reject])}]
    foreach frequency [list $tone_pass $tone_reject] {
        if {[dict get $amplitude vin $frequency] < $input_share * $larger} {
            measure::fail "func.dat $what: no [format %g [expr {$frequency / 1e6}]] MHz\
                           tone at the input"
        }
    }
    set pass [measure::db_ratio \
                  [dict get $amplitude vout $tone_pass] \
                  [dict get $amplitude vin $tone_pass] "$what pass tone"]
    set leak [measure::db_ratio \
                  [dict get $amplitude vout $tone_reject] \
                  [dict get $amplitude vin $tone_reject] "$what reject tone"]
    return [list $pass [expr {$pass - $leak}]]
}

measure::main {
    set folder [measure::run_folder]
    set path [file join $folder func.dat]
    set table [measure::read_table $path {time vin vout vcm} 16]
    set times [measure::column $table time]
    set step [measure::uniform_step $times $path]
    set first_time [lindex $times 0]
    set last_time [lindex $times end]

    # windows
    lassign [measure::env_numbers DL_EDGE "5e-6" 1] edge
    set windows [list \
        lo [measure::env_numbers DL_WIN0 "3e-6 4e-6" 2] \
        hi [measure::env_numbers DL_WIN1 "8e-6 9e-6" 2]]
    lassign [dict get $windows lo] start_lo stop_lo
    lassign [dict get $windows hi] start_hi stop_hi
    set slack [expr {$measure::grid * $step}]
    if {$stop_lo > $edge + $slack || $start_hi < $edge - $slack} {
        measure::fail "windows DL_WIN0 ($start_lo $stop_lo) and DL_WIN1\
                       ($start_hi $stop_hi) must lie before and after the\
                       RANGE edge $edge s"
    }

    # pass and reject
    dict for {range window} $windows {
        lassign $window start stop
        lassign [measure_window $table $step $start $stop "range $range window"] \
            pass($range) reject($range)
    }
    measure::figure pass_db      [expr {min($pass(lo), $pass(hi))}]
    measure::figure reject_db    [expr {min($reject(lo), $reject(hi))}]
    measure::figure pass_lo_db   $pass(lo)
    measure::figure pass_hi_db   $pass(hi)
    measure::figure reject_lo_db $reject(lo)
    measure::figure reject_hi_db $reject(hi)

    # common-mode step at the RANGE edge
    set before_start [expr {$edge - $before_cm}]
    set after_stop [expr {$edge + $after_cm}]
    if {$before_start < $first_time - $slack || $after_stop > $last_time + $slack} {
        measure::fail "$path: CM windows [format %.6g $before_start] to\
                       [format %.6g $after_stop] s lie outside the data\
                       [format %.6g $first_time] to [format %.6g $last_time] s"
    }
    set vcm [measure::column $table vcm]
    set before [measure::slice $times $vcm $before_start $edge]
    set after [measure::slice $times $vcm $edge $after_stop]
    if {[llength $before] < 2 || [llength $after] < 2} {
        measure::fail "$path: too few samples around the RANGE edge"
    }
    set level [measure::mean $before]
    set step_cm 0.0
    foreach value $after {
        set step_cm [expr {max($step_cm, abs($value - $level))}]
    }
    measure::figure cm_step_mv [expr {$step_cm * 1e3}]

    # Folding cascode current against the rest value of the range that
    # RANGE selects, so from the edge on the samples are read against the
    # upper range while the branch is still moving to it.
    set path [file join $folder fold_func.dat]
    set fold [measure::read_run $path $fold_columns]
    set settled [expr {$edge + $fold_settle}]
    foreach range {lo edge hi} start [list "" $edge $settled] stop [list $edge $settled ""] {
        set rest_range [expr {$range eq "lo" ? "lo" : "hi"}]
        set rest [measure::rest_values \
                      [file join $folder fold_rest_${rest_range}.dat] $fold_columns]
        lassign [measure::least_over $fold $fold_columns "$path span $range" \
                     $start $stop $rest] share($range) device time
        measure::note [format "least folding cascode current in span %s on %s\
                               at %.4g us" $range $device [expr {$time * 1e6}]]
    }
    measure::figure fold_min_pct \
        [expr {100.0 * min($share(lo), $share(edge), $share(hi))}]
    measure::figure fold_settled_pct [expr {100.0 * min($share(lo), $share(hi))}]
    measure::figure fold_min_lo_pct [expr {100.0 * $share(lo)}]
    measure::figure fold_min_hi_pct [expr {100.0 * $share(hi)}]
    measure::figure fold_edge_min_pct [expr {100.0 * $share(edge)}]
}
