# ----------------------------------------------------------------------------
# logic.test   tests of meas/logic.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root meas logic.tcl]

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
    helpers::copy_case logic_cases_good.log $folder
    set path [file join $folder logic_cases_good.log]
    helpers::replace_line $path $number $text
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_cases {path} {
    return [logic::read_figures $path [dict get $logic::benches cases figures]]
}

# Runs a bench with its settings changed for the test, and puts them back
proc run_changed {bench key value folder} {
    set saved $logic::benches
    dict set logic::benches $bench $key $value
    try {
        return [logic::run $bench $folder]
    } finally {
        set logic::benches $saved
    }
}

# ============================================================================
# Figures
# ============================================================================

test logic-1.1 {every figure of a good log, the note line ignored} -body {
    set figures [read_cases [file join $helpers::cases logic_cases_good.log]]
    list [dict size $figures] [dict get $figures pd_runs] [dict get $figures retry_runs] \
        [dict get $figures clk_stop_max_mclk] [dict get $figures calibration_max_cycles] \
        [dict get $figures total_runs] [dict get $figures total_fail]
} -result {18 11.0 14.0 130.0 29834.0 88.0 0.0}

test logic-1.2 {a missing figure fails} -body {
    failure_of {read_cases [file join $helpers::cases logic_cases_missing.log]}
} -match glob -result {*no figure clk_stop_fail*}

test logic-1.3 {a garbled number fails} -body {
    failure_of {read_cases [file join $helpers::cases logic_cases_garbled.log]}
} -match glob -result {*line 17*calibration_max_cycles is not a number*298x4*}

test logic-1.4 {a missing log fails} -body {
    failure_of {read_cases [file join $helpers::cases logic_cases_absent.log]}
} -match glob -result {missing testbench log*}

test logic-1.5 {a figure with a unit after it fails} -body {
    failure_of {read_cases [variant unit 17 "calibration_max_cycles = 29834 cycles"]}
} -match glob -result {*line 17*calibration_max_cycles*not followed by*}

test logic-1.6 {a figure without a value fails} -body {
    failure_of {read_cases [variant bare 7 "pd_fail ="]}
} -match glob -result {*line 7*pd_fail*not followed by*}

test logic-1.7 {a figure printed again with another value fails} -body {
    failure_of {read_cases [variant twice 19 "pd_fail = 5"]}
} -match glob -result {*line 19*pd_fail printed again as 5*}

test logic-1.8 {a failure count is passed on as printed} -body {
    dict get [read_cases [variant failing 7 "pd_fail = 2"]] pd_fail
} -result 2.0

test logic-1.9 {a testbench stopped before its figures fails} -body {
    set folder [helpers::folder stopped]
    set path [makeFile "FATAL: tb/tune_ctrl_tb.sv:140: cannot open law file x/tt.law" \
                  stopped.log $folder]
    failure_of {read_cases $path}
} -match glob -result {*no figure range_end_runs*}

# ============================================================================
# Runs
# ============================================================================

test logic-2.1 {an unknown bench fails} -body {
    failure_of {logic::run nosuch [helpers::folder unknown]}
} -match glob -result {unknown bench 'nosuch'*}

test logic-2.2 {a testbench that does not compile fails} -body {
    set folder [helpers::folder broken]
    set testbench [makeFile "module broken_tb;\n    initial \$display(\"x\")\nendmodule" \
                       broken_tb.sv $folder]
    failure_of {run_changed reset testbench $testbench $folder}
} -match glob -result {iverilog failed*}

test logic-2.3 {a missing law folder stops the search testbench} -body {
    set folder [helpers::folder no_laws]
    list [failure_of {run_changed cases plusargs [list +laws=$folder/none +group=cases] $folder}] \
        [string match "*cannot open law file*" [read_text [file join $folder tune_ctrl_tb.log]]]
} -match glob -result {{vvp failed*} 1}

test logic-2.4 {a garbled law row stops the search testbench} -body {
    set folder [helpers::folder garbled_laws]
    file copy [file join $helpers::root tb laws ss_hot.law] $folder
    set channel [open [file join $helpers::root tb laws tt.law] r]
    set text [read $channel]
    close $channel
    regsub {\n([0-9]+) } $text "\n\\1O " text
    makeFile $text tt.law $folder
    list [failure_of {run_changed cases plusargs [list +laws=$folder +group=cases] $folder}] \
        [string match "*garbled row*" [read_text [file join $folder tune_ctrl_tb.log]]]
} -match glob -result {{vvp failed*} 1}

test logic-2.5 {the reset testbench runs clean} -body {
    set figures [logic::run reset [helpers::folder reset]]
    list [dict get $figures reset_unknown] [dict get $figures reset_wrong] \
        [expr {[dict get $figures reset_samples] > 100000}]
} -result {0.0 0.0 1}

cleanupTests
