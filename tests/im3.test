# ----------------------------------------------------------------------------
# im3.test   tests of meas/im3.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Two-tone windows
# ============================================================================

# Tones of 50 mV at 5 MHz and 40 mV at 6 MHz, so a product normalised to
# the wrong tone is off by 1.94 dB.  Second-order terms at 1, 10, 11 and
# 12 MHz and an offset are added and must not disturb the result.
set tone_low  0.05
set tone_high 0.04

proc write_window {path lower_dbc upper_dbc {start 2e-6} {stop 3e-6} {step 1e-9}} {
    global tone_low tone_high helpers::pi
    set low_product [expr {$tone_low * 10.0 ** ($lower_dbc / 20.0)}]
    set high_product [expr {$tone_high * 10.0 ** ($upper_dbc / 20.0)}]
    set components [list \
        5e6  $tone_low     0.3 \
        6e6  $tone_high    1.1 \
        4e6  $low_product  2.0 \
        7e6  $high_product -0.7 \
        1e6  1e-3          0.2 \
        10e6 2e-3          0.9 \
        11e6 1.5e-3        -1.3 \
        12e6 1e-3          0.4]
    set times [helpers::time_grid $start $stop $step]
    set values {}
    foreach time $times {
        set value 0.012
        foreach {frequency amplitude phase} $components {
            set value [expr {$value + $amplitude
                             * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        lappend values $value
    }
    helpers::write_columns $path {time vout} [list $times $values]
}

# ============================================================================
# Known answers
# ============================================================================

test im3-1.1 {lower product worse in one file, upper in the other, worst file first} -body {
    set folder [helpers::folder im3_order_a]
    write_window [file join $folder im3_top.dat]   -40.0 -45.0
    write_window [file join $folder im3_14mhz.dat] -50.0 -38.0
    helpers::check [helpers::run im3.tcl $folder] {
        {im3_14mhz_dbc -38.0 0.01}
        {im3_top_dbc   -40.0 0.01}
        {im3_dbc       -38.0 0.01}
    }
} -result {}

test im3-1.2 {upper product worse in one file, lower in the other, worst file last} -body {
    set folder [helpers::folder im3_order_b]
    write_window [file join $folder im3_top.dat]   -47.0 -37.5
    write_window [file join $folder im3_14mhz.dat] -41.0 -52.0
    helpers::check [helpers::run im3.tcl $folder] {
        {im3_14mhz_dbc -41.0 0.01}
        {im3_top_dbc   -37.5 0.01}
        {im3_dbc       -37.5 0.01}
    }
} -result {}

test im3-1.3 {a window without its end point is taken whole} -body {
    set folder [helpers::folder im3_open_window]
    write_window [file join $folder im3_top.dat] -43.0 -44.0 1e-6 2.999e-6 1e-9
    helpers::check [helpers::run im3.tcl $folder] {
        {im3_top_dbc -43.0 0.01}
        {im3_dbc     -43.0 0.01}
    }
} -result {}

# ============================================================================
# Bad input
# ============================================================================

test im3-2.1 {no im3 file fails} -body {
    set folder [helpers::folder im3_none]
    helpers::failure [helpers::run im3.tcl $folder] "*no im3_*.dat file*"
} -result failed

test im3-2.2 {a window of 1.5 us fails} -body {
    set folder [helpers::folder im3_length]
    write_window [file join $folder im3_top.dat] -40.0 -45.0 2e-6 3.5e-6
    helpers::failure [helpers::run im3.tcl $folder] "*not a whole number of microseconds*"
} -result failed

test im3-2.3 {a sample off the grid fails} -body {
    set folder [helpers::folder im3_grid]
    set path [file join $folder im3_top.dat]
    write_window $path -40.0 -45.0
    helpers::replace_line $path 500 " 2.49820000e-06 1.00000000e-02"
    helpers::failure [helpers::run im3.tcl $folder] "*not uniformly sampled*"
} -result failed

test im3-2.4 {a file without vout fails} -body {
    set folder [helpers::folder im3_column]
    set path [file join $folder im3_top.dat]
    write_window $path -40.0 -45.0
    helpers::replace_line $path 1 " time            v(out)"
    helpers::failure [helpers::run im3.tcl $folder] "*column 'vout' missing*"
} -result failed

test im3-2.5 {a garbled row fails} -body {
    set folder [helpers::folder im3_garbled]
    set path [file join $folder im3_14mhz.dat]
    write_window $path -40.0 -45.0
    helpers::replace_line $path 700 " 2.69800000e-06 1.2.3"
    helpers::failure [helpers::run im3.tcl $folder] "*line 700*not a number*"
} -result failed

test im3-2.6 {sampling too slow for the upper product fails} -body {
    set folder [helpers::folder im3_nyquist]
    write_window [file join $folder im3_top.dat] -40.0 -45.0 2e-6 4e-6 [expr {1e-6 / 12}]
    helpers::failure [helpers::run im3.tcl $folder] "*above half the sample rate*"
} -result failed

cleanupTests
