# ----------------------------------------------------------------------------
# accm.test   tests of meas/accm.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Analytic responses
# ============================================================================

# Biquad low-pass with an optional notch: {dc_gain_db fp q fz}
set responses {
    lo_min {-6.0206  4.2e6  1.1   9e6}
    hi_max {-6.0206  14.5e6 0.707 40e6}
}

proc response_db {frequency parameters} {
    lassign $parameters dc_gain pole quality notch
    set x [expr {$frequency / $pole}]
    set denominator [expr {hypot(1.0 - $x * $x, $x / $quality)}]
    if {$notch eq ""} {
        set numerator 1.0
    } else {
        set numerator [expr {abs(1.0 - ($frequency / $notch) ** 2)}]
    }
    return [expr {$dc_gain + 20.0 * log10($numerator / $denominator)}]
}

# The same responses with the source common mode moved. Where the quality
# factor is kept, the pole and the notch scale together, so the cut-off
# moves by exactly that scale. The larger shift falls on the minus side at
# lo_min 50 mV and on the plus side at hi_max 100 mV, and the larger ripple
# on the minus side at lo_min 100 mV and on the plus side at hi_max 50 mV.
set cm_responses {
    lo_min_p50  {-6.0206  4.284e6   1.1    9.18e6}
    lo_min_m50  {-6.0206  4.074e6   1.1    8.73e6}
    lo_min_p100 {-6.0206  4.41e6    1.3    9.45e6}
    lo_min_m100 {-6.0206  3.78e6    1.4    8.1e6}
    hi_max_p50  {-6.0206  14.355e6  0.9    39.6e6}
    hi_max_m50  {-6.0206  14.7175e6 0.707  40.6e6}
    hi_max_p100 {-6.0206  13.775e6  0.707  38e6}
    hi_max_m100 {-6.0206  15.08e6   0.707  41.6e6}
}

proc write_response {path parameters frequencies} {
    set gains {}
    foreach frequency $frequencies {
        lappend gains [response_db $frequency $parameters]
    }
    helpers::write_columns $path {frequency gain_db} [list $frequencies $gains]
}

proc write_sweeps {folder {stop 1e9}} {
    global responses cm_responses
    set frequencies [helpers::log_sweep 1e4 $stop 100]
    dict for {setting parameters} $responses {
        write_response [file join $folder ac_$setting.dat] $parameters $frequencies
    }
    dict for {run parameters} $cm_responses {
        write_response [file join $folder ac_cm_$run.dat] $parameters $frequencies
    }
    return $folder
}

