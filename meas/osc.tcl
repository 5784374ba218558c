# ----------------------------------------------------------------------------
# osc.tcl   amplitude, frequency and start of the master oscillator
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval osc {
    # amplitude window, peak differential
    variable window_low  20e-3
    variable window_high 25e-3

    # AMP_OK is read as high above this level
    variable logic_level 0.8

    # settled part of the osc bench
    variable settle_start 5e-6
    variable settle_stop  7e-6
    variable settings {lo_min lo_max hi_min hi_max}

    # Count of the tuning loop on its 16.368 MHz reference: a short window
    # of 256 cycles, started 16 cycles after a code step if AMP_OK is high
    # then, else when AMP_OK is back, and at 64 cycles at the latest
    variable reference    16.368e6
    variable count_cycles 256
    variable early_cycles 16
    variable late_cycles  64
}

# ============================================================================
# Waveform procedures
# ============================================================================

# Times at which the values cross zero upwards, by linear interpolation
proc osc::rising_crossings {times values} {
    set result {}
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $last_value < 0 && $value >= 0} {
            lappend result [expr {$last_time
                + (0.0 - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $result
}

# One {time peak} pair for every half cycle: the largest magnitude between
# two sign changes, with its time. The part before the first sign change
# and after the last one is left out.
proc osc::half_peaks {times values} {
    set result {}
    set sign 0
    set peak 0.0
    set peak_time 0.0
    set started 0
    foreach time $times value $values {
        set now [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
        if {$now != 0 && $sign != 0 && $now != $sign} {
            if {$started} {
                lappend result [list $peak_time $peak]
            }
            set started 1
            set peak 0.0
        }
        if {$now != 0} {
            set sign $now
        }
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
            set peak_time $time
        }
    }
    return $result
}

proc osc::peaks_between {peaks start stop} {
    set result {}
    foreach pair $peaks {
        lassign $pair time peak
        if {$time >= $start && $time <= $stop} {
            lappend result $peak
        }
    }
    return $result
}

# Mean half-cycle peak over [start, stop]
proc osc::amplitude {times values start stop what} {
    set peaks [peaks_between [half_peaks $times $values] $start $stop]
    if {[llength $peaks] < 4} {
        measure::fail "$what: [llength $peaks] half cycles between\
                       [format %.6g $start] and [format %.6g $stop] s, need 4"
    }
    return [measure::mean $peaks]
}

# Mean frequency over the whole cycles between start and stop
proc osc::frequency {times values start stop what} {
    set crossings {}
    foreach time [rising_crossings $times $values] {
        if {$time >= $start && $time <= $stop} {
            lappend crossings $time
        }
    }
    if {[llength $crossings] < 3} {
        measure::fail "$what: [llength $crossings] rising crossings between\
                       [format %.6g $start] and [format %.6g $stop] s, need 3"
    }
    return [expr {([llength $crossings] - 1)
                  / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Time from start until the half-cycle peaks stay inside the window: the
# first peak after the last one outside it. An amplitude that is outside
# the window at the end of the data gives the whole run after start, which
# is only a bound, with a note, so that the other starts are still read.
proc osc::entry_time {times values start what} {
    variable window_low
    variable window_high
    set entry ""
    set last ""
    foreach pair [half_peaks $times $values] {
        lassign $pair time peak
        if {$time < $start} {
            continue
        }
        set last $peak
        if {$peak < $window_low || $peak > $window_high} {
            set entry ""
        } elseif {$entry eq ""} {
            set entry $time
        }
    }
    if {$entry ne ""} {
        return [expr {$entry - $start}]
    }
    if {$last eq ""} {
        measure::note "$what: no oscillation after [format %.6g $start] s"
    } else {
        measure::note "$what: amplitude [format %.4g [expr {$last * 1e3}]] mV\
                       at the end, outside the window"
    }
    return [expr {[lindex $times end] - $start}]
}

# Time in [start, stop] during which a logic signal is low
proc osc::low_time {times values start stop} {
    variable logic_level
    set total 0.0
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $time > $start && $last_time < $stop} {
            set from [expr {max($last_time, $start)}]
            set to [expr {min($time, $stop)}]
            if {$last_value < $logic_level} {
                set total [expr {$total + $to - $from}]
            }
        }
        set last_time $time
        set last_value $value
    }
    return $total
}

# Time after start at which a logic signal is high for good, 0 when it
# never went low
proc osc::back_time {times values start stop} {
    variable logic_level
    set back $start
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && $value < $logic_level} {
            set back $time
        }
    }
    return [expr {$back - $start}]
}

# Time-weighted mean over [start, stop] of a run with uneven steps
proc osc::time_mean {times values start stop what} {
    set area 0.0
    set span 0.0
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $time > $start && $last_time < $stop} {
            set from [expr {max($last_time, $start)}]
            set to [expr {min($time, $stop)}]
            set area [expr {$area + 0.5 * ($value + $last_value) * ($to - $from)}]
            set span [expr {$span + $to - $from}]
        }
        set last_time $time
        set last_value $value
    }
    if {$span < 0.5 * ($stop - $start)} {
        measure::fail "$what: too few samples between [format %.6g $start]\
                       and [format %.6g $stop] s"
    }
    return [expr {$area / $span}]
}

