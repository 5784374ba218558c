# ----------------------------------------------------------------------------
# latch.tcl   release time from the latched DC states
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set runs        {hi_max_a hi_max_b hi_max_a_p50 hi_max_b_p50 hi_max_a_m50 hi_max_b_m50 lo_min_a lo_min_b}
set columns     {time cm1 cm2 cm3 cm4 dm1 dm2 dm3 dm4 vcmi}
set band        10e-3
set cm_limit    50e-3
set quiet_span  5e-6

# Time after which every node stays within band of its final value, or the
# end of the data when the run is still latched or still moving within its
# last quiet_span
proc release_time {path} {
    global columns band cm_limit quiet_span
    set table [measure::read_table $path $columns 16]
    set times [measure::column $table time]
    measure::uniform_step $times $path
    set end_time [lindex $times end]

    set settle 0.0
    set latched {}
    foreach name [lrange $columns 1 end-1] {
        set values [measure::column $table $name]
        set final [lindex $values end]
        foreach time $times value $values {
            if {abs($value - $final) > $band} {
                set settle [expr {max($settle, $time)}]
            }
        }
        if {[string match cm* $name]} {
            set offset [expr {$final - [lindex [measure::column $table vcmi] end]}]
            if {abs($offset) > $cm_limit} {
                lappend latched "$name [format %+.3f $offset] V from the input common mode"
            }
        } elseif {abs($final) > $band} {
            lappend latched "$name [format %+.3f $final] V"
        }
    }

    if {[llength $latched] > 0} {
        measure::note "$path: latched at the end, [join $latched {, }]"
        return $end_time
    }
    if {$settle > $end_time - $quiet_span} {
        measure::note "$path: still moving at [format %.3f [expr {$settle * 1e6}]] us"
        return $end_time
    }
    return $settle
}

measure::main {
    set folder [measure::run_folder]
    set worst 0.0
    foreach run $runs {
        set release [release_time [file join $folder latch_$run.dat]]
        measure::figure latch_${run}_us [expr {$release * 1e6}]
        set worst [expr {max($worst, $release)}]
    }
    measure::figure latch_settle_us [expr {$worst * 1e6}]
}
