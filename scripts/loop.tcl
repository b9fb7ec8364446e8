source [file join [file dirname [info script]] table.tcl]

namespace eval loop {
    namespace export read_table phase_margin worst
}

# READ A LOOP-GAIN TABLE
# The table is ngspice wrdata output with wr_singlescale and wr_vecnames set: a header line
# "frequency loop_re loop_im", then one row per frequency with the real and imaginary parts of
# the loop gain T, where T is positive at low frequency for negative feedback.
proc loop::read_table {path} {
    set rows {}
    set number 1
    foreach row [table::read $path "loop table" {frequency loop_re loop_im}] {
        incr number
        lassign $row frequency re im
        if {$frequency <= 0} {
            error "loop table $path: line $number has frequency $frequency"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "loop table $path holds [llength $rows] rows"
    }
    return $rows
}

# PHASE MARGIN
# Returns a dict: pm_deg (the lowest margin over every downward unity crossing), ugf_hz (the
# first crossing) and crossings (the count). Fails where |T| never crosses unity downward, and
# where T at the first frequency is not within 90 degrees of positive real: that is a loop with
# the wrong sign, or a sweep that starts above its dominant pole.
proc loop::phase_margin {rows} {
    set pi [expr {acos(-1.0)}]
    lassign [lindex $rows 0] frequency re im
    if {$re <= 0 || abs(atan2($im, $re)) >= $pi / 2} {
        error "the loop gain at [format %g $frequency] Hz is not a negative feedback ($re, $im)"
    }
    set previous {}
    set margins {}
    set first_crossing {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]

        # unwrap
        if {$previous ne ""} {
            set last_phase [lindex $previous 2]
            while {$phase - $last_phase > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $last_phase <= -180.0} { set phase [expr {$phase + 360.0}] }
        }

        if {$previous ne ""} {
            lassign $previous last_frequency last_magnitude last_phase
            if {$last_magnitude >= 1.0 && $magnitude < 1.0} {
                # interpolate on log frequency and log magnitude
                set share [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
                set log_crossing [expr {log($last_frequency) + $share * (log($frequency) - log($last_frequency))}]
                set crossing_phase [expr {$last_phase + $share * ($phase - $last_phase)}]
                lappend margins [expr {180.0 + $crossing_phase}]
                if {$first_crossing eq ""} {
                    set first_crossing [expr {exp($log_crossing)}]
                }
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {[llength $margins] == 0} {
        error "the loop gain never falls through unity"
    }
    return [dict create pm_deg [worst $margins] ugf_hz $first_crossing crossings [llength $margins]]
}

# WORST MARGIN
proc loop::worst {margins} {
    if {[llength $margins] == 0} {
        error "no margin to choose from"
    }
    set lowest [lindex $margins 0]
    foreach margin [lrange $margins 1 end] {
        if {$margin < $lowest} { set lowest $margin }
    }
    return $lowest
}
