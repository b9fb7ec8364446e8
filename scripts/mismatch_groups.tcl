source [file join [file dirname [info script]] netlist.tcl]

namespace eval groups {
    namespace export keep_only
}

# MISMATCH IN ONE GROUP
# Returns TEXT, a netlist of subcircuits, with mm_ok=0 added to every kit device (sg13_hv MOS,
# rppd, rhigh, cap_cmim) except those whose CELL:INSTANCE matches a glob in PATTERNS. Fails on a
# pattern that matches nothing, since a misspelt group would quietly measure no mismatch, and on
# a device that already sets mm_ok.
proc groups::keep_only {text patterns} {
    set kit {^(sg13_hv_nmos|sg13_hv_pmos|rppd|rhigh|cap_cmim)$}
    set cell ""
    set used [dict create]
    foreach pattern $patterns { dict set used $pattern 0 }
    set copy {}
    foreach line [netlist::logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            set cell [lindex $fields 1]
        } elseif {$keyword eq ".ends"} {
            set cell ""
        }
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[regexp $kit $field]} {
                set model $field
                break
            }
        }
        if {$cell eq "" || ![string match {[xX]*} $keyword] || $model eq ""} {
            lappend copy $line
            continue
        }
        if {[regexp -nocase {\mmm_ok\s*=} $line]} {
            error "[lindex $fields 0] in $cell already sets mm_ok"
        }
        set keep 0
        foreach pattern $patterns {
            if {[string match -nocase $pattern "$cell:[lindex $fields 0]"]} {
                set keep 1
                dict set used $pattern 1
            }
        }
        if {!$keep} {
            append line " mm_ok=0"
        }
        lappend copy $line
    }
    dict for {pattern count} $used {
        if {!$count} {
            error "no device matches $pattern"
        }
    }
    return [join $copy \n]
}
