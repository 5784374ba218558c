#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# typical.tcl   run every bench at typical, print the results
# ----------------------------------------------------------------------------

set config  signoff/derivedladder.toml
set benches {ac accm noise im3 cell integ branch supply func startup latch}

proc fail {message} {
    puts stderr "typical.tcl: $message"
    exit 1
}

set rows {}
foreach bench $benches {
    puts "== $bench at tt"
    # signoff sim exits non-zero when a row is missed; the table shows those
    set path build/signoff/derivedladder.sim.$bench/spec/values.csv
    file delete $path
    catch {exec signoff sim $config $bench --corner tt --samples 0 2>@1} log
    puts [lindex [split $log \n] 0]

    if {![file isfile $path]} {
        puts $log
        fail "bench $bench left no $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value unit netlist
        if {$where ne "tt"} {
            continue
        }
        lappend rows [list $row $value $unit $bench $netlist]
    }
}

# table of results
puts ""
puts [format "%-24s %12s  %-7s %-8s %s" row value unit bench view]
puts [string repeat - 66]
set unmeasured 0
foreach entry $rows {
    lassign $entry row value unit bench view
    if {![string is double -strict $value]} {
        puts [format "%-24s %12s  %-7s %-8s %s" $row "not measured" $unit $bench $view]
        incr unmeasured
        continue
    }
    puts [format "%-24s %12.4g  %-7s %-8s %s" $row $value $unit $bench $view]
}
if {$unmeasured > 0} {
    fail "$unmeasured rows were not measured"
}
