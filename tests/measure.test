# ----------------------------------------------------------------------------
# measure.test   tests of the shared measurement procs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root meas measure.tcl]

proc case {name} {
    return [file join $helpers::cases $name]
}

# Error message of a script, or "no error"
proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne {MEASURE FAIL}} {
            return "unexpected error: $message"
        }
        return $message
    }
    return "no error"
}

# ============================================================================
# Data files
# ============================================================================

test measure-1.1 {a repeated name keeps its first column, trailing blank ignored} -body {
    set table [measure::read_table [case repeated_name.dat] {frequency gain_db}]
    list [dict get $table rows] [measure::column $table gain_db] \
         [measure::column $table onoise_spectrum]
} -result {3 {-6.0 -9.0 -21.0} {4e-9 5e-9 6e-9}}

test measure-1.2 {a missing file fails} -body {
    fails {measure::read_table [case absent.dat] {frequency}}
} -match glob -result "missing data file *absent.dat"

test measure-1.3 {a file without a header line fails} -body {
    fails {measure::read_table [case no_header.dat] {frequency gain_db}}
} -match glob -result "*first line holds numbers*"

test measure-1.4 {text and inf fields fail} -body {
    list [fails {measure::read_table [case text_field.dat] {gain_db}}] \
         [fails {measure::read_table [case inf_field.dat] {gain_db}}]
} -match glob -result "*line 3: 'abc' is not a number* *line 3: 'inf' is not a number*"

test measure-1.5 {a second data block fails} -body {
    fails {measure::read_table [case blank_line.dat] {gain_db}}
} -match glob -result "*line 4: 0 fields, expected 2"

test measure-1.6 {a header alone fails} -body {
    fails {measure::read_table [case header_only.dat] {gain_db}}
} -match glob -result "*0 data rows, need at least 2"

test measure-1.7 {a missing column fails} -body {
    fails {measure::read_table [case repeated_name.dat] {frequency gain}}
} -match glob -result "*column 'gain' missing*"

# ============================================================================
# Sweeps
# ============================================================================

test measure-2.1 {interpolation is linear in log-frequency} -body {
    format %.6f [measure::interp_log {1e3 1e5} {0.0 -40.0} 1e4 test]
} -result -20.000000

test measure-2.2 {interpolation outside the sweep fails} -body {
    fails {measure::interp_log {1e3 1e5} {0.0 -40.0} 2e5 test}
} -match glob -result "*outside the sweep*"

test measure-2.3 {downward crossing, and none} -body {
    list [format %.6g [measure::crossing_down {1e3 1e4 1e5} {10.0 5.0 -15.0} 0.0]] \
         [measure::crossing_down {1e3 1e4} {10.0 5.0} 0.0] \
         [measure::crossing_down {1e3 1e4} {-1.0 -5.0} 0.0]
} -result {17782.8 {} {}}

test measure-2.4 {phase unwrapping and the placement of the first point} -body {
    list [measure::unwrap_degrees {-170.0 175.0 160.0 -10.0}] \
         [measure::unwrap_degrees {359.0 300.0 200.0}] \
         [measure::unwrap_degrees {179.0 100.0}] \
         [measure::unwrap_degrees {90.0 -60.0}]
} -result {{-170.0 -185.0 -200.0 -370.0} {-1.0 -60.0 -160.0} {-181.0 -260.0} {90.0 -60.0}}

test measure-2.5 {frequencies must rise} -body {
    fails {measure::check_frequencies {1e3 1e4 1e4} test}
} -match glob -result "*not positive and rising at 10000 Hz"

# ============================================================================
# Time series
# ============================================================================

test measure-3.1 {uniform step, and one sample off the grid} -body {
    list [format %.6g [measure::uniform_step {0.0 1e-9 2e-9 3e-9} test]] \
         [fails {measure::uniform_step {0.0 1e-9 2.1e-9 3e-9} test}]
} -match glob -result "1e-09 *not uniformly sampled*"

test measure-3.2 {tone amplitude over whole cycles, offset removed} -body {
    set samples {}
    for {set index 0} {$index < 1000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend samples [expr {0.5 + 0.03 * sin(2 * $helpers::pi * 5e6 * $time + 0.4)
                               + 0.002 * cos(2 * $helpers::pi * 7e6 * $time)}]
    }
    list [format %.9f [measure::tone_amplitude $samples 1e-9 5e6 test]] \
         [format %.9f [measure::tone_amplitude $samples 1e-9 7e6 test]] \
         [format %.9f [measure::tone_amplitude $samples 1e-9 6e6 test]]
} -result {0.030000000 0.002000000 0.000000000}

test measure-3.3 {a tone above half the sample rate fails} -body {
    fails {measure::tone_amplitude [lrepeat 100 0.0] 1e-7 6e6 test}
} -match glob -result "*above half the sample rate*"

test measure-3.4 {DFT window bounds} -body {
    set times [helpers::time_grid 0.0 3e-6 1e-9]
    set samples [measure::dft_window $times $times 1e-9 1e-6 2e-6 test]
    list [llength $samples] [format %.3g [lindex $samples 0]] \
         [format %.4g [lindex $samples end]] \
         [string match "*not a whole number of microseconds" \
              [fails {measure::dft_window $times $times 1e-9 1e-6 2.5e-6 test}]] \
         [string match "*outside the data*" \
              [fails {measure::dft_window $times $times 1e-9 2e-6 4e-6 test}]]
} -result {1000 1e-06 1.999e-06 1 1}

test measure-3.5 {slice keeps both end points} -body {
    set times [helpers::time_grid 0.0 1e-6 0.25e-6]
    measure::slice $times {0 1 2 3 4} 0.25e-6 0.75e-6
} -result {1 2 3}

# ============================================================================
# Output
# ============================================================================

test measure-4.1 {a figure must be finite and well named} -body {
    list [fails {measure::figure fc_mhz Inf}] [fails {measure::figure fc_mhz NaN}] \
         [fails {measure::figure "fc mhz" 1.0}]
} -match glob -result "*not a finite number* *not a finite number* *bad figure name*"

test measure-4.2 {an informative line must not hold '='} -body {
    fails {measure::note "share x = 3 %"}
} -match glob -result "*holds '='*"

test measure-4.3 {numbers from the environment} -setup {
    set saved [array get env DL_TEST_*]
} -body {
    set env(DL_TEST_PAIR) " 3e-6  4e-6 "
    set values [concat [measure::env_numbers DL_TEST_PAIR "1 2" 2] \
                       [measure::env_numbers DL_TEST_UNSET "1 2" 2]]
    list {*}[lmap value $values {format %.3g $value}] \
         [string match "*must hold 1 number*" \
              [fails {measure::env_numbers DL_TEST_PAIR "" 1}]]
} -cleanup {
    array unset env DL_TEST_*
    array set env $saved
} -result {3e-06 4e-06 1 2 1}

cleanupTests
