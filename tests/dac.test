# ----------------------------------------------------------------------------
# dac.test   tests of meas/dac.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set sweeps {0 256 1792 256}
foreach segment {2 3 4 5 6 7 8 9 10 11 12 13 14} {
    lappend sweeps [expr {128 * $segment - 2}] 4
}

# ============================================================================
# Synthetic DAC runs
# ============================================================================

# Every sweep of the bench on the law floor + code * lsb, with the currents
# of the codes in changes moved by the given amount. A sweep in skew is
# moved as a whole.
proc write_sweeps {folder floor lsb {changes {}} {skew {}}} {
    global sweeps
    foreach {first count} $sweeps {
        set codes {}
        set currents {}
        for {set code $first} {$code < $first + $count} {incr code} {
            set current [expr {$floor + $code * $lsb}]
            if {[dict exists $changes $code]} {
                set current [expr {$current + [dict get $changes $code]}]
            }
            if {[dict exists $skew $first]} {
                set current [expr {$current + [dict get $skew $first]}]
            }
            lappend codes $code
            lappend currents $current
        }
        helpers::write_columns [file join $folder dac_codes_$first.dat] \
            {v-sweep code iout} [list $codes $codes $currents]
    }
}

# Forced-output points: the current at 1.0 V is lower by shift
proc write_rout {folder floor lsb shift {skip ""}} {
    set channel [open [file join $folder dac_rout.dat] w]
    puts $channel "code vout iout"
    foreach code {0 1023 1024 2047} {
        set current [expr {$floor + $code * $lsb}]
        foreach volts {0.5 1.0} {
            if {"$code $volts" eq $skip} { continue }
            set value [expr {$volts == 1.0 ? $current * (1.0 - $shift) : $current}]
            puts $channel [format "%d %s %.6E" $code $volts $value]
        }
    }
    close $channel
}

# Off runs of 1 us with constant currents
proc write_off {folder output supply} {
    set times [helpers::time_grid 0.0 1e-6 10e-9]
    foreach code {0 2047} {
        set outputs [lrepeat [llength $times] $output]
        set supplies [lrepeat [llength $times] $supply]
        helpers::write_columns [file join $folder dac_off_$code.dat] \
            {time iout idd} [list $times $outputs $supplies]
    }
}

proc write_run {name {changes {}} {skew {}}} {
    set folder [helpers::folder $name]
    write_sweeps $folder 4e-6 21e-9 $changes $skew
    write_rout $folder 4e-6 21e-9 1e-3
    write_off $folder 2e-9 5e-9
    return $folder
}

# Figures of the ideal law, 4 uA and 21 nA, with the given step figures
proc expected {step_max_pct step_max_lsb step_min_lsb} {
    list {dac_floor_ua 4.0 1e-6} {dac_full_scale_ua 46.987 1e-6} \
        {dac_lsb_na 21.0 1e-6} [list dac_step_max_pct $step_max_pct 1e-4] \
        [list dac_step_max_lsb $step_max_lsb 1e-4] \
        [list dac_step_min_lsb $step_min_lsb 1e-4] \
        {dac_rout_shift_pct 0.100050 1e-5} {dac_off_na 2.0 1e-6} \
        {dac_off_idd_na 5.0 1e-6}
}

# ============================================================================
# Known answers
# ============================================================================

test dac-1.1 {ideal law: the largest share is the first step from 5 uA up} -body {
    # Code 48 is the first at or above 5 uA: 21 nA of 5.008 uA.
    helpers::check [helpers::run dac.tcl [write_run dac_ideal]] \
        [expected [expr {100.0 * 21e-9 / 5.008e-6}] 1.0 1.0]
} -result {}

test dac-1.2 {a low code 64 gives a negative step and a large one after it} -body {
    set folder [write_run dac_midscale [dict create 64 [expr {-1.5 * 21e-9}]]]
    helpers::check [helpers::run dac.tcl $folder] \
        [expected [expr {100.0 * 2.5 * 21e-9 / (4e-6 + 65 * 21e-9)}] 2.5 -0.5]
} -result {}

test dac-1.3 {an upper step of a short sweep is seen} -body {
    set folder [write_run dac_upper [dict create 640 [expr {3.0 * 21e-9}]]]
    helpers::check [helpers::run dac.tcl $folder] \
        [expected [expr {100.0 * 4.0 * 21e-9 / (4e-6 + 643 * 21e-9)}] 4.0 -2.0]
} -result {}

test dac-1.4 {negative off currents are printed as magnitudes} -body {
    set folder [write_run dac_negative]
    write_off $folder -3e-9 -7e-9
    set figures [helpers::figures [helpers::run dac.tcl $folder]]
    list [dict get $figures dac_off_na] [dict get $figures dac_off_idd_na]
} -result {3 7}

# ============================================================================
# Bad input
# ============================================================================

test dac-2.1 {a missing sweep fails} -body {
    set folder [write_run dac_missing]
    file delete [file join $folder dac_codes_1150.dat]
    helpers::failure [helpers::run dac.tcl $folder] "*missing data file*dac_codes_1150.dat*"
} -result failed

test dac-2.2 {a short sweep fails} -body {
    set folder [write_run dac_short]
    set path [file join $folder dac_codes_0.dat]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    helpers::failure [helpers::run dac.tcl $folder] "*255 codes, expected 256*"
} -result failed

test dac-2.3 {a garbled row fails} -body {
    set folder [write_run dac_garbled]
    helpers::replace_line [file join $folder dac_codes_1792.dat] 40 " 1.83000000e+03 4.2e-05"
    helpers::failure [helpers::run dac.tcl $folder] "*line 40: 2 fields, expected 3*"
} -result failed

test dac-2.4 {two sweeps that disagree on a shared code fail} -body {
    set folder [write_run dac_disagree {} [dict create 254 [expr {0.5 * 21e-9}]]]
    helpers::failure [helpers::run dac.tcl $folder] "*code 254 reads*in two sweeps*"
} -result failed

test dac-2.5 {a missing forced-output point fails} -body {
    set folder [write_run dac_rout_gap]
    write_rout $folder 4e-6 21e-9 1e-3 "1024 1.0"
    helpers::failure [helpers::run dac.tcl $folder] "*no point at code 1024 and 1.0 V*"
} -result failed

test dac-2.6 {no folder fails} -body {
    helpers::failure [helpers::run dac.tcl ""] "*no run folder*"
} -result failed

cleanupTests
