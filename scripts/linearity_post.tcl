# usage: tclsh scripts/linearity_post.tcl SWEEP_FILE AMP ...
# The AMP list is the sweep that the deck must have run, in order.
source [file join [file dirname [info script]] linearity.tcl]

set full_scale_mean [expr {4 * 0.5 * 2 / acos(-1.0)}]

if {[llength $argv] < 4} {
    puts stderr "usage: linearity_post.tcl SWEEP_FILE AMP AMP AMP ..."
    exit 2
}
set sweep_file [lindex $argv 0]
set expected [lrange $argv 1 end]

if {[catch {
    set points [linearity::read_points $sweep_file]
    set handle [open $sweep_file r]
    set amps {}
    foreach line [lrange [split [string trim [read $handle]] \n] 1 end] {
        lappend amps [lindex [regexp -all -inline {\S+} $line] 0]
    }
    close $handle
    if {[llength $amps] != [llength $expected]} {
        error "the sweep ran [llength $amps] amplitudes, not [llength $expected]"
    }
    foreach amp $amps want $expected {
        if {abs($amp - $want) > 1e-9} {
            error "the sweep ran amplitude $amp where $want was due"
        }
    }
    set fit [linearity::fit $points]
    set percent [linearity::percent $points $full_scale_mean]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

puts [format "linearity_pct = %.4f" $percent]
puts [format "fit_slope = %.5f" [dict get $fit slope]]
puts [format "fit_offset_mv = %.3f" [expr {1e3 * [dict get $fit intercept]}]]
