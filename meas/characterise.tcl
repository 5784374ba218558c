# ----------------------------------------------------------------------------
# characterise.tcl   characterisation file of the real-number model
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable netlist   build/netlist/derivedladder.wl.spice
    variable settings  benches/settings.inc
    variable cell_deck benches/model_cell.sp
    variable ladder    derivedladder
    variable result    derivedladder.char

    # analysis frequencies in Hz
    variable part_frequency 1e6
    variable low_frequency  1e4
    variable high_frequency 2e7

    # node nets of each state, then the MIM-side nets behind its series resistors
    variable nodes {
        1 {v1p  v1n  c1p c1n}
        2 {i2p  i2n  c2p c2n}
        3 {v3p  v3n  c3p c3n}
        4 {OUTP OUTN c4p c4n}
    }

    variable models {
        resistor  {sky130_fd_pr__res_generic_po sky130_fd_pr__res_high_po}
        capacitor {sky130_fd_pr__cap_mim_m3_1}
    }

    # keys of the characterisation file in the order they are written
    variable keys {
        c1 c2 c3 c4 r1 r2 r3 r4 cbridge cwire1 cwire2 cwire3 cwire4
        cin_cell cout_cell vcm_ratio tau_cm
    }

    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6
                     n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# ============================================================================
# SPICE text
# ============================================================================

# A number with an optional scale factor (4f, 3.5f, 1.2meg)
proc characterise::spice_number {text what} {
    variable scales
    set pattern {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> mantissa - - scale]} {
        measure::fail "$what is not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Lines of a SPICE file as {line_number text}, continuations joined and
# comment lines dropped
proc characterise::logical_lines {path} {
    if {![file isfile $path]} {
        measure::fail "missing netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $lines] == 0} {
                measure::fail "$path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend lines [list $number $trimmed]
    }
    return $lines
}

# Ports and body lines {line_number words} of one subcircuit
proc characterise::subcircuit {lines name path} {
    set inside 0
    set ports {}
    set body {}
    foreach entry $lines {
        lassign $entry number text
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [dict create ports $ports body $body]
        }
        if {$keyword eq ".subckt"} {
            measure::fail "$path line $number: .subckt inside $name"
        }
        lappend body [list $number $words]
    }
    if {$inside} {
        measure::fail "$path: $name has no .ends"
    }
    measure::fail "$path: no .subckt $name"
}

# Kit device line: X, nets, a sky130_fd_pr model, then NAME=VALUE parameters
proc characterise::kit_device {entry path} {
    lassign $entry number words
    set where "$path line $number"
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[llength $parameters] > 0 || [string first = $word] >= 0} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=[^=]+$} $word]} {
                measure::fail "$where: garbled parameter '$word' in '[join $words]'"
            }
            lappend parameters $word
        } else {
            lappend positional $word
        }
    }
    set model [lindex $positional end]
    if {[llength $positional] < 3 || ![string match -nocase sky130_fd_pr__* $model]} {
        measure::fail "$where: not a kit device line: '[join $words]'"
    }
    return [dict create name [lindex $words 0] nets [lrange $positional 0 end-1] \
                model $model parameters $parameters line $number]
}

# Plain capacitor line: C, two nets, a value
proc characterise::plain_capacitor {entry path} {
    lassign $entry number words
    if {[llength $words] != 4} {
        measure::fail "$path line $number: garbled capacitor line '[join $words]'"
    }
    lassign $words name first second text
    set value [spice_number $text "$path line $number: value of $name"]
    if {$value < 0} {
        measure::fail "$path line $number: $name is negative"
    }
    return [dict create name $name nets [list $first $second] value $value line $number]
}

# ============================================================================
# Ladder netlist
# ============================================================================

