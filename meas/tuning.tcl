# ----------------------------------------------------------------------------
# tuning.tcl   cut-off against ITUNE in both ranges
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] response.tcl]

# Range tag, RANGE level, and ITUNE points in uA as the deck names them
set ranges {lo 0 hi 1}
set points {4.0 5.5 7.5 10.0 14.0 20.0 28.0 40.0 50.0 60.0}

proc point_tag {itune_ua} {
    return [string map {. u} [format %.1f $itune_ua]]
}

measure::main {
    set folder [measure::run_folder]
    set ratio [edge_ratio]
    set table_path [file join $folder tuning.dat]
    file delete $table_path

    # cut-off of every point
    set rows {}
    foreach {range level} $ranges {
        foreach itune $points {
            set tag [point_tag $itune]
            set path [file join $folder tuning_${range}_$tag.dat]
            set cutoff [lindex [measure_setting $path $ratio] 0]
            set mhz [expr {$cutoff / 1e6}]
            measure::figure fc_${range}_${tag}_mhz $mhz
            lappend rows [format "%5d %9.2f %12.6f" $level $itune $mhz]
        }
    }

    # table for the datasheet
    set channel [open $table_path w]
    puts $channel [format "%5s %9s %12s" range itune_ua fc_mhz]
    puts $channel [join $rows \n]
    close $channel
    measure::note "table of [llength $rows] points written to tuning.dat"
}
