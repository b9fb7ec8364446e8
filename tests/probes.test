package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts samples.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set path_figures {path_tail_pct path_sink_pct path_load_pct path_drain_pct path_gate_pct exchange_path_pct}
set swap_figures {swap_rise_mv swap_fall_mv swap_offset_mv}

# Runs a case deck from its own folder, since it includes the bench's file by a relative path,
# and returns the named figures from its log.
proc probe {folder name figures} {
    close [file tempfile log kokra_probe.log]
    set here [pwd]
    cd [file join $::cases $folder]
    set status [catch {exec ngspice -b $name.sp > $log 2>@1}]
    cd $here
    try {
        if {$status} {
            error "ngspice failed on $name.sp"
        }
        samples::read_log $log $figures
    } finally {
        file delete $log
    }
}

proc rounded {values figures} {
    set list {}
    foreach name $figures {
        lappend list [format %.2f [dict get $values $name]]
    }
    return $list
}

proc paths {name} {
    rounded [probe paths $name $::path_figures] $::path_figures
}

# KNOWN ANSWERS
# Each group drifts by a different part of its room, so a swapped group or room shows.
test paths-known {each group's drift in % of its room, and the largest} -body {
    paths known
} -result {20.00 25.00 12.50 10.00 6.06 25.00}

test paths-order {each pair of nodes in the other order gives the same figures} -body {
    paths swapped
} -result {20.00 25.00 12.50 10.00 6.06 25.00}

# MISSING INPUT
test paths-missing {a drain that is not in the netlist fails} -body {
    paths missing
} -returnCodes error -match glob -result {*ngspice failed*}

# SWAP OFFSET
test swap-known {both edges of each direction, and half the sum of the directions} -body {
    rounded [probe swap known $swap_figures] $swap_figures
} -result {0.60 -0.20 0.20}

test swap-still {a select line that never moves gives no figure} -body {
    probe swap still $swap_figures
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