# Devices to measure as {name kind nets}
proc characterise::expected_devices {} {
    variable nodes
    set devices {}
    dict for {node nets} $nodes {
        lassign $nets plus minus mim_plus mim_minus
        lappend devices [list XR${node}p resistor  [list $plus $mim_plus]]
        lappend devices [list XR${node}n resistor  [list $minus $mim_minus]]
        lappend devices [list XC${node}p capacitor [list $mim_plus VSS]]
        lappend devices [list XC${node}n capacitor [list $mim_minus VSS]]
    }
    lappend devices {XCBp capacitor {v1p v3p}}
    lappend devices {XCBn capacitor {v1n v3n}}
    lappend devices {XRSp resistor {INP vcmi VSS}}
    lappend devices {XCS capacitor {vcmi VSS}}
    return $devices
}

# Wire load on one net: the plain capacitors from it to VSS. A port may
# carry none, since the wire-load step loads internal nets only.
proc characterise::wire_load {capacitors net ports path} {
    set total 0.0
    set found 0
    foreach capacitor $capacitors {
        set nets [string tolower [dict get $capacitor nets]]
        set index [lsearch -exact $nets [string tolower $net]]
        if {$index < 0} {
            continue
        }
        set other [lindex $nets [expr {1 - $index}]]
        if {$other ne "vss"} {
            measure::fail "$path line [dict get $capacitor line]:\
                           [dict get $capacitor name] runs from $net to $other, not to VSS"
        }
        set total [expr {$total + [dict get $capacitor value]}]
        incr found
    }
    if {$found == 0 && [string tolower $net] ni [string tolower $ports]} {
        measure::fail "$path: internal net $net carries no wire-load capacitor"
    }
    return $total
}

# Kit devices and wire loads of the ladder, every one found and parsed
proc characterise::ladder_parts {path} {
    variable ladder
    variable nodes
    variable models

    set circuit [subcircuit [logical_lines $path] $ladder $path]
    set ports [dict get $circuit ports]

    # instances by name, and every plain capacitor
    set instances {}
    set capacitors {}
    foreach entry [dict get $circuit body] {
        set name [string tolower [lindex $entry 1 0]]
        if {[dict exists $instances $name]} {
            measure::fail "$path line [lindex $entry 0]: instance [lindex $entry 1 0] appears twice"
        }
        dict set instances $name $entry
        if {[string index $name 0] eq "c"} {
            lappend capacitors [plain_capacitor $entry $path]
        }
    }

    # kit devices, each on its expected nets
    set devices {}
    foreach expected [expected_devices] {
        lassign $expected name kind nets
        set key [string tolower $name]
        if {![dict exists $instances $key]} {
            measure::fail "$path: no instance $name in $ladder"
        }
        set device [kit_device [dict get $instances $key] $path]
        set line [dict get $device line]
        if {[string tolower [dict get $device nets]] ne [string tolower $nets]} {
            measure::fail "$path line $line: $name is on [dict get $device nets],\
                           expected $nets"
        }
        if {[string tolower [dict get $device model]] ni [dict get $models $kind]} {
            measure::fail "$path line $line: $name is a [dict get $device model],\
                           expected a $kind ([join [dict get $models $kind] {, }])"
        }
        dict set device kind $kind
        dict set devices $name $device
    }

    # wire loads on the node nets and the MIM-side nets
    set wire {}
    dict for {node nets} $nodes {
        foreach net $nets {
            dict set wire $net [wire_load $capacitors $net $ports $path]
        }
    }
    return [dict create devices $devices wire $wire]
}

# ============================================================================
# Ladder parts deck
# ============================================================================

proc characterise::vector_name {name} {
    return [string tolower $name]
}

