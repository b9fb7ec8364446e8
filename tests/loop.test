package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts loop.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set post [file join [file dirname [info script]] .. scripts gain_loop_post.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# T = gain / ((1 + j f/f1)(1 + j f/f2)), 100 points a decade from 1 Hz to 1 GHz
proc two_pole {gain f1 f2 {sign 1}} {
    set rows {}
    for {set k 0} {$k <= 900} {incr k} {
        set f [expr {10 ** ($k / 100.0)}]
        set a [expr {$f / $f1}]
        set b [expr {$f / $f2}]
        # 1 / ((1 + ja)(1 + jb)) = (1 - ab - j(a + b)) / |.|^2
        set den [expr {(1 + $a*$a) * (1 + $b*$b)}]
        set re [expr {$sign * $gain * (1 - $a*$b) / $den}]
        set im [expr {-$sign * $gain * ($a + $b) / $den}]
        lappend rows [list $f $re $im]
    }
    return $rows
}

# the exact margin of two_pole, by bisection on |T| = 1
proc two_pole_margin {gain f1 f2} {
    set low 1.0; set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($f/$f1)**2) * (1 + ($f/$f2)**2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    expr {180 - (atan($f/$f1) + atan($f/$f2)) * 180 / acos(-1)}
}

# KNOWN ANSWERS
test one-pole {a single pole leaves 90 degrees} -body {
    set result [loop::phase_margin [two_pole 1e4 100 1e12]]
    list [near [dict get $result pm_deg] 90.0 0.1] [near [dict get $result ugf_hz] 1e6 2e3]
} -result {1 1}

test two-pole {a second pole at the crossing leaves about 52 degrees} -body {
    set expected [two_pole_margin 1e4 100 1e6]
    near [dict get [loop::phase_margin [two_pole 1e4 100 1e6]] pm_deg] $expected 0.2
} -result 1

test two-pole-half {half the margin is not passed as the whole} -body {
    set expected [two_pole_margin 1e5 100 1e6]
    list [near [dict get [loop::phase_margin [two_pole 1e5 100 1e6]] pm_deg] $expected 0.2] \
        [expr {$expected < 30}]
} -result {1 1}

test wrong-sign {a loop with positive feedback is refused} -body {
    loop::phase_margin [two_pole 1e4 100 1e6 -1]
} -returnCodes error -match glob -result {*not a negative feedback*}

# SEVERAL CROSSINGS: the lowest margin counts, in either order
test worst-order {the worst of unequal margins, both orders} -body {
    list [loop::worst {61.5 48.2}] [loop::worst {48.2 61.5}] [loop::worst {70 55 62}]
} -result {48.2 48.2 55}

test two-crossings {a loop that crosses unity twice gives its lower margin} -body {
    set rows [loop::read_table [file join $cases loop_two_crossings.dat]]
    set result [loop::phase_margin $rows]
    list [dict get $result crossings] [near [dict get $result pm_deg] 40.0 1e-6]
} -result {2 1}

# BAD INPUT
test no-crossing {a loop that never reaches unity fails} -body {
    loop::phase_margin [two_pole 0.5 100 1e6]
} -returnCodes error -match glob -result {*never falls through unity*}

test missing {a missing table fails} -body {
    loop::read_table [file join $cases no_such_loop.dat]
} -returnCodes error -match glob -result {*missing*}

test garbled {a garbled row fails} -body {
    loop::read_table [file join $cases loop_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test header {a table with other columns fails} -body {
    loop::read_table [file join $cases loop_wrong_header.dat]
} -returnCodes error -match glob -result {*header*}

# GAIN-LOOP POST STEP: the worse mode, whichever it is
proc write_table {path rows} {
    set handle [open $path w]
    puts $handle "frequency loop_re loop_im"
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

test post-worse-dm {the differential mode is the worse} -setup {
    set dir [makeDirectory gain_loop_dm]
    write_table [file join $dir cm.dat] [two_pole 1e4 100 1e12]
    write_table [file join $dir dm.dat] [two_pole 1e4 100 1e6]
} -body {
    regexp {pm_deg = (\S+)} [exec tclsh $post $dir] -> value
    near $value [two_pole_margin 1e4 100 1e6] 0.2
} -cleanup {
    removeDirectory gain_loop_dm
} -result 1

test post-worse-cm {the common mode is the worse} -setup {
    set dir [makeDirectory gain_loop_cm]
    write_table [file join $dir cm.dat] [two_pole 1e4 100 1e6]
    write_table [file join $dir dm.dat] [two_pole 1e4 100 1e12]
} -body {
    regexp {pm_deg = (\S+)} [exec tclsh $post $dir] -> value
    near $value [two_pole_margin 1e4 100 1e6] 0.2
} -cleanup {
    removeDirectory gain_loop_cm
} -result 1

test post-missing {a missing mode fails} -setup {
    set dir [makeDirectory gain_loop_half]
    write_table [file join $dir cm.dat] [two_pole 1e4 100 1e6]
} -body {
    exec tclsh $post $dir
} -cleanup {
    removeDirectory gain_loop_half
} -returnCodes error -match glob -result {*dm.dat is missing*}

cleanupTests
