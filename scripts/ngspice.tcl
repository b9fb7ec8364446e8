namespace eval ngspice {
    namespace export slurp spit startup
}

# FILES
proc ngspice::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ngspice::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SIMULATOR START-UP
# The .spiceinit of a run: one thread, the kit's compiled device models, then any more OSDI
# files given.
proc ngspice::startup {pdk_root {more {}}} {
    set text "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append text "osdi $pdk_root/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi\n"
    }
    foreach osdi $more {
        append text "osdi $osdi\n"
    }
    return $text
}
