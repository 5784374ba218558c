# ----------------------------------------------------------------------------
# pd.tcl   power-down current and wake-up time
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] recovery.tcl]

set runs {working latch_a latch_b}

measure::main {
    set folder [measure::run_folder]
    set worst_idd 0.0
    set worst_wake 0.0
    foreach run $runs {
        lassign [recovery::run [file join $folder pd_$run.dat]] idd wake
        measure::figure idd_${run}_ua [expr {$idd * 1e6}]
        measure::figure wake_${run}_us [expr {$wake * 1e6}]
        set worst_idd [expr {max($worst_idd, abs($idd))}]
        set worst_wake [expr {max($worst_wake, $wake)}]
    }
    measure::figure pd_idd_ua [expr {$worst_idd * 1e6}]
    measure::figure wake_us [expr {$worst_wake * 1e6}]
}
