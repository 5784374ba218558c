# ----------------------------------------------------------------------------
# ac.tcl   cut-off, ripple and attenuation at four settings
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] response.tcl]

set settings {lo_min lo_max hi_min hi_max}

measure::main {
    set folder [measure::run_folder]
    set ratio [edge_ratio]
    foreach setting $settings {
        set path [file join $folder ac_$setting.dat]
        lassign [measure_setting $path $ratio] cutoff ripple attenuation
        measure::figure fc_${setting}_mhz    [expr {$cutoff / 1e6}]
        measure::figure ripple_${setting}_db $ripple
        measure::figure atten_${setting}_db  $attenuation
    }
}
