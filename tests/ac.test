# ----------------------------------------------------------------------------
# ac.test   tests of meas/ac.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Analytic responses
# ============================================================================

# Biquad low-pass with an optional notch: {dc_gain_db fp q fz}
set responses {
    lo_min {-6.0206  4.2e6  1.1   9e6}
    lo_max {-6.0206  7.8e6  0.8   {}}
    hi_min {-5.5     7.3e6  1.3   13e6}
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

proc write_response {path parameters frequencies} {
    set gains {}
    foreach frequency $frequencies {
        lappend gains [response_db $frequency $parameters]
    }
    helpers::write_columns $path {frequency gain_db} [list $frequencies $gains]
}

proc write_sweeps {folder {stop 1e9}} {
    global responses
    set frequencies [helpers::log_sweep 1e4 $stop 100]
    dict for {setting parameters} $responses {
        write_response [file join $folder ac_$setting.dat] $parameters $frequencies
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

proc expected_figures {edge_ratio {stop 1e9}} {
    global responses
    set expected {}
    dict for {setting parameters} $responses {
        lassign [expected_one $parameters $edge_ratio $stop] cutoff ripple attenuation
        lappend expected [list fc_${setting}_mhz [expr {$cutoff / 1e6}] \
                              [expr {5e-4 * $cutoff / 1e6}]]
        lappend expected [list ripple_${setting}_db $ripple 0.01]
        lappend expected [list atten_${setting}_db $attenuation 0.01]
    }
    return $expected
}

# ============================================================================
# Known answers
# ============================================================================

test ac-1.1 {cut-off, ripple and attenuation of four known responses} -body {
    set folder [write_sweeps [helpers::folder ac_known]]
    helpers::check [helpers::run ac.tcl $folder] [expected_figures 0.9189]
} -result {}

test ac-1.2 {DL_EDGE_RATIO moves the ripple edge} -body {
    set folder [write_sweeps [helpers::folder ac_edge]]
    helpers::check [helpers::run ac.tcl $folder {DL_EDGE_RATIO 0.5}] \
        [expected_figures 0.5]
} -result {}

test ac-1.3 {run folder taken from SIGNOFF_DIR} -body {
    set folder [write_sweeps [helpers::folder ac_signoff_dir]]
    helpers::check [helpers::run ac.tcl "" [list SIGNOFF_DIR $folder]] \
        [expected_figures 0.9189]
} -result {}

test ac-1.4 {the ripple of the known responses is large enough to see} -body {
    # guards the known-answer case itself against a flat response
    set ripples {}
    foreach entry [expected_figures 0.9189] {
        if {[string match ripple_* [lindex $entry 0]]} {
            lappend ripples [expr {[lindex $entry 1] > 1.0}]
        }
    }
    set ripples
} -result {1 1 1 1}

# ============================================================================
# Bad input
# ============================================================================

test ac-2.1 {a missing setting file fails} -body {
    set folder [write_sweeps [helpers::folder ac_missing]]
    file delete [file join $folder ac_hi_min.dat]
    helpers::failure [helpers::run ac.tcl $folder] "*missing data file*ac_hi_min.dat*"
} -result failed

test ac-2.2 {a missing gain column fails} -body {
    set folder [write_sweeps [helpers::folder ac_column]]
    helpers::replace_line [file join $folder ac_lo_max.dat] 1 " frequency gain"
    helpers::failure [helpers::run ac.tcl $folder] "*column 'gain_db' missing*"
} -result failed

test ac-2.3 {a text field in a row fails} -body {
    set folder [write_sweeps [helpers::folder ac_text]]
    helpers::replace_line [file join $folder ac_lo_min.dat] 40 \
        " 3.89045145e+04 -6.0206e+00x"
    helpers::failure [helpers::run ac.tcl $folder] "*line 40*not a number*"
} -result failed

test ac-2.4 {a row cut short fails} -body {
    set folder [write_sweeps [helpers::folder ac_short]]
    helpers::replace_line [file join $folder ac_hi_max.dat] 300 " 1.00000000e+07"
    helpers::failure [helpers::run ac.tcl $folder] "*line 300: 1 fields, expected 2*"
} -result failed

test ac-2.5 {a sweep ending below four times the cut-off fails} -body {
    set folder [write_sweeps [helpers::folder ac_sweep_end] 45e6]
    helpers::failure [helpers::run ac.tcl $folder] "*ac_hi_max.dat*below 4.0 times*"
} -result failed

test ac-2.6 {a response without a 3 dB drop fails} -body {
    set folder [write_sweeps [helpers::folder ac_flat]]
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set gains [lrepeat [llength $frequencies] -6.0]
    helpers::write_columns [file join $folder ac_lo_max.dat] \
        {frequency gain_db} [list $frequencies $gains]
    helpers::failure [helpers::run ac.tcl $folder] "*ac_lo_max.dat*never falls*"
} -result failed

test ac-2.7 {an edge ratio outside (0, 1) fails} -body {
    set folder [write_sweeps [helpers::folder ac_bad_ratio]]
    list [helpers::failure [helpers::run ac.tcl $folder {DL_EDGE_RATIO 1.2}] \
              "*DL_EDGE_RATIO*"] \
         [helpers::failure [helpers::run ac.tcl $folder {DL_EDGE_RATIO abc}] \
              "*DL_EDGE_RATIO*not a number*"]
} -result {failed failed}

test ac-2.8 {no run folder fails} -body {
    helpers::failure [helpers::run ac.tcl ""] "*no run folder*"
} -result failed

test ac-2.9 {a frequency column that does not rise fails} -body {
    set folder [write_sweeps [helpers::folder ac_order]]
    helpers::replace_line [file join $folder ac_lo_min.dat] 100 \
        " 1.00000000e+04 -6.02060000e+00"
    helpers::failure [helpers::run ac.tcl $folder] "*not positive and rising*"
} -result failed

cleanupTests
