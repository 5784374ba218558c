# ----------------------------------------------------------------------------
# model_check.tcl   runs the model testbench at the model bench's cut-offs
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] meas characterise.tcl]

namespace eval model_check {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable settings {lo_min lo_max hi_min hi_max}
    variable folder   build/model/check
    variable checks   15
}

# ============================================================================
# Figures
# ============================================================================

# The four fc_model_<setting>_mhz figures of a model bench log, as a dict
# by setting. A figure that is missing, not a positive number or printed
# twice with different values fails, as does any line that starts with a
# figure's name and is not a clean 'name = number'.
proc model_check::read_figures {path} {
    variable settings
    if {![file isfile $path]} {
        measure::fail "missing model bench log $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names [lmap setting $settings {format fc_model_%s_mhz $setting}]
    set figures {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)} $line -> word] || $word ni $names} {
            continue
        }
        if {![regexp {^\s*[A-Za-z0-9_]+\s*=\s*(\S+)\s*$} $line -> text]} {
            measure::fail "$path line $line_number: '$word' is not followed by\
                           '= number': '[string trim $line]'"
        }
        set value [measure::parse_number $text "$path line $line_number: $word"]
        if {!($value > 0.0)} {
            measure::fail "$path line $line_number: $word is $text, not a positive cut-off"
        }
        if {[dict exists $figures $word] && [dict get $figures $word] != $value} {
            measure::fail "$path line $line_number: $word printed again as $text,\
                           first as [dict get $figures $word]"
        }
        dict set figures $word $value
    }

    set result {}
    foreach setting $settings name $names {
        if {![dict exists $figures $name]} {
            measure::fail "$path: no figure $name (did the model bench finish?)"
        }
        dict set result $setting [dict get $figures $name]
    }
    return $result
}

# ITUNE endpoints in amperes from the benches' shared settings
proc model_check::endpoints {path} {
    foreach name {itune_lo itune_hi} {
        dict set result $name [characterise::bench_parameter $path $name]
    }
    return $result
}

# ============================================================================
# Testbench
# ============================================================================

proc model_check::run_bench {figures currents table} {
    variable folder
    variable checks
    file mkdir $folder
    set vvp [file join $folder derivedladder_tb.vvp]
    set log [file join $folder derivedladder_tb.log]
    file delete $vvp $log

    if {[catch {exec iverilog -g2012 -o $vvp -DMODEL_TABLE=\"$table\" \
                    rtl/derivedladder.sv tb/derivedladder_tb.sv 2>@1} message]} {
        measure::fail "iverilog failed: $message"
    }

    set arguments [list +itune_lo=[dict get $currents itune_lo] \
                       +itune_hi=[dict get $currents itune_hi]]
    dict for {setting value} $figures {
        lappend arguments +fc_${setting}_mhz=$value
    }
    set status [catch {exec vvp -n $vvp {*}$arguments 2>@1} printed]
    regsub {\nchild process exited abnormally$} $printed {} printed
    set channel [open $log w]
    puts $channel $printed
    close $channel
    puts $printed

    # Beside the exit status, the bench must have reported every check and
    # its closing line, so a run cut short cannot pass.
    if {$status != 0} {
        measure::fail "the testbench failed; see $log"
    }
    set judged [regexp -all -line {\s(pass|FAIL)$} $printed]
    if {$judged != $checks || ![regexp -line "^derivedladder_tb: all $checks checks passed$" $printed]} {
        measure::fail "the testbench reported $judged of $checks checks and no pass; see $log"
    }
}

proc model_check::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        measure::fail "usage: tclsh scripts/model_check.tcl COMMAND_LOG CHARACTERISATION"
    }
    lassign [lmap path $arguments {file normalize $path}] log table
    if {![file isfile $table]} {
        measure::fail "missing characterisation file $table"
    }
    set figures [read_figures $log]

    # everything else is named from the project's root
    cd $root
    set currents [endpoints benches/settings.inc]
    run_bench $figures $currents $table
}

# ============================================================================
# Run
# ============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_check::main $argv} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "model_check.tcl: error: $message"
        exit 1
    }
    exit 0
}
