#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# datasheet.tcl   datasheet plots from the simulation runs
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval datasheet {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/derivedladder.toml
    variable build  build/datasheet
    variable model  build/model/im3/im3_sweep.dat
    variable doc    doc
    variable plots  {response tuning noise im3}
    variable view   "every block extracted"
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # picture size in pixels
    variable width  640
    variable height 400

    # runs behind the plots: folder, bench, corner
    variable runs {
        ac              ac      tt
        noise-tt        noise   tt
        noise-ff_hot    noise   ff_hot
        tuning-tt       tuning  tt
        tuning-ss_hot   tuning  ss_hot
        tuning-ff_cold  tuning  ff_cold
    }

    variable ac_settings    {lo_min lo_max hi_min hi_max}
    variable noise_settings {lo_min hi_max}
    variable noise_corners  {tt ff_hot}
    variable tuning_corners {tt ss_hot ff_cold}

    # cut-off limits in MHz, lowest and highest setting of each range
    variable range_limits {
        0 {4.0 7.5}
        1 {7.0 14}
    }

    # response plot span in Hz
    variable response_start 1e5
    variable response_stop  2e8
}

# ============================================================================
# Errors
# ============================================================================

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET FAIL} $message
}

# ============================================================================
# Data files
# ============================================================================

proc datasheet::parse_number {text what} {
    variable number
    if {![regexp $number $text] || abs(double($text)) > 1.7976931348623157e308} {
        fail "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# A header of names (a leading # is allowed), then rows of the same width.
# Blank lines are skipped. Returns a dict of the named columns, each a list
# of numbers; the other columns may hold anything.
proc datasheet::read_columns {path names {min_rows 2}} {
    variable number
    if {![file isfile $path]} {
        fail "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header ""
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$header eq ""} {
            set header [regexp -all -inline {\S+} [string trimleft $line " \t#"]]
            continue
        }
        lappend rows [list $line_number [regexp -all -inline {\S+} $line]]
    }

    # header
    if {$header eq ""} {
        fail "$path is empty"
    }
    foreach name $header {
        if {[regexp $number $name]} {
            fail "$path: first line holds numbers, expected column names"
        }
    }
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path: column '$name' missing (columns: $header)"
        }
        lappend indices $index
    }

    # rows
    if {[llength $rows] < $min_rows} {
        fail "$path: [llength $rows] data rows, need at least $min_rows"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach entry $rows {
        lassign $entry line_number fields
        if {[llength $fields] != [llength $header]} {
            fail "$path line $line_number: [llength $fields] fields,\
                  expected [llength $header]"
        }
        foreach name $names index $indices {
            dict lappend columns $name \
                [parse_number [lindex $fields $index] "$path line $line_number"]
        }
    }
    return $columns
}

proc datasheet::check_rising {values what} {
    set previous ""
    foreach value $values {
        if {$value <= 0 || ($previous ne "" && $value <= $previous)} {
            fail "$what: not positive and rising at [format %.6g $value]"
        }
        set previous $value
    }
}

proc datasheet::check_positive {values what} {
    foreach value $values {
        if {$value <= 0} {
            fail "$what: [format %.6g $value] is not positive"
        }
    }
}

proc datasheet::run_folder {build name bench corner} {
    return [file join $build $name spec $bench $corner]
}

# ITUNE endpoints in uA from the benches' shared settings
proc datasheet::itune_endpoints {} {
    variable root
    set path [file join $root benches settings.inc]
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set endpoints {}
    foreach name {itune_lo itune_hi} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)u\\s*$" $text -> value]} {
            fail "$path: no '.param $name = ...u' line"
        }
        lappend endpoints [parse_number $value "$path $name"]
    }
    return $endpoints
}

# ============================================================================
# Plot data
# ============================================================================

# Each reader returns a list of blocks, {title rows}, one curve each

proc datasheet::setting_title {setting} {
    lassign [itune_endpoints] low high
    lassign [split $setting _] range end
    return [format "RANGE %d, ITUNE %g uA" [expr {$range eq "hi"}] \
                [expr {$end eq "max" ? $high : $low}]]
}

