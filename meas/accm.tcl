# ----------------------------------------------------------------------------
# accm.tcl   cut-off shift and ripple with the common mode moved
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] response.tcl]

set settings {lo_min hi_max}
set steps    {50 100}

measure::main {
    set folder [measure::run_folder]
    set ratio [edge_ratio]
    foreach setting $settings {
        set path [file join $folder ac_$setting.dat]
        set cutoff [lindex [measure_setting $path $ratio] 0]
        set reference [lindex [measure::column \
            [measure::read_table $path {frequency gain_db} 3] gain_db] 0]

        # worst of the two senses at each step
        foreach step $steps {
            set shift 0.0
            set worst_ripple 0.0
            foreach sense {p m} {
                set moved_path [file join $folder ac_cm_${setting}_$sense$step.dat]
                lassign [measure_cm_run $moved_path $ratio $cutoff $reference] moved ripple
                set shift [expr {max($shift, $moved)}]
                set worst_ripple [expr {max($worst_ripple, $ripple)}]
            }
            measure::figure cm${step}_shift_${setting}_pct  [expr {100.0 * $shift}]
            measure::figure cm${step}_ripple_${setting}_db $worst_ripple
        }
    }
}
