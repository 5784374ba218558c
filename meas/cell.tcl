# ----------------------------------------------------------------------------
# cell.tcl   Gm cell loop margin, gain and integrator phase
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set settings {lo_min hi_max}
set loads    {light heavy}

# Phase margin at the first 0 dB crossing of the loop gain
proc phase_margin {path} {
    set table [measure::read_table $path {frequency loop_db loop_deg} 3]
    set frequencies [measure::column $table frequency]
    set gains [measure::column $table loop_db]
    measure::check_frequencies $frequencies $path

    if {[lindex $gains 0] <= 0} {
        measure::fail "$path: loop gain [lindex $gains 0] dB at the first\
                       point, no 0 dB crossing"
    }
    set crossing [measure::crossing_down $frequencies $gains 0.0]
    if {$crossing eq ""} {
        measure::fail "$path: loop gain never falls to 0 dB"
    }

    set phases [measure::unwrap_degrees [measure::column $table loop_deg]]
    if {abs([lindex $phases 0]) > 90} {
        measure::note [format "%s: loop phase %.1f deg at the first point,\
                               not negative feedback" \
                           [file tail $path] [lindex $phases 0]]
    }
    set phase [measure::interp_log $frequencies $phases $crossing $path]
    return [expr {180.0 + $phase}]
}

# Cut-off that an integrator on a unit load sets: the prototype's -3 dB
# frequency over its ripple edge times the unity-gain frequency
set cutoff_ratio 1.0882

proc integrator_cutoff {table path} {
    if {![dict exists $table column gain_db]} {
        measure::fail "$path: no gain_db column and DL_FC is not set"
    }
    set unity [measure::crossing_down [measure::column $table frequency] \
                   [measure::column $table gain_db] 0.0]
    if {$unity eq ""} {
        measure::fail "$path: the integrator gain never falls to 0 dB"
    }
    return [expr {$::cutoff_ratio * $unity}]
}

# Least ratio of the single-input output to the in-phase output, in dB.
# A matched cell cancels the in-phase drive down to the solver's rounding,
# 160 dB and more below the single-input output, so the ratio is capped at
# 120 dB rather than read from that residue. Device mismatch, which sets
# it in silicon, is not simulated.
set inphase_floor_db 120.0

# The band figure is read up to the 40 MHz reject tone of the func bench,
# which covers the passband and the transition band of every setting; the
# whole sweep (to 1 GHz) gives the other figure.
set inphase_band_top 40e6

# Returns the least ratio over the whole sweep and over the band
proc inphase_reject {path} {
    set table [measure::read_table $path {frequency single inphase} 2]
    set frequencies [measure::column $table frequency]
    measure::check_frequencies $frequencies $path
    if {[lindex $frequencies end] < $::inphase_band_top} {
        measure::fail [format "%s: sweep ends at %.6g Hz, below the band top of\
                               %.6g Hz" $path [lindex $frequencies end] \
                           $::inphase_band_top]
    }
    set least $::inphase_floor_db
    set band $::inphase_floor_db
    foreach frequency $frequencies \
            single [measure::column $table single] \
            inphase [measure::column $table inphase] {
        if {$single <= 0 || $inphase < 0} {
            measure::fail [format "%s: magnitudes %.6g and %.6g at %.6g Hz,\
                                   expected a positive single-input output" \
                               $path $single $inphase $frequency]
        }
        if {$inphase > 0} {
            set ratio [expr {20.0 * log10($single / $inphase)}]
            set least [expr {min($least, $ratio)}]
            if {$frequency <= $::inphase_band_top} {
                set band [expr {min($band, $ratio)}]
            }
        }
    }
    return [list $least $band]
}

proc dc_gain {path} {
    set table [measure::read_table $path {frequency gain_db} 2]
    measure::check_frequencies [measure::column $table frequency] $path
    return [lindex [measure::column $table gain_db] 0]
}

measure::main {
    set folder [measure::run_folder]

    # CM loop and DC gain per load
    foreach setting $settings {
        foreach load $loads {
            set margin($setting,$load) [phase_margin \
                [file join $folder cell_loop_${setting}_${load}.dat]]
            set gain($setting,$load) [dc_gain \
                [file join $folder cell_gain_${setting}_${load}.dat]]
        }
    }

    # node 1 with both of its cells on one CM loop, when the bench runs it;
    # it joins the margin rows but not the gain rows, because the
    # termination cell closes a DC loop around that node
    set node1 {}
    foreach setting $settings {
        set path [file join $folder cell_loop_${setting}_node1.dat]
        if {[file exists $path]} {
            set margin($setting,node1) [phase_margin $path]
            lappend node1 $setting
        }
    }
    if {[llength $node1] != 0 && [llength $node1] != [llength $settings]} {
        measure::fail "node 1 loop files exist for $node1 only"
    }
    set margin_loads $loads
    if {[llength $node1] != 0} {
        lappend margin_loads node1
    }

    # integrator phase at the cut-off
    set path [file join $folder cell_integ.dat]
    set table [measure::read_table $path {frequency phase_deg} 2]
    set frequencies [measure::column $table frequency]
    measure::check_frequencies $frequencies $path
    if {[info exists ::env(DL_FC)]} {
        lassign [measure::env_numbers DL_FC "" 1] cutoff
    } else {
        set cutoff [integrator_cutoff $table $path]
    }
    set phases [measure::unwrap_degrees [measure::column $table phase_deg]]
    set integ_phase [measure::interp_log $frequencies $phases $cutoff "$path at DL_FC"]

    # in-phase drive of a and b
    foreach setting $settings {
        lassign [inphase_reject [file join $folder cell_inphase_${setting}.dat]] \
            reject($setting) band($setting)
    }

    # figures
    foreach setting $settings {
        set worst [lmap load $margin_loads {set margin($setting,$load)}]
        measure::figure cm_pm_${setting}_deg [tcl::mathfunc::min {*}$worst]
    }
    foreach setting $settings {
        measure::figure gain_${setting}_db \
            [expr {min($gain($setting,light), $gain($setting,heavy))}]
    }
    foreach setting $settings {
        foreach load $margin_loads {
            measure::figure cm_pm_${setting}_${load}_deg $margin($setting,$load)
        }
    }
    foreach setting $settings {
        foreach load $loads {
            measure::figure gain_${setting}_${load}_db $gain($setting,$load)
        }
    }
    measure::figure integ_excess_deg [expr {-90.0 - $integ_phase}]
    measure::figure inphase_reject_db \
        [tcl::mathfunc::min {*}[lmap setting $settings {set reject($setting)}]]
    foreach setting $settings {
        measure::figure inphase_reject_${setting}_db $reject($setting)
    }
    measure::figure inphase_band_db \
        [tcl::mathfunc::min {*}[lmap setting $settings {set band($setting)}]]
    foreach setting $settings {
        measure::figure inphase_band_${setting}_db $band($setting)
    }
    foreach setting $settings {
        if {$reject($setting) >= $inphase_floor_db} {
            measure::note [format "%s: in-phase rejection reaches the %.0f dB cap" \
                               $setting $inphase_floor_db]
        }
    }
}
