# ----------------------------------------------------------------------------
# im3.tcl   two-tone third-order intermodulation
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set tone_low   5e6
set tone_high  6e6
set product_low  [expr {2 * $tone_low - $tone_high}]
set product_high [expr {2 * $tone_high - $tone_low}]

# Device columns at the 14 MHz setting
set tail_columns [measure::cell_columns {taa tab tba tbb}]
set fold_columns [measure::cell_columns {pcp pcn}]
set fold_runs    {tones blocker}

# IM3 of one window in dBc, the worse of the two products
proc measure_file {path} {
    global tone_low tone_high product_low product_high
    set table [measure::read_table $path {time vout} 16]
    set times [measure::column $table time]
    set values [measure::column $table vout]
    set step [measure::uniform_step $times $path]

    # A linearized window holds both end points, so its last sample is
    # dropped. A file that stops one sample short is taken whole.
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {[measure::whole_us $span $step]} {
        set samples [lrange $values 0 end-1]
    } elseif {[measure::whole_us [expr {$span + $step}] $step]} {
        set samples $values
    } else {
        measure::fail "$path: window of [format %.6g $span] s is not a whole\
                       number of microseconds"
    }

    # tones and products
    foreach frequency [list $product_low $tone_low $tone_high $product_high] {
        lappend amplitudes [measure::tone_amplitude $samples $step $frequency $path]
    }
    lassign $amplitudes low_product low_tone high_tone high_product
    set lower [measure::db_ratio $low_product $low_tone "$path lower product"]
    set upper [measure::db_ratio $high_product $high_tone "$path upper product"]
    return [expr {max($lower, $upper)}]
}

measure::main {
    set folder [measure::run_folder]
    set paths [lsort [glob -nocomplain -directory $folder -types f im3_*.dat]]
    if {[llength $paths] == 0} {
        measure::fail "no im3_*.dat file in $folder"
    }

    set worst ""
    foreach path $paths {
        set tag [string range [file rootname [file tail $path]] 4 end]
        if {![regexp {^[A-Za-z0-9_]+$} $tag]} {
            measure::fail "$path: tag '$tag' cannot name a figure"
        }
        set im3 [measure_file $path]
        measure::figure im3_${tag}_dbc $im3
        if {$worst eq "" || $im3 > $worst} {
            set worst $im3
        }
    }
    measure::figure im3_dbc $worst

    # tail saturation margin over the two-tone run
    set path [file join $folder tails_tones.dat]
    lassign [measure::least_over [measure::read_run $path $tail_columns] \
                 $tail_columns $path] margin device time
    measure::figure tail_margin_mv [expr {1e3 * $margin}]
    measure::note [format "least tail margin on %s at %.4g us" $device [expr {$time * 1e6}]]

    # folding cascode current against its rest value
    set rest [measure::rest_values [file join $folder fold_rest.dat] $fold_columns]
    foreach run $fold_runs {
        set path [file join $folder fold_${run}.dat]
        lassign [measure::least_over [measure::read_run $path $fold_columns] \
                     $fold_columns $path "" "" $rest] share($run) device time
        measure::note [format "least folding cascode current in the %s run on %s\
                               at %.4g us" $run $device [expr {$time * 1e6}]]
    }
    measure::figure fold_min_pct \
        [expr {100.0 * [tcl::mathfunc::min {*}[lmap run $fold_runs {set share($run)}]]}]
    foreach run $fold_runs {
        measure::figure fold_min_${run}_pct [expr {100.0 * $share($run)}]
    }
}
