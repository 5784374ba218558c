# ----------------------------------------------------------------------------
# logic.tcl   tuning logic testbenches in Icarus
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl  {rtl/tune_sync.sv rtl/tune_mclk.sv rtl/tune_ctrl.sv}

    # Testbench, its plusargs and every figure it must print. The search
    # testbench runs in three parts, each short enough to be a bench.
    variable benches {
        sweep_tt {
            testbench tb/tune_ctrl_tb.sv
            plusargs  {+laws=tb/laws +group=sweep_tt}
            figures {
                sweep_tt_fault sweep_tt_outside sweep_tt_runs sweep_tt_fail
                calibration_mean_cycles calibration_max_cycles total_runs total_fail
            }
        }
        sweep_ss_hot {
            testbench tb/tune_ctrl_tb.sv
            plusargs  {+laws=tb/laws +group=sweep_ss_hot}
            figures {
                sweep_ss_hot_fault sweep_ss_hot_outside sweep_ss_hot_runs sweep_ss_hot_fail
                calibration_mean_cycles calibration_max_cycles total_runs total_fail
            }
        }
        cases {
            testbench tb/tune_ctrl_tb.sv
            plusargs  {+laws=tb/laws +group=cases}
            figures {
                range_end_runs range_end_fail change_runs change_fail pd_runs pd_fail
                unreachable_runs unreachable_fail mclk_stop_runs mclk_stop_fail
                clk_stop_runs clk_stop_fail retry_runs retry_fail clk_stop_max_mclk
                calibration_max_cycles total_runs total_fail
            }
        }
        reset {
            testbench tb/tune_ctrl_reset_tb.sv
            plusargs  {}
            figures   {reset_samples reset_wrong reset_unknown}
        }
    }
}

# ============================================================================
# Figures
# ============================================================================

# Every 'name = number' line of a testbench log, as a dict. A line that
# starts with a name and '=' but holds anything else fails, as does a figure
# printed twice with different values or a required one that is missing.
proc logic::read_figures {path required} {
    if {![file isfile $path]} {
        measure::fail "missing testbench log $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set figures {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=} $line -> name]} {
            continue
        }
        if {![regexp {^\s*[A-Za-z0-9_]+\s*=\s*(\S+)\s*$} $line -> text]} {
            measure::fail "$path line $line_number: '$name' is not followed by\
                           '= number': '[string trim $line]'"
        }
        set value [measure::parse_number $text "$path line $line_number: $name"]
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            measure::fail "$path line $line_number: $name printed again as $text,\
                           first as [dict get $figures $name]"
        }
        dict set figures $name $value
    }

    foreach name $required {
        if {![dict exists $figures $name]} {
            measure::fail "$path: no figure $name (did the testbench finish?)"
        }
    }
    return $figures
}

# ============================================================================
# Runs
# ============================================================================

proc logic::execute {folder log arguments} {
    set path [file join $folder $log]
    if {[catch {exec {*}$arguments >& $path} message]} {
        measure::fail "[lindex $arguments 0] failed ($message); see $path"
    }
    return $path
}

# Compiles and runs one testbench in the folder and returns its figures
proc logic::run {bench folder} {
    variable root
    variable rtl
    variable benches
    if {![dict exists $benches $bench]} {
        measure::fail "unknown bench '$bench', not one of [dict keys $benches]"
    }
    set folder [file normalize $folder]
    set settings [dict get $benches $bench]
    set testbench [dict get $settings testbench]
    set top [file rootname [file tail $testbench]]
    set vvp [file join $folder $top.vvp]
    file delete $vvp

    # paths in the testbench's plusargs are named from the project's root
    set here [pwd]
    cd $root
    try {
        execute $folder ${top}_compile.log [list iverilog -g2012 -o $vvp {*}$rtl $testbench]
        set log [execute $folder $top.log [list vvp -n $vvp {*}[dict get $settings plusargs]]]
    } finally {
        cd $here
    }
    return [read_figures $log [dict get $settings figures]]
}

# Run folder: the argument, else $SIGNOFF_DIR, else build/logic/BENCH
proc logic::folder {bench arguments} {
    global env
    variable root
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic $bench]
    }
    file mkdir $folder
    return [file normalize $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main {
        if {[llength $argv] < 1 || [llength $argv] > 2} {
            measure::fail "usage: tclsh meas/logic.tcl BENCH ?run_folder?, BENCH one of\
                          [dict keys $logic::benches]"
        }
        set bench [lindex $argv 0]
        if {![dict exists $logic::benches $bench]} {
            measure::fail "unknown bench '$bench', not one of [dict keys $logic::benches]"
        }
        set figures [logic::run $bench [logic::folder $bench [lrange $argv 1 end]]]
        dict for {name value} $figures {
            measure::figure $name $value
        }
    }
}
