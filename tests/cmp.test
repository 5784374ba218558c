# ----------------------------------------------------------------------------
# cmp.test   tests of meas/cmp.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set supply 1.8

# ============================================================================
# Synthetic comparator runs
# ============================================================================

# Ideal comparator on a cosine of 22.5 mV: the output starts high and
# switches at offset +- hysteresis/2, ramping linearly over ramp seconds.
# Options: invert flips the output; glitch puts a 2 ns pulse at that time.
proc comparator {times inputs offset hysteresis ramp {invert 0} {glitch ""}} {
    global supply
    set high 1
    set switched -1.0
    set outputs {}
    foreach time $times input $inputs {
        if {$high && $input <= $offset - $hysteresis / 2.0} {
            set high 0
            set switched $time
        } elseif {!$high && $input >= $offset + $hysteresis / 2.0} {
            set high 1
            set switched $time
        }
        set share [expr {$switched < 0 ? 1.0 : min(1.0, ($time - $switched) / $ramp)}]
        set level [expr {$high ? $share : 1.0 - $share}]
        if {$glitch ne "" && $time >= $glitch && $time < $glitch + 2e-9} {
            set level [expr {1.0 - $level}]
        }
        if {$invert} { set level [expr {1.0 - $level}] }
        lappend outputs [expr {$supply * $level}]
    }
    return $outputs
}

proc write_sine {path frequency periods step offset hysteresis ramp idd args} {
    global helpers::pi supply
    set times [helpers::time_grid 0.0 [expr {$periods / $frequency}] $step]
    set inputs [lmap time $times {expr {22.5e-3 * cos(2.0 * $pi * $frequency * $time)}}]
    set outputs [comparator $times $inputs $offset $hysteresis $ramp {*}$args]
    set count [llength $times]
    helpers::write_columns $path {time vin vout supply idd} [list $times $inputs \
        $outputs [lrepeat $count $supply] [lrepeat $count $idd]]
}

# Ramp from -10 mV to +10 mV and back in 20 us
proc write_ramp {path up down} {
    global supply
    set times [helpers::time_grid 0.0 20e-6 10e-9]
    set inputs [lmap time $times {
        expr {$time < 10e-6 ? -10e-3 + 2e3 * $time : 30e-3 - 2e3 * $time}}]
    set outputs [comparator $times $inputs [expr {($up + $down) / 2.0}] \
                     [expr {$up - $down}] 1e-9]
    # The comparator starts high; the ramp starts below both trips.
    set outputs [lmap time $times output $outputs input $inputs {
        expr {$time < 5e-6 && $input < $up ? 0.0 : $output}}]
    set count [llength $times]
    helpers::write_columns $path {time vin vout supply} \
        [list $times $inputs $outputs [lrepeat $count $supply]]
}

# Columns of a written file as a dict of lists by name
proc measure_table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table {}
    foreach line [lrange $lines 1 end] {
        foreach name $names value [regexp -all -inline {\S+} $line] {
            dict lappend table $name $value
        }
    }
    return $table
}

proc write_off {path idd} {
    global supply
    set times [helpers::time_grid 0.0 2e-6 10e-9]
    set count [llength $times]
    helpers::write_columns $path {time vout supply idd} \
        [list $times [lrepeat $count 0.0] [lrepeat $count $supply] [lrepeat $count $idd]]
}

# Four sine runs with the same offset, ramp and current; the first one can
# carry options of the comparator
proc write_runs {name offset ramp idd args} {
    set folder [helpers::folder $name]
    foreach level {0.85 1.30} {
        foreach rate {4e6 26e6} {
            set step [expr {$rate < 10e6 ? 0.05e-9 : 0.02e-9}]
            set periods [expr {$rate < 10e6 ? 4 : 8}]
            set options [expr {$level == 0.85 && $rate == 26e6 ? $args : {}}]
            write_sine [file join $folder cmp_sine_${level}_$rate.dat] $rate \
                $periods $step $offset 2e-3 $ramp $idd {*}$options
        }
    }
    write_ramp [file join $folder cmp_ramp.dat] 1.5e-3 -1.0e-3
    write_off [file join $folder cmp_off.dat] 3e-9
    return $folder
}

