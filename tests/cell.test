# ----------------------------------------------------------------------------
# cell.test   tests of meas/cell.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Analytic loops
# ============================================================================

# CM loop gains {dc_gain poles}, all-pole, and the DC gains in dB.  The
# worse load differs between margin and gain and between the settings.
set loops {
    lo_min,light {300 {20e3 30e6 2e9}}
    lo_min,heavy {300 {20e3 8e6  2e9}}
    hi_max,light {500 {15e3 6e6  1.5e9}}
    hi_max,heavy {500 {15e3 20e6 1.5e9}}
}
set gains {
    lo_min,light 42.0
    lo_min,heavy 45.0
    hi_max,light 47.0
    hi_max,heavy 41.0
}

# Integrator: poles at 2 kHz and 400 MHz, read at 14 MHz
set integ_poles {2e3 400e6}
set integ_fc    14e6

# In-phase rejection in dB: least value and the frequency where it falls,
# a point of the sweep
set rejects {
    lo_min {55.0 1e6}
    hi_max {48.0 1e7}
}

proc loop_phase {frequency poles} {
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($frequency / $pole) * 180.0 / $helpers::pi}]
    }
    return $phase
}

proc loop_db {frequency dc_gain poles} {
    set magnitude $dc_gain
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
    }
    return [helpers::db $magnitude]
}

# style: wrap folds into (-180, 180], positive folds into [0, 360);
# inverted adds 180 degrees, as a swapped feedback sense would
proc write_loop {path dc_gain poles {style wrap}} {
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set magnitudes {}
    set phases {}
    foreach frequency $frequencies {
        lappend magnitudes [loop_db $frequency $dc_gain $poles]
        set phase [loop_phase $frequency $poles]
        if {$style eq "inverted"} {
            set phase [expr {$phase + 180.0}]
        }
        set phase [helpers::wrap_degrees $phase]
        if {$style eq "positive" && $phase < 0} {
            set phase [expr {$phase + 360.0}]
        }
        lappend phases $phase
    }
    helpers::write_columns $path {frequency loop_db loop_deg} \
        [list $frequencies $magnitudes $phases]
}

proc write_gain {path gain_db} {
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set values {}
    foreach frequency $frequencies {
        lappend values [expr {$gain_db - 10.0 * log10(1.0 + ($frequency / 1e6) ** 2)}]
    }
    helpers::write_columns $path {frequency gain_db} [list $frequencies $values]
}

# The rejection rises 20 dB a decade on either side of its least value.
# The single-input output is a lossy integrator of 100 at DC.  A reject of
# "" writes a cell whose in-phase output is zero.
proc write_inphase {path reject frequency} {
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set singles {}
    set inphases {}
    foreach point $frequencies {
        set single [expr {100.0 / hypot(1.0, $point / 1e5)}]
        lappend singles $single
        if {$reject eq ""} {
            lappend inphases 0.0
        } else {
            set ratio_db [expr {$reject + 20.0 * abs(log10($point / $frequency))}]
            lappend inphases [expr {$single * 10.0 ** (-$ratio_db / 20.0)}]
        }
    }
    helpers::write_columns $path {frequency single inphase} \
        [list $frequencies $singles $inphases]
}

# Least rejection up to 40 MHz of a cell written by write_inphase: the last
# sweep point at or below 40 MHz is 10^7.6 Hz (100 points a decade).
proc band_reject {reject frequency} {
    set top [expr {10.0 ** 7.6}]
    if {$frequency <= $top} {
        return $reject
    }
    return [expr {$reject + 20.0 * log10($frequency / $top)}]
}

# Replaces one field (0 is the first) of one line of a file (1 is the header)
proc replace_field {path number index text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines $number-1]]
    lset fields $index $text
    helpers::replace_line $path $number " [join $fields { }]"
}

