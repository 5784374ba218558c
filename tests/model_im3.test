# ----------------------------------------------------------------------------
# model_im3.test   tests of the measures in meas/model_im3.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root meas model_im3.tcl]

# Message of a call that must fail, or what went wrong
proc failure_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "passed with: $message"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
        return "crashed: $message"
    }
    return $message
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

# ============================================================================
# Two-tone records
# ============================================================================

# Tones of 50 mV and 40 mV, so a product taken against the wrong tone is off
# by 1.94 dB. Products are given in dBc against the tone beside them; a
# second-order term at f1 + f2 and an offset must not disturb them.
set tone_low_v  0.05
set tone_high_v 0.04

proc write_two_tone {path low high levels {duration 1e-6} {step 0.5e-9} {extra {}}} {
    global tone_low_v tone_high_v helpers::pi
    lassign $levels im3_low im3_high im5_low im5_high
    set components [list \
        $low                          $tone_low_v  0.3 \
        $high                         $tone_high_v 1.1 \
        [expr {2 * $low - $high}]     [expr {$tone_low_v * 10 ** ($im3_low / 20.0)}]   2.0 \
        [expr {2 * $high - $low}]     [expr {$tone_high_v * 10 ** ($im3_high / 20.0)}] -0.7 \
        [expr {3 * $low - 2 * $high}] [expr {$tone_low_v * 10 ** ($im5_low / 20.0)}]   0.9 \
        [expr {3 * $high - 2 * $low}] [expr {$tone_high_v * 10 ** ($im5_high / 20.0)}] -1.9 \
        [expr {$low + $high}]         2e-3 0.4]
    lappend components {*}$extra
    set count [expr {round($duration / $step)}]
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        set value 0.012
        foreach {frequency amplitude phase} $components {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    return [helpers::write_columns $path {time vout} [list $times $values]]
}

proc record {name} {
    return [file join [helpers::folder $name] record.dat]
}

test model_im3-1.1 {upper products worse: IM3 and IM5 from the upper side} -body {
    set path [write_two_tone [record upper] 5e6 6e6 {-70 -58 -90 -77}]
    set result [model_im3::products $path 5e6 6e6]
    list [near [dict get $result im3] -58 0.01] [near [dict get $result im5] -77 0.01] \
         [near [dict get $result tone_high] 0.04 1e-6]
} -result {ok ok ok}

test model_im3-1.2 {lower products worse: IM3 and IM5 from the lower side} -body {
    set path [write_two_tone [record lower] 5e6 6e6 {-58 -70 -77 -90}]
    set result [model_im3::products $path 5e6 6e6]
    list [near [dict get $result im3] -58 0.01] [near [dict get $result im5] -77 0.01]
} -result {ok ok}

# 5/14 and 6/14 of an 11.7 MHz cut-off, on a window of 14 of its periods
test model_im3-1.3 {scaled tones on a window of whole cycles} -body {
    set samples [expr {round(14 / (11.7e6 * 0.5e-9))}]
    set duration [expr {$samples * 0.5e-9}]
    set low [expr {5 / $duration}]
    set high [expr {6 / $duration}]
    set path [write_two_tone [record scaled] $low $high {-63 -66 -80 -85} $duration]
    set result [model_im3::products $path $low $high]
    list [near [dict get $result im3] -63 0.01] [near [dict get $result im5] -80 0.01]
} -result {ok ok}

test model_im3-1.4 {a window of 5.5 cycles fails} -body {
    set path [write_two_tone [record half] 5e6 6e6 {-60 -60 -80 -80} 1.1e-6]
    failure_of {model_im3::products $path 5e6 6e6}
} -match glob -result {*cycles of 5e+06 Hz in the record, not a whole number}

test model_im3-1.5 {a missing record fails} -body {
    failure_of {model_im3::products [file join [helpers::folder absent] record.dat] 5e6 6e6}
} -match glob -result {missing data file*}

test model_im3-1.6 {a garbled sample fails} -body {
    set path [write_two_tone [record garbled] 5e6 6e6 {-60 -60 -80 -80}]
    helpers::replace_line $path 100 " 4.95000000e-08 0.0l2"
    failure_of {model_im3::products $path 5e6 6e6}
} -match glob -result {*line 100: '0.0l2' is not a number}

test model_im3-1.7 {a record that does not start at zero fails} -body {
    set path [write_two_tone [record late] 5e6 6e6 {-60 -60 -80 -80}]
    set table [measure::read_table $path {time vout}]
    helpers::write_columns $path {time vout} [list \
        [lmap time [measure::column $table time] {expr {$time + 1e-6}}] \
        [measure::column $table vout]]
    failure_of {model_im3::products $path 5e6 6e6}
} -match glob -result {*must start at t = 0}

# ============================================================================
# Spectrum
# ============================================================================

test model_im3-2.1 {FFT of 40 and 7 points against the direct sum} -body {
    set worst 0.0
    foreach count {40 7} {
        set re {}
        set im {}
        for {set index 0} {$index < $count} {incr index} {
            lappend re [expr {sin(0.37 * $index * $index) + 0.2}]
            lappend im [expr {cos(1.3 * $index)}]
        }
        lassign [model_im3::fft $re $im] out_re out_im
        for {set k 0} {$k < $count} {incr k} {
            set sum_re 0.0
            set sum_im 0.0
            for {set j 0} {$j < $count} {incr j} {
                set angle [expr {-2.0 * $helpers::pi * $j * $k / $count}]
                set sum_re [expr {$sum_re + [lindex $re $j] * cos($angle) - [lindex $im $j] * sin($angle)}]
                set sum_im [expr {$sum_im + [lindex $re $j] * sin($angle) + [lindex $im $j] * cos($angle)}]
            }
            set worst [expr {max($worst, hypot($sum_re - [lindex $out_re $k],
                                               $sum_im - [lindex $out_im $k]))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

# Record of 4 us at 2 ns: bins of 250 kHz, 401 of them up to 100 MHz. A
# spur at 17 MHz and the upper IM3 product, 50 mV and 40 mV tones. Both
# stand above the second-order term at f1 + f2 (-28 dBc).
proc spectrum_case {name spur_dbc im3_high_dbc} {
    set path [write_two_tone [record $name] 5e6 6e6 [list -90 $im3_high_dbc -95 -95] 4e-6 2e-9 \
                  [list 17e6 [expr {0.05 * 10 ** ($spur_dbc / 20.0)}] 0.5]]
    set out [file join [file dirname $path] spectrum.dat]
    set found [model_im3::spectrum $path 5e6 6e6 100e6 $out]
    set table [measure::read_table $out {frequency_mhz level_dbc}]
    set levels [measure::column $table level_dbc]
    return [list $found $table $levels]
}

test model_im3-2.2 {spectrum file: header, band and levels against the larger tone} -body {
    lassign [spectrum_case levels -20 -30] found table levels
    set channel [open [file join [temporaryDirectory] levels spectrum.dat]]
    set header [gets $channel]
    close $channel
    list $header [dict get $table rows] \
         [near [lindex [measure::column $table frequency_mhz] end] 100 1e-9] \
         [near [lindex $levels 20] 0 0.001] [near [lindex $levels 24] -1.938 0.001] \
         [near [lindex $levels 68] -20 0.001] [near [lindex $levels 28] -31.938 0.001] \
         [near [lindex $levels 44] -27.959 0.001]
} -result {{frequency_mhz level_dbc} 401 ok ok ok ok ok ok}

test model_im3-2.3 {largest spur, the 17 MHz one above the product} -body {
    lassign [spectrum_case spur_first -20 -25] found
    list [near [dict get $found spur_dbc] -20 0.001] [near [dict get $found spur_hz] 17e6 1]
} -result {ok ok}

test model_im3-2.4 {largest spur, the product above the 17 MHz one} -body {
    lassign [spectrum_case product_first -25 -18] found
    list [near [dict get $found spur_dbc] -19.938 0.001] [near [dict get $found spur_hz] 7e6 1]
} -result {ok ok}

test model_im3-2.5 {a band up to half the sample rate fails} -body {
    set path [write_two_tone [record nyquist] 5e6 6e6 {-60 -60 -80 -80} 4e-6 2e-9]
    failure_of {model_im3::spectrum $path 5e6 6e6 250e6 [file join [file dirname $path] out.dat]}
} -match glob -result {*reaches half the sample rate}

test model_im3-2.6 {products named by order} -body {
    lmap frequency {7e6 4e6 3e6 8e6 11e6 17.3e6} {
        model_im3::product_name $frequency 5e6 6e6 1e3
    }
} -result {{2 f2 - f1} {2 f1 - f2} {3 f1 - 2 f2} {3 f2 - 2 f1} {f1 + f2} {}}

# ============================================================================
# Sweep table and runs
# ============================================================================

test model_im3-3.1 {sweep table header and rows} -body {
    set path [file join [helpers::folder sweep] im3_sweep.dat]
    model_im3::write_sweep $path {{0 5.5e-6 3.91e6 -25.1 -61.2} {1 50e-6 13.5e6 -62.3 -60.8}}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result {range itune_ua fc_mhz im3_dbc im3_scaled_dbc
0 5.5000 3.91000 -25.100 -61.200
1 50.0000 13.50000 -62.300 -60.800
}

test model_im3-3.2 {a run that exits with an error fails the pool} -body {
    set folder [helpers::folder pool]
    set script [file join $folder fails.tcl]
    set channel [open $script w]
    puts $channel "puts stopped; exit 3"
    close $channel
    model_im3::pool::submit [list [info nameofexecutable] $script] [file join $folder fails.log] \
        {error "must not run"}
    failure_of {model_im3::pool::wait}
} -match glob -result {a simulator run failed*fails.log}

test model_im3-3.3 {an error in a run's follow-up fails the pool} -body {
    set folder [helpers::folder follow]
    set script [file join $folder passes.tcl]
    set channel [open $script w]
    puts $channel "puts done"
    close $channel
    model_im3::pool::submit [list [info nameofexecutable] $script] [file join $folder passes.log] \
        {measure::fail "follow-up failed"}
    failure_of {model_im3::pool::wait}
} -result {follow-up failed}

cleanupTests
