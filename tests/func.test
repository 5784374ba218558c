# ----------------------------------------------------------------------------
# func.test   tests of meas/func.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Synthetic run across the RANGE edge
# ============================================================================

# Input tones of 50 mV at 1 MHz and 30 mV at 40 MHz.  The gains switch at
# the edge, and the output CM carries a bump of known height after it.
# Glitches outside the CM windows must not count: one 40 mV glitch at
# edge - 0.8 us and one 30 mV glitch at edge + 3.5 us.
set input_pass   0.05
set input_reject 0.03

proc bump {time start height width} {
    if {$time < $start} {
        return 0.0
    }
    set x [expr {($time - $start) / $width}]
    return [expr {$height * $x * exp(1.0 - $x)}]
}

proc glitch {time center height} {
    return [expr {$height * exp(-((($time - $center) / 20e-9) ** 2))}]
}

# Folding cascodes: rest currents differ by column and by range, and the
# currents ripple down to 80 % of the rest of the range in effect, with one
# column pulled down in a V to its least share on each side of the edge.
set fold_columns {}
foreach cell {xg1 xg2 xg3 xg4 xg5} {
    foreach device {pcp pcn} {
        lappend fold_columns ${cell}_$device
    }
}
set fold_dips {
    lo {xg2_pcn 0.52 3.5e-6}
    hi {xg4_pcp 0.61 7.2e-6}
}

# A deeper dip on another column 0.2 us after the RANGE edge, inside the
# 1 us that the branch figure leaves out and the edge figure reads
set fold_edge_dip {xg1_pcp 0.31 0.2e-6}

proc fold_rest {range name} {
    global fold_columns
    set index [lsearch $fold_columns $name]
    if {$range eq "lo"} {
        return [expr {14e-6 + 0.2e-6 * $index}]
    }
    return [expr {18e-6 + 0.3e-6 * $index}]
}

proc write_fold {folder edge stop} {
    global fold_columns fold_dips fold_edge_dip fold_least helpers::pi
    set fold_least {}
    foreach range {lo hi} {
        set columns [list 0.0]
        foreach name $fold_columns {
            lappend columns [fold_rest $range $name]
        }
        helpers::write_columns [file join $folder fold_rest_${range}.dat] \
            [linsert $fold_columns 0 point] $columns
    }
    set times [helpers::time_grid 2e-6 $stop 2e-9]
    set columns [list $times]
    set index 0
    foreach name $fold_columns {
        set values {}
        foreach time $times {
            set range [expr {$time < $edge ? "lo" : "hi"}]
            set share [expr {0.8 + 0.1 * (1.0 + sin(2.0 * $pi * 1e6 * $time + 0.4 * $index))}]
            lassign [dict get $fold_dips $range] worst least center
            if {$name eq $worst} {
                set share [expr {min($share, $least + 2e8 * abs($time - $center))}]
            }
            lassign $fold_edge_dip edge_worst edge_least edge_delay
            if {$name eq $edge_worst && $time >= $edge} {
                set share [expr {min($share, $edge_least
                                     + 2e9 * abs($time - $edge - $edge_delay))}]
            }
            set span [expr {$time < $edge ? "lo"
                            : ($time < $edge + 1e-6 ? "edge" : "hi")}]
            if {![dict exists $fold_least $span] || $share < [dict get $fold_least $span]} {
                dict set fold_least $span $share
            }
            lappend values [expr {[fold_rest $range $name] * $share}]
        }
        lappend columns $values
        incr index
    }
    helpers::write_columns [file join $folder fold_func.dat] \
        [linsert $fold_columns 0 time] $columns
}

# gains: {pass_lo reject_lo pass_hi reject_hi} as linear output/input ratios
proc write_run {folder gains cm_height {edge 5e-6} {stop 10e-6}} {
    global input_pass input_reject helpers::pi
    lassign $gains pass_lo leak_lo pass_hi leak_hi
    set times [helpers::time_grid 0.0 $stop 1e-9]
    foreach column {vin vout vcm} {
        set $column {}
    }
    foreach time $times {
        set tone_pass [expr {sin(2.0 * $pi * 1e6 * $time)}]
        set tone_reject [expr {sin(2.0 * $pi * 40e6 * $time)}]
        lappend vin [expr {$input_pass * $tone_pass + $input_reject * $tone_reject}]
        if {$time < $edge} {
            set pass $pass_lo
            set leak $leak_lo
        } else {
            set pass $pass_hi
            set leak $leak_hi
        }
        lappend vout [expr {0.004
            + $pass * $input_pass * sin(2.0 * $pi * 1e6 * $time - 0.6)
            + $leak * $input_reject * sin(2.0 * $pi * 40e6 * $time + 2.1)}]
        lappend vcm [expr {0.9
            + [bump $time $edge $cm_height 0.2e-6]
            + [glitch $time [expr {$edge - 0.8e-6}] 0.04]
            + [glitch $time [expr {$edge + 3.5e-6}] 0.03]}]
    }
    helpers::write_columns [file join $folder func.dat] {time vin vout vcm} \
        [list $times $vin $vout $vcm]
    write_fold $folder $edge $stop
    return $folder
}

