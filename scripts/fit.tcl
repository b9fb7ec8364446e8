source [file join [file dirname [info script]] table.tcl]

namespace eval fit {
    namespace export columns line offset floored knee crossing width corner_frequency \
        step_delay lag agreement read_meas
}

# COLUMNS OF A WRDATA TABLE
# ngspice wrdata output with wr_singlescale and wr_vecnames: returns a dict from each column's
# name to its values. The header must be exactly the expected names.
proc fit::columns {path what names} {
    set rows [table::read $path $what $names]
    if {[llength $rows] < 2} {
        error "$what $path holds [llength $rows] rows"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            if {![finite $value]} {
                error "$what $path: $name holds \"$value\""
            }
            dict lappend result $name $value
        }
    }
    return $result
}

proc fit::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# STRAIGHT LINE
# Least-squares slope and intercept of y on x over lo <= x <= hi. Needs three points.
proc fit::line {xs ys lo hi} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {$x < $lo || $x > $hi} {
            continue
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 3} {
        error "only $n points lie between $lo and $hi"
    }
    set spread [expr {$sxx - $sx * $sx / $n}]
    if {$spread <= 0} {
        error "the points between $lo and $hi share one x"
    }
    set slope [expr {($sxy - $sx * $sy / $n) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# INPUT OFFSET AT A KNOWN GAIN
# Mean of y / gain - x over lo <= x <= hi. Needs three points.
proc fit::offset {xs ys gain lo hi} {
    if {$gain == 0} {
        error "gain is zero"
    }
    set n 0
    set sum 0.0
    foreach x $xs y $ys {
        if {$x < $lo || $x > $hi} {
            continue
        }
        incr n
        set sum [expr {$sum + $y / $gain - $x}]
    }
    if {$n < 3} {
        error "only $n points lie between $lo and $hi"
    }
    return [expr {$sum / $n}]
}

# SOFT FLOOR
# The level shifter's output: gain (x + offset), held above floor by a softplus of width knee.
proc fit::floored {x gain offset floor knee} {
    set z [expr {($gain * ($x + $offset) - $floor) / $knee}]
    return [expr {$floor + $knee * (max($z, 0.0) + log(1.0 + exp(-abs($z))))}]
}

# WIDTH OF THE FLOOR
# The knee, from 10 uV to 20 mV, that fits floored to the points between lo and hi in the least
# squares, by a golden-section search on its logarithm.
proc fit::knee {xs ys gain offset floor lo hi} {
    set points {}
    foreach x $xs y $ys {
        if {$x >= $lo && $x <= $hi} {
            lappend points $x $y
        }
    }
    if {[llength $points] < 6} {
        error "only [expr {[llength $points] / 2}] points lie between $lo and $hi"
    }
    set cost {{points gain offset floor knee} {
        set sum 0.0
        foreach {x y} $points {
            set sum [expr {$sum + ([fit::floored $x $gain $offset $floor $knee] - $y) ** 2}]
        }
        return $sum
    }}
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set low [expr {log(1e-5)}]
    set high [expr {log(2e-2)}]
    for {set step 0} {$step < 60} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[apply $cost $points $gain $offset $floor [expr {exp($left)}]]
                <= [apply $cost $points $gain $offset $floor [expr {exp($right)}]]} {
            set high $right
        } else {
            set low $left
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

# CROSSING
# The first x at which y passes through level, interpolated between the two points around it.
# A point exactly on the level counts. Fails where y never reaches the level.
proc fit::crossing {xs ys level} {
    set last_x {}
    foreach x $xs y $ys {
        if {$y == $level} {
            return $x
        }
        if {$last_x ne "" && ($last_y - $level) * ($y - $level) < 0} {
            return [expr {$last_x + ($level - $last_y) * ($x - $last_x) / ($y - $last_y)}]
        }
        set last_x $x
        set last_y $y
    }
    error "never crosses $level"
}

# WIDTH OF A SIGN
# For a sign that rises from -1 to +1 as tanh((x - x0) / w): w is half the span between the
# points at tanh(-1) and tanh(+1).
proc fit::width {xs signs} {
    set edge [expr {tanh(1.0)}]
    set low [crossing $xs $signs [expr {-$edge}]]
    set high [crossing $xs $signs $edge]
    if {$high <= $low} {
        error "the sign does not rise with x"
    }
    return [expr {0.5 * ($high - $low)}]
}

# CORNER FREQUENCY
# The first frequency at which the magnitude falls to 1/sqrt(2) of its value at the first
# frequency, interpolated on log frequency.
proc fit::corner_frequency {frequencies magnitudes} {
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "the magnitude at the first frequency is $reference"
    }
    set logs {}
    foreach frequency $frequencies {
        if {$frequency <= 0} {
            error "frequency $frequency is not positive"
        }
        lappend logs [expr {log($frequency)}]
    }
    if {[catch {crossing $logs $magnitudes [expr {$reference / sqrt(2.0)}]} log_corner]} {
        error "the magnitude never falls 3 dB below its first value"
    }
    return [expr {exp($log_corner)}]
}

# DELAY OF A STEP
# Time from start to the first crossing of zero by the sign after it, rising for direction 1,
# falling for -1.
proc fit::step_delay {times signs start direction} {
    set last_t {}
    foreach t $times sign $signs {
        if {$t < $start} {
            set last_t {}
            continue
        }
        if {$last_t ne "" && $direction * $last_sign < 0 && $direction * $sign >= 0} {
            set crossing [expr {$last_t - $last_sign * ($t - $last_t) / ($sign - $last_sign)}]
            return [expr {$crossing - $start}]
        }
        set last_t $t
        set last_sign $sign
    }
    error "the sign does not cross zero after [format %g $start] s in direction $direction"
}

# LAG OF THE SIGN
# A first-order lag from -1 to +1 passes zero at tc ln 2.
proc fit::lag {delay} {
    if {$delay <= 0} {
        error "delay $delay is not positive"
    }
    return [expr {$delay / log(2.0)}]
}

# AGREEMENT
# Absolute difference of two mean outputs in % of the full-scale mean.
proc fit::agreement {model transistors full_scale} {
    foreach value [list $model $transistors $full_scale] {
        if {![finite $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {$full_scale <= 0} {
        error "full-scale mean $full_scale is not positive"
    }
    return [expr {100.0 * abs($model - $transistors) / $full_scale}]
}

# MEASURES IN AN NGSPICE LOG
# Reads "name = value ..." lines that .meas or echo print. Each name must appear once, with a
# number (a failed measure prints "failed" or nothing).
proc fit::read_meas {path names} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle
    set found [dict create]
    foreach line $lines {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "log $path prints $name twice"
        }
        if {![finite $value]} {
            error "log $path: $name is \"$value\", not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "log $path has no $name"
        }
    }
    return $found
}
