namespace eval table {
    namespace export read
}

# READ A NUMBER TABLE
# A header line that must name exactly the expected columns, then rows of as many numbers.
# Returns the rows as lists. A missing file, another header, a short row or a field that is not a
# number is an error that names the file, what it holds and the line.
proc table::read {path what columns} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$what $path: header is \"[join $header]\", not \"[join $columns]\""
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$what $path: line $number has [llength $fields] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$what $path: line $number holds \"$field\", not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}
