# ----------------------------------------------------------------------------
# model_check.test   tests of the figure reader of scripts/model_check.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root scripts model_check.tcl]

# Message of a call that must fail, or what went wrong
proc failure_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "passed with: $message"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
        return "crashed: $message"
    }
    return $message
}

# Copy of the good log with one line replaced
proc variant {name number text} {
    set folder [helpers::folder $name]
    helpers::copy_case model_check_good.log $folder
    set path [file join $folder model_check_good.log]
    helpers::replace_line $path $number $text
    return $path
}

# ============================================================================
# Figures
# ============================================================================

# Every setting carries a different value, so a swapped pair shows
test model_check-1.1 {four cut-offs read by setting, other figures ignored} -body {
    model_check::read_figures [file join $helpers::cases model_check_good.log]
} -result {lo_min 3.91162 lo_max 7.21194 hi_min 6.91634 hi_max 13.5031}

test model_check-1.2 {a missing figure fails} -body {
    failure_of {model_check::read_figures [file join $helpers::cases model_check_missing.log]}
} -match glob -result {*no figure fc_model_hi_max_mhz*}

test model_check-1.3 {a garbled number fails} -body {
    failure_of {model_check::read_figures [file join $helpers::cases model_check_garbled.log]}
} -match glob -result {*line 20*fc_model_lo_max_mhz is not a number*7.2l194*}

test model_check-1.4 {a missing log fails} -body {
    failure_of {model_check::read_figures [file join $helpers::cases model_check_absent.log]}
} -match glob -result {missing model bench log*}

test model_check-1.5 {a figure with a unit after it fails} -body {
    failure_of {model_check::read_figures [variant unit 23 "fc_model_hi_min_mhz = 6.91634 MHz"]}
} -match glob -result {*line 23*fc_model_hi_min_mhz*not followed by*}

test model_check-1.6 {a figure without '=' fails} -body {
    failure_of {model_check::read_figures [variant bare 23 "fc_model_hi_min_mhz 6.91634"]}
} -match glob -result {*line 23*fc_model_hi_min_mhz*not followed by*}

test model_check-1.7 {nan fails} -body {
    failure_of {model_check::read_figures [variant nan 26 "fc_model_hi_max_mhz = nan"]}
} -match glob -result {*line 26*not a number*nan*}

test model_check-1.8 {a negative cut-off fails} -body {
    failure_of {model_check::read_figures [variant negative 17 "fc_model_lo_min_mhz = -3.91162"]}
} -match glob -result {*line 17*not a positive cut-off*}

test model_check-1.9 {a figure printed again with another value fails} -body {
    failure_of {model_check::read_figures [variant twice 25 "fc_model_lo_min_mhz = 3.95"]}
} -match glob -result {*line 25*fc_model_lo_min_mhz printed again as 3.95*}

# ============================================================================
# ITUNE endpoints
# ============================================================================

test model_check-2.1 {endpoints of the benches' settings} -body {
    set currents [model_check::endpoints [file join $helpers::root benches settings.inc]]
    list [expr {abs([dict get $currents itune_lo] - 5.5e-6) < 1e-12}] \
         [expr {abs([dict get $currents itune_hi] - 50e-6) < 1e-12}]
} -result {1 1}

test model_check-2.2 {settings without itune_hi fail} -body {
    failure_of {model_check::endpoints [file join $helpers::cases model_check_no_itune_hi.inc]}
} -match glob -result {*no .param itune_hi}

cleanupTests
