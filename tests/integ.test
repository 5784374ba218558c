# ----------------------------------------------------------------------------
# integ.test   tests of meas/integ.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Ideal integrator with unity gain at 10 MHz and one extra pole of its own
# at each range end, so that a file read for the wrong setting shows. A
# negative pole stands for a zero that wins, a lead.
set poles {lo_min 900e6 lo_max 250e6 hi_min -600e6 hi_max 400e6}
set unity 10e6

proc excess {pole} {
    return [expr {atan(1.0882 * $::unity / $pole) * 180.0 / $helpers::pi}]
}

proc write_integ {folder} {
    global poles unity
    set frequencies [helpers::log_sweep 1e5 1e9 50]
    dict for {setting pole} $poles {
        set gains {}
        set phases {}
        foreach frequency $frequencies {
            lappend gains [expr {20.0 * log10($unity / $frequency)}]
            lappend phases [expr {-90.0 - atan($frequency / $pole) * 180.0 / $helpers::pi}]
        }
        helpers::write_columns [file join $folder integ_${setting}.dat] \
            {frequency gain_db phase_deg} [list $frequencies $gains $phases]
    }
    return $folder
}

# ============================================================================
# Known answers
# ============================================================================

test integ-1.1 {excess phase of each range end, lag and lead} -body {
    set figures [helpers::figures [helpers::run integ.tcl [write_integ [helpers::folder integ_known]]]]
    lmap setting {lo_min lo_max hi_min hi_max} {
        expr {abs([dict get $figures integ_excess_${setting}_deg] - [excess [dict get $poles $setting]]) < 0.01}
    }
} -result {1 1 1 1}

test integ-1.2 {a lead reads negative, a lag positive} -body {
    set figures [helpers::figures [helpers::run integ.tcl [write_integ [helpers::folder integ_sign]]]]
    list [expr {[dict get $figures integ_excess_hi_min_deg] < -1.0}] \
         [expr {[dict get $figures integ_excess_lo_max_deg] > 2.0}]
} -result {1 1}

test integ-1.3 {the phase is read at 1.0882 times the unity gain, not at it} -body {
    set figures [helpers::figures [helpers::run integ.tcl [write_integ [helpers::folder integ_point]]]]
    set at_unity [expr {atan($unity / 250e6) * 180.0 / $helpers::pi}]
    list [expr {abs([dict get $figures integ_excess_lo_max_deg] - $at_unity) > 0.15}] \
         [expr {abs([dict get $figures integ_excess_lo_max_deg] - [excess 250e6]) < 0.01}]
} -result {1 1}

# ============================================================================
# Bad input
# ============================================================================

test integ-2.1 {a missing range end fails} -body {
    set folder [write_integ [helpers::folder integ_missing]]
    file delete [file join $folder integ_hi_min.dat]
    helpers::failure [helpers::run integ.tcl $folder] "*missing data file*integ_hi_min.dat*"
} -result failed

test integ-2.2 {a gain that never falls to 0 dB fails} -body {
    set folder [write_integ [helpers::folder integ_flat]]
    set frequencies [helpers::log_sweep 1e5 1e9 50]
    helpers::write_columns [file join $folder integ_lo_min.dat] {frequency gain_db phase_deg} \
        [list $frequencies [lrepeat [llength $frequencies] 20.0] [lrepeat [llength $frequencies] -90.0]]
    helpers::failure [helpers::run integ.tcl $folder] "*integ_lo_min.dat*never falls to 0 dB*"
} -result failed

test integ-2.3 {a garbled number fails} -body {
    set folder [write_integ [helpers::folder integ_garbled]]
    helpers::replace_line [file join $folder integ_hi_max.dat] 3 " 1.2e5 x -90"
    helpers::failure [helpers::run integ.tcl $folder] "*integ_hi_max.dat*"
} -result failed

cleanupTests
