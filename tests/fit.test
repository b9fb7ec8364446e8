package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts fit.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc sweep {from to count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$from + ($to - $from) * $index / ($count - 1.0)}]
    }
    return $values
}

# KNOWN ANSWERS
test line-known {slope and intercept of a line with an offset, outside points left out} -body {
    set xs [sweep -0.1 1.4 151]
    set ys {}
    foreach x $xs {
        # a different line outside 0.02 to 1.3, which must not count
        if {$x < 0.02 || $x > 1.3} {
            lappend ys [expr {5.0 * $x}]
        } else {
            lappend ys [expr {2.0004 * $x - 4.7e-4}]
        }
    }
    lassign [fit::line $xs $ys 0.02 1.3] slope intercept
    list [near $slope 2.0004 1e-9] [near $intercept -4.7e-4 1e-12]
} -result {1 1}

test line-few {fewer than three points in range fail} -body {
    fit::line {0 1 2 3} {0 1 2 3} 1.5 2.5
} -returnCodes error -match glob -result {only 1 points*}

test offset-known {the offset at a known gain, outside points left out} -body {
    set xs [sweep -0.1 1.3 141]
    set ys {}
    foreach x $xs {
        if {$x < 0.01 || $x > 0.1} {
            lappend ys [expr {2.0 * ($x + 1e-3)}]
        } else {
            lappend ys [expr {2.0 * ($x - 1e-4)}]
        }
    }
    near [fit::offset $xs $ys 2.0 0.01 0.1] -1e-4 1e-12
} -result 1

test offset-few {fewer than three points in range fail} -body {
    fit::offset {0 1 2 3} {0 1 2 3} 1.0 1.5 2.5
} -returnCodes error -match glob -result {only 1 points*}

test floored-known {far above the floor the line, far below it the floor} -body {
    list [near [fit::floored 0.5 2.0 1e-4 2e-3 1e-3] 1.0002 1e-12] \
        [near [fit::floored -0.1 2.0 1e-4 2e-3 1e-3] 2e-3 1e-12] \
        [near [fit::floored 0.0009 2.0 1e-4 2e-3 1e-3] [expr {2e-3 + 1e-3 * log(2.0)}] 1e-12]
} -result {1 1 1}

test knee-known {the knee of a soft floor is found within 2 %} -body {
    set xs [sweep -0.02 0.02 101]
    set ys [lmap x $xs {fit::floored $x 2.0 1e-4 2e-3 1.5e-3}]
    near [fit::knee $xs $ys 2.0 1e-4 2e-3 -0.02 0.02] 1.5e-3 3e-5
} -result 1

test knee-few {too few points near the floor fail} -body {
    fit::knee {0 1 2 3} {0 1 2 3} 2.0 0 0 1.5 2.5
} -returnCodes error -match glob -result {only 1 points*}

test crossing-rising {a rising crossing is interpolated} -body {
    fit::crossing {0 1 2 3} {-3 -1 1 3} 0.0
} -result 1.5

test crossing-falling {a falling crossing is found too, at its level} -body {
    fit::crossing {0 1 2 3} {3 1 -1 -3} 0.5
} -result 1.25

test crossing-none {a curve that never reaches the level fails} -body {
    fit::crossing {0 1 2} {1 2 3} 0.0
} -returnCodes error -match glob -result {never crosses*}

test width-known {the width of a tanh is found within 1 %} -body {
    set xs [sweep -2.5e-4 -1.5e-4 2001]
    set signs {}
    foreach x $xs {
        lappend signs [expr {tanh(($x + 2.0e-4) / 4.0e-6)}]
    }
    list [near [fit::width $xs $signs] 4.0e-6 4.0e-8] [near [fit::crossing $xs $signs 0.0] -2.0e-4 1e-9]
} -result {1 1}

test width-falling {a sign that falls with x fails} -body {
    fit::width {-1 0 1} {1 0 -1}
} -returnCodes error -match glob -result {*does not rise*}