proc write_cell {folder {styles {}}} {
    global loops gains integ_poles rejects
    dict for {setting reject} $rejects {
        write_inphase [file join $folder cell_inphase_${setting}.dat] {*}$reject
    }
    dict for {key loop} $loops {
        lassign [split $key ,] setting load
        set style wrap
        if {[dict exists $styles $key]} {
            set style [dict get $styles $key]
        }
        write_loop [file join $folder cell_loop_${setting}_${load}.dat] \
            {*}$loop $style
        write_gain [file join $folder cell_gain_${setting}_${load}.dat] \
            [dict get $gains $key]
    }
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set phases {}
    foreach frequency $frequencies {
        lappend phases [loop_phase $frequency $integ_poles]
    }
    helpers::write_columns [file join $folder cell_integ.dat] \
        {frequency phase_deg} [list $frequencies $phases]
    return $folder
}

# Phase margin from a bisection on the analytic magnitude
proc expected_margin {dc_gain poles {style wrap}} {
    set low 1e4
    set high 1e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[loop_db $middle $dc_gain $poles] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180.0 + [loop_phase $low $poles]}]
    if {$style eq "inverted"} {
        set margin [expr {$margin - 180.0}]
    }
    return $margin
}

proc expected_figures {{styles {}}} {
    global loops gains integ_poles integ_fc rejects
    dict for {key loop} $loops {
        set style wrap
        if {[dict exists $styles $key]} {
            set style [dict get $styles $key]
        }
        set margin($key) [expr {[expected_margin {*}$loop $style]}]
        set gain($key) [expr {[dict get $gains $key] - 10.0 * log10(1.0001)}]
    }
    set expected {}
    foreach setting {lo_min hi_max} {
        lappend expected [list cm_pm_${setting}_deg \
            [expr {min($margin($setting,light), $margin($setting,heavy))}] 0.1]
    }
    foreach setting {lo_min hi_max} {
        lappend expected [list gain_${setting}_db \
            [expr {min($gain($setting,light), $gain($setting,heavy))}] 0.001]
    }
    foreach setting {lo_min hi_max} {
        foreach load {light heavy} {
            lappend expected [list cm_pm_${setting}_${load}_deg $margin($setting,$load) 0.1]
        }
    }
    foreach setting {lo_min hi_max} {
        foreach load {light heavy} {
            lappend expected [list gain_${setting}_${load}_db $gain($setting,$load) 0.001]
        }
    }
    lappend expected [list integ_excess_deg \
        [expr {-90.0 - [loop_phase $integ_fc $integ_poles]}] 0.01]
    set least [tcl::mathfunc::min {*}[lmap {setting reject} $rejects {lindex $reject 0}]]
    lappend expected [list inphase_reject_db $least 0.01]
    foreach setting {lo_min hi_max} {
        lappend expected [list inphase_reject_${setting}_db \
            [lindex [dict get $rejects $setting] 0] 0.01]
    }
    set bands [lmap {setting reject} $rejects {band_reject {*}$reject}]
    lappend expected [list inphase_band_db [tcl::mathfunc::min {*}$bands] 0.01]
    foreach setting {lo_min hi_max} band $bands {
        lappend expected [list inphase_band_${setting}_db $band 0.01]
    }
    return $expected
}

# ============================================================================
# Known answers
# ============================================================================

test cell-1.1 {margins, DC gains and integrator phase of known loops} -body {
    set folder [write_cell [helpers::folder cell_known] {hi_max,heavy positive}]
    helpers::check [helpers::run cell.tcl $folder {DL_FC 14e6}] [expected_figures]
} -result {}

test cell-1.2 {the known loops differ enough to tell the loads apart} -body {
    # light/heavy margins of 79/58 deg at lo_min and 47/70 deg at hi_max
    set margins [lmap entry [lrange [expected_figures] 4 7] {lindex $entry 1}]
    lassign $margins lo_light lo_heavy hi_light hi_heavy
    list [expr {$lo_light - $lo_heavy > 10}] [expr {$hi_heavy - $hi_light > 10}]
} -result {1 1}

