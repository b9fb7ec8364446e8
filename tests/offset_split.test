package require tcltest
namespace import tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts offset_split.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases split]

proc split_table {args} {
    exec tclsh $::script {*}$args
}

# KNOWN ANSWER
# Two seeds at 1.5 and -0.5 %: mean 0.5, sigma with n - 1 sqrt(2), three sigma 4.24.
test rectify-known {mean, sigma and the three-sigma span of the seeds} -body {
    set text [split_table table-rectify $cases inputs]
    list [regexp {0\.50 \+- 1\.41} $text] [regexp -- {-3\.74 to 4\.74} $text] [regexp {\- 2\n} $text]
} -result {1 1 1}

# MISSING AND GARBLED INPUT
test rectify-garbled {a seed whose figure is not a number fails} -body {
    split_table table-rectify $cases bad
} -returnCodes error -match glob -result {*not a number*}

test rectify-missing {a group with no seeds fails} -body {
    split_table table-rectify $cases nothing
} -returnCodes error -match glob -result {*two or more*}

test unknown-action {an unknown first word fails} -body {
    split_table tables $cases inputs
} -returnCodes error -match glob -result {*first word*}

cleanupTests
