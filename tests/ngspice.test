package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts ngspice.tcl]

test startup-kit {the kit's four device models, one thread, then the extra OSDI in order} -body {
    set lines [split [string trim [ngspice::startup /kit {/a/one.osdi /b/two.osdi}]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lrange $lines end-1 end]
} -result {8 {set num_threads=1} {osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi} {{osdi /a/one.osdi} {osdi /b/two.osdi}}}

test startup-plain {no extra OSDI leaves the kit's alone} -body {
    llength [split [string trim [ngspice::startup /kit]] \n]
} -result 6

test files-round {a text written and read back is the same, with no newline added} -setup {
    set path [makeFile {} ngspice_round.txt]
} -body {
    ngspice::spit $path "line one\nline two"
    ngspice::slurp $path
} -cleanup {
    removeFile ngspice_round.txt
} -result "line one\nline two"

test files-missing {a missing file fails} -body {
    ngspice::slurp /nonexistent/kokra.spice
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
