# ----------------------------------------------------------------------------
# prototype.test   ladder prototype derivation and response
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set proto [file join $here .. ladder prototype.tcl]
set deck  [file join $here .. benches ladder_ideal.sp]
source $proto

proc withinTolerance {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch tolerance withinTolerance

set derived  [prototype::derive]
set elements [dict get $derived elements]
set figures  [dict get $derived figures]

# ----------------------------------------------------------------------------
# Derived prototype
# ----------------------------------------------------------------------------

test derived-ripple {passband ripple is 0.5 dB} -match tolerance -body {
    dict get $figures ripple
} -result {0.5 0.01}

test derived-maxima {passband maxima sit at 0 dB} -match tolerance -body {
    dict get $figures highest
} -result {0.0 0.01}

test derived-edge {ripple edge at 1 rad/s sits at -0.5 dB} -match tolerance -body {
    prototype::gainDb $elements 1.0
} -result {-0.5 0.01}

test derived-dc {DC gain is 0 dB} -match tolerance -body {
    prototype::gainDb $elements 0.0
} -result {0.0 1e-9}

test derived-cutoff {-3 dB point as reported} -match tolerance -body {
    prototype::gainDb $elements [dict get $figures cutoff]
} -result {-3.0 1e-6}

test derived-notch {reported notch is a transmission zero} -body {
    set omega [expr {[dict get $figures notch]*[dict get $figures cutoff]}]
    expr {[prototype::gainDb $elements $omega] < -100.0}
} -result 1

# A scan independent of the golden-section refinement in figures
test derived-attenuation {no frequency at or beyond 1.6 fc beats the reported attenuation} -body {
    set start [expr {1.6*[dict get $figures cutoff]}]
    set worst Inf
    for {set k 0} {$k <= 20000} {incr k} {
        set omega [expr {$start*pow(50.0, $k/20000.0)}]
        set worst [expr {min($worst, -[prototype::gainDb $elements $omega])}]
    }
    expr {$worst - [dict get $figures atten]}
} -match tolerance -result {0.0005 0.0005}

test derived-optimum {moving the notch either way loses attenuation} -body {
    set omegaZ [dict get $derived fit omegaZ]
    set best   [dict get $derived fit atten]
    set losses {}
    foreach factor {0.99 1.01} {
        set other [dict get [prototype::approximation [expr {$factor*$omegaZ}]] atten]
        lappend losses [expr {$other < $best}]
    }
    set losses
} -result {1 1}

test derived-figures {derived figures} -body {
    list [format %.4f [dict get $figures cutoff]] [format %.4f [dict get $figures notch]] \
        [format %.2f [dict get $figures atten]]
} -result {1.0882 1.7341 37.51}

test derived-network {synthesized ladder meets the characteristic function} -body {
    expr {abs([dict get $figures atten] - [dict get $derived fit atten]) < 1e-6}
} -result 1

# ----------------------------------------------------------------------------
# First fit, against hand results
# ----------------------------------------------------------------------------

# By hand, H = 2 (1 + s^2 L2 C2) / E(s) with E = 2 + 5.002 s + 6.778864 s^2
# + 5.101467328 s^3 + 3.25595626176 s^4 for these values, so at s = j
# H = 1.451488 / (-1.52290773824 - 0.099467328 j).
test firstfit-unit {response at 1 rad/s} -body {
    lassign [prototype::response $prototype::firstFit 1.0] real imag
    list [format %.8f $real] [format %.8f $imag]
} -result {-0.94905444 0.06198662}

test firstfit-dc {response at DC is exactly 1} -body {
    prototype::response $prototype::firstFit 0.0
} -result {1.0 0.0}

test firstfit-zero {response vanishes at 1/sqrt(L2 C2)} -body {
    prototype::cabs [prototype::response $prototype::firstFit [expr {1.0/sqrt(1.124*0.244)}]]
} -match tolerance -result {0.0 1e-12}

test firstfit-figures {figures of the first fit} -body {
    set first [prototype::figures $prototype::firstFit]
    list [format %.3f [dict get $first cutoff]] [format %.2f [dict get $first notch]] \
        [format %.1f [dict get $first atten]]
} -result {1.095 1.74 36.9}

# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

test garbled-word {a word in the value list fails} -body {
    prototype::response {1.128 1.124 abc 1.53 1.22} 1.0
} -returnCodes error -match glob -result {*not a positive number: abc}

test garbled-count {four values fail} -body {
    prototype::figures {1.128 1.124 0.244 1.53}
} -returnCodes error -match glob -result {*five element values*}

test garbled-sign {a negative value fails} -body {
    prototype::derive -start {1.128 -1.124 0.244 1.53 1.22}
} -returnCodes error -match glob -result {*not a positive number: -1.124}

test newton-limit {synthesis stops with an error at its step count} -body {
    prototype::derive -newtonSteps 2
} -returnCodes error -match glob -result {*did not converge in 2 Newton steps}

# The solver is replaced by one that never moves, so the fit cannot converge
test script-exit {the script exits non-zero when the fit fails} -setup {
    set channel [file tempfile wrapper stalled.tcl]
    puts $channel {package require math::linearalgebra}
    puts $channel {proc math::linearalgebra::solvePGauss {matrix vector} {lmap value $vector {expr {0.0}}}}
    puts $channel [list set ::argv0 $proto]
    puts $channel [list source $proto]
    close $channel
} -body {
    set code [catch {exec [info nameofexecutable] $wrapper} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match *converge* $message]
} -cleanup {
    file delete $wrapper
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Script and bench
# ----------------------------------------------------------------------------

test script-table {the script prints the element table} -body {
    set table [exec [info nameofexecutable] $proto]
    lmap name {C1 L2 C2 C3 L4} {regexp -line "^$name +\\S+$" $table}
} -result {1 1 1 1 1}

test bench-values {the bench carries the derived values} -body {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set mismatch {}
    foreach name {c1n l2n c2n c3n l4n fcratio} \
            expected [concat [lmap value $elements {format %.4g $value}] \
                    [format %.4f [dict get $figures cutoff]]] {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
            lappend mismatch "$name missing"
        } elseif {$value ne $expected} {
            lappend mismatch "$name $value, derived $expected"
        }
    }
    set mismatch
} -result {}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {[file normalize [info script]] eq [file normalize $::argv0] && $failures > 0} {
    exit 1
}
