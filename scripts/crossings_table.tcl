# usage: tclsh scripts/crossings_table.tcl OUT.rst RUN_DIR ...
# Joins the spec/table.md that `signoff sim` leaves in each RUN_DIR into one RST table: a line
# for each row, with its limit and, for each run, the worst figure and whether it was met.
source [file join [file dirname [info script]] report_table.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: crossings_table.tcl OUT.rst RUN_DIR ..."
    exit 2
}
set out [lindex $argv 0]
set runs [lrange $argv 1 end]

if {[catch {
    set columns {}
    set order {}
    set limits [dict create]
    set cells [dict create]
    foreach run $runs {
        set name [file tail $run]
        lappend columns $name
        foreach row [report::read [file join $run spec table.md]] {
            lassign $row about limit worst unit where status
            if {![dict exists $limits $about]} {
                lappend order $about
                dict set limits $about "$limit $unit"
            }
            if {[string match "not measured*" $status]} {
                dict set cells $about $name "not measured"
            } elseif {[string match missed* $status]} {
                dict set cells $about $name "$worst (missed)"
            } else {
                dict set cells $about $name $worst
            }
        }
    }
} message]} {
    puts stderr "crossings_table: $message"
    exit 1
}

set handle [open $out w]
puts $handle ".. Written by make crossings (scripts/crossings_table.tcl) from signoff sim runs"
puts $handle "   on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Do not edit by hand."
puts $handle ""
puts $handle ".. list-table::"
puts $handle "   :header-rows: 1"
puts $handle ""
puts $handle "   * - Row"
puts $handle "     - Limit"
foreach column $columns { puts $handle "     - $column" }
foreach about $order {
    puts $handle "   * - $about"
    puts $handle "     - [dict get $limits $about]"
    foreach column $columns {
        set value [expr {[dict exists $cells $about $column] ? [dict get $cells $about $column] : "not run"}]
        puts $handle "     - $value"
    }
}
close $handle
