# ----------------------------------------------------------------------------
# datasheet.test   tests of the datasheet plot data readers
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root scripts datasheet.tcl]

proc case {name} {
    return [file join $helpers::cases $name]
}

# Error message of a script, or "no error"
proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne {DATASHEET FAIL}} {
            return "unexpected error: $message"
        }
        return $message
    }
    return "no error"
}

# Values rounded for comparison
proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# Runs the script in its own process; returns {status stderr}
proc run_script {arguments} {
    set command [list [info nameofexecutable] \
                     [file join $helpers::root scripts datasheet.tcl] {*}$arguments]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list $status [string trim $output]]
}

# ============================================================================
# Columns
# ============================================================================

test datasheet-1.1 {named columns by name, the others left out} -body {
    set columns [datasheet::read_columns [case im3_sweep_small.dat] {im3_dbc range}]
    list [dict keys $columns] [rounded [dict get $columns im3_dbc]] \
         [rounded [dict get $columns range]]
} -result {{im3_dbc range} {-61.2 -70.4 -58.9 -66 -68.3 -49.5} {0 0 1 0 1 1}}

test datasheet-1.2 {a missing file fails} -body {
    fails {datasheet::read_columns [case absent.dat] {frequency}}
} -match glob -result "missing data file *absent.dat"

test datasheet-1.3 {a short row fails with its line} -body {
    fails {datasheet::read_columns [case im3_sweep_garbled.dat] {fc_mhz im3_dbc}}
} -match glob -result "*im3_sweep_garbled.dat line 3: 3 fields, expected 4"

test datasheet-1.4 {a missing column fails} -body {
    fails {datasheet::read_columns [case im3_sweep_small.dat] {fc_mhz im3_db}}
} -match glob -result "*column 'im3_db' missing*"

test datasheet-1.5 {a file of numbers only fails} -body {
    fails {datasheet::read_columns [case no_header.dat] {frequency}}
} -match glob -result "*first line holds numbers*"

test datasheet-1.6 {a text field in a named column fails} -body {
    fails {datasheet::read_columns [case text_field.dat] {frequency gain_db}}
} -match glob -result "*is not a number"

test datasheet-1.7 {a header without rows fails} -body {
    fails {datasheet::read_columns [case header_only.dat] {frequency}}
} -match glob -result "*0 data rows*"

# ============================================================================
# IM3 sweep of the model
# ============================================================================

test datasheet-2.1 {each range and tone pair a curve, sorted on the cut-off} -body {
    # The file holds both ranges out of order, rising and falling. A 5 and
    # 6 MHz point with a cut-off under 6.53 MHz goes to its own block.
    datasheet::im3_blocks [case im3_sweep_small.dat]
} -result {{{RANGE 0, 5 and 6 MHz} {{6.99 -66.0} {12.05 -61.2}}}\
           {{RANGE 1, 5 and 6 MHz} {{13.9 -49.5} {23.36 -58.9}}}\
           {{RANGE 0, 0.36 and 0.43 fc} {{2.61 -46.1} {6.99 -52.9} {12.05 -60.5}}}\
           {{RANGE 1, 0.36 and 0.43 fc} {{5.25 -45.6} {13.9 -53.0} {23.36 -61.8}}}\
           {{RANGE 0, 5 and 6 MHz above the passband, no IM3 reading} {{2.61 -70.4}}}\
           {{RANGE 1, 5 and 6 MHz above the passband, no IM3 reading} {{5.25 -68.3}}}}

