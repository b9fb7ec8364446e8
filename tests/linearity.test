package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts linearity.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set post [file join [file dirname [info script]] .. scripts linearity_post.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A point at the mean input moved by h shifts the line by h/5 and leaves its slope, so the
# residuals are 0.8 h there and -0.2 h elsewhere.
proc bent {h} {
    list {0 0} {1 1} [list 2 [expr {2 + $h}]] {3 3} {4 4}
}

# KNOWN ANSWERS
test fit-slope {slope and intercept of an exact line} -body {
    set fit [linearity::fit {{0.1 1.2} {0.2 1.4} {0.5 2.0} {0.9 2.8}}]
    list [near [dict get $fit slope] 2.0 1e-12] [near [dict get $fit intercept] 1.0 1e-12]
} -result {1 1}

test fit-falling {a falling line keeps its sign} -body {
    dict get [linearity::fit {{1 -1} {2 -2} {3 -3}}] slope
} -match glob -result {-1.0*}

test percent-known {0.8 h of a full scale of 1 V} -body {
    near [linearity::percent [bent 0.01] 1.0] 0.8 1e-9
} -result 1

test percent-full-scale {the figure scales with the full-scale mean} -body {
    near [linearity::percent [bent 0.01] 1.273] [expr {0.8 / 1.273}] 1e-9
} -result 1

# WORST RESIDUAL, EITHER SIGN AND ORDER
test percent-negative {a dip counts like a bump} -body {
    near [linearity::percent [bent -0.01] 1.0] 0.8 1e-9
} -result 1

test percent-reversed {the order of the points does not matter} -body {
    near [linearity::percent [lreverse [bent -0.02]] 1.0] 1.6 1e-9
} -result 1

test residuals-order {residuals follow the points} -body {
    set residuals [dict get [linearity::fit [bent 0.01]] residuals]
    list [near [lindex $residuals 2] 0.008 1e-12] [near [lindex $residuals 0] -0.002 1e-12]
} -result {1 1}

# BAD INPUT
test fit-too-few {two points are refused} -body {
    linearity::fit {{1 1} {2 2}}
} -returnCodes error -match glob -result {*2 points*}

test fit-one-input {a sweep with a single input is refused} -body {
    linearity::fit {{1 1} {1 2} {1 3}}
} -returnCodes error -match glob -result {*same input*}

test read-missing {a missing sweep fails} -body {
    linearity::read_points [file join $cases no_such_sweep.dat]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a garbled row fails} -body {
    linearity::read_points [file join $cases linearity_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-header {a sweep without its header fails} -body {
    linearity::read_points [file join $cases linearity_noheader.dat]
} -returnCodes error -match glob -result {*header*}

test read-good {a good sweep reads as (input, output) pairs} -body {
    lindex [linearity::read_points [file join $cases linearity_good.dat]] 0
} -result {0.063662 0.063598}

# POST STEP
set amps {0.025 0.05 0.1 0.2 0.3 0.4 0.5}

test post-good {the post step prints the figure} -body {
    exec tclsh $post [file join $cases linearity_good.dat] {*}$amps
} -match regexp -result {linearity_pct = 0\.[0-9]+}

# seven points, the middle one 10 mV high: its residual is 6/7 of that
test post-value {the post step gives 6 h / 7 over the full-scale mean} -body {
    regexp {linearity_pct = (\S+)} [exec tclsh $post [file join $cases linearity_bent.dat] {*}$amps] -> value
    near $value [expr {100 * 6.0 / 7 * 0.01 / (4 * 0.5 * 2 / acos(-1))}] 1e-3
} -result 1

test post-short {a sweep cut short fails} -body {
    exec tclsh $post [file join $cases linearity_short.dat] {*}$amps
} -returnCodes error -match glob -result {*ran 4 amplitudes*}

test post-missing {a missing sweep fails} -body {
    exec tclsh $post [file join $cases no_such_sweep.dat] {*}$amps
} -returnCodes error -match glob -result {*missing*}

cleanupTests
