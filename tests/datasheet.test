package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts datasheet_lib.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases datasheet]

# ROWS
test rows-known {rows, their bounds and stretch flags are read in order} -body {
    set rows [datasheet::read_rows [file join $cases good.toml]]
    list [llength $rows] [dict get [lindex $rows 0] name] [dict get [lindex $rows 0] min] \
        [dict get [lindex $rows 1] stretch] [dict exists [lindex $rows 1] max]
} -result {2 mean_error -2.0 1 0}

test rows-noname {a row without a name fails} -body {
    datasheet::read_rows [file join $cases noname.toml]
} -returnCodes error -match glob -result {*has no name*}

test rows-bound {a bound that is not a number fails} -body {
    datasheet::read_rows [file join $cases badbound.toml]
} -returnCodes error -match glob -result {*not a number*}

test rows-garbled {a key line that does not parse fails} -body {
    datasheet::read_rows [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*does not parse*}

test rows-missing {a missing file fails} -body {
    datasheet::read_rows [file join $cases absent.toml]
} -returnCodes error -match glob -result {*missing*}

# VALUES AND CELLS
test cell-value {a plain figure, by corner and condition} -body {
    set values [datasheet::read_values [file join $cases values.csv]]
    list [datasheet::cell [dict get $values mean_error] typical freq=20000.0] \
        [datasheet::cell [dict get $values mean_error] slow freq=20000.0] \
        [datasheet::cell [dict get $values mean_error] fast freq=20000.0]
} -result {0.03058 -0.0412 {}}

test cell-sigma {mean and three sigma from the mean less and plus three sigma} -body {
    set values [datasheet::read_values [file join $cases values.csv]]
    datasheet::cell [dict get $values mean_error_mismatch] typical freq=50000.0
} -result "0.10335 \u00b1 0.39129"

test cell-sigma-order {the two values in either order give the same cell} -body {
    set forward [datasheet::read_values [file join $cases values.csv]]
    set backward [datasheet::read_values [file join $cases values_swapped.csv]]
    expr {[datasheet::cell [dict get $forward mean_error_mismatch] typical freq=50000.0]
        eq [datasheet::cell [dict get $backward mean_error_mismatch] typical freq=50000.0]}
} -result 1

test values-garbled {a value that is not a number fails} -body {
    datasheet::read_values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*not a number*}

test values-header {another header fails} -body {
    datasheet::read_values [file join $cases values_header.csv]
} -returnCodes error -match glob -result {*header*}

# LIMITS
test limit-forms {two-sided, one-sided and stretch limits} -body {
    list [datasheet::limit {unit % min -2.0 max 2.0 stretch 0}] \
        [datasheet::limit {unit V min 2.55 stretch 1}] \
        [datasheet::limit {unit mV max 40.0 stretch 0}] \
        [datasheet::limit {unit V/V min 1.996 max 2.004 stretch 0}]
} -result [list "\u00b12.0 %" {at least 2.55 V (stretch)} {at most 40.0 mV} {1.996 to 2.004 V/V}]

test condition-words {conditions in units, others as they are} -body {
    list [datasheet::condition "amp=0.04 freq=50000.0 rbody=50 cbody=1e-10"] \
        [datasheet::condition "ramp=0.001"] [datasheet::condition "vdd=3.0"] [datasheet::condition ""]
} -result {{0.04 V, 50 kHz, 50 ohm, 0.1 nF} {ramp 1000 us} vdd=3.0 {}}

cleanupTests
