source [file join [file dirname [file normalize [info script]]] common.tcl]

guarded {
    foreach variable {NETLIST GDS} {
        if {![info exists ::env($variable)]} {
            fail "$variable is not set"
        }
    }
    units internal
    snap internal
    load latch

    lassign [read_subckt $::env(NETLIST) latch] ports devices
    set pieces [make_pieces $devices {XM3 2 XM4 2 XM5 2}]

    # Columns from left to right, each an NMOS piece under a PMOS piece. The
    # clock inverter is in the middle, the input pair is ABBA about it with the
    # tail split on both sides, and the right half mirrors the left so that
    # both sides of the latch see the same wiring.
    set left_columns {
        {XM23 XM25} {XM22 XM24} {XM14 XM15} {XM6 XM8}
        {XM4.1 XM12} {XM5.1 XM10} {XM3.1 -} {XM1 XM2}
    }
    set right_columns {
        {XM3.2 -} {XM5.2 XM11} {XM4.2 XM13} {XM7 XM9} {XM16 XM17} {XM18 XM20} {XM19 XM21}
    }
    check_placed $devices $pieces [concat {*}$left_columns {*}$right_columns]
    set layouts [device_rows $pieces $left_columns $right_columns]

    # Channels and tracks. Nets of the two halves are paired so that they get
    # mirrored tracks. The ABBA pair wires xp and xm unlike each other, so
    # their tracks are drawn to the same length about the axis through XM1.
    set pairs {xp xm om op s r Q QB qm qbm INP INM}
    set stubs [channel_stubs $pieces $layouts]
    set spines [plan_spines $stubs]
    set middle [dict get $layouts XM1]
    set axis [expr {([dict get $middle left] + [dict get $middle right]) / 2}]
    foreach channel {low middle high} {
        lassign [through_nets [dict get $stubs $channel] $spines] through pins
        dict set channel_through $channel $through
        dict set channel_pins $channel $pins
        set spans [channel_spans $pins $spines]
        set spans [balance_spans $spans {xp xm om op} $axis]
        dict set channel_spans $channel $spans
        dict set channel_tracks $channel [assign_tracks $spans $pins $pairs]
    }

    # row extents, relative to each row's contact edge
    set n_bottom 1e9
    set n_top -1e9
    set n_bars -1e9
    set p_bottom 1e9
    set p_top -1e9
    set p_bars 1e9
    dict for {name layout} $layouts {
        set bars [dict get $layout bars]
        if {[dict get $pieces $name kind] eq "n"} {
            set n_bottom [expr {min($n_bottom, [dict get $layout bottom])}]
            set n_top [expr {max($n_top, [dict get $layout top])}]
            foreach bar $bars {
                set n_bars [expr {max($n_bars, [lindex $bar 3])}]
            }
        } else {
            set p_bottom [expr {min($p_bottom, [dict get $layout bottom])}]
            set p_top [expr {max($p_top, [dict get $layout top])}]
            foreach bar $bars {
                set p_bars [expr {min($p_bars, [lindex $bar 1])}]
            }
        }
    }

    # Heights from the VSS rail up. We keep 140 between m1 shapes and 300
    # between taps, wells and devices. A via pad is 260 high, a rail 480 and a
    # ring side 290, and a stripe's m1 runs 60 past its contacts.
    set pitch [track_pitch]
    set space 140
    set pad 130
    set rail 240
    set keep 300
    set side 290
    set vss 145
    set low_base [expr {$vss + $rail + $space + $pad}]
    set low_top [expr {$low_base + $pitch * ([track_count [dict get $channel_tracks low]] - 1)}]
    set n_edge [expr {max($low_top + $pad + $space + 60, $side + $keep - $n_bottom)}]
    set middle_base [expr {$n_edge + $n_bars + $space + $pad}]
    set middle_top [expr {$middle_base + $pitch * ([track_count [dict get $channel_tracks middle]] - 1)}]
    set n_ring_top [expr {$n_edge + $n_top + $keep + $side}]
    set well_bottom [expr {$n_ring_top + $keep}]
    set p_ring_bottom [expr {$well_bottom + $keep}]
    set p_edge [expr {max($p_ring_bottom + $side + $keep - $p_bottom,
            $middle_top + $pad + $space - $p_bars)}]
    set high_base [expr {$p_edge + 60 + $space + $pad}]
    set high_top [expr {$high_base + $pitch * ([track_count [dict get $channel_tracks high]] - 1)}]
    set vdd [expr {max($high_top + $pad + $space + $rail, $p_edge + $p_top + $keep + $side / 2)}]
    set p_ring_top [expr {$vdd + $side / 2}]
    set edges [dict create n $n_edge p $p_edge]
    set bases [dict create low $low_base middle $middle_base high $high_base]

    # devices
    dict for {name layout} $layouts {
        draw_piece $name $layout [dict get $edges [dict get $pieces $name kind]]
    }

    # wiring
    set levels [dict create]
    set straights [dict create]
    foreach channel {low middle high} {
        set channel_levels [route_channel [dict get $channel_pins $channel] \
                [dict get $channel_spans $channel] [dict get $channel_tracks $channel] \
                [dict get $bases $channel] $edges $spines]
        dict set levels $channel $channel_levels
        dict set straights $channel [route_through [dict get $stubs $channel] \
                [dict get $channel_through $channel] $edges]
        dict for {net y} $channel_levels {
            if {[dict exists $spines $net]} {
                dict lappend spine_levels $net $y
            }
        }
    }
    dict for {net x} $spines {
        route_spine $x [dict get $spine_levels $net]
    }
    foreach pin [dict get $stubs rail] {
        set level [expr {[dict get $pin row] eq "n" ? $vss : $vdd}]
        route_stub $pin [dict get $edges [dict get $pin row]] $level
    }

    # guard rings, rails and well
    set x1 1e9
    set x2 -1e9
    dict for {name layout} $layouts {
        set x1 [expr {min($x1, [dict get $layout left])}]
        set x2 [expr {max($x2, [dict get $layout right])}]
    }
    dict for {channel spans} $channel_spans {
        dict for {net span} $spans {
            set x1 [expr {min($x1, [lindex $span 0])}]
            set x2 [expr {max($x2, [lindex $span 1])}]
        }
    }
    dict for {net x} $spines {
        set x1 [expr {min($x1, $x - 165)}]
        set x2 [expr {max($x2, $x + 165)}]
    }
    set x1 [grid [expr {$x1 - 400 - $side}]]
    set x2 [grid [expr {$x2 + 400 + $side}]]
    guard_ring $x1 0 $x2 $n_ring_top psd psc
    ring_rail $x1 $x2 $vss
    guard_ring $x1 $p_ring_bottom $x2 $p_ring_top nsd nsc
    ring_rail $x1 $x2 $vdd
    rect nwell [expr {$x1 - $keep}] $well_bottom [expr {$x2 + $keep}] [expr {$p_ring_top + $keep}]

    # Ports in the subcircuit's order: supplies on their rails, nets with a
    # spine on its foot, a straight net on its middle, the rest on a track.
    set index 1
    set centre [grid [expr {($x1 + $x2) / 2.0}]]
    foreach port $ports {
        if {$port eq "VSS"} {
            port_label $port $index m1 $centre $vss
        } elseif {$port eq "VDD"} {
            port_label $port $index m1 $centre $vdd
        } elseif {[dict exists $spines $port]} {
            set foot [lindex [lsort -integer [dict get $spine_levels $port]] 0]
            port_label $port $index m3 [dict get $spines $port] $foot
        } elseif {[dict exists $straights middle $port]} {
            port_label $port $index m1 [dict get $channel_through middle $port] \
                    [dict get $straights middle $port]
        } else {
            set channel ""
            foreach candidate {middle low high} {
                if {$channel eq "" && [dict exists $levels $candidate $port]} {
                    set channel $candidate
                }
            }
            if {$channel eq ""} {
                fail "port $port reaches no device"
            }
            lassign [dict get $channel_spans $channel $port] left right
            port_label $port $index m2 [grid [expr {($left + $right) / 2.0}]] \
                    [dict get $levels $channel $port]
        }
        incr index
    }

    select top cell
    lassign [scaled [box values]] left bottom right top
    puts "latch: [expr {($right - $left) / 1000.0}] um x [expr {($top - $bottom) / 1000.0}] um"
    gds write $::env(GDS)
}
exit 0
