package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts netlist.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set handle [open [file join $cases loopbreak_cell.spice] r]
set cell_text [read $handle]
close $handle

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

test header {the copy has the two break ports at the end} -body {
    lindex [split [netlist::break_gates $cell_text level_shifter fb fbg] \n] 0
} -result {.subckt level_shifter_loopbreak vdd vss a b out ibias fb fbg}

test gate-moved {the feedback gate moves to the new net} -body {
    lrange [device [netlist::break_gates $cell_text level_shifter fb fbg] XM3] 1 4
} -result {foldy fbg s3 s3}

test drain-kept {a drain on the net stays} -body {
    lrange [device [netlist::break_gates $cell_text level_shifter fb fbg] XM9] 1 4
} -result {fb ibias vss vss}

test resistors-kept {the divider stays on the net} -body {
    set copy [netlist::break_gates $cell_text level_shifter fb fbg]
    list [lrange [device $copy XR1] 1 2] [lrange [device $copy XR2] 1 2]
} -result {{out fb} {fb vss}}

test continuation {a device written over two lines is read whole} -body {
    lrange [device [netlist::break_gates $cell_text level_shifter fb fbg] XM4] 1 5
} -result {foldx vss s4 s4 sg13_hv_pmos}

test other-cell {other subcircuits are left out of the copy} -body {
    string match *other* [netlist::break_gates $cell_text level_shifter fb fbg]
} -result 0

test ends {the copy is closed under its own name} -body {
    string trim [lindex [split [string trim [netlist::break_gates $cell_text level_shifter fb fbg]] \n] end]
} -result {.ends level_shifter_loopbreak}

test no-cell {a missing cell fails} -body {
    netlist::break_gates $cell_text level_shift fb fbg
} -returnCodes error -match glob -result {*no subcircuit level_shift*}

test no-gate {a net with no gate on it fails} -body {
    netlist::break_gates $cell_text level_shifter s3 s3g
} -returnCodes error -match glob -result {*no MOS gate*}

test port-clash {a new net that is already a port fails} -body {
    netlist::break_gates $cell_text level_shifter fb out
} -returnCodes error -match glob -result {*already has a port out*}

test garbled {an unclosed subcircuit fails} -body {
    netlist::break_gates ".subckt level_shifter a\nXM1 a fb a a sg13_hv_pmos w=1u l=1u\n" level_shifter fb fbg
} -returnCodes error -match glob -result {*no .ends*}

cleanupTests
