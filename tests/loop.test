# ----------------------------------------------------------------------------
# loop.test   tests of meas/loop_wave.tcl and the loop bench's k table
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root meas loop_wave.tcl]

proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne {MEASURE FAIL}} {
            return "unexpected error: $message"
        }
        return $message
    }
    return "no error"
}

# sine of a frequency, amplitude and offset, sampled unevenly as a
# simulator does
proc sine {frequency amplitude offset stop} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $helpers::pi * $frequency * $time)}]
        set time [expr {$time + (($index % 3) + 1) * 0.013 / $frequency}]
        incr index
    }
    return [list $times $values]
}

# ============================================================================
# Edges and swings
# ============================================================================

test loop-1.1 {edge frequency of a 3.7 MHz sine} -body {
    lassign [sine 3.7e6 0.9 0.9 20e-6] times values
    set edges [loopwave::rising_edges $times $values 0.9]
    expr {abs([loopwave::edge_frequency $edges 2e-6 18e-6 sine] / 3.7e6 - 1) < 1e-4}
} -result 1

test loop-1.2 {only edges inside the window count} -body {
    set edges {1e-6 2e-6 3e-6 4e-6 4.5e-6 5e-6}
    loopwave::edge_frequency $edges 0.9e-6 4.1e-6 list
} -result 1000000.0

test loop-1.3 {falling crossings are not edges} -body {
    loopwave::rising_edges {0 1 2 3 4} {1 0 1 0 1} 0.5
} -result {1.5 3.5}

test loop-1.4 {too few edges fail} -body {
    fails {loopwave::edge_frequency {1e-6 2e-6} 0 3e-6 short}
} -match glob -result {short: 2 edges*too few}

test loop-1.5 {half swing of a 22.5 mV peak sine on an offset} -body {
    lassign [sine 5e6 0.0225 1.0 10e-6] times values
    expr {abs([loopwave::half_swing $times $values 1e-6 9e-6 osc] - 0.0225) < 1e-5}
} -result 1

test loop-1.6 {a swing with too few samples fails} -body {
    fails {loopwave::half_swing {0 1 2} {0 1 0} 0 2 osc}
} -match glob -result {osc: 3 samples*too few}

# ============================================================================
# Logic levels and codes
# ============================================================================

test loop-2.1 {levels at 1.8 V} -body {
    list [loopwave::logic_level 0.1 1.8 x] [loopwave::logic_level 1.7 1.8 x]
} -result {0 1}

test loop-2.2 {a level at mid supply is undecided} -body {
    fails {loopwave::logic_level 0.9 1.8 LOCKED}
} -match glob -result {LOCKED: 0.9 V is no logic level*}

test loop-2.3 {codes read most significant bit first} -body {
    list [loopwave::code_of {1.8 0 0 0} 1.8 c] [loopwave::code_of {0 0 1.8 1.8} 1.8 c] \
        [loopwave::code_of {1.8 0 0 0 0 0 0 0 0 0 1.8} 1.8 c]
} -result {8 3 1025}

# T14 .. T0 levels with the lowest units high
proc thermometer {units} {
    set levels {}
    for {set k 14} {$k >= 0} {incr k -1} {
        lappend levels [expr {$k < $units ? 1.8 : 0.0}]
    }
    return $levels
}

test loop-2.4 {DAC code from two units and binary 17} -body {
    loopwave::dac_code [thermometer 2] {0 0 1.8 0 0 0 1.8} 1.8 lines
} -result 273

test loop-2.5 {DAC code at both ends} -body {
    list [loopwave::dac_code [thermometer 0] {0 0 0 0 0 0 0} 1.8 lines] \
        [loopwave::dac_code [thermometer 15] {1.8 1.8 1.8 1.8 1.8 1.8 1.8} 1.8 lines]
} -result {0 2047}

test loop-2.6 {a high T line above a low one fails} -body {
    set levels [thermometer 2]
    lset levels 11 1.8
    fails {loopwave::dac_code $levels {0 0 0 0 0 0 0} 1.8 lines}
} -match glob -result {lines: T2 is low above a high line*}

test loop-2.7 {a missing line fails} -body {
    fails {loopwave::dac_code [lrange [thermometer 2] 1 end] {0 0 0 0 0 0 0} 1.8 lines}
} -match glob -result {lines: 14 T lines and 7 B lines*}

test loop-2.8 {reversals are counted, early ones apart} -body {
    set path [makeFile "x\nError: time reversal (2.352407e-05->2.352395906e-05) in Icarus Shim VPI!\ny\nError: time reversal (1.834989e-06->1.834967286e-06) in Icarus Shim VPI!" rev_both.log]
    loopwave::reversals $path 23.53e-6
} -result {2 1}

