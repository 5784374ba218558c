# ----------------------------------------------------------------------------
# check.tcl   run the ideal ladder bench and judge it
# ----------------------------------------------------------------------------

package require Tcl 8.6

set limit   0.05
set figures {ladder_dev_db ideal_fc_mhz ideal_ripple_db ideal_atten_db}
set deck    [file join [file dirname [file normalize [info script]]] .. benches ladder_ideal.sp]

proc fail {message} {
    puts stderr "ladder_ideal: FAIL $message"
    exit 1
}

if {![file readable $deck]} {
    fail "no deck at $deck"
}

# ngspice -b can exit 0 after an error, so its output is searched as well
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    fail "ngspice did not finish cleanly:\n$output"
}
foreach line [split $output \n] {
    if {[regexp -nocase {\merror\M} $line]} {
        fail "ngspice reported: [string trim $line]"
    }
}

foreach name $figures {
    set found [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $output]
    if {[llength $found] != 2} {
        fail "expected one line '$name = X', found [expr {[llength $found]/2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        fail "$name is not a number: '$value'"
    }
    set result($name) $value
    puts [format "%-16s %12.6g" $name $value]
}

if {!($result(ladder_dev_db) <= $limit)} {
    fail "ladder_dev_db $result(ladder_dev_db) exceeds $limit dB"
}
puts "ladder_ideal: PASS"
