namespace eval samples {
    namespace export read_log summary
}

# FIGURES OF ONE RUN
# Reads the "name = number" lines that a deck echoes into its log and returns the named
# figures as a dict. A figure that is missing, printed twice or not a number is an error.
proc samples::read_log {path figures} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $figures} {
            continue
        }
        if {[dict exists $found $name]} {
            error "log $path prints $name twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "log $path: $name is \"$value\", not a number"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "log $path has no $name"
        }
    }
    return $found
}

# MEAN AND SIGMA OVER RUNS
# Returns a dict of figure -> {mean sigma}, sigma with n - 1. Needs two runs or more.
proc samples::summary {paths figures} {
    if {[llength $paths] < 2} {
        error "[llength $paths] runs, two or more are needed"
    }
    set values [dict create]
    foreach path $paths {
        dict for {name value} [read_log $path $figures] {
            dict lappend values $name $value
        }
    }
    set result [dict create]
    foreach name $figures {
        set list [dict get $values $name]
        set count [llength $list]
        set sum 0.0
        foreach value $list { set sum [expr {$sum + $value}] }
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach value $list { set squares [expr {$squares + ($value - $mean) ** 2}] }
        dict set result $name [list $mean [expr {sqrt($squares / ($count - 1))}]]
    }
    return $result
}