test loop-2.9 {the stop decides: 0.1 us before it is late, 0.2 us is early} -body {
    set path [makeFile "Error: time reversal (2.345e-05->2.344e-05) in Icarus Shim VPI!" rev_edge.log]
    list [loopwave::reversals $path 23.53e-6] [loopwave::reversals $path 23.65e-6]
} -result {{1 0} {1 1}}

test loop-2.10 {a garbled time reversal fails} -body {
    set path [makeFile "Error: time reversal (abc->1e-6) in Icarus Shim VPI!" rev_bad.log]
    fails {loopwave::reversals $path 23.53e-6}
} -match glob -result {*time reversal in*}

test loop-2.11 {a missing log fails} -body {
    fails {loopwave::reversals /nonexistent/tran.log 23.53e-6}
} -match glob -result {missing log*}

test loop-2.12 {a log with no reversal counts none} -body {
    loopwave::reversals [makeFile "ngspice-45 done" rev_none.log] 23.53e-6
} -result {0 0}

# ============================================================================
# Resonance and interpolation
# ============================================================================

proc resonance {f0 q} {
    set frequencies [helpers::log_sweep 1e6 60e6 400]
    set magnitudes {}
    foreach frequency $frequencies {
        set x [expr {$frequency / $f0 - $f0 / $frequency}]
        lappend magnitudes [expr {1.0 / sqrt(1.0 + $q * $q * $x * $x)}]
    }
    return [list $frequencies $magnitudes]
}

test loop-3.1 {resonance peak between sample points} -body {
    lassign [resonance 7.123e6 30] frequencies magnitudes
    expr {abs([loopwave::peak_frequency $frequencies $magnitudes z] / 7.123e6 - 1) < 2e-4}
} -result 1

test loop-3.2 {a peak at the sweep's end fails} -body {
    lassign [resonance 80e6 30] frequencies magnitudes
    fails {loopwave::peak_frequency $frequencies $magnitudes z}
} -match glob -result {z: the largest magnitude sits at the sweep's end*}

test loop-3.3 {inverse of a rising power law} -body {
    set xs {4 8 16 32}
    set ys [lmap x $xs {expr {pow($x, 0.7)}}]
    expr {abs([loopwave::inverse_loglog $xs $ys [expr {pow(11.0, 0.7)}] law] - 11) < 1e-9}
} -result 1

test loop-3.4 {inverse of a falling table} -body {
    set xs {1 2 4 8}
    set ys [lmap x $xs {expr {1.0 / $x}}]
    expr {abs([loopwave::inverse_loglog $xs $ys 0.2 law] - 5) < 1e-9}
} -result 1

test loop-3.5 {a table that turns back fails} -body {
    fails {loopwave::inverse_loglog {1 2 3} {1 3 2} 2.5 law}
} -match glob -result {law: values neither rise nor fall*}

# ============================================================================
# k table
# ============================================================================

namespace eval loop_k {
    variable root $helpers::root
}

# read_k lives in loop.tcl, whose last line runs the bench, so the test
# takes the proc alone
proc load_read_k {} {
    set channel [open [file join $helpers::root meas loop.tcl] r]
    set text [read $channel]
    close $channel
    regexp {proc loop::read_k .*?\n\}\n} $text body
    namespace eval ::loop {
        variable targets {lo_min 4.0e6 0 lo_max 7.5e6 0 hi_min 7.0e6 1 hi_max 14.0e6 1}
    }
    uplevel #0 $body
}
load_read_k

proc write_k {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test loop-4.1 {the committed k table reads} -body {
    dict keys [loop::read_k [file join $helpers::root benches loop_k.tab]]
} -result {lo_min lo_max hi_min hi_max}

test loop-4.2 {a missing setting fails} -body {
    fails {loop::read_k [write_k k1.tab "lo_min 1.09\nlo_max 1.09\nhi_min 1.08\n"]}
} -match glob -result {*no k for hi_max}

test loop-4.3 {a garbled ratio fails} -body {
    fails {loop::read_k [write_k k2.tab "lo_min 1.09\nlo_max one\nhi_min 1.08\nhi_max 1.1\n"]}
} -match glob -result {*k of lo_max is not a number*}

test loop-4.4 {a missing table fails} -body {
    fails {loop::read_k [file join [temporaryDirectory] none.tab]}
} -match glob -result {missing k table*}

cleanupTests
