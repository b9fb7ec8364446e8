# GROUP LS_PAIRS: INPUT PAIRS, DEGENERATION, TAILS AND THEIR SWITCHES

# GEOMETRY HELPERS

proc pairs_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc pairs_rect {layer x1 y1 x2 y2} {
    set left [pairs_snap [expr {min($x1, $x2)}]]
    set right [pairs_snap [expr {max($x1, $x2)}]]
    set bottom [pairs_snap [expr {min($y1, $y2)}]]
    set top [pairs_snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# horizontal and vertical wires on their centre lines
proc pairs_across {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    pairs_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pairs_upright {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    pairs_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Cut of 0.2 um with 0.4 um landing pads on both metals
proc pairs_via {cut lower upper x y} {
    pairs_rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pairs_rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pairs_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pairs_via1 {x y} {
    pairs_via via1 m1 m2 $x $y
}

proc pairs_via2 {x y} {
    pairs_via via2 m2 m3 $x $y
}

# Metal3 tracks are collected first and drawn at the end, each spanning
# the via2 points registered on it.
proc pairs_tap {y x {width 0.5}} {
    global pairs_tracks
    lappend pairs_tracks([list $y $width]) $x
}

proc pairs_draw_tracks {} {
    global pairs_tracks
    foreach key [array names pairs_tracks] {
        lassign $key y width
        set xlist [lsort -real -unique $pairs_tracks($key)]
        pairs_across m3 $y [expr {[lindex $xlist 0] - 0.3}] [expr {[lindex $xlist end] + 0.3}] $width
        foreach x $xlist {
            pairs_via2 $x $y
        }
    }
}

proc pairs_pin {name x edge} {
    global pairs_top
    if {$edge eq "bottom"} {
        pairs_rect m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.5
    } else {
        pairs_rect m2 [expr {$x - 0.5}] [expr {$pairs_top - 1.5}] [expr {$x + 0.5}] $pairs_top
    }
    label $name c m2
    select area label
    port make
    select clear
}

# DEVICES

# Places a kit device with its boundary's lower left corner at x y
proc pairs_place {device name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
}

# Diffusion column k and gate k of a kit MOS with both gate contact rows
proc pairs_column {x length k} {
    return [expr {$x + 0.51 + $k * ($length + 0.38)}]
}

proc pairs_gate {x length k} {
    return [expr {$x + 0.51 + ($k + 0.5) * ($length + 0.38)}]
}

proc pairs_pad_row {y width side} {
    if {$side eq "bottom"} {
        return [expr {$y + 0.37}]
    }
    return [expr {$y + $width + 0.81}]
}

# Joins the gate pads of gates first to last on one contact row
proc pairs_gate_bridge {x y width length first last side} {
    set row [pairs_pad_row $y $width $side]
    pairs_across m1 $row [pairs_gate $x $length $first] [pairs_gate $x $length $last] 0.21
}

# Ties an end gate to the neighbouring diffusion column, making it a
# dummy. The joint stays short to keep clear of the guard ring's wide
# metal spacing.
proc pairs_dummy_gate {x y width length gate column side} {
    set column_x [pairs_column $x $length $column]
    if {$column_x < [pairs_gate $x $length $gate]} {
        set outer [expr {$column_x - 0.15}]
        set inner [expr {$column_x + 0.55}]
    } else {
        set outer [expr {$column_x + 0.15}]
        set inner [expr {$column_x - 0.55}]
    }
    if {$side eq "bottom"} {
        pairs_rect m1 $outer [expr {$y + 0.265}] $inner [expr {$y + 0.70}]
    } else {
        pairs_rect m1 $outer [expr {$y + $width + 0.48}] $inner [expr {$y + $width + 0.915}]
    }
}

# Short gates leave metal2 pads under the minimum area; each pad gets a
# tab out towards the guard ring.
proc pairs_pad_tabs {x y width length fingers} {
    for {set k 0} {$k < $fingers} {incr k} {
        set gate_x [pairs_gate $x $length $k]
        pairs_upright m2 $gate_x [expr {$y - 0.2}] [expr {$y + 0.515}] 0.28
        pairs_upright m2 $gate_x [expr {$y + $width + 0.665}] [expr {$y + $width + 1.38}] 0.28
    }
}

# Metal2 from a gate pad out of the guard ring to a metal3 track, or
# further to end_y
proc pairs_gate_stub {x y width length gate side track_y stub_width {end_y ""}} {
    set gate_x [pairs_gate $x $length $gate]
    set row [pairs_pad_row $y $width $side]
    if {$end_y eq ""} {
        set end_y $track_y
    }
    if {$side eq "bottom"} {
        pairs_upright m2 $gate_x $end_y [expr {$row + 0.08}] $stub_width
    } else {
        pairs_upright m2 $gate_x [expr {$row - 0.08}] $end_y $stub_width
    }
    pairs_tap $track_y $gate_x
    return $gate_x
}

# Ties a guard ring to a via1 0.6 um outside it, in direction side
proc pairs_ring_tap {x y side} {
    switch $side {
        left {
            pairs_rect m1 [expr {$x - 0.8}] [expr {$y - 0.2}] [expr {$x + 0.08}] [expr {$y + 0.2}]
            pairs_via1 [expr {$x - 0.6}] $y
            return [list [expr {$x - 0.6}] $y]
        }
        right {
            pairs_rect m1 [expr {$x - 0.08}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
            pairs_via1 [expr {$x + 0.6}] $y
            return [list [expr {$x + 0.6}] $y]
        }
        up {
            pairs_rect m1 [expr {$x - 0.2}] [expr {$y - 0.08}] [expr {$x + 0.2}] [expr {$y + 0.8}]
            pairs_via1 $x [expr {$y + 0.6}]
            return [list $x [expr {$y + 0.6}]]
        }
    }
}

# Metal1 across the gap between two guard rings that face each other
proc pairs_ring_bridge {left_edge right_edge y} {
    pairs_rect m1 [expr {$left_edge - 0.08}] [expr {$y - 0.2}] [expr {$right_edge + 0.08}] [expr {$y + 0.2}]
}

# FLOORPLAN

proc pairs_floorplan {} {
    global pairs_top pairs_width pairs_riser pairs_row pairs_channel pairs_tracks
    array unset pairs_tracks
    set pairs_width 265.0

    # risers in the left band, in the gaps between input halves and at the right edge
    array set pairs_riser {
        foldx 1.0 foldy 2.6 gap 4.2 gbp 5.8 s1 7.4 s2 9.0 t1 10.6 t2 12.2
        a 51.04 b 52.84 e3 91.28 e4 93.08 g3 131.32 g4 133.12 fb 113.5
        s3 262.5 s4 264.0
    }

    # lower edges of the device rows
    array set pairs_row {
        nmos 8.0 bottom 27.0 top 84.5 switch 139.5 tail 161.38
    }

    # metal3 channels beside the rows
    array set pairs_channel {
        gap 3.0 gbp 4.0 gan 5.0 gbn 6.0
        s1 21.0 s2 22.0 s3 23.0 s4 24.0
        a 79.5 b 80.7 g3 81.9 g4 83.1
        switch_gap 137.0 switch_gbp 138.0
    }

    set pairs_top [expr {$pairs_row(tail) + 51.18 + 2.5}]
}

# INPUT PAIRS

# Track heights over both rows of input halves, from the row's lower edge
proc pairs_quad_track {net} {
    array set offset {s1 6 s2 11 s3 16 s4 21 foldx 26 foldy 31 e3 36 e4 41}
    return $offset($net)
}

# One half of an input device: eight fingers in its own well tied to the
# source. Returns the x of its gate stub. The half has no dummy fingers:
# with 4 um gates two more would put the middle of the well 22 um from the
# ring, over the 20 um of LU.a. Every half has the same edges, so the edge
# effects are common to all four devices.
proc pairs_half {name x y source drain gate side} {
    global pairs_channel
    set width 50.0
    set length 4.0
    set fingers 8
    set right [expr {$x + $fingers * ($length + 0.38) + 1.02}]
    pairs_place sg13_hv_pmos $name $x $y w $width l $length nf $fingers guard 1 conn_gates 0

    # source and drain columns
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2} {
            set net $drain
        } else {
            set net $source
        }
        pairs_tap [expr {$y + [pairs_quad_track $net]}] [pairs_column $x $length $k] 1.0
    }

    # well tie
    pairs_rect m1 $x [expr {$y + 2.8}] [pairs_column $x $length 0] [expr {$y + 3.2}]
    pairs_rect m1 [pairs_column $x $length $fingers] [expr {$y + 2.8}] $right [expr {$y + 3.2}]

    # gates
    pairs_gate_bridge $x $y $width $length 0 [expr {$fingers - 1}] $side

    # the upper row leaves from gate 3 and the lower row from gate 4, so
    # that stubs of halves stacked in one column do not meet
    if {$side eq "bottom"} {
        set stub_gate 3
    } else {
        set stub_gate 4
    }
    return [pairs_gate_stub $x $y $width $length $stub_gate $side $pairs_channel($gate) 0.6]
}

proc pairs_input_quads {} {
    global pairs_row pairs_riser pairs_channel
    set halves {14.0 54.06 94.12 134.18}
    set bottom $pairs_row(bottom)
    set top $pairs_row(top)

    # common centroid quads, upper row A B and lower row B A
    pairs_half xm1a [lindex $halves 0] $top s1 foldx a bottom
    pairs_half xm2a [lindex $halves 1] $top s2 foldy b bottom
    pairs_half xm2b [lindex $halves 0] $bottom s2 foldy b top
    pairs_half xm1b [lindex $halves 1] $bottom s1 foldx a top
    pairs_half xm3a [lindex $halves 2] $top s3 e3 g3 bottom
    pairs_half xm4a [lindex $halves 3] $top s4 e4 g4 bottom
    pairs_half xm4b [lindex $halves 2] $bottom s4 e4 g4 top
    pairs_half xm3b [lindex $halves 3] $bottom s3 e3 g3 top

    # gate risers
    foreach net {a b g3 g4} {
        pairs_tap $pairs_channel($net) $pairs_riser($net)
    }

    # source and drain risers
    foreach net {s1 s2 s3 s4 foldx foldy e3 e4} {
        foreach y [list $bottom $top] {
            pairs_tap [expr {$y + [pairs_quad_track $net]}] $pairs_riser($net) 1.0
        }
    }
}

# DEGENERATION RESISTORS

proc pairs_strip {x k} {
    return [expr {$x + 1.41 + 2.18 * $k}]
}

# Ten strips D A B B A A B B A D. RS1 runs up strip 1, down 4, up 5 and
# down 8; RS2 runs up 2, down 3, up 6 and down 7.
proc pairs_resistors {x y} {
    global pairs_channel pairs_riser
    pairs_place rppd xrs $x $y w 1.7 l 89.5 nx 10 bar 0 guard 1 vias 0
    set width 22.44
    set bottom [expr {$y + 0.71}]
    set top [expr {$y + 90.77}]

    # Magic writes rppd without its implant block, so it goes in as a mask
    # hint on the parent cell. Hint values follow the current units.
    set saved_units [units]
    units microns
    property MASKHINTS_EXTBLOCK [join [list [expr {$x + 0.38}] [expr {$y + 0.38}] \
        [expr {$x + 22.06}] [expr {$y + 91.10}]] " "]
    units {*}$saved_units

    # joints on metal1 between neighbours
    foreach {first row} [list 2 $top 4 $bottom 6 $top] {
        pairs_across m1 $row [pairs_strip $x $first] [pairs_strip $x [expr {$first + 1}]] 0.2
    }

    # joints on metal2 over two strips
    foreach {first last row} [list 1 4 $top 5 8 $top 3 6 $bottom] {
        pairs_via1 [pairs_strip $x $first] $row
        pairs_via1 [pairs_strip $x $last] $row
        pairs_across m2 $row [pairs_strip $x $first] [pairs_strip $x $last] 0.4
    }

    # terminals down to the source channel
    foreach {strip net} {1 s1 8 s2 2 s3 7 s4} {
        set strip_x [pairs_strip $x $strip]
        pairs_via1 $strip_x $bottom
        pairs_upright m2 $strip_x $pairs_channel($net) $bottom 0.4
        pairs_tap $pairs_channel($net) $strip_x
        pairs_tap $pairs_channel($net) $pairs_riser($net)
    }

    # dummy strips and guard ring to vss
    foreach row [list $bottom $top] {
        pairs_across m1 $row $x [pairs_strip $x 0] 0.2
        pairs_across m1 $row [pairs_strip $x 9] [expr {$x + $width}] 0.2
    }
    set tap [pairs_ring_tap [expr {$x + $width}] [expr {$y + 2.0}] right]
    pairs_upright m2 [lindex $tap 0] 1.0 [lindex $tap 1] 0.4
    pairs_via2 [lindex $tap 0] 1.0
}

# TAILS AND BIAS MIRROR

# Eleven groups of two fingers around a shared source column. Each entry
# names the units of finger 0 and finger 1; D is a dummy on vdd.
proc pairs_tails {} {
    global pairs_row pairs_riser pairs_top
    set groups {
        {D T1} {T2 T3} {T4 B0} {T1 T2} {T3 T4} {B1 B2}
        {T4 T3} {T2 T1} {B3 T4} {T3 T2} {T1 D}
    }
    array set unit_net {T1 t1 T2 t2 T3 s3 T4 s4 B0 ibias B1 ncas B2 nfold B3 nout}
    array set track {ibias 5 ncas 10 nfold 15 nout 20 t1 25 t2 30 s3 35 s4 40}
    set y $pairs_row(tail)
    set width 50.0
    set length 10.0
    set pitch 22.48
    set vdd_y [expr {$y + 47.0}]
    set gate_y [expr {$y + 0.37}]

    # mirror outputs rise to their pins in the gaps between groups
    foreach {net gap} {ibias 2 ncas 4 nfold 5 nout 7} {
        set riser($net) [expr {14.0 + ($gap + 1) * $pitch - 0.35}]
    }
    foreach net {t1 t2 s3 s4} {
        set riser($net) $pairs_riser($net)
    }
    foreach net [array names track] {
        pairs_tap [expr {$y + $track($net)}] $riser($net) 1.0
    }

    for {set g 0} {$g < 11} {incr g} {
        set x [expr {14.0 + $g * $pitch}]
        pairs_place sg13_hv_pmos xtail$g $x $y w $width l $length nf 2 guard 1 conn_gates 0

        # source column and guard ring to vdd
        pairs_via2 [pairs_column $x $length 1] $vdd_y
        set tap [pairs_ring_tap [pairs_column $x $length 1] [expr {$y + 51.18}] up]
        pairs_via2 {*}$tap
        if {$g > 0} {
            pairs_ring_bridge [expr {$x - 0.7}] $x [expr {$y + 25.0}]
        }

        # drains by unit, dummies tied to vdd
        foreach finger {0 1} {
            set unit [lindex $groups $g $finger]
            set column [expr {2 * $finger}]
            set column_x [pairs_column $x $length $column]
            if {$unit eq "D"} {
                pairs_via2 $column_x $vdd_y
                pairs_dummy_gate $x $y $width $length $finger $column bottom
            } else {
                pairs_tap [expr {$y + $track($unit_net($unit))}] $column_x 1.0
                pairs_tap $gate_y [pairs_gate $x $length $finger] 0.4
            }
        }
    }

    # common gate on the lower contact row, joined to the diode's drain
    pairs_tap $gate_y $riser(ibias) 0.4
    foreach net {ibias ncas nfold nout} {
        set bottom [expr {$y + $track($net)}]
        if {$net eq "ibias"} {
            set bottom $gate_y
        }
        pairs_upright m2 $riser($net) $bottom $pairs_top 0.4
        pairs_pin $net $riser($net) top
    }
}

# EXCHANGE SWITCHES

# PMOS switches between the tail drains and the sources of the signal pair
proc pairs_source_switches {} {
    global pairs_row pairs_channel pairs_riser
    set y $pairs_row(switch)
    set width 20.0
    set length 0.5
    array set track {s1 4 s2 8 t1 12 t2 16}
    set x 14.0
    foreach {name drain source gate} {
        xst1a s1 t1 gap
        xst1b s2 t1 gbp
        xst2a s2 t2 gap
        xst2b s1 t2 gbp
    } {
        pairs_place sg13_hv_pmos $name $x $y w $width l $length nf 4 guard 1 conn_gates 0
        foreach column {0 2 4} {
            pairs_tap [expr {$y + $track($drain)}] [pairs_column $x $length $column] 0.6
        }
        foreach column {1 3} {
            pairs_tap [expr {$y + $track($source)}] [pairs_column $x $length $column] 0.6
        }
        pairs_gate_bridge $x $y $width $length 0 3 bottom
        pairs_pad_tabs $x $y $width $length 4
        pairs_gate_stub $x $y $width $length 0 bottom $pairs_channel(switch_$gate) 0.28

        # guard ring up to the tail row, which is on vdd
        pairs_rect m1 [expr {$x + 1.2}] [expr {$y + 21.1}] [expr {$x + 1.6}] [expr {$y + 21.96}]
        if {$x > 14.0} {
            pairs_ring_bridge [expr {$x - 0.7}] $x [expr {$y + 10.0}]
        }
        set x [expr {$x + 5.24}]
    }
    foreach net {s1 s2 t1 t2} {
        pairs_tap [expr {$y + $track($net)}] $pairs_riser($net) 0.6
    }
    foreach net {gap gbp} {
        pairs_tap $pairs_channel(switch_$net) $pairs_riser($net)
    }
}

# NMOS switches at the drains and gates of the feedback pair
proc pairs_nmos_switches {} {
    global pairs_row pairs_channel pairs_riser
    set y $pairs_row(nmos)
    set length 0.5

    # drain switches, two fingers each
    set width 10.0
    array set track {foldx 2.0 foldy 4.0 e3 6.5 e4 8.5}
    set first 62.0
    set x $first
    foreach {name drain source gate} {
        xsd3a foldy e3 gan
        xsd3b foldx e3 gbn
        xsd4a foldx e4 gan
        xsd4b foldy e4 gbn
    } {
        pairs_place sg13_hv_nmos $name $x $y w $width l $length nf 2 guard 1 conn_gates 0
        pairs_tap [expr {$y + $track($drain)}] [pairs_column $x $length 0] 0.6
        pairs_tap [expr {$y + $track($drain)}] [pairs_column $x $length 2] 0.6
        pairs_tap [expr {$y + $track($source)}] [pairs_column $x $length 1] 0.6
        pairs_gate_bridge $x $y $width $length 0 1 bottom
        pairs_pad_tabs $x $y $width $length 2
        if {$name in {xsd3a xsd3b}} {
            pairs_gate_stub $x $y $width $length 0 bottom $pairs_channel($gate) 0.28 0
            pairs_pin $gate [pairs_gate $x $length 0] bottom
        } else {
            pairs_gate_stub $x $y $width $length 0 bottom $pairs_channel($gate) 0.28
        }
        if {$x > $first} {
            pairs_ring_bridge [expr {$x - 0.7}] $x [expr {$y + 5.6}]
        }
        set right [expr {$x + 2.78}]
        set x [expr {$x + 3.48}]
    }
    foreach net {foldx foldy e3 e4} {
        pairs_tap [expr {$y + $track($net)}] $pairs_riser($net) 0.6
    }
    set tap [pairs_ring_tap $right [expr {$y + 2.0}] right]
    pairs_upright m2 [lindex $tap 0] 1.0 [lindex $tap 1] 0.4
    pairs_via2 [lindex $tap 0] 1.0

    # gate switches, one finger each, vss sources tied to the guard ring
    set width 4.0
    array set track {g3 1.2 g4 2.4 fb 3.6}
    set x 102.0
    foreach {name drain source gate} {
        xsg3a g3 fb gbp
        xsg3b g3 vss gap
        xsg4a g4 vss gbp
        xsg4b g4 fb gap
    } {
        pairs_place sg13_hv_nmos $name $x $y w $width l $length nf 1 guard 1
        pairs_tap [expr {$y + $track($drain)}] [pairs_column $x $length 0] 0.4
        if {$source eq "vss"} {
            pairs_rect m1 [pairs_column $x $length 1] [expr {$y + 2.0}] [expr {$x + 1.9}] [expr {$y + 2.4}]
        } else {
            pairs_tap [expr {$y + $track($source)}] [pairs_column $x $length 1] 0.4
        }
        pairs_pad_tabs $x $y $width $length 1
        pairs_gate_stub $x $y $width $length 0 bottom $pairs_channel($gate) 0.28
        if {$x > 102.0} {
            pairs_ring_bridge [expr {$x - 0.7}] $x [expr {$y + 2.6}]
        }
        set x [expr {$x + 2.6}]
    }
    foreach net {g3 g4 fb} {
        pairs_tap [expr {$y + $track($net)}] $pairs_riser($net) 0.4
    }
    foreach net {gap gbp} {
        pairs_tap $pairs_channel($net) $pairs_riser($net)
    }
    set tap [pairs_ring_tap 102.0 [expr {$y + 3.8}] left]
    pairs_upright m2 [lindex $tap 0] 1.0 [lindex $tap 1] 0.4
    pairs_via2 [lindex $tap 0] 1.0
}

# RISERS AND SUPPLIES

proc pairs_risers {} {
    global pairs_riser pairs_row pairs_channel
    set top_row $pairs_row(top)
    set switch_row $pairs_row(switch)
    set tail_row $pairs_row(tail)
    set nmos_row $pairs_row(nmos)

    array set span [list \
        foldx [list 0 [expr {$top_row + 26}]] \
        foldy [list 0 [expr {$top_row + 31}]] \
        gap [list 0 $pairs_channel(switch_gap)] \
        gbp [list 0 $pairs_channel(switch_gbp)] \
        s1 [list $pairs_channel(s1) [expr {$switch_row + 4}]] \
        s2 [list $pairs_channel(s2) [expr {$switch_row + 8}]] \
        t1 [list [expr {$switch_row + 12}] [expr {$tail_row + 25}]] \
        t2 [list [expr {$switch_row + 16}] [expr {$tail_row + 30}]] \
        a [list 0 $pairs_channel(a)] \
        b [list 0 $pairs_channel(b)] \
        e3 [list [expr {$nmos_row + 6.5}] [expr {$top_row + 36}]] \
        e4 [list [expr {$nmos_row + 8.5}] [expr {$top_row + 41}]] \
        g3 [list [expr {$nmos_row + 1.2}] $pairs_channel(g3)] \
        g4 [list [expr {$nmos_row + 2.4}] $pairs_channel(g4)] \
        fb [list 0 [expr {$nmos_row + 3.6}]] \
        s3 [list $pairs_channel(s3) [expr {$tail_row + 35}]] \
        s4 [list $pairs_channel(s4) [expr {$tail_row + 40}]] \
    ]
    foreach net [array names span] {
        pairs_upright m2 $pairs_riser($net) {*}$span($net) 0.5
    }
    foreach net {foldx foldy gap gbp a b fb} {
        pairs_pin $net $pairs_riser($net) bottom
    }
}

proc pairs_supplies {} {
    global pairs_top pairs_width pairs_row
    pairs_rect m3 0 0 $pairs_width 2.0
    label vss c m3
    pairs_rect m3 0 [expr {$pairs_row(tail) + 45.0}] $pairs_width $pairs_top
    label vdd c m3
    foreach x {20.0 140.0} {
        pairs_via2 $x 1.0
        pairs_pin vss $x bottom
    }

    # vdd pins stand on the guard ring taps of the outer tail groups
    foreach x {24.89 249.69} {
        pairs_upright m2 $x [expr {$pairs_row(tail) + 51.5}] $pairs_top 0.4
        pairs_pin vdd $x top
    }
}

# ENTRY

proc ls_draw_pairs {} {
    # start from an empty cell even when ls_pairs.mag is on disk
    if {[cellname list exists ls_pairs]} {
        cellname delete ls_pairs
    }
    cellname create ls_pairs
    load ls_pairs
    pairs_floorplan
    pairs_input_quads
    pairs_resistors 172.5 27.0
    pairs_tails
    pairs_source_switches
    pairs_nmos_switches
    pairs_risers
    pairs_draw_tracks
    pairs_supplies
}

# GROUP LS_FOLD: FOLD SINKS, CASCODES, LOADS AND THEIR SWITCHES

# GEOMETRY HELPERS

proc fold_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Single cut centred on x y, inside metals that the caller draws
proc fold_cut {via x y} {
    fold_paint $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via with 0.4 um squares of both metals, for landing off the device strips
proc fold_via {via x y} {
    switch $via {
        via1 {set metals {metal1 metal2}}
        via2 {set metals {metal2 metal3}}
    }
    foreach metal $metals {
        fold_paint $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    fold_cut $via $x $y
}

# Via1 and via2 stacked, from a Metal1 rail to a Metal3 strip
proc fold_stack {x y} {
    fold_via via1 $x $y
    fold_via via2 $x $y
}

# Metal2 lane, 0.2 um wide, long enough to cover the cuts at both ends
proc fold_lane {x y1 y2} {
    fold_paint metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.2}]
}

# Metal3 track, 0.4 um wide, from x1 to x2
proc fold_track {y x1 x2} {
    fold_paint metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# Via2 column down a 0.2 um device strip, from y1 to y2
proc fold_strip_via2 {x y1 y2} {
    fold_paint metal3 [expr {$x - 0.2}] [expr {$y1 - 0.05}] [expr {$x + 0.2}] [expr {$y2 + 0.05}]
    fold_paint via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Substrate tap ring on its centreline, 0.6 um of diffusion with one contact row.
# A narrower ring leaves a ThickGateOx sliver that fails TGO.f.
proc fold_tap_ring {x1 y1 x2 y2} {
    set sides [list \
        [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        fold_paint hvpsubdiff [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        fold_paint metal1 [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
    }
    foreach side $sides {
        lassign $side a b c d
        if {$a == $c} {
            set b [expr {$b + 0.5}]
            set d [expr {$d - 0.5}]
        }
        fold_paint hvpsubdiffcont [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}

# Metal2 pin 1 um square at a cell edge, over the end of a lane
proc fold_pin {name x edge} {
    global fold_plan
    if {$edge eq "top"} {
        set y1 [expr {$fold_plan(height) - 1.0}]
        set y2 $fold_plan(height)
    } else {
        set y1 0.0
        set y2 1.0
    }
    set x1 [expr {$x - 0.5}]
    set x2 [expr {$x + 0.5}]
    fold_paint metal2 $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}

# DEVICES

# The generator draws one cell per parameter set; every copy is then placed
# by its origin, which the generator keeps in the middle of the device.
proc fold_device {name device parameters x y {orientation 0}} {
    global fold_cells
    set key [list $device {*}$parameters]
    if {![info exists fold_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device fold_scratch {*}$parameters
        select cell fold_scratch
        set fold_cells($key) [instance list celldef]
        delete
    }
    box values 0 0 0 0
    getcell $fold_cells($key) $orientation child 0 0 parent $x $y
    identify $name
    select clear
}

# Ring centreline of a placed device with a guard ring
proc fold_ring {name} {
    select cell $name
    set ring [instance list abutment]
    select clear
    return $ring
}

# Rail for the guard rings of one row, tied to each ring at its two sides.
# The rail keeps 0.37 um off the rings, because a wide Metal1 that merged with
# a ring would need 0.22 um (M1.e) to the gate pads inside it. Below returns
# the rail's lower edge, above ties the ring tops to an existing rail at y.
# A rail below reaches the substrate spines at 21 um from the centre, or the
# outer rings where they stand further out.
proc fold_ring_rail {names where {y 0}} {
    global fold_plan
    set centre $fold_plan(centre)
    foreach name $names {
        lassign [fold_ring $name] x1 y1 x2 y2
        if {$where eq "below"} {
            set top [expr {$y1 - 0.45}]
            set bottom [expr {$top - 0.8}]
            set left [expr {min($centre - 21.3, $x1 - 0.3)}]
            set right [expr {max($centre + 21.3, $x2 + 0.3)}]
            fold_paint metal1 $left $bottom $right $top
            set from [expr {$top - 0.1}]
            set to [expr {$y1 + 0.08}]
        } else {
            set bottom $y
            set from [expr {$y2 - 0.08}]
            set to [expr {$y + 0.1}]
        }
        foreach x [list $x1 $x2] {
            fold_paint metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $to
        }
    }
    return $bottom
}

# Strip centre of finger edge k (0 at the left) of an nf finger device
proc fold_strip {l nf k} {
    return [expr {($k - $nf / 2.0) * ($l + 0.38)}]
}

# FLOORPLAN

proc fold_floorplan {} {
    global fold_plan
    array unset fold_plan

    # sink array: 22 units at 11.4 um, dummies at both ends
    set fold_plan(unit_pitch) 11.4
    set fold_plan(first_unit_x) 10.34
    set fold_plan(unit_y) 60.0
    set fold_plan(centre) [expr {$fold_plan(first_unit_x) + 10.5 * $fold_plan(unit_pitch)}]
    set fold_plan(width) [expr {2 * $fold_plan(centre)}]

    # rows above the array, by the centre of their gates
    set fold_plan(resistor_y) 120.6
    set fold_plan(switch_y) 130.0
    set fold_plan(cascode_y) 162.2
    set fold_plan(pcascode_y) 197.0
    set fold_plan(pswitch_y) 215.3
    set fold_plan(load_y) 233.0
    set fold_plan(height) 251.0
    set fold_plan(lane_top) [expr {$fold_plan(height) - 0.2}]

    # supply strips on Metal3
    set fold_plan(vss_top) 9.0
    set fold_plan(vdd_bottom) 243.0
}

# Unit order of the sink array from the left. X and Y are fingers of MSX and
# MSY, 4 and 8 are MB4 and MB8, D the dummies. The positions 1 to 20 of X add
# up to 94, as do those of Y, so MSX and MSY share one centroid. With nine
# fingers each it cannot fall on the centre, and sits 0.6 um left of it.
proc fold_sink_order {} {
    return [split "DXYXYYXYXY4X8XYXYXYYXD" ""]
}

proc fold_unit_x {index} {
    global fold_plan
    return [expr {$fold_plan(first_unit_x) + $index * $fold_plan(unit_pitch)}]
}

# SINK ARRAY

proc fold_draw_sinks {} {
    global fold_plan
    set y $fold_plan(unit_y)
    set active {w 110 l 10 nf 1 guard 0 topc 0 botc 1}
    set dummy {w 110 l 10 nf 1 guard 0 topc 1 botc 0}
    set strip [fold_strip 10 1 1]
    set order [fold_sink_order]
    set count(X) 0
    set count(Y) 0

    # units
    foreach kind $order index [lsearch -all $order *] {
        set x [fold_unit_x $index]
        switch $kind {
            X - Y {
                incr count($kind)
                fold_device MS${kind}_$count($kind) sg13_hv_nmos $active $x $y
            }
            4 - 8 {fold_device MB$kind sg13_hv_nmos $active $x $y}
            D {fold_device DUMMY_$index sg13_hv_nmos $dummy $x $y}
        }
    }

    # sources and dummies to the vss strip
    foreach kind $order index [lsearch -all $order *] {
        set x [fold_unit_x $index]
        fold_strip_via2 [expr {$x + $strip}] 6.0 8.5
        if {$kind eq "D"} {
            fold_strip_via2 [expr {$x - $strip}] 6.0 8.5
        }
    }

    # dummy gates tied to their own strips
    foreach index {0 21} {
        set x [fold_unit_x $index]
        fold_paint metal1 [expr {$x - 5.34}] [expr {$y + 54.7}] [expr {$x + 5.34}] [expr {$y + 55.23}]
    }

    # drain busses of MSX and MSY
    set fold_plan(kx_bus) [expr {$y + 48.3}]
    set fold_plan(ky_bus) [expr {$y + 50.3}]
    set first [expr {[fold_unit_x 1] - $strip}]
    set last [expr {[fold_unit_x 20] - $strip}]
    foreach bus {kx_bus ky_bus} {
        fold_paint metal3 [expr {$first - 0.3}] [expr {$fold_plan($bus) - 0.3}] \
            [expr {$last + 0.3}] [expr {$fold_plan($bus) + 0.3}]
    }
    foreach kind $order index [lsearch -all $order *] {
        set x [expr {[fold_unit_x $index] - $strip}]
        switch $kind {
            X {fold_cut via2 $x $fold_plan(kx_bus)}
            Y {fold_cut via2 $x $fold_plan(ky_bus)}
        }
    }

    # gate bar on nfold
    fold_paint metal2 [expr {[fold_unit_x 1] - 4.89}] 3.0 [expr {[fold_unit_x 20] + 4.89}] 4.85

    # lanes that leave the array upwards, on drain strips or between units
    set fold_plan(kx_lane) [expr {[fold_unit_x 8] - $strip}]
    set fold_plan(ky_lane) [expr {[fold_unit_x 14] - $strip}]
    set fold_plan(pcas_lane) [expr {[fold_unit_x 10] - $strip}]
    set fold_plan(pcas_riser) [expr {$fold_plan(centre) - 24.0}]
    set fold_plan(nref_lane) [expr {[fold_unit_x 12] - $strip}]
    set fold_plan(nfold_lane) [expr {[fold_unit_x 12] + $fold_plan(unit_pitch) / 2.0}]

    # substrate ring, tied to the vss strip and to the dummies
    set right [expr {$fold_plan(width) - 3.5}]
    set fold_plan(array_ring_top) [expr {$y + 56.7}]
    fold_tap_ring 3.5 1.8 $right $fold_plan(array_ring_top)
    fold_paint metal1 3.35 [expr {$y + 54.7}] [expr {[fold_unit_x 0] - 5.04}] [expr {$y + 55.23}]
    fold_paint metal1 [expr {[fold_unit_x 21] + 5.04}] [expr {$y + 54.7}] \
        [expr {$right + 0.15}] [expr {$y + 55.23}]
    foreach index {0 3 6 9 12 15 18 21} {
        fold_stack [fold_unit_x $index] 1.8
    }

    # substrate tie in every gap between units
    # The ring alone leaves the middle of the 110 um units over 20 um from a tie (LU.b). A
    # 0.3 um column keeps 0.21 um to both units (Act.b, pSD.d), so the 0.72 um gaps hold it
    # without moving a unit, and every unit sees the same edges. Each column runs into the
    # ring at the top, which ties it to vss.
    set bottom [expr {$y - 54.905}]
    set top [expr {$fold_plan(array_ring_top) - 0.3}]
    for {set index 0} {$index < 21} {incr index} {
        set x [expr {[fold_unit_x $index] + $fold_plan(unit_pitch) / 2.0}]
        fold_paint hvpsubdiff [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
        fold_paint hvpsubdiffcont [expr {$x - 0.08}] [expr {$bottom + 0.155}] \
            [expr {$x + 0.08}] [expr {$top - 0.4}]
        fold_paint metal1 [expr {$x - 0.08}] [expr {$bottom + 0.055}] [expr {$x + 0.08}] $top
    }
}

# NMOS SWITCHES, CASCODES AND BIAS

proc fold_draw_nswitches {} {
    global fold_plan
    set centre $fold_plan(centre)
    set y $fold_plan(switch_y)
    set strip [fold_strip 0.5 2 0]
    set names {SXA SXB SYA SYB}
    foreach name $names offset {-7.5 -2.5 2.5 7.5} {
        set x($name) [expr {$centre + $offset}]
        fold_device $name sg13_hv_nmos {w 10 l 0.5 nf 2 guard 1} $x($name) $y
    }

    # fold, kx and ky tracks over the strips
    set foldx [expr {$y + 3.0}]
    set foldy [expr {$y + 1.0}]
    set sink [expr {$y - 2.0}]
    set fold_plan(foldx_track) $foldx
    set fold_plan(foldy_track) $foldy
    foreach name $names track [list $foldx $foldy $foldy $foldx] {
        fold_cut via2 [expr {$x($name) + $strip}] $track
        fold_cut via2 [expr {$x($name) - $strip}] $track
        fold_cut via2 $x($name) $sink
    }
    fold_track $foldx [expr {$centre - 26.0}] [expr {$x(SYB) - $strip}]
    fold_track $foldy [expr {$x(SXB) + $strip}] [expr {$centre + 26.0}]
    fold_track $sink $fold_plan(kx_lane) $x(SXB)
    fold_track $sink $x(SYA) $fold_plan(ky_lane)

    # lanes up from the sink array
    set top $fold_plan(unit_y)
    fold_lane $fold_plan(kx_lane) [expr {$top + 55.0}] $sink
    fold_lane $fold_plan(ky_lane) [expr {$top + 55.0}] $sink
    fold_cut via2 $fold_plan(kx_lane) $sink
    fold_cut via2 $fold_plan(ky_lane) $sink

    # gates joined outside the ring, down to gan and gbn
    set gan [expr {$y - 6.6}]
    set gbn [expr {$y - 7.6}]
    foreach name $names track [list $gan $gbn $gan $gbn] {
        foreach side {-1 1} {
            foreach finger {-0.44 0.44} {
                set pad [expr {$x($name) + $finger}]
                fold_paint metal2 [expr {$pad - 0.14}] [expr {$y + $side * 5.2}] \
                    [expr {$pad + 0.14}] [expr {$y + $side * 6.3}]
            }
            fold_paint metal2 [expr {$x($name) - 0.58}] [expr {$y + $side * 5.9}] \
                [expr {$x($name) + 0.58}] [expr {$y + $side * 6.3}]
        }
        fold_lane $x($name) [expr {$y - 6.2}] $track
        fold_cut via2 $x($name) $track
    }
    fold_track $gan [expr {$centre - 45.0}] $x(SYA)
    fold_track $gbn $x(SXB) [expr {$centre + 45.0}]
    fold_cut via2 [expr {$centre - 45.0}] $gan
    fold_cut via2 [expr {$centre + 45.0}] $gbn
    fold_lane [expr {$centre - 45.0}] $gan $fold_plan(lane_top)
    fold_lane [expr {$centre + 45.0}] $gbn $fold_plan(lane_top)

    # fold ports
    fold_cut via2 [expr {$centre - 26.0}] $foldx
    fold_cut via2 [expr {$centre + 26.0}] $foldy
    fold_lane [expr {$centre - 26.0}] $foldx $fold_plan(lane_top)
    fold_lane [expr {$centre + 26.0}] $foldy $fold_plan(lane_top)

    fold_ring_rail $names below
}

proc fold_draw_ncascodes {} {
    global fold_plan
    set centre $fold_plan(centre)
    set y $fold_plan(cascode_y)
    set strip [fold_strip 4 1 1]
    set outer [fold_strip 8 2 2]
    set gate [fold_strip 8 2 1.5]
    foreach name {MB6 MB7} offset {-35.0 35.0} {
        set x($name) [expr {$centre + $offset}]
        fold_device $name sg13_hv_nmos {w 40 l 4 nf 1 guard 1} $x($name) $y
    }
    foreach name {MCX MCY} offset {-13.38 13.38} {
        set x($name) [expr {$centre + $offset}]
        fold_device $name sg13_hv_nmos {w 40 l 8 nf 2 guard 1} $x($name) $y
    }

    # Both pad rows stay, since a one-sided device breaks pSD.j1 at its open
    # gate end. The strips are reached from Metal3 at low, just above the pads.
    set low [expr {$y - 18.0}]

    # Cascode sources on the outer strips, joined at low and down to the fold
    # tracks from the right one. The left strip of MCY stands over the foldx
    # track, so neither cascode drops from there.
    foreach name {MCX MCY} track {foldx_track foldy_track} {
        set left [expr {$x($name) - $outer}]
        set source [expr {$x($name) + $outer}]
        fold_paint metal3 [expr {$source - 0.2}] [expr {$fold_plan($track) - 0.2}] \
            [expr {$source + 0.2}] [expr {$low + 0.2}]
        fold_track $low $left $source
        fold_cut via2 $left $low
        fold_cut via2 $source $low
    }

    # nref to the source of MB7, below the foldy track
    set nref [expr {$fold_plan(switch_y) - 0.5}]
    set source [expr {$x(MB7) + $strip}]
    fold_lane $fold_plan(nref_lane) [expr {$fold_plan(unit_y) + 55.0}] $nref
    fold_track $nref $fold_plan(nref_lane) $source
    fold_paint metal3 [expr {$source - 0.2}] [expr {$nref - 0.2}] [expr {$source + 0.2}] [expr {$low + 0.2}]
    fold_cut via2 $fold_plan(nref_lane) $nref
    fold_cut via2 $source $low

    # nfold up beside MCY and across to the drain of MB7
    set nfold [expr {$y - 10.0}]
    set fold_plan(nfold_level) $nfold
    set drain [expr {$x(MB7) - $strip}]
    fold_lane $fold_plan(nfold_lane) 4.0 $nfold
    fold_track $nfold $drain $fold_plan(nfold_lane)
    fold_cut via2 $fold_plan(nfold_lane) $nfold
    fold_cut via2 $drain $nfold

    # nrx from the source of MB6 down to the resistor track
    set nrx $fold_plan(resistor_y)
    set turn [expr {$y - 21.9}]
    set fold_plan(nrx_column) [expr {$x(MB6) + $strip}]
    fold_lane $fold_plan(nrx_column) $nrx $turn
    fold_paint metal3 [expr {$fold_plan(nrx_column) - 0.2}] [expr {$turn - 0.2}] \
        [expr {$fold_plan(nrx_column) + 0.2}] [expr {$low + 0.2}]
    fold_via via2 $fold_plan(nrx_column) $turn
    fold_cut via2 $fold_plan(nrx_column) $low
    fold_cut via2 $fold_plan(nrx_column) $nrx

    # ncas over the rings, with the diode MB6
    set ncas [expr {$y + 22.0}]
    set pads [list $x(MB6) $x(MB7)]
    foreach name {MCX MCY} {
        lappend pads [expr {$x($name) - $gate}] [expr {$x($name) + $gate}]
    }
    foreach pad $pads {
        fold_paint metal2 [expr {$pad - 0.3}] [expr {$y + 20.2}] [expr {$pad + 0.3}] [expr {$ncas + 0.2}]
        fold_cut via2 $pad $ncas
    }
    set diode [expr {$x(MB6) - $strip}]
    fold_track $ncas $diode $x(MB7)
    fold_paint metal3 [expr {$diode - 0.2}] [expr {$y + 14.8}] [expr {$diode + 0.2}] [expr {$ncas + 0.2}]
    fold_cut via2 $diode [expr {$y + 15.0}]
    fold_cut via2 [expr {$centre - 22.0}] $ncas
    fold_lane [expr {$centre - 22.0}] $ncas $fold_plan(lane_top)

    # drains across to the o1 and py columns; py reaches its lane above the row
    set level [expr {$y + 5.0}]
    set fold_plan(o1_column) [expr {$centre - 3.19}]
    set fold_plan(py_column) [expr {$centre + 1.81}]
    set fold_plan(py_lane) [expr {$centre + 11.2}]
    set fold_plan(drain_level) $level
    fold_track $level [expr {$centre - 30.0}] $fold_plan(o1_column)
    fold_track $level $fold_plan(py_column) $x(MCY)
    foreach column [list $x(MCX) [expr {$centre - 30.0}] $fold_plan(o1_column) \
                        $x(MCY) $fold_plan(py_column)] {
        fold_cut via2 $column $level
    }
    fold_lane [expr {$centre - 30.0}] $level $fold_plan(lane_top)

    set fold_plan(cascode_rail) [fold_ring_rail {MB6 MCX MCY MB7} below]
}

proc fold_draw_resistor {} {
    global fold_plan
    set centre $fold_plan(centre)
    set y $fold_plan(resistor_y)
    fold_device RX rppd {w 2 l 170 bar 0} $centre $y 90

    # the rotation puts R1 at the right end, on nrx; R2 goes to the ring
    set nrx [expr {$centre + 85.24}]
    fold_via via2 $nrx $y
    fold_track $y $fold_plan(nrx_column) $nrx
    fold_paint metal1 [expr {$centre - 86.07}] [expr {$y - 0.5}] [expr {$centre - 85.2}] [expr {$y + 0.5}]

    # Magic writes no EXTBlock over rppd; a mask hint adds it, 0.18 um around
    # the poly, in internal units of 5 nm.
    set block {}
    foreach value [list [expr {$centre - 85.61}] [expr {$y - 1.18}] [expr {$centre + 85.61}] [expr {$y + 1.18}]] {
        lappend block [expr {round($value * 200)}]
    }
    units internal
    property MASKHINTS_EXTBLOCK $block
    units microns

    # substrate spines from the array ring up to the cascode rail
    foreach side {-1 1} {
        set x [expr {$centre + $side * 21.0}]
        fold_paint metal1 [expr {$x - 0.3}] [expr {$fold_plan(array_ring_top) - 0.15}] \
            [expr {$x + 0.3}] [expr {$fold_plan(cascode_rail) + 0.8}]
    }
}

# START-UP

# The start-up devices stand east of the cascodes. The nfold track steps down west of
# them and reaches the gates of MSU1 and the source of MSU3 from below, so that su, vdd
# and the gate of MSU2 leave upwards without crossing it.
proc fold_draw_startup {} {
    global fold_plan
    # MSU2 stands with its source strip over the drain of MSU3, on one vdd column
    set x(MSU3) 215.0
    set x(MSU1) 221.0
    set x(MSU2) 224.5
    fold_device MSU3 sg13_hv_nmos {w 2 l 1 nf 1 guard 1} $x(MSU3) 138.0
    fold_device MSU1 sg13_hv_nmos {w 10 l 1 nf 2 guard 1 conn_gates 1 viasrc 90 viadrn 90} \
        $x(MSU1) 135.0
    fold_device MSU2 sg13_hv_pmos {w 0.5 l 20 nf 1 guard 1} $x(MSU2) 150.0
    foreach name {MSU1 MSU2 MSU3} {
        set ring($name) [fold_ring $name]
    }
    set strip [fold_strip 1 1 1]
    set outer [fold_strip 1 2 2]
    set vdd_column [expr {$x(MSU3) - $strip}]
    set su_drain [expr {$x(MSU2) + [fold_strip 20 1 1]}]
    set west [expr {$x(MSU3) - 5.0}]
    set low 127.0
    set su_level 143.0

    # nfold to the gates of MSU1 and the source of MSU3
    fold_track $fold_plan(nfold_level) $fold_plan(nfold_lane) $west
    fold_cut via2 $west $fold_plan(nfold_level)
    fold_lane $west $low $fold_plan(nfold_level)
    fold_cut via2 $west $low
    fold_track $low $west $x(MSU1)
    set bar [expr {[lindex $ring(MSU1) 1] + 0.39}]
    fold_paint metal2 [expr {$x(MSU1) - 0.3}] [expr {$low - 0.2}] [expr {$x(MSU1) + 0.3}] $bar
    fold_cut via2 $x(MSU1) $low
    set source [expr {$x(MSU3) + $strip}]
    fold_paint metal3 [expr {$source - 0.2}] [expr {$low - 0.2}] [expr {$source + 0.2}] 138.2
    fold_cut via2 $source 138.0

    # vdd from the strip to the drain of MSU3, the source of MSU2 and its ring
    fold_paint metal3 [expr {$vdd_column - 0.2}] 137.8 [expr {$vdd_column + 0.2}] \
        [expr {$fold_plan(vdd_bottom) + 0.5}]
    fold_cut via2 $vdd_column 138.0
    fold_cut via2 $vdd_column 150.0
    fold_paint metal1 [expr {[lindex $ring(MSU2) 0] - 0.08}] 149.85 $vdd_column 150.15

    # The strips of the 0.5 um finger are under the Metal2 area rule, so each grows outwards.
    fold_paint metal2 [expr {$vdd_column - 0.41}] 149.78 [expr {$vdd_column + 0.1}] 150.22
    fold_paint metal2 [expr {$su_drain - 0.1}] 149.78 [expr {$su_drain + 0.41}] 150.22

    # su from the drains of MSU1 and MSU2 to the gate of MSU3
    set gate [expr {$x(MSU3) + 0.2}]
    fold_track $su_level $gate $su_drain
    label su c metal3
    fold_paint metal2 [expr {$gate - 0.15}] 139.2 [expr {$gate + 0.15}] [expr {$su_level + 0.2}]
    fold_cut via2 $gate $su_level
    fold_paint metal3 [expr {$x(MSU1) - 0.2}] 138.8 [expr {$x(MSU1) + 0.2}] [expr {$su_level + 0.2}]
    fold_cut via2 $x(MSU1) 139.0
    fold_paint metal3 [expr {$su_drain - 0.2}] [expr {$su_level - 0.2}] [expr {$su_drain + 0.2}] 150.2
    fold_cut via2 $su_drain 150.0

    # NMOS rings and the sources of MSU1 to the substrate ring, the gate of MSU2 to them
    lassign $ring(MSU1) left bottom right top
    set spine [expr {$left + 0.49}]
    fold_paint metal1 [expr {$spine - 0.3}] [expr {$fold_plan(array_ring_top) - 0.15}] \
        [expr {$spine + 0.3}] [expr {$bottom + 0.04}]
    fold_paint metal1 [expr {[lindex $ring(MSU3) 2] - 0.1}] 136.8 [expr {$left + 0.1}] 137.2
    fold_paint metal1 [expr {$left - 0.08}] 134.8 [expr {$x(MSU1) - $outer}] 135.2
    fold_paint metal1 [expr {$x(MSU1) + $outer}] 134.8 [expr {$right + 0.08}] 135.2
    set tap [expr {$right - 0.39}]
    fold_paint metal1 [expr {$tap - 0.2}] [expr {$top - 0.08}] [expr {$tap + 0.2}] [expr {$top + 0.8}]
    fold_via via1 $tap [expr {$top + 0.6}]
    fold_paint metal2 [expr {$tap - 0.2}] [expr {$top + 0.6}] [expr {$tap + 0.2}] 149.6
}

# PMOS CASCODES, SWITCHES AND LOADS

proc fold_draw_pcascodes {} {
    global fold_plan
    set centre $fold_plan(centre)
    set y $fold_plan(pcascode_y)
    set strip [fold_strip 1 1 1]
    foreach name {MCPX MCPY} offset {-2.5 2.5} {
        set x($name) [expr {$centre + $offset}]
        fold_device $name sg13_hv_pmos {w 20 l 1 nf 1 guard 1} $x($name) $y
    }

    # o1 and py columns climb above the ncas track, then Metal3 to the drains
    set turn [expr {$y - 11.8}]
    set low [expr {$y - 8.0}]
    foreach column [list $fold_plan(o1_column) $fold_plan(py_column)] {
        fold_lane $column $fold_plan(drain_level) $turn
        fold_via via2 $column $turn
        fold_paint metal3 [expr {$column - 0.2}] [expr {$turn - 0.2}] [expr {$column + 0.2}] [expr {$low + 0.2}]
        fold_cut via2 $column $low
    }
    set fold_plan(py_turn) $turn
    fold_track $turn $fold_plan(py_column) $fold_plan(py_lane)
    fold_cut via2 $fold_plan(py_lane) $turn

    # sources across to the qx and qy columns
    set fold_plan(qx_column) [expr {$centre - 9.5}]
    set fold_plan(qy_column) [expr {$centre + 9.5}]
    fold_track $y $fold_plan(qx_column) [expr {$x(MCPX) + $strip}]
    fold_track $y [expr {$x(MCPY) + $strip}] $fold_plan(qy_column)
    foreach column [list $fold_plan(qx_column) [expr {$x(MCPX) + $strip}] \
                        [expr {$x(MCPY) + $strip}] $fold_plan(qy_column)] {
        fold_cut via2 $column $y
    }

    # pcas gates above the rings
    set pcas [expr {$y + 12.2}]
    foreach name {MCPX MCPY} {
        fold_paint metal2 [expr {$x($name) - 0.2}] [expr {$y + 10.1}] [expr {$x($name) + 0.2}] [expr {$pcas + 0.2}]
        fold_cut via2 $x($name) $pcas
    }
    fold_track $pcas $fold_plan(pcas_riser) $x(MCPY)
    fold_cut via2 $fold_plan(pcas_riser) $pcas

    set fold_plan(pcascode_rail) [fold_ring_rail {MCPX MCPY} below]
}

proc fold_draw_pswitches {} {
    global fold_plan
    set centre $fold_plan(centre)
    set y $fold_plan(pswitch_y)
    set strip [fold_strip 0.5 1 1]
    set names {SLXA SLXB SLYA SLYB}
    foreach name $names offset {-6.75 -2.25 2.25 6.75} {
        set x($name) [expr {$centre + $offset}]
        fold_device $name sg13_hv_pmos {w 8 l 0.5 nf 1 guard 1} $x($name) $y
    }

    # q and l tracks over the strips
    set qx [expr {$y + 2.5}]
    set qy [expr {$y + 0.8}]
    set load [expr {$y - 1.5}]
    foreach name $names track [list $qx $qy $qy $qx] {
        fold_cut via2 [expr {$x($name) - $strip}] $track
        fold_cut via2 [expr {$x($name) + $strip}] $load
    }
    set fold_plan(lx_column) [expr {$centre - 12.5}]
    set fold_plan(ly_column) [expr {$centre + 12.5}]
    fold_track $qx $fold_plan(qx_column) [expr {$x(SLYB) - $strip}]
    fold_track $qy [expr {$x(SLXB) - $strip}] $fold_plan(qy_column)
    fold_track $load $fold_plan(lx_column) [expr {$x(SLXB) + $strip}]
    fold_track $load [expr {$x(SLYA) + $strip}] $fold_plan(ly_column)
    fold_lane $fold_plan(qx_column) $fold_plan(pcascode_y) $qx
    fold_lane $fold_plan(qy_column) $fold_plan(pcascode_y) $qy
    foreach {column level} [list $fold_plan(qx_column) $qx $fold_plan(qy_column) $qy \
                                 $fold_plan(lx_column) $load $fold_plan(ly_column) $load] {
        fold_cut via2 $column $level
    }

    # gates above the rings, out to gap and gbp
    set gap [expr {$y + 6.3}]
    set gbp [expr {$y + 7.3}]
    set fold_plan(gate_level) [expr {$y + 8.3}]
    foreach name $names track [list $gap $gbp $gap $gbp] {
        fold_paint metal2 [expr {$x($name) - 0.14}] [expr {$y + 4.1}] [expr {$x($name) + 0.14}] [expr {$track + 0.2}]
        fold_cut via2 $x($name) $track
    }
    fold_track $gap [expr {$centre - 40.0}] $x(SLYA)
    fold_track $gbp $x(SLXB) [expr {$centre + 40.0}]
    fold_cut via2 [expr {$centre - 40.0}] $gap
    fold_cut via2 [expr {$centre + 40.0}] $gbp
    fold_lane [expr {$centre - 40.0}] $gap $fold_plan(lane_top)
    fold_lane [expr {$centre + 40.0}] $gbp $fold_plan(lane_top)

    # unused bottom pads, grown to the Metal2 minimum area
    foreach name $names {
        fold_paint metal2 [expr {$x($name) - 0.14}] [expr {$y - 5.0}] [expr {$x($name) + 0.14}] [expr {$y - 4.1}]
    }

    fold_ring_rail $names below
}

proc fold_draw_loads {} {
    global fold_plan
    set centre $fold_plan(centre)
    set y $fold_plan(load_y)
    set strip [fold_strip 4 1 1]
    set gate $fold_plan(gate_level)
    foreach name {MB5 MLX MLY} offset {-16.0 -6.0 6.0} finger {4 16 16} {
        set x($name) [expr {$centre + $offset}]
        set width($name) $finger
        fold_device $name sg13_hv_pmos [list w $finger l 4 nf 1 guard 1] $x($name) $y
    }

    # drains across to the lx and ly columns
    foreach name {MLX MLY} column {lx_column ly_column} {
        fold_track $y [expr {$x($name) - $strip}] $fold_plan($column)
        fold_cut via2 [expr {$x($name) - $strip}] $y
        fold_cut via2 $fold_plan($column) $y
        fold_lane $fold_plan($column) [expr {$fold_plan(pswitch_y) - 1.5}] $y
    }

    # py gates below the rings
    foreach name {MB5 MLX MLY} {
        fold_paint metal2 [expr {$x($name) - 0.3}] [expr {$gate - 0.2}] \
            [expr {$x($name) + 0.3}] [expr {$y - $width($name) / 2.0 - 0.15}]
        fold_cut via2 $x($name) $gate
    }
    fold_track $gate $x(MLX) $fold_plan(py_lane)
    fold_lane $fold_plan(py_lane) $fold_plan(py_turn) $gate
    fold_cut via2 $fold_plan(py_lane) $gate

    # MB5 as a diode on pcas. The pcas lane leaves MB4 at the array and steps
    # over to its riser below the cascodes, which cover the array's column.
    set diode [expr {$x(MB5) - $strip}]
    set step [expr {$fold_plan(switch_y) + 7.0}]
    fold_track $gate $fold_plan(pcas_riser) $x(MB5)
    fold_paint metal3 [expr {$diode - 0.2}] [expr {$gate - 0.2}] [expr {$diode + 0.2}] [expr {$y + 0.2}]
    fold_cut via2 $diode $y
    fold_cut via2 $fold_plan(pcas_riser) $gate
    fold_lane $fold_plan(pcas_lane) [expr {$fold_plan(unit_y) + 55.0}] $step
    fold_track $step $fold_plan(pcas_riser) $fold_plan(pcas_lane)
    fold_cut via2 $fold_plan(pcas_lane) $step
    fold_cut via2 $fold_plan(pcas_riser) $step
    fold_lane $fold_plan(pcas_riser) $step $gate

    # sources up to the vdd strip on Metal3
    foreach name {MB5 MLX MLY} {
        set source [expr {$x($name) + $strip}]
        set high [expr {$y + $width($name) / 2.0 - 2.0}]
        fold_paint metal3 [expr {$source - 0.2}] [expr {$high - 0.2}] \
            [expr {$source + 0.2}] [expr {$fold_plan(vdd_bottom) + 0.5}]
        fold_cut via2 $source $high
    }
}

# SUPPLIES AND PINS

proc fold_draw_supplies {} {
    global fold_plan
    set centre $fold_plan(centre)
    set right $fold_plan(width)
    set top $fold_plan(height)

    # Metal3 strips across the cell
    fold_paint metal3 0 0 $right $fold_plan(vss_top)
    fold_paint metal3 0 $fold_plan(vdd_bottom) $right $top
    box values 0 0 $right $fold_plan(vss_top)
    label vss c metal3
    box values 0 $fold_plan(vdd_bottom) $right $top
    label vdd c metal3

    # vdd rail with the well spines of the PMOS rows
    set rail [expr {$fold_plan(vdd_bottom) + 1.0}]
    fold_paint metal1 [expr {$centre - 21.3}] [expr {$rail - 0.5}] [expr {$centre + 21.3}] [expr {$rail + 0.5}]
    fold_ring_rail {MB5 MLX MLY} above [expr {$rail - 0.5}]
    foreach side {-1 1} {
        set x [expr {$centre + $side * 21.0}]
        fold_paint metal1 [expr {$x - 0.3}] $fold_plan(pcascode_rail) [expr {$x + 0.3}] $rail
    }
    foreach offset {-20.5 -16.0 -8.5 -1.0 4.0 12.0 20.5} {
        fold_stack [expr {$centre + $offset}] $rail
    }
}

proc fold_draw_pins {} {
    global fold_plan
    set centre $fold_plan(centre)
    foreach {name offset} {o1 -30.0 foldx -26.0 ncas -22.0 foldy 26.0
                           gan -45.0 gbn 45.0 gap -40.0 gbp 40.0} {
        fold_pin $name [expr {$centre + $offset}] top
    }

    # nfold leaves the gate bar between the two middle units
    fold_paint metal2 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] 3.2
    fold_pin nfold $centre bottom

    # supply pins on the strips; the vss pins also reach the array ring
    foreach side {-1 1} {
        set x [expr {$centre + $side * 60.0}]
        fold_pin vdd $x top
        fold_cut via2 $x [expr {$fold_plan(height) - 0.5}]
        fold_pin vss $x bottom
        fold_paint metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 2.0
        fold_stack $x 1.8
    }
}

# ENTRY

proc ls_draw_fold {} {
    global fold_cells
    array unset fold_cells
    units microns
    snap internal
    cellname create ls_fold
    load ls_fold
    fold_floorplan
    fold_draw_sinks
    fold_draw_nswitches
    fold_draw_ncascodes
    fold_draw_resistor
    fold_draw_startup
    fold_draw_pcascodes
    fold_draw_pswitches
    fold_draw_loads
    fold_draw_supplies
    fold_draw_pins
    select top cell
    select clear
}

# GROUP LS_OUTPUT: OUTPUT STAGE, COMPENSATION, DIVIDER AND EXCHANGE DRIVERS

# GEOMETRY HELPERS

proc output_num {value} {
    return [format %.3f $value]
}

proc output_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [output_num $x1]um [output_num $y1]um [output_num $x2]um [output_num $y2]um
    paint $layer
}

# Straight wire, ends squared off
proc output_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    output_rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] \
        [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# Wire through x y pairs
proc output_path {layer width points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        output_wire $layer $width $x1 $y1 $x2 $y2
    }
}

proc output_via {type x y {size_x 0.2} {size_y 0.2}} {
    set half_x [expr {$size_x / 2.0}]
    set half_y [expr {$size_y / 2.0}]
    output_rect $type [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Via stack with pads between
proc output_stack {x y from to} {
    set vias {via1 via2 via3 via4}
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        output_rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        output_via [lindex $vias [expr {$level - 1}]] $x $y
    }
}

proc output_pin {name layer x1 y1 x2 y2} {
    output_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# The rail stays 0.5 um off the guard rings and reaches them through narrow necks at the
# ring corners. A wide Metal1 shape merged with a ring would sit closer to the gate pads
# than the wide-line spacing allows.
proc output_rail {x1 x2 ring side height necks} {
    set near [expr {$ring + $side * 0.5}]
    output_rect metal1 $x1 $near $x2 [expr {$near + $side * $height}]
    foreach x $necks {
        output_rect metal1 [expr {$x - 0.14}] $ring [expr {$x + 0.14}] $near
    }
}

proc output_corners {devices} {
    set corners {}
    foreach device $devices {
        lappend corners [dict get $device x1] [dict get $device x2]
    }
    return $corners
}

# Unused gate pads of short gates are under the Metal2 area rule, so each is lengthened
# away from its device.
proc output_patch {device side} {
    set y [dict get $device [expr {$side > 0 ? "top" : "bottom"}]]
    set half [expr {([lindex [dict get $device gates] end] - [lindex [dict get $device gates] 0]) / 2.0 \
        + [dict get $device length] / 2.0 - 0.11}]
    set cx [dict get $device cx]
    output_rect metal2 [expr {$cx - $half}] [expr {$y - 0.145 * $side}] \
        [expr {$cx + $half}] [expr {$y + 0.445 * $side}]
}

# DEVICES

# Guarded hv MOS placed by its ring centre line, w over all fingers. The column vias are
# cut to 90 % because full-length ones come within 0.11 um of the joined gate bar.
proc output_mos {name type w l nf x y} {
    set finger [expr {$w / double($nf)}]
    set pitch [expr {$l + 0.38}]
    set half_x [expr {$nf * $pitch / 2.0 + 0.51}]
    set half_y [expr {$finger / 2.0 + 0.59}]
    box [output_num $x]um [output_num $y]um [output_num $x]um [output_num $y]um
    magic::gencell sg13g2::sg13_hv_$type $name w [output_num $finger] l $l nf $nf \
        guard 1 conn_gates [expr {$nf > 1}] viasrc 90 viadrn 90
    set cx [expr {$x + $half_x}]
    set cy [expr {$y + $half_y}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [dict create cx $cx cy $cy x1 $x y1 $y \
        x2 [expr {$x + 2 * $half_x}] y2 [expr {$y + 2 * $half_y}] \
        columns $columns gates $gates finger $finger length $l \
        top [expr {$cy + $finger / 2.0 + 0.22}] bottom [expr {$cy - $finger / 2.0 - 0.22}]]
}

proc output_column {device k} {
    return [lindex [dict get $device columns] $k]
}

proc output_gate {device k} {
    return [lindex [dict get $device gates] $k]
}

# Straight rppd by its poly corner
proc output_rppd {name w l x y} {
    box [output_num $x]um [output_num $y]um [output_num $x]um [output_num $y]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    return [dict create cx [expr {$x + $w / 2.0}] \
        bottom [expr {$y + 0.19}] top [expr {$y + $l + 0.67}]]
}

# Magic writes no EXTBlock over rppd, so it is given as a mask hint on this cell. The
# values must be typed as dimensions, since a plain string is misread in microns.
proc output_extblock {rectangles} {
    set values {}
    foreach {x1 y1 x2 y2} $rectangles {
        lappend values [output_num $x1] [output_num $y1] [output_num $x2] [output_num $y2]
    }
    property dimension MASKHINTS_EXTBLOCK {*}$values
}

# cap_cmim by its bottom plate corner
proc output_cap {name size x y} {
    box [output_num $x]um [output_num $y]um [output_num $x]um [output_num $y]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set half [expr {$size / 2.0 + 0.6}]
    return [dict create cx [expr {$x + $half}] cy [expr {$y + $half}] half $half]
}

# Top plate out to Metal3
proc output_cap_top {cap side length} {
    set cx [dict get $cap cx]
    set cy [dict get $cap cy]
    set edge [expr {$cx + $side * ([dict get $cap half] - 1.2)}]
    set far [expr {$cx + $side * ([dict get $cap half] + $length)}]
    output_rect metal6 $edge [expr {$cy - 2.0}] $far [expr {$cy + 2.0}]
    set island [expr {$cx + $side * ([dict get $cap half] + 2.2)}]
    output_rect metal5 [expr {$island - 1.0 * $side}] [expr {$cy - 0.8}] \
        [expr {$island + 1.6 * $side}] [expr {$cy + 0.8}]
    output_via via5 $island $cy 0.62 0.62
    set drop [expr {$island + 1.2 * $side}]
    output_stack $drop $cy 3 5
    return [list $drop $cy]
}

# Bottom plate out to Metal3
proc output_cap_bottom {cap y} {
    set left [expr {[dict get $cap cx] - [dict get $cap half]}]
    output_rect metal5 [expr {$left - 2.5}] [expr {$y - 0.6}] [expr {$left + 0.2}] [expr {$y + 0.6}]
    set drop [expr {$left - 1.7}]
    output_stack $drop $y 3 5
    return [list $drop $y]
}

# FEEDBACK DIVIDER

# Six straight strips: dummy, RD2, RD4, RD3, RD1, dummy. Each half of the ratio has one
# inner and one outer strip, so both halves share one centroid.
proc output_divider {} {
    global output_layout
    set pitch 5.4
    set names {RDL RD2 RD4 RD3 RD1 RDR}
    set x 2.0
    set centres {}
    foreach name $names {
        set strip [output_rppd $name 4.4 338 $x 6.0]
        lappend centres [dict get $strip cx]
        set x [expr {$x + $pitch}]
    }
    set bottom [dict get $strip bottom]
    set top [dict get $strip top]
    lassign $centres dummy1 rd2 rd4 rd3 rd1 dummy2
    dict set output_layout extblock [list 1.8 5.8 [expr {$x - $pitch + 4.6}] [expr {$top + 0.39}]]

    # dummy straps to vss
    foreach centre [list $dummy1 $dummy2] {
        output_rect metal2 [expr {$centre - 1.5}] [expr {$bottom - 0.18}] \
            [expr {$centre + 1.5}] [expr {$top + 0.18}]
    }

    # vss ends down to the strip
    foreach centre [list $dummy1 $rd4 $dummy2] {
        output_rect metal2 [expr {$centre - 0.5}] 0.0 [expr {$centre + 0.5}] $bottom
        output_via via2 $centre 1.0 0.6 1.2
    }

    # d2 and d1 at the top
    output_rect metal2 [expr {$rd4 + 2.0}] [expr {$top - 0.18}] [expr {$rd3 - 2.0}] [expr {$top + 0.18}]
    output_wire metal3 0.4 $rd2 $top $rd1 $top
    output_via via2 $rd2 $top
    output_via via2 $rd1 $top

    # fb and out at the bottom
    output_wire metal3 0.4 $rd2 $bottom $rd3 $bottom
    output_via via2 $rd2 $bottom
    output_via via2 $rd3 $bottom
    output_pin fb metal2 [expr {$rd2 - 0.5}] 0.0 [expr {$rd2 + 0.5}] $bottom
    output_pin out metal2 [expr {$rd1 - 0.5}] 0.0 [expr {$rd1 + 0.5}] $bottom

    dict set output_layout rd1 $rd1
    dict set output_layout rd3 $rd3
    dict set output_layout dummy2 $dummy2
    dict set output_layout divider_bottom $bottom
}

# OUTPUT STAGE

proc output_stage {} {
    global output_layout
    set rail 6.0

    # bottom row on the vss rail. MK sits at its left end in its own n-well at o1, clear
    # of the rail.
    set mk [output_mos MK pmos 2 1 1 38.0 $rail]
    set mir [output_mos MIR nmos 0.5 8 1 43.0 $rail]
    set mb9 [output_mos MB9 nmos 10 2 1 54.4 $rail]
    set mno [output_mos MNO nmos 40 2 4 58.6 $rail]

    # MR and MO in one n-well
    set top 36.0
    set mo [output_mos MO pmos 16 1 2 [expr {[dict get $mno cx] - 1.89}] [expr {$top - 9.18}]]
    set mr [output_mos MR pmos 2 1 1 [expr {[dict get $mo x1] - 0.8 - 2.4}] [expr {$top - 3.18}]]

    set lane_nout 70.9
    set lane_out 72.4
    set lane_o1 73.9
    set lane_vdd [dict get $output_layout lane_vdd]
    set low [expr {[dict get $mno cy] - 1.0}]
    set high [expr {[dict get $mno cy] + 1.0}]

    # vss block under the NMOS row
    output_rect metal2 37.5 0.0 69.9 5.4
    output_via via2 53.7 1.0 32.0 1.2
    output_pin vss metal2 50.0 0.0 51.0 1.5
    output_rail 42.5 69.6 $rail -1 1.4 [output_corners [list $mir $mb9 $mno]]
    output_via via1 56.05 4.5 26.7 0.4
    foreach {device k y} [list $mir 0 [dict get $mir cy] $mb9 0 $low \
            $mno 0 $low $mno 2 $low $mno 4 $low $mk 1 [expr {[dict get $mk cy] - 0.5}]] {
        set x [output_column $device $k]
        output_via via2 $x $y
        output_wire metal3 0.3 $x $y $x 5.1
        output_via via2 $x 5.1
    }

    # MIR column pads
    set y [dict get $mir cy]
    output_rect metal2 [expr {[output_column $mir 0] - 0.4}] [expr {$y - 0.205}] \
        [expr {[output_column $mir 0] + 0.1}] [expr {$y + 0.205}]
    output_rect metal2 [expr {[output_column $mir 1] - 0.1}] [expr {$y - 0.205}] \
        [expr {[output_column $mir 1] + 0.4}] [expr {$y + 0.205}]

    # nout
    set bar [dict get $mno top]
    output_wire metal3 0.4 [output_gate $mir 0] $bar $lane_nout $bar
    output_wire metal2 0.3 [output_gate $mir 0] [dict get $mir top] [output_gate $mir 0] $bar
    output_via via2 [output_gate $mir 0] $bar
    output_via via2 [output_gate $mb9 0] $bar
    foreach k {0 1 2 3} {
        output_via via2 [output_gate $mno $k] $bar
    }
    output_via via2 [output_column $mb9 1] $high
    output_wire metal3 0.3 [output_column $mb9 1] $high [output_column $mb9 1] $bar
    output_via via2 $lane_nout $bar
    output_wire metal2 0.5 $lane_nout 0.25 $lane_nout $bar
    output_pin nout metal2 [expr {$lane_nout - 0.5}] 0.0 [expr {$lane_nout + 0.5}] 1.5

    # out
    output_via via2 [output_column $mno 1] $high
    output_via via2 [output_column $mno 3] $high
    output_wire metal3 0.3 [output_column $mno 1] $high $lane_out $high
    set drain [expr {[dict get $mo cy] - 1.0}]
    output_via via2 [output_column $mo 1] $drain
    output_wire metal3 0.3 [output_column $mo 1] $drain $lane_out $drain
    output_wire metal3 0.3 [dict get $output_layout rd1] 3.5 $lane_out 3.5
    output_via via2 [dict get $output_layout rd1] 3.5
    foreach y [list 3.5 $high $drain] {
        output_via via2 $lane_out $y
    }

    # o1
    set o1 25.0
    output_wire metal3 0.4 [output_column $mk 0] $o1 $lane_o1 $o1
    foreach device [list $mo $mr] {
        set x [output_gate $device 0]
        output_wire metal2 0.3 $x [dict get $device bottom] $x $o1
        output_via via2 $x $o1
    }
    set source [expr {[dict get $mk cy] + 0.5}]
    output_via via2 [output_column $mk 0] $source
    output_wire metal3 0.3 [output_column $mk 0] 7.4 [output_column $mk 0] $o1
    output_rect metal1 37.2 7.2 [expr {[dict get $mk x1] + 0.08}] 7.6
    output_stack 37.45 7.4 1 3
    output_wire metal3 0.3 37.45 7.4 [output_column $mk 0] 7.4
    output_via via2 $lane_o1 $o1
    output_pin o1 metal2 [expr {$lane_o1 - 0.5}] 0.0 [expr {$lane_o1 + 0.5}] 1.5

    # clr
    set channel 53.4
    set clr [expr {[dict get $mr cy] - 0.5}]
    output_via via2 [output_column $mir 1] [dict get $mir cy]
    output_wire metal3 0.3 [output_column $mir 1] [dict get $mir cy] $channel [dict get $mir cy]
    output_via via2 $channel [dict get $mir cy]
    output_wire metal2 0.3 $channel [dict get $mir cy] $channel $clr
    output_via via2 $channel $clr
    output_via via2 [output_column $mr 1] $clr
    output_wire metal3 0.3 $channel $clr [output_column $mr 1] $clr
    output_via via2 $channel 20.5
    output_wire metal3 0.3 [output_gate $mk 0] 20.5 $channel 20.5
    output_via via2 [output_gate $mk 0] 20.5
    output_wire metal2 0.3 [output_gate $mk 0] [dict get $mk top] [output_gate $mk 0] 20.5

    # vdd rail and sources
    output_rail 58.4 65.9 $top 1 0.8 [output_corners [list $mr $mo]]
    output_rect metal2 58.4 36.5 65.9 38.0
    output_via via1 62.15 36.9 7.1 0.3
    output_wire metal3 0.5 58.8 37.6 $lane_vdd 37.6
    output_via via2 62.15 37.6 7.1 0.3
    foreach {device k} [list $mr 0 $mo 0 $mo 2] {
        set x [output_column $device $k]
        set y [expr {[dict get $device cy] + 0.5}]
        if {$device eq $mo} {set y [expr {[dict get $device cy] + 1.0}]}
        output_via via2 $x $y
        output_wire metal3 0.3 $x $y $x 37.6
    }

    dict set output_layout lane_out $lane_out
    dict set output_layout lane_o1 $lane_o1
}

# CAPACITORS AND RZ

proc output_compensation {} {
    global output_layout
    set lane_out [dict get $output_layout lane_out]
    set lane_o1 [dict get $output_layout lane_o1]

    set rz [output_rppd RZ 1 100 35.0 20.0]
    dict lappend output_layout extblock 34.8 19.8 36.2 [expr {[dict get $rz top] + 0.39}]
    set rz_centre [dict get $rz cx]

    # RZ end on out
    output_wire metal3 0.3 $rz_centre 3.5 $rz_centre [dict get $rz bottom]
    output_via via2 $rz_centre [dict get $rz bottom]

    # CFF from out to fb
    set cff [output_cap CFF 22 40.0 44.0]
    lassign [output_cap_top $cff 1 6.0] x y
    output_wire metal3 0.4 $x $y $lane_out $y
    output_via via2 $lane_out $y
    output_wire metal2 0.5 $lane_out 3.5 $lane_out $y
    lassign [output_cap_bottom $cff 45.5] x y
    set fb 34.2
    output_path metal3 0.4 [list $x $y $fb $y $fb [dict get $output_layout divider_bottom] \
        [dict get $output_layout rd3] [dict get $output_layout divider_bottom]]

    # CC from o1 to cz
    set cc [output_cap CC 28 40.0 96.0]
    lassign [output_cap_top $cc 1 6.0] x y
    output_wire metal3 0.4 $x $y $lane_o1 $y
    output_via via2 $lane_o1 $y
    output_wire metal2 0.5 $lane_o1 0.25 $lane_o1 $y
    lassign [output_cap_bottom $cc 118.2] x y
    output_path metal3 0.4 [list $x $y $rz_centre $y $rz_centre [dict get $rz top]]
    output_via via2 $rz_centre [dict get $rz top]
}

# SWITCH LOGIC

# One select chain is a NAND of its select input and the other chain's sense output, an
# inverter and a sense inverter. Each column holds a PMOS over an NMOS. Gates are joined on
# Metal2 and drains on Metal3, which hop to the next gate in the channel between rows. The
# NAND's second input and the sense output land on the Metal4 cross tracks named by
# interlock and by the last of outputs.
proc output_chain {suffix input x0 outputs interlock} {
    global output_layout
    set prow 344.0
    set nrow [dict get $output_layout logic_row]
    set cross [dict get $output_layout cross]
    set gap 0.8
    set jog 331.5
    set jog2 333.0
    set track 329.5
    set specs {
        G2 8 8 0.5 1
        G1 8 8 0.5 1
        E1 16 8 0.5 2
        D1 1 4 0.5 1
    }
    set columns {}
    set x [expr {$x0 + 1.8}]
    foreach {stage pmos_width nmos_width l nf} $specs {
        set pitch [expr {$l + 0.38}]
        set width [expr {2.0 * ($nf * $pitch / 2.0 + 0.51)}]
        set finger [expr {$pmos_width / double($nf)}]
        set p [output_mos MP$stage$suffix pmos $pmos_width $l $nf $x [expr {$prow - $finger - 1.18}]]
        set n [output_mos MN$stage$suffix nmos $nmos_width $l $nf $x $nrow]
        lappend columns [dict create p $p n $n nf $nf]
        set x [expr {$x + $width + $gap}]
    }
    set right [expr {$x - $gap}]
    lassign $columns g2 g1 e1 d1

    # Gates down the columns. A short gate's line is set left of its pads, because a hop
    # landing on the gate itself would come too close to the drain line. The strips of a
    # 1 um finger reach almost to its gate pad, so there the line steps across short of the
    # device and enters the pad from outside.
    set lines {}
    foreach column $columns {
        set p [dict get $column p]
        set n [dict get $column n]
        set line [output_gate $p 0]
        set ends [list [dict get $p bottom] [dict get $n top]]
        if {[dict get $p length] < 1} {
            set line [expr {$line - 0.6}]
            set ends {}
            foreach device [list $p $n] side {-1 1} {
                set y [dict get $device [expr {$side > 0 ? "top" : "bottom"}]]
                set gate_x [output_gate $device 0]
                if {[dict get $device finger] < 2} {
                    set step [expr {$y + 0.6 * $side}]
                    output_wire metal2 0.3 $line $step $gate_x $step
                    output_rect metal2 [expr {$gate_x - 0.14}] $step [expr {$gate_x + 0.14}] $y
                    lappend ends $step
                } else {
                    output_rect metal2 [expr {$line - 0.15}] [expr {$y - 0.145}] \
                        $gate_x [expr {$y + 0.145}]
                    lappend ends $y
                }
            }
        }
        output_wire metal2 0.3 $line [lindex $ends 0] $line [lindex $ends 1]
        output_patch $p 1
        output_patch $n -1
        lappend lines $line
    }
    lassign $lines line_g2 line_g1 line_e1 line_d1

    # Sources to the rails. The 1 um PMOS takes its vias nearer the middle of its strips.
    foreach column $columns {
        set p [dict get $column p]
        set n [dict get $column n]
        set sources [list 0]
        if {[dict get $column nf] == 2} {set sources [list 0 2]}
        set offset [expr {[dict get $p finger] < 2 ? 0.2 : 0.5}]
        foreach k $sources {
            set x [output_column $p $k]
            set y [expr {[dict get $p cy] + $offset}]
            output_via via2 $x $y
            output_wire metal3 0.3 $x $y $x 347.9
            output_stack $x 344.95 1 3
        }
        if {$column eq $g1} continue
        foreach k $sources {
            set x [output_column $n $k]
            set y [expr {[dict get $n cy] - 0.2}]
            output_via via2 $x $y
            output_wire metal3 0.3 $x $y $x [expr {$nrow - 0.9}]
            output_stack $x [expr {$nrow - 0.9}] 1 3
        }
    }

    # drains down the columns
    foreach column [list $g1 $e1 $d1] {
        set p [dict get $column p]
        set n [dict get $column n]
        set x [output_column $p 1]
        set upper [expr {[dict get $p cy] - ([dict get $p finger] < 2 ? 0.2 : 0.5)}]
        set lower [expr {[dict get $n cy] + 0.2}]
        output_via via2 $x $upper
        output_via via2 $x $lower
        output_wire metal3 0.3 $x $upper $x $lower
    }

    # NAND drain and series node
    set p [dict get $g2 p]
    set x [output_column $p 1]
    set upper [expr {[dict get $p cy] - 0.5}]
    output_via via2 $x $upper
    output_path metal3 0.3 [list $x $upper $x $jog2 [output_column [dict get $g1 p] 1] $jog2]
    set n2 [dict get $g2 n]
    set n1 [dict get $g1 n]
    set y [expr {[dict get $n2 cy] - 0.2}]
    output_via via2 [output_column $n2 1] $y
    output_via via2 [output_column $n1 0] $y
    output_wire metal3 0.3 [output_column $n2 1] $y [output_column $n1 0] $y

    # hops to the next gate
    foreach {from x2 y} [list $g1 $line_e1 $jog $e1 $line_d1 $jog2] {
        set x1 [output_column [dict get $from p] 1]
        output_wire metal3 0.3 $x1 $y $x2 $y
        output_via via2 $x2 $y
    }

    # interlock input and sense output on their cross tracks
    output_stack $line_g2 [dict get $cross $interlock] 2 4
    output_via via3 [output_column [dict get $d1 p] 1] [dict get $cross [lindex $outputs 2]]

    # input down to the channel
    set lane [expr {$x0 + 0.3}]
    output_wire metal3 0.3 $lane $track $lane 346.2
    output_stack $lane $track 1 3
    output_wire metal1 0.3 $lane $track $line_g1 $track
    output_via via1 $line_g1 $track
    output_via via2 $lane 346.2
    output_wire metal2 1.0 $lane 346.2 $lane 349.5
    output_pin $input metal2 [expr {$lane - 0.5}] 348.5 [expr {$lane + 0.5}] 350.0

    # NAND and inverter outputs up to the edge
    foreach column [list $g1 $e1] name [lrange $outputs 0 1] {
        set x [output_column [dict get $column p] 1]
        output_wire metal3 0.3 $x [expr {[dict get [dict get $column p] cy] - 0.5}] $x 346.2
        output_via via2 $x 346.2
        output_wire metal2 0.6 $x 346.2 $x 349.5
        output_pin $name metal2 [expr {$x - 0.5}] 348.5 [expr {$x + 0.5}] 350.0
    }

    # supply rails
    set devices {}
    foreach column $columns {
        lappend devices [dict get $column p]
    }
    output_rail $x0 [expr {$right + 0.2}] $prow 1 1.1 [output_corners $devices]
    set devices {}
    foreach column $columns {
        lappend devices [dict get $column n]
    }
    output_rail $x0 [expr {$right + 0.2}] $nrow -1 1.1 [output_corners $devices]
    return $right
}

# The chains are joined by the cross tracks aon and bon on Metal4, each between two vss
# shields. Chain B starts where its input lane meets the sel port of the top cell.
proc output_logic {} {
    global output_layout
    set nrow 318.0
    dict set output_layout logic_row $nrow
    dict set output_layout cross [dict create aon 330.6 bon 332.0]
    set shields {329.9 331.3 332.7}
    set left 39.5
    output_chain A selb 38.5 {gan gap aon} bon
    set end [output_chain B sel 62.58 {gbn gbp bon} aon]

    # vss from the strap and a pin
    output_rect metal1 38.3 [expr {$nrow - 1.6}] [expr {$end + 0.2}] [expr {$nrow - 0.5}]
    set strap [dict get $output_layout dummy2]
    output_rect metal2 $strap [expr {$nrow - 1.2}] 39.0 [expr {$nrow - 0.4}]
    output_via via1 38.7 [expr {$nrow - 0.8}] 0.4 0.4
    set lane 61.08
    output_via via1 $lane [expr {$nrow - 1.0}] 0.4 0.4
    output_wire metal2 0.6 $lane [expr {$nrow - 1.0}] $lane 349.7
    output_pin vss metal2 [expr {$lane - 0.5}] 348.5 [expr {$lane + 0.5}] 350.0

    # cross tracks and shields
    dict for {net y} [dict get $output_layout cross] {
        output_wire metal4 0.3 $left $y $end $y
        label $net c metal4
    }
    foreach y $shields {
        output_wire metal4 0.3 $left $y $end $y
        output_stack $lane $y 2 4
    }
}

# SUPPLIES AND PORTS

proc output_supplies {} {
    global output_layout
    set width [dict get $output_layout width]
    set height [dict get $output_layout height]
    output_pin vss metal3 0.0 0.0 $width 2.0
    output_pin vdd metal3 0.0 [expr {$height - 2.0}] $width $height

    # vdd lane down to the stage
    set lane [dict get $output_layout lane_vdd]
    output_wire metal2 1.0 $lane 37.6 $lane [expr {$height - 0.5}]
    output_via via2 $lane 37.6
    output_via via2 $lane [expr {$height - 1.0}] 0.6 1.2
    output_pin vdd metal2 [expr {$lane - 0.5}] [expr {$height - 1.5}] [expr {$lane + 0.5}] $height

    # vss pin on RD4's end
    output_pin vss metal2 [expr {[dict get $output_layout rd3] - 5.9}] 0.0 \
        [expr {[dict get $output_layout rd3] - 4.9}] 1.5
}

proc ls_draw_output {} {
    global output_layout
    set output_layout [dict create width 90.0 height 350.0 lane_vdd 88.0]
    cellname create ls_output
    load ls_output
    box values 0 0 0 0

    output_divider
    output_stage
    output_compensation
    output_logic
    output_supplies
    output_extblock [dict get $output_layout extblock]
    select top cell
}

# TOP CELL LEVEL_SHIFTER

# TOP CELL HELPERS

proc top_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via with 0.4 um squares of both metals
proc top_via {via x y} {
    switch $via {
        via2 {set metals {metal2 metal3}}
        via3 {set metals {metal3 metal4}}
    }
    foreach metal $metals {
        top_paint $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    top_paint $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 stub from a group pin at y_pin to a track at y_track, with its via2
proc top_stub {x y_pin y_track} {
    top_paint metal2 [expr {$x - 0.2}] [expr {min($y_pin, $y_track) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y_pin, $y_track) + 0.2}]
    top_via via2 $x $y_track
}

# Metal3 track, 0.4 um wide
proc top_track {y x1 x2} {
    top_paint metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# Metal4 lane between two tracks, with a via3 at each end
proc top_lane {x y1 y2} {
    top_paint metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    top_via via3 $x $y1
    top_via via3 $x $y2
}

proc top_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc top_place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    select clear
}

# FLOORPLAN
# The fold sits at the origin with the pairs above it across channel C1; the output group
# stands to the right, with a lane of Metal4 between. Channels C0 (below), C1, C2 (above the
# output) and C3 (above the pairs) hold the Metal3 tracks; Metal4 crosses the groups, which
# use Metal3 and below.

proc top_floorplan {} {
    global top
    array set top {
        fold_y 0.0  fold_top 251.0
        pairs_y 273.0  pairs_top 488.06  pairs_right 265.0
        output_x 276.0  output_top 350.0
        bottom -8.0  top 500.0  left -3.0
    }
}

# ENTRY

proc ls_draw_level_shifter {} {
    global top
    top_floorplan
    ls_draw_pairs
    ls_draw_fold
    ls_draw_output
    if {[cellname list exists level_shifter]} {
        cellname delete level_shifter
    }
    cellname create level_shifter
    load level_shifter
    units microns
    snap internal
    top_place ls_fold 0 $top(fold_y)
    top_place ls_pairs 0 $top(pairs_y)
    top_place ls_output $top(output_x) 0

    set pb $top(pairs_y)
    set pt $top(pairs_top)
    set ft $top(fold_top)
    set ot $top(output_top)
    set ox $top(output_x)

    # CHANNEL C1, BETWEEN FOLD AND PAIRS
    # net, track y, pins of the pairs (bottom edge), pins of the fold (top edge), lane x
    set c1 {
        foldy 252.5 {2.6}   {156.04} {}
        foldx 253.7 {1.0}   {104.04} {}
        gap   254.9 {4.2}   {90.04}  270.5
        gbp   256.1 {5.8}   {170.04} 272.0
        gan   257.3 {62.95} {85.04}  273.5
        gbn   258.5 {66.43} {175.04} 275.0
        fb    259.7 {113.5} {}       266.0
        o1    260.9 {}      {100.04} 267.5
        ncas  262.1 {}      {108.04} 120.0
        a     263.3 {51.04} {}       {}
        b     264.5 {52.84} {}       {}
    }
    foreach {net y from_pairs from_fold lane} $c1 {
        set xs {}
        foreach x $from_pairs {
            top_stub $x [expr {$pb + 0.75}] $y
            lappend xs $x
        }
        foreach x $from_fold {
            top_stub $x [expr {$ft - 0.5}] $y
            lappend xs $x
        }
        if {$lane ne ""} {
            lappend xs $lane
        }
        if {$net in {a b}} {
            lappend xs [expr {$top(left) + 0.5}]
        }
        top_track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    foreach net {a b} y {263.3 264.5} {
        top_label $net metal3 $top(left) [expr {$y - 0.2}] [expr {$top(left) + 1.0}] [expr {$y + 0.2}]
    }

    # CHANNEL C0, BELOW FOLD AND OUTPUT
    # net, track y, lane or join x, pin x on the output's or the fold's bottom edge
    set c0 [list \
        fb    -1.5 266.0 [expr {$ox + 9.6}] \
        o1    -2.7 267.5 [expr {$ox + 73.9}] \
        nout  -3.9 269.0 [expr {$ox + 70.9}] \
        nfold -5.1 145.0 130.04]
    foreach {net y join pin} $c0 {
        top_stub $pin 0.5 $y
        top_track $y $join $pin
    }
    set out_x [expr {$ox + 25.8}]
    top_paint metal2 [expr {$out_x - 0.5}] $top(bottom) [expr {$out_x + 0.5}] 0.5
    top_label out metal2 [expr {$out_x - 0.5}] $top(bottom) [expr {$out_x + 0.5}] [expr {$top(bottom) + 1.0}]

    # CHANNEL C2, ABOVE THE OUTPUT
    set c2 [list \
        gap  351.5 270.5 [expr {$ox + 47.09}] \
        gbp  352.7 272.0 [expr {$ox + 71.17}] \
        gan  353.9 273.5 [expr {$ox + 44.39}] \
        gbn  355.1 275.0 [expr {$ox + 68.47}] \
        vss  356.3 264.5 [expr {$ox + 61.08}]]
    foreach {net y lane pin} $c2 {
        top_stub $pin [expr {$ot - 0.75}] $y
        top_track $y $lane $pin
    }
    foreach net {sel selb} local {62.88 38.8} {
        set x [expr {$ox + $local}]
        top_paint metal2 [expr {$x - 0.5}] [expr {$ot - 0.75}] [expr {$x + 0.5}] $top(top)
        top_label $net metal2 [expr {$x - 0.5}] [expr {$top(top) - 1.0}] [expr {$x + 0.5}] $top(top)
    }

    # CHANNEL C3, ABOVE THE PAIRS
    set c3 {
        nout  489.5 269.0 193.49
        nfold 490.7 145.0 148.53
        ncas  491.9 120.0 126.05
    }
    foreach {net y join pin} $c3 {
        top_stub $pin [expr {$pt - 0.75}] $y
        top_track $y $join $pin
    }
    top_paint metal2 80.59 [expr {$pt - 0.75}] 81.59 $top(top)
    top_label ibias metal2 80.59 [expr {$top(top) - 1.0}] 81.59 $top(top)

    # METAL4 LANES
    top_lane 266.0 -1.5 259.7
    top_lane 267.5 -2.7 260.9
    top_lane 269.0 -3.9 489.5
    top_lane 145.0 -5.1 490.7
    top_lane 120.0 262.1 491.9
    foreach {x y1 y2} {270.5 254.9 351.5  272.0 256.1 352.7  273.5 257.3 353.9  275.0 258.5 355.1} {
        top_lane $x $y1 $y2
    }

    # SUPPLIES
    # vss: the fold's and the output's strips joined below, the pairs' strip by Metal4 from
    # the fold's, and the logic ground of the output from channel C2.
    top_paint metal3 258.0 0.0 278.0 2.0
    top_label vss metal3 262.0 0.0 264.0 2.0
    foreach x {10.0 250.0} {
        top_lane $x 4.5 [expr {$pb + 1.0}]
    }
    top_lane 264.5 1.0 356.3

    # vdd: the pairs' strip extended over the output, Metal4 down to the fold's and the
    # output's strips.
    top_paint metal3 [expr {$top(pairs_right) - 1.0}] [expr {$pt - 8.0}] 279.0 $pt
    top_label vdd metal3 [expr {$top(pairs_right) + 2.0}] [expr {$pt - 8.0}] [expr {$top(pairs_right) + 4.0}] $pt
    foreach x {30.0 240.0} {
        top_lane $x [expr {$ft - 4.0}] [expr {$pt - 4.0}]
    }
    top_lane 278.0 [expr {$ot - 1.0}] [expr {$pt - 4.0}]

    select top cell
    select clear
}

# DRAW AND WRITE
# Run from the output folder: the generated device cells, the .mag files and the GDS land there.
ls_draw_level_shifter
catch {cellname delete (UNNAMED)}
writeall force
gds write level_shifter.gds
quit -noprompt
