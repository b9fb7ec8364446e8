package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts plot_data.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases plots]

# KNOWN ANSWERS
test records-known {every corner's record is read, comments skipped} -body {
    set blocks [plot_data::records [file join $cases records linearity_\{corner\}_50000.dat] record 3]
    list [dict keys $blocks] [llength [dict get $blocks slow]] [lindex [dict get $blocks slow] end]
} -result {{typical slow fast} 11 {100 1.274053 0.0639}}

test records-two-columns {frequency records hold two numbers a line} -body {
    set blocks [plot_data::records [file join $cases records frequency_\{corner\}.dat] record 2]
    lindex [dict get $blocks fast] 0
} -result {10000 0.0104}

test seeds-known {thirty seeds a corner, in seed order} -body {
    set seeds [plot_data::seeds [file join $cases seeds]]
    list [llength [dict get $seeds typical]] [llength [dict get $seeds fast]] \
        [lindex [dict get $seeds slow] 2]
} -result {30 30 2.66712e-01}

test seeds-blocks {the seeds file holds one block of thirty rows a corner} -setup {
    set out [makeFile {} seeds.dat]
} -body {
    plot_data::main [list seeds [file join $cases seeds] $out]
    set handle [open $out r]
    set text [read $handle]
    close $handle
    set blocks [regexp -all -inline {# \w+\n(?:[^\n]+\n)+} $text]
    list [llength $blocks] [llength [split [string trim [lindex $blocks 2]] \n]]
} -cleanup {
    removeFile seeds.dat
} -result {3 31}

# MISSING INPUT
test records-missing {a corner without its record fails} -body {
    plot_data::records [file join $cases records linearity_\{corner\}_20000.dat] record 3
} -returnCodes error -match glob -result {*linearity_typical_20000.dat is missing}

test seeds-missing {a corner without its seeds fails} -body {
    plot_data::seeds [file join $cases seeds] {typical worst}
} -returnCodes error -match glob -result {worst has no seed 1 of 30*}

test seeds-short {fewer seeds than asked for fail} -body {
    plot_data::seeds [file join $cases seeds] typical 31
} -returnCodes error -match glob -result {typical has no seed 31 of 31*}

# GARBLED INPUT
test garbled-number {nan in a record fails} -body {
    plot_data::read_columns [file join $cases linearity_garbled.dat] record 3
} -returnCodes error -match glob -result {*line 3 holds "nan", not a number}

test garbled-short {a short line in a record fails} -body {
    plot_data::read_columns [file join $cases linearity_short.dat] record 3
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

test garbled-header {a file without the expected header fails} -body {
    plot_data::read_columns [file join $cases records linearity_fast_50000.dat] data 4 \
        {time v(out) v(filt) sense}
} -returnCodes error -match glob -result {*header is "5 0.063678 0.0257"*}

test garbled-seed {a seed whose figure is not a number fails} -body {
    plot_data::seeds [file join $cases seeds_garbled] typical 1
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