proc expected_figures {gains cm_height} {
    lassign $gains pass_lo leak_lo pass_hi leak_hi
    set pass_lo_db [helpers::db $pass_lo]
    set pass_hi_db [helpers::db $pass_hi]
    set reject_lo_db [expr {$pass_lo_db - [helpers::db $leak_lo]}]
    set reject_hi_db [expr {$pass_hi_db - [helpers::db $leak_hi]}]
    return [list \
        [list pass_db      [expr {min($pass_lo_db, $pass_hi_db)}] 0.005] \
        [list reject_db    [expr {min($reject_lo_db, $reject_hi_db)}] 0.01] \
        [list pass_lo_db   $pass_lo_db 0.005] \
        [list pass_hi_db   $pass_hi_db 0.005] \
        [list reject_lo_db $reject_lo_db 0.01] \
        [list reject_hi_db $reject_hi_db 0.01] \
        [list cm_step_mv   [expr {abs($cm_height) * 1e3}] 0.01] \
        {*}[fold_figures]]
}

# Least share of each span as write_fold generated it: before the edge,
# the first microsecond after it, and the rest
proc fold_figures {} {
    global fold_least
    set lo [expr {100.0 * [dict get $fold_least lo]}]
    set edge [expr {100.0 * [dict get $fold_least edge]}]
    set hi [expr {100.0 * [dict get $fold_least hi]}]
    return [list \
        [list fold_min_pct      [expr {min($lo, $edge, $hi)}] 0.001] \
        [list fold_settled_pct  [expr {min($lo, $hi)}] 0.001] \
        [list fold_min_lo_pct   $lo 0.001] \
        [list fold_min_hi_pct   $hi 0.001] \
        [list fold_edge_min_pct $edge 0.001]]
}

# Pass worse in range 1 and reject worse in range 0, then the reverse
set gains_a {0.95 0.012 0.80 0.004}
set gains_b {0.80 0.004 0.95 0.012}

# ============================================================================
# Known answers
# ============================================================================

test func-1.1 {pass worse after the edge, reject worse before it} -body {
    set folder [write_run [helpers::folder func_a] $gains_a 0.012]
    helpers::check [helpers::run func.tcl $folder] [expected_figures $gains_a 0.012]
} -result {}

test func-1.2 {pass worse before the edge, reject worse after it, CM step down} -body {
    set folder [write_run [helpers::folder func_b] $gains_b -0.020]
    helpers::check [helpers::run func.tcl $folder] [expected_figures $gains_b -0.020]
} -result {}

test func-1.3 {edge and windows from the environment} -body {
    # With the default edge the glitch at 5.2 us would read as a 40 mV step
    set folder [write_run [helpers::folder func_env] $gains_a 0.012 6e-6]
    helpers::check [helpers::run func.tcl $folder \
                        {DL_EDGE 6e-6 DL_WIN0 "4e-6 5e-6" DL_WIN1 "7e-6 9e-6"}] \
        [expected_figures $gains_a 0.012]
} -result {}

test func-1.4 {the default edge reads the moved run wrongly} -body {
    set folder [write_run [helpers::folder func_env_default] $gains_a 0.012 6e-6]
    set figures [helpers::figures [helpers::run func.tcl $folder]]
    expr {abs([dict get $figures cm_step_mv] - 40.0) < 0.5}
} -result 1

# ============================================================================
# Bad input
# ============================================================================

test func-2.1 {a window that is not whole microseconds fails} -body {
    set folder [write_run [helpers::folder func_half] $gains_a 0.012]
    helpers::failure [helpers::run func.tcl $folder {DL_WIN0 "3.5e-6 4e-6"}] \
        "*not a whole number of microseconds*"
} -result failed

test func-2.2 {a window past the end of the data fails} -body {
    set folder [write_run [helpers::folder func_past] $gains_a 0.012]
    helpers::failure [helpers::run func.tcl $folder {DL_WIN1 "9e-6 11e-6"}] \
        "*outside the data*"
} -result failed

test func-2.3 {a window across the RANGE edge fails} -body {
    set folder [write_run [helpers::folder func_across] $gains_a 0.012]
    helpers::failure [helpers::run func.tcl $folder {DL_WIN0 "4e-6 6e-6"}] \
        "*before and after the RANGE edge*"
} -result failed

test func-2.4 {CM windows past the end of the data fail} -body {
    set folder [write_run [helpers::folder func_cm_past] $gains_a 0.012 5e-6 7e-6]
    helpers::failure [helpers::run func.tcl $folder {DL_WIN1 "5e-6 6e-6"}] \
        "*CM windows*outside the data*"
} -result failed

