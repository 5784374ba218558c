# ----------------------------------------------------------------------------
# noise.tcl   input-referred noise and device shares
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set settings     {lo_min hi_max}
set shares_shown 10

# Generator suffixes that ngspice appends to a device name
set generator_suffixes {
    1overf thermal flicker shot id rd rs rg rb rbps rbpd rbpb rbsb rbdb
    igs igd igb ig corl
}

# Integrated noise in V rms, trapezoidal in frequency on the density squared
proc integrate_noise {path} {
    set table [measure::read_table $path {frequency inoise_spectrum} 2]
    set frequencies [measure::column $table frequency]
    set densities [measure::column $table inoise_spectrum]
    measure::check_frequencies $frequencies $path
    foreach density $densities {
        if {$density < 0} {
            measure::fail "$path: negative noise density $density"
        }
    }

    set sum 0.0
    set f0 [lindex $frequencies 0]
    set d0 [lindex $densities 0]
    foreach f1 [lrange $frequencies 1 end] d1 [lrange $densities 1 end] {
        set sum [expr {$sum + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
        set f0 $f1
        set d0 $d1
    }
    return [expr {sqrt($sum)}]
}

# ngspice names device totals inoise_total.DEVICE (BSIM) or
# inoise_total_DEVICE (resistors and most others), and each generator
# DEVICE.SUFFIX or DEVICE_SUFFIX.  A name counts as a generator when its
# suffix is a known one or when the name without it is also listed.
proc device_shares {path} {
    global generator_suffixes
    set table [measure::read_table $path {inoise_total} 1]
    if {[dict get $table rows] != 1} {
        measure::fail "$path: [dict get $table rows] rows, expected one"
    }

    set values [dict create]
    foreach name [dict get $table names] {
        dict set values $name [lindex [measure::column $table $name] 0]
    }
    set total [dict get $values inoise_total]
    if {$total <= 0} {
        measure::fail "$path: inoise_total is $total"
    }

    set shares {}
    dict for {name value} $values {
        if {![regexp {^(inoise_total[._])(.+)$} $name -> prefix device]} {
            continue
        }
        if {[regexp {^(.+)[._]([^._]+)$} $device -> parent suffix]
                && ([dict exists $values $prefix$parent]
                    || [string tolower $suffix] in $generator_suffixes)} {
            continue
        }
        lappend shares [list $device [expr {100.0 * ($value / $total) ** 2}]]
    }
    if {[llength $shares] == 0} {
        measure::fail "$path: no device totals among [dict size $values] names"
    }
    return [list $total [lsort -real -decreasing -index 1 $shares]]
}

measure::main {
    set folder [measure::run_folder]

    foreach setting $settings {
        set rms [integrate_noise [file join $folder noise_$setting.dat]]
        measure::figure vn_${setting}_uv [expr {$rms * 1e6}]

        # device shares
        set path [file join $folder noise_${setting}_share.dat]
        if {![file exists $path]} {
            measure::note "shares $setting: no file [file tail $path], not listed"
            continue
        }
        lassign [device_shares $path] total shares
        set sum 0.0
        foreach entry $shares {
            set sum [expr {$sum + [lindex $entry 1]}]
        }
        measure::note [format "shares %s: %d devices, total %.2f uV rms,\
                               all shares sum to %.1f %%" \
                           $setting [llength $shares] [expr {$total * 1e6}] $sum]
        foreach entry [lrange $shares 0 $shares_shown-1] {
            lassign $entry device share
            measure::note [format "share %s: %.1f %%" $device $share]
        }
    }
}
