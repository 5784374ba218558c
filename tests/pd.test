# ----------------------------------------------------------------------------
# pd.test   tests of meas/pd.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Synthetic power-down runs
# ============================================================================

# PD high from 2 to 10 us, data to 20 us every 5 ns. The supply current is
# 2 mA in operation and idd in power-down, with a 1 mA spike that decays in
# 0.1 us. After the falling edge vcm returns as 0.9 (1 - exp(-t/tau_cm)) and
# the 1 MHz tone of 50 mV comes back whole at tone_delay.
proc write_pd {folder run idd tau_cm tone_delay {edges {2e-6 10e-6}}} {
    global helpers::pi
    lassign $edges rise fall
    set times [helpers::time_grid 0.0 20e-6 5e-9]
    set columns {{} {} {} {}}
    foreach time $times {
        set high [expr {$time >= $rise && $time < $fall}]
        if {[llength $edges] > 2 && $time >= [lindex $edges 2]} {
            set high 1
        }
        set tone [expr {0.05 * sin(2.0 * $pi * 1e6 * $time)}]
        if {$time < $rise} {
            set values [list $tone 0.9 0.0 2e-3]
        } elseif {$high} {
            set spike [expr {1e-3 * exp(-($time - $rise) / 0.1e-6)}]
            set values [list 0.0 0.0 1.8 [expr {$idd + $spike}]]
        } else {
            set since [expr {$time - $fall}]
            set level [expr {0.9 * (1.0 - exp(-$since / $tau_cm))}]
            if {$since < $tone_delay - 1e-12} {
                set tone 0.0
            }
            set values [list $tone $level 0.0 2e-3]
        }
        foreach index {0 1 2 3} value $values {
            lset columns $index [concat [lindex $columns $index] [list $value]]
        }
    }
    helpers::write_columns [file join $folder pd_$run.dat] {time vout vcm vpd idd} \
        [concat [list $times] $columns]
}

proc write_runs {folder settings} {
    foreach run {working latch_a latch_b} setting $settings {
        write_pd $folder $run {*}$setting
    }
    return $folder
}

# ============================================================================
# Known answers
# ============================================================================

test pd-1.1 {tone back at 3 us after the edge reads 3.9 us, idd 0.5 uA} -body {
    # The last window off the final gain starts 2.9 us after the edge.
    set folder [write_runs [helpers::folder pd_tone] {
        {0.5e-6 0.1e-6 3e-6} {0.5e-6 0.1e-6 3e-6} {0.5e-6 0.1e-6 3e-6}}]
    helpers::check [helpers::run pd.tcl $folder] {
        {idd_working_ua 0.5 1e-6} {wake_working_us 3.9 1e-6}
        {idd_latch_a_ua 0.5 1e-6} {wake_latch_a_us 3.9 1e-6}
        {idd_latch_b_ua 0.5 1e-6} {wake_latch_b_us 3.9 1e-6}
        {pd_idd_ua 0.5 1e-6} {wake_us 3.9 1e-6}}
} -result {}

test pd-1.2 {common mode settles last, 0.5 us times ln 90} -body {
    set folder [write_runs [helpers::folder pd_cm] {
        {0.5e-6 0.5e-6 0.0} {0.5e-6 0.5e-6 0.0} {0.5e-6 0.5e-6 0.0}}]
    set expected [expr {0.5 * log(90.0)}]
    helpers::check [helpers::run pd.tcl $folder] [list \
        {idd_working_ua 0.5 1e-6} [list wake_working_us $expected 0.01] \
        {idd_latch_a_ua 0.5 1e-6} [list wake_latch_a_us $expected 0.01] \
        {idd_latch_b_ua 0.5 1e-6} [list wake_latch_b_us $expected 0.01] \
        {pd_idd_ua 0.5 1e-6} [list wake_us $expected 0.01]]
} -result {}

test pd-1.3 {the worst run is picked, unequal runs in one order} -body {
    set folder [write_runs [helpers::folder pd_order_a] {
        {0.5e-6 0.1e-6 1e-6} {2e-6 0.1e-6 3e-6} {1e-6 0.1e-6 2e-6}}]
    helpers::check [helpers::run pd.tcl $folder] {
        {idd_working_ua 0.5 1e-6} {wake_working_us 1.9 1e-6}
        {idd_latch_a_ua 2.0 1e-6} {wake_latch_a_us 3.9 1e-6}
        {idd_latch_b_ua 1.0 1e-6} {wake_latch_b_us 2.9 1e-6}
        {pd_idd_ua 2.0 1e-6} {wake_us 3.9 1e-6}}
} -result {}

test pd-1.4 {the worst run is picked, unequal runs in the other order} -body {
    set folder [write_runs [helpers::folder pd_order_b] {
        {2e-6 0.1e-6 3e-6} {1e-6 0.1e-6 2e-6} {0.5e-6 0.1e-6 1e-6}}]
    helpers::check [helpers::run pd.tcl $folder] {
        {idd_working_ua 2.0 1e-6} {wake_working_us 3.9 1e-6}
        {idd_latch_a_ua 1.0 1e-6} {wake_latch_a_us 2.9 1e-6}
        {idd_latch_b_ua 0.5 1e-6} {wake_latch_b_us 1.9 1e-6}
        {pd_idd_ua 2.0 1e-6} {wake_us 3.9 1e-6}}
} -result {}

# ============================================================================
# Bad input
# ============================================================================

test pd-2.1 {a missing run fails} -body {
    set folder [helpers::folder pd_missing]
    write_pd $folder working 0.5e-6 0.1e-6 1e-6
    write_pd $folder latch_a 0.5e-6 0.1e-6 1e-6
    helpers::failure [helpers::run pd.tcl $folder] "*missing data file*pd_latch_b.dat*"
} -result failed

test pd-2.2 {a garbled row fails} -body {
    set folder [write_runs [helpers::folder pd_garbled] {
        {0.5e-6 0.1e-6 1e-6} {0.5e-6 0.1e-6 1e-6} {0.5e-6 0.1e-6 1e-6}}]
    helpers::replace_line [file join $folder pd_latch_a.dat] 500 " 2.49500000e-06 0.01"
    helpers::failure [helpers::run pd.tcl $folder] "*line 500: 2 fields, expected 5*"
} -result failed

test pd-2.3 {PD that rises again fails} -body {
    set folder [write_runs [helpers::folder pd_three_edges] {
        {0.5e-6 0.1e-6 1e-6} {0.5e-6 0.1e-6 1e-6 {2e-6 10e-6 15e-6}}
        {0.5e-6 0.1e-6 1e-6}}]
    helpers::failure [helpers::run pd.tcl $folder] "*flag changes 3 times*"
} -result failed

test pd-2.4 {a tone still late within the last 2 us fails} -body {
    set folder [write_runs [helpers::folder pd_undecided] {
        {0.5e-6 0.1e-6 1e-6} {0.5e-6 0.1e-6 8.5e-6} {0.5e-6 0.1e-6 1e-6}}]
    helpers::failure [helpers::run pd.tcl $folder] "*still unsettled*"
} -result failed

cleanupTests
