# Fits the Verilog-A channel model from block runs at one corner, runs the model and the
# transistor channel on the rectify stimulus, and prints agreement_pct with the fitted figures.
# With the argument "fit" it prints the fitted figures alone.
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
namespace import ngspice::slurp ngspice::spit

set fit_only [expr {[lindex $argv 0] eq "fit"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$fit_only)} {
    puts stderr "model: usage: tclsh scripts/model.tcl ?fit?"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
set osdi [file join $root build model channel.osdi]
set full_scale [expr {4 * 0.5 * 2 / acos(-1.0)}]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![file readable $osdi]} {
    fail "$osdi is missing (make model)"
}
set run_dir $env(SIGNOFF_DIR)

# SIMULATOR START-UP
set init [ngspice::startup $env(PDK_ROOT) [list $osdi]]

# DECKS
# A bench deck with the corner and the cells after its title, its own includes made absolute,
# and the lines in drop left out.
proc deck {template includes {drop {}} {tail {}}} {
    global root env
    set lines [split [string trimright [slurp [file join $root benches $template]]] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        fail "benches/$template does not end with .end"
    }
    set text [lindex $lines 0]\n
    append text ".include $env(SIGNOFF_HEADER)\n"
    foreach include $includes {
        append text ".include $include\n"
    }
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {$path in $drop} {
                continue
            }
            set line ".include [file join $root $path]"
        }
        append text $line\n
    }
    append text $tail
    append text ".end\n"
    return $text
}

proc simulate {name text} {
    global run_dir init
    set case_dir [file join $run_dir $name]
    file mkdir $case_dir
    spit [file join $case_dir .spiceinit] $init
    spit [file join $case_dir $name.sp] $text
    set here [pwd]
    cd $case_dir
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set log [file join $case_dir $name.log]
    if {$status} {
        fail "ngspice failed on $name: see $log"
    }
    if {[regexp -line -nocase {^\s*(error|fatal).*$} [slurp $log] line]} {
        fail "ngspice reported \"[string trim $line]\" on $name"
    }
    return $case_dir
}

set cells [list $env(SIGNOFF_NETLIST) [file join $root spice gain_stage.spice]]

# GAIN STAGE AND LEVEL SHIFTER
set blocks_dir [simulate blocks [deck model_blocks.sp $cells]]
if {[catch {
    set high [expr {0.5 * $env(SIGNOFF_VDD)}]
    foreach state {a b} {
        set dc [fit::columns [file join $blocks_dir dc_$state.dat] "DC table" \
            {v-sweep gain_out shifter_in shifter_out v(sel)}]
        set ac [fit::columns [file join $blocks_dir ac_$state.dat] "AC table" \
            {frequency gain_mag shifter_mag}]
        foreach level [dict get $dc v(sel)] {
            if {($state eq "a") != ($level > $high)} {
                error "sel is at $level V in state $state"
            }
        }
        set sweep [dict get $dc v-sweep]
        set gain_line [fit::line $sweep [dict get $dc gain_out] -0.65 0.65]
        set gain($state) [expr {abs([lindex $gain_line 0])}]
        # The gain is the slope over the whole range. The offset is taken below 0.1 V, where it
        # weighs most against the signal: the transfer bows by about 0.2 mV input-referred.
        set shifter_in [dict get $dc shifter_in]
        set shifter_out [dict get $dc shifter_out]
        set shifter_gain($state) [lindex [fit::line $shifter_in $shifter_out 0.02 1.3] 0]
        set offset($state) [fit::offset $shifter_in $shifter_out $shifter_gain($state) 0.01 0.1]
        set fine [fit::columns [file join $blocks_dir floor_$state.dat] "floor table" \
            {v-sweep shifter_in shifter_out}]
        set floor($state) 1e9
        foreach x [dict get $fine shifter_in] y [dict get $fine shifter_out] {
            if {$x <= -0.005 && $y < $floor($state)} {
                set floor($state) $y
            }
        }
        if {$floor($state) == 1e9} {
            error "the floor table in state $state does not reach a - b = -5 mV"
        }
        set knee($state) [fit::knee [dict get $fine shifter_in] [dict get $fine shifter_out] \
            $shifter_gain($state) $offset($state) $floor($state) -0.02 0.02]
        set gain_corner($state) [fit::corner_frequency [dict get $ac frequency] [dict get $ac gain_mag]]
        set shifter_corner($state) [fit::corner_frequency [dict get $ac frequency] [dict get $ac shifter_mag]]
    }
} message]} {
    fail "gain stage and level shifter: $message"
}
set ad [expr {0.5 * ($gain(a) + $gain(b))}]
set fg [expr {0.5 * ($gain_corner(a) + $gain_corner(b))}]
set gls [expr {0.5 * ($shifter_gain(a) + $shifter_gain(b))}]
set vfloor [expr {0.5 * ($floor(a) + $floor(b))}]
set knee_width [expr {0.5 * ($knee(a) + $knee(b))}]
set fls [expr {0.5 * ($shifter_corner(a) + $shifter_corner(b))}]