test datasheet-2.1b {the split takes the edge at 6 MHz times 1.0882} -body {
    set path [file join [temporaryDirectory] im3_edge.dat]
    set channel [open $path w]
    puts $channel "range itune_ua fc_mhz im3_dbc vout_mv im3_scaled_dbc"
    foreach {range fc} {0 6.52 0 6.54 0 9.0 1 6.52 1 6.54 1 9.0} {
        puts $channel "$range 10.0 $fc -50.0 48.0 -55.0"
    }
    close $channel
    lmap block [datasheet::im3_blocks $path] {
        list [lindex $block 0] [lmap row [lindex $block 1] {lindex $row 0}]
    }
} -result {{{RANGE 0, 5 and 6 MHz} {6.54 9.0}} {{RANGE 1, 5 and 6 MHz} {6.54 9.0}}\
           {{RANGE 0, 0.36 and 0.43 fc} {6.52 6.54 9.0}} {{RANGE 1, 0.36 and 0.43 fc} {6.52 6.54 9.0}}\
           {{RANGE 0, 5 and 6 MHz above the passband, no IM3 reading} 6.52}\
           {{RANGE 1, 5 and 6 MHz above the passband, no IM3 reading} 6.52}}

test datasheet-2.2 {a sweep of one range fails} -body {
    fails {datasheet::im3_blocks [case im3_sweep_one_range.dat]}
} -match glob -result "*0 point(s) in range 1, need two"

test datasheet-2.3 {the script fails on a missing sweep and draws nothing} -body {
    set doc [makeDirectory doc_missing]
    set model [file join [temporaryDirectory] absent_sweep.dat]
    lassign [run_script [list -model $model -doc $doc im3]] status message
    list $status [string match "*error: missing data file*absent_sweep.dat*" $message] \
         [glob -nocomplain -directory $doc *]
} -result {1 1 {}}

test datasheet-2.4 {an unknown plot name fails} -body {
    run_script {gain}
} -match glob -result {1 {datasheet.tcl: error: usage:*}}

# ============================================================================
# Simulation runs
# ============================================================================

proc write_ac {folder {start 1e4} {stop 1e9}} {
    file mkdir $folder
    set frequencies [helpers::log_sweep $start $stop 10]
    set index 0
    foreach setting {lo_min lo_max hi_min hi_max} {
        helpers::write_columns [file join $folder ac_$setting.dat] {frequency gain_db} \
            [list $frequencies [lrepeat [llength $frequencies] [expr {-1.0 - $index}]]]
        incr index
    }
    return $folder
}

proc write_noise {build corner density} {
    set folder [datasheet::run_folder $build noise-$corner noise $corner]
    file mkdir $folder
    set frequencies {1e4 1e5 1e6}
    foreach setting {lo_min hi_max} {
        helpers::write_columns [file join $folder noise_$setting.dat] \
            {frequency inoise_spectrum} [list $frequencies [lrepeat 3 $density]]
    }
    return $folder
}

proc write_tuning {build corner rows} {
    set folder [datasheet::run_folder $build tuning-$corner tuning $corner]
    file mkdir $folder
    set channel [open [file join $folder tuning.dat] w]
    puts $channel "range itune_ua fc_mhz"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $folder
}

test datasheet-3.1 {response in MHz, one curve a setting, named by range and ITUNE} -body {
    set folder [write_ac [file join [temporaryDirectory] ac_known]]
    set blocks [datasheet::response_blocks $folder]
    list [lmap block $blocks {lindex $block 0}] \
         [lindex $blocks 0 1 0] [lindex $blocks 3 1 end]
} -result {{{RANGE 0, ITUNE 5.5 uA} {RANGE 0, ITUNE 50 uA} {RANGE 1, ITUNE 5.5 uA}\
            {RANGE 1, ITUNE 50 uA}} {0.01 -1.0} {1000.0 -4.0}}

test datasheet-3.2 {a response that stops short of the plot fails} -body {
    set folder [write_ac [file join [temporaryDirectory] ac_short] 1e4 1e8]
    fails {datasheet::response_blocks $folder}
} -match glob -result "*ac_lo_min.dat: sweep 10000 to 1e+08 Hz does not cover*"

test datasheet-3.3 {a missing setting fails} -body {
    set folder [write_ac [file join [temporaryDirectory] ac_missing]]
    file delete [file join $folder ac_hi_min.dat]
    fails {datasheet::response_blocks $folder}
} -match glob -result "missing data file *ac_hi_min.dat"