# Each kit device as it stands, its first terminal driven and the others
# grounded
proc characterise::parts_deck {devices header} {
    variable part_frequency
    set lines [list "* derivedladder model parts bench" ".include $header" ""]
    set vectors {}
    dict for {name device} $devices {
        set node "d_[vector_name $name]"
        set others [lrepeat [expr {[llength [dict get $device nets]] - 1}] 0]
        lappend lines "V[vector_name $name] $node 0 dc 0 ac 1"
        lappend lines [join [concat $name $node $others [dict get $device model] \
                                 [dict get $device parameters]]]
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines [format "ac lin 1 %g %g" $part_frequency $part_frequency]
    dict for {name device} $devices {
        set vector [vector_name $name]
        lappend lines "let ${vector}_re = real(-i(v$vector))"
        lappend lines "let ${vector}_im = imag(-i(v$vector))"
        lappend vectors ${vector}_re ${vector}_im
    }
    lappend lines "wrdata model_parts.dat [join $vectors]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Value of every device from the parts table: C = Im(I) / (2 pi f V),
# R = V / Re(I), with 1 V applied
proc characterise::part_values {table devices} {
    variable part_frequency
    set frequency [lindex [measure::column $table frequency] 0]
    if {[dict get $table rows] != 1 || abs($frequency - $part_frequency) > 1e-6 * $part_frequency} {
        measure::fail "parts table: expected one row at [format %g $part_frequency] Hz"
    }
    set values {}
    dict for {name device} $devices {
        set vector [vector_name $name]
        set real [lindex [measure::column $table ${vector}_re] 0]
        set imag [lindex [measure::column $table ${vector}_im] 0]
        if {[dict get $device kind] eq "capacitor"} {
            set value [expr {$imag / (2.0 * $::measure::pi * $frequency)}]
        } elseif {$real > 0} {
            set value [expr {1.0 / $real}]
        } else {
            set value -1
        }
        if {!($value > 0)} {
            measure::fail "$name: measured [dict get $device kind] is not positive"
        }
        dict set values $name $value
    }
    return $values
}

# ============================================================================
# Differential values
# ============================================================================

# A pair of C per side is C/2 across, a pair of R per side is 2 R
proc characterise::pair_capacitance {plus minus} {
    return [expr {($plus + $minus) / 4.0}]
}

proc characterise::pair_resistance {plus minus} {
    return [expr {$plus + $minus}]
}

# Ladder entries of the characterisation file from the measured devices
# and the wire loads
proc characterise::ladder_values {parts values} {
    variable nodes
    set wire [dict get $parts wire]
    set entries {}
    dict for {node nets} $nodes {
        lassign $nets plus minus mim_plus mim_minus
        set c_plus  [expr {[dict get $values XC${node}p] + [dict get $wire $mim_plus]}]
        set c_minus [expr {[dict get $values XC${node}n] + [dict get $wire $mim_minus]}]
        dict set entries c$node [pair_capacitance $c_plus $c_minus]
        dict set entries r$node [pair_resistance [dict get $values XR${node}p] \
                                     [dict get $values XR${node}n]]
        dict set entries cwire$node [pair_capacitance [dict get $wire $plus] \
                                         [dict get $wire $minus]]
    }
    dict set entries cbridge [pair_capacitance [dict get $values XCBp] [dict get $values XCBn]]
    dict set entries tau_cm [expr {[dict get $values XRSp] / 2.0 * [dict get $values XCS]}]
    return $entries
}

# ============================================================================
# Cell measures
# ============================================================================

# Least-squares fit of y = g1 x + g3 x^3 + g5 x^5, returned as {g1 g3 g5}
proc characterise::fit_odd {xs ys what} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        measure::fail "$what: $count points for a three-term fit"
    }
    set span 0.0
    foreach x $xs {
        set span [expr {max($span, abs($x))}]
    }
    if {$span == 0} {
        measure::fail "$what: the sweep has no span"
    }

    # normal equations in x / span
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach x $xs y $ys {
        set u [expr {$x / $span}]
        set basis [list $u [expr {$u ** 3}] [expr {$u ** 5}]]
        for {set row 0} {$row < 3} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $y}]
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }
    set solution [solve $matrix $vector $what]
    lassign $solution a1 a3 a5
    return [list [expr {$a1 / $span}] [expr {$a3 / $span ** 3}] [expr {$a5 / $span ** 5}]]
}

