# ----------------------------------------------------------------------------
# integ.tcl   integrator excess phase at the range ends
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set settings {lo_min lo_max hi_min hi_max}

# the prototype's -3 dB frequency over its ripple edge
set cutoff_ratio 1.0882

# Excess phase in degrees at the cut-off that the integrator sets, 1.0882
# times its unity-gain frequency; positive is a lag
proc excess_phase {path} {
    set table [measure::read_table $path {frequency gain_db phase_deg} 3]
    set frequencies [measure::column $table frequency]
    measure::check_frequencies $frequencies $path
    set unity [measure::crossing_down $frequencies [measure::column $table gain_db] 0.0]
    if {$unity eq ""} {
        measure::fail "$path: the integrator gain never falls to 0 dB"
    }
    set cutoff [expr {$::cutoff_ratio * $unity}]
    set phases [measure::unwrap_degrees [measure::column $table phase_deg]]
    return [expr {-90.0 - [measure::interp_log $frequencies $phases $cutoff $path]}]
}

measure::main {
    set folder [measure::run_folder]
    foreach setting $settings {
        measure::figure integ_excess_${setting}_deg \
            [excess_phase [file join $folder integ_${setting}.dat]]
    }
}