test cell-1.3 {an unstable loop wrapped before its crossing reads negative} -body {
    set loops_saved $loops
    dict set loops lo_min,light {3000 {20e3 2e6 5e6}}
    set folder [write_cell [helpers::folder cell_unstable]]
    set result [helpers::check [helpers::run cell.tcl $folder {DL_FC 14e6}] \
                    [expected_figures]]
    lappend result [expr {[expected_margin 3000 {20e3 2e6 5e6}] < -10}]
    set loops $loops_saved
    set result
} -result 1

test cell-1.4 {a loop with swapped feedback sense reads 180 deg lower} -body {
    set folder [write_cell [helpers::folder cell_inverted] {hi_max,light inverted}]
    set result [helpers::run cell.tcl $folder {DL_FC 14e6}]
    list [helpers::check $result [expected_figures {hi_max,light inverted}]] \
         [llength [helpers::notes $result "*not negative feedback*"]]
} -result {{} 1}

test cell-1.5 {the integrator phase is read at DL_FC} -body {
    set folder [write_cell [helpers::folder cell_integ]]
    set figures [helpers::figures [helpers::run cell.tcl $folder {DL_FC 7e6}]]
    set expected [expr {-90.0 - [loop_phase 7e6 $integ_poles]}]
    expr {abs([dict get $figures integ_excess_deg] - $expected) < 0.01}
} -result 1

# ============================================================================
# Bad input
# ============================================================================

test cell-2.1 {a loop gain below 0 dB at the first point fails} -body {
    set folder [write_cell [helpers::folder cell_low]]
    write_loop [file join $folder cell_loop_hi_max_heavy.dat] 0.5 {15e3 20e6 1.5e9}
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
        "*cell_loop_hi_max_heavy.dat*no 0 dB crossing*"
} -result failed

test cell-2.2 {a loop gain that never falls to 0 dB fails} -body {
    set folder [write_cell [helpers::folder cell_high]]
    write_loop [file join $folder cell_loop_lo_min_light.dat] 1e6 {20e3 1e12}
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
        "*cell_loop_lo_min_light.dat*never falls to 0 dB*"
} -result failed

test cell-2.3 {a missing loop file fails} -body {
    set folder [write_cell [helpers::folder cell_missing]]
    file delete [file join $folder cell_loop_hi_max_light.dat]
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
        "*missing data file*cell_loop_hi_max_light.dat*"
} -result failed

test cell-1.6 {without DL_FC the cut-off follows the integrator's unity gain} -body {
    # ideal integrator with unity gain at 10 MHz and a 400 MHz pole: the
    # phase is read at 1.0882 times 10 MHz
    set folder [write_cell [helpers::folder cell_unity]]
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set magnitudes {}
    set phases {}
    foreach frequency $frequencies {
        lappend magnitudes [expr {20.0 * log10(10e6 / $frequency)}]
        lappend phases [expr {-90.0 + [loop_phase $frequency {400e6}]}]
    }
    helpers::write_columns [file join $folder cell_integ.dat] \
        {frequency gain_db phase_deg} [list $frequencies $magnitudes $phases]
    set figures [helpers::figures [helpers::run cell.tcl $folder]]
    set expected [expr {atan(10.882e6 / 400e6) * 180.0 / $helpers::pi}]
    expr {abs([dict get $figures integ_excess_deg] - $expected) < 0.01}
} -result 1

test cell-1.7 {node 1 loops join the margin rows, worst taken in both orders} -body {
    # node 1 worse than both loads at lo_min, better than the worse load at hi_max
    set folder [write_cell [helpers::folder cell_node1]]
    write_loop [file join $folder cell_loop_lo_min_node1.dat] 300 {20e3 3e6 2e9}
    write_loop [file join $folder cell_loop_hi_max_node1.dat] 500 {15e3 60e6 1.5e9}
    set figures [helpers::figures [helpers::run cell.tcl $folder {DL_FC 14e6}]]
    set node1_lo [expected_margin 300 {20e3 3e6 2e9}]
    set light_hi [expected_margin 500 {15e3 6e6 1.5e9}]
    list [expr {abs([dict get $figures cm_pm_lo_min_deg] - $node1_lo) < 0.1}] \
         [expr {abs([dict get $figures cm_pm_hi_max_deg] - $light_hi) < 0.1}] \
         [expr {abs([dict get $figures cm_pm_lo_min_node1_deg] - $node1_lo) < 0.1}] \
         [expr {$node1_lo < [dict get $figures cm_pm_lo_min_light_deg] - 5}]
} -result {1 1 1 1}

