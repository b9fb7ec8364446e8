source [file join [file dirname [info script]] table.tcl]

namespace eval records {
    namespace export spread sensed_peak deck results write_data simple_table \
        linearity_table frequency_table body_table
}

# POINTS OF A SWEEP
# count values from first to last, evenly spaced (linear) or in equal ratios (log).
proc records::spread {first last count scale} {
    if {$count < 2} {
        error "a sweep needs two points, not $count"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {double($index) / ($count - 1)}]
        switch $scale {
            linear { lappend values [expr {$first + ($last - $first) * $share}] }
            log { lappend values [expr {$first * pow(double($last) / $first, $share)}] }
            default { error "scale $scale is neither linear nor log" }
        }
    }
    return $values
}

# SENSED PEAK FOR A SOURCE CURRENT
# The bench's body is rbody in parallel with cbody, shunted by 2 Mohm of bias network.
proc records::sensed_peak {current rbody cbody frequency} {
    set real [expr {1.0 / $rbody + 1.0 / 2e6}]
    set imaginary [expr {2 * acos(-1.0) * $frequency * $cbody}]
    return [expr {$current / hypot($real, $imaginary)}]
}

# SWEEP DECK
# One transient a point, two whole periods measured after one settles, as in the rectify bench.
# The model runs at reltol 1e-6, since its mean moves by 0.02 % with the timestep at 1e-4.
proc records::deck {points header card testbench} {
    set text "records: the Verilog-A channel model over a sweep\n"
    append text ".include $header\n.include $card\n"
    append text ".param freq=50e3 amp=0.5 tready=4u\n.include $testbench\n"
    append text ".options reltol=1e-6\n.save v(out) v(inp) v(inn)\n.control\n"
    append text "echo \"point out_mean sense_mean\" > points.dat\n"
    set number 0
    foreach point $points {
        incr number
        set period [expr {1.0 / [dict get $point freq]}]
        set start [expr {4e-6 + $period}]
        set stop [expr {4e-6 + 3 * $period}]
        set step [expr {$period / 1000}]
        append text "\n* POINT $number\n"
        foreach name {freq amp rbody cbody} {
            append text "alterparam $name = [dict get $point $name]\n"
        }
        append text "reset\n"
        append text [format "tran %.6g %.6g 0 %.6g\n" $step $stop $step]
        append text "let magnitude = abs(v(inp) - v(inn))\n"
        append text [format "meas tran out_mean avg v(out) from=%.9g to=%.9g\n" $start $stop]
        append text [format "meas tran sense_mean avg magnitude from=%.9g to=%.9g\n" $start $stop]
        append text "echo \"$number \$&out_mean \$&sense_mean\" >> points.dat\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# RESULTS OF A SWEEP
# One row a point, numbered in order. Returns a dict a point: out_mean, sense_mean and
# error_pct, the mean output's error against four times the mean sensed magnitude.
proc records::results {path points} {
    set rows [table::read $path "sweep results" {point out_mean sense_mean}]
    if {[llength $rows] != [llength $points]} {
        error "$path holds [llength $rows] points, not [llength $points]"
    }
    set results {}
    set number 0
    foreach row $rows {
        incr number
        lassign $row point out_mean sense_mean
        if {$point != $number} {
            error "$path: row $number is point $point"
        }
        if {$sense_mean <= 0} {
            error "$path: point $number senses $sense_mean V"
        }
        set error_pct [expr {100.0 * ($out_mean - 4 * $sense_mean) / (4 * $sense_mean)}]
        lappend results [dict create out_mean $out_mean sense_mean $sense_mean error_pct $error_pct]
    }
    return $results
}

# DATA FILE FOR A PLOT
proc records::write_data {path columns rows} {
    set handle [open $path w]
    puts $handle "# $columns"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.8g $value}] " "]
    }
    close $handle
}