# COMPARATOR
set comparator_dir [simulate comparator [deck model_comparator.sp [list $env(SIGNOFF_NETLIST)]]]
if {[catch {
    set transfer [fit::columns [file join $comparator_dir ramp.dat] "ramp table" {time v(d) sign}]
    set vc [fit::crossing [dict get $transfer v(d)] [dict get $transfer sign] 0.0]
    set wc [fit::width [dict get $transfer v(d)] [dict get $transfer sign]]
    set steps [fit::columns [file join $comparator_dir steps.dat] "step table" {time v(d) sign}]
    set times [dict get $steps time]
    set signs [dict get $steps sign]
    set starts [fit::read_meas [file join $comparator_dir comparator.log] {rise_start fall_start}]
    set rise [fit::step_delay $times $signs [dict get $starts rise_start] 1]
    set fall [fit::step_delay $times $signs [dict get $starts fall_start] -1]
    set tc [fit::lag [expr {0.5 * ($rise + $fall)}]]
} message]} {
    fail "comparator: $message"
}

# MODEL CARD
# The channel's ports and name, so that the rectify deck takes it in place of the transistors.
set card "* Fitted at corner $env(SIGNOFF_CORNER) by scripts/model.tcl\n"
append card ".subckt channel vdd vss inp inn out\n"
append card "nchannel vdd vss inp inn out kokra_fit\n"
append card ".ends channel\n"
append card [format ".model kokra_fit kokra_channel ad=%.7g fg=%.5g vc=%.5g wc=%.5g tc=%.5g\n" \
    $ad $fg $vc $wc $tc]
append card [format "+ gls=%.7g vosa=%.5g vosb=%.5g vfloor=%.5g knee=%.5g fls=%.5g\n" \
    $gls $offset(a) $offset(b) $vfloor $knee_width $fls]
set card_path [file join $run_dir kokra_fit.spice]
spit $card_path $card

# FITTED FIGURES
puts [format "fit_ad = %.6f" $ad]
puts [format "fit_fg_mhz = %.3f" [expr {$fg / 1e6}]]
puts [format "fit_vc_mv = %.4f" [expr {$vc * 1e3}]]
puts [format "fit_wc_uv = %.3f" [expr {$wc * 1e6}]]
puts [format "fit_tc_ns = %.3f" [expr {$tc * 1e9}]]
puts [format "fit_gls = %.6f" $gls]
puts [format "fit_vosa_mv = %.4f" [expr {$offset(a) * 1e3}]]
puts [format "fit_vosb_mv = %.4f" [expr {$offset(b) * 1e3}]]
puts [format "fit_floor_mv = %.3f" [expr {$vfloor * 1e3}]]
puts [format "fit_knee_mv = %.3f" [expr {$knee_width * 1e3}]]
puts [format "fit_fls_mhz = %.3f" [expr {$fls / 1e6}]]
if {$fit_only} {
    exit 0
}

# CHANNEL: TRANSISTORS AND MODEL, 0.5 V PEAK AT 50 KHZ
# The model's sign turns within a few uV, and at the bench's reltol its mean output moves by
# 0.02 % with the timestep, so the model alone runs at reltol 1e-6.
set stimulus ".param freq=50e3 amp=0.5\n"
# The probes of the swap and the exchange read the transistors' inner nodes, so both runs leave
# them out.
set probes {benches/swap_offset.spice benches/exchange_paths.spice}
set transistor_dir [simulate transistors [deck rectify.sp $cells $probes $stimulus]]
set model_dir [simulate model [deck rectify.sp [list $card_path] \
    [concat {spice/gain_stage.spice spice/channel.spice} $probes] "$stimulus.options reltol=1e-6\n"]]
set figures {out_mean mean_error_pct}
if {[catch {
    set transistors [fit::read_meas [file join $transistor_dir transistors.log] $figures]
    set model [fit::read_meas [file join $model_dir model.log] $figures]
    set agreement [fit::agreement [dict get $model out_mean] [dict get $transistors out_mean] \
        $full_scale]
} message]} {
    fail $message
}

puts [format "transistor_mean_v = %.6f" [dict get $transistors out_mean]]
puts [format "model_mean_v = %.6f" [dict get $model out_mean]]
puts [format "transistor_error_pct = %.4f" [dict get $transistors mean_error_pct]]
puts [format "model_error_pct = %.4f" [dict get $model mean_error_pct]]
puts [format "agreement_pct = %.4f" $agreement]
