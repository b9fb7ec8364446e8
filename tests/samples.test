package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts samples.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases samples]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
test read-known {named figures are read and others skipped} -body {
    dict get [samples::read_log [file join $cases run_a.log] {offset_a_mv residue_mv}] offset_a_mv
} -result 1.5

test summary-known {mean and sigma with n - 1 of two runs} -body {
    set summary [samples::summary [list [file join $cases run_a.log] [file join $cases run_b.log]] \
        {offset_a_mv residue_mv}]
    lassign [dict get $summary offset_a_mv] mean sigma
    lassign [dict get $summary residue_mv] mean_r sigma_r
    list [near $mean 0.5 1e-12] [near $sigma [expr {sqrt(2.0)}] 1e-12] \
        [near $mean_r 0.5 1e-12] [near $sigma_r [expr {sqrt(0.125)}] 1e-12]
} -result {1 1 1 1}

test summary-order {the runs in either order give the same figures} -body {
    set forward [samples::summary [list [file join $cases run_a.log] [file join $cases run_b.log]] offset_a_mv]
    set backward [samples::summary [list [file join $cases run_b.log] [file join $cases run_a.log]] offset_a_mv]
    expr {[dict get $forward offset_a_mv] eq [dict get $backward offset_a_mv]}
} -result 1

test summary-sign {a negative mean keeps its sign} -body {
    set summary [samples::summary [list [file join $cases run_b.log] [file join $cases run_b.log]] offset_a_mv]
    lindex [dict get $summary offset_a_mv] 0
} -result -0.5

# MISSING AND GARBLED INPUT
test missing-figure {a log without a figure fails} -body {
    samples::read_log [file join $cases run_missing.log] {offset_a_mv residue_mv}
} -returnCodes error -match glob -result {*has no residue_mv*}

test garbled-figure {a figure that is not a number fails} -body {
    samples::read_log [file join $cases run_garbled.log] {offset_a_mv residue_mv}
} -returnCodes error -match glob -result {*not a number*}

test twice {a figure printed twice fails} -body {
    samples::read_log [file join $cases run_twice.log] {residue_mv}
} -returnCodes error -match glob -result {*twice*}

test missing-file {a missing log fails} -body {
    samples::read_log [file join $cases nothing.log] {residue_mv}
} -returnCodes error -match glob -result {*missing*}

test one-run {a single run has no sigma} -body {
    samples::summary [list [file join $cases run_a.log]] {offset_a_mv}
} -returnCodes error -match glob -result {*two or more*}

cleanupTests