# Gm / (2 pi C) from a small-signal sweep of -vA / vB at node B, read at the
# given frequency by linear interpolation of frequency / Im(-vA / vB)
proc osc::small_signal {path frequency} {
    set table [measure::read_table $path {fr rr ri} 2]
    set probes [measure::column $table fr]
    set imaginary [measure::column $table ri]
    set estimates {}
    foreach probe $probes value $imaginary {
        if {$probe <= 0 || $value <= 0} {
            measure::fail "$path: no integrator response at $probe Hz"
        }
        lappend estimates [expr {$probe / $value}]
    }
    set last_probe ""
    foreach probe $probes estimate $estimates {
        if {$last_probe ne "" && $probe <= $last_probe} {
            measure::fail "$path: frequencies do not rise at $probe Hz"
        }
        if {$last_probe ne "" && $frequency >= $last_probe && $frequency <= $probe} {
            return [expr {$last_estimate + ($estimate - $last_estimate)
                          * ($frequency - $last_probe) / ($probe - $last_probe)}]
        }
        set last_probe $probe
        set last_estimate $estimate
    }
    measure::fail "$path: [format %.6g $frequency] Hz lies outside the sweep\
                   [format %.6g [lindex $probes 0]] to [format %.6g [lindex $probes end]] Hz"
}

# ngspice's transient fallback can leave a latch undecided, so a run whose
# log shows it is refused
proc osc::check_log {folder} {
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        measure::fail "missing simulator log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {transient op} $text]} {
        measure::fail "$path: an operating point used the transient fallback"
    }
}

proc osc::read_wave {path names} {
    set table [measure::read_table $path [concat time $names] 16]
    set result [list [measure::column $table time]]
    foreach name $names {
        lappend result [measure::column $table $name]
    }
    return $result
}

proc osc::check_span {times stop path} {
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        measure::fail "$path: data ends at [lindex $times end] s, before\
                       [format %.6g $stop] s"
    }
}

# ============================================================================
# Benches
# ============================================================================

# osc bench: amplitude and frequency error at each range end, AMP_OK over
# the settled part, the master's own supply current
proc osc::settled {folder} {
    variable settle_start
    variable settle_stop
    variable settings
    set worst_low 0.0
    set worst_current 0.0
    foreach name $settings {
        set path [file join $folder osc_$name.dat]
        lassign [read_wave $path {va vb ok isup}] times va vb ok isup
        check_span $times $settle_stop $path
        set amplitude [amplitude $times $va $settle_start $settle_stop $path]
        set frequency [frequency $times $va $settle_start $settle_stop $path]
        set small [small_signal [file join $folder osc_${name}_ac.dat] $frequency]

        measure::note [format "%s: f_osc %.6g MHz, Gm/(2 pi C) %.6g MHz" \
                           $name [expr {$frequency / 1e6}] [expr {$small / 1e6}]]
        measure::figure osc_amp_${name}_mv [expr {$amplitude * 1e3}]
        measure::figure osc_freq_err_${name}_pct [expr {abs($frequency / $small - 1.0) * 100}]

        set low [low_time $times $ok $settle_start $settle_stop]
        set worst_low [expr {max($worst_low, $low)}]
        set current [time_mean $times $isup $settle_start $settle_stop $path]
        set worst_current [expr {max($worst_current, $current)}]
    }
    measure::figure osc_ok_low_us [expr {$worst_low * 1e6}]
    measure::figure osc_idd_ua [expr {$worst_current * 1e6}]
}

