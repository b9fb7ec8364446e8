package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts report_table.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases report]

# KNOWN ANSWERS
test read-rows {each row gives its text, limit, worst, unit, corner and status} -body {
    lindex [report::read [file join $cases good.md]] 1
} -result {Delay {at most 50} 61.5 ns fast {missed on the schematic}}

test read-count {every row is read} -body {
    llength [report::read [file join $cases good.md]]
} -result 3

test not-measured {a row that was not measured is kept with its status} -body {
    lindex [lindex [report::read [file join $cases good.md]] 2] end
} -result {not measured: 1 of 1 runs gave no value}

# MISSING AND GARBLED INPUT
test missing {a missing table fails} -body {
    report::read [file join $cases nothing.md]
} -returnCodes error -match glob -result {*missing*}

test header {another header fails} -body {
    report::read [file join $cases header.md]
} -returnCodes error -match glob -result {*header*}

test short-row {a short row fails} -body {
    report::read [file join $cases short.md]
} -returnCodes error -match glob -result {*line 3 has 6 cells*}

test garbled {a worst figure that is not a number fails} -body {
    report::read [file join $cases garbled.md]
} -returnCodes error -match glob -result {*worst "abc"*}

test empty {a table without rows fails} -body {
    report::read [file join $cases empty.md]
} -returnCodes error -match glob -result {*no rows*}

cleanupTests