# Duty of a sine of 22.5 mV with trips at offset +- 1 mV
proc duty_pct {offset} {
    global helpers::pi
    set up   [expr {asin(($offset + 1e-3) / 22.5e-3)}]
    set down [expr {asin((1e-3 - $offset) / 22.5e-3)}]
    return [expr {100.0 * ($pi + $down - $up) / (2.0 * $pi)}]
}

# Delay from the rising zero crossing to the middle of the rise, a 1 ns ramp
proc delay_ns {offset frequency} {
    global helpers::pi
    set angle [expr {asin(($offset + 1e-3) / 22.5e-3)}]
    return [expr {1e9 * $angle / (2.0 * $pi * $frequency) + 0.5}]
}

# ============================================================================
# Known answers
# ============================================================================

# The ramp switches on its 10 ns grid, 20 uV late each way.
test cmp-1.1 {offset of 3 mV: duty, 10 to 90 % of a 1 ns ramp, hysteresis} -body {
    set folder [write_runs cmp_offset 3e-3 1e-9 40e-6]
    helpers::check [helpers::run cmp.tcl $folder] [list \
        {cmp_hyst_mv 2.5 0.05} {cmp_offset_mv 0.25 0.02} \
        [list cmp_duty_pct [duty_pct 3e-3] 0.05] {cmp_edges_per_cycle 1 0} \
        {cmp_rise_ns 0.8 0.01} {cmp_fall_ns 0.8 0.01} \
        [list cmp_delay_ns [delay_ns 3e-3 4e6] 0.06] {cmp_idd_ua 40 1e-6} \
        {cmp_off_na 3 1e-6} {cmp_off_out_mv 0 1e-9}]
} -result {}

test cmp-1.2 {a glitch adds a rise and a fall in seven cycles} -body {
    set folder [write_runs cmp_glitch 0.0 0.2e-9 40e-6 0 100e-9]
    set figures [helpers::figures [helpers::run cmp.tcl $folder]]
    format %.4f [dict get $figures cmp_edges_per_cycle]
} -result [format %.4f [expr {8.0 / 7.0}]]

# ============================================================================
# Bad input
# ============================================================================

test cmp-2.1 {an inverted output fails on the ramp} -body {
    set folder [write_runs cmp_inverted 0.0 0.2e-9 40e-6]
    set path [file join $folder cmp_ramp.dat]
    write_ramp $path 1.5e-3 -1.0e-3
    set table [measure_table $path]
    helpers::write_columns $path {time vin vout supply} [list \
        [dict get $table time] [dict get $table vin] \
        [lmap value [dict get $table vout] {expr {1.8 - $value}}] \
        [dict get $table supply]]
    helpers::failure [helpers::run cmp.tcl $folder] "*falls before it rises*inverted*"
} -result failed

test cmp-2.2 {a missing run fails} -body {
    set folder [write_runs cmp_missing 0.0 0.2e-9 40e-6]
    file delete [file join $folder cmp_sine_1.30_4e6.dat]
    helpers::failure [helpers::run cmp.tcl $folder] "*missing data file*cmp_sine_1.30_4e6.dat*"
} -result failed

test cmp-2.3 {a garbled row fails} -body {
    set folder [write_runs cmp_garbled 0.0 0.2e-9 40e-6]
    helpers::replace_line [file join $folder cmp_ramp.dat] 100 " 9.9e-07 -8e-03 0.0"
    helpers::failure [helpers::run cmp.tcl $folder] "*line 100: 3 fields, expected 4*"
} -result failed

test cmp-2.4 {a ramp that never switches back fails} -body {
    set folder [write_runs cmp_stuck 0.0 0.2e-9 40e-6]
    write_ramp [file join $folder cmp_ramp.dat] 1.5e-3 -20e-3
    helpers::failure [helpers::run cmp.tcl $folder] "*1 rising and 0 falling switches*"
} -result failed

cleanupTests
