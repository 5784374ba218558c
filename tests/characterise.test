# ----------------------------------------------------------------------------
# characterise.test   tests of meas/characterise.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root meas characterise.tcl]

set ladder_case [file join $helpers::cases characterise_ladder.spice]

# Error message of a script, or "no error"
proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne {MEASURE FAIL}} {
            return "unexpected error: $message"
        }
        return $message
    }
    return "no error"
}

proc within {actual expected relative} {
    return [expr {abs($actual - $expected) <= $relative * abs($expected)}]
}

# Ladder case with its text changed by a string map, in a fresh folder
proc ladder_variant {name map} {
    global ladder_case
    set channel [open $ladder_case r]
    set text [read $channel]
    close $channel
    set path [file join [helpers::folder $name] ladder.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

# Odd curve with even terms added, on the 5 mV grid over +-150 mV
proc ramp_curve {g1 g3 g5 {offset 0.0} {g2 0.0} {g4 0.0}} {
    set xs {}
    set ys {}
    for {set k -30} {$k <= 30} {incr k} {
        set x [expr {$k * 0.005}]
        lappend xs $x
        lappend ys [expr {$offset + $g1 * $x + $g2 * $x ** 2 + $g3 * $x ** 3
                          + $g4 * $x ** 4 + $g5 * $x ** 5}]
    }
    return [list $xs $ys]
}

# ============================================================================
# SPICE text
# ============================================================================

test characterise-1.1 {numbers with and without scale factors} -body {
    lmap text {4f 3.5f 1.2meg 10u 2 -3k 1e-3m .5p 2MEG} {
        format %.6g [characterise::spice_number $text test]
    }
} -result {4e-15 3.5e-15 1.2e+06 1e-05 2 -3000 1e-06 5e-13 2e+06}

test characterise-1.2 {garbled numbers fail} -body {
    lmap text {4q f4 {} 1.2.3 4ff} {
        string match "*is not a number*" [fails {characterise::spice_number $text test}]
    }
} -result {1 1 1 1 1}

test characterise-1.3 {ladder devices found by name and nets} -body {
    set parts [characterise::ladder_parts $ladder_case]
    set devices [dict get $parts devices]
    list [dict size $devices] \
         [dict get $devices XR1p nets] [dict get $devices XR1p model] \
         [dict get $devices XRSp nets] [dict get $devices XCS kind] \
         [dict get $devices XCBn nets] [dict get $devices XR3n parameters]
} -result {20 {v1p c1p} sky130_fd_pr__res_generic_po {INP vcmi VSS} capacitor {v1n v3n} {W=2 L=3.66}}

test characterise-1.4 {wire loads on node and MIM-side nets, none on the ports} -body {
    set wire [dict get [characterise::ladder_parts $ladder_case] wire]
    lmap net {v1p v1n i2p v3n OUTP OUTN c1p c3p c3n c4n} {
        format %.6g [dict get $wire $net]
    }
} -result {4e-15 4e-15 3e-15 3.5e-15 0 0 2e-15 2.5e-15 1.5e-15 1e-15}

test characterise-1.5 {parts deck drives the first terminal and grounds the others} -body {
    set devices [dict get [characterise::ladder_parts $ladder_case] devices]
    set lines [split [characterise::parts_deck $devices /corner/header.spice] \n]
    list [lindex $lines 0] [lindex $lines 1] \
         [expr {"XRSp d_xrsp 0 0 sky130_fd_pr__res_high_po W=0.69 L=200" in $lines}] \
         [expr {"XCBp d_xcbp 0 sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1" in $lines}] \
         [expr {"Vxcbp d_xcbp 0 dc 0 ac 1" in $lines}] \
         [expr {"let xr4n_re = real(-i(vxr4n))" in $lines}] \
         [expr {"ac lin 1 1e+06 1e+06" in $lines}] [lindex $lines end-1]
} -result {{* derivedladder model parts bench} {.include /corner/header.spice} 1 1 1 1 1 .end}

# ============================================================================
# Netlist faults
# ============================================================================

test characterise-2.1 {a missing netlist fails} -body {
    fails {characterise::ladder_parts [file join $helpers::cases characterise_absent.spice]}
} -match glob -result "missing netlist *characterise_absent.spice"

test characterise-2.2 {a netlist without the ladder fails} -body {
    set path [ladder_variant ladder_none {".subckt derivedladder" ".subckt ladder"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*no .subckt derivedladder"

test characterise-2.3 {a missing instance fails} -body {
    set path [ladder_variant ladder_no_r2n {"XR2n i2n" "XR2x i2n"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*no instance XR2n in derivedladder"

test characterise-2.4 {a device on other nets fails} -body {
    set path [ladder_variant ladder_nets {"XC3p c3p VSS" "XC3p c3p v3p"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*XC3p is on c3p v3p, expected c3p VSS"

test characterise-2.5 {a capacitor where a resistor belongs fails} -body {
    set path [ladder_variant ladder_kind \
        {"XR1p v1p c1p sky130_fd_pr__res_generic_po W=2 L=4.74"
         "XR1p v1p c1p sky130_fd_pr__cap_mim_m3_1 W=2 L=4.74"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*XR1p is a sky130_fd_pr__cap_mim_m3_1, expected a resistor*"

test characterise-2.6 {garbled capacitor lines fail} -body {
    list [fails {characterise::ladder_parts [ladder_variant ladder_value {"c2n VSS 2f" "c2n VSS 2q"}]}] \
         [fails {characterise::ladder_parts [ladder_variant ladder_field {"v3p VSS 3.5f" "v3p VSS 3.5f 1"}]}]
} -match glob -result {{*line 54: value of Cwire27 is not a number: '2q'} {*line 50: garbled capacitor line 'Cwire20 v3p VSS 3.5f 1'}}

test characterise-2.7 {an internal net without a wire load fails} -body {
    set path [ladder_variant ladder_bare {"Cwire26 c2p VSS 2f\n" ""}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*internal net c2p carries no wire-load capacitor"

test characterise-2.8 {a capacitor between two signal nets fails} -body {
    set path [ladder_variant ladder_between {"Cwire14 v1p VSS" "Cwire14 v1p v1n"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*Cwire14 runs from v1? to v1?, not to VSS"

test characterise-2.9 {a garbled kit parameter fails} -body {
    set path [ladder_variant ladder_parameter {"W=2 L=4.28" "W=2 L="}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*garbled parameter 'L=' in 'XR2p *"

test characterise-2.10 {a repeated instance fails} -body {
    set path [ladder_variant ladder_twice {"XCS vcmi" "XCBp vcmi"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*instance XCBp appears twice"

test characterise-2.11 {a ladder without .ends fails} -body {
    set path [ladder_variant ladder_open {"Cwire31 VSS c4n 1f\n.ends" "Cwire31 VSS c4n 1f"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*derivedladder has no .ends"

# ============================================================================
# Fit and folding pole
# ============================================================================

test characterise-3.1 {the odd fit recovers g1, g3 and g5} -body {
    lassign [ramp_curve 1.2e-4 -1.4e-4 -9e-5] xs ys
    lassign [characterise::fit_odd $xs $ys test] g1 g3 g5
    list [within $g1 1.2e-4 1e-9] [within $g3 -1.4e-4 1e-7] [within $g5 -9e-5 1e-5]
} -result {1 1 1}

test characterise-3.2 {even terms on the symmetric grid leave g1 and g3 alone} -body {
    lassign [ramp_curve 5e-5 2e-5 0.0 -3e-8 4e-6 -2e-4] xs ys
    lassign [characterise::fit_odd $xs $ys test] g1 g3 g5
    list [within $g1 5e-5 1e-9] [within $g3 2e-5 1e-7] [expr {abs($g5) < 1e-9}]
} -result {1 1 1}

test characterise-3.3 {a fit without span or points fails} -body {
    list [fails {characterise::fit_odd {0 0 0 0} {1 2 3 4} flat}] \
         [fails {characterise::fit_odd {0.1 0.2} {1 2} short}]
} -result {{flat: the sweep has no span} {short: 2 points for a three-term fit}}

# One pole: g / (1 + j 2 pi f tau), turned by a phase common to both ends
proc pole_response {tau frequency turn} {
    set w [expr {2.0 * $helpers::pi * $frequency * $tau}]
    set real [expr {1.0 / (1.0 + $w * $w)}]
    set imag [expr {-$w / (1.0 + $w * $w)}]
    return [list [expr {$real * cos($turn) - $imag * sin($turn)}] \
                 [expr {$real * sin($turn) + $imag * cos($turn)}]]
}

# Time constant that the phase against 10 kHz gives for one pole at tau
proc pole_tau {tau} {
    set w_low [expr {2.0 * $helpers::pi * 1e4 * $tau}]
    set w_high [expr {2.0 * $helpers::pi * 2e7 * $tau}]
    return [expr {tan(atan($w_high) - atan($w_low)) / (2.0 * $helpers::pi * 2e7)}]
}

test characterise-3.4 {folding pole of a one-pole response, with a common phase turn} -body {
    lmap {tau turn} {4.5e-10 0.0 1.5e-9 0.0 4.5e-10 0.3 4.5e-10 -3.1} {
        set low [pole_response $tau 1e4 $turn]
        set high [pole_response $tau 2e7 $turn]
        list [within [characterise::fold_tau $low $high 2e7 test] [pole_tau $tau] 1e-9] \
             [within [pole_tau $tau] $tau 1e-3]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test characterise-3.5 {a phase lead fails} -body {
    set low [pole_response 4.5e-10 1e4 0.0]
    set high [pole_response -4.5e-10 2e7 0.0]
    fails {characterise::fold_tau $low $high 2e7 lead}
} -match glob -result "lead: phase at 2e+07 Hz is 0.0565* rad against*"

# ============================================================================
# Differential values
# ============================================================================

test characterise-4.1 {pairs of unequal parts in both orders} -body {
    list [format %.6g [characterise::pair_capacitance 4e-12 4e-12]] \
         [format %.6g [characterise::pair_capacitance 4e-12 2e-12]] \
         [format %.6g [characterise::pair_capacitance 2e-12 4e-12]] \
         [format %.6g [characterise::pair_resistance 100.0 120.0]] \
         [format %.6g [characterise::pair_resistance 120.0 100.0]]
} -result {2e-12 1.5e-12 1.5e-12 220 220}

# Measured values for every device of the case: capacitors in pF and
# resistors in ohm, each its own number so that a swap shows
proc case_values {} {
    set values {}
    set index 0
    foreach entry [characterise::expected_devices] {
        lassign $entry name kind
        incr index
        if {$kind eq "capacitor"} {
            dict set values $name [expr {$index * 1e-13}]
        } else {
            dict set values $name [expr {100.0 + $index}]
        }
    }
    dict set values XRSp 94e3
    dict set values XCS 2e-12
    return $values
}

test characterise-4.2 {ladder entries from devices and wire loads} -body {
    set parts [characterise::ladder_parts $ladder_case]
    set values [case_values]
    set entries [characterise::ladder_values $parts $values]
    set c3 [expr {([dict get $values XC3p] + 2.5e-15 + [dict get $values XC3n] + 1.5e-15) / 4}]
    set r2 [expr {[dict get $values XR2p] + [dict get $values XR2n]}]
    set bridge [expr {([dict get $values XCBp] + [dict get $values XCBn]) / 4}]
    list [within [dict get $entries c3] $c3 1e-12] [within [dict get $entries r2] $r2 1e-12] \
         [within [dict get $entries cbridge] $bridge 1e-12] \
         [format %.6g [dict get $entries cwire1]] [format %.6g [dict get $entries cwire3]] \
         [format %.6g [dict get $entries cwire4]] [format %.6g [dict get $entries tau_cm]]
} -result {1 1 1 2e-15 1.75e-15 0 9.4e-08}

# ============================================================================
# Run folder without ngspice
# ============================================================================

# Parts table of the case values at 1 MHz, 1 V applied
proc write_parts {folder values} {
    set names frequency
    set columns [list 1e6]
    foreach entry [characterise::expected_devices] {
        lassign $entry name kind
        set value [dict get $values $name]
        if {$kind eq "capacitor"} {
            set current [list 1e-12 [expr {2.0 * $helpers::pi * 1e6 * $value}]]
        } else {
            set current [list [expr {1.0 / $value}] 1e-12]
        }
        set vector [string tolower $name]
        lappend names ${vector}_re ${vector}_im
        lappend columns [lindex $current 0] [lindex $current 1]
    }
    helpers::write_columns [file join $folder model_parts.dat] $names \
        [lmap value $columns {list $value}]
}

# Cell tables of one point: gm, tau, go, cin and cout, and the curve
# coefficients g1 g3 g5 of the ramp with an even offset
proc write_point {folder range point gm tau go cin cout curve} {
    set stem [file join $folder model_cell_${range}_${point}]
    set frequencies {1e4 1.0005e7 2e7}
    set gm_re {}
    set gm_im {}
    foreach frequency $frequencies {
        lassign [pole_response $tau $frequency 0.0] real imag
        lappend gm_re [expr {$gm * $real}]
        lappend gm_im [expr {$gm * $imag}]
    }
    helpers::write_columns ${stem}_gm.dat {frequency gm_re gm_im cin} \
        [list $frequencies $gm_re $gm_im [lrepeat 3 $cin]]
    set go_im [lmap frequency $frequencies {expr {2.0 * $helpers::pi * $frequency * $cout}}]
    helpers::write_columns ${stem}_go.dat {frequency go_re go_im cout} \
        [list $frequencies [lrepeat 3 $go] $go_im [lrepeat 3 $cout]]
    lassign [ramp_curve {*}$curve 2e-8] xs ys
    set count [llength $xs]
    helpers::write_columns ${stem}_ramp.dat {time sweep iout vcm supply} \
        [list [lmap x $xs {expr {($x + 0.15) * 2e-3}}] $xs $ys \
             [lrepeat $count 1.08] [lrepeat $count 1.8]]
}

# Two points a range; the second of range 1 has an expanding cubic
proc write_run {folder} {
    write_parts $folder [case_values]
    helpers::write_columns [file join $folder model_cell_points.dat] \
        {setting range point itune} \
        {{0 1 2 3} {0 0 1 1} {0 1 0 1} {5.5e-6 5e-5 5.5e-6 5e-5}}
    write_point $folder 0 0 2.75e-5 1.5e-9 1.1e-7 8.2e-15 6.1e-14 {2.75e-5 -1.8e-4 -1e-4}
    write_point $folder 0 1 1.26e-4 6.5e-10 4.8e-7 8.6e-15 6.0e-14 {1.26e-4 -1.5e-4 -8e-5}
    write_point $folder 1 0 5.5e-5 1.25e-9 1.7e-7 9.1e-15 6.1e-14 {5.5e-5 -3.6e-4 -2e-4}
    write_point $folder 1 1 2.5e-4 4.5e-10 1.0e-6 9.7e-15 6.0e-14 {2.5e-4 5e-5 -1e-4}
    return $folder
}

# Entries and point lines of a characterisation file
proc read_characterisation {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set keys {}
    set points {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "point"} {
            lappend points [lrange $words 1 end]
        } else {
            lappend keys [lindex $words 0]
        }
    }
    return [list $keys $points]
}

test characterise-5.1 {tuning points of a run folder} -body {
    set folder [write_run [helpers::folder char_run]]
    set parts [characterise::ladder_parts $ladder_case]
    set evaluation [characterise::evaluate $folder $parts]
    set cells [dict get $evaluation cells]
    set first [lindex $cells 0]
    set last [lindex $cells end]
    list [llength $cells] \
         [within [dict get $first gm] 2.75e-5 1e-7] [within [dict get $first tau] [pole_tau 1.5e-9] 1e-7] \
         [within [dict get $first go] 1.1e-7 1e-7] \
         [within [dict get $first a3] [expr {1.8e-4 / 2.75e-5}] 1e-6] \
         [within [dict get [lindex $cells 2] a3] [expr {3.6e-4 / 5.5e-5}] 1e-6] \
         [dict get $last a3] [dict get $evaluation notes]
} -result {4 1 1 1 1 1 0.0 {{range 1 at 50 uA: A3 fit is negative (-0.2 1/V2), written as 0}}}

test characterise-5.2 {cell entries are the mean over the points} -body {
    set folder [write_run [helpers::folder char_mean]]
    set entries [dict get [characterise::evaluate $folder \
        [characterise::ladder_parts $ladder_case]] entries]
    list [within [dict get $entries cin_cell] 8.9e-15 1e-7] \
         [within [dict get $entries cout_cell] 6.05e-14 1e-7] \
         [within [dict get $entries vcm_ratio] 0.6 1e-12] \
         [within [dict get $entries c1] [expr {([dict get [case_values] XC1p] + 2e-15
                                              + [dict get [case_values] XC1n] + 2e-15) / 4}] 1e-7]
} -result {1 1 1 1}

test characterise-5.3 {the written file holds every key and the points in order} -body {
    set folder [write_run [helpers::folder char_file]]
    set evaluation [characterise::evaluate $folder [characterise::ladder_parts $ladder_case]]
    set path [file join $folder derivedladder.char]
    characterise::write_characterisation $path [dict get $evaluation entries] \
        [dict get $evaluation cells] {{corner test}}
    lassign [read_characterisation $path] keys points
    list $keys [lmap point $points {lrange $point 0 1}] [lindex $points 3 5]
} -result {{c1 c2 c3 c4 r1 r2 r3 r4 cbridge cwire1 cwire2 cwire3 cwire4 cin_cell cout_cell vcm_ratio tau_cm} {{0 5.500000e-06} {0 5.000000e-05} {1 5.500000e-06} {1 5.000000e-05}} 0.000000e+00}

test characterise-5.4 {the bench endpoints must be points} -body {
    set folder [write_run [helpers::folder char_endpoint]]
    set cells [dict get [characterise::evaluate $folder \
        [characterise::ladder_parts $ladder_case]] cells]
    list [within [dict get [characterise::endpoint $cells 1 5e-5] gm] 2.5e-4 1e-7] \
         [fails {characterise::endpoint $cells 0 6e-5}]
} -result {1 {range 0 has no tuning point at the bench endpoint 60 uA}}

test characterise-5.5 {a missing ramp table fails} -body {
    set folder [write_run [helpers::folder char_no_ramp]]
    file delete [file join $folder model_cell_1_0_ramp.dat]
    fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}
} -match glob -result "missing data file *model_cell_1_0_ramp.dat"

test characterise-5.6 {a gm table without its 20 MHz row fails} -body {
    set folder [write_run [helpers::folder char_no_high]]
    helpers::replace_line [file join $folder model_cell_0_1_gm.dat] 4 \
        " 1.90000000e+07 1.0e-04 -1.0e-05 8.6e-15"
    fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}
} -match glob -result "*model_cell_0_1_gm.dat: no row at 2e+07 Hz"

test characterise-5.7 {points out of order fail} -body {
    set folder [write_run [helpers::folder char_order]]
    set path [file join $folder model_cell_points.dat]
    helpers::write_columns $path {setting range point itune} \
        {{0 1 2 3} {0 0 1 1} {0 1 0 1} {5e-5 5.5e-6 5.5e-6 5e-5}}
    set falling [fails {characterise::read_points $folder}]
    helpers::write_columns $path {setting range point itune} \
        {{0 1 2 3} {1 1 0 0} {0 1 0 1} {5.5e-6 5e-5 5.5e-6 5e-5}}
    set swapped [fails {characterise::read_points $folder}]
    helpers::write_columns $path {setting range point itune} \
        {{0 1 2} {0 1 1} {0 0 1} {5.5e-6 5.5e-6 5e-5}}
    list $falling $swapped [fails {characterise::read_points $folder}]
} -match glob -result {{*ITUNE 5.5e-06 A is not positive and rising in range 0} {*a point of range 0 follows range 1} {*range 0 needs at least two points}}

test characterise-5.8 {a garbled parts table fails} -body {
    set folder [write_run [helpers::folder char_parts]]
    helpers::replace_line [file join $folder model_parts.dat] 2 " 1.00000000e+06 abc"
    fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}
} -match glob -result "*model_parts.dat line 2: 2 fields, expected 41"

test characterise-5.9 {a negative transconductance fails} -body {
    set folder [write_run [helpers::folder char_sign]]
    write_point $folder 0 1 -1.26e-4 6.5e-10 4.8e-7 8.6e-15 6.0e-14 {1.26e-4 -1.5e-4 -8e-5}
    fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}
} -match glob -result "range 0 at 50 uA: transconductance -0.000126 S is not positive"

# ============================================================================
# ngspice and the command
# ============================================================================

test characterise-6.1 {an ngspice error in a deck fails, a clean deck passes} -body {
    set folder [helpers::folder char_ngspice]
    characterise::write_file [file join $folder clean.sp] \
        "* clean\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    characterise::write_file [file join $folder broken.sp] \
        "* broken\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nwrdata out.dat v(nowhere)\n.endc\n.end\n"
    list [fails {characterise::run_ngspice $folder clean.sp}] \
         [fails {characterise::run_ngspice $folder broken.sp}]
} -match glob -result {{no error} {ngspice on broken.sp: *rror*}}

test characterise-6.2 {the command without a corner header fails} -body {
    set folder [helpers::folder char_command]
    set result [helpers::run characterise.tcl $folder {SIGNOFF_HEADER ""}]
    unset -nocomplain ::env(SIGNOFF_HEADER)
    helpers::failure $result "*SIGNOFF_HEADER is not set*"
} -result failed

test characterise-6.3 {bench endpoints read from the settings} -body {
    lmap name {itune_lo itune_hi} {
        format %.6g [characterise::bench_parameter \
                         [file join $helpers::root benches settings.inc] $name]
    }
} -result {5.5e-06 5e-05}

cleanupTests
