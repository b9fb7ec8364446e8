source [file join [file dirname [info script]] table.tcl]

namespace eval linearity {
    namespace export read_points fit percent
}

# READ THE SWEEP
# One header line "amp out_mean in_mean", then one row per amplitude: the source amplitude, the
# mean output and four times the mean magnitude of the sensed difference, all in volts.
proc linearity::read_points {path} {
    set points {}
    foreach row [table::read $path "linearity sweep" {amp out_mean in_mean}] {
        lassign $row amp out_mean in_mean
        lappend points [list $in_mean $out_mean]
    }
    return $points
}

# LEAST-SQUARES LINE
# Returns a dict: slope, intercept and residuals (y minus the line, in the order given).
proc linearity::fit {points} {
    set count [llength $points]
    if {$count < 3} {
        error "a line through $count points says nothing of linearity"
    }
    set sum_x 0.0; set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]

    set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "every point has the same input, so no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    set residuals {}
    foreach point $points {
        lassign $point x y
        lappend residuals [expr {$y - ($slope * $x + $intercept)}]
    }
    return [dict create slope $slope intercept $intercept residuals $residuals]
}

# LARGEST DISTANCE FROM THE LINE, IN % OF THE FULL-SCALE MEAN
proc linearity::percent {points full_scale} {
    if {$full_scale <= 0} {
        error "full-scale mean $full_scale is not positive"
    }
    set largest 0.0
    foreach residual [dict get [fit $points] residuals] {
        if {abs($residual) > $largest} { set largest [expr {abs($residual)}] }
    }
    return [expr {100.0 * $largest / $full_scale}]
}
