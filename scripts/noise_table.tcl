# usage: tclsh scripts/noise_table.tcl OUT.rst RUN_DIR ...
# Each RUN_DIR is the --out folder of `signoff sim benches/datasheet.toml noise` at one corner,
# named after the corner.
source [file join [file dirname [info script]] samples.tcl]

namespace eval noise {
    namespace export figures netlists read_run table
    variable states {a "sel high" b "sel low"}
    variable figures {
        rppd_noise_ratio rhigh_noise_ratio
        noise_50k_nv_a noise_rms_uv_a gain_1k_a
        noise_50k_nv_b noise_rms_uv_b gain_1k_b
    }
}

# FIGURES OF ONE RUN
# A noise figure of zero or less, or a gain whose sign does not match its state, is an error.
proc noise::figures {path} {
    variable figures
    set found [samples::read_log $path $figures]
    foreach name [dict keys $found] {
        if {[string match noise_* $name] && [dict get $found $name] <= 0} {
            error "log $path: $name is [dict get $found $name], not above zero"
        }
    }
    if {[dict get $found gain_1k_a] <= 0 || [dict get $found gain_1k_b] >= 0} {
        error "log $path: gains [dict get $found gain_1k_a] and [dict get $found gain_1k_b]\
            do not change sign with the state"
    }
    return $found
}

# NETLISTS OF ONE RUN
# signoff heads each cell of cells.spice with a comment line, which names an extracted cell as
# such. Returns the extracted cells and the schematic ones.
proc noise::netlists {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set extracted {}
    set schematic {}
    foreach line [split $text \n] {
        if {[regexp {^\* (\w+), extracted} $line -> cell]} {
            lappend extracted $cell
        } elseif {[regexp {^\* (\w+)$} $line -> cell]} {
            lappend schematic $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "netlist $path names no cell"
    }
    return [list [lsort $extracted] [lsort $schematic]]
}

# ONE CORNER
proc noise::read_run {run} {
    set corner [file tail [file normalize $run]]
    set folder [file join $run spec noise $corner]
    set deck [file join $folder run.sp]
    if {![file readable $deck]} {
        error "deck $deck is missing"
    }
    set handle [open $deck r]
    set first [gets $handle]
    close $handle
    if {![regexp {^\* run at (.+)$} $first -> conditions]} {
        error "deck $deck: first line is \"$first\""
    }
    return [dict create corner $corner conditions $conditions \
        netlists [netlists [file join $folder cells.spice]] \
        figures [figures [file join $folder run.log]]]
}

# LINES OF AT MOST WIDTH CHARACTERS
proc noise::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line eq ""} {
            set line $word
        } elseif {[string length "$line $word"] <= $width} {
            append line " " $word
        } else {
            lappend lines $line
            set line $word
        }
    }
    lappend lines $line
    return $lines
}

# RST TEXT
proc noise::table {runs date} {
    variable states
    set netlists [dict get [lindex $runs 0] netlists]
    foreach run $runs {
        if {[dict get $run netlists] ne $netlists} {
            error "corners [dict get [lindex $runs 0] corner] and [dict get $run corner]\
                ran different netlists"
        }
    }
    lassign $netlists extracted schematic
    if {[llength $extracted] == 0} {
        set source "The channel is simulated from its schematics, every cell included."
    } else {
        set source "The channel is simulated from its schematics with the extracted netlist of\
            [join $extracted {, }] in place of its schematic."
    }

    set ratios {}
    foreach run $runs {
        lappend ratios [dict get $run figures rppd_noise_ratio] [dict get $run figures rhigh_noise_ratio]
    }
    set least [tcl::mathfunc::min {*}$ratios]
    set greatest [tcl::mathfunc::max {*}$ratios]
    if {$least >= 0.9} {
        set resistors [format "The kit's rppd and rhigh resistors make their thermal noise in\
            .noise. A lone strip of each, sized as in the channel, gives %.3f to %.3f times 4kTR at\
            50 kHz at every corner." $least $greatest]
    } else {
        set resistors [format "A kit resistor makes only %.3f times 4kTR in .noise at 50 kHz, so\
            the figures below miss part of the resistor noise." $least]
    }

    set lines {}
    lappend lines ".. Written by make noise (scripts/noise_table.tcl) from signoff sim runs on $date."
    lappend lines "   Do not edit by hand."
    lappend lines ""
    lappend lines "Input-referred noise estimate"
    lappend lines "============================="
    lappend lines ""
    foreach paragraph [list \
        "These figures are an estimate. ngspice has no periodic noise analysis, so the noise\
            bench (benches/noise.sp) runs .noise about the operating point of each static state of\
            the select lines, with a DC differential input of +0.25 V (sel high) and -0.25 V (sel\
            low) about 1.0 V. In operation the mux and the exchange switch at every zero crossing\
            and move noise between bands, which a static analysis cannot show." \
        "$source The figures were made by ``make noise``, which runs ``signoff sim\
            benches/datasheet.toml noise --corner CORNER`` at each corner." \
        "The inputs are driven from an ideal source, so no source noise is included. The output is\
            loaded with the chip's RC low-pass (100 kohm rhigh, 100 pF cap_cmim). The density is\
            referred to the differential input from out at 50 kHz. The rms is the noise at the\
            filter node integrated from 100 Hz to 100 MHz and divided by the channel's gain of 4,\
            and it holds the filter's own kT/C (6.4 uV at the filter node at 27 C, 1.6 uV at the\
            input)." \
        $resistors] {
        lappend lines {*}[wrap [regsub -all {\s+} $paragraph " "] 100] ""
    }

    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Corner"
    lappend lines "     - State"
    lappend lines "     - Density at 50 kHz (nV/sqrt(Hz))"
    lappend lines "     - rms, 100 Hz to 100 MHz (uV)"
    lappend lines "     - Gain at 1 kHz"
    foreach run $runs {
        dict for {state name} $states {
            lappend lines "   * - [dict get $run corner] ([dict get $run conditions])"
            lappend lines "     - $name"
            lappend lines [format "     - %.1f" [dict get $run figures noise_50k_nv_$state]]
            lappend lines [format "     - %.2f" [dict get $run figures noise_rms_uv_$state]]
            lappend lines [format "     - %.4f" [dict get $run figures gain_1k_$state]]
        }
    }
    lappend lines ""
    lappend lines "Resistor check, noise power of a lone strip over 4kTR at 50 kHz:"
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Corner"
    lappend lines "     - rppd"
    lappend lines "     - rhigh"
    foreach run $runs {
        lappend lines "   * - [dict get $run corner]"
        lappend lines [format "     - %.3f" [dict get $run figures rppd_noise_ratio]]
        lappend lines [format "     - %.3f" [dict get $run figures rhigh_noise_ratio]]
    }
    return [join $lines \n]\n
}

# MAIN
proc noise::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: noise_table.tcl OUT.rst RUN_DIR ..."
    }
    set runs {}
    foreach run [lrange $arguments 1 end] {
        lappend runs [read_run $run]
    }
    set text [table $runs [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
    set out [lindex $arguments 0]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $::argv} message]} {
        puts stderr "noise_table: $message"
        exit 1
    }
}
