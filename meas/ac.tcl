# ----------------------------------------------------------------------------
# ac.tcl   cut-off, ripple and attenuation at four settings
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Ripple edge over cut-off of the elliptic prototype
set edge_ratio_default 0.9189
set stop_ratio         1.6
set sweep_ratio_min    4.0
set drop_db            3.0
set settings           {lo_min lo_max hi_min hi_max}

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

measure::main {
    set folder [measure::run_folder]
    lassign [measure::env_numbers DL_EDGE_RATIO $edge_ratio_default 1] edge_ratio
    if {$edge_ratio <= 0 || $edge_ratio >= 1} {
        measure::fail "DL_EDGE_RATIO must lie between 0 and 1, got $edge_ratio"
    }

    foreach setting $settings {
        set path [file join $folder ac_$setting.dat]
        lassign [measure_setting $path $edge_ratio] cutoff ripple attenuation
        measure::figure fc_${setting}_mhz    [expr {$cutoff / 1e6}]
        measure::figure ripple_${setting}_db $ripple
        measure::figure atten_${setting}_db  $attenuation
    }
}
