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

    # master's small-signal sweep, and the transient's length
    variable currents  {4e-6 8e-6 16e-6 30e-6 48e-6}
    variable tran_stop 52e-6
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

# The logic for d_cosim's Icarus module, compiled with the bench's
# parameters
proc loop::build_logic {folder name parameters} {
    variable root
    set vvp [file join $folder loop_$name.vvp]
    set options {}
    foreach parameter $parameters {
        lappend options -Ploop_wrap.$parameter
    }
    set sources {}
    foreach file {rtl/tune_sync.sv rtl/tune_mclk.sv rtl/tune_ctrl.sv benches/loop_wrap.sv} {
        lappend sources [file join $root $file]
    }
    exec_logged $folder compile_$name.log iverilog -g2012 -o $vvp {*}$options {*}$sources
    if {![file isfile $vvp]} {
        measure::fail "iverilog left no $vvp; see [file join $folder compile_$name.log]"
    }
    return $vvp
}

# The transient decks run side by side, one ngspice process each; a
# deck's log may hold d_cosim's time reversals, which
# loopwave::reversals counts once the run's end is known
proc loop::start_tran {folder deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {open "|ngspice -b $deck >& $log" w} channel]
    cd $here
    if {$status} {
        measure::fail "ngspice could not start on $deck ($channel)"
    }
    return $channel
}

proc loop::finish_tran {folder deck channel} {
    set log [file rootname $deck].log
    set status [catch {close $channel} message]
    set path [file join $folder $log]
    if {$status} {
        measure::fail "ngspice failed on $deck ($message), log in $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$} $line]} {
            continue
        }
        if {[regexp -nocase {\merror\M|\mfatal\M|timestep too small|singular matrix|no convergence} $line]} {
            measure::fail "ngspice on $deck: [string trim $line] (log in $path)"
        }
    }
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
        lappend lines {*}[code_alters $code $vdd]
        lappend lines "op" "let current = i(Vmi)" "echo \"dac_$name = \$&current\"" \
            "destroy all"
    }
    lappend lines "quit 0" ".endc" ".end"
    return [join $lines \n]
}

# Master with its comparator at fixed ITUNE, one point {tag range current}
# at a time, each from a reset. Node A (OSCP, OSCN) obeys
# (s C_A + g_A) vA = Gm6 vB + iA and node B obeys (s C_B + g_B) vB =
# -Gm7 vA + iB, so a current into A alone gives Gm7 / C_B = w / Im(-vA / vB)
# and one into B alone Gm6 / C_A = w / Im(vB / vA), whatever the nodes' net
# losses; Gm / 2 pi C is their geometric mean over 2 pi, read at the peak
# of the impedance at A. The comparator loads node A only.
proc loop::master_deck {header netlist vdd points} {
    set lines [list "* derivedladder loop bench, master small-signal runs"]
    lappend lines {*}[includes $header $netlist]
    lappend lines "Vdd vdd 0 $vdd" "Vbias bsup 0 3.3" "Iref bsup iref 10u" \
        ".param itv = 10u rngv = 0" "Iit bsup itune {itv}" "Vrng rng 0 {rngv}" \
        "Ven osc_en 0 $vdd"
    lappend lines {*}[bias_lines osc_en itune]
    # The amplitude loop's integrator has no DC operating point of its own,
    # which sent some points to ngspice's transient fallback, so its output
    # VC is held at VSET, the steering's centre; the node equations above do
    # not depend on the loss that VC sets.
    lappend lines "XK oscp oscn mclk ib8 osc_en vdd 0 tune_cmp" \
        "Ghold 0 xo.vc xo.vset xo.vc 1m" \
        "Iinja oscn oscp dc 0 ac 1u" "Iinjb xo.bn xo.bp dc 0 ac 0" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save oscp oscn xo.bp xo.bn"
    foreach point $points {
        lassign $point tag range current
        lappend lines "alterparam itv = $current" "alterparam rngv = [expr {$range * $vdd}]" \
            "reset" "alter @Iinja\[acmag\] = 1u" "alter @Iinjb\[acmag\] = 0" \
            "ac dec 400 1meg 60meg" "let z = mag(v(oscp) - v(oscn))" \
            "let ratio = -(v(oscp) - v(oscn)) / (v(xo.bp) - v(xo.bn))" \
            "let fb = real(frequency) / imag(ratio)" "wrdata ${tag}_a.dat z fb" "destroy all" \
            "alter @Iinja\[acmag\] = 0" "alter @Iinjb\[acmag\] = 1u" \
            "ac dec 400 1meg 60meg" \
            "let ratio = (v(xo.bp) - v(xo.bn)) / (v(oscp) - v(oscn))" \
            "let fa = real(frequency) / imag(ratio)" "wrdata ${tag}_b.dat fa" "destroy all"
    }
    lappend lines "quit 0" ".endc" ".end"
    return [join $lines \n]
}

