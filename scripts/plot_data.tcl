# usage: tclsh scripts/plot_data.tcl waveforms WRDATA_FILE OUT
#        tclsh scripts/plot_data.tcl linearity RECORDS_DIR FREQ OUT
#        tclsh scripts/plot_data.tcl frequency RECORDS_DIR OUT
#        tclsh scripts/plot_data.tcl seeds RUN_DIR OUT
# Each writes OUT as gnuplot columns, one block per corner where there are corners, and fails
# on a missing file or a line that is not what the plot expects.
source [file join [file dirname [info script]] samples.tcl]

namespace eval plot_data {
    namespace export read_columns records seeds
    variable corners {typical slow fast}
}

# NUMBER COLUMNS
# Lines starting with '#' and blank lines are skipped. With a header, the first other line must
# name exactly those columns. Every row holds count decimal numbers (nan or inf is an error), and
# fewer than minimum rows is an error.
proc plot_data::read_columns {path what count {header {}} {minimum 2}} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set number 0
    set expect_header [expr {[llength $header] > 0}]
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$expect_header} {
            if {$fields ne $header} {
                error "$what $path: header is \"[join $fields]\", not \"[join $header]\""
            }
            set expect_header 0
            continue
        }
        if {[llength $fields] != $count} {
            error "$what $path: line $number has [llength $fields] fields, not $count"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$what $path: line $number holds \"$field\", not a number"
            }
        }
        lappend rows $fields
    }
    if {$expect_header} {
        error "$what $path has no header"
    }
    if {[llength $rows] < $minimum} {
        error "$what $path has [llength $rows] rows, $minimum or more are needed"
    }
    return $rows
}

# RECORDS OF EVERY CORNER
# Reads PATTERN with {corner} replaced by each corner. Returns a dict of corner -> rows sorted by
# the first column.
proc plot_data::records {pattern what count {corners {}}} {
    if {$corners eq {}} {
        set corners $plot_data::corners
    }
    set result [dict create]
    foreach corner $corners {
        set path [string map [list \{corner\} $corner] $pattern]
        dict set result $corner [lsort -real -index 0 [read_columns $path $what $count]]
    }
    return $result
}

# MISMATCH SEEDS AT 50 KHZ
# The rectify run logs of seeds 1 to count at each corner, as signoff lays them out under a run's
# out folder. Returns a dict of corner -> errors in % by seed. A missing seed is an error.
proc plot_data::seeds {run {corners {}} {count 30}} {
    if {$corners eq {}} {
        set corners $plot_data::corners
    }
    set result [dict create]
    foreach corner $corners {
        set errors {}
        for {set seed 1} {$seed <= $count} {incr seed} {
            set path [file join $run spec rectify ${corner}_freq_50000.0_sample_$seed run.log]
            if {![file readable $path]} {
                error "$corner has no seed $seed of $count: log $path is missing"
            }
            lappend errors [dict get [samples::read_log $path mean_error_pct] mean_error_pct]
        }
        dict set result $corner $errors
    }
    return $result
}

# GNUPLOT BLOCKS
# One block per corner, two blank lines apart, so that gnuplot's index counts corners.
proc plot_data::write_blocks {path blocks} {
    set handle [open $path w]
    set first 1
    dict for {corner rows} $blocks {
        if {!$first} {
            puts $handle "\n"
        }
        set first 0
        puts $handle "# $corner"
        foreach row $rows {
            puts $handle [join $row " "]
        }
    }
    close $handle
}

proc plot_data::main {argv} {
    lassign $argv action
    switch -- $action {
        waveforms {
            if {[llength $argv] != 3} { error "waveforms needs WRDATA_FILE OUT" }
            lassign $argv - source out
            set rows [read_columns $source "waveform data" 4 {time v(out) v(filt) sense} 100]

            # time in us, out, filt, four times the sensed magnitude
            set columns {}
            foreach row $rows {
                lassign $row time out_v filt_v sense_v
                lappend columns [list [format %.6f [expr {1e6 * $time}]] $out_v $filt_v \
                    [format %.6e [expr {4 * abs($sense_v)}]]]
            }
            write_blocks $out [dict create typical $columns]
        }
        linearity {
            if {[llength $argv] != 4} { error "linearity needs RECORDS_DIR FREQ OUT" }
            lassign $argv - directory freq out
            write_blocks $out [records [file join $directory linearity_\{corner\}_$freq.dat] \
                "linearity record" 3]
        }
        frequency {
            if {[llength $argv] != 3} { error "frequency needs RECORDS_DIR OUT" }
            lassign $argv - directory out
            set blocks [records [file join $directory frequency_\{corner\}.dat] "frequency record" 2]

            # kHz, for a log axis that must not see zero
            set scaled [dict create]
            dict for {corner rows} $blocks {
                set list {}
                foreach row $rows {
                    lassign $row freq error_pct
                    if {$freq <= 0} {
                        error "frequency record of $corner holds frequency $freq"
                    }
                    lappend list [list [expr {$freq / 1e3}] $error_pct]
                }
                dict set scaled $corner $list
            }
            write_blocks $out $scaled
        }
        seeds {
            if {[llength $argv] != 3} { error "seeds needs RUN_DIR OUT" }
            lassign $argv - run out
            set blocks [dict create]
            dict for {corner errors} [seeds $run] {
                set rows {}
                set seed 0
                foreach error_pct $errors {
                    lappend rows [list [incr seed] $error_pct]
                }
                dict set blocks $corner $rows
            }
            write_blocks $out $blocks
        }
        default {
            error "unknown action \"$action\", one of waveforms linearity frequency seeds"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plot_data::main $argv} message]} {
        puts stderr "plot_data: $message"
        exit 1
    }
}
