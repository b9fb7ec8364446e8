namespace eval report {
    namespace export read
}

# ROWS OF A SIGN-OFF TABLE
# Reads the Markdown table that `signoff sim` writes (spec/table.md) and returns one list per
# row: about, limit, worst, unit, where, status. A missing file, another header, a row with a
# different number of cells or a worst figure that is not a number (unless the row was not
# measured) is an error.
proc report::read {path} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle

    set expected {Row Limit Worst Unit Where Least Greatest Status}
    if {[cells [lindex $lines 0]] ne $expected} {
        error "table $path: header is \"[lindex $lines 0]\""
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [cells $line]
        if {[llength $fields] != [llength $expected]} {
            error "table $path: line $number has [llength $fields] cells"
        }
        lassign $fields about limit worst unit where least greatest status
        if {![string is double -strict $worst] && ![string match "not measured*" $status]} {
            error "table $path: line $number has worst \"$worst\""
        }
        lappend rows [list $about $limit $worst $unit $where $status]
    }
    if {[llength $rows] == 0} {
        error "table $path has no rows"
    }
    return $rows
}

proc report::cells {line} {
    set line [string trim $line]
    if {![string match |*| $line]} {
        return {}
    }
    set fields {}
    foreach field [split [string range $line 1 end-1] |] {
        lappend fields [string trim $field]
    }
    return $fields
}
