# ----------------------------------------------------------------------------
# latch.test   tests of meas/latch.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set runs {hi_max_a hi_max_b hi_max_a_p50 hi_max_b_p50 hi_max_a_m50 hi_max_b_m50 lo_min_a lo_min_b}

# ============================================================================
# Synthetic releases
# ============================================================================

# Node 2 starts 0.5 V above the input common mode of 0.97 V and decays with
# tau; the other nodes sit at the common mode. A stuck run holds node 2
# there; a differential offset puts dm3 at that value at the end.
proc write_release {path tau {stuck 0} {dm_end 0.0}} {
    set times [helpers::time_grid 0.0 30e-6 20e-9]
    set columns {}
    foreach name {cm1 cm2 cm3 cm4 dm1 dm2 dm3 dm4 vcmi} {
        dict set columns $name {}
    }
    foreach time $times {
        set excess [expr {$stuck ? 0.5 : 0.5 * exp(-$time / $tau)}]
        dict lappend columns cm1 0.97
        dict lappend columns cm2 [expr {0.97 + $excess}]
        dict lappend columns cm3 0.97
        dict lappend columns cm4 0.97
        dict lappend columns dm1 0.0
        dict lappend columns dm2 0.0
        dict lappend columns dm3 [expr {$dm_end * (1.0 - exp(-$time / 1e-6))}]
        dict lappend columns dm4 0.0
        dict lappend columns vcmi 0.97
    }
    helpers::write_columns $path [concat time [dict keys $columns]] \
        [concat [list $times] [dict values $columns]]
}

# Every run with its own tau in microseconds
proc write_runs {folder taus} {
    global runs
    foreach run $runs tau $taus {
        write_release [file join $folder latch_$run.dat] [expr {$tau * 1e-6}]
    }
    return $folder
}

# 0.5 exp(-t/tau) falls to 10 mV at tau ln 50; the last sample above the
# band lies one step of 20 ns before that, at most
proc release_us {tau} {
    set exact [expr {$tau * log(50.0)}]
    return [expr {floor($exact / 0.02) * 0.02}]
}

proc expected_releases {taus} {
    global runs
    set expected {}
    set worst 0.0
    foreach run $runs tau $taus {
        set release [release_us $tau]
        lappend expected [list latch_${run}_us $release 1e-6]
        set worst [expr {max($worst, $release)}]
    }
    lappend expected [list latch_settle_us $worst 1e-6]
    return $expected
}

# ============================================================================
# Known answers
# ============================================================================

test latch-1.1 {release times of eight decays, the slowest last} -body {
    set taus {0.2 0.3 0.2 0.4 0.3 0.5 0.2 2.0}
    helpers::check [helpers::run latch.tcl \
        [write_runs [helpers::folder latch_last] $taus]] [expected_releases $taus]
} -result {}

test latch-1.2 {the slowest run first} -body {
    set taus {2.0 0.3 0.2 0.4 0.3 0.5 0.2 0.3}
    helpers::check [helpers::run latch.tcl \
        [write_runs [helpers::folder latch_first] $taus]] [expected_releases $taus]
} -result {}

test latch-1.3 {a tau of 1 us settles at 3.9 us, not at half or twice that} -body {
    # 1 us ln 50 = 3.912 us
    set folder [write_runs [helpers::folder latch_hand] {1 1 1 1 1 1 1 1}]
    set figures [helpers::figures [helpers::run latch.tcl $folder]]
    expr {abs([dict get $figures latch_settle_us] - 3.9) < 0.02}
} -result 1

test latch-1.4 {a run held latched reads as the whole 30 us run} -body {
    set folder [write_runs [helpers::folder latch_stuck] {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}]
    write_release [file join $folder latch_hi_max_b_m50.dat] 1e-6 1
    set result [helpers::run latch.tcl $folder]
    set figures [helpers::figures $result]
    list [dict get $figures latch_hi_max_b_m50_us] [dict get $figures latch_settle_us] \
         [llength [helpers::notes $result "*latch_hi_max_b_m50.dat: latched*cm2 +0.500 V*"]]
} -result {30 30 1}

test latch-1.5 {a differential offset left at the end counts as latched} -body {
    set folder [write_runs [helpers::folder latch_offset] {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}]
    write_release [file join $folder latch_lo_min_a.dat] 0.2e-6 0 -0.05
    set result [helpers::run latch.tcl $folder]
    list [dict get [helpers::figures $result] latch_lo_min_a_us] \
         [llength [helpers::notes $result "*latch_lo_min_a.dat: latched*dm3 -0.050 V*"]]
} -result {30 1}

test latch-1.6 {a run still moving in its last 5 us reads as the whole run} -body {
    # tau 8.5 us leaves the node outside 10 mV of its end value until 25.6 us
    set folder [write_runs [helpers::folder latch_slow] {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}]
    write_release [file join $folder latch_hi_max_a.dat] 8.5e-6
    dict get [helpers::figures [helpers::run latch.tcl $folder]] latch_hi_max_a_us
} -result 30

# ============================================================================
# Bad input
# ============================================================================

test latch-2.1 {a missing run fails} -body {
    set folder [write_runs [helpers::folder latch_missing] {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}]
    file delete [file join $folder latch_lo_min_b.dat]
    helpers::failure [helpers::run latch.tcl $folder] "*missing data file*latch_lo_min_b.dat*"
} -result failed

test latch-2.2 {a missing column fails} -body {
    set folder [write_runs [helpers::folder latch_column] {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}]
    helpers::replace_line [file join $folder latch_hi_max_a.dat] 1 \
        " time cm1 cm2 cm3 cm4 dm1 dm2 dm3 dm4 vcm"
    helpers::failure [helpers::run latch.tcl $folder] "*column 'vcmi' missing*"
} -result failed

test latch-2.3 {a text field fails} -body {
    set folder [write_runs [helpers::folder latch_text] {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}]
    helpers::replace_line [file join $folder latch_hi_max_b.dat] 20 \
        " 3.8e-07 0.97 abc 0.97 0.97 0 0 0 0 0.97"
    helpers::failure [helpers::run latch.tcl $folder] "*line 20*not a number*"
} -result failed

cleanupTests
