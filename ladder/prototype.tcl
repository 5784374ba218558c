# ----------------------------------------------------------------------------
# prototype.tcl   equally terminated elliptic ladder prototype
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require math::linearalgebra

namespace eval prototype {
    variable rippleDb     0.5
    variable cutoffDb     3.0
    variable stopRatio    1.6
    variable firstFit     {1.128 1.124 0.244 1.53 1.22}
    variable names        {C1 L2 C2 C3 L4}
    variable notchLow     1.5
    variable notchHigh    3.0
    variable bisectSteps  200
    variable newtonSteps  20
    variable tolerance    1e-12
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

proc prototype::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc prototype::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc prototype::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$den}] [expr {($ai*$br - $ar*$bi)/$den}]
}

proc prototype::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc prototype::abcd {m n} {
    lassign $m a b c d
    lassign $n e f g h
    list [cadd [cmul $a $e] [cmul $b $g]] [cadd [cmul $a $f] [cmul $b $h]] \
         [cadd [cmul $c $e] [cmul $d $g]] [cadd [cmul $c $f] [cmul $d $h]]
}

# ----------------------------------------------------------------------------
# Ladder response
# ----------------------------------------------------------------------------

proc prototype::checkElements {elements} {
    if {[llength $elements] != 5} {
        error "ladder needs five element values, got [llength $elements]: $elements"
    }
    foreach value $elements {
        if {![string is double -strict $value] || !($value > 0.0)} {
            error "ladder element value is not a positive number: $value"
        }
    }
}

# The series branch is scaled by q = 1 + s^2 L2 C2 so the chain stays finite
# at the notch. H = 2q / (A + B + C + D) of the scaled chain for Rs = RL = 1.
proc prototype::response {elements omega} {
    checkElements $elements
    lassign $elements c1 l2 c2 c3 l4

    set one  {1.0 0.0}
    set zero {0.0 0.0}
    set s    [list 0.0 $omega]
    set q    [list [expr {1.0 - $omega*$omega*$l2*$c2}] 0.0]

    set shunt1 [list $one $zero [cmul $s [list $c1 0.0]] $one]
    set series2 [list $q [cmul $s [list $l2 0.0]] $zero $q]
    set shunt3 [list $one $zero [cmul $s [list $c3 0.0]] $one]
    set series4 [list $one [cmul $s [list $l4 0.0]] $zero $one]

    set chain [abcd [abcd [abcd $shunt1 $series2] $shunt3] $series4]
    lassign $chain a b c d
    set sum [cadd [cadd $a $b] [cadd $c $d]]
    cdiv [list [expr {2.0*[lindex $q 0]}] 0.0] $sum
}

proc prototype::gainDb {elements omega} {
    expr {20.0*log10([cabs [response $elements $omega]])}
}

# Golden-section search for the largest of sign*gain on [lo, hi]
proc prototype::peak {elements lo hi sign} {
    variable bisectSteps
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    set a $lo
    set b $hi
    for {set step 0} {$step < $bisectSteps && $b - $a > 1e-12*$b} {incr step} {
        set x1 [expr {$b - $ratio*($b - $a)}]
        set x2 [expr {$a + $ratio*($b - $a)}]
        if {$sign*[gainDb $elements $x1] > $sign*[gainDb $elements $x2]} {
            set b $x2
        } else {
            set a $x1
        }
    }
    set omega [expr {($a + $b)/2.0}]
    list $omega [gainDb $elements $omega]
}

