# usage: tclsh scripts/datasheet_table.tcl OUT.rst COMMAND RUN_DIR=CONFIG ...
# Writes the datasheet's electrical table from the spec/values.csv that `signoff run` leaves in
# each RUN_DIR: every [[spec]] row of CONFIG and of the file it includes, at each corner and
# condition. COMMAND names the run in the table's heading.
source [file join [file dirname [info script]] datasheet_lib.tcl]
source [file join [file dirname [info script]] samples.tcl]

set corners {typical slow fast}

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh scripts/datasheet_table.tcl OUT.rst COMMAND RUN_DIR=CONFIG ..."
}
set out [lindex $argv 0]
set command [lindex $argv 1]

# The source of a figure follows its bench.
proc source_of {figure configuration} {
    set bench [lindex [split $figure .] 0]
    if {$bench in {model model_fit}} {
        return "model fit"
    }
    if {[string match *level_shifter.toml $configuration]} {
        return "extracted, alone"
    }
    return "transistors"
}

set text ".. Written by scripts/datasheet_table.tcl from $command\n"
append text "   on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Do not edit by hand.\n\n"
if {[catch {
    foreach pair [lrange $argv 2 end] {
        if {![regexp {^([^=]+)=(.+)$} $pair -> run configuration]} {
            error "\"$pair\" is not RUN_DIR=CONFIG"
        }
        set rows {}
        set handle [open $configuration r]
        set top [read $handle]
        close $handle
        if {[regexp -line {^include\s*=\s*"([^"]+)"} $top -> included]} {
            set rows [datasheet::read_rows $included]
        }
        lappend rows {*}[datasheet::read_rows $configuration]
        set values [datasheet::read_values [file join $run spec values.csv]]

        append text "[file rootname [file tail $configuration]]\n"
        append text "[string repeat ~ [string length [file rootname [file tail $configuration]]]]\n\n"
        append text ".. list-table::\n   :header-rows: 1\n\n"
        append text "   * - Row\n     - Limit\n     - Condition\n"
        foreach corner $corners {
            append text "     - $corner\n"
        }
        append text "     - From\n"
        foreach row $rows {
            set name [dict get $row name]
            if {![dict exists $values $name]} {
                append text "   * - $name\n     - [datasheet::limit $row]\n     - \n"
                foreach corner $corners {
                    append text "     - not measured\n"
                }
                append text "     - [source_of [dict get $row figure] $configuration]\n"
                continue
            }
            set entries [dict get $values $name]
            set conditions {}
            foreach entry $entries {
                if {[dict get $entry condition] ni $conditions} {
                    lappend conditions [dict get $entry condition]
                }
            }
            set first 1
            foreach condition $conditions {
                set label [expr {$first ? $name : ""}]
                set bound [expr {$first ? [datasheet::limit $row] : ""}]
                append text "   * - $label\n     - $bound\n     - [datasheet::condition $condition]\n"
                foreach corner $corners {
                    append text "     - [datasheet::cell $entries $corner $condition]\n"
                }
                append text "     - [source_of [dict get $row figure] $configuration]\n"
                set first 0
            }
        }
        append text "\n"

        # FITTED MODEL
        if {![file isdirectory [file join $run spec model]]} {
            continue
        }
        set figures {fit_ad fit_fg_mhz fit_vc_mv fit_wc_uv fit_tc_ns fit_gls fit_vosa_mv
            fit_vosb_mv fit_floor_mv fit_knee_mv fit_fls_mhz agreement_pct}
        append text "Fitted model parameters\n~~~~~~~~~~~~~~~~~~~~~~~\n\n"
        append text ".. list-table::\n   :header-rows: 1\n\n   * - Figure\n"
        foreach corner $corners {
            append text "     - $corner\n"
            set fitted($corner) [samples::read_log \
                [file join $run spec model $corner command.log] $figures]
        }
        foreach figure $figures {
            append text "   * - $figure\n"
            foreach corner $corners {
                if {![dict exists $fitted($corner) $figure]} {
                    error "the model run at $corner prints no $figure"
                }
                append text "     - [dict get $fitted($corner) $figure]\n"
            }
        }
        append text "\n"
    }
} message]} {
    fail $message
}

set handle [open $out w]
fconfigure $handle -encoding utf-8
puts -nonewline $handle $text
close $handle
