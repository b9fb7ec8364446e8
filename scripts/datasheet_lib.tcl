package require csv

namespace eval datasheet {
    namespace export read_rows read_values cell limit condition
}

# ROWS OF A CONFIGURATION
# Reads the [[spec]] tables of a signoff TOML file: name, figure, about, unit, min, max and
# stretch, in the file's order. Other keys are skipped. A key line that does not parse, a row
# without a name or figure, or a bound that is not a number is an error.
proc datasheet::read_rows {path} {
    if {![file readable $path]} {
        error "configuration $path is missing"
    }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set row {}
    set number 0
    set inside 0
    foreach line [concat $lines [list {[end]}]] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows [finish_row $path $row]
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row [dict create stretch 0]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            # continuation lines of arrays and inline tables
            if {[regexp {^[\]\}"0-9.,\s-]} $line]} {
                continue
            }
            error "configuration $path: line $number does not parse: $line"
        }
        switch $key {
            name - figure - about - unit {
                if {![regexp {^"([^"]*)"\s*(#.*)?$} $value -> text]} {
                    error "configuration $path: line $number: $key is not a string"
                }
                dict set row $key $text
            }
            min - max {
                regsub {\s*#.*$} $value {} value
                if {![string is double -strict $value]} {
                    error "configuration $path: line $number: $key is \"$value\", not a number"
                }
                dict set row $key $value
            }
            stretch {
                dict set row stretch [expr {[string match true* $value] ? 1 : 0}]
            }
        }
    }
    return $rows
}

proc datasheet::finish_row {path row} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "configuration $path: a \[\[spec\]\] has no $key"
        }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "configuration $path: row [dict get $row name] has no bound"
    }
    foreach key {about unit} {
        if {![dict exists $row $key]} {
            dict set row $key ""
        }
    }
    return $row
}

# FIGURES OF A RUN
# Reads spec/values.csv of a signoff run: a dict from row name to a list of entries, each a
# dict of corner, condition, statistic and value, in the file's order.
proc datasheet::read_values {path} {
    if {![file readable $path]} {
        error "values $path are missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values $path: header is \"[lindex $lines 0]\""
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "values $path: line $number has [llength $fields] fields"
        }
        lassign $fields name where value unit netlist
        if {![string is double -strict $value] || $value != $value} {
            error "values $path: line $number holds \"$value\", not a number"
        }
        set statistic ""
        if {[regexp {^(.*), (\S+) of (\d+) samples$} $where -> where statistic count]} {
            set statistic "$statistic of $count"
        }
        set corner [lindex $where 0]
        set condition [join [lrange $where 1 end]]
        dict lappend values $name [dict create corner $corner condition $condition \
            statistic $statistic value $value netlist $netlist]
    }
    return $values
}

# ONE CELL OF THE TABLE
# The figures of one row, corner and condition: the value, or mean and three sigma where the
# run gives the mean less and plus three sigma. Empty where the row has none there.
proc datasheet::cell {entries corner condition} {
    set found {}
    set statistic ""
    foreach entry $entries {
        if {[dict get $entry corner] eq $corner && [dict get $entry condition] eq $condition} {
            lappend found [dict get $entry value]
            set statistic [dict get $entry statistic]
        }
    }
    if {[llength $found] == 0} {
        return ""
    }
    if {[string match 3sigma* $statistic]} {
        if {[llength $found] != 2} {
            error "a three-sigma figure at $corner $condition has [llength $found] values"
        }
        lassign $found first second
        set mean [expr {0.5 * ($first + $second)}]
        set spread [expr {0.5 * abs($second - $first)}]
        return [format "%s \u00b1 %s" [number $mean] [number $spread]]
    }
    if {[llength $found] != 1} {
        error "$corner $condition has [llength $found] values"
    }
    return [number [lindex $found 0]]
}

proc datasheet::number {value} {
    return [format %.5g $value]
}

# LIMIT OF A ROW
proc datasheet::limit {row} {
    set unit [dict get $row unit]
    if {[dict exists $row min] && [dict exists $row max]} {
        if {[dict get $row min] == -[dict get $row max]} {
            set text "\u00b1[dict get $row max] $unit"
        } else {
            set text "[dict get $row min] to [dict get $row max] $unit"
        }
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min] $unit"
    } else {
        set text "at most [dict get $row max] $unit"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return [string trim $text]
}

# CONDITION IN WORDS
# "freq=20000.0 amp=0.65" reads "20 kHz, 0.65 V"; other parameters stay as they are.
proc datasheet::condition {text} {
    set words {}
    foreach pair $text {
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || ![string is double -strict $value]} {
            lappend words $pair
            continue
        }
        switch $name {
            freq { lappend words "[format %g [expr {$value / 1e3}]] kHz" }
            amp { lappend words "[format %g $value] V" }
            rbody { lappend words "[format %g $value] ohm" }
            cbody { lappend words "[format %g [expr {$value * 1e9}]] nF" }
            ramp { lappend words "ramp [format %g [expr {$value * 1e6}]] us" }
            default { lappend words $pair }
        }
    }
    return [join $words ", "]
}
