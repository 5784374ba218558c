# ----------------------------------------------------------------------------
# loop.tcl   tuning loop on transistors at the four range ends
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] loop_wave.tcl]
source [file join [file dirname [file normalize [info script]]] response.tcl]
source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval loop {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable f_ref     16.368e6
    variable window    8
    variable k_table   benches/loop_k.tab
    variable targets   {lo_min 4.0e6 0 lo_max 7.5e6 0 hi_min 7.0e6 1 hi_max 14.0e6 1}

    # master's small-signal sweep, and the transient's length and step
    variable currents  {4e-6 5.5e-6 7.5e-6 10e-6 14e-6 20e-6 28e-6 38e-6 48e-6}
    variable tran_stop 52e-6
    variable tran_step 2e-9
}

# ============================================================================
# Files and runs
# ============================================================================

proc loop::read_k {path} {
    variable targets
    if {![file isfile $path]} {
        measure::fail "missing k table $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set table {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            measure::fail "$path: '$line' is not a setting and a ratio"
        }
        lassign $fields name value
        if {[dict exists $table $name]} {
            measure::fail "$path: $name twice"
        }
        set value [measure::parse_number $value "$path: k of $name"]
        if {$value < 0.9 || $value > 1.3} {
            measure::fail "$path: k of $name is [format %.4g $value], outside 0.9 to 1.3"
        }
        dict set table $name $value
    }
    foreach {name cutoff range} $targets {
        if {![dict exists $table $name]} {
            measure::fail "$path: no k for $name"
        }
    }
    return $table
}

proc loop::exec_logged {folder log args} {
    if {[catch {exec {*}$args >& [file join $folder $log]} message]} {
        measure::fail "[lindex $args 0] failed ($message); see [file join $folder $log]"
    }
}

# ngspice's log must also show that the operating point or the transient
# never took ngspice's fallback, which can leave latches undecided
proc loop::check_log {folder deck} {
    set path [file join $folder [file rootname $deck].log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {transient op|starting transient analysis for op} $text]} {
        measure::fail "$deck: the operating point came from ngspice's transient fallback (log in $path)"
    }
    if {[regexp -nocase {mismatched xspice/co-simulator} $text]} {
        measure::fail "$deck: d_cosim's ports do not match the logic (log in $path)"
    }
}

# ngspice's vlnggen script runs Verilator and builds the shared library that
# d_cosim loads. It names the library after the first file ending in .v, so
# with SystemVerilog sources it writes .so, which is renamed here.
# (Icarus through ivlng crawls at a 1 ps step while an output bit is held
# at 1, so the loop bench uses Verilator.)
proc loop::build_logic {folder name parameters} {
    variable root
    set work [file join $folder logic_$name]
    file delete -force $work
    file mkdir $work
    set sources [list [file join $root rtl tune_sync.sv] [file join $root rtl tune_mclk.sv] \
                     [file join $root rtl tune_ctrl.sv] [file join $root benches loop_wrap.sv]]
    set options [list --top-module loop_wrap -Wno-fatal]
    foreach parameter $parameters {
        lappend options -G$parameter
    }
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -- vlnggen {*}$options {*}$sources < /dev/null \
                           >& build.log} message]
    cd $here
    set built [file join $work .so]
    if {$status || ![file isfile $built]} {
        measure::fail "Verilator build of the logic for $name failed; see [file join $work build.log]"
    }
    set library [file join $work loop_$name.so]
    file rename -force $built $library
    return $library
}

# ============================================================================
# Decks
# ============================================================================

