# usage: tclsh scripts/gain_loop_post.tcl RUN_DIR
# RUN_DIR holds cm.dat and dm.dat, the common- and differential-mode loop gains of the gain stage.
source [file join [file dirname [info script]] loop.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: gain_loop_post.tcl RUN_DIR"
    exit 2
}
set run_dir [lindex $argv 0]

if {[catch {
    set cm [loop::phase_margin [loop::read_table [file join $run_dir cm.dat]]]
    set dm [loop::phase_margin [loop::read_table [file join $run_dir dm.dat]]]
} message]} {
    puts stderr "gain_loop: $message"
    exit 1
}

puts [format "pm_cm_deg = %.2f" [dict get $cm pm_deg]]
puts [format "pm_dm_deg = %.2f" [dict get $dm pm_deg]]
puts [format "ugf_cm_mhz = %.3f" [expr {[dict get $cm ugf_hz] / 1e6}]]
puts [format "ugf_dm_mhz = %.3f" [expr {[dict get $dm ugf_hz] / 1e6}]]
puts [format "pm_deg = %.2f" [loop::worst [list [dict get $cm pm_deg] [dict get $dm pm_deg]]]]
