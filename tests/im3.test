# ----------------------------------------------------------------------------
# im3.test   tests of meas/im3.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Two-tone windows
# ============================================================================

# Tones of 50 mV at 5 MHz and 40 mV at 6 MHz, so a product normalised to
# the wrong tone is off by 1.94 dB.  Second-order terms at 1, 10, 11 and
# 12 MHz and an offset are added and must not disturb the result.
set tone_low  0.05
set tone_high 0.04

proc write_window {path lower_dbc upper_dbc {start 2e-6} {stop 3e-6} {step 1e-9}} {
    global tone_low tone_high helpers::pi
    set low_product [expr {$tone_low * 10.0 ** ($lower_dbc / 20.0)}]
    set high_product [expr {$tone_high * 10.0 ** ($upper_dbc / 20.0)}]
    set components [list \
        5e6  $tone_low     0.3 \
        6e6  $tone_high    1.1 \
        4e6  $low_product  2.0 \
        7e6  $high_product -0.7 \
        1e6  1e-3          0.2 \
        10e6 2e-3          0.9 \
        11e6 1.5e-3        -1.3 \
        12e6 1e-3          0.4]
    set times [helpers::time_grid $start $stop $step]
    set values {}
    foreach time $times {
        set value 0.012
        foreach {frequency amplitude phase} $components {
            set value [expr {$value + $amplitude
                             * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        lappend values $value
    }
    helpers::write_columns $path {time vout} [list $times $values]
}

# ============================================================================
# Tails and folding cascodes
# ============================================================================

set cells {xg1 xg2 xg3 xg4 xg5}
set tail_columns {}
set fold_columns {}
foreach cell $cells {
    foreach device {taa tab tba tbb} {
        lappend tail_columns ${cell}_$device
    }
    foreach device {pcp pcn} {
        lappend fold_columns ${cell}_$device
    }
}

# A ripple that stays above its floor, with one column pulled down in a V to
# its least value at one sample
proc v_dip {time center least} {
    return [expr {$least + 2e8 * abs($time - $center)}]
}

proc ripple {time floor swing phase} {
    return [expr {$floor + $swing * (1.0 + sin(2.0 * $helpers::pi * 1e6 * $time + $phase))}]
}

# dip: {column least time}; tail margins in V, least above every other
# column's floor of 250 mV when it is the worst
proc write_tails {path dip {start 2e-6} {stop 3e-6}} {
    global tail_columns
    lassign $dip worst least center
    set times [helpers::time_grid $start $stop 0.5e-9]
    set columns [list $times]
    set index 0
    foreach name $tail_columns {
        set values {}
        foreach time $times {
            set value [ripple $time 0.25 0.04 [expr {0.3 * $index}]]
            if {$name eq $worst} {
                set value [expr {min($value, [v_dip $time $center $least])}]
            }
            lappend values $value
        }
        lappend columns $values
        incr index
    }
    helpers::write_columns $path [linsert $tail_columns 0 time] $columns
}

# Rest currents differ by column, 40 to 49 uA
proc fold_rest {name} {
    global fold_columns
    return [expr {40e-6 + 1e-6 * [lsearch $fold_columns $name]}]
}

proc write_fold_rest {path {rows 1}} {
    global fold_columns
    set columns [list [lrepeat $rows 0.0]]
    foreach name $fold_columns {
        lappend columns [lrepeat $rows [fold_rest $name]]
    }
    helpers::write_columns $path [linsert $fold_columns 0 point] $columns
}

# Currents ripple down to 80 % of rest, one column dips to its least share
proc write_fold {path dip {start 2e-6} {stop 3e-6}} {
    global fold_columns
    lassign $dip worst least center
    set times [helpers::time_grid $start $stop 0.5e-9]
    set columns [list $times]
    set index 0
    foreach name $fold_columns {
        set rest [fold_rest $name]
        set values {}
        foreach time $times {
            set share [ripple $time 0.8 0.1 [expr {0.5 * $index}]]
            if {$name eq $worst} {
                set share [expr {min($share, [v_dip $time $center $least])}]
            }
            lappend values [expr {$rest * $share}]
        }
        lappend columns $values
        incr index
    }
    helpers::write_columns $path [linsert $fold_columns 0 time] $columns
}

# Every device file, with the tails and both fold runs dipping as given
proc write_devices {folder {tails {xg3_tba 0.12 2.4e-6}} {tones {xg2_pcn 0.55 2.3e-6}}
                    {blocker {xg4_pcp 0.62 1.7e-6}}} {
    write_tails [file join $folder tails_tones.dat] $tails
    write_fold_rest [file join $folder fold_rest.dat]
    write_fold [file join $folder fold_tones.dat] $tones
    write_fold [file join $folder fold_blocker.dat] $blocker 1e-6 2e-6
    return $folder
}

proc device_figures {{tail_mv 120.0} {tones_pct 55.0} {blocker_pct 62.0}} {
    return [list \
        [list tail_margin_mv $tail_mv 0.001] \
        [list fold_min_pct [expr {min($tones_pct, $blocker_pct)}] 0.001] \
        [list fold_min_tones_pct $tones_pct 0.001] \
        [list fold_min_blocker_pct $blocker_pct 0.001]]
}

# ============================================================================
# Known answers
# ============================================================================

test im3-1.1 {lower product worse in one file, upper in the other, worst file first} -body {
    set folder [write_devices [helpers::folder im3_order_a]]
    write_window [file join $folder im3_top.dat]   -40.0 -45.0
    write_window [file join $folder im3_14mhz.dat] -50.0 -38.0
    helpers::check [helpers::run im3.tcl $folder] [concat {
        {im3_14mhz_dbc -38.0 0.01}
        {im3_top_dbc   -40.0 0.01}
        {im3_dbc       -38.0 0.01}
    } [device_figures]]
} -result {}

test im3-1.2 {upper product worse in one file, lower in the other, worst file last} -body {
    set folder [write_devices [helpers::folder im3_order_b]]
    write_window [file join $folder im3_top.dat]   -47.0 -37.5
    write_window [file join $folder im3_14mhz.dat] -41.0 -52.0
    helpers::check [helpers::run im3.tcl $folder] [concat {
        {im3_14mhz_dbc -41.0 0.01}
        {im3_top_dbc   -37.5 0.01}
        {im3_dbc       -37.5 0.01}
    } [device_figures]]
} -result {}

test im3-1.3 {a window without its end point is taken whole} -body {
    set folder [write_devices [helpers::folder im3_open_window]]
    write_window [file join $folder im3_top.dat] -43.0 -44.0 1e-6 2.999e-6 1e-9
    helpers::check [helpers::run im3.tcl $folder] [concat {
        {im3_top_dbc -43.0 0.01}
        {im3_dbc     -43.0 0.01}
    } [device_figures]]
} -result {}

test im3-1.4 {tail margin and fold shares from the worst column, late columns} -body {
    set folder [write_devices [helpers::folder im3_devices_late] \
                    {xg5_tbb 0.085 2.9e-6} {xg5_pcn 0.48 2.95e-6} {xg4_pcp 0.62 1.2e-6}]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    helpers::check [helpers::run im3.tcl $folder] [concat {
        {im3_top_dbc -43.0 0.01}
        {im3_dbc     -43.0 0.01}
    } [device_figures 85.0 48.0 62.0]]
} -result {}

test im3-1.5 {early columns, the blocker run worse than the tones} -body {
    set folder [write_devices [helpers::folder im3_devices_early] \
                    {xg1_taa 0.2 2.05e-6} {xg1_pcp 0.7 2.1e-6} {xg1_pcn 0.36 1.05e-6}]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    helpers::check [helpers::run im3.tcl $folder] [concat {
        {im3_top_dbc -43.0 0.01}
        {im3_dbc     -43.0 0.01}
    } [device_figures 200.0 70.0 36.0]]
} -result {}

test im3-1.6 {a tail in triode reads a negative margin} -body {
    set folder [write_devices [helpers::folder im3_triode] {xg2_tab -0.031 2.6e-6}]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    set figures [helpers::figures [helpers::run im3.tcl $folder]]
    dict get $figures tail_margin_mv
} -result -31

test im3-1.7 {the notes name the worst device of each file} -body {
    set folder [write_devices [helpers::folder im3_notes]]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    set result [helpers::run im3.tcl $folder]
    list [lindex [helpers::notes $result "*tail margin on xg3_tba at 2.4 us*"] 0] \
         [llength [helpers::notes $result "*tones run on xg2_pcn at 2.3 us*"]] \
         [llength [helpers::notes $result "*blocker run on xg4_pcp at 1.7 us*"]]
} -result {{least tail margin on xg3_tba at 2.4 us} 1 1}

# ============================================================================
# Bad input
# ============================================================================

test im3-2.1 {no im3 file fails} -body {
    set folder [helpers::folder im3_none]
    helpers::failure [helpers::run im3.tcl $folder] "*no im3_*.dat file*"
} -result failed

test im3-2.2 {a window of 1.5 us fails} -body {
    set folder [helpers::folder im3_length]
    write_window [file join $folder im3_top.dat] -40.0 -45.0 2e-6 3.5e-6
    helpers::failure [helpers::run im3.tcl $folder] "*not a whole number of microseconds*"
} -result failed

test im3-2.3 {a sample off the grid fails} -body {
    set folder [helpers::folder im3_grid]
    set path [file join $folder im3_top.dat]
    write_window $path -40.0 -45.0
    helpers::replace_line $path 500 " 2.49820000e-06 1.00000000e-02"
    helpers::failure [helpers::run im3.tcl $folder] "*not uniformly sampled*"
} -result failed

test im3-2.4 {a file without vout fails} -body {
    set folder [helpers::folder im3_column]
    set path [file join $folder im3_top.dat]
    write_window $path -40.0 -45.0
    helpers::replace_line $path 1 " time            v(out)"
    helpers::failure [helpers::run im3.tcl $folder] "*column 'vout' missing*"
} -result failed

test im3-2.5 {a garbled row fails} -body {
    set folder [helpers::folder im3_garbled]
    set path [file join $folder im3_14mhz.dat]
    write_window $path -40.0 -45.0
    helpers::replace_line $path 700 " 2.69800000e-06 1.2.3"
    helpers::failure [helpers::run im3.tcl $folder] "*line 700*not a number*"
} -result failed

test im3-2.6 {sampling too slow for the upper product fails} -body {
    set folder [helpers::folder im3_nyquist]
    write_window [file join $folder im3_top.dat] -40.0 -45.0 2e-6 4e-6 [expr {1e-6 / 12}]
    helpers::failure [helpers::run im3.tcl $folder] "*above half the sample rate*"
} -result failed


test im3-3.1 {a missing device file fails} -body {
    set results {}
    foreach name {tails_tones.dat fold_rest.dat fold_tones.dat fold_blocker.dat} {
        set folder [write_devices [helpers::folder im3_no_[file rootname $name]]]
        write_window [file join $folder im3_top.dat] -43.0 -44.0
        file delete [file join $folder $name]
        lappend results [helpers::failure [helpers::run im3.tcl $folder] \
                             "*missing data file*$name*"]
    }
    set results
} -result {failed failed failed failed}

test im3-3.2 {a cell missing from a device file fails} -body {
    set folder [write_devices [helpers::folder im3_no_cell]]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    set path [file join $folder fold_blocker.dat]
    set header [lreplace [linsert $fold_columns 0 time] end end xg5_pcx]
    helpers::replace_line $path 1 " [join $header { }]"
    helpers::failure [helpers::run im3.tcl $folder] "*column 'xg5_pcn' missing*"
} -result failed

test im3-3.3 {a garbled tail margin fails} -body {
    set folder [write_devices [helpers::folder im3_tail_text]]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    set path [file join $folder tails_tones.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines 300]]
    lset fields 7 0.2.5
    helpers::replace_line $path 301 " [join $fields { }]"
    helpers::failure [helpers::run im3.tcl $folder] "*line 301*not a number*"
} -result failed

test im3-3.4 {a rest file of two rows or a zero rest current fails} -body {
    set folder [write_devices [helpers::folder im3_rest_rows]]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    write_fold_rest [file join $folder fold_rest.dat] 2
    set rows [helpers::failure [helpers::run im3.tcl $folder] "*2 rows, expected one*"]
    set folder [write_devices [helpers::folder im3_rest_zero]]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    set path [file join $folder fold_rest.dat]
    set values [lrepeat 11 4.0e-05]
    lset values 0 0.0
    lset values 4 0.0
    helpers::replace_line $path 2 " [join $values { }]"
    set zero [helpers::failure [helpers::run im3.tcl $folder] "*rest value of xg2_pcn*not positive*"]
    list $rows $zero
} -result {failed failed}

test im3-3.5 {time that does not rise fails} -body {
    set folder [write_devices [helpers::folder im3_fold_time]]
    write_window [file join $folder im3_top.dat] -43.0 -44.0
    set path [file join $folder fold_tones.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines 100]]
    lset fields 0 2.0e-06
    helpers::replace_line $path 101 " [join $fields { }]"
    helpers::failure [helpers::run im3.tcl $folder] "*fold_tones.dat*time does not rise*"
} -result failed

cleanupTests