test datasheet-4.1 {noise density from V/rtHz to nV/rtHz, two corners} -body {
    set build [file join [temporaryDirectory] noise_known]
    write_noise $build tt 1.5e-8
    write_noise $build ff_hot 2.5e-8
    lmap block [datasheet::noise_blocks $build] {
        list [lindex $block 0] [rounded [lindex $block 1 1]]
    }
} -result {{{RANGE 0, ITUNE 5.5 uA, tt} {0.1 15}} {{RANGE 1, ITUNE 50 uA, tt} {0.1 15}}\
           {{RANGE 0, ITUNE 5.5 uA, ff_hot} {0.1 25}} {{RANGE 1, ITUNE 50 uA, ff_hot} {0.1 25}}}

test datasheet-4.2 {a zero density fails, as a log axis cannot show it} -body {
    set build [file join [temporaryDirectory] noise_zero]
    write_noise $build tt 1.5e-8
    write_noise $build ff_hot 0
    fails {datasheet::noise_blocks $build}
} -match glob -result "*noise-ff_hot*noise_lo_min.dat inoise_spectrum: 0 is not positive"

test datasheet-4.3 {a missing corner fails} -body {
    set build [file join [temporaryDirectory] noise_corner]
    write_noise $build tt 1.5e-8
    fails {datasheet::noise_blocks $build}
} -match glob -result "missing data file *noise-ff_hot*"

test datasheet-5.1 {tuning curves by corner and range, ITUNE rising} -body {
    set build [file join [temporaryDirectory] tuning_known]
    write_tuning $build tt {{1 50 23.4} {0 50 12.0} {0 5.5 2.6} {1 5.5 5.2}}
    write_tuning $build ss_hot {{0 5.5 3.0} {0 50 14.0} {1 5.5 6.1} {1 50 27.0}}
    write_tuning $build ff_cold {{0 50 10.0} {0 5.5 2.2} {1 50 20.1} {1 5.5 4.6}}
    datasheet::tuning_blocks $build
} -result {{{RANGE 0, tt} {{5.5 2.6} {50.0 12.0}}} {{RANGE 1, tt} {{5.5 5.2} {50.0 23.4}}}\
           {{RANGE 0, ss_hot} {{5.5 3.0} {50.0 14.0}}} {{RANGE 1, ss_hot} {{5.5 6.1} {50.0 27.0}}}\
           {{RANGE 0, ff_cold} {{5.5 2.2} {50.0 10.0}}} {{RANGE 1, ff_cold} {{5.5 4.6} {50.0 20.1}}}}

test datasheet-5.2 {a range other than 0 or 1 fails} -body {
    set build [file join [temporaryDirectory] tuning_range]
    write_tuning $build tt {{0 5.5 2.6} {0 50 12.0} {2 5.5 5.2} {1 50 23.4}}
    fails {datasheet::tuning_blocks $build}
} -match glob -result "*tuning.dat: range 2, expected 0 or 1"

test datasheet-5.3 {a repeated ITUNE in one range fails} -body {
    set build [file join [temporaryDirectory] tuning_repeat]
    write_tuning $build tt {{0 5.5 2.6} {0 5.5 12.0} {1 5.5 5.2} {1 50 23.4}}
    fails {datasheet::tuning_blocks $build}
} -match glob -result "*itune_ua 5.5 repeated in range 0"

test datasheet-5.4 {a missing corner fails} -body {
    set build [file join [temporaryDirectory] tuning_corner]
    write_tuning $build tt {{0 5.5 2.6} {0 50 12.0} {1 5.5 5.2} {1 50 23.4}}
    fails {datasheet::tuning_blocks $build}
} -match glob -result "missing data file *tuning-ss_hot*tuning.dat"

# ============================================================================
# gnuplot data
# ============================================================================

test datasheet-6.1 {blocks apart by two blank lines, one gnuplot index each} -body {
    set path [file join [temporaryDirectory] blocks.dat]
    datasheet::write_blocks $path {{first {{1 2} {3 4}}} {second {{5 6.25e-9}}}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "# first\n1 2\n3 4\n\n\n# second\n5 6.25e-09\n"

cleanupTests