# Cut-off, ripple and attenuation from a dense evaluation of the analytic
# response, which shares no code with the script
proc expected_one {parameters edge_ratio stop} {
    set ratio 1.0005
    set reference [response_db 1e4 $parameters]
    set target [expr {$reference - 3.0}]

    # cut-off by scan and bisection
    set high 1e4
    while {[response_db $high $parameters] > $target} {
        set high [expr {$high * $ratio}]
    }
    set low [expr {$high / $ratio}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[response_db $middle $parameters] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set cutoff [expr {sqrt($low * $high)}]

    # ripple up to the edge
    set edge [expr {$edge_ratio * $cutoff}]
    set highest -1e9
    set lowest 1e9
    for {set f 1e4} {$f < $edge * $ratio} {set f [expr {$f * $ratio}]} {
        set gain [response_db [expr {min($f, $edge)}] $parameters]
        set highest [expr {max($highest, $gain)}]
        set lowest [expr {min($lowest, $gain)}]
    }
    set ripple [expr {$highest - $lowest}]

    # stopband peak
    set peak -1e9
    for {set f [expr {1.6 * $cutoff}]} {$f < $stop * $ratio} {set f [expr {$f * $ratio}]} {
        set peak [expr {max($peak, [response_db [expr {min($f, $stop)}] $parameters])}]
    }
    return [list $cutoff $ripple [expr {$reference - $peak}]]
}

# Common-mode figures in print order: worst of the two senses
proc expected_figures {edge_ratio {stop 1e9}} {
    global responses cm_responses
    set expected {}
    foreach setting {lo_min hi_max} {
        set cutoff [lindex [expected_one [dict get $responses $setting] $edge_ratio $stop] 0]
        foreach step {50 100} {
            set shifts {}
            set ripples {}
            foreach sense {p m} {
                lassign [expected_one [dict get $cm_responses ${setting}_$sense$step] \
                             $edge_ratio $stop] moved ripple
                lappend shifts [expr {100.0 * abs($moved - $cutoff) / $cutoff}]
                lappend ripples $ripple
            }
            lappend expected [list cm${step}_shift_${setting}_pct \
                                  [tcl::mathfunc::max {*}$shifts] 0.01]
            lappend expected [list cm${step}_ripple_${setting}_db \
                                  [tcl::mathfunc::max {*}$ripples] 0.01]
        }
    }
    return $expected
}

# ============================================================================
# Known answers
# ============================================================================

test accm-1.1 {shift and ripple of eight moved responses against dense evaluation} -body {
    set folder [write_sweeps [helpers::folder accm_known]]
    helpers::check [helpers::run accm.tcl $folder] [expected_figures 0.9189]
} -result {}

test accm-1.2 {hand figures of the known moved responses, worst in both orders} -body {
    # lo_min 50 mV is 3 % (minus side), hi_max 100 mV is 5 % (plus side),
    # both read from the pole scaling of the table; the quality factor 1.4
    # of lo_min -100 mV gives more ripple than the 1.1 of the 50 mV runs
    set figures [helpers::figures [helpers::run accm.tcl \
        [write_sweeps [helpers::folder accm_hand]]]]
    list [expr {abs([dict get $figures cm50_shift_lo_min_pct] - 3.0) < 0.3}] \
         [expr {abs([dict get $figures cm100_shift_hi_max_pct] - 5.0) < 0.3}] \
         [expr {[dict get $figures cm100_ripple_lo_min_db] > [dict get $figures cm50_ripple_lo_min_db] + 0.1}]
} -result {1 1 1}

test accm-1.3 {a common-mode run that lost the filter counts as a 100 % shift} -body {
    # -100 dB throughout with one point at -95 dB at 1 MHz, inside the
    # nominal hi_max passband, so the span is 5 dB
    set folder [write_sweeps [helpers::folder accm_lost]]
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set gains {}
    foreach frequency $frequencies {
        lappend gains [expr {abs($frequency - 1e6) < 1.0 ? -95.0 : -100.0}]
    }
    helpers::write_columns [file join $folder ac_cm_hi_max_m100.dat] \
        {frequency gain_db} [list $frequencies $gains]
    set result [helpers::run accm.tcl $folder]
    set figures [helpers::figures $result]
    list [dict get $figures cm100_shift_hi_max_pct] \
         [format %.3f [dict get $figures cm100_ripple_hi_max_db]] \
         [llength [helpers::notes $result "*ac_cm_hi_max_m100.dat: filter lost*"]]
} -result {100 5.000 1}

# ============================================================================
# Bad input
# ============================================================================

test accm-2.1 {a missing common-mode run fails} -body {
    set folder [write_sweeps [helpers::folder accm_missing]]
    file delete [file join $folder ac_cm_hi_max_m100.dat]
    helpers::failure [helpers::run accm.tcl $folder] "*missing data file*ac_cm_hi_max_m100.dat*"
} -result failed

test accm-2.2 {a missing nominal run fails} -body {
    set folder [write_sweeps [helpers::folder accm_no_nominal]]
    file delete [file join $folder ac_lo_min.dat]
    helpers::failure [helpers::run accm.tcl $folder] "*missing data file*ac_lo_min.dat*"
} -result failed

test accm-2.3 {a text field in a moved run fails} -body {
    set folder [write_sweeps [helpers::folder accm_text]]
    helpers::replace_line [file join $folder ac_cm_lo_min_p50.dat] 40 \
        " 3.89045145e+04 -6.0206e+00x"
    helpers::failure [helpers::run accm.tcl $folder] "*line 40*not a number*"
} -result failed

cleanupTests
