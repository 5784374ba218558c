# ----------------------------------------------------------------------------
# model_im3.tcl   IM3 of the model over the tuning span
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] model_response.tcl]
source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval model_im3 {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # model step and step-response record, as the model bench runs them
    variable step_ns        0.02
    variable step_record_ns 8000
    variable step_sample_ns 0.5

    # tones of the specification, each 50 mV peak differential
    variable tone_low   5e6
    variable tone_high  6e6
    variable amplitude  0.05
    variable vdd        1.8

    # Sweep records: 5 us to settle, then whole cycles of both tones. The
    # scaled tones sit at 5/14 and 6/14 of the point's cut-off.
    variable points        12
    variable settle_ns     5000
    variable window_ns     1000
    variable sample_ns     0.5
    variable scaled_cycles {5 6 14}

    # long record at the 14 MHz setting
    variable target_hz       14e6
    variable bisections      8
    variable spectrum_ns     64000
    variable spectrum_sample 2.0
    variable band_hz         100e6

    # Whole cycles of every tone and product in a window, to this share of
    # a cycle. A miss of 1e-3 would leak -60 dB of a tone into a product.
    variable cycle_tolerance 1e-6

    # Levels of empty bins are written at this floor instead of -inf
    variable floor_dbc -400.0

    variable workers 4
}

# ============================================================================
# Records
# ============================================================================

# Two-tone record: uniform samples from t = 0. Returns {step samples}.
proc model_im3::read_record {path} {
    set table [measure::read_table $path {time vout} 16]
    set times [measure::column $table time]
    set step [measure::uniform_step $times $path]
    if {abs([lindex $times 0]) > 1e-3 * $step} {
        measure::fail "$path: the record must start at t = 0"
    }
    return [list $step [measure::column $table vout]]
}

proc model_im3::check_cycles {frequency duration what} {
    variable cycle_tolerance
    set cycles [expr {$frequency * $duration}]
    if {$cycles < 1.0 || abs($cycles - round($cycles)) > $cycle_tolerance} {
        measure::fail "$what: [format %.9g $cycles] cycles of\
                       [format %.6g $frequency] Hz in the record, not a whole number"
    }
}

# Tones and the third- and fifth-order products of a record, each product
# against the tone beside it. Returns a dict of the amplitudes (peak) and
# of im3 and im5 in dBc, each the worse of its two products.
proc model_im3::products {path low high} {
    if {!($low > 0.0 && $high > $low && 2.0 * $high < 3.0 * $low)} {
        measure::fail "$path: tones [format %.6g $low] and [format %.6g $high] Hz\
                       leave no room for the fifth-order products"
    }
    lassign [read_record $path] step samples
    set duration [expr {[llength $samples] * $step}]
    set frequencies [dict create \
        tone_low     $low \
        tone_high    $high \
        im3_low      [expr {2.0 * $low - $high}] \
        im3_high     [expr {2.0 * $high - $low}] \
        im5_low      [expr {3.0 * $low - 2.0 * $high}] \
        im5_high     [expr {3.0 * $high - 2.0 * $low}]]
    set result {}
    dict for {name frequency} $frequencies {
        check_cycles $frequency $duration "$path $name"
        dict set result $name [measure::tone_amplitude $samples $step $frequency "$path $name"]
    }
    foreach order {im3 im5} {
        set lower [measure::db_ratio [dict get $result ${order}_low] \
                       [dict get $result tone_low] "$path lower $order product"]
        set upper [measure::db_ratio [dict get $result ${order}_high] \
                       [dict get $result tone_high] "$path upper $order product"]
        dict set result $order [expr {max($lower, $upper)}]
    }
    return $result
}

# ============================================================================
# Spectrum
# ============================================================================

