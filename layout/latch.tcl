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
    # The clock inverter sits on the axis. Two fingers put its clkb drain in
    # the middle, because one finger leaves clkb nearer op than om.
    set pieces [make_pieces $devices {XM3 2 XM4 2 XM5 2} {XM1 2 XM2 2}]

    # The core sits under the logic, both mirrored about x = 0. The input pair
    # is interdigitated ABAB with the tail switch in the middle, so the mirror
    # turns every XM4 piece into an XM5 piece. xp and xm then overlap, and they
    # swap tracks at the axis to keep their wiring mirrored too. The
    # cross-coupled NMOS sit over the middle and the PMOS over them. The logic
    # keeps the clock inverter on the axis.
    set pair {{n top {XM4.1 XM5.1 XM3.1 XM3.2 XM4.2 XM5.2} 3}}
    set cross {{n top {XM6 1200 XM7} 2}}
    set loads {{p bottom {XM12 XM10 XM8 XM9 XM11 XM13} 3}}
    set logic {
        {n top {XM23 XM22 XM14 XM1 XM16 XM18 XM19} 4}
        {p bottom {XM25 XM24 XM15 XM2 XM17 XM20 XM21} 4}
    }
    set stack {VSS}
    foreach group [list $pair $cross $loads] {
        lappend stack {*}[place_rows $pieces $group]
    }
    lappend stack VDD VSS {*}[place_rows $pieces $logic] VDD

    set layouts [dict create]
    foreach entry $stack {
        if {[llength $entry] > 1} {
            set layouts [dict merge $layouts [dict get $entry layouts]]
        }
    }
    check_placed $devices $pieces [dict keys $layouts]

    # Channels and tracks. Nets of the two halves are paired so that they get
    # mirrored tracks.
    set pairs {xp xm om op s r Q QB qm qbm INP INM}
    set stubs [channel_stubs $stack]
    # The xp and xm spines are wished two pitches out from om and op, which
    # would otherwise draw them next to their own and load om and op.
    set pitch 630
    set spines [plan_spines $stubs [list xp [expr {-4 * $pitch}] xm [expr {4 * $pitch}]] $pitch]
    set counts [dict create]
    set channel_through [dict create]
    set channel_pins [dict create]
    set channel_spans [dict create]
    set channel_tracks [dict create]
    set channel_crossings [dict create]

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
        set spans [balance_spans $spans {xp xm om op} 0]
        dict set channel_spans $channel $spans
        set tracks [assign_tracks $spans $pins $pairs]
        # clkb between the crossing om and op, so that it couples to both alike
        set tracks [reorder_tracks $tracks {op clkb om}]

        # Spines that start here leave from the top track, and the spines
        # that pass block a crossing under them.
        set blocked {}
        dict for {net x} $spines {
            lassign [dict get $reach $net] low high
            if {$low == $channel} {
                set tracks [raise_track $tracks $spans $pins $net]
            }
        }
        dict for {net x} $spines {
            lassign [dict get $reach $net] low high
            if {$low <= $channel && $channel <= $high} {
                set bottom [expr {$low < $channel ? -1 : [dict get $tracks $net]}]
                set top [expr {$high > $channel ? 1000 : [dict get $tracks $net]}]
                lappend blocked [list $x $bottom $top]
            }
        }
        dict set channel_tracks $channel $tracks

        # xp and xm, and INP and INM over them, swap tracks at the axis. The
        # first of a pair jogs on m2 under the other's m3 bridge. The bridge
        # picks up about 0.01 fF more from clkb, and with it on xm the offset
        # is 0.05 mV against 0.14 mV the other way round.
        dict set channel_crossings $channel [crossings $spans $tracks $pins {xp xm INP INM} $blocked]
        dict set counts $channel [track_count [dict get $channel_tracks $channel]]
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
                [dict get $channel_tracks $channel] $base $edges $spines \
                [dict get $channel_crossings $channel]]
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
    # the left and VDD on the right.
    foreach supply {VSS VDD} x [list [expr {$x1 + $side / 2}] [expr {$x2 - $side / 2}]] {
        set ys {}
        dict for {item y} $rails {
            if {[lindex $stack $item] eq $supply} {
                via_stack $x $y m1 m2
                lappend ys $y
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
    puts "latch: [expr {($right - $left) / 1000.0}] um x [expr {($top - $bottom) / 1000.0}] um"
    gds write $::env(GDS)
}
exit 0