test cell-1.8 {a node 1 loop file for one setting only fails} -body {
    set folder [write_cell [helpers::folder cell_node1_one]]
    write_loop [file join $folder cell_loop_lo_min_node1.dat] 300 {20e3 3e6 2e9}
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] "*node 1 loop files exist*"
} -result failed

test cell-2.4 {DL_FC unset fails} -body {
    set folder [write_cell [helpers::folder cell_no_fc]]
    helpers::failure [helpers::run cell.tcl $folder] "*DL_FC is not set*"
} -result failed

test cell-2.5 {DL_FC outside the sweep fails} -body {
    set folder [write_cell [helpers::folder cell_fc_outside]]
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 2e9}] "*outside the sweep*"
} -result failed

test cell-2.6 {a loop file without its phase fails} -body {
    set folder [write_cell [helpers::folder cell_column]]
    helpers::replace_line [file join $folder cell_loop_lo_min_heavy.dat] 1 \
        " frequency       loop_db         loop_ph"
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
        "*column 'loop_deg' missing*"
} -result failed

test cell-2.7 {a missing gain or integrator file fails} -body {
    set folder [write_cell [helpers::folder cell_missing_gain]]
    file delete [file join $folder cell_gain_lo_min_heavy.dat]
    set first [helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
                   "*missing data file*cell_gain_lo_min_heavy.dat*"]
    set folder [write_cell [helpers::folder cell_missing_integ]]
    file delete [file join $folder cell_integ.dat]
    list $first [helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
                     "*missing data file*cell_integ.dat*"]
} -result {failed failed}


# ============================================================================
# In-phase rejection
# ============================================================================

test cell-3.1 {in-phase rejection worse at hi_max, read at its least point} -body {
    set folder [write_cell [helpers::folder cell_inphase_hi]]
    set figures [helpers::figures [helpers::run cell.tcl $folder {DL_FC 14e6}]]
    lmap name {inphase_reject_db inphase_reject_lo_min_db inphase_reject_hi_max_db} {
        format %.2f [dict get $figures $name]
    }
} -result {48.00 55.00 48.00}

test cell-3.2 {in-phase rejection worse at lo_min} -setup {
    set saved $rejects
    set rejects {lo_min {41.5 1e8} hi_max {63.0 1e5}}
} -body {
    set folder [write_cell [helpers::folder cell_inphase_lo]]
    set figures [helpers::figures [helpers::run cell.tcl $folder {DL_FC 14e6}]]
    lmap name {inphase_reject_db inphase_reject_lo_min_db inphase_reject_hi_max_db} {
        format %.2f [dict get $figures $name]
    }
} -cleanup {
    set rejects $saved
} -result {41.50 41.50 63.00}

test cell-3.3 {a cell that subtracts b doubles the in-phase output, -6.02 dB} -body {
    set folder [write_cell [helpers::folder cell_inphase_sign]]
    set path [file join $folder cell_inphase_hi_max.dat]
    set frequencies [helpers::log_sweep 1e4 1e9 100]
    set singles [lmap point $frequencies {expr {100.0 / hypot(1.0, $point / 1e5)}}]
    set doubled [lmap single $singles {expr {2.0 * $single}}]
    helpers::write_columns $path {frequency single inphase} \
        [list $frequencies $singles $doubled]
    set figures [helpers::figures [helpers::run cell.tcl $folder {DL_FC 14e6}]]
    list [format %.2f [dict get $figures inphase_reject_db]] \
         [format %.2f [dict get $figures inphase_reject_hi_max_db]] \
         [format %.2f [dict get $figures inphase_band_db]]
} -result {-6.02 -6.02 -6.02}

