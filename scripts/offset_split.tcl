# usage: tclsh scripts/offset_split.tcl netlists SOURCE_DIR OUT_DIR GROUP ...
#        tclsh scripts/offset_split.tcl table RUN_DIR GROUP ...
#        tclsh scripts/offset_split.tcl table-rectify RUN_DIR GROUP ...
# The first writes OUT_DIR/GROUP/CELL.spice for each group, with mismatch left on in that group
# alone. The second reads the shifter_dc samples under RUN_DIR/GROUP and prints the mean and
# sigma of each offset figure as an RST table. The third does the same for the mean error of the
# rectify samples, with the mean less and plus three sigma that the mismatch rows judge.
source [file join [file dirname [info script]] mismatch_groups.tcl]
source [file join [file dirname [info script]] samples.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
namespace import ngspice::slurp

# DEVICE GROUPS, AS CELL:INSTANCE GLOBS
set group_table {
    sinks     {level_shifter:XMSX level_shifter:XMSY}
    tails     {level_shifter:XMT?}
    loads     {level_shifter:XMLX level_shifter:XMLY}
    inputs    {level_shifter:XM[1-4]}
    ncascodes {level_shifter:XMCX level_shifter:XMCY}
    pcascodes {level_shifter:XMCPX level_shifter:XMCPY}
    switches  {level_shifter:XS*}
    bias      {level_shifter:XMB? level_shifter:XMSU? level_shifter:XRX bias:*}
    output    {level_shifter:XMO level_shifter:XMNO level_shifter:XMR level_shifter:XMIR
               level_shifter:XMK level_shifter:XCC level_shifter:XRZ level_shifter:XCFF}
    resistors {level_shifter:XRS? level_shifter:XRD?}
    shifter   {level_shifter:*}
    comparator {comparator:*}
    front     {opamp:* swap_mux:* bias:*}
    all       {*:*}
}
set figures {offset_a_mv offset_b_mv residue_mv cancelled_mv}

proc fail {message} {
    puts stderr "offset_split: $message"
    exit 1
}

# RST TABLE
# Mean and sigma of each figure over the samples of BENCH under RUN_DIR/GROUP, and with spread
# set, the mean less and plus three sigma as well.
proc print_table {run_dir bench figures unit spread groups} {
    puts "Seeds as run by $bench, sigma with n - 1, in $unit."
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - Group"
    puts "     - Seeds"
    foreach figure $figures { puts "     - $figure" }
    if {$spread} { puts "     - mean less and plus three sigma" }
    foreach group $groups {
        set logs [glob -nocomplain [file join $run_dir $group spec $bench *_sample_* run.log]]
        if {[catch {samples::summary $logs $figures} summary]} {
            fail "$group: $summary"
        }
        puts "   * - $group"
        puts "     - [llength $logs]"
        foreach figure $figures {
            lassign [dict get $summary $figure] mean sigma
            puts [format "     - %.2f +- %.2f" $mean $sigma]
        }
        if {$spread} {
            puts [format "     - %.2f to %.2f" [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
        }
    }
}

lassign $argv action
switch -- $action {
    netlists {
        if {[llength $argv] < 4} { fail "netlists needs SOURCE_DIR OUT_DIR GROUP ..." }
        lassign $argv - source_dir out_dir
        set cells [lsort [glob -nocomplain -directory $source_dir *.spice]]
        if {[llength $cells] == 0} { fail "no netlists in $source_dir" }
        set texts [dict create]
        foreach path $cells { dict set texts $path [slurp $path] }
        foreach group [lrange $argv 3 end] {
            if {![dict exists $group_table $group]} { fail "unknown group $group" }

            # The whole set is checked once, so that a pattern matching no cell fails.
            if {[catch {groups::keep_only [join [dict values $texts] \n] [dict get $group_table $group]} message]} {
                fail "$group: $message"
            }
            file mkdir [file join $out_dir $group]
            dict for {path text} $texts {
                # Patterns of other cells match nothing here, so each file takes only its own.
                set own {}
                set cell [file rootname [file tail $path]]
                foreach pattern [dict get $group_table $group] {
                    if {[string match -nocase "[lindex [split $pattern :] 0]" $cell]} {
                        lappend own $pattern
                    }
                }
                set handle [open [file join $out_dir $group [file tail $path]] w]
                puts -nonewline $handle [groups::keep_only $text $own]
                close $handle
            }
        }
    }
    table {
        if {[llength $argv] < 3} { fail "table needs RUN_DIR GROUP ..." }
        print_table [lindex $argv 1] shifter_dc $figures mV 0 [lrange $argv 2 end]
    }
    table-rectify {
        if {[llength $argv] < 3} { fail "table-rectify needs RUN_DIR GROUP ..." }
        print_table [lindex $argv 1] rectify mean_error_pct % 1 [lrange $argv 2 end]
    }
    default {
        fail "the first word must be netlists, table or table-rectify"
    }
}
