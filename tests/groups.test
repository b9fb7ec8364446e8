package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts mismatch_groups.tcl]

set handle [open [file join [file dirname [file normalize [info script]]] cases groups_cells.spice] r]
set cells [read $handle]
close $handle

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

proc switched_off {text name} {
    string match {* mm_ok=0} [device $text $name]
}

# GROUP KEPT, REST OFF
test keep-group {the group keeps its mismatch and the rest loses it} -body {
    set copy [groups::keep_only $cells {level_shifter:XMS?}]
    list [switched_off $copy XMSX] [switched_off $copy XMSY] [switched_off $copy XM1] \
        [switched_off $copy XRS1] [switched_off $copy XCC] [switched_off $copy XMO1]
} -result {0 0 1 1 1 1}

test other-cell {a pattern names its cell} -body {
    set copy [groups::keep_only $cells {bias:*}]
    list [switched_off $copy XMO1] [switched_off $copy XMSX]
} -result {0 1}

test continuation {a device over two lines is read whole} -body {
    switched_off [groups::keep_only $cells {level_shifter:XM1}] XMSY
} -result 1

test wire-load {an estimated wire load is not a kit device with mismatch} -body {
    device [groups::keep_only $cells {level_shifter:XM1}] XCW1
} -result {XCW1 foldx vss cparasitic C=20f}

# BAD GROUPS
test no-match {a pattern that matches nothing fails} -body {
    groups::keep_only $cells {level_shifter:XMZ*}
} -returnCodes error -match glob -result {*no device matches*}

test already-set {a device that sets mm_ok already fails} -body {
    groups::keep_only ".subckt c a\nXM1 a a a a sg13_hv_nmos w=1u l=1u mm_ok=0\n.ends\n" {c:XM2}
} -returnCodes error -match glob -result {*already sets mm_ok*}

cleanupTests