test corner-known {the corner of a single pole is found within 1 %} -body {
    set frequencies {}
    set magnitudes {}
    foreach frequency [sweep 3.0 8.0 101] {
        set f [expr {pow(10.0, $frequency)}]
        lappend frequencies $f
        lappend magnitudes [expr {2.0 / sqrt(1.0 + pow($f / 3.1e6, 2))}]
    }
    near [fit::corner_frequency $frequencies $magnitudes] 3.1e6 3.1e4
} -result 1

test corner-none {a flat response has no corner} -body {
    fit::corner_frequency {1e3 1e4 1e5} {2.0 2.0 1.9}
} -returnCodes error -match glob -result {*never falls*}

test delay-edges {each edge's delay is measured from its own start and direction} -body {
    # rise crosses zero at 310 ns, fall at 915 ns
    set times {0 300e-9 305e-9 315e-9 600e-9 900e-9 910e-9 920e-9 1200e-9}
    set signs {-1 -1 -0.5 0.5 1 1 0.5 -0.5 -1}
    list [near [fit::step_delay $times $signs 300e-9 1] 10e-9 1e-15] \
        [near [fit::step_delay $times $signs 900e-9 -1] 15e-9 1e-15]
} -result {1 1}

test delay-wrong-direction {a rise looked for where the sign only falls fails} -body {
    fit::step_delay {0 1 2 3} {1 1 -1 -1} 0.5 1
} -returnCodes error -match glob -result {*does not cross zero*}

test lag-known {a delay of ln 2 ns is a lag of 1 ns} -body {
    near [fit::lag [expr {log(2.0) * 1e-9}]] 1e-9 1e-18
} -result 1

# AGREEMENT
test agreement-above {the model above the transistors} -body {
    near [fit::agreement 1.2770 1.2732 1.27324] 0.298452 1e-5
} -result 1

test agreement-below {the model below the transistors gives the same figure} -body {
    expr {[fit::agreement 1.2732 1.2770 1.27324] == [fit::agreement 1.2770 1.2732 1.27324]}
} -result 1

test agreement-scale {a full scale that is not positive fails} -body {
    fit::agreement 1.27 1.27 0
} -returnCodes error -match glob -result {*not positive*}

test agreement-garbled {a mean that is not a number fails} -body {
    fit::agreement failed 1.27 1.27324
} -returnCodes error -match glob -result {*not a number*}

# LOGS AND TABLES
test meas-known {measures are read from an ngspice log} -body {
    set figures [fit::read_meas [file join $cases rectify_good.log] {out_mean mean_error_pct}]
    list [dict get $figures out_mean] [dict get $figures mean_error_pct]
} -result {1.273920e+00 2.674770e-02}

test meas-failed {a failed measure fails} -body {
    fit::read_meas [file join $cases rectify_failed.log] {out_mean}
} -returnCodes error -match glob -result {*out_mean is "failed"*}

test meas-twice {a measure printed twice fails} -body {
    fit::read_meas [file join $cases rectify_twice.log] {out_mean}
} -returnCodes error -match glob -result {*twice*}

test meas-missing {a measure that is not printed fails} -body {
    fit::read_meas [file join $cases rectify_good.log] {out_mean out_peak_v}
} -returnCodes error -match glob -result {*has no out_peak_v*}

test meas-no-log {a missing log fails} -body {
    fit::read_meas [file join $cases absent.log] {out_mean}
} -returnCodes error -match glob -result {*missing*}

test columns-known {columns are read by name} -body {
    dict get [fit::columns [file join $cases short_ok.dat] table {v-sweep sign}] sign
} -result {-1.0 1.0}

test columns-nan {a nan in a table fails} -body {
    fit::columns [file join $cases nan.dat] table {v-sweep sign}
} -returnCodes error -match glob -result {*nan*}

test columns-garbled {a garbled field fails} -body {
    fit::columns [file join $cases garbled.dat] table {v-sweep sign}
} -returnCodes error -match glob -result {*not a number*}

test columns-header {another header fails} -body {
    fit::columns [file join $cases short_ok.dat] table {v-sweep gain_out}
} -returnCodes error -match glob -result {*header*}

test columns-short {a table of one row fails} -body {
    fit::columns [file join $cases one_row.dat] table {frequency gain_mag}
} -returnCodes error -match glob -result {*1 rows*}

cleanupTests
