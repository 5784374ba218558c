# ----------------------------------------------------------------------------
# startup.test   tests of meas/startup.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Synthetic start-up
# ============================================================================

# vcm rises as 0.9 (1 - exp(-t/tau_cm)) and the 1 MHz tone of 100 mV as
# (1 - exp(-t/tau_tone)), 20 us sampled every 5 ns; peak sets the tone's
# final amplitude.  Optional glitches
# are given as {start stop} spans: tone amplitude doubled, or vcm 50 mV up.
proc write_startup {folder tau_cm tau_tone {tone_glitch {}} {cm_glitch {}}
                    {start 0.0} {peak 0.1}} {
    global helpers::pi
    set times [helpers::time_grid $start 20e-6 5e-9]
    set vout {}
    set vcm {}
    foreach time $times {
        set amplitude [expr {$peak * (1.0 - exp(-$time / $tau_tone))}]
        if {$tone_glitch ne "" && $time >= [lindex $tone_glitch 0]
                && $time <= [lindex $tone_glitch 1]} {
            set amplitude [expr {2.0 * $amplitude}]
        }
        lappend vout [expr {0.02 + $amplitude * sin(2.0 * $pi * 1e6 * $time)}]
        set level [expr {0.9 * (1.0 - exp(-$time / $tau_cm))}]
        if {$cm_glitch ne "" && $time >= [lindex $cm_glitch 0]
                && $time <= [lindex $cm_glitch 1]} {
            set level [expr {$level + 0.05}]
        }
        lappend vcm $level
    }
    helpers::write_columns [file join $folder startup.dat] {time vout vcm} \
        [list $times $vout $vcm]
    return $folder
}

# Last time at which vcm is more than 10 mV from its mean over 19 to 20 us
proc vcm_settle {tau_cm} {
    set tail [expr {0.9 * $tau_cm / 1e-6
                    * (exp(-19e-6 / $tau_cm) - exp(-20e-6 / $tau_cm))}]
    return [expr {-$tau_cm * log((0.01 + $tail) / 0.9) * 1e6}]
}

# ============================================================================
# Known answers
# ============================================================================

test startup-1.1 {tone settles last, in the window ending at 6 us} -body {
    # Window 5-6 us holds 93.6 mV against 100 mV (6.4 %), 6-7 us 96.1 mV
    set folder [write_startup [helpers::folder startup_tone] 0.5e-6 2e-6]
    helpers::check [helpers::run startup.tcl $folder] {{settle_us 6.0 1e-6} {pass_db 6.0206 0.01}}
} -result {}

test startup-1.2 {vcm settles last, near 8.99 us} -body {
    set folder [write_startup [helpers::folder startup_cm] 2e-6 1e-6]
    helpers::check [helpers::run startup.tcl $folder] \
        [list [list settle_us [vcm_settle 2e-6] 0.01] {pass_db 6.0206 0.01}]
} -result {}

test startup-1.3 {the vcm settling time of startup-1.2 in closed form} -body {
    format %.3f [vcm_settle 2e-6]
} -result 8.989

test startup-1.4 {settled from the start reads 0} -body {
    set folder [write_startup [helpers::folder startup_none] 1e-12 1e-12]
    helpers::check [helpers::run startup.tcl $folder] {{settle_us 0.0 1e-9} {pass_db 6.0206 0.01}}
} -result {}

test startup-1.5 {a tone glitch at 12 us sets the time to 13 us} -body {
    set folder [write_startup [helpers::folder startup_late_tone] 0.5e-6 0.5e-6 \
                    {12.2e-6 12.6e-6}]
    helpers::check [helpers::run startup.tcl $folder] {{settle_us 13.0 1e-6} {pass_db 6.0206 0.01}}
} -result {}

test startup-1.6 {a 25 mV tone reads 6 dB below the 50 mV input} -body {
    set folder [write_startup [helpers::folder startup_small] 0.5e-6 0.5e-6 {} {} 0.0 0.025]
    helpers::check [helpers::run startup.tcl $folder] {{settle_us 2.25 0.01} {pass_db -6.0206 0.01}}
} -result {}

# ============================================================================
# Bad input
# ============================================================================

test startup-2.1 {a tone still moving within the last 2 us fails} -body {
    set folder [write_startup [helpers::folder startup_undecided_tone] 0.5e-6 0.5e-6 \
                    {18.2e-6 18.6e-6}]
    helpers::failure [helpers::run startup.tcl $folder] "*still unsettled at 19 us*"
} -result failed

test startup-2.2 {vcm still moving within the last 2 us fails} -body {
    set folder [write_startup [helpers::folder startup_undecided_cm] 0.5e-6 0.5e-6 \
                    {} {18.5e-6 18.7e-6}]
    helpers::failure [helpers::run startup.tcl $folder] "*still unsettled at 18.7 us*"
} -result failed

test startup-2.3 {data that does not start at 0 fails} -body {
    set folder [write_startup [helpers::folder startup_late] 0.5e-6 0.5e-6 {} {} 1e-6]
    helpers::failure [helpers::run startup.tcl $folder] "*not at 0*"
} -result failed

test startup-2.4 {no tone at the output fails} -body {
    set folder [write_startup [helpers::folder startup_silent] 0.5e-6 0.5e-6]
    set path [file join $folder startup.dat]
    set table [list [helpers::time_grid 0.0 20e-6 5e-9]]
    lappend table [lrepeat [llength [lindex $table 0]] 0.02]
    lappend table [lrepeat [llength [lindex $table 0]] 0.9]
    helpers::write_columns $path {time vout vcm} $table
    helpers::failure [helpers::run startup.tcl $folder] "*no tone at the output*"
} -result failed

test startup-2.5 {a missing file fails} -body {
    helpers::failure [helpers::run startup.tcl [helpers::folder startup_missing]] \
        "*missing data file*startup.dat*"
} -result failed

test startup-2.6 {a garbled row fails} -body {
    set folder [write_startup [helpers::folder startup_garbled] 0.5e-6 0.5e-6]
    helpers::replace_line [file join $folder startup.dat] 1000 " 4.99500000e-06 0.01"
    helpers::failure [helpers::run startup.tcl $folder] "*line 1000: 2 fields, expected 3*"
} -result failed

cleanupTests
