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

test characterise-1.3 {wire loads on the node nets, none on the ports} -body {
    set wire [dict get [characterise::ladder_parts $ladder_case] wire]
    lmap net {v1p v1n i2p i2n v3p v3n OUTP OUTN} {
        format %.6g [dict get $wire $net]
    }
} -result {4e-15 4e-15 3e-15 3e-15 2.5e-15 3.5e-15 0 0}

test characterise-1.4 {the block deck drives one port of each copy} -body {
    set lines [split [characterise::block_deck /corner/header.spice /corner/cells.spice] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
         [expr {"Vv1p_v1p v1p_v1p 0 dc 0 ac 1" in $lines}] \
         [expr {"Vv1p_v3p v1p_v3p 0 dc 0 ac 0" in $lines}] \
         [expr {"Xoutn outn_v1p outn_v1n outn_i2p outn_i2n outn_v3p outn_v3n outn_outp outn_outn outn_inp outn_inn outn_vcmi 0 outn_ise ladder_rc" in $lines}] \
         [expr {"Ioutn_ise 0 outn_ise dc 2.5e-05" in $lines}] \
         [expr {"Xsense 0 0 0 0 0 0 0 0 sense_in sense_in sense_out 0 sense_ise ladder_rc" in $lines}] \
         [expr {"let b_v1n_im = imag(i(vv1n_v3n))" in $lines}] \
         [expr {"ac dec 1 3e+07 3e+08" in $lines}] [lindex $lines end-1]
} -result {{* derivedladder model ladder bench} {.include /corner/header.spice} {.include /corner/cells.spice} 1 1 1 1 1 1 1 .end}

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

test characterise-2.3 {a ladder without its passive block fails} -body {
    set path [ladder_variant ladder_no_block {"+ INP INN vcmi VSS ise ladder_rc" "+ INP INN vcmi VSS ise other"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*0 instances of ladder_rc in derivedladder, expected one"

test characterise-2.4 {the block on swapped nodes fails} -body {
    set path [ladder_variant ladder_nets {"XL v1p v1n i2p i2n v3p v3n" "XL v1p v1n v3p v3n i2p i2n"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*ladder_rc is on v1p v1n v3p v3n i2p i2n OUTP OUTN, expected*"

test characterise-2.5 {the block with a port missing fails} -body {
    set path [ladder_variant ladder_short {"+ INP INN vcmi VSS ise ladder_rc" "+ INP INN VSS ise ladder_rc"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*ladder_rc takes 13 nets, not 12"

test characterise-2.6 {garbled capacitor lines fail} -body {
    list [fails {characterise::ladder_parts [ladder_variant ladder_value {"i2n VSS 3f" "i2n VSS 3q"}]}] \
         [fails {characterise::ladder_parts [ladder_variant ladder_field {"v3n VSS 3.5f" "v3n VSS 3.5f 1"}]}]
} -match glob -result {{*line 22: value of Cwire17 is not a number: '3q'} {*line 24: garbled capacitor line 'Cwire19 v3n VSS 3.5f 1'}}

test characterise-2.7 {an internal net without a wire load fails} -body {
    set path [ladder_variant ladder_bare {"Cwire18 i2p VSS 3f\n" ""}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*internal net i2p carries no wire-load capacitor"

test characterise-2.8 {a capacitor between two signal nets fails} -body {
    set path [ladder_variant ladder_between {"Cwire14 v1p VSS" "Cwire14 v1p v1n"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*Cwire14 runs from v1? to v1?, not to VSS"

test characterise-2.10 {a repeated instance fails} -body {
    set path [ladder_variant ladder_twice {"Cwire16 vcmi" "Cwire13 vcmi"}]
    fails {characterise::ladder_parts $path}
} -match glob -result "*instance Cwire13 appears twice"

test characterise-2.11 {a ladder without .ends fails} -body {
    set path [ladder_variant ladder_open {"Cwire20 VSS v3p 2.5f\n.ends" "Cwire20 VSS v3p 2.5f"}]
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

# Block values of the case: every port its own wire, capacitor and
# resistor so that a swap shows, the bridge pair and the sense
set block_ports {V1P V1N I2P I2N V3P V3N OUTP OUTN}
set bridge_p 0.41e-12
set bridge_n 0.43e-12
set sense_tau 94e-9

proc port_values {index} {
    return [list [expr {(10 + $index) * 1e-15}] [expr {(4.0 + 0.1 * $index) * 1e-12}] \
                [expr {100.0 + $index}]]
}

# Y = j w Cw + j w C / (1 + j w R C), as {G B}
proc port_admittance {wire capacitance resistance frequency} {
    set w [expr {2.0 * $helpers::pi * $frequency}]
    set tau [expr {$resistance * $capacitance}]
    set scale [expr {1.0 + ($w * $tau) ** 2}]
    return [list [expr {$w ** 2 * $capacitance * $tau / $scale}] \
                 [expr {$w * $wire + $w * $capacitance / $scale}]]
}

# Block table at 30 and 300 MHz from the case values
proc write_parts {folder {frequencies {3e7 3e8}}} {
    global block_ports bridge_p bridge_n sense_tau
    set names frequency
    set columns [list $frequencies]
    set index 0
    foreach port $block_ports {
        set re {}
        set im {}
        foreach frequency $frequencies {
            lassign [port_admittance {*}[port_values $index] $frequency] g b
            set w [expr {2.0 * $helpers::pi * $frequency}]
            if {$port in {V1P V3P}} {
                set b [expr {$b + $w * $bridge_p}]
            } elseif {$port in {V1N V3N}} {
                set b [expr {$b + $w * $bridge_n}]
            }
            lappend re $g
            lappend im $b
        }
        lappend names y_[string tolower $port]_re y_[string tolower $port]_im
        lappend columns $re $im
        incr index
    }
    foreach side {p n} bridge [list $bridge_p $bridge_n] {
        lappend names b_v1${side}_re b_v1${side}_im
        lappend columns [lrepeat 2 0.0] \
            [lmap frequency $frequencies {expr {2.0 * $helpers::pi * $frequency * $bridge}}]
    }
    set h_re {}
    set h_im {}
    foreach frequency $frequencies {
        set x [expr {2.0 * $helpers::pi * $frequency * $sense_tau}]
        lappend h_re [expr {1.0 / (1.0 + $x ** 2)}]
        lappend h_im [expr {-$x / (1.0 + $x ** 2)}]
    }
    lappend names h_re h_im
    lappend columns $h_re $h_im
    helpers::write_columns [file join $folder model_parts.dat] $names $columns
}

test characterise-4.2 {the port fit recovers Cw, C and R} -body {
    set frequencies {1e8 1e9}
    set admittances [lmap frequency $frequencies {port_admittance 12e-15 4e-12 120.0 $frequency}]
    lassign [characterise::port_fit $frequencies $admittances test] wire capacitance resistance
    list [within $wire 12e-15 1e-6] [within $capacitance 4e-12 1e-9] [within $resistance 120.0 1e-9]
} -result {1 1 1}

test characterise-4.3 {the port fit with the wire and the capacitor far apart} -body {
    set frequencies {1e8 1e9}
    set admittances [lmap frequency $frequencies {port_admittance 2e-12 1e-13 60.0 $frequency}]
    lassign [characterise::port_fit $frequencies $admittances test] wire capacitance resistance
    list [within $wire 2e-12 1e-6] [within $capacitance 1e-13 1e-6] [within $resistance 60.0 1e-6]
} -result {1 1 1}

test characterise-4.4 {frequencies out of order, or no resistor, fail} -body {
    set pure [lmap frequency {1e8 1e9} {port_admittance 0.0 4e-12 0.0 $frequency}]
    list [fails {characterise::port_fit {1e9 1e8} [lreverse $pure] swapped}] \
         [fails {characterise::port_fit {1e8 1e9} $pure bare}]
} -result {{swapped: no series resistor seen between 1e+09 and 1e+08 Hz} {bare: no series resistor seen between 1e+08 and 1e+09 Hz}}

test characterise-4.5 {ladder entries from the block table and wire loads} -body {
    set folder [helpers::folder char_block]
    write_parts $folder
    set table [measure::read_table [file join $folder model_parts.dat] {frequency} 2]
    set entries [characterise::ladder_values [characterise::ladder_parts $ladder_case] $table]
    lassign [port_values 0] w1p c1p r1p
    lassign [port_values 1] w1n c1n r1n
    lassign [port_values 2] w2p c2p r2p
    lassign [port_values 3] w2n c2n r2n
    lassign [port_values 4] w3p c3p r3p
    lassign [port_values 7] w4n c4n r4n
    lassign [port_values 6] w4p c4p r4p
    list [within [dict get $entries c1] [expr {($c1p + $c1n) / 4}] 1e-7] \
         [within [dict get $entries c2] [expr {($c2p + $c2n) / 4}] 1e-7] \
         [within [dict get $entries cwire1] [expr {($w1p + 4e-15 + $w1n + 4e-15) / 4}] 1e-5] \
         [within [dict get $entries cwire3] [expr {($w3p + 2.5e-15 + 15e-15 + 3.5e-15) / 4}] 1e-5] \
         [within [dict get $entries cwire4] [expr {($w4p + $w4n) / 4}] 1e-5] \
         [within [dict get $entries c4] [expr {($c4p + $c4n) / 4}] 1e-7] \
         [within [dict get $entries cbridge] [expr {($bridge_p + $bridge_n) / 4}] 1e-9] \
         [within [dict get $entries tau_cm] $sense_tau 1e-6]
} -result {1 1 1 1 1 1 1 1}

test characterise-4.6 {a table at other frequencies fails} -body {
    set folder [helpers::folder char_block_frequency]
    write_parts $folder {1e7 1e9}
    set table [measure::read_table [file join $folder model_parts.dat] {frequency} 2]
    fails {characterise::ladder_values [characterise::ladder_parts $ladder_case] $table}
} -result {block table: frequency 1e+07 Hz, expected 3e+07 Hz}

# ============================================================================
# Run folder without ngspice
# ============================================================================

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
    write_elements $stem [expr {1.0 + $range + 2.0 * $point}]
}

# Series element of each port at one point: the case's port values with
# the resistance scaled, so that points and ports all differ
proc element_resistance {index scale} {
    return [expr {(150.0 + 10.0 * $index) * $scale}]
}

proc write_elements {stem scale {frequencies {3e7 3e8}}} {
    global block_ports
    set names frequency
    set columns [list $frequencies]
    set index 0
    foreach port $block_ports {
        lassign [port_values $index] wire capacitance
        set resistance [element_resistance $index $scale]
        set re {}
        set im {}
        foreach frequency $frequencies {
            lassign [port_admittance $wire $capacitance $resistance $frequency] g b
            lappend re $g
            lappend im $b
        }
        lappend names y_[string tolower $port]_re y_[string tolower $port]_im
        lappend columns $re $im
        incr index
    }
    helpers::write_columns ${stem}_rc.dat $names $columns
}

# Two points a range; the second of range 1 has an expanding cubic
proc write_run {folder} {
    write_parts $folder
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
         [within [dict get $entries c1] [expr {([lindex [port_values 0] 1]
                                              + [lindex [port_values 1] 1]) / 4}] 1e-7]
} -result {1 1 1 1}

test characterise-5.3 {the written file holds every key and the points in order} -body {
    set folder [write_run [helpers::folder char_file]]
    set evaluation [characterise::evaluate $folder [characterise::ladder_parts $ladder_case]]
    set path [file join $folder derivedladder.char]
    characterise::write_characterisation $path [dict get $evaluation entries] \
        [dict get $evaluation cells] {{corner test}}
    lassign [read_characterisation $path] keys points
    list $keys [lmap point $points {lrange $point 0 1}] [lindex $points 3 5]
} -result {{c1 c2 c3 c4 cbridge cwire1 cwire2 cwire3 cwire4 cin_cell cout_cell vcm_ratio tau_cm} {{0 5.500000e-06} {0 5.000000e-05} {1 5.500000e-06} {1 5.000000e-05}} 0.000000e+00}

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
    helpers::replace_line [file join $folder model_parts.dat] 2 " 1.00000000e+08 abc"
    fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}
} -match glob -result "*model_parts.dat line 2: 2 fields, expected 23"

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

# ============================================================================
# Series elements
# ============================================================================

test characterise-6.1 {series elements of each point, every node and point apart} -body {
    set folder [write_run [helpers::folder char_elements]]
    set cells [dict get [characterise::evaluate $folder \
        [characterise::ladder_parts $ladder_case]] cells]
    set result {}
    foreach cell [list [lindex $cells 0] [lindex $cells 3]] scale {1.0 4.0} {
        foreach node {1 2 3 4} {
            set plus [element_resistance [expr {2 * ($node - 1)}] $scale]
            set minus [element_resistance [expr {2 * $node - 1}] $scale]
            lappend result [within [dict get $cell r$node] [expr {$plus + $minus}] 1e-6]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test characterise-6.2 {the written points carry the series elements in node order} -body {
    set folder [write_run [helpers::folder char_element_file]]
    set evaluation [characterise::evaluate $folder [characterise::ladder_parts $ladder_case]]
    set path [file join $folder derivedladder.char]
    characterise::write_characterisation $path [dict get $evaluation entries] \
        [dict get $evaluation cells] {}
    lassign [read_characterisation $path] keys points
    lmap value [lrange [lindex $points 1] 6 9] {format %.4g $value}
} -result {930 1050 1170 1290}

test characterise-6.3 {a missing, short or garbled element table fails} -body {
    set folder [write_run [helpers::folder char_no_elements]]
    file delete [file join $folder model_cell_1_0_rc.dat]
    set missing [fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}]
    set folder [write_run [helpers::folder char_element_frequency]]
    write_elements [file join $folder model_cell_0_1] 3.0 {1e8 1e9}
    set frequency [fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}]
    set folder [write_run [helpers::folder char_element_garbled]]
    helpers::replace_line [file join $folder model_cell_0_0_rc.dat] 2 " 3e7 x"
    set garbled [fails {characterise::evaluate $folder [characterise::ladder_parts $ladder_case]}]
    list [string match "*missing data file*model_cell_1_0_rc.dat*" $missing] \
         [string match "*model_cell_0_1_rc.dat: frequency 1e+08 Hz, expected 3e+07 Hz" $frequency] \
         [expr {$garbled ne ""}]
} -result {1 1 1}

cleanupTests