proc loop::includes {header netlist} {
    variable root
    global env
    set lines [list ".include $header" ".include $netlist"]
    foreach cell {tune_osc tune_cmp tune_dac} {
        set path [file join $root build netlist $cell.wl.spice]
        if {![file isfile $path]} {
            measure::fail "missing netlist $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# bias_gen with ladder_rc for VCMI and the series elements' gate, as the
# tuned filter wires them; the filter's cells carry no signal here and are
# left out of the transient
proc loop::bias_lines {osc_en itune_node} {
    return [list \
        "XB iref $itune_node rng 0 vcm vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 vdd 0 ise" \
        "+ $osc_en it6 it7 ib6 ib7 ib8 gib bias_gen" \
        "XL vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcmi 0 ise ladder_rc" \
        "XO it6 it7 ib6 ib7 vbpc vbnc rsel vcmi ise $osc_en oscp oscn amp_ok vdd 0 tune_osc"]
}

proc loop::dac_lines {out} {
    set lines [list "XD gib vbpc $out dac_en"]
    set pins {}
    for {set k 14} {$k >= 0} {incr k -1} {lappend pins t$k}
    for {set k 6} {$k >= 0} {incr k -1} {lappend pins b$k}
    lappend lines "+ $pins vdd 0 tune_dac"
    return $lines
}

# Master alone at fixed ITUNE: operating point, then a current into OSCP
# against OSCN; the impedance peaks at the small-signal resonance Gm / 2 pi C
proc loop::master_deck {header netlist vdd range} {
    variable currents
    set lines [list "* derivedladder loop bench, master small-signal sweep"]
    lappend lines {*}[includes $header $netlist]
    lappend lines "Vdd vdd 0 $vdd" "Vbias bsup 0 3.3" "Iref bsup iref 10u" \
        ".param itv = 10u" "Iit bsup itune {itv}" "Vrng rng 0 [expr {$range * $vdd}]" \
        "Ven osc_en 0 $vdd"
    lappend lines {*}[bias_lines osc_en itune]
    lappend lines "Iinj oscn oscp dc 0 ac 1u" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "save oscp oscn"
    set index 0
    foreach current $currents {
        lappend lines "alterparam itv = $current" "reset" "ac dec 400 1meg 60meg" \
            "let z = mag(v(oscp) - v(oscn))" "wrdata master_$index.dat z" "destroy all"
        incr index
    }
    lappend lines "quit 0" ".endc" ".end"
    return [join $lines \n]
}

# DAC into bias_gen's ITUNE pin at three codes
proc loop::dac_deck {header netlist vdd} {
    set lines [list "* derivedladder loop bench, DAC law"]
    lappend lines {*}[includes $header $netlist]
    lappend lines "Vdd vdd 0 $vdd" "Vbias bsup 0 3.3" "Iref bsup iref 10u" \
        "Vrng rng 0 0" "Ven dac_en 0 $vdd"
    lappend lines {*}[lrange [bias_lines 0 itune] 0 1]
    lappend lines "Vmi dacout itune 0"
    lappend lines {*}[dac_lines dacout]
    for {set k 14} {$k >= 0} {incr k -1} {lappend lines "Vt$k t$k 0 0"}
    for {set k 6} {$k >= 0} {incr k -1} {lappend lines "Vb$k b$k 0 0"}
    lappend lines ".control" "set num_threads=1" "save i(Vmi)"
    foreach {name code} {low 0 middle 1024 high 2047} {
        for {set k 14} {$k >= 0} {incr k -1} {
            lappend lines "alter Vt$k dc = [expr {($code >> 7) > $k ? $vdd : 0}]"
        }
        for {set k 6} {$k >= 0} {incr k -1} {
            lappend lines "alter Vb$k dc = [expr {($code >> $k) & 1 ? $vdd : 0}]"
        }
        lappend lines "op" "let current = i(Vmi)" "echo \"dac_$name = \$&current\"" \
            "destroy all"
    }
    lappend lines "quit 0" ".endc" ".end"
    return [join $lines \n]
}

# Tuner and logic from a supply ramp: reset holds through the ramp, then
# the logic enables the DAC at the preset code and starts the master
proc loop::tran_deck {header netlist vdd range library} {
    variable f_ref
    variable tran_stop
    variable tran_step
    global env
    set period [expr {1.0 / $f_ref}]
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list "* derivedladder loop bench, transient"]
    lappend lines {*}[includes $header $netlist] ".include $cells" ".option klu"
    lappend lines "Vdd vdd 0 pwl(0 0 1u $vdd)" "Vbias bsup 0 pwl(0 0 1u 3.3)" \
        "Iref bsup iref pwl(0 0 1u 10u)" "Vrng rng 0 pwl(0 0 1u [expr {$range * $vdd}])" \
        "Vrst rstn 0 pwl(0 0 1.5u 0 1.51u $vdd)"
    lappend lines {*}[bias_lines osc_en itune]
    lappend lines "XK oscp oscn mclk ib8 osc_en vdd 0 tune_cmp" "Vmi dacout itune 0"
    lappend lines {*}[dac_lines dacout]

    # reference clock through two kit inverters
    lappend lines [format "Vclk clks 0 pulse(0 %s 0 0.3n 0.3n %.5gn %.5gn)" $vdd \
                       [expr {$period / 2e-9 - 0.3}] [expr {$period / 1e-9}]] \
        "XC1 clks 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1" \
        "XC2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2"

    # logic, its outputs each through one kit inverter
    set low [expr {0.3 * $vdd}]
    set high [expr {0.7 * $vdd}]
    set driven {}
    for {set k 14} {$k >= 0} {incr k -1} {lappend driven t$k}
    for {set k 6} {$k >= 0} {incr k -1} {lappend driven b$k}
    lappend driven dac_en osc_en
    set watched {locked fault}
    for {set k 10} {$k >= 0} {incr k -1} {lappend watched c$k}
    lappend lines ".model tologic adc_bridge(in_low = $low in_high = $high)" \
        ".model toanalog dac_bridge(out_low = 0 out_high = $vdd t_rise = 0.2n t_fall = 0.2n)" \
        ".model control d_cosim simulation = \"$library\"" \
        "Ain \[clk rstn mclk amp_ok\] \[d_clk d_rstn d_mclk d_amp\] tologic"
    set outputs [concat [lmap n $driven {set n d_n_$n}] [lmap n $watched {set n d_$n}]]
    lappend lines "Actrl \[d_clk d_rstn d_mclk d_amp\] \[$outputs\] control"
    lappend lines "Aout \[$outputs\] \[[concat [lmap n $driven {set n a_n_$n}] $watched]\] toanalog"
    foreach name $driven {
        lappend lines "Xbuf_$name a_n_$name 0 0 vdd vdd $name sky130_fd_sc_hd__inv_1"
    }

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save mclk oscp oscn amp_ok i(Vmi) [join $watched]" \
        "stop when v(locked) > [expr {0.5 * $vdd}]" \
        "stop when v(fault) > [expr {0.5 * $vdd}]" \
        [format "tran %.4gn %.4gu 0 %.4gn uic" [expr {$tran_step / 1e-9}] \
             [expr {$tran_stop / 1e-6}] [expr {$tran_step / 1e-9}]] \
        "let osc = v(oscp) - v(oscn)" "let idac = i(Vmi)" \
        "wrdata loop_run.dat mclk osc amp_ok idac [join $watched]" "quit 0" ".endc" ".end"
    return [join $lines \n]
}

# The tuned filter in hold: the DAC at the final code drives ITUNE, the
# master is off, and the ac run reads the cut-off
proc loop::ac_deck {header netlist vdd range code} {
    variable root
    set lines [list "* derivedladder loop bench, tuned filter at the final code" \
                   ".include $header" ".include $netlist"]
    foreach cell {tune_osc tune_cmp tune_dac derivedladder_tuned} {
        lappend lines ".include [file join $root build netlist $cell.wl.spice]"
    }
    set pins {}
    for {set k 14} {$k >= 0} {incr k -1} {
        lappend pins t$k
        lappend lines "Vt$k t$k 0 [expr {($code >> 7) > $k ? $vdd : 0}]"
    }
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend pins b$k
        lappend lines "Vb$k b$k 0 [expr {($code >> $k) & 1 ? $vdd : 0}]"
    }
    lappend lines "Vdd vdd 0 $vdd" "Vbias bsup 0 3.3" "Iref bsup iref 10u" \
        "Vrng rng 0 [expr {$range * $vdd}]" "Vden dac_en 0 $vdd" \
        "Vsp sp vcm dc 0 ac 0.5" "Vsn sn vcm dc 0 ac -0.5" "Rsp sp inp 1k" "Rsn sn inn 1k" \
        "XF inp inn outp outn itune iref rng 0 vcm" "+ $pins" \
        "+ dac_en 0 mclk amp_ok vdd 0 derivedladder_tuned" \
        ".nodeset v(outp)=[expr {0.6 * $vdd}] v(outn)=[expr {0.6 * $vdd}]" \
        ".include [file join $root benches cm_guide.inc]" "Clp outp 0 1p" "Cln outn 0 1p" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save outp outn xf.itune" \
        "ac dec 100 10k 300meg" \
        "let guide = abs(@bcmg1p\[i\]) + abs(@bcmg2p\[i\]) + abs(@bcmg3p\[i\]) + abs(@bcmg4p\[i\])" \
        "if guide > 0" "  alterparam guide_on = 0" "  reset" "  ac dec 100 10k 300meg" "end" \
        "let gain_db = db(v(outp) - v(outn))" "wrdata loop_ac.dat gain_db" "quit 0" ".endc" ".end"
    return [join $lines \n]
}

# ============================================================================
# Steps
# ============================================================================

proc loop::master_law {folder header netlist vdd range} {
    variable currents
    set deck master_$range.sp
    characterise::write_file [file join $folder $deck] [master_deck $header $netlist $vdd $range]
    characterise::run_ngspice $folder $deck
    check_log $folder $deck
    set peaks {}
    set index 0
    foreach current $currents {
        set path [file join $folder master_$index.dat]
        set table [measure::read_table $path {frequency z} 10]
        lappend peaks [loopwave::peak_frequency [measure::column $table frequency] \
                           [measure::column $table z] "$path (ITUNE [format %.3g $current] A)"]
        file rename -force $path [file join $folder master_${range}_$index.dat]
        incr index
    }
    return $peaks
}

proc loop::dac_law {folder header netlist vdd} {
    set deck dac_law.sp
    characterise::write_file [file join $folder $deck] [dac_deck $header $netlist $vdd]
    characterise::run_ngspice $folder $deck
    check_log $folder $deck
    set channel [open [file join $folder dac_law.log] r]
    set text [read $channel]
    close $channel
    set law {}
    foreach name {low middle high} {
        if {![regexp "dac_$name = (\\S+)" $text -> value]} {
            measure::fail "dac_law.log holds no dac_$name"
        }
        dict set law $name [expr {abs([measure::parse_number $value dac_$name])}]
    }
    return $law
}

proc loop::preset_code {law current} {
    set step [expr {([dict get $law high] - [dict get $law low]) / 2047.0}]
    if {$step <= 0} {
        measure::fail "the DAC's output does not rise with its code"
    }
    set code [expr {round(($current - [dict get $law low]) / $step)}]
    if {$code < 1 || $code > 2046} {
        measure::fail "ITUNE [format %.4g $current] A needs code $code, outside the DAC"
    }
    return $code
}

# Window, lock and state at the end of the transient
proc loop::read_run {path vdd} {
    variable f_ref
    variable window
    set watched {locked fault}
    for {set k 10} {$k >= 0} {incr k -1} {lappend watched c$k}
    set table [measure::read_table $path [concat {time mclk osc amp_ok idac} $watched] 100]
    set times [measure::column $table time]
    set end [lindex $times end]
    set last {}
    foreach name $watched {
        lappend last [lindex [measure::column $table $name] end]
    }
    # the run stops as LOCKED or FAULT crosses half the supply
    set locked [expr {[lindex $last 0] > 0.5 * $vdd}]
    set fault [expr {[lindex $last 1] > 0.5 * $vdd}]
    set code [loopwave::code_of [lrange $last 2 end] $vdd "CODE at the end"]

    # the count window that ended the search, less a margin for the read
    set span [expr {(1 << $window) / $f_ref}]
    set stop [expr {$end - 0.3e-6}]
    set start [expr {$stop - $span + 0.5e-6}]
    set edges [loopwave::rising_edges $times [measure::column $table mclk] [expr {0.5 * $vdd}]]
    set f_osc [loopwave::edge_frequency $edges $start $stop "MCLK in the last window"]
    set amplitude [loopwave::half_swing $times [measure::column $table osc] $start $stop \
                       "master swing in the last window"]
    set currents [measure::slice $times [measure::column $table idac] [expr {$end - 1e-6}] $end]
    set current [expr {abs([measure::mean $currents])}]
    return [dict create locked $locked fault $fault code $code f_osc $f_osc \
                amplitude $amplitude current $current end $end]
}

# ============================================================================
# Bench
# ============================================================================

proc loop::main {} {
    variable root
    variable targets
    variable f_ref
    variable window
    variable k_table
    variable currents
    global env

    set folder [file normalize [measure::run_folder]]
    set header [characterise::environment_file SIGNOFF_HEADER]
    set netlist [characterise::environment_file SIGNOFF_NETLIST]
    set vdd [measure::parse_number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set k [read_k [file join $root $k_table]]

    set law [dac_law $folder $header $netlist $vdd]
    foreach range {0 1} {
        set peaks($range) [master_law $folder $header $netlist $vdd $range]
    }

    foreach {name cutoff range} $targets {
        set ratio [dict get $k $name]
        set target [expr {round($cutoff * (1 << $window) / ($ratio * $f_ref))}]
        set commanded [expr {$ratio * $target * $f_ref / (1 << $window)}]
        set f_wanted [expr {$target * $f_ref / (1 << $window)}]
        set current [loopwave::inverse_loglog $currents $peaks($range) $f_wanted \
                         "master's resonance against ITUNE, $name"]
        set code [preset_code $law $current]

        # logic with the bench's window, from the preset code, built by
        # Verilator for d_cosim
        set library [build_logic $folder $name [list TARGET=$target RANGE=$range \
            SHORT_LOG2=$window FULL_LOG2=$window START_CODE=$code START_STEP=1]]

        set deck tran_$name.sp
        characterise::write_file [file join $folder $deck] \
            [tran_deck $header $netlist $vdd $range $library]
        characterise::run_ngspice $folder $deck
        check_log $folder $deck
        file rename -force [file join $folder loop_run.dat] [file join $folder loop_$name.dat]
        set run [read_run [file join $folder loop_$name.dat] $vdd]
        if {![dict get $run locked] || [dict get $run fault]} {
            measure::fail "$name: the loop ended without LOCKED at\
                           [format %.3g [expr {[dict get $run end] * 1e6}]] us\
                           (FAULT [dict get $run fault], code [dict get $run code])"
        }

        # the filter at the final code's current
        set deck ac_$name.sp
        characterise::write_file [file join $folder $deck] \
            [ac_deck $header $netlist $vdd $range [dict get $run code]]
        characterise::run_ngspice $folder $deck
        file rename -force [file join $folder loop_ac.dat] [file join $folder ac_$name.dat]
        lassign [measure_setting [file join $folder ac_$name.dat] [edge_ratio]] fc

        # small-signal resonance at the final current
        set f_small [loopwave::inverse_loglog $peaks($range) $currents \
                         [dict get $run current] "ITUNE against resonance, $name"]
        set f_osc [dict get $run f_osc]
        set ratio_here [expr {$fc / $f_osc}]

        measure::figure loop_err_${name}_pct [expr {100.0 * abs($fc / $commanded - 1)}]
        measure::figure loop_range_end_err_${name}_pct [expr {100.0 * abs($fc / $cutoff - 1)}]
        measure::figure loop_master_err_${name}_pct [expr {100.0 * abs($f_osc / $f_wanted - 1)}]
        measure::figure loop_fosc_err_${name}_pct [expr {100.0 * abs($f_osc / $f_small - 1)}]
        measure::figure loop_k_${name} $ratio_here
        measure::figure loop_k_shift_${name}_pct [expr {100.0 * abs($ratio_here / $ratio - 1)}]
        measure::figure loop_amp_${name}_mv [expr {1e3 * [dict get $run amplitude]}]
        measure::figure loop_code_${name} [dict get $run code]
        measure::figure loop_preset_${name} $code
        measure::figure loop_lock_${name}_us [expr {1e6 * [dict get $run end]}]
    }
}

measure::main loop::main
