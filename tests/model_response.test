# ----------------------------------------------------------------------------
# model_response.test   tests of meas/model_response.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root meas model_response.tcl]

# ============================================================================
# Step responses with a known cut-off
# ============================================================================

# The cut-off is the -3.000 dB point, a little below the pole of a
# first-order section and below the natural frequency of a Butterworth pair
set first_share  [expr {sqrt(10.0 ** 0.3 - 1.0)}]
set second_share [expr {(10.0 ** 0.3 - 1.0) ** 0.25}]

# First-order low-pass of pole fc and gain k: y = k (1 - exp(-t/tau))
proc write_first_order {path cutoff gain {record 8e-6} {step 0.5e-9}} {
    set tau [expr {1.0 / (2.0 * $helpers::pi * $cutoff)}]
    set times [helpers::time_grid 0 $record $step]
    set values {}
    foreach time $times {
        lappend values [expr {$gain * (1.0 - exp(-$time / $tau))}]
    }
    helpers::write_columns $path {time vout} [list $times $values]
    return $path
}

# Second-order Butterworth of natural frequency f0
proc write_butterworth {path natural} {
    set omega [expr {2.0 * $helpers::pi * $natural}]
    set sigma [expr {$omega / sqrt(2.0)}]
    set times [helpers::time_grid 0 8e-6 0.5e-9]
    set values {}
    foreach time $times {
        lappend values [expr {1.0 - exp(-$sigma * $time)
            * (cos($sigma * $time) + sin($sigma * $time))}]
    }
    helpers::write_columns $path {time vout} [list $times $values]
    return $path
}

test model_response-1.1 {first-order cut-off} -body {
    set folder [helpers::folder first]
    lassign [model_response::step_cutoff [write_first_order $folder/a.dat 5e6 1.0]] cutoff reference
    list [expr {abs($cutoff / (5e6 * $::first_share) - 1.0) < 2e-4}] [expr {abs($reference) < 0.01}]
} -result {1 1}

test model_response-1.2 {halved gain moves the reference, not the cut-off} -body {
    set folder [helpers::folder half]
    lassign [model_response::step_cutoff [write_first_order $folder/a.dat 5e6 0.5]] cutoff reference
    list [expr {abs($cutoff / (5e6 * $::first_share) - 1.0) < 2e-4}] [expr {abs($reference + 6.0206) < 0.01}]
} -result {1 1}

test model_response-1.3 {second-order cut-off} -body {
    set folder [helpers::folder second]
    lassign [model_response::step_cutoff [write_butterworth $folder/a.dat 10e6]] cutoff
    expr {abs($cutoff / (10e6 * $::second_share) - 1.0) < 2e-4}
} -result 1

test model_response-1.4 {inverted response gives the same cut-off} -body {
    set folder [helpers::folder inverted]
    lassign [model_response::step_cutoff [write_first_order $folder/a.dat 5e6 -1.0]] cutoff
    expr {abs($cutoff / (5e6 * $::first_share) - 1.0) < 2e-4}
} -result 1

# ============================================================================
# Records that must fail
# ============================================================================

test model_response-2.1 {unsettled record fails} -body {
    set folder [helpers::folder unsettled]
    model_response::step_cutoff [write_first_order $folder/a.dat 0.2e6 1.0 4e-6]
} -returnCodes error -match glob -result {*has not settled*}

test model_response-2.2 {dead output fails} -body {
    set folder [helpers::folder dead]
    model_response::step_cutoff [write_first_order $folder/a.dat 5e6 0.0]
} -returnCodes error -match glob -result {*passes no signal*}

test model_response-2.3 {missing file fails} -body {
    model_response::step_cutoff [file join [helpers::folder missing] none.dat]
} -returnCodes error -match glob -result {*none.dat*}

test model_response-2.4 {text in a column fails} -body {
    set folder [helpers::folder garbled]
    set path [write_first_order $folder/a.dat 5e6 1.0]
    helpers::replace_line $path 100 " 4.95e-08 nan"
    model_response::step_cutoff $path
} -returnCodes error -match glob -result {*}

test model_response-2.5 {record that starts after the step fails} -body {
    set folder [helpers::folder late]
    set times [helpers::time_grid 1e-9 8e-6 0.5e-9]
    set values {}
    foreach time $times {
        lappend values [expr {1.0 - exp(-$time * 2.0 * $helpers::pi * 5e6)}]
    }
    helpers::write_columns $folder/a.dat {time vout} [list $times $values]
    model_response::step_cutoff $folder/a.dat
} -returnCodes error -match glob -result {*must start at the step*}

test model_response-2.6 {gain that never falls fails} -body {
    set folder [helpers::folder wide]
    model_response::step_cutoff [write_first_order $folder/a.dat 400e6 1.0]
} -returnCodes error -match glob -result {*never falls*}

cleanupTests
