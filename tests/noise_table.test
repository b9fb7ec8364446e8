package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts noise_table.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases noise]

proc good_run {} {
    dict create corner typical conditions "tt, 3.3 V, 27 C" \
        netlists [noise::netlists [file join $::cases cells.spice]] \
        figures [noise::figures [file join $::cases good.log]]
}

# KNOWN ANSWERS
test read-known {the figures of both states are read} -body {
    set figures [noise::figures [file join $cases good.log]]
    list [dict get $figures noise_50k_nv_b] [dict get $figures gain_1k_b] [dict size $figures]
} -result {103.468 -4.00085 8}

test netlists-known {extracted and schematic cells are told apart} -body {
    noise::netlists [file join $cases cells.spice]
} -result {level_shifter {bias opamp}}

test table-rows {each state has its row with its figures} -body {
    set text [noise::table [list [good_run]] 2026-12-23]
    set row "   * - typical (tt, 3.3 V, 27 C)\n     - sel low\n     - 103.5\n     - 22.78\n     - -4.0008\n"
    set prose [string map {\n " "} $text]
    list [expr {[string first $row $text] >= 0}] [string match "*figures are an estimate*" $prose] \
        [string match "*extracted netlist of level_shifter*" $prose]
} -result {1 1 1}

test table-wrapped {no line of the text is longer than 100 characters} -body {
    set long 0
    foreach line [split [noise::table [list [good_run]] 2026-12-23] \n] {
        if {[string length $line] > 100} { incr long }
    }
    set long
} -result 0

test table-resistors {noisy resistors are said to be so} -body {
    string match "*make their thermal noise in .noise*1.000 to 1.006 times 4kTR*" \
        [string map {\n " "} [noise::table [list [good_run]] 2026-12-23]]
} -result 1

# MISSING AND GARBLED INPUT
test missing-log {a missing log fails} -body {
    noise::figures [file join $cases nothing.log]
} -returnCodes error -match glob -result {*missing*}

test missing-figure {a log without a figure fails} -body {
    noise::figures [file join $cases missing.log]
} -returnCodes error -match glob -result {*has no noise_rms_uv_b*}

test garbled-figure {a figure that is not a number fails} -body {
    noise::figures [file join $cases garbled.log]
} -returnCodes error -match glob -result {*noise_50k_nv_b is "", not a number*}

test zero-figure {a noise figure of zero fails} -body {
    noise::figures [file join $cases zero.log]
} -returnCodes error -match glob -result {*noise_50k_nv_a is 0, not above zero*}

test missing-run {a corner without its run folder fails} -body {
    noise::read_run [file join $cases nothing]
} -returnCodes error -match glob -result {*deck*missing*}

cleanupTests
