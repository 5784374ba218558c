# ----------------------------------------------------------------------------
# dac.tcl   tuning DAC law, steps, output resistance and off current
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set last_code    2047
set step_floor   5e-6
set rout_codes   {0 1023 1024 2047}
set rout_volts   {0.5 1.0}
set off_codes    {0 2047}

# First code of each sweep and its number of codes: the two lowest and the
# two highest segments whole, and four codes around every upper step in
# between
set sweeps {0 256 1792 256}
foreach step {2 3 4 5 6 7 8 9 10 11 12 13 14} {
    lappend sweeps [expr {128 * $step - 2}] 4
}

# Codes that two sweeps share must agree to this share of a step
set overlap_lsb  0.1

# ============================================================================
# Code sweeps
# ============================================================================

# Output current by code, from every sweep, each checked to hold its codes
# in order. Returns a dict of code to current.
proc read_sweeps {folder} {
    global sweeps
    set currents {}
    set shared {}
    foreach {first count} $sweeps {
        set path [file join $folder dac_codes_$first.dat]
        set table [measure::read_table $path {code iout} 2]
        if {[dict get $table rows] != $count} {
            measure::fail "$path: [dict get $table rows] codes, expected $count"
        }
        set expected $first
        foreach code [measure::column $table code] \
                current [measure::column $table iout] {
            if {abs($code - $expected) > 1e-6} {
                measure::fail "$path: code [format %.6g $code] where\
                               $expected was expected"
            }
            if {[dict exists $currents $expected]} {
                lappend shared $expected $current
            } else {
                dict set currents $expected $current
            }
            incr expected
        }
    }
    return [list $currents $shared]
}

# Steps that the sweeps must hold: every step of the two lowest and the two
# highest segments, and the steps into and out of every upper transition
proc required_steps {} {
    set codes {}
    for {set code 1} {$code < 256} {incr code} { lappend codes $code }
    for {set code 1793} {$code < 2048} {incr code} { lappend codes $code }
    for {set segment 1} {$segment < 16} {incr segment} {
        lappend codes [expr {128 * $segment}] [expr {128 * $segment + 1}]
    }
    return [lsort -integer -unique $codes]
}

# Figures of the law: floor, full scale, mean LSB, and the steps, the
# largest as a share of the output at codes from the step floor up
proc law_figures {currents} {
    global step_floor last_code
    foreach code [list 0 $last_code] {
        if {![dict exists $currents $code]} {
            measure::fail "no current at code $code"
        }
    }
    set floor [dict get $currents 0]
    set full  [dict get $currents $last_code]
    set lsb [expr {($full - $floor) / $last_code}]
    if {$floor <= 0 || $lsb <= 0} {
        measure::fail "floor [format %.6g $floor] A and mean LSB\
                       [format %.6g $lsb] A must both be positive"
    }

    set least ""
    set most ""
    set share ""
    foreach code [required_steps] {
        set below [expr {$code - 1}]
        foreach needed [list $below $code] {
            if {![dict exists $currents $needed]} {
                measure::fail "no current at code $needed"
            }
        }
        set current [dict get $currents $code]
        set step [expr {$current - [dict get $currents $below]}]
        if {$least eq "" || $step < $least} { set least $step }
        if {$most eq "" || $step > $most} { set most $step }
        if {$current >= $step_floor} {
            set ratio [expr {$step / $current}]
            if {$share eq "" || $ratio > $share} { set share $ratio }
        }
    }
    if {$share eq ""} {
        measure::fail "no code reaches [format %.3g $step_floor] A"
    }
    return [list $floor $full $lsb $least $most $share]
}

# Codes that two sweeps share, checked to agree
proc check_shared {currents shared lsb} {
    global overlap_lsb
    foreach {code current} $shared {
        set first [dict get $currents $code]
        if {abs($current - $first) > $overlap_lsb * $lsb} {
            measure::fail "code $code reads [format %.6g $first] A and\
                           [format %.6g $current] A in two sweeps"
        }
    }
}

# ============================================================================
# Output resistance and off current
# ============================================================================

# Largest change of the output current between the two forced voltages, as
# a share of the mean of the two
proc rout_shift {path} {
    global rout_codes rout_volts
    set table [measure::read_table $path {code vout iout} 1]
    set found {}
    foreach code [measure::column $table code] volts [measure::column $table vout] \
            current [measure::column $table iout] {
        dict set found [format "%d %.3f" [expr {round($code)}] $volts] $current
    }
    set worst 0.0
    foreach code $rout_codes {
        set pair {}
        foreach volts $rout_volts {
            set key [format "%d %.3f" $code $volts]
            if {![dict exists $found $key]} {
                measure::fail "$path: no point at code $code and $volts V"
            }
            lappend pair [dict get $found $key]
        }
        lassign $pair low high
        set mean [expr {($low + $high) / 2.0}]
        if {$mean <= 0} {
            measure::fail "$path: no output current at code $code"
        }
        set worst [expr {max($worst, abs($high - $low) / $mean)}]
    }
    return $worst
}

# Mean output and supply current over the second half of an off run
proc off_currents {path} {
    set table [measure::read_table $path {time iout idd} 10]
    measure::check_times [measure::column $table time] $path
    set times [measure::column $table time]
    set half [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]
    set outputs {}
    set supplies {}
    foreach time $times output [measure::column $table iout] \
            supply [measure::column $table idd] {
        if {$time >= $half} {
            lappend outputs $output
            lappend supplies $supply
        }
    }
    return [list [measure::mean $outputs] [measure::mean $supplies]]
}

measure::main {
    global off_codes
    set folder [measure::run_folder]

    lassign [read_sweeps $folder] currents shared
    lassign [law_figures $currents] floor full lsb least most share
    check_shared $currents $shared $lsb
    measure::note "[llength [required_steps]] steps, [dict size $currents] codes"
    measure::figure dac_floor_ua        [expr {$floor * 1e6}]
    measure::figure dac_full_scale_ua   [expr {$full * 1e6}]
    measure::figure dac_lsb_na          [expr {$lsb * 1e9}]
    measure::figure dac_step_max_pct    [expr {100.0 * $share}]
    measure::figure dac_step_max_lsb    [expr {$most / $lsb}]
    measure::figure dac_step_min_lsb    [expr {$least / $lsb}]

    set shift [rout_shift [file join $folder dac_rout.dat]]
    measure::figure dac_rout_shift_pct  [expr {100.0 * $shift}]

    set output 0.0
    set supply 0.0
    foreach code $off_codes {
        lassign [off_currents [file join $folder dac_off_$code.dat]] off idd
        set output [expr {max($output, abs($off))}]
        set supply [expr {max($supply, abs($idd))}]
    }
    measure::figure dac_off_na          [expr {$output * 1e9}]
    measure::figure dac_off_idd_na      [expr {$supply * 1e9}]
}