proc datasheet::response_blocks {folder} {
    variable ac_settings
    variable response_start
    variable response_stop
    set blocks {}
    foreach setting $ac_settings {
        set path [file join $folder ac_$setting.dat]
        set columns [read_columns $path {frequency gain_db}]
        set frequencies [dict get $columns frequency]
        check_rising $frequencies "$path frequency"
        if {[lindex $frequencies 0] > $response_start
                || [lindex $frequencies end] < $response_stop} {
            fail "$path: sweep [format %.6g [lindex $frequencies 0]] to\
                  [format %.6g [lindex $frequencies end]] Hz does not cover\
                  the plot, [format %.6g $response_start] to\
                  [format %.6g $response_stop] Hz"
        }
        set rows {}
        foreach frequency $frequencies gain [dict get $columns gain_db] {
            lappend rows [list [expr {$frequency / 1e6}] $gain]
        }
        lappend blocks [list [setting_title $setting] $rows]
    }
    return $blocks
}

proc datasheet::noise_blocks {build} {
    variable noise_settings
    variable noise_corners
    set blocks {}
    foreach corner $noise_corners {
        set folder [run_folder $build noise-$corner noise $corner]
        foreach setting $noise_settings {
            set path [file join $folder noise_$setting.dat]
            set columns [read_columns $path {frequency inoise_spectrum}]
            set frequencies [dict get $columns frequency]
            set densities [dict get $columns inoise_spectrum]
            check_rising $frequencies "$path frequency"
            check_positive $densities "$path inoise_spectrum"

            # V/rtHz to nV/rtHz
            set rows {}
            foreach frequency $frequencies density $densities {
                lappend rows [list [expr {$frequency / 1e6}] [expr {$density * 1e9}]]
            }
            lappend blocks [list "[setting_title $setting], $corner" $rows]
        }
    }
    return $blocks
}

# Rows of one table split by the range column (0 or 1) and sorted on x,
# the curve of RANGE 0 first. Each range needs two points at least.
proc datasheet::range_blocks {path x_name y_name suffix} {
    set columns [read_columns $path [list range $x_name $y_name]]
    set split [dict create 0 {} 1 {}]
    foreach range [dict get $columns range] x [dict get $columns $x_name] \
            y [dict get $columns $y_name] {
        if {$range != 0 && $range != 1} {
            fail "$path: range [format %g $range], expected 0 or 1"
        }
        dict lappend split [expr {int($range)}] [list $x $y]
    }
    set blocks {}
    foreach range {0 1} {
        set rows [lsort -real -index 0 [dict get $split $range]]
        if {[llength $rows] < 2} {
            fail "$path: [llength $rows] point(s) in range $range, need two"
        }
        set previous ""
        foreach row $rows {
            if {[lindex $row 0] == $previous} {
                fail "$path: $x_name [format %g $previous] repeated in range $range"
            }
            set previous [lindex $row 0]
        }
        lappend blocks [list "RANGE $range$suffix" $rows]
    }
    return $blocks
}

proc datasheet::tuning_blocks {build} {
    variable tuning_corners
    set blocks {}
    foreach corner $tuning_corners {
        set path [file join [run_folder $build tuning-$corner tuning $corner] tuning.dat]
        foreach block [range_blocks $path itune_ua fc_mhz ", $corner"] {
            lassign $block title rows
            foreach row $rows {
                check_positive $row "$path"
            }
            lappend blocks $block
        }
    }
    return $blocks
}

# Tones at 5 and 6 MHz where both lie in the passband, then tones at 5/14 and
# 6/14 of each cut-off, then the 5 and 6 MHz points whose 6 MHz tone lies
# above the ripple edge (fc / 1.0882). Those points read the tones' own
# loss, not intermodulation, so they are drawn apart as bare markers.
proc datasheet::im3_blocks {path} {
    set edge_fc [expr {6.0 * 1.0882}]
    set fixed [range_blocks $path fc_mhz im3_dbc ", 5 and 6 MHz"]
    set scaled [range_blocks $path fc_mhz im3_scaled_dbc ", 0.36 and 0.43 fc"]
    foreach block [concat $fixed $scaled] {
        check_positive [lmap row [lindex $block 1] {lindex $row 0}] "$path fc_mhz"
    }
    set inside {}
    set outside {}
    foreach block $fixed {
        lassign $block title rows
        set in_rows {}
        set out_rows {}
        foreach row $rows {
            if {[lindex $row 0] >= $edge_fc} {
                lappend in_rows $row
            } else {
                lappend out_rows $row
            }
        }
        if {[llength $in_rows] < 2} {
            fail "$path: [llength $in_rows] point(s) of [lindex $title 0] [lindex $title 1]\
                  with both tones in the passband, need two"
        }
        lappend inside [list $title $in_rows]
        if {[llength $out_rows] > 0} {
            lappend outside [list "$title above the passband, no IM3 reading" $out_rows]
        }
    }
    return [concat $inside $scaled $outside]
}

