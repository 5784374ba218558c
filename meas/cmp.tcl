# ----------------------------------------------------------------------------
# cmp.tcl   comparator edges, duty, hysteresis, supply and off current
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set levels      {0.85 1.30}
set rates       {4e6 26e6}
set low_share   0.1
set high_share  0.9

# ============================================================================
# Waveforms
# ============================================================================

proc read_run {path names} {
    set table [measure::read_table $path [linsert $names 0 time] 10]
    measure::check_times [measure::column $table time] $path
    return $table
}

# Supply level of a run, from the supply column, which must be steady
proc supply_level {table path} {
    set values [measure::column $table supply]
    set level [measure::mean $values]
    foreach value $values {
        if {abs($value - $level) > 1e-3 * $level} {
            measure::fail "$path: supply moves from [format %.4g $level] V"
        }
    }
    if {$level <= 0} {
        measure::fail "$path: no supply"
    }
    return $level
}

# Times where values cross level, interpolated; sense is rise or fall
proc crossings {times values level sense} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($sense eq "rise" && $previous < $level && $value >= $level)
                || ($sense eq "fall" && $previous > $level && $value <= $level)} {
            set share [expr {($level - $previous) / ($value - $previous)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Value at a time, interpolated
proc value_at {times values target} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time >= $target} {
            if {$time == $previous_time} {
                return $value
            }
            set share [expr {($target - $previous_time) / ($time - $previous_time)}]
            return [expr {$previous + $share * ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    measure::fail "time [format %.6g $target] s lies beyond the data"
}

# Times inside [start, stop]
proc within {list start stop} {
    lmap time $list {expr {$time >= $start && $time <= $stop ? $time : [continue]}}
}

# 10 to 90 % time of each edge whose middle crossing lies in the window,
# worst of them
proc edge_time {times values supply sense middles} {
    global low_share high_share
    set low  [expr {$low_share * $supply}]
    set high [expr {$high_share * $supply}]
    if {$sense eq "rise"} {
        set starts [crossings $times $values $low rise]
        set ends   [crossings $times $values $high rise]
    } else {
        set starts [crossings $times $values $high fall]
        set ends   [crossings $times $values $low fall]
    }
    set worst 0.0
    foreach middle $middles {
        set start ""
        foreach time $starts {
            if {$time <= $middle} { set start $time }
        }
        set end ""
        foreach time $ends {
            if {$time >= $middle} { set end $time; break }
        }
        if {$start eq "" || $end eq ""} {
            measure::fail "$sense edge at [format %.6g $middle] s does not\
                           reach both 10 and 90 %"
        }
        set worst [expr {max($worst, $end - $start)}]
    }
    return $worst
}

# ============================================================================
# Sine runs
# ============================================================================

# Figures of one sine run over the whole input cycles after the first
# rising zero crossing: edges per cycle (the one furthest from 1), duty in
# percent, worst rise and fall time, mean supply current and the longest
# delay from the input's rising zero crossing. The sense of the output is
# checked on the ramp, because the delay can pass a quarter period.
proc sine_run {path} {
    set table [read_run $path {vin vout supply idd}]
    set supply [supply_level $table $path]
    set times [measure::column $table time]
    set inputs [measure::column $table vin]
    set outputs [measure::column $table vout]

    set zeros [crossings $times $inputs 0.0 rise]
    set cycles [expr {[llength $zeros] - 1}]
    if {$cycles < 3} {
        measure::fail "$path: $cycles whole input cycles, need 3"
    }
    set start [lindex $zeros 0]
    set stop [lindex $zeros end]

    set middle [expr {$supply / 2.0}]
    set rises [within [crossings $times $outputs $middle rise] $start $stop]
    set falls [within [crossings $times $outputs $middle fall] $start $stop]

    # Delay from the input's rising zero crossing to the output's rise
    set delay 0.0
    foreach rise $rises {
        set zero ""
        foreach time $zeros {
            if {$time <= $rise} { set zero $time }
        }
        set delay [expr {max($delay, $rise - $zero)}]
    }
    set edges 1.0
    foreach count [list [llength $rises] [llength $falls]] {
        set ratio [expr {double($count) / $cycles}]
        if {abs($ratio - 1.0) > abs($edges - 1.0)} {
            set edges $ratio
        }
    }

    # Duty from each rise to the next fall and the rise after it
    set duties {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [lindex [within $falls $rise $next] 0]
        if {$fall eq ""} {
            measure::fail "$path: no fall between the rises at\
                           [format %.6g $rise] and [format %.6g $next] s"
        }
        lappend duties [expr {($fall - $rise) / ($next - $rise)}]
    }
    if {[llength $duties] == 0} {
        measure::fail "$path: no whole output cycle"
    }
    set duty [expr {100.0 * [measure::mean $duties]}]

    set rise_time [edge_time $times $outputs $supply rise $rises]
    set fall_time [edge_time $times $outputs $supply fall $falls]

    # Supply current averaged over the whole cycles
    set charge 0.0
    set previous_time ""
    foreach time $times current [measure::column $table idd] {
        if {$previous_time ne "" && $time > $start && $previous_time < $stop} {
            set from [expr {max($previous_time, $start)}]
            set to [expr {min($time, $stop)}]
            set charge [expr {$charge + ($to - $from) * ($current + $previous) / 2.0}]
        }
        set previous_time $time
        set previous $current
    }
    set idd [expr {$charge / ($stop - $start)}]

    return [list $edges $duty $rise_time $fall_time $idd $delay $cycles]
}

# ============================================================================
# Hysteresis and off state
# ============================================================================

# Input at the rising and the falling switch of the output over the ramp
proc ramp_trips {path} {
    set table [read_run $path {vin vout supply}]
    set supply [supply_level $table $path]
    set times [measure::column $table time]
    set inputs [measure::column $table vin]
    set outputs [measure::column $table vout]
    set middle [expr {$supply / 2.0}]
    set rises [crossings $times $outputs $middle rise]
    set falls [crossings $times $outputs $middle fall]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        measure::fail "$path: [llength $rises] rising and [llength $falls]\
                       falling switches, expected one each"
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls 0]
    if {$fall <= $rise} {
        measure::fail "$path: the output falls before it rises, so it is inverted"
    }
    return [list [value_at $times $inputs $rise] [value_at $times $inputs $fall]]
}

# Mean supply current and highest output over the second half of the run
proc off_state {path} {
    set table [read_run $path {vout supply idd}]
    set times [measure::column $table time]
    set half [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]
    set currents {}
    set highest ""
    foreach time $times output [measure::column $table vout] \
            current [measure::column $table idd] {
        if {$time >= $half} {
            lappend currents $current
            if {$highest eq "" || $output > $highest} { set highest $output }
        }
    }
    return [list [measure::mean $currents] $highest]
}

measure::main {
    global levels rates
    set folder [measure::run_folder]

    set edges 1.0
    set duty 50.0
    set rise_time 0.0
    set fall_time 0.0
    set idd 0.0
    set delay 0.0
    foreach level $levels {
        foreach rate $rates {
            set path [file join $folder cmp_sine_${level}_$rate.dat]
            lassign [sine_run $path] run_edges run_duty run_rise run_fall \
                run_idd run_delay cycles
            measure::note "[file tail $path]: $cycles cycles,\
                           duty [format %.2f $run_duty] %"
            if {abs($run_edges - 1.0) > abs($edges - 1.0)} { set edges $run_edges }
            if {abs($run_duty - 50.0) > abs($duty - 50.0)} { set duty $run_duty }
            set rise_time [expr {max($rise_time, $run_rise)}]
            set fall_time [expr {max($fall_time, $run_fall)}]
            set idd [expr {max($idd, $run_idd)}]
            set delay [expr {max($delay, $run_delay)}]
        }
    }

    lassign [ramp_trips [file join $folder cmp_ramp.dat]] up down
    lassign [off_state [file join $folder cmp_off.dat]] off_current off_output

    measure::figure cmp_hyst_mv          [expr {1e3 * ($up - $down)}]
    measure::figure cmp_offset_mv        [expr {1e3 * abs($up + $down) / 2.0}]
    measure::figure cmp_duty_pct         $duty
    measure::figure cmp_edges_per_cycle  $edges
    measure::figure cmp_rise_ns          [expr {1e9 * $rise_time}]
    measure::figure cmp_fall_ns          [expr {1e9 * $fall_time}]
    measure::figure cmp_delay_ns         [expr {1e9 * $delay}]
    measure::figure cmp_idd_ua           [expr {1e6 * $idd}]
    measure::figure cmp_off_na           [expr {1e9 * abs($off_current)}]
    measure::figure cmp_off_out_mv       [expr {1e3 * $off_output}]
}