proc loop::code_alters {code vdd} {
    set lines {}
    for {set k 14} {$k >= 0} {incr k -1} {
        lappend lines "alter Vt$k dc = [expr {($code >> 7) > $k ? $vdd : 0}]"
    }
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend lines "alter Vb$k dc = [expr {($code >> $k) & 1 ? $vdd : 0}]"
    }
    return $lines
}

# Tuner and logic from a supply ramp: reset holds through the ramp, then
# the logic enables the DAC at the preset code and starts the master
proc loop::tran_deck {header netlist vdd range library step data} {
    variable f_ref
    variable tran_stop
    global env
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list "* derivedladder loop bench, transient"]
    lappend lines {*}[includes $header $netlist] ".include $cells"

    # bypass skips a device whose voltages have not moved since its last
    # evaluation, which halves the load time of this deck
    lappend lines ".option klu bypass=1"
    lappend lines "Vdd vdd 0 pwl(0 0 1u $vdd)" "Vbias bsup 0 pwl(0 0 1u 3.3)" \
        "Iref bsup iref pwl(0 0 1u 10u)" "Vrng rng 0 pwl(0 0 1u [expr {$range * $vdd}])" \
        "Vrst rstn 0 pwl(0 0 1.5u 0 1.51u $vdd)"
    lappend lines {*}[bias_lines osc_en itune]
    # the DAC's current is read across a 1 kohm resistor: the trapezoidal
    # rule leaves a voltage source's branch current ringing by several uA
    # after each code step, while node voltages settle
    lappend lines "XK oscp oscn mclk ib8 osc_en vdd 0 tune_cmp" "Rmi dacout itune 1k"
    lappend lines {*}[dac_lines dacout]

    # reference clock through two kit inverters, which give it real edges;
    # a sine source sets no breakpoints, and a pulse source's four a cycle
    # doubled the deck's time points
    lappend lines [format "Vclk clks 0 sin(%.4g %.4g %.6g)" [expr {$vdd / 2}] \
                       [expr {$vdd / 2}] $f_ref] \
        "XC1 clks 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1" \
        "XC2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2"

    # logic, its outputs each through one kit inverter
    set low [expr {0.3 * $vdd}]
    set high [expr {0.7 * $vdd}]
    set driven {}
    for {set k 14} {$k >= 0} {incr k -1} {lappend driven t$k}
    for {set k 6} {$k >= 0} {incr k -1} {lappend driven b$k}
    set lines_read $driven
    lappend driven dac_en osc_en
    set watched {locked fault}
    lappend lines ".model tologic adc_bridge(in_low = $low in_high = $high)" \
        ".model toanalog dac_bridge(out_low = 0 out_high = $vdd t_rise = 0.2n t_fall = 0.2n)" \
        ".model control d_cosim simulation = \"ivlng\" sim_args = \[\"$library\"\]" \
        "Ain \[clk rstn mclk amp_ok\] \[d_clk d_rstn d_mclk d_amp\] tologic"
    set outputs [concat [lmap n $driven {set n d_n_$n}] [lmap n $watched {set n d_$n}]]
    lappend lines "Actrl \[d_clk d_rstn d_mclk d_amp\] \[$outputs\] control"
    lappend lines "Aout \[$outputs\] \[[concat [lmap n $driven {set n a_n_$n}] $watched]\] toanalog"
    foreach name $driven {
        lappend lines "Xbuf_$name a_n_$name 0 0 vdd vdd $name sky130_fd_sc_hd__inv_1"
    }

    # XSPICE devices would cut trtol to 1 and the time step with it; the
    # maximum step holds the master to 40 points a period instead
    lappend lines ".control" "set num_threads=1" "set xtrtol=7" "set wr_singlescale" \
        "set wr_vecnames" "save mclk oscp oscn amp_ok dacout itune [join $watched] [join $lines_read]" \
        "stop when v(locked) > [expr {0.5 * $vdd}]" \
        "stop when v(fault) > [expr {0.5 * $vdd}]" \
        [format "tran %.4gn %.4gu 0 %.4gn uic" [expr {$step / 1e-9}] \
             [expr {$tran_stop / 1e-6}] [expr {$step / 1e-9}]] \
        "let osc = v(oscp) - v(oscn)" "let idac = (v(dacout) - v(itune)) / 1k" \
        "wrdata $data mclk osc amp_ok idac [join $watched] [join $lines_read]" "quit 0" ".endc" ".end"
    return [join $lines \n]
}

