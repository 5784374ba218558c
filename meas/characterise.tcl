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
    variable low_frequency  1e4
    variable high_frequency 2e7

    # The passive block is measured at two frequencies a decade apart,
    # across the series elements' zero (100 to 400 MHz over the settings).
    # Above them the element's own drain capacitance would enter the fit.
    # The block deck biases the elements with a fixed ISE; the element
    # itself is read at every tuning point from the cell deck.
    variable block        ladder_rc
    variable block_ports  {V1P V1N I2P I2N V3P V3N OUTP OUTN INP INN VCMI VSS ISE}
    variable fit_frequencies {3e7 3e8}
    variable block_ise    25e-6

    # node nets of each state at the level above, and the block's ports
    variable nodes {
        1 {v1p  v1n  V1P  V1N}
        2 {i2p  i2n  I2P  I2N}
        3 {v3p  v3n  V3P  V3N}
        4 {OUTP OUTN OUTP OUTN}
    }

    # keys of the characterisation file in the order they are written
    variable keys {
        c1 c2 c3 c4 cbridge cwire1 cwire2 cwire3 cwire4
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

# Wire loads of the level above on the node nets, and the passive block
# instantiated once with the block's ports
proc characterise::ladder_parts {path} {
    variable ladder
    variable block
    variable block_ports
    variable nodes

    set circuit [subcircuit [logical_lines $path] $ladder $path]
    set ports [dict get $circuit ports]

    set names {}
    set capacitors {}
    set instances 0
    foreach entry [dict get $circuit body] {
        set words [lindex $entry 1]
        set name [string tolower [lindex $words 0]]
        if {[dict exists $names $name]} {
            measure::fail "$path line [lindex $entry 0]: instance [lindex $words 0] appears twice"
        }
        dict set names $name 1
        if {[string index $name 0] eq "c"} {
            lappend capacitors [plain_capacitor $entry $path]
        } elseif {[string equal -nocase [lindex $words end] $block]} {
            if {[llength $words] != [llength $block_ports] + 2} {
                measure::fail "$path line [lindex $entry 0]: $block takes\
                               [llength $block_ports] nets, not [expr {[llength $words] - 2}]"
            }
            set expected {}
            dict for {node nets} $nodes {
                lappend expected {*}[lrange $nets 0 1]
            }
            if {[string tolower [lrange $words 1 8]] ne [string tolower $expected]} {
                measure::fail "$path line [lindex $entry 0]: $block is on\
                               [lrange $words 1 8], expected $expected"
            }
            incr instances
        }
    }
    if {$instances != 1} {
        measure::fail "$path: $instances instances of $block in $ladder, expected one"
    }

    set wire {}
    dict for {node nets} $nodes {
        foreach net [lrange $nets 0 1] {
            dict set wire $net [wire_load $capacitors $net $ports $path]
        }
    }
    return [dict create wire $wire]
}

# ============================================================================
# Passive block deck
# ============================================================================

# One copy of the block for each node port, that port driven and every
# other port held at 0 V through its own source, so that each current is
# read; one more copy with INP and INN driven together and VCMI open.
proc characterise::block_deck {header library} {
    variable block
    variable block_ports
    variable fit_frequencies
    variable block_ise
    set lines [list "* derivedladder model ladder bench" ".include $header" ".include $library" ""]
    set driven [lrange $block_ports 0 7]
    foreach port $driven {
        set copy [string tolower $port]
        set nets {}
        foreach net $block_ports {
            if {$net eq "VSS"} {
                lappend nets 0
                continue
            }
            set node "${copy}_[string tolower $net]"
            if {$net eq "ISE"} {
                lappend nets $node
                lappend lines [format "I%s 0 %s dc %g" $node $node $block_ise]
                continue
            }
            lappend nets $node
            set level [expr {$net eq $port ? 1 : 0}]
            lappend lines "V${copy}_[string tolower $net] $node 0 dc 0 ac $level"
        }
        lappend lines "X$copy [join $nets] $block"
    }
    lappend lines "Vsense sense_in 0 dc 0 ac 1"
    lappend lines [format "Isense_ise 0 sense_ise dc %g" $block_ise]
    lappend lines "Xsense 0 0 0 0 0 0 0 0 sense_in sense_in sense_out 0 sense_ise $block"
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    # ngspice's "ac lin 2" gives one point; a decade sweep of one point a
    # decade gives exactly the two frequencies, a decade apart
    lappend lines [format "ac dec 1 %g %g" {*}$fit_frequencies]
    set vectors {}
    foreach port $driven {
        set copy [string tolower $port]
        lappend lines "let y_${copy}_re = real(-i(v${copy}_${copy}))"
        lappend lines "let y_${copy}_im = imag(-i(v${copy}_${copy}))"
        lappend vectors y_${copy}_re y_${copy}_im
    }
    foreach {from to} {v1p v3p v1n v3n} {
        lappend lines "let b_${from}_re = real(i(v${from}_${to}))"
        lappend lines "let b_${from}_im = imag(i(v${from}_${to}))"
        lappend vectors b_${from}_re b_${from}_im
    }
    lappend lines "let h_re = real(v(sense_out))" "let h_im = imag(v(sense_out))"
    lappend vectors h_re h_im
    lappend lines "wrdata model_parts.dat [join $vectors]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# ============================================================================
# Passive block values
# ============================================================================

# A node port sees Cw to ground and C behind R, so u = Y / (j w) is
# Cw + C / (1 + j w R C). Im(u) / (w (Re(u) - Cw)) is -RC at every
# frequency, which fixes Cw from two frequencies in closed form; then
# C = |u - Cw|^2 / (Re(u) - Cw) and R = RC / C.
proc characterise::port_fit {frequencies admittances what} {
    lassign $frequencies f1 f2
    lassign $admittances y1 y2
    set w1 [expr {2.0 * $::measure::pi * $f1}]
    set w2 [expr {2.0 * $::measure::pi * $f2}]
    lassign $y1 g1 b1
    lassign $y2 g2 b2
    # u = (g + j b) / (j w) = b / w - j g / w
    set re1 [expr {$b1 / $w1}]
    set im1 [expr {-$g1 / $w1}]
    set re2 [expr {$b2 / $w2}]
    set im2 [expr {-$g2 / $w2}]
    set denominator [expr {$im1 * $w2 - $im2 * $w1}]
    if {!($f2 > $f1) || abs($denominator) < 1e-30} {
        measure::fail "$what: no series resistor seen between [format %g $f1] and [format %g $f2] Hz"
    }
    set wire [expr {($im1 * $w2 * $re2 - $im2 * $w1 * $re1) / $denominator}]
    set real [expr {$re1 - $wire}]
    if {!($real > 0)} {
        measure::fail "$what: fit leaves no capacitor behind the resistor"
    }
    set capacitance [expr {($real ** 2 + $im1 ** 2) / $real}]

    # a port with no wire of its own fits to a rounding error either side
    if {$wire < 0 && $wire > -1e-6 * $capacitance} {
        set wire 0.0
    }
    set tau [expr {-$im1 / ($w1 * $real)}]
    set resistance [expr {$tau / $capacitance}]
    if {!($wire >= 0) || !($resistance > 0)} {
        measure::fail [format "%s: fit gives Cw %.4g F and R %.4g ohm" $what $wire $resistance]
    }
    return [list $wire $capacitance $resistance]
}

# The two frequencies of a fit table, which must be the fit frequencies
proc characterise::fit_frequencies_of {table what} {
    variable fit_frequencies
    if {[dict get $table rows] != 2} {
        measure::fail "$what: [dict get $table rows] rows, expected 2"
    }
    set frequencies [measure::column $table frequency]
    foreach frequency $frequencies expected $fit_frequencies {
        if {abs($frequency - $expected) > 1e-6 * $expected} {
            measure::fail "$what: frequency [format %g $frequency] Hz, expected [format %g $expected] Hz"
        }
    }
    return $frequencies
}

# Ladder entries of the characterisation file from the block table and the
# wire loads of the level above. The bridge pair is read from the current
# that V1 drives into V3, and taken off both ports before the fit.
proc characterise::ladder_values {parts table} {
    variable nodes
    set frequencies [fit_frequencies_of $table "block table"]
    set column {{name index} {upvar table table; lindex [measure::column $table $name] $index}}

    foreach side {p n} {
        set w [expr {2.0 * $::measure::pi * [lindex $frequencies 0]}]
        set bridge($side) [expr {[apply $column b_v1${side}_im 0] / $w}]
        if {!($bridge($side) > 0)} {
            measure::fail "block table: no bridge capacitor from V1 to V3 on the $side side"
        }
    }

    set wire [dict get $parts wire]
    set entries {}
    dict for {node nets} $nodes {
        foreach side {p n} net [lrange $nets 0 1] port [lrange $nets 2 3] {
            set copy [string tolower $port]
            set admittances {}
            foreach index {0 1} frequency $frequencies {
                set g [apply $column y_${copy}_re $index]
                set b [apply $column y_${copy}_im $index]
                if {$node == 1 || $node == 3} {
                    set b [expr {$b - 2.0 * $::measure::pi * $frequency * $bridge($side)}]
                }
                lappend admittances [list $g $b]
            }
            lassign [port_fit $frequencies $admittances "port $port"] cw($side) c($side) r($side)
            set cw($side) [expr {$cw($side) + [dict get $wire $net]}]
        }
        dict set entries c$node [pair_capacitance $c(p) $c(n)]
        dict set entries cwire$node [pair_capacitance $cw(p) $cw(n)]
    }
    dict set entries cbridge [pair_capacitance $bridge(p) $bridge(n)]

    # sense: VCMI / IN = 1 / (1 + j w tau)
    set w [expr {2.0 * $::measure::pi * [lindex $frequencies 0]}]
    set h_re [apply $column h_re 0]
    set h_im [apply $column h_im 0]
    set magnitude [expr {$h_re ** 2 + $h_im ** 2}]
    if {!($magnitude > 0)} {
        measure::fail "block table: no signal at VCMI"
    }
    set tau [expr {-$h_im / $magnitude / $w}]
    if {!($tau > 0)} {
        measure::fail "block table: the input common-mode sense shows no lag"
    }
    dict set entries tau_cm $tau
    return $entries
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

    set cell [dict create range $range itune $itune gm $gm tau $tau go $go a3 $a3 \
                  cin [dict get $low cin] cout [dict get $low_out cout] \
                  vcm_ratio [measure::mean $ratios]]
    return [dict merge $cell [element_point ${stem}_rc.dat $what]]
}

# Series element of each node at one tuning point, from the block driven on
# every node port at once: {r1 r2 r3 r4} as differential values
proc characterise::element_point {path what} {
    variable nodes
    set required {frequency}
    dict for {node nets} $nodes {
        foreach port [lrange $nets 2 3] {
            lappend required y_[string tolower $port]_re y_[string tolower $port]_im
        }
    }
    set table [measure::read_table $path $required 2]
    set frequencies [fit_frequencies_of $table $path]
    set result {}
    dict for {node nets} $nodes {
        foreach side {p n} port [lrange $nets 2 3] {
            set copy [string tolower $port]
            set admittances {}
            foreach index {0 1} {
                lappend admittances [list [lindex [measure::column $table y_${copy}_re] $index] \
                                          [lindex [measure::column $table y_${copy}_im] $index]]
            }
            lassign [port_fit $frequencies $admittances "$what, port $port"] - - r($side)
        }
        dict set result r$node [pair_resistance $r(p) $r(n)]
    }
    return $result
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
    variable block_ports
    set required {frequency}
    foreach port [lrange $block_ports 0 7] {
        lappend required y_[string tolower $port]_re y_[string tolower $port]_im
    }
    lappend required b_v1p_re b_v1p_im b_v1n_re b_v1n_im h_re h_im
    set table [measure::read_table [file join $folder model_parts.dat] $required 2]
    set entries [ladder_values $parts $table]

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
    lappend lines [format "#     %-5s %-13s %-13s %-13s %-13s %-13s %-13s %-13s %-13s %s" \
                       range "ITUNE (A)" "gm (S)" "tau (s)" "go (S)" "a3 (1/V2)" \
                       "r1 (ohm)" "r2 (ohm)" "r3 (ohm)" "r4 (ohm)"]
    foreach cell $cells {
        set values [lmap name {itune gm tau go a3 r1 r2 r3 r4} {format %.6e [dict get $cell $name]}]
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
    write_file [file join $folder model_parts.sp] [block_deck $header $library]
    run_ngspice $folder model_parts.sp
    write_file [file join $folder model_cell.sp] \
        [deck_copy [file join $root $cell_deck] $header $library]
    run_ngspice $folder model_cell.sp

    set evaluation [evaluate $folder $parts]
    set entries [dict get $evaluation entries]
    set cells [dict get $evaluation cells]

    set comments [list "derivedladder characterisation from gm_cell, bias_gen and ladder_rc"]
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
    foreach name {lo_min lo_max hi_min hi_max} {
        measure::figure r1_${name}_ohm [dict get [set $name] r1]
    }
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
