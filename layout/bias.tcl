source [file join [file dirname [file normalize [info script]]] common.tcl]

guarded {
    foreach variable {NETLIST GDS} {
        if {![info exists ::env($variable)]} {
            fail "$variable is not set"
        }
    }
    units internal
    snap internal
    load bias

    lassign [read_subckt $::env(NETLIST) bias] ports devices

    # Each mirror device is cut in two halves, one in each row of its ring.
    # The NMOS are first folded into two narrower fingers to allow that.
    set halves {}
    set folds {}
    foreach name {XMM0 XMM1 XMM2 XMM3 XMM4} {
        lappend halves $name 2
        lappend folds $name 2
    }
    foreach name {XMP0 XMP1 XMP2 XMP4 XMP5 XMP6 XMP7} {
        lappend halves $name 2
    }
    set pieces [make_pieces $devices $halves $folds]

    # The VDD ends of the pull-up resistors lie inside the substrate ring,
    # away from every VDD rail, so they are wired as a net of their own.
    # Its track runs out to the VDD strip on the right of the cell.
    set strap VDD_strap
    dict for {name piece} $pieces {
        if {[dict get $piece kind] eq "r"} {
            foreach terminal {drain source} {
                if {[dict get $piece $terminal] eq "VDD"} {
                    dict set pieces $name $terminal $strap
                }
            }
        }
    }

    # Both mirrors are common-centroid. Each row of a ring holds one half of
    # every mirror device, the second row in the reverse order of the first,
    # with the diode in the middle. Columns right of the diode are mirrored,
    # so every device but the diode has a half of each orientation. The
    # rows carry no end dummies, since the router takes no gate to a supply.
    # The resistors stand in the upper NMOS row, the pull-ups at its right
    # end next to the VDD strip.
    set nmos {
        {n top {XMB0 XMNC XMI0 XMM3.1 XMM2.1 XMM0.1 XMM1.1 XMM4.1 XMC2 XMK1 - -} 6}
        {n bottom {XMT0 XMC3 XR1 XMM4.2 XMM1.2 XMM0.2 XMM2.2 XMM3.2 XR4 XR0 XR3 XR2} 6}
    }
    set pmos {
        {p top {XMPC XMP5.1 XMP4.1 XMP7.1 XMP0.1 XMP2.1 XMP6.1 XMP1.1 -} 5}
        {p bottom {XMS0 XMP1.2 XMP6.2 XMP2.2 XMP0.2 XMP7.2 XMP4.2 XMP5.2 XMC0} 5}
    }
    set placed {}
    foreach row [concat $nmos $pmos] {
        lappend placed {*}[lindex $row 2]
    }
    check_placed $devices $pieces $placed
    set stack [list VSS {*}[place_rows $pieces $nmos] VSS VDD {*}[place_rows $pieces $pmos] VDD]

    set layouts [dict create]
    foreach entry $stack {
        if {[llength $entry] > 1} {
            set layouts [dict merge $layouts [dict get $entry layouts]]
        }
    }

    # channels and tracks
    set stubs [channel_stubs $stack]
    set pitch 630
    set spines [plan_spines $stubs {} $pitch]
    set devices_right -1e9
    dict for {name layout} $layouts {
        set devices_right [expr {max($devices_right, [dict get $layout right])}]
    }
    set counts [dict create]
    set channel_through [dict create]
    set channel_pins [dict create]
    set channel_spans [dict create]
    set channel_tracks [dict create]

    # channels each net reaches
    set reach [dict create]
    dict for {channel pins} $stubs {
        if {$channel eq "rail"} continue
        foreach pin $pins {
            set net [dict get $pin net]
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $channel)}] [expr {max($high, $channel)}]]
            } else {
                dict set reach $net [list $channel $channel]
            }
        }
    }
    dict for {channel pins} $stubs {
        if {$channel eq "rail"} continue
        lassign [through_nets $pins $spines] through pins
        dict set channel_through $channel $through
        dict set channel_pins $channel $pins
        set spans [channel_spans $pins $spines]

        # The strap's track reaches past every device, so that no other
        # net shares it on the way to the strip.
        if {[dict exists $spans $strap]} {
            dict set spans $strap [list [lindex [dict get $spans $strap] 0] [expr {$devices_right + 185}]]
        }
        dict set channel_spans $channel $spans
        set tracks [assign_tracks $spans $pins {}]

        # spines that start here leave from the top track
        dict for {net x} $spines {
            lassign [dict get $reach $net] low high
            if {$low == $channel} {
                set tracks [raise_track $tracks $spans $pins $net]
            }
        }
        dict set channel_tracks $channel $tracks
        dict set counts $channel [track_count $tracks]
    }
    set heights [stack_heights $stack $counts]
    set edges [dict get $heights edges]
    set rails [dict get $heights levels]

    # devices
    dict for {item edge} $edges {
        dict for {name layout} [dict get [lindex $stack $item] layouts] {
            draw_piece $name $layout $edge
        }
    }

    # wiring
    set levels [dict create]
    set straights [dict create]
    set spine_levels [dict create]
    dict for {channel pins} $channel_pins {
        set base [expr {[dict exists $heights bases $channel] ? [dict get $heights bases $channel] : 0}]
        set channel_levels [route_channel $pins [dict get $channel_spans $channel] \
                [dict get $channel_tracks $channel] $base $edges $spines {}]
        dict set levels $channel $channel_levels
        dict set straights $channel [route_through [dict get $stubs $channel] \
                [dict get $channel_through $channel] $edges]
        dict for {net -} $channel_levels {
            if {[dict exists $spines $net]} {
                dict lappend spine_levels $net [level_at $channel_levels $net [dict get $spines $net]]
            }
        }
    }
    dict for {net x} $spines {
        route_spine $x [dict get $spine_levels $net]
    }
    foreach pin [dict get $stubs rail] {
        route_stub $pin [dict get $edges [dict get $pin row]] [dict get $rails [dict get $pin rail]]
    }

    # guard rings, rails and wells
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
    set side 290
    set keep 300
    set x1 [grid [expr {$x1 - 400 - $side}]]
    set x2 [grid [expr {$x2 + 400 + $side}]]
    foreach ring [dict get $heights rings] {
        lassign $ring kind y1 y2
        if {$kind eq "n"} {
            guard_ring $x1 $y1 $x2 $y2 psd psc
        } else {
            guard_ring $x1 $y1 $x2 $y2 nsd nsc
            rect nwell [expr {$x1 - $keep}] [expr {$y1 - $keep}] [expr {$x2 + $keep}] [expr {$y2 + $keep}]
        }
    }
    dict for {item y} $rails {
        ring_rail $x1 $x2 $y
    }

    # The rails of each supply are joined on m2 over the ring sides, VSS on
    # the left and VDD on the right. The VDD strip reaches down to the
    # strap's track too.
    set strip [expr {$x2 - $side / 2}]
    foreach supply {VSS VDD} x [list [expr {$x1 + $side / 2}] $strip] {
        set ys {}
        dict for {item y} $rails {
            if {[lindex $stack $item] eq $supply} {
                via_stack $x $y m1 m2
                lappend ys $y
            }
        }
        if {$supply eq "VDD"} {
            dict for {channel channel_levels} $levels {
                if {[dict exists $channel_levels $strap]} {
                    set y [lindex [dict get $channel_levels $strap] 1]
                    rect m2 [expr {$devices_right + 185}] [expr {$y - 140}] $x [expr {$y + 140}]
                    lappend ys $y
                }
            }
        }
        set ys [lsort -integer $ys]
        rect m2 [expr {$x - 160}] [expr {[lindex $ys 0] - 130}] [expr {$x + 160}] [expr {[lindex $ys end] + 130}]
    }

    # Ports in the subcircuit's order: supplies on their first rail, nets
    # with a spine on its foot, a straight net on its middle, the rest on a
    # track.
    set index 1
    foreach port $ports {
        set done 0
        if {$port in {VDD VSS}} {
            dict for {item y} $rails {
                if {!$done && [lindex $stack $item] eq $port} {
                    port_label $port $index m1 0 $y
                    set done 1
                }
            }
        } elseif {[dict exists $spines $port]} {
            set foot [lindex [lsort -integer [dict get $spine_levels $port]] 0]
            port_label $port $index m3 [dict get $spines $port] $foot
            set done 1
        } else {
            dict for {channel middles} $straights {
                if {!$done && [dict exists $middles $port]} {
                    port_label $port $index m1 [dict get $channel_through $channel $port] \
                            [dict get $middles $port]
                    set done 1
                }
            }
            dict for {channel channel_levels} $levels {
                if {!$done && [dict exists $channel_levels $port]} {
                    lassign [dict get $channel_spans $channel $port] left right
                    set x [grid [expr {($left + $right) / 2.0}]]
                    port_label $port $index m2 $x [level_at $channel_levels $port $x]
                    set done 1
                }
            }
        }
        if {!$done} {
            fail "port $port reaches no device"
        }
        incr index
    }

    select top cell
    lassign [scaled [box values]] left bottom right top
    puts "bias: [expr {($right - $left) / 1000.0}] um x [expr {($top - $bottom) / 1000.0}] um"
    gds write $::env(GDS)
}
exit 0
