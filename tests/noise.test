# ----------------------------------------------------------------------------
# noise.test   tests of meas/noise.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ============================================================================
# Known spectra
# ============================================================================

# White 15 nV/rtHz to 4 MHz, and a density whose square rises linearly
# with frequency to 20 nV/rtHz at 14 MHz
set white_density 15e-9
set white_stop    4e6
set ramp_density  20e-9
set ramp_stop     14e6

proc write_spectra {folder} {
    global white_density white_stop ramp_density ramp_stop
    set frequencies [helpers::log_sweep 1e4 $white_stop 100]
    helpers::write_columns [file join $folder noise_lo_min.dat] \
        {frequency inoise_spectrum} \
        [list $frequencies [lrepeat [llength $frequencies] $white_density]]

    set frequencies [helpers::log_sweep 1e4 $ramp_stop 100]
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {$ramp_density * sqrt($frequency / $ramp_stop)}]
    }
    helpers::write_columns [file join $folder noise_hi_max.dat] \
        {frequency inoise_spectrum} [list $frequencies $densities]
    return $folder
}

proc expected_figures {} {
    global white_density white_stop ramp_density ramp_stop
    set white [expr {$white_density * sqrt($white_stop - 1e4) * 1e6}]
    set slope [expr {$ramp_density ** 2 / $ramp_stop}]
    set ramp [expr {sqrt($slope * ($ramp_stop ** 2 - 1e8) / 2.0) * 1e6}]
    return [list [list vn_lo_min_uv $white [expr {1e-4 * $white}]] \
                 [list vn_hi_max_uv $ramp [expr {1e-4 * $ramp}]]]
}

test noise-1.1 {rms of a white and a rising density, no share files} -body {
    set folder [write_spectra [helpers::folder noise_known]]
    set result [helpers::run noise.tcl $folder]
    list [helpers::check $result [expected_figures]] \
         [llength [helpers::notes $result "shares *: no file *"]]
} -result {{} 2}

test noise-1.2 {the expected rms values are the closed forms} -body {
    # 15 nV/rtHz over 3.99 MHz and 20 nV/rtHz at the top of a 14 MHz ramp
    lmap entry [expected_figures] {format %.3f [lindex $entry 1]}
} -result {29.962 52.915}

test noise-1.3 {ten largest device shares, generators and onoise left out} -body {
    set folder [write_spectra [helpers::folder noise_share]]
    helpers::copy_case noise_lo_min_share.dat $folder
    set result [helpers::run noise.tcl $folder]
    list [helpers::check $result [expected_figures]] \
         [helpers::notes $result "share*"]
} -result [list {} [list \
    "shares lo_min: 12 devices, total 100.00 uV rms, all shares sum to 100.0 %" \
    "share m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8: 30.0 %" \
    "share m.xdut.x2.xm3.msky130_fd_pr__pfet_01v8: 20.0 %" \
    "share r.xdut.x5.xr1.x0.rbody: 12.0 %" \
    "share m.xdut.x3.xm4.msky130_fd_pr__nfet_01v8: 9.0 %" \
    "share rbias: 7.0 %" \
    "share m.xdut.x4.xm2.msky130_fd_pr__nfet_01v8: 6.0 %" \
    "share m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8: 5.0 %" \
    "share r.xdut.x5.xr1.x0.rhead: 4.0 %" \
    "share m.xdut.x2.xm6.msky130_fd_pr__pfet_01v8: 3.0 %" \
    "share m.xdut.x3.xm7.msky130_fd_pr__nfet_01v8: 2.0 %" \
    "shares hi_max: no file noise_hi_max_share.dat, not listed"]]

# ============================================================================
# Bad input
# ============================================================================

test noise-2.1 {a missing spectrum fails} -body {
    set folder [write_spectra [helpers::folder noise_missing]]
    file delete [file join $folder noise_hi_max.dat]
    helpers::failure [helpers::run noise.tcl $folder] "*missing data file*noise_hi_max.dat*"
} -result failed

test noise-2.2 {a spectrum without inoise_spectrum fails} -body {
    set folder [write_spectra [helpers::folder noise_column]]
    helpers::replace_line [file join $folder noise_lo_min.dat] 1 \
        " frequency       onoise_spectrum"
    helpers::failure [helpers::run noise.tcl $folder] "*column 'inoise_spectrum' missing*"
} -result failed

test noise-2.3 {a nan in the spectrum fails} -body {
    set folder [write_spectra [helpers::folder noise_nan]]
    helpers::replace_line [file join $folder noise_lo_min.dat] 20 \
        " 1.51356125e+04 nan"
    helpers::failure [helpers::run noise.tcl $folder] "*line 20*'nan' is not a number*"
} -result failed

test noise-2.4 {a negative density fails} -body {
    set folder [write_spectra [helpers::folder noise_negative]]
    helpers::replace_line [file join $folder noise_hi_max.dat] 20 \
        " 1.51356125e+04 -1.00000000e-09"
    helpers::failure [helpers::run noise.tcl $folder] "*negative noise density*"
} -result failed

test noise-2.5 {a share file with two rows fails} -body {
    set folder [write_spectra [helpers::folder noise_share_rows]]
    helpers::copy_case noise_lo_min_share.dat $folder
    set path [file join $folder noise_lo_min_share.dat]
    set channel [open $path r]
    set row [lindex [split [read $channel] \n] 1]
    close $channel
    set channel [open $path a]
    puts $channel $row
    close $channel
    helpers::failure [helpers::run noise.tcl $folder] "*2 rows, expected one*"
} -result failed

test noise-2.6 {a share file without inoise_total fails} -body {
    set folder [write_spectra [helpers::folder noise_share_total]]
    helpers::copy_case noise_lo_min_share.dat $folder
    set path [file join $folder noise_lo_min_share.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    helpers::replace_line $path 1 \
        [regsub { inoise_total } [lindex $lines 0] { inoise_sum }]
    helpers::failure [helpers::run noise.tcl $folder] "*column 'inoise_total' missing*"
} -result failed

test noise-2.7 {a share file holding only generators fails} -body {
    set folder [write_spectra [helpers::folder noise_share_generators]]
    helpers::write_columns [file join $folder noise_hi_max_share.dat] \
        {inoise_total inoise_total_rbias_thermal inoise_total_rbias_1overf} \
        {{1e-4} {9e-5} {1e-6}}
    helpers::failure [helpers::run noise.tcl $folder] "*no device totals*"
} -result failed

cleanupTests