# The tuned filter in hold at each final code: the DAC drives ITUNE, the
# master is off, and the ac run reads the cut-off. A point where the
# common-mode guide carries current is flagged, and the bench runs it again
# alone without the guide.
proc loop::post_deck {header netlist vdd runs guide} {
    variable root
    set lines [list "* derivedladder loop bench, tuned filter at the final codes" \
                   ".include $header" ".include $netlist"]
    foreach cell {tune_osc tune_cmp tune_dac derivedladder_tuned} {
        lappend lines ".include [file join $root build netlist $cell.wl.spice]"
    }
    set pins {}
    for {set k 14} {$k >= 0} {incr k -1} {
        lappend pins t$k
        lappend lines "Vt$k t$k 0 0"
    }
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend pins b$k
        lappend lines "Vb$k b$k 0 0"
    }
    lappend lines "Vdd vdd 0 $vdd" "Vbias bsup 0 3.3" "Iref bsup iref 10u" \
        "Vrng rng 0 0" "Vden dac_en 0 $vdd" \
        "Vsp sp vcm dc 0 ac 0.5" "Vsn sn vcm dc 0 ac -0.5" "Rsp sp inp 1k" "Rsn sn inn 1k" \
        "XF inp inn outp outn itune iref rng 0 vcm" "+ $pins" \
        "+ dac_en 0 mclk amp_ok vdd 0 derivedladder_tuned" \
        ".nodeset v(outp)=[expr {0.6 * $vdd}] v(outn)=[expr {0.6 * $vdd}]" \
        ".include [file join $root benches cm_guide.inc]" "Clp outp 0 1p" "Cln outn 0 1p" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save outp outn"
    if {!$guide} {
        lappend lines "alterparam guide_on = 0" "reset"
    }
    foreach run $runs {
        lassign $run name range code
        lappend lines {*}[code_alters $code $vdd]
        lappend lines "alter Vrng dc = [expr {$range * $vdd}]"

        # filter in hold
        lappend lines "ac dec 100 10k 300meg" \
            "let guide = abs(@bcmg1p\[i\]) + abs(@bcmg2p\[i\]) + abs(@bcmg3p\[i\]) + abs(@bcmg4p\[i\])" \
            "echo \"guide_$name = \$&guide\"" \
            "let gain_db = db(v(outp) - v(outn))" "wrdata ac_$name.dat gain_db" "destroy all"
    }
    lappend lines "quit 0" ".endc" ".end"
    return [join $lines \n]
}

# ============================================================================
# Steps
# ============================================================================