test func-2.5 {a missing vcm column fails} -body {
    set folder [write_run [helpers::folder func_column] $gains_a 0.012]
    helpers::replace_line [file join $folder func.dat] 1 \
        " time            vin             vout            vcmo"
    helpers::failure [helpers::run func.tcl $folder] "*column 'vcm' missing*"
} -result failed

test func-2.6 {a missing file fails} -body {
    set folder [helpers::folder func_none]
    helpers::failure [helpers::run func.tcl $folder] "*missing data file*func.dat*"
} -result failed

test func-2.7 {a garbled window setting fails} -body {
    set folder [write_run [helpers::folder func_setting] $gains_a 0.012]
    helpers::failure [helpers::run func.tcl $folder {DL_WIN1 "8e-6"}] \
        "*DL_WIN1 must hold 2 number*"
} -result failed

test func-2.8 {a missing 40 MHz input tone fails} -setup {
    set input_reject 0.0
} -body {
    set folder [write_run [helpers::folder func_silent] $gains_a 0.012]
    helpers::failure [helpers::run func.tcl $folder] "*no 40 MHz tone at the input*"
} -cleanup {
    set input_reject 0.03
} -result failed


# ============================================================================
# Folding cascodes
# ============================================================================

test func-3.0 {default dips: the edge dip is read apart from the branch figure} -body {
    # hand figures: 52 % before the edge, 31 % at 0.2 us after it, 61 % at
    # 7.2 us
    set figures [helpers::figures [helpers::run func.tcl \
        [write_run [helpers::folder func_fold_default] $gains_a 0.012]]]
    lmap name {fold_settled_pct fold_min_lo_pct fold_min_hi_pct fold_edge_min_pct
               fold_min_pct} {
        format %.1f [dict get $figures $name]
    }
} -result {52.0 52.0 61.0 31.0 31.0}

test func-3.1 {fold share worse after the edge, read against the upper range} -setup {
    set saved $fold_dips
    set fold_dips {lo {xg1_pcp 0.66 4.1e-6} hi {xg5_pcn 0.23 5.03e-6}}
} -body {
    set folder [write_run [helpers::folder func_fold_hi] $gains_a 0.012]
    helpers::check [helpers::run func.tcl $folder] [expected_figures $gains_a 0.012]
} -cleanup {
    set fold_dips $saved
} -result {}

test func-3.2 {a dip one sample after the edge counts against the upper range} -setup {
    set saved $fold_dips
    set fold_dips {lo {xg3_pcn 0.74 4.998e-6} hi {xg3_pcn 0.35 5.002e-6}}
} -body {
    set folder [write_run [helpers::folder func_fold_edge] $gains_a 0.012]
    helpers::check [helpers::run func.tcl $folder] [expected_figures $gains_a 0.012]
} -cleanup {
    set fold_dips $saved
} -result {}

test func-3.3 {the range split follows DL_EDGE} -setup {
    set saved $fold_dips
    set fold_dips {lo {xg4_pcn 0.31 5.5e-6} hi {xg2_pcp 0.58 6.5e-6}}
} -body {
    set folder [write_run [helpers::folder func_fold_moved] $gains_a 0.012 6e-6]
    helpers::check [helpers::run func.tcl $folder \
                        {DL_EDGE 6e-6 DL_WIN0 "4e-6 5e-6" DL_WIN1 "7e-6 9e-6"}] \
        [expected_figures $gains_a 0.012]
} -cleanup {
    set fold_dips $saved
} -result {}

test func-3.4 {a missing rest or fold file fails} -body {
    set results {}
    foreach name {fold_rest_lo.dat fold_rest_hi.dat fold_func.dat} {
        set folder [write_run [helpers::folder func_no_[file rootname $name]] $gains_a 0.012]
        file delete [file join $folder $name]
        lappend results [helpers::failure [helpers::run func.tcl $folder] \
                             "*missing data file*$name*"]
    }
    set results
} -result {failed failed failed}

test func-3.5 {a fold file that ends before the edge fails} -body {
    set folder [write_run [helpers::folder func_fold_short] $gains_a 0.012]
    write_fold $folder 5e-6 4.5e-6
    helpers::failure [helpers::run func.tcl $folder] "*fold_func.dat span edge*no samples*"
} -result failed

test func-3.6 {a garbled fold current or a negative rest current fails} -body {
    set folder [write_run [helpers::folder func_fold_text] $gains_a 0.012]
    set path [file join $folder fold_func.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines 1000]]
    lset fields 3 1.4e-05x
    helpers::replace_line $path 1001 " [join $fields { }]"
    set text [helpers::failure [helpers::run func.tcl $folder] "*line 1001*not a number*"]
    set folder [write_run [helpers::folder func_rest_negative] $gains_a 0.012]
    set values [lrepeat 11 -1.4e-05]
    lset values 0 0.0
    helpers::replace_line [file join $folder fold_rest_hi.dat] 2 " [join $values { }]"
    set rest [helpers::failure [helpers::run func.tcl $folder] "*rest value of xg1_pcp*not positive*"]
    list $text $rest
} -result {failed failed}

cleanupTests