# oscstart bench: start times, AMP_OK at the end, and the master's supply
# current with EN low
proc osc::start {folder} {
    set lowest_share ""
    set worst_off 0.0
    foreach name {en4 en47 apart4 apart47} {
        set path [file join $folder oscstart_$name.dat]
        lassign [read_wave $path {va ok supply isup start}] times va ok supply isup marks
        set event [lindex $marks 0]
        set time [entry_time $times $va $event $path]
        measure::figure osc_start_${name}_us [expr {$time * 1e6}]

        set stop [lindex $times end]
        foreach time $times level $ok rail $supply {
            if {$time >= $stop - 1e-6} {
                set share [expr {$level / $rail}]
                if {$lowest_share eq "" || $share < $lowest_share} {
                    set lowest_share $share
                }
            }
        }

        # EN is low from the operating point until the event
        if {[string match en* $name]} {
            set off [time_mean $times $isup [expr {$event / 2}] $event $path]
            set worst_off [expr {max($worst_off, abs($off))}]
        }
    }
    measure::figure osc_start_ok_end_pct [expr {$lowest_share * 100}]
    measure::figure osc_off_na [expr {$worst_off * 1e9}]
}

# Amplitude range and frequency over [start, stop]
proc osc::window {times va peaks start stop path what} {
    set inside [peaks_between $peaks $start $stop]
    if {[llength $inside] < 4} {
        measure::fail "$path: [llength $inside] half cycles in the $what"
    }
    return [list [tcl::mathfunc::min {*}$inside] [tcl::mathfunc::max {*}$inside] \
                [frequency $times $va $start $stop $path]]
}

# oscstep bench: AMP_OK, amplitude range and frequency error over the count
# window that follows each step, and over the same length straight after
# the step
proc osc::step {folder} {
    variable reference
    variable count_cycles
    variable early_cycles
    variable late_cycles
    set length [expr {$count_cycles / $reference}]
    set early [expr {$early_cycles / $reference}]
    set late [expr {$late_cycles / $reference}]

    set path [file join $folder oscstep.dat]
    lassign [read_wave $path {va ok down up}] times va ok downs ups
    set peaks [half_peaks $times $va]
    foreach name {down up} step [list [lindex $downs 0] [lindex $ups 0]] {
        set stop [expr {$step + $late + $length}]
        check_span $times $stop $path
        set small [small_signal [file join $folder oscstep_${name}_ac.dat] \
                       [frequency $times $va [expr {$stop - 2e-6}] $stop $path]]

        set fell [expr {[low_time $times $ok $step $stop] > 0}]
        set back [back_time $times $ok $step $stop]
        set count [expr {$step + min($late, max($early, $back))}]

        lassign [window $times $va $peaks $count [expr {$count + $length}] \
                     $path "count window after the $name step"] low high frequency
        measure::figure osc_step_${name}_ok_fell $fell
        measure::figure osc_step_${name}_ok_back_us [expr {$back * 1e6}]
        measure::figure osc_step_${name}_amp_min_mv [expr {$low * 1e3}]
        measure::figure osc_step_${name}_amp_max_mv [expr {$high * 1e3}]
        measure::figure osc_step_${name}_ferr_pct [expr {abs($frequency / $small - 1.0) * 100}]

        lassign [window $times $va $peaks $step [expr {$step + $length}] \
                     $path "window from the $name step"] low high frequency
        measure::figure osc_step_${name}_amp_min_from_step_mv [expr {$low * 1e3}]
        measure::figure osc_step_${name}_amp_max_from_step_mv [expr {$high * 1e3}]
        measure::figure osc_step_${name}_ferr_from_step_pct \
            [expr {abs($frequency / $small - 1.0) * 100}]
    }
}

# ============================================================================
# Main
# ============================================================================

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::main {
        set folder [measure::run_folder]
        osc::check_log $folder
        set kinds {}
        if {[file exists [file join $folder osc_lo_min.dat]]} { lappend kinds settled }
        if {[file exists [file join $folder oscstart_en4.dat]]} { lappend kinds start }
        if {[file exists [file join $folder oscstep.dat]]} { lappend kinds step }
        if {[llength $kinds] != 1} {
            measure::fail "$folder holds the data of [llength $kinds] osc benches, expected 1"
        }
        osc::[lindex $kinds 0] $folder
    }
}
