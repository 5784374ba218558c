# ----------------------------------------------------------------------------
# tuning.test   tests of meas/tuning.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Known responses
# ============================================================================

# Second-order Butterworth responses whose pole is proportional to ITUNE,
# with a different slope in each range so that a swapped range shows
set points {4.0 5.5 7.5 10.0 14.0 20.0 28.0 40.0 50.0 60.0}
set tags   {4u0 5u5 7u5 10u0 14u0 20u0 28u0 40u0 50u0 60u0}
set slopes {lo 0.25e6 hi 0.45e6}

proc gain_db {frequency pole} {
    return [expr {-6.0 - 10.0 * log10(1.0 + ($frequency / $pole) ** 4)}]
}

proc write_sweeps {folder {stop 1e9}} {
    global points tags slopes
    set frequencies [helpers::log_sweep 1e4 $stop 50]
    dict for {range slope} $slopes {
        foreach itune $points tag $tags {
            set pole [expr {$slope * $itune}]
            set gains [lmap frequency $frequencies {gain_db $frequency $pole}]
            helpers::write_columns [file join $folder tuning_${range}_$tag.dat] \
                {frequency gain_db} [list $frequencies $gains]
        }
    }
    return $folder
}

# The 3 dB point below the gain at 10 kHz, in closed form. Linear
# interpolation in dB over 50 points a decade moves it by up to 0.1 %.
proc cutoff_mhz {pole} {
    set droop [expr {1.0 + (1e4 / $pole) ** 4}]
    return [expr {$pole * (10.0 ** 0.3 * $droop - 1.0) ** 0.25 / 1e6}]
}

proc expected_figures {} {
    global points tags slopes
    set expected {}
    dict for {range slope} $slopes {
        foreach itune $points tag $tags {
            set fc [cutoff_mhz [expr {$slope * $itune}]]
            lappend expected [list fc_${range}_${tag}_mhz $fc [expr {2e-3 * $fc}]]
        }
    }
    return $expected
}

# Rows of tuning.dat as {range itune_ua fc_mhz} lists, header first
proc read_table {folder} {
    set channel [open [file join $folder tuning.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [lmap line $lines {regexp -all -inline {\S+} $line}]
}

test tuning-1.1 {cut-off of twenty known responses, in order} -body {
    set folder [write_sweeps [helpers::folder tuning_known]]
    helpers::check [helpers::run tuning.tcl $folder] [expected_figures]
} -result {}

test tuning-1.2 {the known cut-offs span both ranges with unequal slopes} -body {
    # guards the case itself: poles of 1 to 15 MHz and 1.8 to 27 MHz, each
    # cut-off just under its pole
    set figures [expected_figures]
    lmap index {0 9 10 19} {format %.3f [lindex $figures $index 1]}
} -result {0.999 14.982 1.798 26.968}

test tuning-1.3 {table of range, ITUNE and cut-off} -body {
    set folder [write_sweeps [helpers::folder tuning_table]]
    set result [helpers::run tuning.tcl $folder]
    set rows [read_table $folder]
    set problems {}
    if {[lindex $rows 0] ne {range itune_ua fc_mhz}} {
        lappend problems "header [lindex $rows 0]"
    }
    if {[llength $rows] != 21} {
        lappend problems "[llength $rows] lines"
    }
    foreach row [lrange $rows 1 end] entry [expected_figures] \
            range [concat [lrepeat 10 0] [lrepeat 10 1]] itune [concat $points $points] {
        lassign $row got_range got_itune got_fc
        if {$got_range != $range || abs($got_itune - $itune) > 1e-6
                || abs($got_fc - [lindex $entry 1]) > [lindex $entry 2]} {
            lappend problems "row $row, expected $range $itune [lindex $entry 1]"
        }
    }
    list [dict get $result status] $problems
} -result {0 {}}

# ============================================================================
# Bad input
# ============================================================================

test tuning-2.1 {a missing point fails and leaves no table} -body {
    set folder [write_sweeps [helpers::folder tuning_missing]]
    helpers::run tuning.tcl $folder
    file delete [file join $folder tuning_hi_28u0.dat]
    list [helpers::failure [helpers::run tuning.tcl $folder] \
              "*missing data file*tuning_hi_28u0.dat*"] \
         [file exists [file join $folder tuning.dat]]
} -result {failed 0}

test tuning-2.2 {a garbled line fails} -body {
    set folder [write_sweeps [helpers::folder tuning_garbled]]
    helpers::replace_line [file join $folder tuning_lo_7u5.dat] 40 " 1.2e6 nan"
    helpers::failure [helpers::run tuning.tcl $folder] "*tuning_lo_7u5.dat line 40*"
} -result failed

test tuning-2.3 {a response that never falls 3 dB fails} -body {
    set folder [write_sweeps [helpers::folder tuning_flat]]
    set frequencies [helpers::log_sweep 1e4 1e9 50]
    helpers::write_columns [file join $folder tuning_hi_60u0.dat] {frequency gain_db} \
        [list $frequencies [lrepeat [llength $frequencies] -6.0]]
    helpers::failure [helpers::run tuning.tcl $folder] "*tuning_hi_60u0.dat*never falls*"
} -result failed

test tuning-2.4 {a sweep that stops short of four times the cut-off fails} -body {
    set folder [write_sweeps [helpers::folder tuning_short] 50e6]
    helpers::failure [helpers::run tuning.tcl $folder] "*sweep ends at*"
} -result failed

test tuning-2.5 {no run folder fails} -body {
    helpers::failure [helpers::run tuning.tcl ""] "*no run folder*"
} -result failed

cleanupTests