# Mixed-radix decimation-in-time FFT of {re im}; twiddles from the
# outermost size, stride steps apart
proc model_im3::fft {re im {twiddle_re {}} {twiddle_im {}} {stride 1}} {
    variable ::measure::pi
    set count [llength $re]
    if {$count == 1} {
        return [list $re $im]
    }
    if {[llength $twiddle_re] == 0} {
        for {set j 0} {$j < $count} {incr j} {
            set angle [expr {-2.0 * $pi * $j / $count}]
            lappend twiddle_re [expr {cos($angle)}]
            lappend twiddle_im [expr {sin($angle)}]
        }
    }
    set total [llength $twiddle_re]

    # smallest factor, and the transforms of its decimated parts
    set radix 2
    while {$count % $radix != 0} {
        incr radix
    }
    set length [expr {$count / $radix}]
    for {set r 0} {$r < $radix} {incr r} {
        set part_re {}
        set part_im {}
        for {set j $r} {$j < $count} {incr j $radix} {
            lappend part_re [lindex $re $j]
            lappend part_im [lindex $im $j]
        }
        lassign [fft $part_re $part_im $twiddle_re $twiddle_im [expr {$stride * $radix}]] \
            parts_re($r) parts_im($r)
    }

    # butterflies
    set out_re {}
    set out_im {}
    for {set k 0} {$k < $count} {incr k} {
        set index [expr {$k % $length}]
        set sum_re 0.0
        set sum_im 0.0
        for {set r 0} {$r < $radix} {incr r} {
            set turn [expr {($r * $k * $stride) % $total}]
            set w_re [lindex $twiddle_re $turn]
            set w_im [lindex $twiddle_im $turn]
            set y_re [lindex $parts_re($r) $index]
            set y_im [lindex $parts_im($r) $index]
            set sum_re [expr {$sum_re + $w_re * $y_re - $w_im * $y_im}]
            set sum_im [expr {$sum_im + $w_re * $y_im + $w_im * $y_re}]
        }
        lappend out_re $sum_re
        lappend out_im $sum_im
    }
    return [list $out_re $out_im]
}

# Peak amplitude of every bin from DC up to band, levels against the larger
# of the two tones. Writes them to out and returns a dict of the reference
# amplitude and the largest spur (any bin but DC and the two tones).
proc model_im3::spectrum {path low high band out} {
    variable floor_dbc
    lassign [read_record $path] step samples
    set count [llength $samples]
    set duration [expr {$count * $step}]
    check_cycles $low $duration "$path tone_low"
    check_cycles $high $duration "$path tone_high"
    if {$band >= (1.0 - 1e-6) * 0.5 / $step} {
        measure::fail "$path: band [format %.6g $band] Hz reaches half the sample rate"
    }

    lassign [fft $samples [lrepeat $count 0.0]] spectrum_re spectrum_im
    set last [expr {int(floor($band * $duration + 1e-9))}]
    set amplitudes {}
    for {set k 0} {$k <= $last} {incr k} {
        set scale [expr {$k == 0 ? 1.0 : 2.0}]
        lappend amplitudes [expr {$scale * hypot([lindex $spectrum_re $k],
                                                 [lindex $spectrum_im $k]) / $count}]
    }
    set low_bin [expr {round($low * $duration)}]
    set high_bin [expr {round($high * $duration)}]
    set reference [expr {max([lindex $amplitudes $low_bin], [lindex $amplitudes $high_bin])}]
    if {!($reference > 0.0)} {
        measure::fail "$path: no output at the tones"
    }

    set channel [open $out w]
    puts $channel "frequency_mhz level_dbc"
    set spur_bin ""
    set spur 0.0
    set bin 0
    foreach amplitude $amplitudes {
        set level [expr {$amplitude > 0.0
                         ? max($floor_dbc, 20.0 * log10($amplitude / $reference))
                         : $floor_dbc}]
        puts $channel [format "%.6f %.3f" [expr {$bin / $duration / 1e6}] $level]
        if {$bin != 0 && $bin != $low_bin && $bin != $high_bin && $amplitude > $spur} {
            set spur $amplitude
            set spur_bin $bin
        }
        incr bin
    }
    close $channel
    if {$spur_bin eq ""} {
        measure::fail "$path: no bin beside the tones below [format %.6g $band] Hz"
    }
    return [dict create reference $reference duration $duration \
                spur_dbc [expr {$spur > 0.0 ? 20.0 * log10($spur / $reference) : $floor_dbc}] \
                spur_hz [expr {$spur_bin / $duration}]]
}

# Intermodulation product that lands on a frequency, the one of least order
# up to ninth (2 f2 - f1), or an empty string
proc model_im3::product_name {frequency low high tolerance} {
    set best ""
    for {set a -9} {$a <= 9} {incr a} {
        for {set b -9} {$b <= 9} {incr b} {
            set order [expr {abs($a) + abs($b)}]
            if {$order == 0 || $order > 9 || ($best ne "" && $order >= [lindex $best 0])} {
                continue
            }
            if {abs($a * $low + $b * $high - $frequency) <= $tolerance} {
                set best [list $order $a $b]
            }
        }
    }
    if {$best eq ""} {
        return ""
    }
    lassign $best order a b
    set terms [lsort -integer -decreasing -index 0 \
                   [lmap term [list [list $a f1] [list $b f2]] {
                       if {[lindex $term 0] == 0} continue
                       set term
                   }]]
    set text ""
    foreach term $terms {
        lassign $term coefficient tone
        set size [expr {abs($coefficient)}]
        set word [expr {$size == 1 ? $tone : "$size $tone"}]
        if {$text eq ""} {
            set text [expr {$coefficient < 0 ? "-$word" : $word}]
        } else {
            append text [expr {$coefficient < 0 ? " - " : " + "}] $word
        }
    }
    return $text
}

