package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts records_lib.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases records]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc two_points {} {
    list [dict create freq 50e3 amp 0.5 rbody 820 cbody 1e-9] \
        [dict create freq 50e3 amp 0.05 rbody 820 cbody 1e-9]
}

# KNOWN ANSWERS
test spread-linear {40 amplitudes from 5 to 100 % of full scale} -body {
    set values [records::spread 0.025 0.5 40 linear]
    list [llength $values] [lindex $values 0] [near [lindex $values end] 0.5 1e-15] \
        [near [lindex $values 1] [expr {0.025 + 0.475 / 39}] 1e-15]
} -result {40 0.025 1 1}

test spread-log {equal ratios from 10 to 200 kHz} -body {
    set values [records::spread 10e3 200e3 3 log]
    list [near [lindex $values 1] [expr {sqrt(10e3 * 200e3)}] 1e-6] [near [lindex $values end] 200e3 1e-6]
} -result {1 1}

test spread-short {one point is no sweep} -body {
    records::spread 1 2 1 linear
} -returnCodes error -match glob -result {*two points*}

test peak-known {800 uA on 50 ohm gives 40 mV, whatever small capacitance} -body {
    list [near [records::sensed_peak 800e-6 50 1e-10 50e3] 0.04 2e-6] \
        [near [records::sensed_peak 800e-6 820 1e-9 100e3] \
            [expr {800e-6 / hypot(1.0 / 820 + 5e-7, 2 * acos(-1.0) * 100e3 * 1e-9)}] 1e-12]
} -result {1 1}

test results-known {the mean error against four times the sensed magnitude, with its sign} -body {
    set results [records::results [file join $cases good.dat] [two_points]]
    list [near [dict get [lindex $results 0] error_pct] [expr {100 * (1.2739 - 1.273552) / 1.273552}] 1e-9] \
        [expr {[dict get [lindex $results 1] error_pct] > 0}]
} -result {1 1}

test results-order {rows out of order fail} -body {
    records::results [file join $cases order.dat] [two_points]
} -returnCodes error -match glob -result {*row 1 is point 2*}

test results-count {fewer rows than points fail} -body {
    records::results [file join $cases good.dat] [concat [two_points] [two_points]]
} -returnCodes error -match glob -result {*holds 2 points, not 4*}

test results-short {a short row fails} -body {
    records::results [file join $cases short.dat] [two_points]
} -returnCodes error -match glob -result {*2 fields*}

test results-garbled {a failed measure fails} -body {
    records::results [file join $cases garbled.dat] [two_points]
} -returnCodes error -match glob -result {*not a number*}

test results-missing {a missing file fails} -body {
    records::results [file join $cases absent.dat] [two_points]
} -returnCodes error -match glob -result {*missing*}

test mark-both {a miss is marked on either side, a pass is not} -body {
    list [records::mark 2.5 2.0] [records::mark -2.5 2.0] [records::mark 1.5 2.0]
} -result {{2.5000 missed} {-2.5000 missed} 1.5000}

test table-cells {a row with a missing cell fails} -body {
    records::simple_table {a b} {{1 2} {3}}
} -returnCodes error -match glob -result {*1 cells under 2 headers*}

test deck-points {the deck runs every point, in order, and numbers them} -body {
    set deck [records::deck [two_points] header.spice card.spice tb.spice]
    list [regexp -all {\nreset\n} $deck] [regexp {alterparam amp = 0.05} $deck] \
        [regexp {echo "2 } $deck] [regexp {reltol=1e-6} $deck]
} -result {2 1 1 1}

cleanupTests