# RESTRUCTUREDTEXT SIMPLE TABLE
proc records::simple_table {headers rows} {
    set widths {}
    foreach header $headers {
        lappend widths [string length $header]
    }
    foreach row $rows {
        if {[llength $row] != [llength $headers]} {
            error "a row of [llength $row] cells under [llength $headers] headers"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    append text [string trimright [join [lmap header $headers width $widths {format %-*s $width $header}] "  "]]\n
    append text "$rule\n"
    foreach row $rows {
        append text [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]\n
    }
    append text "$rule\n"
    return $text
}

# A figure against a two-sided limit, marked where it misses
proc records::mark {value limit} {
    set text [format %.4f $value]
    if {abs($value) > $limit} {
        append text " missed"
    }
    return $text
}

proc records::frequency_label {frequency} {
    format "%g kHz" [expr {$frequency / 1e3}]
}

# LINEARITY RECORD
proc records::linearity_table {source corners frequencies amplitudes errors linearity} {
    set text "Linearity over 40 amplitudes\n============================\n\n$source\n\n"
    append text "The linearity is the largest distance of the mean output from its best-fit line\
over the 40 amplitudes, in % of the full-scale mean (1.273 V), against the specification's\
0.5 %. Each error below is the mean output's error in % against four times the mean sensed\
magnitude, with the body at 820 ohm and 1 nF.\n\n"
    set headers {Corner}
    foreach frequency $frequencies {
        lappend headers "[frequency_label $frequency] (%)"
    }
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach frequency $frequencies {
            set value [dict get $linearity $corner $frequency]
            set cell [format %.4f $value]
            if {$value > 0.5} {
                append cell " missed"
            }
            lappend row $cell
        }
        lappend rows $row
    }
    append text [simple_table $headers $rows]\n
    set headers {"Amplitude (% FS)"}
    foreach corner $corners {
        foreach frequency $frequencies {
            lappend headers "$corner [frequency_label $frequency]"
        }
    }
    set rows {}
    foreach amp $amplitudes {
        set row [list [format %.1f [expr {100 * $amp / 0.5}]]]
        foreach value [dict get $errors $amp] {
            lappend row [format %.4f $value]
        }
        lappend rows $row
    }
    append text "Mean-output error (%) at each amplitude:\n\n"
    append text [simple_table $headers $rows]
    return $text
}

# FREQUENCY RECORD
proc records::frequency_table {source corners frequencies errors} {
    set text "Mean error against frequency\n============================\n\n$source\n\n"
    append text "Mean-output error in % at 0.5 V peak (full scale), with the body at 820 ohm and\
1 nF, against the specification's 2 %. A figure beyond it is marked missed.\n\n"
    set headers [list "Frequency (kHz)"]
    foreach corner $corners {
        lappend headers "$corner (%)"
    }
    set rows {}
    foreach frequency $frequencies {
        set row [list [format %.2f [expr {$frequency / 1e3}]]]
        foreach value [dict get $errors $frequency] {
            lappend row [mark $value 2.0]
        }
        lappend rows $row
    }
    append text [simple_table $headers $rows]
    return $text
}

# BODY-RANGE RECORD
proc records::body_table {source corners frequencies bodies sensed errors} {
    set text "Mean error over the body range\n==============================\n\n$source\n\n"
    set peaks {}
    dict for {body by_frequency} $sensed {
        dict for {frequency peak} $by_frequency {
            lappend peaks $peak
        }
    }
    set peaks [lsort -real $peaks]
    append text [format "The source is held at 800 uA peak, so the sensed peak follows the body's\
impedance, from %.1f mV to %.1f mV. Each figure is the mean output's error in %% against four\
times the mean sensed magnitude, against the specification's 2 %%. A figure beyond it is marked\
missed.\n\n" [expr {1e3 * [lindex $peaks 0]}] [expr {1e3 * [lindex $peaks end]}]]
    set headers {"R (ohm)" "C (nF)"}
    foreach frequency $frequencies {
        lappend headers "peak at [frequency_label $frequency] (mV)"
    }
    foreach corner $corners {
        foreach frequency $frequencies {
            lappend headers "$corner [frequency_label $frequency]"
        }
    }
    set rows {}
    foreach body $bodies {
        lassign $body rbody cbody
        set row [list $rbody [format %.2f [expr {$cbody * 1e9}]]]
        foreach frequency $frequencies {
            lappend row [format %.1f [expr {1e3 * [dict get $sensed $body $frequency]}]]
        }
        foreach value [dict get $errors $body] {
            lappend row [mark $value 2.0]
        }
        lappend rows $row
    }
    append text [simple_table $headers $rows]
    return $text
}
