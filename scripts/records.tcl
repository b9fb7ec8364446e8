# usage: tclsh scripts/records.tcl linearity|frequency|body FIT_RUN TABLE DATA_DIR
# Runs the Verilog-A model at each corner's fitted parameters (the model_fit bench's run folder
# FIT_RUN) over a long record, and writes the reStructuredText table TABLE and one data file a
# curve under DATA_DIR. Points outside the specification's limits are kept and marked.
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] records_lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {typical slow fast}
set full_scale [expr {4 * 0.5 * 2 / acos(-1.0)}]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

if {[llength $argv] != 4 || [lindex $argv 0] ni {linearity frequency body}} {
    fail "usage: tclsh scripts/records.tcl linearity|frequency|body FIT_RUN TABLE DATA_DIR"
}
lassign $argv kind fit_run table data_dir
set fit_run [file normalize $fit_run]
set data_dir [file normalize $data_dir]
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set osdi [file join $root build model channel.osdi]
if {![file readable $osdi]} {
    fail "$osdi is missing (make model)"
}
file mkdir $data_dir

# SIMULATOR START-UP
set init [ngspice::startup $env(PDK_ROOT) [list $osdi]]

# ONE MODEL RUN OVER A LIST OF POINTS
# Each point is a dict of freq, amp, rbody and cbody. Returns one dict a point with out_mean,
# sense_mean and error_pct.
proc run_points {corner name points} {
    global fit_run data_dir init root
    set fit_dir [file join $fit_run spec model_fit $corner]
    foreach file {header.spice kokra_fit.spice} {
        if {![file readable [file join $fit_dir $file]]} {
            fail "[file join $fit_dir $file] is missing: run the model_fit bench at $corner first"
        }
    }
    set case_dir [file join $data_dir runs $corner-$name]
    file mkdir $case_dir
    ngspice::spit [file join $case_dir .spiceinit] $init
    set deck [records::deck $points [file join $fit_dir header.spice] \
        [file join $fit_dir kokra_fit.spice] [file join $root benches channel_tb.spice]]
    ngspice::spit [file join $case_dir sweep.sp] $deck

    set here [pwd]
    cd $case_dir
    set status [catch {exec ngspice -b sweep.sp >& sweep.log} message]
    cd $here
    if {$status} {
        fail "ngspice failed at $corner on $name: see [file join $case_dir sweep.log]"
    }
    if {[catch {records::results [file join $case_dir points.dat] $points} results]} {
        fail "at $corner on $name: $results"
    }
    return $results
}

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set source "Written by `make records-$kind` (scripts/records.tcl) on $date. Every figure is from\
the Verilog-A model (model/channel.va) with the parameters that the model_fit bench fitted at\
each corner from the blocks: schematics, with the level shifter's extracted layout."

switch $kind {
    linearity {
        set frequencies {20e3 50e3 100e3}
        set amplitudes [records::spread 0.025 0.5 40 linear]
        set errors [dict create]
        set linearity [dict create]
        foreach corner $corners {
            foreach frequency $frequencies {
                set points {}
                foreach amp $amplitudes {
                    lappend points [dict create freq $frequency amp $amp rbody 820 cbody 1e-9]
                }
                set results [run_points $corner lin[expr {int($frequency / 1e3)}]k $points]
                set pairs {}
                set rows {}
                foreach amp $amplitudes result $results {
                    lappend pairs [list [expr {4 * [dict get $result sense_mean]}] [dict get $result out_mean]]
                    lappend rows [list [expr {100 * $amp / 0.5}] [dict get $result out_mean] \
                        [dict get $result error_pct]]
                    dict lappend errors $amp [dict get $result error_pct]
                }
                dict set linearity $corner $frequency [linearity::percent $pairs $full_scale]
                records::write_data [file join $data_dir linearity_${corner}_[expr {int($frequency)}].dat] \
                    "amplitude_pct out_mean_v error_pct" $rows
            }
        }
        set text [records::linearity_table $source $corners $frequencies $amplitudes $errors $linearity]
    }
    frequency {
        set frequencies [records::spread 10e3 200e3 21 log]
        set errors [dict create]
        foreach corner $corners {
            set points {}
            foreach frequency $frequencies {
                lappend points [dict create freq $frequency amp 0.5 rbody 820 cbody 1e-9]
            }
            set rows {}
            foreach frequency $frequencies result [run_points $corner frequency $points] {
                lappend rows [list $frequency [dict get $result error_pct]]
                dict lappend errors $frequency [dict get $result error_pct]
            }
            records::write_data [file join $data_dir frequency_$corner.dat] "frequency_hz error_pct" $rows
        }
        set text [records::frequency_table $source $corners $frequencies $errors]
    }
    body {
        set frequencies {20e3 50e3 100e3}
        set bodies {}
        foreach rbody {50 100 200 400 820} {
            foreach cbody {1e-10 2.2e-10 4.7e-10 1e-9} {
                lappend bodies [list $rbody $cbody]
            }
        }
        set errors [dict create]
        set sensed [dict create]
        foreach corner $corners {
            foreach frequency $frequencies {
                set points {}
                foreach body $bodies {
                    lassign $body rbody cbody
                    set amp [records::sensed_peak 800e-6 $rbody $cbody $frequency]
                    lappend points [dict create freq $frequency amp $amp rbody $rbody cbody $cbody]
                    dict set sensed $body $frequency $amp
                }
                set results [run_points $corner body[expr {int($frequency / 1e3)}]k $points]
                foreach body $bodies result $results {
                    dict lappend errors $body [dict get $result error_pct]
                }
            }
        }
        set text [records::body_table $source $corners $frequencies $bodies $sensed $errors]
    }
}

set handle [open $table w]
puts -nonewline $handle $text
close $handle
puts "records: wrote $table"