# Blocks separated by two blank lines, so gnuplot takes each as an index
proc datasheet::write_blocks {path blocks} {
    set channel [open $path w]
    set first 1
    foreach block $blocks {
        lassign $block title rows
        if {!$first} {
            puts $channel "\n"
        }
        set first 0
        puts $channel "# $title"
        foreach row $rows {
            puts $channel [join [lmap value $row {format %.8g $value}] " "]
        }
    }
    close $channel
    return $path
}

# ============================================================================
# gnuplot scripts
# ============================================================================

proc datasheet::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc datasheet::preamble {terminal png title xlabel ylabel} {
    variable width
    variable height
    return [join [list \
        "set terminal $terminal size $width,$height noenhanced font [quote Sans,10]" \
        "set output [quote $png]" \
        "set title [quote $title]" \
        "set xlabel [quote $xlabel]" \
        "set ylabel [quote $ylabel]" \
        "set grid xtics ytics mxtics mytics lc rgb [quote #d8d8d8]" \
        "set border lw 1" \
        "set key box opaque samplen 3 spacing 1.1 width 1"] \n]
}

# One plot clause for every block of the data file
proc datasheet::plot_clauses {data blocks styles} {
    set clauses {}
    set index 0
    foreach block $blocks style $styles {
        lappend clauses [format "%s index %d using 1:2 with %s title %s" \
                             [quote $data] $index $style [quote [lindex $block 0]]]
        incr index
    }
    return "plot [join $clauses ", \\\n     "]"
}

proc datasheet::response_script {terminal png data blocks} {
    variable response_start
    variable response_stop
    variable view
    set text [preamble $terminal $png \
        "Magnitude response (ac bench, tt, $view)" \
        "Frequency (MHz)" "Gain (dB)"]
    append text \n [join [list \
        "set logscale x" \
        "set xrange \[[expr {$response_start / 1e6}]:[expr {$response_stop / 1e6}]\]" \
        "set yrange \[-110:10\]" \
        "set key bottom left"] \n]
    set styles {}
    foreach colour {#1f4e9c #1f4e9c #b2361e #b2361e} dash {2 1 2 1} {
        lappend styles "lines lw 1.5 dt $dash lc rgb [quote $colour]"
    }
    append text \n [plot_clauses $data $blocks $styles] \n
    return $text
}