# ============================================================================
# Sweep table
# ============================================================================

# rows: {range itune fc im3 im3_scaled}, ITUNE in A and fc in Hz
proc model_im3::write_sweep {path rows} {
    set channel [open $path w]
    puts $channel "range itune_ua fc_mhz im3_dbc im3_scaled_dbc"
    foreach row $rows {
        lassign $row range itune fc im3 scaled
        puts $channel [format "%d %.4f %.5f %.3f %.3f" \
                           $range [expr {$itune * 1e6}] [expr {$fc / 1e6}] $im3 $scaled]
    }
    close $channel
}

# ============================================================================
# Simulator runs, at most workers at a time
# ============================================================================

namespace eval model_im3::pool {
    variable queue   {}
    variable running 0
    variable failure ""
    variable tick    0
}

# Queues a command. Its output goes to log, and done runs once it has
# exited cleanly. An urgent run goes to the head of the queue.
proc model_im3::pool::submit {command log {done {}} {urgent 0}} {
    variable queue
    set job [list $command $log $done]
    if {$urgent} {
        set queue [linsert $queue 0 $job]
    } else {
        lappend queue $job
    }
    fill
}

proc model_im3::pool::fill {} {
    variable queue
    variable running
    variable failure
    while {$failure eq "" && $running < $::model_im3::workers && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job command log done
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list model_im3::pool::collect $channel $log $done]
        incr running
    }
}

