# ----------------------------------------------------------------------------
# response.tcl   cut-off, ripple and stop band of one response
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Ripple edge over cut-off of the elliptic prototype
set edge_ratio_default 0.9189
set stop_ratio         1.6
set sweep_ratio_min    4.0
set drop_db            3.0
set lost_db            6.0

proc measure_setting {path edge_ratio} {
    global stop_ratio sweep_ratio_min drop_db
    set table [measure::read_table $path {frequency gain_db} 3]
    set frequencies [measure::column $table frequency]
    set gains [measure::column $table gain_db]
    measure::check_frequencies $frequencies $path

    # cut-off
    set reference [lindex $gains 0]
    set cutoff [measure::crossing_down $frequencies $gains \
                    [expr {$reference - $drop_db}]]
    if {$cutoff eq ""} {
        measure::fail "$path: gain never falls $drop_db dB below its\
                       first point"
    }
    if {[lindex $frequencies end] < $sweep_ratio_min * $cutoff} {
        measure::fail "$path: sweep ends at [format %.6g [lindex $frequencies end]] Hz,\
                       below $sweep_ratio_min times the cut-off\
                       [format %.6g $cutoff] Hz"
    }

    # passband ripple
    set edge [expr {$edge_ratio * $cutoff}]
    if {$edge <= [lindex $frequencies 0]} {
        measure::fail "$path: ripple edge [format %.6g $edge] Hz is below\
                       the first point"
    }
    set passband [list [measure::interp_log $frequencies $gains $edge $path]]
    foreach frequency $frequencies gain $gains {
        if {$frequency <= $edge} {
            lappend passband $gain
        }
    }
    set ripple [expr {[tcl::mathfunc::max {*}$passband]
                      - [tcl::mathfunc::min {*}$passband]}]

    # stopband
    set stop [expr {$stop_ratio * $cutoff}]
    set highest [measure::interp_log $frequencies $gains $stop $path]
    foreach frequency $frequencies gain $gains {
        if {$frequency >= $stop && $gain > $highest} {
            set highest $gain
        }
    }
    set attenuation [expr {$reference - $highest}]

    return [list $cutoff $ripple $attenuation]
}

# A common-mode run whose first point lies more than lost_db below the
# nominal run, or that never falls 3 dB, has lost the filter. It counts as
# a 100 % shift, and its ripple is the span of its gain over the nominal
# passband. Returns {shift ripple}, the shift as a fraction.
proc measure_cm_run {path edge_ratio cutoff reference} {
    global drop_db lost_db
    set table [measure::read_table $path {frequency gain_db} 3]
    set frequencies [measure::column $table frequency]
    set gains [measure::column $table gain_db]
    measure::check_frequencies $frequencies $path

    set first [lindex $gains 0]
    set falls [measure::crossing_down $frequencies $gains [expr {$first - $drop_db}]]
    if {$falls ne "" && $reference - $first <= $lost_db} {
        lassign [measure_setting $path $edge_ratio] moved ripple
        return [list [expr {abs($moved - $cutoff) / $cutoff}] $ripple]
    }

    set edge [expr {$edge_ratio * $cutoff}]
    set band [list [measure::interp_log $frequencies $gains $edge $path]]
    foreach frequency $frequencies gain $gains {
        if {$frequency <= $edge} {
            lappend band $gain
        }
    }
    measure::note "$path: filter lost, first point [format %.2f $first] dB"
    return [list 1.0 [expr {[tcl::mathfunc::max {*}$band] - [tcl::mathfunc::min {*}$band]}]]
}

# DL_EDGE_RATIO, or the prototype's ratio
proc edge_ratio {} {
    global edge_ratio_default
    lassign [measure::env_numbers DL_EDGE_RATIO $edge_ratio_default 1] ratio
    if {$ratio <= 0 || $ratio >= 1} {
        measure::fail "DL_EDGE_RATIO must lie between 0 and 1, got $ratio"
    }
    return $ratio
}