proc datasheet::tuning_script {terminal png data blocks} {
    variable range_limits
    variable tuning_corners
    variable view
    lassign [itune_endpoints] low high
    set text [preamble $terminal $png \
        "Cut-off against ITUNE (tuning bench, [join $tuning_corners {, }], $view)" \
        "ITUNE (uA)" "Cut-off (MHz)"]
    append text \n [join [list \
        "set logscale x" \
        "set xrange \[3:70\]" \
        "set xtics (3, 4, 5, 7, 10, 14, 20, 30, 50, 70)" \
        "set yrange \[0:*\]" \
        "set key top left"] \n]

    # range limits and tuning endpoints
    dict for {range limits} $range_limits {
        set colour [expr {$range ? "#b2361e" : "#1f4e9c"}]
        set place [expr {$range ? "graph 0.99, first %s right" : "graph 0.01, first %s left"}]
        foreach limit $limits offset {-0.6 0.6} {
            append text \n [format "set arrow from graph 0, first %s to graph 1, first %s\
                nohead front dt 4 lw 1.5 lc rgb %s" $limit $limit [quote $colour]]
            append text \n [format "set label %s at $place offset 0,%s tc rgb %s" \
                                [quote "$limit MHz"] $limit $offset [quote $colour]]
        }
    }
    foreach current [list $low $high] {
        append text \n [format "set arrow from first %s, graph 0 to first %s, graph 1\
            nohead dt 3 lw 1.5 lc rgb %s" $current $current [quote #808080]]
        append text \n [format "set label %s at first %s, graph 0.03 left offset 0.5,0\
            tc rgb %s" [quote [format "%g uA" $current]] $current [quote #606060]]
    }

    set styles {}
    foreach colour {#202020 #d08000 #2a8a2a} {
        foreach range {0 1} {
            set dash [expr {$range ? 2 : 1}]
            lappend styles "linespoints lw 1.5 pt 7 ps 0.5 dt $dash lc rgb [quote $colour]"
        }
    }
    append text \n [plot_clauses $data $blocks $styles] \n
    return $text
}

proc datasheet::noise_script {terminal png data blocks} {
    variable noise_corners
    variable view
    set text [preamble $terminal $png \
        "Input-referred noise density (noise bench, [join $noise_corners { and }], $view)" \
        "Frequency (MHz)" "Noise density (nV/rtHz)"]
    append text \n [join [list \
        "set logscale xy" \
        "set format y \"%g\"" \
        "set key top right"] \n]
    set styles {}
    foreach dash {1 1 2 2} colour {#1f4e9c #b2361e #1f4e9c #b2361e} {
        lappend styles "lines lw 1.5 dt $dash lc rgb [quote $colour]"
    }
    append text \n [plot_clauses $data $blocks $styles] \n
    return $text
}

proc datasheet::im3_script {terminal png data blocks} {
    set text [preamble $terminal $png \
        "IM3 against cut-off setting (im3 sweep, real-number model)" \
        "Cut-off (MHz)" "IM3 (dBc)"]
    append text \n [join [list \
        "set yrange \[-130:0\]" \
        "set key bottom left" \
        "set arrow from graph 0, first -36 to graph 1, first -36 nohead front dt 4 lw 1.5 lc rgb [quote #808080]" \
        "set label [quote {-36 dBc}] at graph 0.99, first -36 right offset 0,0.6 tc rgb [quote #606060]"] \n]
    set styles {}
    foreach block $blocks {
        set colour [expr {[string match "RANGE 0*" [lindex $block 0]] ? "#1f4e9c" : "#b2361e"}]
        if {[string match "*no IM3 reading" [lindex $block 0]]} {
            lappend styles "points pt 6 ps 1.0 lc rgb [quote $colour]"
        } elseif {[string match "*fc" [lindex $block 0]]} {
            lappend styles "linespoints lw 1.5 pt 7 ps 0.6 dt 2 lc rgb [quote $colour]"
        } else {
            lappend styles "linespoints lw 1.5 pt 7 ps 0.6 dt 1 lc rgb [quote $colour]"
        }
    }
    append text \n [plot_clauses $data $blocks $styles] \n
    return $text
}

# ============================================================================
# Runs
# ============================================================================

# Every run folder is removed first, so no file of an earlier run is
# plotted. Two runs go at once; signoff sim starts one ngspice per run.
proc datasheet::make_runs {config build chosen} {
    variable runs
    variable pending
    variable active 0
    variable statuses [dict create]
    variable logs [dict create]
    variable starts [dict create]

    set benches [dict create response ac tuning tuning noise noise]
    set needed {}
    foreach {name bench corner} $runs {
        foreach plot $chosen {
            if {[dict exists $benches $plot] && [dict get $benches $plot] eq $bench} {
                lappend needed $name $bench $corner
                break
            }
        }
    }

    set pending {}
    foreach {name bench corner} $needed {
        lappend pending [list $name $bench $corner]
    }
    while {[llength $pending] > 0 || $active > 0} {
        while {$active < 2 && [llength $pending] > 0} {
            set pending [lassign $pending run]
            start_run $config $build {*}$run
        }
        vwait datasheet::active
    }

    set failed {}
    foreach {name bench corner} $needed {
        lassign [dict get $statuses $name] status seconds
        puts "== $bench at $corner"
        puts [string trim [dict get $logs $name]]
        puts "== $bench at $corner: exit status $status after $seconds s"
        if {$status != 0} {
            lappend failed "$bench at $corner"
        }
    }
    if {[llength $failed] > 0} {
        fail "signoff sim failed: [join $failed {, }]"
    }
}

proc datasheet::start_run {config build name bench corner} {
    variable active
    variable logs
    variable starts
    set out [file join $build $name]
    file delete -force $out
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out]
    puts "run: [join $command]"
    set channel [open |[concat $command {2>@1}] r]
    fconfigure $channel -blocking 0
    dict set logs $name ""
    dict set starts $name [clock seconds]
    fileevent $channel readable [list datasheet::read_run $channel $name]
    incr active
}

proc datasheet::read_run {channel name} {
    variable active
    variable logs
    variable starts
    variable statuses
    dict append logs $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$status == -1} {
            dict append logs $name "\n$message"
        }
    }
    dict set statuses $name [list $status [expr {[clock seconds] - [dict get $starts $name]}]]
    incr active -1
}

# ============================================================================
# Drawing
# ============================================================================

proc datasheet::terminal {} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot not found (Debian: apt-get install gnuplot-nox)"
    }
    if {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1} output]} {
        fail "gnuplot does not start: $output"
    }
    if {[string trim $output] eq ""} {
        return pngcairo
    }
    return png
}