# Gaussian elimination with partial pivoting
proc characterise::solve {matrix vector what} {
    set size [llength $vector]
    set largest 0.0
    foreach row $matrix {
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            measure::fail "$what: the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k]
                    - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Folding pole time constant from the phase at the high frequency taken
# against the phase at the low one; low and high are {real imag}
proc characterise::fold_tau {low high frequency what} {
    variable ::measure::pi
    lassign $low low_real low_imag
    lassign $high high_real high_imag
    set phase [expr {atan2($high_imag, $high_real) - atan2($low_imag, $low_real)}]
    set phase [expr {$phase - 2.0 * $pi * round($phase / (2.0 * $pi))}]
    set lag [expr {-$phase}]
    if {!($lag > 0 && $lag < $pi / 2.0)} {
        measure::fail [format "%s: phase at %g Hz is %.4g rad against the low\
                               frequency, expected a lag below pi/2" $what $frequency $phase]
    }
    return [expr {tan($lag) / (2.0 * $pi * $frequency)}]
}

# Row of an AC table at one frequency, as a dict of its columns
proc characterise::row_at {table frequency what} {
    set index 0
    foreach value [measure::column $table frequency] {
        if {abs($value - $frequency) <= 1e-6 * $frequency} {
            set row {}
            foreach name [dict get $table names] {
                dict set row $name [lindex [measure::column $table $name] $index]
            }
            return $row
        }
        incr index
    }
    measure::fail "$what: no row at [format %g $frequency] Hz"
}

# Tuning points from the point table as {range point itune}, the low range
# first and ITUNE rising within each range
proc characterise::read_points {folder} {
    set path [file join $folder model_cell_points.dat]
    set table [measure::read_table $path {range point itune} 1]
    set points {}
    set previous_range 0
    set previous_itune 0.0
    set counts {0 0 1 0}
    foreach range [measure::column $table range] point [measure::column $table point] \
            itune [measure::column $table itune] {
        if {$range != 0 && $range != 1} {
            measure::fail "$path: range [format %g $range] is neither 0 nor 1"
        }
        if {$point != round($point) || $point < 0} {
            measure::fail "$path: point [format %g $point] is not a whole number"
        }
        set range [expr {int($range)}]
        if {$range < $previous_range} {
            measure::fail "$path: a point of range 0 follows range 1"
        }
        if {$range != $previous_range} {
            set previous_itune 0.0
        }
        if {!($itune > $previous_itune)} {
            measure::fail "$path: ITUNE [format %g $itune] A is not positive and rising in range $range"
        }
        dict incr counts $range
        lappend points [list $range [expr {int($point)}] $itune]
        set previous_range $range
        set previous_itune $itune
    }
    foreach range {0 1} {
        if {[dict get $counts $range] < 2} {
            measure::fail "$path: range $range needs at least two points"
        }
    }
    return $points
}

# Figures of one tuning point from its three tables
proc characterise::cell_point {folder range point itune} {
    variable low_frequency
    variable high_frequency
    set what [format "range %d at %g uA" $range [expr {$itune * 1e6}]]
    set stem [file join $folder model_cell_${range}_${point}]

    # transconductance, folding pole and input capacitance
    set table [measure::read_table ${stem}_gm.dat {frequency gm_re gm_im cin} 2]
    set low [row_at $table $low_frequency "${stem}_gm.dat"]
    set high [row_at $table $high_frequency "${stem}_gm.dat"]
    set gm [dict get $low gm_re]
    if {!($gm > 0)} {
        measure::fail "$what: transconductance [format %.4g $gm] S is not positive"
    }
    set tau [fold_tau [list $gm [dict get $low gm_im]] \
                 [list [dict get $high gm_re] [dict get $high gm_im]] $high_frequency $what]

    # output conductance and capacitance
    set table [measure::read_table ${stem}_go.dat {frequency go_re go_im cout} 1]
    set low_out [row_at $table $low_frequency "${stem}_go.dat"]
    set go [dict get $low_out go_re]
    if {$go < 0} {
        measure::fail "$what: output conductance [format %.4g $go] S is negative"
    }

    # third-order coefficient of the pairs
    set table [measure::read_table ${stem}_ramp.dat {sweep iout vcm supply} 5]
    lassign [fit_odd [measure::column $table sweep] [measure::column $table iout] $what] g1 g3
    if {!($g1 > 0)} {
        measure::fail "$what: fitted slope [format %.4g $g1] S is not positive"
    }
    set a3 [expr {-$g3 / $g1}]
    set ratios {}
    foreach vcm [measure::column $table vcm] supply [measure::column $table supply] {
        if {!($supply > 0)} {
            measure::fail "$what: supply [format %g $supply] V is not positive"
        }
        lappend ratios [expr {$vcm / $supply}]
    }

    return [dict create range $range itune $itune gm $gm tau $tau go $go a3 $a3 \
                cin [dict get $low cin] cout [dict get $low_out cout] \
                vcm_ratio [measure::mean $ratios]]
}

# The point of one range at a bench endpoint, which must be characterised
proc characterise::endpoint {cells range itune} {
    foreach cell $cells {
        if {[dict get $cell range] == $range
                && abs([dict get $cell itune] - $itune) <= 1e-6 * $itune} {
            return $cell
        }
    }
    measure::fail [format "range %d has no tuning point at the bench endpoint %g uA" \
                       $range [expr {$itune * 1e6}]]
}

# ============================================================================
# Characterisation
# ============================================================================

# Ladder entries, cell entries and tuning points from the data files of a
# run. A negative A3 is written as 0 and reported in the notes.
proc characterise::evaluate {folder parts} {
    set required {frequency}
    foreach name [dict keys [dict get $parts devices]] {
        lappend required [vector_name $name]_re [vector_name $name]_im
    }
    set table [measure::read_table [file join $folder model_parts.dat] $required 1]
    set values [part_values $table [dict get $parts devices]]
    set entries [ladder_values $parts $values]

    set cells {}
    set notes {}
    foreach entry [read_points $folder] {
        lassign $entry range point itune
        set cell [cell_point $folder $range $point $itune]
        if {[dict get $cell a3] < 0} {
            lappend notes [format "range %d at %g uA: A3 fit is negative (%.4g 1/V2), written as 0" \
                               $range [expr {$itune * 1e6}] [dict get $cell a3]]
            dict set cell a3 0.0
        }
        lappend cells $cell
    }

    foreach name {cin cout vcm_ratio} key {cin_cell cout_cell vcm_ratio} {
        set samples {}
        foreach cell $cells {
            lappend samples [dict get $cell $name]
        }
        set value [measure::mean $samples]
        if {!($value > 0)} {
            measure::fail "$key [format %.4g $value] is not positive"
        }
        dict set entries $key $value
    }
    return [dict create entries $entries cells $cells notes $notes]
}

proc characterise::write_characterisation {path entries cells comments} {
    variable keys
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    lappend lines "# differential values in SI units (F, ohm, s)"
    lappend lines "# cin_cell and cout_cell are means over the tuning points"
    foreach key $keys {
        if {![dict exists $entries $key]} {
            measure::fail "no value for $key"
        }
        lappend lines [format "%-10s %.6e" $key [dict get $entries $key]]
    }
    lappend lines [format "#     %-5s %-13s %-13s %-13s %-13s %s" \
                       range "ITUNE (A)" "gm (S)" "tau (s)" "go (S)" "a3 (1/V2)"]
    foreach cell $cells {
        set values [lmap name {itune gm tau go a3} {format %.6e [dict get $cell $name]}]
        lappend lines [format "point %-5d %s" [dict get $cell range] [join $values "  "]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ============================================================================
# Runs
# ============================================================================

proc characterise::environment_file {name} {
    global env
    if {![info exists env($name)] || [string trim $env($name)] eq ""} {
        measure::fail "$name is not set"
    }
    set path [file normalize $env($name)]
    if {![file isfile $path]} {
        measure::fail "$name names a missing file $path"
    }
    if {[regexp {\s} $path]} {
        measure::fail "$name holds a blank, which an .include line cannot take: $path"
    }
    return $path
}

proc characterise::bench_parameter {path name} {
    foreach entry [logical_lines $path] {
        set text [lindex $entry 1]
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
            return [spice_number $value "$path: $name"]
        }
    }
    measure::fail "$path: no .param $name"
}

proc characterise::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The deck with the corner header and the cell netlist after its title
proc characterise::deck_copy {source header cells} {
    if {![file isfile $source]} {
        measure::fail "missing deck $source"
    }
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    return [join [concat [lrange $lines 0 0] [list ".include $header" ".include $cells"] \
                      [lrange $lines 1 end]] \n]
}

# ngspice -b can end with status 0 after an error, so its log is searched too
proc characterise::run_ngspice {folder deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set path [file join $folder $log]
    if {$status} {
        measure::fail "ngspice failed on $deck ($message), log in $path"
    }
    if {![file isfile $path]} {
        measure::fail "ngspice left no log for $deck"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|\mfatal\M|timestep too small|singular matrix|no convergence} $line]} {
            measure::fail "ngspice on $deck: [string trim $line] (log in $path)"
        }
    }
}

proc characterise::run {folder} {
    variable root
    variable netlist
    variable settings
    variable cell_deck
    variable result
    global env

    set header [environment_file SIGNOFF_HEADER]
    set library [environment_file SIGNOFF_NETLIST]
    set parts  [ladder_parts [file join $root $netlist]]
    set itune_lo [bench_parameter [file join $root $settings] itune_lo]
    set itune_hi [bench_parameter [file join $root $settings] itune_hi]

    # earlier outputs go first, so that a failed run cannot pass on them
    foreach old [glob -nocomplain -directory $folder model_cell_*.dat model_parts.dat $result] {
        file delete $old
    }
    write_file [file join $folder .spiceinit] [join [list \
        "set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa" \
        "setcs sourcepath = ( \$sourcepath '$root' )"] \n]\n

    # ladder parts, then the cell
    write_file [file join $folder model_parts.sp] [parts_deck [dict get $parts devices] $header]
    run_ngspice $folder model_parts.sp
    write_file [file join $folder model_cell.sp] \
        [deck_copy [file join $root $cell_deck] $header $library]
    run_ngspice $folder model_cell.sp

    set evaluation [evaluate $folder $parts]
    set entries [dict get $evaluation entries]
    set cells [dict get $evaluation cells]

    set comments [list "derivedladder characterisation from gm_cell, bias_gen and the ladder netlist"]
    set corner {}
    foreach {name label unit} {SIGNOFF_CORNER corner "" SIGNOFF_VDD VDD " V" SIGNOFF_TEMP temperature " C"} {
        if {[info exists env($name)] && $env($name) ne ""} {
            lappend corner "$label $env($name)$unit"
        }
    }
    if {[llength $corner] > 0} {
        lappend comments [join $corner ", "]
    }
    write_characterisation [file join $folder $result] $entries $cells $comments

    # figures at the bench endpoints
    foreach note [dict get $evaluation notes] {
        measure::note $note
    }
    set lo_min [endpoint $cells 0 $itune_lo]
    set lo_max [endpoint $cells 0 $itune_hi]
    set hi_min [endpoint $cells 1 $itune_lo]
    set hi_max [endpoint $cells 1 $itune_hi]
    measure::figure gm_lo_min_us  [expr {[dict get $lo_min gm] * 1e6}]
    measure::figure gm_lo_max_us  [expr {[dict get $lo_max gm] * 1e6}]
    measure::figure gm_hi_min_us  [expr {[dict get $hi_min gm] * 1e6}]
    measure::figure gm_hi_max_us  [expr {[dict get $hi_max gm] * 1e6}]
    measure::figure tau_lo_min_ns [expr {[dict get $lo_min tau] * 1e9}]
    measure::figure tau_hi_max_ns [expr {[dict get $hi_max tau] * 1e9}]
    measure::figure go_hi_max_us  [expr {[dict get $hi_max go] * 1e6}]
    measure::figure a3_lo_min     [dict get $lo_min a3]
    measure::figure a3_hi_max     [dict get $hi_max a3]
    measure::figure cin_cell_ff   [expr {[dict get $entries cin_cell] * 1e15}]
    measure::figure cout_cell_ff  [expr {[dict get $entries cout_cell] * 1e15}]
    measure::figure vcm_ratio     [dict get $entries vcm_ratio]
    measure::figure tau_cm_ns     [expr {[dict get $entries tau_cm] * 1e9}]
    measure::note "[llength $cells] tuning points written to [file join $folder $result]"
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::main {
        characterise::run [measure::run_folder]
    }
}
