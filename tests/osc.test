# ----------------------------------------------------------------------------
# osc.test   tests of meas/osc.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set supply 1.8

# ============================================================================
# Synthetic master runs
# ============================================================================

# Sine on a time grid whose amplitude and frequency follow two procs of
# time. The phase is integrated, so a change of frequency keeps the wave
# continuous. It starts at zero phase, on a rising zero crossing.
proc sine_wave {times amplitude_of frequency_of} {
    global helpers::pi
    set phase 0.0
    set last_time [lindex $times 0]
    set values {}
    foreach time $times {
        set phase [expr {$phase + 2.0 * $pi * [$frequency_of $time] * ($time - $last_time)}]
        lappend values [expr {[$amplitude_of $time] * sin($phase)}]
        set last_time $time
    }
    return $values
}

# Small-signal sweep of the benches, 2 to 22 MHz, in which
# frequency / Im(-vA / vB) is the given Gm / (2 pi C) at every point
proc write_small_signal {path small} {
    set probes {}
    set reals {}
    set imaginaries {}
    for {set index 0} {$index <= 40} {incr index} {
        set probe [expr {2e6 + 0.5e6 * $index}]
        lappend probes $probe
        lappend reals -0.01
        lappend imaginaries [expr {$probe / $small}]
    }
    helpers::write_columns $path {frequency fr rr ri} [list $probes $probes $reals $imaginaries]
}