# Width and height from the PNG header
proc datasheet::png_size {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string length $head] < 24
            || [string range $head 0 7] ne "\x89PNG\r\n\x1a\n"} {
        fail "$path is not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# The picture is drawn under the build folder and copied to the documents
# only when gnuplot printed nothing, so a warning such as an empty data set
# never replaces a good picture.
proc datasheet::draw {terminal work doc name blocks} {
    variable width
    variable height
    set data [write_blocks [file join $work $name.dat] $blocks]
    set png [file join $work $name.png]
    set script [file join $work $name.gp]
    file delete $png
    set channel [open $script w]
    puts -nonewline $channel [${name}_script $terminal $png $data $blocks]
    close $channel

    if {[catch {exec gnuplot $script 2>@1} output] || [string trim $output] ne ""} {
        fail "gnuplot on $script: [string trim $output]"
    }
    if {![file isfile $png] || [png_size $png] ne [list $width $height]} {
        fail "gnuplot left no $width x $height picture in $png"
    }
    file mkdir $doc
    file copy -force $png [file join $doc $name.png]
    puts "plot: [file join $doc $name.png]"
}

# ============================================================================
# Main
# ============================================================================

proc datasheet::usage {} {
    fail "usage: tclsh scripts/datasheet.tcl ?-runs? ?-config FILE? ?-build DIR?\
          ?-model FILE? ?-doc DIR? ?PLOT ...? (plots: [join $datasheet::plots {, }])"
}

proc datasheet::main {arguments} {
    variable root
    variable config
    variable build
    variable model
    variable doc
    variable plots

    set runs 0
    set chosen {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -runs {
                set runs 1
            }
            -config - -build - -model - -doc {
                if {[llength $arguments] == 0} {
                    usage
                }
                set arguments [lassign $arguments value]
                set [string range $argument 1 end] [file normalize $value]
            }
            default {
                if {$argument ni $plots} {
                    usage
                }
                lappend chosen $argument
            }
        }
    }
    if {[llength $chosen] == 0} {
        set chosen $plots
    }

    cd $root
    if {$runs} {
        make_runs $config $build $chosen
    }

    # every data set is read before anything is drawn
    set data [dict create]
    foreach name $chosen {
        switch -- $name {
            response {
                set blocks [response_blocks [run_folder $build ac ac tt]]
            }
            tuning {
                set blocks [tuning_blocks $build]
            }
            noise {
                set blocks [noise_blocks $build]
            }
            im3 {
                set blocks [im3_blocks $model]
            }
        }
        dict set data $name $blocks
    }

    set terminal [terminal]
    set work [file join $build plots]
    file mkdir $work
    dict for {name blocks} $data {
        draw $terminal $work $doc $name $blocks
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message options]} {
        if {[dict get $options -errorcode] ne {DATASHEET FAIL}} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "datasheet.tcl: error: $message"
        exit 1
    }
}