proc prototype::figures {elements} {
    variable cutoffDb
    variable stopRatio
    variable bisectSteps
    checkElements $elements
    lassign $elements c1 l2 c2 c3 l4

    # passband extremes
    set samples 1000
    set gains {}
    for {set k 0} {$k <= $samples} {incr k} {
        lappend gains [gainDb $elements [expr {double($k)/$samples}]]
    }
    set highest [lindex $gains 0]
    set lowest  [lindex $gains end]
    for {set k 1} {$k < $samples} {incr k} {
        set g [lindex $gains $k]
        foreach sign {1 -1} {
            if {$sign*$g >= $sign*[lindex $gains $k-1] && $sign*$g >= $sign*[lindex $gains $k+1]} {
                set found [lindex [peak $elements [expr {double($k-1)/$samples}] \
                        [expr {double($k+1)/$samples}] $sign] 1]
                set highest [expr {max($highest, $found)}]
                set lowest  [expr {min($lowest, $found)}]
            }
        }
    }

    # -3 dB frequency
    set lo 1.0
    set steps 0
    while {[gainDb $elements [expr {$lo + 0.001}]] > -$cutoffDb} {
        set lo [expr {$lo + 0.001}]
        if {[incr steps] > 10000} {
            error "response never falls below -$cutoffDb dB"
        }
    }
    set hi [expr {$lo + 0.001}]
    for {set step 0} {$step < $bisectSteps && $hi - $lo > 1e-14} {incr step} {
        set mid [expr {($lo + $hi)/2.0}]
        if {[gainDb $elements $mid] > -$cutoffDb} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set cutoff [expr {($lo + $hi)/2.0}]

    # least attenuation at and beyond 1.6 fc
    set start [expr {$stopRatio*$cutoff}]
    set points 2000
    set best -1
    set bestGain -Inf
    for {set k 0} {$k <= $points} {incr k} {
        set omega [expr {$start*pow(100.0/$stopRatio, double($k)/$points)}]
        set g [gainDb $elements $omega]
        if {$g > $bestGain} {
            set best $k
            set bestGain $g
        }
    }

    # The scan stops at a hundred times the cut-off. The gain must be rising
    # by then, so a largest sample at that end means a broken response.
    if {$best == $points} {
        error "stopband gain still rising at 100 times the cut-off"
    }
    if {$best > 0} {
        set lo [expr {$start*pow(100.0/$stopRatio, double($best-1)/$points)}]
        set hi [expr {$start*pow(100.0/$stopRatio, double($best+1)/$points)}]
        set bestGain [expr {max($bestGain, [lindex [peak $elements $lo $hi 1] 1])}]
    }

    set notch [expr {1.0/sqrt($l2*$c2)}]
    dict create \
        ripple  [expr {$highest - $lowest}] \
        highest $highest \
        lowest  $lowest \
        cutoff  $cutoff \
        notch   [expr {$notch/$cutoff}] \
        atten   [expr {-$bestGain}]
}

# ----------------------------------------------------------------------------
# Characteristic function
# ----------------------------------------------------------------------------

# |K|^2 = gamma g(x)^2 with x = w^2 and g = x (x - a2) / (1 - x/xz). The double
# zero at DC keeps 0 dB there with Rs = RL, and a2 is the one reflection zero
# inside the band. The extremes of g lie at xz (1 -+ sqrt(1 - a2/xz)).
proc prototype::shape {a2 xz x} {
    expr {$x*($x - $a2)/(1.0 - $x/$xz)}
}

proc prototype::approximation {omegaZ} {
    variable rippleDb
    variable cutoffDb
    variable stopRatio
    variable bisectSteps
    set xz [expr {$omegaZ*$omegaZ}]
    if {!($xz > 1.0)} {
        error "notch must lie above the ripple edge: $omegaZ"
    }

    # reflection zero for equal ripple at the band edge and inside the band
    set lo 0.0
    set hi 1.0
    for {set step 0} {$step < $bisectSteps && $hi - $lo > 1e-15} {incr step} {
        set a2 [expr {($lo + $hi)/2.0}]
        set inner [expr {$xz*(1.0 - sqrt(1.0 - $a2/$xz))}]
        if {abs([shape $a2 $xz $inner]) > abs([shape $a2 $xz 1.0])} {
            set hi $a2
        } else {
            set lo $a2
        }
    }
    if {$hi - $lo > 1e-15} {
        error "reflection zero did not converge in $bisectSteps steps"
    }
    set a2 [expr {($lo + $hi)/2.0}]
    set epsilon2 [expr {pow(10.0, $rippleDb/10.0) - 1.0}]
    set gamma [expr {$epsilon2/pow([shape $a2 $xz 1.0], 2)}]

    # cut-off, between the ripple edge and the notch
    set target [expr {pow(10.0, $cutoffDb/10.0) - 1.0}]
    set lo 1.0
    set hi $xz
    for {set step 0} {$step < $bisectSteps && $hi - $lo > 1e-15*$hi} {incr step} {
        set mid [expr {($lo + $hi)/2.0}]
        if {$gamma*pow([shape $a2 $xz $mid], 2) < $target} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set xc [expr {($lo + $hi)/2.0}]

    # attenuation at 1.6 fc and at the lobe above the notch
    set xs [expr {$stopRatio*$stopRatio*$xc}]
    set xl [expr {$xz*(1.0 + sqrt(1.0 - $a2/$xz))}]
    set edgeDb [expr {10.0*log10(1.0 + $gamma*pow([shape $a2 $xz $xs], 2))}]
    set lobeDb [expr {10.0*log10(1.0 + $gamma*pow([shape $a2 $xz $xl], 2))}]
    set least [expr {$xs > $xl ? $edgeDb : min($edgeDb, $lobeDb)}]

    dict create omegaZ $omegaZ a2 $a2 gamma $gamma cutoff [expr {sqrt($xc)}] \
        edgeDb $edgeDb lobeDb $lobeDb atten $least
}

# Moving the notch up lowers the attenuation at 1.6 fc and raises the lobe
# above the notch, so the least attenuation is largest where the two meet.
proc prototype::placeNotch {} {
    variable notchLow
    variable notchHigh
    variable bisectSteps
    set lo $notchLow
    set hi $notchHigh
    foreach end {lo hi} sign {1 -1} {
        set fit [approximation [set $end]]
        if {$sign*([dict get $fit edgeDb] - [dict get $fit lobeDb]) <= 0} {
            error "notch not bracketed by $notchLow and $notchHigh rad/s"
        }
    }
    for {set step 0} {$step < $bisectSteps && $hi - $lo > 1e-14} {incr step} {
        set mid [expr {($lo + $hi)/2.0}]
        set fit [approximation $mid]
        if {[dict get $fit edgeDb] > [dict get $fit lobeDb]} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    if {$hi - $lo > 1e-14} {
        error "notch placement did not converge in $bisectSteps steps"
    }
    approximation [expr {($lo + $hi)/2.0}]
}

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# Numerators of S21 = 2q / E and S11 = F / E for Rs = RL = 1, worked by hand
# from the chain with q = 1 + s^2 L2 C2. Coefficients run from s^0 up.
proc prototype::polynomials {elements} {
    checkElements $elements
    lassign $elements c1 l2 c2 c3 l4
    set sigma [expr {$c1*$c2 + $c1*$c3 + $c2*$c3}]
    dict create \
        E [list 2.0 \
              [expr {$c1 + $c3 + $l2 + $l4}] \
              [expr {$l2*($c1 + 2.0*$c2 + $c3) + $l4*($c1 + $c3)}] \
              [expr {$l2*($l4*($c2 + $c3) + $sigma)}] \
              [expr {$l2*$l4*$sigma}]] \
        F [list 0.0 \
              [expr {$l2 + $l4 - $c1 - $c3}] \
              [expr {$l2*$c3 - $l4*($c1 + $c3) - $c1*$l2}] \
              [expr {$l2*($l4*($c2 + $c3) - $sigma)}] \
              [expr {-$l2*$l4*$sigma}]] \
        q [list 1.0 0.0 [expr {$l2*$c2}]]
}

# F must equal -2 sqrt(gamma) s^2 (s^2 + a2), which has no odd terms, and
# L2 C2 must put the notch at omegaZ. The sign follows from the s^4 term.
proc prototype::residuals {elements fit} {
    lassign [dict get [polynomials $elements] F] f0 f1 f2 f3 f4
    lassign $elements c1 l2 c2 c3 l4
    set scale [expr {2.0*sqrt([dict get $fit gamma])}]
    list \
        [expr {$l2*$c2*pow([dict get $fit omegaZ], 2) - 1.0}] \
        $f1 \
        [expr {$f2/($scale*[dict get $fit a2]) + 1.0}] \
        $f3 \
        [expr {$f4/$scale + 1.0}]
}

proc prototype::synthesize {fit start steps} {
    variable tolerance
    set elements $start
    for {set step 0} {$step < $steps} {incr step} {
        set r [residuals $elements $fit]
        set worst 0.0
        foreach value $r {
            set worst [expr {max($worst, abs($value))}]
        }
        if {$worst < $tolerance} {
            checkElements $elements
            return $elements
        }

        # central-difference Jacobian
        set jacobian {}
        foreach value $r {
            lappend jacobian {}
        }
        for {set k 0} {$k < 5} {incr k} {
            set h [expr {1e-6*[lindex $elements $k]}]
            set up $elements
            set down $elements
            lset up $k [expr {[lindex $elements $k] + $h}]
            lset down $k [expr {[lindex $elements $k] - $h}]
            foreach row {0 1 2 3 4} plus [residuals $up $fit] minus [residuals $down $fit] {
                lset jacobian $row [linsert [lindex $jacobian $row] end \
                        [expr {($plus - $minus)/(2.0*$h)}]]
            }
        }

        set delta [math::linearalgebra::solvePGauss $jacobian $r]
        set elements [lmap value $elements change $delta {expr {$value - $change}}]
    }
    error "ladder synthesis did not converge in $steps Newton steps"
}

proc prototype::derive {args} {
    variable firstFit
    variable newtonSteps
    set options [dict merge [dict create -start $firstFit -newtonSteps $newtonSteps] $args]
    set fit [placeNotch]
    set elements [synthesize $fit [dict get $options -start] [dict get $options -newtonSteps]]
    dict create elements $elements fit $fit figures [figures $elements]
}

proc prototype::report {elements figures} {
    variable names
    variable stopRatio
    set lines [list [format "%-28s %10s" quantity value]]
    foreach name $names value $elements {
        lappend lines [format "%-28s %10s" $name [format %.4g $value]]
    }
    lappend lines \
        [format "%-28s %10.4f" "fc / ripple edge" [dict get $figures cutoff]] \
        [format "%-28s %10.4f" "notch / fc" [dict get $figures notch]] \
        [format "%-28s %10.2f" "attenuation >= $stopRatio fc (dB)" [dict get $figures atten]] \
        [format "%-28s %10.4f" "ripple (dB)" [dict get $figures ripple]]
    join $lines \n
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {prototype::derive} result]} {
        puts stderr "prototype: $result"
        exit 1
    }
    puts [prototype::report [dict get $result elements] [dict get $result figures]]
}