proc model_im3::pool::collect {channel log done} {
    variable running
    variable failure
    variable tick
    variable text
    append text($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output $text($channel)
    unset text($channel)
    set file [open $log w]
    puts -nonewline $file $output
    close $file
    incr running -1

    if {$status != 0 && $failure eq ""} {
        set failure "a simulator run failed ($message); see $log"
    } elseif {$status == 0 && $done ne ""} {
        if {[catch {uplevel #0 $done} message options] && $failure eq ""} {
            set failure [expr {[lindex [dict get $options -errorcode] 0] eq "MEASURE"
                               ? $message : [dict get $options -errorinfo]}]
        }
    }
    fill
    incr tick
}

# Waits for every queued run. A failure lets the running ones end, starts
# no more and fails.
proc model_im3::pool::wait {} {
    variable queue
    variable running
    variable failure
    while {$running > 0 || ($failure eq "" && [llength $queue] > 0)} {
        vwait ::model_im3::pool::tick
    }
    if {$failure ne ""} {
        set queue {}
        set message $failure
        set failure ""
        measure::fail $message
    }
}

# ============================================================================
# Runs of the model
# ============================================================================

proc model_im3::step_command {itune range path} {
    variable run
    variable vdd
    variable step_record_ns
    variable step_sample_ns
    return [list vvp -n [dict get $run step_vvp] +itune=[format %.17g $itune] +range=$range \
                +vdd=$vdd +record_ns=$step_record_ns +sample_ns=$step_sample_ns +out=$path]
}

proc model_im3::tone_command {itune range low high settle record sample path} {
    variable run
    variable vdd
    variable amplitude
    return [list vvp -n [dict get $run im3_vvp] +itune=[format %.17g $itune] +range=$range \
                +vdd=$vdd +tone_low=[format %.17g $low] +tone_high=[format %.17g $high] \
                +amplitude=$amplitude +settle_ns=$settle +record_ns=[format %.17g $record] \
                +sample_ns=$sample +out=$path]
}

proc model_im3::runs {} {
    variable run
    return [dict get $run folder]
}

# Cut-off of a point, then its run with the scaled tones
proc model_im3::point_stepped {key path} {
    variable run
    variable sample_ns
    variable settle_ns
    variable scaled_cycles
    lassign [model_response::step_cutoff $path] cutoff
    dict set run point $key fc $cutoff
    lassign $key range index
    lassign $scaled_cycles low_cycles high_cycles span_cycles
    set samples [expr {round($span_cycles / ($cutoff * $sample_ns * 1e-9))}]
    set record [expr {$samples * $sample_ns}]
    set low [expr {$low_cycles / ($record * 1e-9)}]
    set high [expr {$high_cycles / ($record * 1e-9)}]
    set out [file join [runs] scaled_${range}_$index.dat]
    pool::submit [tone_command [dict get $run point $key itune] $range $low $high \
                      $settle_ns $record $sample_ns $out] \
        [file join [runs] scaled_${range}_$index.log] \
        [list model_im3::point_toned $key im3_scaled $out $low $high]

    set ready 1
    dict for {other point} [dict get $run point] {
        if {[lindex $other 0] == 1 && ![dict exists $point fc]} {
            set ready 0
        }
    }
    if {$range == 1 && $ready} {
        start_bisection
    }
}

proc model_im3::point_toned {key name path low high} {
    variable run
    dict set run point $key $name [dict get [products $path $low $high] im3]
}

# ============================================================================
# 14 MHz setting
# ============================================================================

# Brackets the target between two high-range points of the sweep, then
# bisects in log(ITUNE). Above the top of the range the top is taken.
proc model_im3::start_bisection {} {
    variable run
    variable target_hz
    set keys [lsort -integer -index 1 [lmap key [dict keys [dict get $run point]] {
        if {[lindex $key 0] != 1} continue
        set key
    }]]
    set first [lindex $keys 0]
    set last [lindex $keys end]
    if {[dict get $run point $first fc] >= $target_hz} {
        measure::fail "the high range already cuts off at\
                       [format %.4g [expr {[dict get $run point $first fc] / 1e6}]] MHz\
                       at its lowest ITUNE, above the target"
    }
    if {[dict get $run point $last fc] < $target_hz} {
        dict set run notes_14 "the high range tops out at\
            [format %.4f [expr {[dict get $run point $last fc] / 1e6}]] MHz, below 14 MHz,\
            so its top setting stands in"
        finish_bisection [dict get $run point $last itune]
        return
    }
    foreach lower [lrange $keys 0 end-1] upper [lrange $keys 1 end] {
        if {[dict get $run point $upper fc] >= $target_hz} {
            break
        }
    }
    bisect [dict get $run point $lower itune] [dict get $run point $upper itune] 0
}

proc model_im3::bisect {low high count} {
    set middle [expr {sqrt($low * $high)}]
    set out [file join [runs] bisect_$count.dat]
    pool::submit [step_command $middle 1 $out] [file join [runs] bisect_$count.log] \
        [list model_im3::bisected $low $high $middle $count $out] 1
}

proc model_im3::bisected {low high middle count path} {
    variable target_hz
    variable bisections
    lassign [model_response::step_cutoff $path] cutoff
    if {$cutoff > $target_hz} {
        set high $middle
    } else {
        set low $middle
    }
    incr count
    if {$count < $bisections} {
        bisect $low $high $count
    } else {
        finish_bisection [expr {sqrt($low * $high)}]
    }
}

# The setting's own cut-off and its long two-tone record
proc model_im3::finish_bisection {itune} {
    variable run
    variable tone_low
    variable tone_high
    variable settle_ns
    variable spectrum_ns
    variable spectrum_sample
    dict set run itune_14 $itune
    set out [file join [runs] spectrum_record.dat]
    pool::submit [tone_command $itune 1 $tone_low $tone_high $settle_ns $spectrum_ns \
                      $spectrum_sample $out] [file join [runs] spectrum_record.log] {} 1
    set out [file join [runs] step_14mhz.dat]
    pool::submit [step_command $itune 1 $out] [file join [runs] step_14mhz.log] \
        [list model_im3::stepped_14 $out] 1
}

proc model_im3::stepped_14 {path} {
    variable run
    dict set run fc_14 [lindex [model_response::step_cutoff $path] 0]
}

# ============================================================================
# Whole run
# ============================================================================

# ITUNE endpoints from the benches' shared settings
proc model_im3::endpoints {path} {
    foreach name {itune_lo itune_hi} {
        lappend result [characterise::bench_parameter $path $name]
    }
    return $result
}

proc model_im3::main {arguments} {
    variable run
    variable root
    variable step_ns
    variable points
    variable tone_low
    variable tone_high
    variable settle_ns
    variable window_ns
    variable sample_ns
    variable spectrum_sample
    variable band_hz

    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        measure::fail "usage: tclsh meas/model_im3.tcl CHARACTERISATION ?FOLDER?"
    }
    set table [file normalize [lindex $arguments 0]]
    set folder [file normalize [expr {[llength $arguments] == 2
                                      ? [lindex $arguments 1] : "build/model/im3"}]]
    if {![file isfile $table]} {
        measure::fail "missing characterisation file $table"
    }
    cd $root
    set runs [file join $folder runs]
    file delete -force $runs [file join $folder im3_sweep.dat] [file join $folder spectrum.dat]
    file mkdir $runs
    set run [dict create folder $runs point {}]
    set started [clock milliseconds]

    # harnesses
    foreach {name harness} {step model_step im3 model_im3} {
        set vvp [file join $runs $harness.vvp]
        if {[catch {exec iverilog -g2012 -o $vvp -DMODEL_TABLE=\"$table\" \
                        -P$harness.STEP_NS=$step_ns rtl/derivedladder.sv \
                        benches/$harness.sv 2>@1} message]} {
            measure::fail "iverilog failed on benches/$harness.sv: $message"
        }
        dict set run ${name}_vvp $vvp
    }

    # points, high range first so that the bisection can start early
    lassign [endpoints benches/settings.inc] itune_low itune_high
    foreach range {1 0} {
        for {set index 0} {$index < $points} {incr index} {
            set itune [expr {$itune_low * ($itune_high / $itune_low) ** ($index / double($points - 1))}]
            dict set run point [list $range $index] itune $itune
        }
    }
    dict for {key point} [dict get $run point] {
        lassign $key range index
        set out [file join $runs step_${range}_$index.dat]
        pool::submit [step_command [dict get $point itune] $range $out] \
            [file join $runs step_${range}_$index.log] [list model_im3::point_stepped $key $out]
    }
    dict for {key point} [dict get $run point] {
        lassign $key range index
        set out [file join $runs tones_${range}_$index.dat]
        pool::submit [tone_command [dict get $point itune] $range $tone_low $tone_high \
                          $settle_ns $window_ns $sample_ns $out] \
            [file join $runs tones_${range}_$index.log] \
            [list model_im3::point_toned $key im3 $out $tone_low $tone_high]
    }
    pool::wait

    # sweep table
    set rows {}
    foreach range {0 1} {
        for {set index 0} {$index < $points} {incr index} {
            set point [dict get $run point [list $range $index]]
            lappend rows [list $range [dict get $point itune] [dict get $point fc] \
                              [dict get $point im3] [dict get $point im3_scaled]]
        }
    }
    write_sweep [file join $folder im3_sweep.dat] $rows
    foreach column {3 4} name {im3_worst_dbc im3_scaled_worst_dbc} what {"5 and 6 MHz" "scaled"} {
        set worst [lindex [lsort -real -decreasing -index $column $rows] 0]
        measure::figure $name [lindex $worst $column]
        lassign $worst range itune fc
        measure::note [format "worst IM3 with the %s tones at RANGE %d, ITUNE %.2f uA, fc %.3f MHz" \
                           $what $range [expr {$itune * 1e6}] [expr {$fc / 1e6}]]
    }

    # long record at 14 MHz
    set record [file join $runs spectrum_record.dat]
    set measured [products $record $tone_low $tone_high]
    set found [spectrum $record $tone_low $tone_high $band_hz [file join $folder spectrum.dat]]
    measure::figure itune_14mhz_ua [expr {[dict get $run itune_14] * 1e6}]
    measure::figure fc_14mhz_mhz [expr {[dict get $run fc_14] / 1e6}]
    measure::figure im3_14mhz_dbc [dict get $measured im3]
    measure::figure im5_14mhz_dbc [dict get $measured im5]
    measure::figure spur_14mhz_dbc [dict get $found spur_dbc]
    measure::figure spur_14mhz_mhz [expr {[dict get $found spur_hz] / 1e6}]
    if {[dict exists $run notes_14]} {
        measure::note [dict get $run notes_14]
    }
    set name [product_name [dict get $found spur_hz] $tone_low $tone_high \
                  [expr {0.5 / [dict get $found duration]}]]
    if {$name eq ""} {
        set name "no product up to ninth order"
    }
    measure::note [format "largest spur at %.4f MHz, %s" \
                       [expr {[dict get $found spur_hz] / 1e6}] $name]

    # table and run summary
    measure::note "range itune_ua fc_mhz im3_dbc im3_scaled_dbc"
    foreach row $rows {
        lassign $row range itune fc im3 scaled
        measure::note [format "%5d %8.3f %8.4f %8.2f %8.2f" \
                           $range [expr {$itune * 1e6}] [expr {$fc / 1e6}] $im3 $scaled]
    }
    measure::note [format "spectrum record of %.0f us at %.1f ns after %.0f us to settle,\
                           %.0f s in all" [expr {[dict get $found duration] * 1e6}] \
                       $spectrum_sample [expr {$settle_ns / 1e3}] \
                       [expr {([clock milliseconds] - $started) / 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main {model_im3::main $argv}
}
