# ----------------------------------------------------------------------------
# model_response.tcl   cut-off of the model from its step response
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model_response {
    # reference point, as the ac bench's first point
    variable reference_hz 10e3
    variable drop_db      3.0

    # coarse search grid, then bisection in log-frequency
    variable grid_low_hz  0.5e6
    variable grid_high_hz 200e6
    variable grid_points  40
    variable bisections   30

    # share of the record at its end that must have settled, and to what
    variable tail_share   0.1
    variable settled      1e-4
}

# Step response, normalised to a unit step, on a uniform grid that starts at
# the step. Returns {step values}.
proc model_response::read_step {path} {
    variable tail_share
    variable settled
    set table [measure::read_table $path {time vout} 16]
    set times [measure::column $table time]
    set values [measure::column $table vout]
    set step [measure::uniform_step $times $path]
    if {abs([lindex $times 0]) > 1e-3 * $step} {
        measure::fail "$path: the record must start at the step (t = 0)"
    }

    # The transform is cut off at the record's end, so the response must
    # have come to rest by then.
    set final [lindex $values end]
    if {abs($final) < 1e-3} {
        measure::fail "$path: the step response ends at [format %.3g $final], the model passes no signal"
    }
    set count [llength $values]
    set first [expr {int((1.0 - $tail_share) * $count)}]
    foreach value [lrange $values $first end] {
        if {abs($value - $final) > $settled * abs($final)} {
            measure::fail "$path: the step response has not settled within\
                           [format %.3g [expr {$settled * 100}]] % over the last\
                           [format %.0f [expr {$tail_share * 100}]] % of the record"
        }
    }
    return [list $step $values]
}

# Magnitude of the transfer at one frequency: the Fourier sum of the
# sample-to-sample increments of the unit step response
proc model_response::gain {step values frequency} {
    set angle [expr {-2.0 * $measure::pi * $frequency * $step}]
    set turn_re [expr {cos($angle)}]
    set turn_im [expr {sin($angle)}]
    set phase_re 1.0
    set phase_im 0.0
    set sum_re 0.0
    set sum_im 0.0
    set previous 0.0
    foreach value $values {
        set increment [expr {$value - $previous}]
        set sum_re [expr {$sum_re + $increment * $phase_re}]
        set sum_im [expr {$sum_im + $increment * $phase_im}]
        set next_re [expr {$phase_re * $turn_re - $phase_im * $turn_im}]
        set phase_im [expr {$phase_re * $turn_im + $phase_im * $turn_re}]
        set phase_re $next_re
        set previous $value
    }
    return [expr {hypot($sum_re, $sum_im)}]
}

proc model_response::gain_db {step values frequency} {
    set magnitude [gain $step $values $frequency]
    if {!($magnitude > 0.0)} {
        measure::fail "transfer magnitude is zero at [format %.6g $frequency] Hz"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# First frequency at which the gain falls drop_db below its value at the
# reference frequency. Returns {cutoff reference_db}.
proc model_response::cutoff {step values} {
    variable reference_hz
    variable drop_db
    variable grid_low_hz
    variable grid_high_hz
    variable grid_points
    variable bisections

    set reference [gain_db $step $values $reference_hz]
    set level [expr {$reference - $drop_db}]
    set ratio [expr {pow($grid_high_hz / $grid_low_hz, 1.0 / $grid_points)}]
    set low $grid_low_hz
    if {[gain_db $step $values $low] <= $level} {
        measure::fail "gain is already $drop_db dB down at [format %.6g $low] Hz"
    }
    set high ""
    for {set index 1} {$index <= $grid_points} {incr index} {
        set frequency [expr {$grid_low_hz * pow($ratio, $index)}]
        if {[gain_db $step $values $frequency] <= $level} {
            set high $frequency
            break
        }
        set low $frequency
    }
    if {$high eq ""} {
        measure::fail "gain never falls $drop_db dB below its reference up to\
                       [format %.6g $grid_high_hz] Hz"
    }
    for {set index 0} {$index < $bisections} {incr index} {
        set middle [expr {sqrt($low * $high)}]
        if {[gain_db $step $values $middle] > $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {sqrt($low * $high)}] $reference]
}

proc model_response::step_cutoff {path} {
    lassign [read_step $path] step values
    return [cutoff $step $values]
}
