# ----------------------------------------------------------------------------
# model.tcl   model bench: characterise, simulate, compare cut-offs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] response.tcl]
source [file join [file dirname [file normalize [info script]]] model_response.tcl]
source [file join [file dirname [file normalize [info script]]] characterise.tcl]

set settings {lo_min lo_max hi_min hi_max}
set currents {lo_min itune_lo lo_max itune_hi hi_min itune_lo hi_max itune_hi}

# model run
set step_ns   0.02
set record_ns 8000
set sample_ns 0.5

proc run {folder log args} {
    if {[catch {exec {*}$args >& [file join $folder $log]} message]} {
        measure::fail "[lindex $args 0] failed ($message); see [file join $folder $log]"
    }
}

measure::main {
    set folder [file normalize [measure::run_folder]]
    set header [characterise::environment_file SIGNOFF_HEADER]
    set netlist [characterise::environment_file SIGNOFF_NETLIST]
    set vdd [measure::parse_number $env(SIGNOFF_VDD) SIGNOFF_VDD]

    # block runs of gm_cell and bias_gen, which write the characterisation
    characterise::run $folder
    set table [file join $folder $characterise::result]

    # transistor ladder: the ac bench's deck at the same corner
    characterise::write_file [file join $folder ladder_ac.sp] \
        [characterise::deck_copy benches/ac.sp $header $netlist]
    characterise::run_ngspice $folder ladder_ac.sp
    set ratio [edge_ratio]
    foreach setting $settings {
        lassign [measure_setting [file join $folder ac_$setting.dat] $ratio] cutoff
        dict set ladder $setting $cutoff
    }

    # model at the four settings
    set vvp [file join $folder model_step.vvp]
    run $folder model_compile.log iverilog -g2012 -o $vvp \
        "-DMODEL_TABLE=\"$table\"" -Pmodel_step.STEP_NS=$step_ns \
        rtl/derivedladder.sv benches/model_step.sv
    foreach setting $settings {
        set itune [characterise::bench_parameter \
                       [file join $characterise::root $characterise::settings] \
                       [dict get $currents $setting]]
        set range [expr {[string match hi_* $setting] ? 1 : 0}]
        set path [file join $folder model_step_$setting.dat]
        file delete $path
        run $folder model_$setting.log vvp -n $vvp +itune=$itune +range=$range \
            +vdd=$vdd +record_ns=$record_ns +sample_ns=$sample_ns +out=$path
        lassign [model_response::step_cutoff $path] cutoff
        dict set model $setting $cutoff
    }

    # agreement
    foreach setting $settings {
        set transistors [dict get $ladder $setting]
        set modelled [dict get $model $setting]
        measure::figure fc_ladder_${setting}_mhz [expr {$transistors / 1e6}]
        measure::figure fc_model_${setting}_mhz [expr {$modelled / 1e6}]
        measure::figure fc_error_${setting}_pct \
            [expr {100.0 * abs($modelled - $transistors) / $transistors}]
    }
}