# Gm / 2 pi C at the impedance peak, from a point's two runs
proc loop::peak_of {tag folder what} {
    set table [measure::read_table [file join $folder ${tag}_a.dat] {frequency z fb} 10]
    set frequencies [measure::column $table frequency]
    set peak [loopwave::peak_frequency $frequencies [measure::column $table z] $what]
    set node_b [measure::interp_log $frequencies [measure::column $table fb] $peak $what]
    set table [measure::read_table [file join $folder ${tag}_b.dat] {frequency fa} 10]
    if {[measure::column $table frequency] ne $frequencies} {
        measure::fail "$what: the two runs of $tag have different sweeps"
    }
    set node_a [measure::interp_log $frequencies [measure::column $table fa] $peak $what]
    foreach value [list $node_a $node_b] {
        if {$value < 0.5 * $peak || $value > 2.0 * $peak} {
            measure::fail "$what: Gm / 2 pi C of a node, [format %.4g $value] Hz, is far\
                           from the impedance peak at [format %.4g $peak] Hz"
        }
    }
    return [expr {sqrt($node_a * $node_b)}]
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

# Resonance at each point {tag range current}, in the order given
proc loop::master_runs {folder header netlist vdd deck points} {
    characterise::write_file [file join $folder $deck] [master_deck $header $netlist $vdd $points]
    characterise::run_ngspice $folder $deck
    check_log $folder $deck
    set peaks {}
    foreach point $points {
        lassign $point tag range current
        lappend peaks [peak_of $tag $folder "$tag (ITUNE [format %.3g $current] A)"]
    }
    return $peaks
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
    for {set k 14} {$k >= 0} {incr k -1} {lappend watched t$k}
    for {set k 6} {$k >= 0} {incr k -1} {lappend watched b$k}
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
    set code [loopwave::dac_code [lrange $last 2 16] [lrange $last 17 end] $vdd \
                  "DAC lines at the end"]

    # the count window that ended the search, less a margin for the read
    set span [expr {(1 << $window) / $f_ref}]
    set stop [expr {$end - 0.3e-6}]
    set start [expr {$stop - $span + 0.5e-6}]
    set edges [loopwave::rising_edges $times [measure::column $table mclk] [expr {0.5 * $vdd}]]
    set f_osc [loopwave::edge_frequency $edges $start $stop "MCLK in the last window"]
    set amplitude [loopwave::half_swing $times [measure::column $table osc] $start $stop \
                       "master swing in the last window"]
    set currents [measure::slice $times [measure::column $table idac] $start $stop]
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
    set points {}
    foreach range {0 1} {
        set index 0
        foreach current $currents {
            lappend points [list master_${range}_$index $range $current]
            incr index
        }
    }
    set found [master_runs $folder $header $netlist $vdd master.sp $points]
    set count [llength $currents]
    dict set peaks 0 [lrange $found 0 [expr {$count - 1}]]
    dict set peaks 1 [lrange $found $count end]

    # the master's law, which the logic testbench's real-number master reads
    set index 0
    foreach current $currents low [dict get $peaks 0] high [dict get $peaks 1] {
        measure::figure loop_law_${index}_itune_ua [expr {1e6 * $current}]
        measure::figure loop_law_${index}_low_mhz [expr {1e-6 * $low}]
        measure::figure loop_law_${index}_high_mhz [expr {1e-6 * $high}]
        incr index
    }

    # the last decisions of the search on transistors, one target a deck,
    # the four decks in parallel
    set started {}
    foreach {name cutoff range} $targets {
        set ratio [dict get $k $name]
        set target [expr {round($cutoff * (1 << $window) / ($ratio * $f_ref))}]
        set f_wanted [expr {$target * $f_ref / (1 << $window)}]
        set current [loopwave::inverse_loglog $currents [dict get $peaks $range] $f_wanted \
                         "master's resonance against ITUNE, $name"]
        set code [preset_code $law $current]
        set library [build_logic $folder $name [list TARGET=$target RANGE=$range \
            SHORT_LOG2=$window FULL_LOG2=$window START_CODE=$code START_STEP=1]]

        set step [expr {min(4e-9, 1.0 / (40.0 * $f_wanted))}]
        set deck tran_$name.sp
        characterise::write_file [file join $folder $deck] \
            [tran_deck $header $netlist $vdd $range $library $step loop_$name.dat]
        lappend started [list $name $cutoff $range $ratio $target $f_wanted $code $deck \
                             $library $step [start_tran $folder $deck]]
    }

    set finished {}
    foreach entry $started {
        lassign $entry name cutoff range ratio target f_wanted code deck library step channel
        finish_tran $folder $deck $channel
        check_log $folder $deck
        set run [read_run [file join $folder loop_$name.dat] $vdd]
        lassign [loopwave::reversals [file join $folder [file rootname $deck].log] \
                     [dict get $run end]] all early
        measure::figure loop_reversals_${name} $all
        measure::figure loop_reversals_early_${name} $early
        lappend finished [list $name $cutoff $range $ratio $target $f_wanted $code $run]
    }

    set runs {}
    set misses {}
    foreach entry $finished {
        lassign $entry name cutoff range ratio target f_wanted code run
        measure::figure loop_preset_${name} $code
        measure::figure loop_code_${name} [dict get $run code]
        measure::figure loop_lock_${name}_us [expr {1e6 * [dict get $run end]}]
        measure::figure loop_locked_${name} [expr {[dict get $run locked] && ![dict get $run fault]}]
        if {![dict get $run locked] || [dict get $run fault]} {
            lappend misses "$name ended without LOCKED at\
                [format %.3g [expr {[dict get $run end] * 1e6}]] us\
                (FAULT [dict get $run fault], code [dict get $run code])"
            continue
        }
        dict set result $name [dict merge $run [dict create range $range target $target \
            ratio $ratio cutoff $cutoff f_wanted $f_wanted]]
        lappend runs [list $name $range [dict get $run code]]
    }
    if {$runs eq {}} {
        measure::fail "no target locked: [join $misses {; }]"
    }

    # the filter and the master at every final code, in one deck; a point
    # that needed the common-mode guide runs again alone without it
    set deck post.sp
    characterise::write_file [file join $folder $deck] \
        [post_deck $header $netlist $vdd $runs 1]
    characterise::run_ngspice $folder $deck
    set channel [open [file join $folder post.log] r]
    set text [read $channel]
    close $channel
    foreach run $runs {
        set name [lindex $run 0]
        if {![regexp "guide_$name = (\\S+)" $text -> guide]} {
            measure::fail "post.log holds no guide_$name"
        }
        if {[measure::parse_number $guide guide_$name] > 0} {
            set deck post_$name.sp
            characterise::write_file [file join $folder $deck] \
                [post_deck $header $netlist $vdd [list $run] 0]
            characterise::run_ngspice $folder $deck
        }
    }

    # the master's small-signal resonance at each final current
    set points {}
    foreach run $runs {
        lassign $run name range
        lappend points [list resonance_$name $range [dict get $result $name current]]
    }
    set resonances [master_runs $folder $header $netlist $vdd resonance.sp $points]

    foreach run $runs f_small $resonances {
        set name [lindex $run 0]
        set state [dict get $result $name]
        set cutoff [dict get $state cutoff]
        set ratio [dict get $state ratio]
        set f_wanted [dict get $state f_wanted]
        set f_osc [dict get $state f_osc]
        set commanded [expr {$ratio * $f_wanted}]
        lassign [measure_setting [file join $folder ac_$name.dat] [edge_ratio]] fc
        set ratio_here [expr {$fc / $f_osc}]

        measure::figure loop_err_${name}_pct [expr {100.0 * abs($fc / $commanded - 1)}]
        measure::figure loop_range_end_err_${name}_pct [expr {100.0 * abs($fc / $cutoff - 1)}]
        measure::figure loop_master_err_${name}_pct [expr {100.0 * abs($f_osc / $f_wanted - 1)}]
        measure::figure loop_fosc_err_${name}_pct [expr {100.0 * abs($f_osc / $f_small - 1)}]
        measure::figure loop_k_${name} $ratio_here
        measure::figure loop_k_shift_${name}_pct [expr {100.0 * abs($ratio_here / $ratio - 1)}]
        measure::figure loop_amp_${name}_mv [expr {1e3 * [dict get $state amplitude]}]
    }
    # a target that did not lock is a result, not a failed run: its rows
    # are left without a figure, so they fail
    foreach miss $misses {
        measure::note $miss
    }
}

measure::main loop::main
