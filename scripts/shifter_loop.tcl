# Level-shifter loop phase margin at outputs near 0.1, 1.3 and 2.6 V; prints the lowest as pm_deg.
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] loop.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
namespace import ngspice::slurp ngspice::spit

set root [file normalize [file join [file dirname [info script]] ..]]
set targets {0.1 1.3 2.6}

proc fail {message} {
    puts stderr "shifter_loop: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set run_dir $env(SIGNOFF_DIR)

# BROKEN COPY OF THE CELL
if {[catch {
    set broken [netlist::break_gates [slurp $env(SIGNOFF_NETLIST)] level_shifter g3 fbg]
} message]} {
    fail $message
}
spit [file join $run_dir loopbreak.spice] $broken

# SIMULATOR START-UP
spit [file join $run_dir .spiceinit] [ngspice::startup $::env(PDK_ROOT)]

# ONE RUN PER OUTPUT LEVEL
set template [split [string trimright [slurp [file join $root benches shifter_loop.sp]]] \n]
if {[string tolower [string trim [lindex $template end]]] ne ".end"} {
    fail "benches/shifter_loop.sp does not end with .end"
}
set margins {}
foreach target $targets {
    set tag [string map {. v} $target]
    set case_dir [file join $run_dir out_$tag]
    file mkdir $case_dir
    file copy -force [file join $run_dir .spiceinit] $case_dir

    set deck [lindex $template 0]\n
    append deck ".include $env(SIGNOFF_HEADER)\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck ".include [file join $run_dir loopbreak.spice]\n"
    append deck [join [lrange $template 1 end-1] \n]\n
    append deck ".param dset=[expr {$target / 2.0}]\n.end\n"
    spit [file join $case_dir loop.sp] $deck

    set here [pwd]
    cd $case_dir
    set status [catch {exec ngspice -b loop.sp >& loop.log} message]
    cd $here
    if {$status} {
        fail "ngspice failed at out near $target V: see [file join $case_dir loop.log]"
    }
    set log [slurp [file join $case_dir loop.log]]
    if {[regexp -line -nocase {^\s*(error|fatal).*$} $log line]} {
        fail "ngspice reported \"$line\" at out near $target V"
    }
    set op_file [file join $case_dir op.dat]
    if {![file readable $op_file] || ![regexp {out_v\s+(\S+)} [slurp $op_file] -> out_v]
            || ![string is double -strict $out_v]} {
        fail "no operating point was written at out near $target V"
    }
    if {[catch {loop::phase_margin [loop::read_table [file join $case_dir loop.dat]]} result]} {
        fail "at out near $target V: $result"
    }
    lappend margins [dict get $result pm_deg]
    puts [format "out_%s_v = %.4f" $tag $out_v]
    puts [format "pm_%s_deg = %.2f" $tag [dict get $result pm_deg]]
    puts [format "ugf_%s_mhz = %.3f" $tag [expr {[dict get $result ugf_hz] / 1e6}]]
}
puts [format "pm_deg = %.2f" [loop::worst $margins]]