test cell-3.4 {a cancelled in-phase output is held at the 120 dB cap} -setup {
    set saved $rejects
    set rejects {lo_min {"" 1e6} hi_max {190.0 1e6}}
} -body {
    set folder [write_cell [helpers::folder cell_inphase_floor]]
    set result [helpers::run cell.tcl $folder {DL_FC 14e6}]
    set figures [helpers::figures $result]
    list [dict get $figures inphase_reject_lo_min_db] \
         [dict get $figures inphase_reject_hi_max_db] \
         [llength [helpers::notes $result "*reaches the 120 dB cap*"]]
} -cleanup {
    set rejects $saved
} -result {120 120 2}

test cell-3.5 {a missing in-phase file fails} -body {
    set folder [write_cell [helpers::folder cell_inphase_missing]]
    file delete [file join $folder cell_inphase_lo_min.dat]
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
        "*missing data file*cell_inphase_lo_min.dat*"
} -result failed

test cell-3.6 {a garbled in-phase file fails} -body {
    set folder [write_cell [helpers::folder cell_inphase_text]]
    set path [file join $folder cell_inphase_hi_max.dat]
    replace_field $path 40 2 nan
    set text [helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
                  "*line 40*not a number*"]
    set folder [write_cell [helpers::folder cell_inphase_column]]
    helpers::replace_line [file join $folder cell_inphase_lo_min.dat] 1 \
        " frequency       single          inphase_db"
    set column [helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
                    "*column 'inphase' missing*"]
    list $text $column
} -result {failed failed}

test cell-3.7 {a zero or negative magnitude fails} -body {
    set folder [write_cell [helpers::folder cell_inphase_zero]]
    replace_field [file join $folder cell_inphase_hi_max.dat] 10 1 0.0
    set zero [helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
                  "*expected a positive single-input output*"]
    set folder [write_cell [helpers::folder cell_inphase_negative]]
    replace_field [file join $folder cell_inphase_lo_min.dat] 10 2 -1.0e-3
    set negative [helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
                      "*expected a positive single-input output*"]
    list $zero $negative
} -result {failed failed}

test cell-3.8 {band figure leaves out a least point above 40 MHz, worse at lo_min} -setup {
    set saved $rejects
    set rejects {lo_min {35.0 1e9} hi_max {50.0 1e7}}
} -body {
    set folder [write_cell [helpers::folder cell_inphase_band_lo]]
    set figures [helpers::figures [helpers::run cell.tcl $folder {DL_FC 14e6}]]
    lmap name {inphase_reject_db inphase_band_db inphase_band_lo_min_db
               inphase_band_hi_max_db} {
        format %.2f [dict get $figures $name]
    }
} -cleanup {
    set rejects $saved
} -result {35.00 50.00 63.00 50.00}

test cell-3.9 {band figure, the same values in the other order} -setup {
    set saved $rejects
    set rejects {lo_min {50.0 1e7} hi_max {35.0 1e9}}
} -body {
    set folder [write_cell [helpers::folder cell_inphase_band_hi]]
    set figures [helpers::figures [helpers::run cell.tcl $folder {DL_FC 14e6}]]
    lmap name {inphase_reject_db inphase_band_db inphase_band_lo_min_db
               inphase_band_hi_max_db} {
        format %.2f [dict get $figures $name]
    }
} -cleanup {
    set rejects $saved
} -result {35.00 50.00 50.00 63.00}

test cell-3.10 {a sweep that stops below 40 MHz fails} -body {
    set folder [write_cell [helpers::folder cell_inphase_short]]
    set path [file join $folder cell_inphase_lo_min.dat]
    set frequencies [helpers::log_sweep 1e4 1e7 100]
    set singles [lmap point $frequencies {expr {100.0 / hypot(1.0, $point / 1e5)}}]
    set inphases [lmap single $singles {expr {1e-3 * $single}}]
    helpers::write_columns $path {frequency single inphase} \
        [list $frequencies $singles $inphases]
    helpers::failure [helpers::run cell.tcl $folder {DL_FC 14e6}] \
        "*below the band top*"
} -result failed

cleanupTests
