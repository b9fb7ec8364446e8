package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root layout latchup.drc]
set cases [file join [temporaryDirectory] latchup_cases]

# Runs the deck on one layout: exit status, marker count and marker span
proc latchup_run {gds} {
    global deck cases
    set report [file join $cases [file rootname [file tail $gds]].lyrdb]
    set status [catch {exec klayout -b -r $deck -rd input=$gds -rd report=$report 2>@1} output]
    set markers ""
    set span ""
    regexp {latchup: LU.b (\d+) markers} $output -> markers
    regexp {latchup: markers span (\S+) (\S+) (\S+) (\S+) um} $output -> x1 y1 x2 y2
    if {[info exists y1]} {
        set span [list $x1 $y1 $x2 $y2]
    }
    return [list $status $markers $span $output]
}

# KLayout writes its settings under HOME, so it gets the scratch folder
file mkdir $cases
set home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
set env(HOME) $cases
exec klayout -b -r [file join $root tests cases latchup draw.rb] -rd out=$cases 2>@1

test latchup-far {a strip tied at one end is marked from 20 um past its tie to its far end} -body {
    lassign [latchup_run [file join $cases far.gds]] status markers span
    lassign $span x1 y1 x2 y2
    list $status $markers [expr {$y1 > 21.0 && $y1 < 22.5}] $y2 $x1 $x2
} -result {1 1 1 60.0 0.0 2.0}

test latchup-near {a strip tied at both ends within 20 um passes} -body {
    lrange [latchup_run [file join $cases near.gds]] 0 2
} -result {0 0 {}}

test latchup-well-tie {P+ inside an n-well is no substrate tie} -body {
    lassign [latchup_run [file join $cases well_tie.gds]] status markers span
    list $status $markers [expr {[lindex $span 1] > 21.0 && [lindex $span 1] < 22.5}] [lindex $span 3]
} -result {1 1 1 36.0}

test latchup-no-implant {Activ without pSD is N+ and no tie} -body {
    lassign [latchup_run [file join $cases no_implant.gds]] status markers
    list $status $markers
} -result {1 2}

test latchup-in-well {N+ inside an n-well is not checked} -body {
    lrange [latchup_run [file join $cases in_well.gds]] 0 2
} -result {0 0 {}}

test latchup-nothing-to-check {a layout with no N+ outside an n-well fails} -body {
    lassign [latchup_run [file join $cases ties_only.gds]] status markers span output
    list $status [string match "*no N+ Activ outside NWell*" $output]
} -result {1 1}

test latchup-missing {a missing layout fails} -body {
    lassign [latchup_run [file join $cases missing.gds]] status markers span output
    list $status $markers [string match "*cannot read*" $output]
} -result {1 {} 1}

test latchup-garbled {a file that is no layout fails} -setup {
    set garbled [makeFile "not a layout\n" latchup_garbled.gds]
} -body {
    lassign [latchup_run $garbled] status markers
    list $status $markers
} -cleanup {
    removeFile latchup_garbled.gds
} -result {1 {}}

if {$home eq ""} {
    unset env(HOME)
} else {
    set env(HOME) $home
}
file delete -force $cases
cleanupTests
