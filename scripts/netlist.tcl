namespace eval netlist {
    namespace export break_gates
}

# JOIN CONTINUATION LINES
proc netlist::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# MOVE GATES TO A NEW NET
# Copies subcircuit CELL as CELL_loopbreak with two more ports, NET and NEW_NET, and moves the
# gate of every MOS device on NET to NEW_NET. Drains, sources, bodies and every other device on
# NET stay where they were. Returns the copy's text; fails where CELL is missing or no gate
# sits on NET.
proc netlist::break_gates {text cell net new_net} {
    set copy {}
    set inside 0
    set found 0
    set moved 0
    foreach line [logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $fields 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $fields 2 end]
                foreach port [list $net $new_net] {
                    if {$port in $ports} {
                        error "$cell already has a port $port"
                    }
                }
                lappend copy ".subckt ${cell}_loopbreak [join $ports] $net $new_net"
            }
            continue
        }
        if {$keyword eq ".ends"} {
            lappend copy ".ends ${cell}_loopbreak"
            set inside 0
            continue
        }
        # a MOS line: name d g s b model ..., the model naming an nmos or pmos
        if {[regexp -nocase {^[mx]} $keyword] && [llength $fields] >= 6
                && [regexp -nocase {^sg13_(hv|lv)_(n|p)mos$} [lindex $fields 5]]
                && [lindex $fields 2] eq $net} {
            lset fields 2 $new_net
            incr moved
            lappend copy [join $fields]
            continue
        }
        lappend copy $line
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    if {$moved == 0} {
        error "no MOS gate of $cell sits on net $net"
    }
    return "[join $copy \n]\n"
}