proc write_log {folder {text "Note: Dynamic gmin stepping completed"}} {
    set channel [open [file join $folder run.log] w]
    puts $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# osc bench
# ----------------------------------------------------------------------------

# One setting: a settled sine of the given amplitude and frequency, node B
# in quadrature, AMP_OK low over [low_start, low_start + low) and a
# constant supply current
proc write_setting {folder name amplitude frequency small current {low 0.0} {low_start 5.5e-6}} {
    global supply
    set times [helpers::time_grid 0.0 7e-6 1e-9]
    proc setting_amplitude {time} [list return $amplitude]
    proc setting_frequency {time} [list return $frequency]
    set va [sine_wave $times setting_amplitude setting_frequency]
    set vb [lmap time $times {
        global helpers::pi
        expr {-$amplitude * cos(2.0 * $pi * $frequency * $time)}}]
    set ok [lmap time $times {
        expr {$time >= $low_start && $time < $low_start + $low ? 0.0 : $supply}}]
    set count [llength $times]
    helpers::write_columns [file join $folder osc_$name.dat] {time va vb ok isup} \
        [list $times $va $vb $ok [lrepeat $count $current]]
    write_small_signal [file join $folder osc_${name}_ac.dat] $small
}

# Four settings; settings maps each name to amplitude, frequency,
# Gm / (2 pi C), current and AMP_OK low time
proc write_settled {name settings} {
    set folder [helpers::folder $name]
    write_log $folder
    dict for {setting values} $settings {
        write_setting $folder $setting {*}$values
    }
    return $folder
}

set settled_answers {
    lo_min {21.0e-3 3.6e6  3.6e6   300e-6 0.0}
    lo_max {22.0e-3 6.8e6  6.8e6   500e-6 0.3e-6}
    hi_min {23.0e-3 6.3e6  6.237e6 400e-6 0.1e-6}
    hi_max {24.0e-3 12.6e6 12.6e6  200e-6 0.0}
}

# The same figures with the worst current and AMP_OK time moved to the
# other end of the order
set settled_reversed {
    lo_min {21.0e-3 3.6e6  3.6e6   500e-6 0.3e-6}
    lo_max {22.0e-3 6.8e6  6.8e6   300e-6 0.1e-6}
    hi_min {23.0e-3 6.3e6  6.237e6 200e-6 0.0}
    hi_max {24.0e-3 12.6e6 12.6e6  400e-6 0.0}
}

proc settled_expected {} {
    return [list \
        {osc_amp_lo_min_mv 21 0.02} {osc_freq_err_lo_min_pct 0 0.01} \
        {osc_amp_lo_max_mv 22 0.02} {osc_freq_err_lo_max_pct 0 0.01} \
        {osc_amp_hi_min_mv 23 0.02} {osc_freq_err_hi_min_pct 1.0101 0.01} \
        {osc_amp_hi_max_mv 24 0.03} {osc_freq_err_hi_max_pct 0 0.01} \
        {osc_ok_low_us 0.3 0.002} {osc_idd_ua 500 1e-6}]
}

# ----------------------------------------------------------------------------
# oscstart bench
# ----------------------------------------------------------------------------

# One start at 5 MHz: 5 mV until grow, then over_level until settle, then
# 22 mV. Both changes sit on zero crossings. AMP_OK ends at ok_end, and
# the supply current is off until 10 ns after the event and 400 uA then.
proc write_start {folder name event grow settle over_level ok_end off} {
    global supply
    set times [helpers::time_grid 0.0 [expr {$event + 11e-6}] 2e-9]
    proc start_amplitude {time} [list expr \
        "\$time < $grow ? 5e-3 : (\$time < $settle ? $over_level : 22e-3)"]
    proc start_frequency {time} {return 5e6}
    set va [sine_wave $times start_amplitude start_frequency]
    set ok [lmap time $times {expr {$time < $settle ? 0.0 : $ok_end}}]
    set isup [lmap time $times {expr {$time < $event + 10e-9 ? $off : 400e-6}}]
    set count [llength $times]
    helpers::write_columns [file join $folder oscstart_$name.dat] \
        {time va ok supply isup start} \
        [list $times $va $ok [lrepeat $count $supply] $isup [lrepeat $count $event]]
}

# runs maps each start to grow, settle, overshoot level, final AMP_OK and
# off current
proc write_starts {name runs} {
    set folder [helpers::folder $name]
    write_log $folder
    foreach run {en4 en47 apart4 apart47} {
        set event [expr {[string match en* $run] ? 0.5e-6 : 50e-9}]
        write_start $folder $run $event {*}[dict get $runs $run]
    }
    return $folder
}

# At 5 MHz a peak comes a quarter period, 50 ns, after each change.
set start_answers {
    en4     {2.0e-6 3.0e-6 30e-3 1.8  30e-9}
    en47    {1.0e-6 1.0e-6 30e-3 1.7  50e-9}
    apart4  {1.0e-6 7.0e-6 30e-3 1.8  0.0}
    apart47 {0.0    4.0e-6 15e-3 1.75 0.0}
}

set start_reversed {
    en4     {2.0e-6 3.0e-6 30e-3 1.7  50e-9}
    en47    {1.0e-6 1.0e-6 30e-3 1.8  30e-9}
    apart4  {1.0e-6 7.0e-6 30e-3 1.75 0.0}
    apart47 {0.0    4.0e-6 15e-3 1.8  0.0}
}

# ----------------------------------------------------------------------------
# oscstep bench
# ----------------------------------------------------------------------------

# Steps at 6 and 26 us. Before the first the master runs at 6 MHz and
# 22 mV. After the down step it runs at 4 MHz, with 30 mV until 7.5 us and
# AMP_OK low from 6.2 to 8 us. After the up step it runs at 5 MHz and
# 21 mV, with 23.5 mV until 27.2 us and AMP_OK high throughout.
proc step_amplitude {time} {
    expr {$time < 6e-6 ? 22e-3 : ($time < 7.5e-6 ? 30e-3
          : ($time < 26e-6 ? 22e-3 : ($time < 27.2e-6 ? 23.5e-3 : 21e-3)))}
}

proc step_frequency {time} {
    expr {$time < 6e-6 ? 6e6 : ($time < 26e-6 ? 4e6 : 5e6)}
}

proc write_steps {name small_down small_up {ok_swap 0}} {
    global supply
    set folder [helpers::folder $name]
    write_log $folder
    set times [helpers::time_grid 0.0 46e-6 2e-9]
    set va [sine_wave $times step_amplitude step_frequency]
    set ok [lmap time $times {
        set low [expr {$ok_swap ? $time >= 26.2e-6 && $time < 28e-6
                       : $time >= 6.2e-6 && $time < 8e-6}]
        expr {$low ? 0.0 : $supply}}]
    set count [llength $times]
    helpers::write_columns [file join $folder oscstep.dat] {time va ok down up} \
        [list $times $va $ok [lrepeat $count 6e-6] [lrepeat $count 26e-6]]
    write_small_signal [file join $folder oscstep_down_ac.dat] $small_down
    write_small_signal [file join $folder oscstep_up_ac.dat] $small_up
    return $folder
}

# ============================================================================
# Known answers
# ============================================================================

test osc-1.1 {settled amplitudes, frequency error, AMP_OK and supply} -body {
    helpers::check [helpers::run osc.tcl [write_settled osc_settled $settled_answers]] \
        [settled_expected]
} -result {}

test osc-1.2 {the worst current and AMP_OK time in the other order} -body {
    helpers::check [helpers::run osc.tcl [write_settled osc_reversed $settled_reversed]] \
        [settled_expected]
} -result {}

# Each entry is the first peak after the last change, a quarter period
# later. An overshoot of 30 mV holds the entry back until it ends.
test osc-1.3 {start times, AMP_OK at the end and the off current} -body {
    helpers::check [helpers::run osc.tcl [write_starts osc_start $start_answers]] {
        {osc_start_en4_us 2.55 0.003} {osc_start_en47_us 0.55 0.003}
        {osc_start_apart4_us 7 0.003} {osc_start_apart47_us 4 0.003}
        {osc_start_ok_end_pct 94.444 0.01} {osc_off_na 50 1e-6}}
} -result {}

test osc-1.4 {the lowest AMP_OK and the worst off current in the other order} -body {
    helpers::check [helpers::run osc.tcl [write_starts osc_start_reversed $start_reversed]] {
        {osc_start_en4_us 2.55 0.003} {osc_start_en47_us 0.55 0.003}
        {osc_start_apart4_us 7 0.003} {osc_start_apart47_us 4 0.003}
        {osc_start_ok_end_pct 94.444 0.01} {osc_off_na 50 1e-6}}
} -result {}

# After the down step the count starts with AMP_OK back at 8 us and holds
# only 22 mV; the window from the step holds the 30 mV. After the up step
# the count starts 16 reference cycles (0.9775 us) late and holds the last
# two 23.5 mV peaks.
test osc-1.5 {step: AMP_OK timing, amplitude ranges and frequency errors} -body {
    helpers::check [helpers::run osc.tcl [write_steps osc_step 3.98e6 5.05e6]] {
        {osc_step_down_ok_fell 1 0} {osc_step_down_ok_back_us 2 0.003}
        {osc_step_down_amp_min_mv 22 0.01} {osc_step_down_amp_max_mv 22 0.01}
        {osc_step_down_ferr_pct 0.5025 0.01}
        {osc_step_down_amp_min_from_step_mv 22 0.01}
        {osc_step_down_amp_max_from_step_mv 30 0.01}
        {osc_step_down_ferr_from_step_pct 0.5025 0.01}
        {osc_step_up_ok_fell 0 0} {osc_step_up_ok_back_us 0 0}
        {osc_step_up_amp_min_mv 21 0.01} {osc_step_up_amp_max_mv 23.5 0.01}
        {osc_step_up_ferr_pct 0.9901 0.01}
        {osc_step_up_amp_min_from_step_mv 21 0.01}
        {osc_step_up_amp_max_from_step_mv 23.5 0.01}
        {osc_step_up_ferr_from_step_pct 0.9901 0.01}}
} -result {}

# With AMP_OK low after the up step instead, that count starts at 28 us,
# after the 23.5 mV peaks, and AMP_OK is last low at 27.998 us.
test osc-1.6 {AMP_OK low after the other step} -body {
    set figures [helpers::figures [helpers::run osc.tcl [write_steps osc_step_swap 3.98e6 5.05e6 1]]]
    lmap name {osc_step_down_ok_fell osc_step_down_amp_max_mv osc_step_up_ok_fell
               osc_step_up_ok_back_us osc_step_up_amp_max_mv} {
        format %.2f [dict get $figures $name]
    }
} -result {0.00 30.00 1.00 2.00 21.00}

# ============================================================================
# Bad input
# ============================================================================

test osc-2.1 {a missing small-signal run fails} -body {
    set folder [write_settled osc_missing $settled_answers]
    file delete [file join $folder osc_hi_min_ac.dat]
    helpers::failure [helpers::run osc.tcl $folder] "*missing data file*osc_hi_min_ac.dat*"
} -result failed

test osc-2.2 {a garbled row fails} -body {
    set folder [write_settled osc_garbled $settled_answers]
    helpers::replace_line [file join $folder osc_lo_max.dat] 200 " 1.99e-07 0.01 -0.02 1.8"
    helpers::failure [helpers::run osc.tcl $folder] "*line 200: 4 fields, expected 5*"
} -result failed

test osc-2.3 {a run that used the transient fallback fails} -body {
    set folder [write_settled osc_fallback $settled_answers]
    write_log $folder "Note: Transient op started"
    helpers::failure [helpers::run osc.tcl $folder] "*transient fallback*"
} -result failed

test osc-2.4 {a missing simulator log fails} -body {
    set folder [write_settled osc_no_log $settled_answers]
    file delete [file join $folder run.log]
    helpers::failure [helpers::run osc.tcl $folder] "*missing simulator log*"
} -result failed

# A start that never settles reads as the whole run after its event, which
# fails the row, and the other starts are still read.
test osc-1.7 {a start that ends outside the window reads as its whole run} -body {
    set folder [write_starts osc_no_entry $start_answers]
    write_start $folder apart47 50e-9 0.0 20e-6 30e-3 1.8 0.0
    set result [helpers::run osc.tcl $folder]
    list [helpers::check $result {
        {osc_start_en4_us 2.55 0.003} {osc_start_en47_us 0.55 0.003}
        {osc_start_apart4_us 7 0.003} {osc_start_apart47_us 11 0.003}
        {osc_start_ok_end_pct 0 0.01} {osc_off_na 50 1e-6}}] \
        [llength [helpers::notes $result "*amplitude 30 mV at the end, outside the window"]]
} -result {{} 1}

test osc-2.6 {a step run that ends early fails} -body {
    set folder [write_steps osc_short 3.98e6 5.05e6]
    set path [file join $folder oscstep.dat]
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 0 20000]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    helpers::failure [helpers::run osc.tcl $folder] "*data ends at*"
} -result failed

test osc-2.7 {a folder with no bench's data fails} -body {
    set folder [helpers::folder osc_empty]
    write_log $folder
    helpers::failure [helpers::run osc.tcl $folder] "*data of 0 osc benches*"
} -result failed

cleanupTests
