# ----------------------------------------------------------------------------
# badinput.tcl   filter during bad inputs and recovery after them
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] recovery.tcl]

set cases {itune_zero itune_high iref_open range_mid cm_low cm_high
           overload_inband overload_outband}

# Output tone and common mode over the last period of the bad span, the
# common mode against its final value
proc during {path} {
    set period $recovery::period
    set table [measure::read_table $path {time vout vcm vpd idd} 16]
    set times [measure::column $table time]
    set step [measure::uniform_step $times $path]
    lassign [recovery::edges $times [measure::column $table vpd] $path] rise fall
    set stop [expr {[lindex $times 0] + round(($fall - $step - [lindex $times 0]) / $step) * $step}]
    set start [expr {$stop - $period}]
    set samples [measure::dft_window $times [measure::column $table vout] $step $start $stop $path]
    set tone [measure::tone_amplitude $samples $step [expr {1.0 / $period}] $path]
    set vcm [measure::column $table vcm]
    set end_time [lindex $times end]
    set bad_cm [measure::mean [measure::slice $times $vcm $start $stop]]
    set final_cm [measure::mean [measure::slice $times $vcm [expr {$end_time - $period}] $end_time]]
    return [list $tone [expr {$bad_cm - $final_cm}]]
}

measure::main {
    set folder [measure::run_folder]
    set unrecovered 0
    foreach case $cases {
        set path [file join $folder badinput_$case.dat]
        lassign [during $path] tone offset
        measure::figure tone_${case}_mv [expr {$tone * 1e3}]
        measure::figure cm_${case}_mv [expr {$offset * 1e3}]
        if {[catch {recovery::run $path} result options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"
                    || ![string match "*still unsettled*" $result]} {
                return -options $options $result
            }
            measure::note "$case: not recovered, $result"
            incr unrecovered
            continue
        }
        lassign $result idd recovery
        measure::figure idd_${case}_ma [expr {$idd * 1e3}]
        measure::figure recover_${case}_us [expr {$recovery * 1e6}]
    }
    measure::figure unrecovered $unrecovered
}
