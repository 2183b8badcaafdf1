# Coordinates are in nm; Magic's internal unit here is 5 nm.
source [file join [file dirname [file normalize [info script]]] spice_lines.tcl]

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

# Runs the body and turns any Tcl error into a non-zero exit, because Magic
# itself carries on after an error in the script and exits with 0.
proc guarded {body} {
    if {[catch {uplevel 1 $body} message]} {
        fail $message
    }
}

# Generators

# Checks the environment, opens the cell and reads its subcircuit
proc start_layout {cell} {
    foreach variable {NETLIST GDS} {
        if {![info exists ::env($variable)]} {
            fail "$variable is not set"
        }
    }
    units internal
    snap internal
    load $cell
    return [read_subckt $::env(NETLIST) $cell]
}

proc finish_layout {cell} {
    select top cell
    lassign [scaled [box values]] left bottom right top
    puts "$cell: [expr {($right - $left) / 1000.0}] um x [expr {($top - $bottom) / 1000.0}] um"
    gds write $::env(GDS)
}

# Netlist

proc read_subckt {path cell} {
    if {[catch {spice_lines $path} numbered]} {
        fail $numbered
    }
    set lines [lmap entry $numbered {lindex $entry 1}]

    set ports {}
    set devices [dict create]
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$name eq $cell} {
                set inside 1
                set ports $rest
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} continue
        set device [parse_device $line]
        dict set devices [dict get $device name] $device
    }
    if {$ports eq ""} {
        fail "netlist $path has no subcircuit $cell"
    }
    return [list $ports $devices]
}

# MOS devices are kinds n and p (the native nfet_03v3_nvt is an n with its
# own generator), a resistor is r with its ends as drain and source, and a
# MIM capacitor is c with its top plate as drain and its bottom as source.
proc parse_device {line} {
    if {![regexp {^(X\S+)\s+(.*?)\s*(sky130_fd_pr__\S+)\s*(.*)$} $line -> name nodes model rest]} {
        fail "garbled device line: $line"
    }
    set nodes [regexp -all -inline {\S+} $nodes]
    switch -regexp -matchvar match -- $model {
        {^sky130_fd_pr__([np])fet_01v8_lvt$} {
            set kind [lindex $match 1]
            set terminals {drain gate source bulk}
            set required {w l nf m}
        }
        {^sky130_fd_pr__nfet_03v3_nvt$} {
            set kind n
            set terminals {drain gate source bulk}
            set required {w l nf m}
        }
        {^sky130_fd_pr__res_xhigh_po_0p35$} {
            set kind r
            set terminals {drain source bulk}
            set required {l m}
        }
        {^sky130_fd_pr__cap_mim_m3_1$} {
            set kind c
            set terminals {drain source}
            set required {w l m}
        }
        default {
            fail "$name has model $model, which has no generator here"
        }
    }
    if {[llength $nodes] != [llength $terminals]} {
        fail "garbled device line: $line"
    }
    set parameters [dict create]
    set pattern {([A-Za-z_]\w*)=('[^']*'|[^\s']+)}
    foreach {- key value} [regexp -all -inline $pattern $rest] {
        dict set parameters [string tolower $key] $value
    }
    if {[string trim [regsub -all $pattern $rest ""]] ne ""} {
        fail "garbled parameters on $name: $rest"
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            fail "$name has no [string toupper $key]"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$name has [string toupper $key]=$value, which is not a positive number"
        }
    }
    foreach key {nf m} {
        if {$key in $required && ![string is integer -strict [dict get $parameters $key]]} {
            fail "$name has a fractional [string toupper $key]"
        }
    }
    set device [dict create name $name kind $kind model $model \
            drain "" gate "" source "" bulk "" w 0 l 0 nf 1 m 1]
    foreach terminal $terminals node $nodes {
        dict set device $terminal $node
    }
    foreach key $required {
        dict set device $key [dict get $parameters $key]
    }
    return $device
}

# A piece is a part of one device that is drawn as one generated cell, m times
# side by side. Names are XM4 for a whole device or XM4.2 for the second of
# its finger groups. A device in folds is drawn with that many times its
# fingers, each as much narrower.
proc make_pieces {devices splits {folds {}}} {
    set pieces [dict create]
    dict for {name device} $devices {
        set groups 1
        if {[dict exists $splits $name]} {
            set groups [dict get $splits $name]
        }
        set nf [dict get $device nf]
        if {[dict exists $folds $name]} {
            set nf [expr {$nf * [dict get $folds $name]}]
        }
        if {$nf % $groups != 0} {
            fail "$name has nf=$nf, which does not split into $groups equal groups"
        }
        set piece [dict merge $device [dict create nf [expr {$nf / $groups}] \
                finger [expr {round(1000.0 * [dict get $device w] / $nf) / 1000.0}]]]
        if {$groups == 1} {
            dict set pieces $name $piece
        } else {
            for {set group 1} {$group <= $groups} {incr group} {
                dict set pieces $name.$group $piece
            }
        }
    }
    return $pieces
}

proc check_placed {devices pieces placed} {
    foreach name $placed {
        if {$name ne "-" && ![dict exists $pieces $name]} {
            set device [lindex [split $name .] 0]
            if {![dict exists $devices $device]} {
                fail "$device is missing from the netlist"
            }
            fail "$name is not a piece of $device as split"
        }
    }
    foreach name [dict keys $pieces] {
        if {[lsearch -exact $placed $name] < 0} {
            fail "$name is in the netlist but has no place in the layout"
        }
    }
}

# Drawing

proc grid {value} {
    return [expr {5 * round($value / 5.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {int($x1) / 5}] [expr {int($y1) / 5}] \
            [expr {int($x2) / 5}] [expr {int($y2) / 5}]
    paint $layer
}

# Square vias, with the extra metal enclosure along x
proc via_stack {x y from to} {
    set layers {m1 m2 m3}
    for {set level [lsearch $layers $from]} {$level < [lsearch $layers $to]} {incr level} {
        if {[lindex $layers $level] eq "m1"} {
            rect m1 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]
            rect m2 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]
            rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
        } else {
            rect m2 [expr {$x - 185}] [expr {$y - 140}] [expr {$x + 185}] [expr {$y + 140}]
            rect m3 [expr {$x - 165}] [expr {$y - 165}] [expr {$x + 165}] [expr {$y + 165}]
            rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
        }
    }
}

# Devices

# Generated cell of a piece with its gate contacts on one side, and where
# its contacts lie in its own coordinates
proc device_cell {piece side} {
    global device_cells
    if {[dict get $piece kind] eq "r"} {
        return [resistor_cell $piece $side]
    }
    set model [dict get $piece model]
    set key [list $model [dict get $piece finger] [dict get $piece l] [dict get $piece nf] $side]
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }

    # Short gates with several fingers get a 0.26 um contact pitch instead of
    # the kit's alternating contacts, so that every gate contact is in one row.
    set name [magic::gencell_makecell sky130::$model \
            w [dict get $piece finger] l [dict get $piece l] nf [dict get $piece nf] m 1 \
            guard 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
            min_allc 0 min_effl 0.26]

    lassign [cell_boxes $name {ndiffc,pdiffc,mvndiffc,mvpdiffc polycont}] outline contacts gates

    set device_cells($key) [dict create name $name outline $outline \
            contacts $contacts gates $gates nf [dict get $piece nf] side $side]
    return $device_cells($key)
}

# Outline of a generated cell and the bounding box of each group of layers
proc cell_boxes {name groups} {
    pushstack $name
    select top cell
    set boxes [list [scaled [box values]]]
    foreach layers $groups {
        select clear
        select area $layers
        lappend boxes [scaled [select bbox]]
    }
    select clear
    popstack
    return $boxes
}

proc scaled {values} {
    set result {}
    foreach value $values {
        lappend result [expr {5 * $value}]
    }
    return $result
}

# Centres of source and drain stripes, left to right
proc stripes {cell} {
    lassign [dict get $cell contacts] x1 - x2 -
    set nf [dict get $cell nf]
    set first [expr {$x1 + 85}]
    set pitch [expr {($x2 - 85 - $first) / double($nf)}]
    set result {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend result [grid [expr {$first + $index * $pitch}]]
    }
    return $result
}

proc cell_width {cell} {
    lassign [dict get $cell contacts] x1 - x2 -
    return [expr {$x2 - $x1 + 120}]
}

# Lays out one piece from its left diffusion edge, with y measured from the
# row's contact edge on the side away from the gates.
# Even stripes are the source; a mirrored piece counts them from the right.
proc piece_layout {piece cell left mirror} {
    if {[dict get $piece kind] eq "r"} {
        return [resistor_layout $piece $cell $left]
    }
    set width [cell_width $cell]
    lassign [dict get $cell contacts] cx1 cy1 cx2 cy2
    lassign [dict get $cell gates] gx1 gy1 gx2 gy2
    lassign [dict get $cell outline] - oy1 - oy2
    set nf [dict get $piece nf]
    set origin_y [expr {[dict get $cell side] eq "top" ? -$cy1 : -$cy2}]

    set origins [copy_origins $piece $cell $left]
    set pins {}
    set bars {}
    foreach origin_x $origins {
        set index 0
        foreach x [stripes $cell] {
            set order [expr {$mirror ? $nf - $index : $index}]
            set terminal [expr {$order % 2 == 0 ? "source" : "drain"}]
            lappend pins [dict create kind sd net [dict get $piece $terminal] \
                    x [expr {$origin_x + $x}] \
                    y1 [expr {$origin_y + $cy1}] y2 [expr {$origin_y + $cy2}]]
            incr index
        }

        set bar [list [expr {$origin_x + $gx1 - 60}] [expr {$origin_y + $gy1 - 30}] \
                [expr {$origin_x + $gx2 + 60}] [expr {$origin_y + $gy2 + 30}]]
        lappend bars $bar
        lappend pins [dict create kind gate net [dict get $piece gate] \
                x [grid [expr {$origin_x + ($cx1 + $cx2) / 2.0}]] \
                y1 [lindex $bar 1] y2 [lindex $bar 3]]
    }
    set copies [dict get $piece m]
    return [dict create cell [dict get $cell name] origins $origins origin_y $origin_y \
            pins $pins bars $bars \
            bottom [expr {$origin_y + $oy1}] top [expr {$origin_y + $oy2}] \
            left $left right [expr {$left + $copies * $width + ($copies - 1) * [piece_gap]}]]
}

# x of each copy's origin, the first copy's diffusion at left
proc copy_origins {piece cell left} {
    set width [cell_width $cell]
    set first [lindex [dict get $cell contacts] 0]
    set origins {}
    for {set copy 0} {$copy < [dict get $piece m]} {incr copy} {
        lappend origins [expr {$left + $copy * ($width + [piece_gap]) - ($first - 60)}]
    }
    return $origins
}

# Instances and gate bars of a piece, contact edge at y = edge
proc draw_piece {name layout edge} {
    set origin_y [expr {$edge + [dict get $layout origin_y]}]
    set copy 0
    foreach origin_x [dict get $layout origins] {
        box values [expr {$origin_x / 5}] [expr {$origin_y / 5}] \
                [expr {$origin_x / 5}] [expr {$origin_y / 5}]
        select cell [getcell [dict get $layout cell] child 0 0]
        identify [string map {. _} $name]_$copy
        incr copy
    }
    select clear

    # gate bars
    foreach bar [dict get $layout bars] {
        lassign $bar x1 y1 x2 y2
        rect m1 $x1 [expr {$y1 + $edge}] $x2 [expr {$y2 + $edge}]
    }
}

proc piece_width {piece cell} {
    set copies [dict get $piece m]
    return [expr {$copies * [cell_width $cell] + ($copies - 1) * [piece_gap]}]
}

# Diffusion gap between neighbouring pieces
proc piece_gap {} {
    return 420
}

# Rows that share column widths, each given as {kind side columns mirror},
# where side is where the gate contacts go and columns from index mirror on
# are mirrored. Every row is centred on x = 0. A number in place of a piece
# is an empty column of that width, and "-" one as wide as the others make it.
proc place_rows {pieces rows} {
    set supply [dict create n VSS p VDD]
    set widths {}
    set cells [dict create]
    foreach row $rows {
        lassign $row kind side columns
        set index 0
        foreach name $columns {
            if {[llength $widths] <= $index} {
                lappend widths 0
            }
            if {[string is integer -strict $name]} {
                lset widths $index [expr {max([lindex $widths $index], $name)}]
            } elseif {$name ne "-"} {
                if {![dict exists $pieces $name]} {
                    set device [lindex [split $name .] 0]
                    if {[llength [dict filter $pieces key $device $device.*]] == 0} {
                        fail "$device is missing from the netlist"
                    }
                    fail "$name is not a piece of $device as split"
                }
                set piece [dict get $pieces $name]
                if {[row_kind $piece] ne $kind} {
                    fail "$name is placed in the wrong row"
                }
                if {[dict get $piece bulk] ne [dict get $supply $kind]} {
                    fail "$name has its body on [dict get $piece bulk], not [dict get $supply $kind]"
                }
                set cell [device_cell $piece $side]
                dict set cells $name $cell
                lset widths $index [expr {max([lindex $widths $index], [piece_width $piece $cell])}]
            }
            incr index
        }
    }
    set total [expr {([llength $widths] - 1) * [piece_gap]}]
    foreach width $widths {
        incr total $width
    }

    set result {}
    foreach row $rows {
        lassign $row kind side columns mirror
        set layouts [dict create]
        set left [grid [expr {-$total / 2.0}]]
        set index 0
        foreach name $columns width $widths {
            if {$name ne "-" && ![string is integer -strict $name]} {
                set piece [dict get $pieces $name]
                set cell [dict get $cells $name]
                set offset [grid [expr {($width - [piece_width $piece $cell]) / 2.0}]]
                dict set layouts $name [piece_layout $piece $cell [expr {$left + $offset}] \
                        [expr {$index >= $mirror}]]
            }
            set left [expr {$left + $width + [piece_gap]}]
            incr index
        }
        lappend result [dict create kind $kind side $side layouts $layouts]
    }
    return $result
}

# Resistors

# Resistors stand in NMOS rows, on the substrate that their body is tied to.
proc row_kind {piece} {
    set kind [dict get $piece kind]
    return [expr {$kind eq "r" ? "n" : $kind}]
}

# Generated cell of an upright poly resistor, and where its end pads lie in
# its own coordinates. The model's name gives the width (0p35 is 0.35 um).
proc resistor_cell {piece side} {
    global device_cells
    set model [dict get $piece model]
    set key [list $model [dict get $piece l] $side]
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    if {![regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
        fail "$model gives no resistor width"
    }

    set name [magic::gencell_makecell sky130::$model \
            w $whole.$fraction l [dict get $piece l] m 1 nx 1 guard 0]

    pushstack $name
    select top cell
    set outline [box values]
    lassign $outline x1 y1 x2 y2
    set pads {}
    foreach half [list [list $y1 0] [list 0 $y2]] {
        select clear
        box values $x1 [lindex $half 0] $x2 [lindex $half 1]
        select area m1
        lappend pads [scaled [select bbox]]
    }
    select clear
    popstack

    # The contacts box sets the width that a row gives the piece. It is
    # widened by 305 on each side, because the resistor's marker (rpm) is
    # at least 1.27 um wide and keeps 0.325 um from N+ diffusion. That puts
    # the poly 0.785 um from it, where a piece gap leaves 0.48 um.
    set outline [scaled $outline]
    lassign $outline x1 y1 x2 y2
    set contacts [list [expr {$x1 - 305}] $y1 [expr {$x2 + 305}] $y2]
    set device_cells($key) [dict create name $name outline $outline \
            contacts $contacts pads $pads nf 1 side $side]
    return $device_cells($key)
}

# Lays out a resistor like a piece, with its end on the stripe side at
# y = 0. An end on a supply faces the stripe side, where a supply meets its
# rail, and otherwise the drain faces the gate side. The router takes the
# end on the gate side as a gate pin, so that it goes to that channel.
proc resistor_layout {piece cell left} {
    set width [cell_width $cell]
    lassign [dict get $cell outline] - oy1 - oy2
    set gates_up [expr {[dict get $cell side] eq "top"}]
    set origin_y [expr {$gates_up ? -$oy1 : -$oy2}]

    set inner [dict get $piece drain]
    set outer [dict get $piece source]
    if {$inner in {VDD VSS}} {
        lassign [list $outer $inner] inner outer
    }
    if {$inner in {VDD VSS}} {
        fail "[dict get $piece name] has both ends on supplies"
    }

    set origins [copy_origins $piece $cell $left]
    set pins {}
    set bars {}
    foreach origin_x $origins {
        foreach pad [dict get $cell pads] upper {0 1} {
            lassign $pad x1 y1 x2 y2
            set box [list [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
                    [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]]
            set x [grid [expr {$origin_x + ($x1 + $x2) / 2.0}]]
            if {$upper == $gates_up} {
                lappend bars $box
                lappend pins [dict create kind gate net $inner x $x \
                        y1 [lindex $box 1] y2 [lindex $box 3]]
            } else {
                lappend pins [dict create kind sd net $outer x $x \
                        y1 [lindex $box 1] y2 [lindex $box 3]]
            }
        }
    }
    # The marker reaches 0.2 um past the ends, so the extent given to the
    # stack is 225 more than the poly, to keep N+ diffusion 0.525 um away.
    set copies [dict get $piece m]
    return [dict create cell [dict get $cell name] origins $origins origin_y $origin_y \
            pins $pins bars $bars \
            bottom [expr {$origin_y + $oy1 - 225}] top [expr {$origin_y + $oy2 + 225}] \
            left $left right [expr {$left + $copies * $width + ($copies - 1) * [piece_gap]}]]
}

# Routing

# Pins by channel. The stack runs bottom to top through rails (a supply name)
# and rows; channel k lies just under item k. Gate pins go to the channel on
# the gate side of their row and stripes to the other one, where a supply
# stripe must meet its own rail.
# With supply_tracks, a supply pin that does not face its own rail takes a
# track like any other net.
proc channel_stubs {stack {supply_tracks 0}} {
    set stubs [dict create rail {}]
    set count [llength $stack]
    for {set item 0} {$item < $count} {incr item} {
        set row [lindex $stack $item]
        if {[llength $row] == 1} continue
        set gates_up [expr {[dict get $row side] eq "top"}]
        dict for {name layout} [dict get $row layouts] {
            foreach pin [dict get $layout pins] {
                dict set pin row $item
                set net [dict get $pin net]
                set gate [expr {[dict get $pin kind] eq "gate"}]
                set up [expr {$gate == $gates_up}]
                set channel [expr {$up ? $item + 1 : $item}]
                set beyond [lindex $stack [expr {$up ? $item + 1 : $item - 1}]]
                dict set pin from [expr {$up ? "below" : "above"}]
                if {$net in {VDD VSS} && $beyond eq $net} {
                    dict set pin rail [expr {$up ? $item + 1 : $item - 1}]
                    dict lappend stubs rail $pin
                } elseif {$net in {VDD VSS} && !$supply_tracks} {
                    fail "$name ties a [dict get $pin kind] to $net away from its rail"
                } else {
                    dict lappend stubs $channel $pin
                }
            }
        }
    }
    return $stubs
}

# m3 spines for nets in several channels, and for the forced ones, near the
# mean of their pins unless a wish places them
proc plan_spines {stubs wishes pitch {forced {}}} {
    set channels [dict create]
    set xs [dict create]
    dict for {channel pins} $stubs {
        if {$channel eq "rail"} continue
        foreach pin $pins {
            set net [dict get $pin net]
            dict set channels $net $channel 1
            dict lappend xs $net [dict get $pin x]
        }
    }
    set nets {}
    set wanted {}
    dict for {net used} $channels {
        if {[dict size $used] < 2 && $net ni $forced} continue
        set sum 0.0
        foreach x [dict get $xs $net] {
            set sum [expr {$sum + $x}]
        }
        lappend nets $net
        if {[dict exists $wishes $net]} {
            lappend wanted [dict get $wishes $net]
        } else {
            lappend wanted [expr {$sum / [llength [dict get $xs $net]]}]
        }
    }
    set spines [dict create]
    foreach net $nets x [spread $wanted $pitch] {
        dict set spines $net $x
    }
    return $spines
}

# Nets whose pins in a channel all share one x, and which have no spine, run
# straight across on m1 where no other stub comes near. Returns those nets
# with their x, and the pins left for the tracks.
proc through_nets {pins spines} {
    set xs [dict create]
    foreach pin $pins {
        dict lappend xs [dict get $pin net] [dict get $pin x]
    }
    set through [dict create]
    dict for {net list} $xs {
        if {[dict exists $spines $net] || [llength $list] < 2} continue
        if {[llength [lsort -unique $list]] > 1} continue
        set x [lindex $list 0]
        set clear 1
        foreach pin $pins {
            if {[dict get $pin net] ne $net && abs([dict get $pin x] - $x) < 450} {
                set clear 0
            }
        }
        if {$clear} {
            dict set through $net $x
        }
    }
    set rest {}
    foreach pin $pins {
        if {![dict exists $through [dict get $pin net]]} {
            lappend rest $pin
        }
    }
    return [list $through $rest]
}

# Track extent of each net in a channel
proc channel_spans {pins spines} {
    set spans [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set x [dict get $pin x]
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
            if {[dict exists $spines $net]} {
                set spine [dict get $spines $net]
                dict set spans $net [list [expr {min($x, $spine)}] [expr {max($x, $spine)}]]
            }
        }
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    }
    dict for {net span} $spans {
        lassign $span left right
        dict set spans $net [list [expr {$left - 185}] [expr {$right + 185}]]
    }
    return $spans
}


# Gives both nets of each pair the same track length, each covering the
# mirror image of the other's span about the axis.
proc balance_spans {spans pairs axis} {
    foreach {first second} $pairs {
        if {![dict exists $spans $first] || ![dict exists $spans $second]} continue
        lassign [dict get $spans $first] first_left first_right
        lassign [dict get $spans $second] second_left second_right
        dict set spans $first [list [expr {min($first_left, 2 * $axis - $second_right)}] \
                [expr {max($first_right, 2 * $axis - $second_left)}]]
        dict set spans $second [list [expr {min($second_left, 2 * $axis - $first_right)}] \
                [expr {max($second_right, 2 * $axis - $first_left)}]]
    }
    return $spans
}

# Spreads positions to a pitch, each crowded cluster about its mean, so that
# mirrored wishes stay mirrored.
proc spread {wanted pitch} {
    set order [lsort -real -indices $wanted]
    set clusters {}
    foreach index $order {
        lappend clusters [list [lindex $wanted $index] [list $index]]
        while {[llength $clusters] > 1} {
            lassign [lindex $clusters end-1] left_centre left_members
            lassign [lindex $clusters end] right_centre right_members
            set left_end [expr {$left_centre + ([llength $left_members] - 1) * $pitch / 2.0}]
            set right_start [expr {$right_centre - ([llength $right_members] - 1) * $pitch / 2.0}]
            if {$right_start - $left_end >= $pitch} break
            set members [concat $left_members $right_members]
            set sum 0.0
            foreach member $members {
                set sum [expr {$sum + [lindex $wanted $member]}]
            }
            set clusters [lreplace $clusters end-1 end \
                    [list [expr {$sum / [llength $members]}] $members]]
        }
    }
    set result $wanted
    foreach cluster $clusters {
        lassign $cluster centre members
        set start [expr {$centre - ([llength $members] - 1) * $pitch / 2.0}]
        foreach member $members {
            lset result $member [grid $start]
            set start [expr {$start + $pitch}]
        }
    }
    return $result
}

# Packs the nets of one channel into tracks, lowest first (left-edge). A stub
# that comes down from above must end on a higher track than a stub that
# comes up from below at nearly the same x. Paired nets that do not overlap
# share a track, to keep mirrored wiring at mirrored levels.
proc assign_tracks {spans stubs pairs} {
    set lower [dict create]
    dict for {net -} $spans {
        dict set lower $net {}
    }
    foreach upper $stubs {
        if {[dict get $upper from] ne "above"} continue
        foreach under $stubs {
            if {[dict get $under from] ne "below"} continue
            if {[dict get $under net] eq [dict get $upper net]} continue
            # half a stub, half a via pad and the m1 spacing
            if {abs([dict get $under x] - [dict get $upper x]) < 450} {
                dict lappend lower [dict get $upper net] [dict get $under net]
            }
        }
    }
    set partners [dict create]
    foreach {first second} $pairs {
        dict set partners $first $second
        dict set partners $second $first
    }

    set tracks [dict create]
    set track 0
    set owed {}
    while {[dict size $tracks] < [dict size $spans]} {
        set ready {}
        dict for {net span} $spans {
            if {[dict exists $tracks $net]} continue
            set free 1
            foreach other [dict get $lower $net] {
                if {![dict exists $tracks $other]} {
                    set free 0
                }
            }
            if {$free} {
                lappend ready [list $net {*}$span]
            }
        }
        if {$ready eq ""} {
            fail "channel has a cycle of stubs that cross: [dict keys $spans]"
        }
        # Partners left over from the track below come first, then paired
        # nets, so that a lone net does not push a pair apart.
        set order {}
        foreach rank {owed paired lone} {
            foreach entry [lsort -real -index 1 $ready] {
                set net [lindex $entry 0]
                if {$net in $owed} {
                    set kind owed
                } elseif {[dict exists $partners $net]} {
                    set kind paired
                } else {
                    set kind lone
                }
                if {$kind eq $rank} {
                    lappend order $entry
                }
            }
        }
        set owed {}
        set taken {}
        foreach entry $order {
            set net [lindex $entry 0]
            set span [lrange $entry 1 2]
            if {[dict exists $tracks $net] || ![fits $taken $span]} continue
            set partner ""
            if {[dict exists $partners $net]} {
                set index [lsearch -index 0 $ready [dict get $partners $net]]
                if {$index >= 0 && ![dict exists $tracks [dict get $partners $net]]} {
                    set partner [dict get $partners $net]
                    set partner_span [lrange [lindex $ready $index] 1 2]
                }
            }
            if {$partner ne "" && [fits [list $span] $partner_span]} {
                if {![fits $taken $partner_span]} continue
                dict set tracks $partner $track
                lappend taken $partner_span
            } elseif {$partner ne ""} {
                lappend owed $partner
            }
            dict set tracks $net $track
            lappend taken $span
        }
        incr track
    }
    return $tracks
}

# Puts the given nets, bottom up, on the tracks they already hold between
# them, when each holds a track of its own. We use it to put a lone net
# between the two nets of a pair that cross, so that both see it alike.
proc reorder_tracks {tracks order} {
    set levels {}
    foreach net $order {
        if {![dict exists $tracks $net]} {
            return $tracks
        }
        lappend levels [dict get $tracks $net]
    }
    if {[llength [lsort -unique $levels]] < [llength $order]} {
        return $tracks
    }
    dict for {net track} $tracks {
        if {$net ni $order && $track in $levels} {
            return $tracks
        }
    }
    foreach net $order track [lsort -integer $levels] {
        dict set tracks $net $track
    }
    return $tracks
}

proc fits {taken span} {
    lassign $span left right
    foreach other $taken {
        lassign $other other_left other_right
        if {$left < $other_right + 140 && $other_left < $right + 140} {
            return 0
        }
    }
    return 1
}

proc track_count {tracks} {
    set count 0
    dict for {- track} $tracks {
        set count [expr {max($count, $track + 1)}]
    }
    return $count
}

# m1 from a gate bar or stripe end to a track or rail at y
proc route_stub {pin edge y} {
    set x [dict get $pin x]
    set y1 [expr {$edge + [dict get $pin y1]}]
    set y2 [expr {$edge + [dict get $pin y2]}]
    if {[dict get $pin kind] eq "gate"} {
        set start [expr {($y1 + $y2) / 2}]
    } elseif {$y > $y2} {
        set start [expr {$y2 - 100}]
    } else {
        set start [expr {$y1 + 100}]
    }
    set end [expr {$y > $start ? $y + 130 : $y - 130}]
    rect m1 [expr {$x - 130}] [expr {min($start, $end)}] [expr {$x + 130}] [expr {max($start, $end)}]
}

proc track_pitch {} {
    return 420
}

# Half the distance between the m3 bridge's vias where a pair crosses
proc bridge_reach {} {
    return 470
}

# Pairs of a channel that swap tracks once at x = 0, so that each half of the
# channel is the mirror image of the other. A pair crosses when both nets run
# over the axis on neighbouring tracks, no pin or m3 comes near the crossing
# and no stub ends up on the wrong side of another. Each blocked entry is the
# x of a spine and the tracks it passes in this channel.
proc crossings {spans tracks pins pairs blocked} {
    set bridge [bridge_reach]
    set result {}
    foreach {first second} $pairs {
        if {![dict exists $spans $first] || ![dict exists $spans $second]} continue
        set low [expr {min([dict get $tracks $first], [dict get $tracks $second])}]
        set high [expr {max([dict get $tracks $first], [dict get $tracks $second])}]
        if {$high - $low != 1} continue
        set clear 1
        foreach net [list $first $second] {
            lassign [dict get $spans $net] left right
            if {$left > -$bridge - 400 || $right < $bridge + 400} {
                set clear 0
            }
        }
        foreach pin $pins {
            if {[dict get $pin net] in [list $first $second] && abs([dict get $pin x]) < $bridge + 500} {
                set clear 0
            }
        }
        # m3 keeps two tracks from the bridge
        foreach entry $blocked {
            lassign $entry x bottom top
            if {abs($x) < $bridge + 650 && $top >= $low - 1 && $bottom <= $high + 1} {
                set clear 0
            }
        }
        set swapped [dict create $first [dict get $tracks $second] $second [dict get $tracks $first]]
        if {$clear && [stubs_ordered $pins $tracks $swapped]} {
            lappend result [list $first $second]
        }
    }
    return $result
}

# Whether every stub that comes down from above ends on a higher track than
# a stub that comes up from below near it. Nets in swapped take the track
# given there right of the axis.
proc stubs_ordered {pins tracks swapped} {
    foreach upper $pins {
        if {[dict get $upper from] ne "above"} continue
        foreach under $pins {
            if {[dict get $under from] ne "below"} continue
            if {[dict get $under net] eq [dict get $upper net]} continue
            if {abs([dict get $under x] - [dict get $upper x]) >= 450} continue
            set levels {}
            foreach pin [list $upper $under] {
                set net [dict get $pin net]
                if {[dict get $pin x] > 0 && [dict exists $swapped $net]} {
                    lappend levels [dict get $swapped $net]
                } else {
                    lappend levels [dict get $tracks $net]
                }
            }
            if {[lindex $levels 0] <= [lindex $levels 1]} {
                return 0
            }
        }
    }
    return 1
}

# Moves a net to the highest track where it fits, so that a spine leaving
# the channel upwards passes over no other track.
proc raise_track {tracks spans pins net} {
    if {![dict exists $tracks $net]} {
        return $tracks
    }
    for {set track [expr {[track_count $tracks] - 1}]} {$track > [dict get $tracks $net]} {incr track -1} {
        set taken {}
        dict for {other level} $tracks {
            if {$other ne $net && $level == $track} {
                lappend taken [dict get $spans $other]
            }
        }
        if {![fits $taken [dict get $spans $net]]} continue
        set trial [dict replace $tracks $net $track]
        if {[stubs_ordered $pins $trial {}]} {
            return $trial
        }
    }
    return $tracks
}

# Track level of a net at x, from a channel's levels
proc level_at {levels net x} {
    lassign [dict get $levels $net] left right
    return [expr {$x < 0 ? $left : $right}]
}

# Tracks, stubs and vias of a channel. The nets of a crossing pair swap
# tracks at x = 0, the first by a jog on m2 and the second over it on m3.
# Returns each net's track level left and right of the axis.
proc route_channel {pins spans tracks base edges spines crossings} {
    set levels [dict create]
    dict for {net span} $spans {
        set y [expr {$base + [track_pitch] * [dict get $tracks $net]}]
        dict set levels $net [list $y $y]
    }
    set bridge [bridge_reach]
    set drawn {}
    foreach pair $crossings {
        lassign $pair first second
        set left_y [lindex [dict get $levels $first] 0]
        set right_y [lindex [dict get $levels $second] 0]
        dict set levels $first [list $left_y $right_y]
        dict set levels $second [list $right_y $left_y]
        lappend drawn $first $second

        lassign [dict get $spans $first] x1 x2
        rect m2 $x1 [expr {$left_y - 140}] 140 [expr {$left_y + 140}]
        rect m2 -140 [expr {min($left_y, $right_y) - 140}] 140 [expr {max($left_y, $right_y) + 140}]
        rect m2 -140 [expr {$right_y - 140}] $x2 [expr {$right_y + 140}]

        lassign [dict get $spans $second] x1 x2
        rect m2 $x1 [expr {$right_y - 140}] -$bridge [expr {$right_y + 140}]
        rect m2 $bridge [expr {$left_y - 140}] $x2 [expr {$left_y + 140}]
        via_stack -$bridge $right_y m2 m3
        via_stack $bridge $left_y m2 m3
        set middle [expr {($left_y + $right_y) / 2}]
        rect m3 [expr {-$bridge - 165}] [expr {$middle - 165}] \
                [expr {$bridge + 165}] [expr {$middle + 165}]
    }
    dict for {net span} $spans {
        if {$net ni $drawn} {
            set y [lindex [dict get $levels $net] 0]
            rect m2 [lindex $span 0] [expr {$y - 140}] [lindex $span 1] [expr {$y + 140}]
        }
        if {[dict exists $spines $net]} {
            set x [dict get $spines $net]
            via_stack $x [level_at $levels $net $x] m2 m3
        }
    }
    foreach pin $pins {
        set x [dict get $pin x]
        set y [level_at $levels [dict get $pin net] $x]
        route_stub $pin [dict get $edges [dict get $pin row]] $y
        via_stack $x $y m1 m2
    }
    return $levels
}

# Straight nets of a channel; returns the middle of each
proc route_through {pins through edges} {
    set ends [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        if {![dict exists $through $net]} continue
        set edge [dict get $edges [dict get $pin row]]
        set y [expr {$edge + ([dict get $pin y1] + [dict get $pin y2]) / 2}]
        dict lappend ends $net $y
    }
    set middles [dict create]
    dict for {net list} $ends {
        set list [lsort -integer $list]
        set y [grid [expr {([lindex $list 0] + [lindex $list end]) / 2.0}]]
        dict set middles $net $y
        foreach pin $pins {
            if {[dict get $pin net] eq $net} {
                route_stub $pin [dict get $edges [dict get $pin row]] $y
            }
        }
    }
    return $middles
}

proc route_spine {x levels} {
    set levels [lsort -integer $levels]
    rect m3 [expr {$x - 165}] [expr {[lindex $levels 0] - 165}] \
            [expr {$x + 165}] [expr {[lindex $levels end] + 165}]
}

# Stack heights

# Extent of a row relative to its contact edge: outline, and the m1 that
# reaches into the channels below and above it
proc row_extent {row} {
    set bottom 1e9
    set top -1e9
    set below 1e9
    set above -1e9
    dict for {name layout} [dict get $row layouts] {
        set bottom [expr {min($bottom, [dict get $layout bottom])}]
        set top [expr {max($top, [dict get $layout top])}]
        foreach bar [dict get $layout bars] {
            set below [expr {min($below, [lindex $bar 1])}]
            set above [expr {max($above, [lindex $bar 3])}]
        }
    }
    # a stripe's m1 runs 60 past its contacts
    if {[dict get $row side] eq "top"} {
        set below -60
    } else {
        set above 60
    }
    return [list $bottom $top $below $above]
}

# Places rows, channels, rails and rings from the bottom up. We keep 140
# between m1 shapes and 300 between taps, wells and devices. A via pad is
# 260 high, a rail 480 and a ring side 290. Returns the edge of each row, the
# base of each channel, the level of each rail and the rings.
proc stack_heights {stack counts} {
    set pitch [track_pitch]
    set space 140
    set pad 130
    set rail 240
    set keep 300
    set side 290
    set ring_kinds [dict create VSS n VDD p]

    set edges [dict create]
    set bases [dict create]
    set levels [dict create]
    set rings {}
    set ring_bottom 0
    set ring_kind ""
    set metal 0
    set floor 0
    set previous ""
    set count [llength $stack]
    for {set item 0} {$item < $count} {incr item} {
        set entry [lindex $stack $item]
        set tracks [expr {[dict exists $counts $item] ? [dict get $counts $item] : 0}]
        set base [expr {$metal + $space + $pad}]
        set top [expr {$base + $pitch * ($tracks - 1)}]
        if {$tracks > 0} {
            dict set bases $item $base
            set reach [expr {$top + $pad + $space}]
        } else {
            set reach [expr {$metal + $space}]
        }

        if {[llength $entry] == 1} {
            set kind [dict get $ring_kinds $entry]
            if {$previous eq "" || $previous eq "rail"} {
                if {$previous eq "rail"} {
                    set ring_bottom [expr {[lindex $rings end 2] + 2 * $keep}]
                }
                set y [expr {$ring_bottom + $side / 2}]
                set ring_kind $kind
                set floor [expr {$ring_bottom + $side + $keep}]
            } else {
                if {$kind ne $ring_kind} {
                    fail "rail $entry closes a ring of the other kind"
                }
                set y [expr {max($reach + $rail, $device_top + $keep + $side / 2)}]
                lappend rings [list $ring_kind $ring_bottom [expr {$y + $side / 2}]]
            }
            dict set levels $item $y
            set metal [expr {$y + $rail}]
            set previous rail
            continue
        }

        lassign [row_extent $entry] bottom row_top below above
        set kind [dict get $entry kind]
        if {$previous eq "row" && $kind ne $ring_kind} {
            set ring_top [expr {$device_top + $keep + $side}]
            lappend rings [list $ring_kind $ring_bottom $ring_top]
            set ring_bottom [expr {$ring_top + 2 * $keep}]
            set ring_kind $kind
            set floor [expr {$ring_bottom + $side + $keep}]
        } elseif {$previous eq "row"} {
            set floor [expr {$device_top + $keep}]
        } elseif {$kind ne $ring_kind} {
            fail "a [string toupper $kind]MOS row sits on the wrong rail"
        }
        set edge [grid [expr {max($reach - $below, $floor - $bottom)}]]
        dict set edges $item $edge
        set device_top [expr {$edge + $row_top}]
        set metal [expr {$edge + $above}]
        set previous row
    }
    return [dict create edges $edges bases $bases levels $levels rings $rings]
}

# Guard ring

# Closed loop of tap, 290 wide inside the given bounds, with li all round.
# Contacts stop short of the corners to keep their spacing.
proc guard_ring {x1 y1 x2 y2 tap contact} {
    set width 290
    rect $tap $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $tap $x1 [expr {$y2 - $width}] $x2 $y2
    rect $tap $x1 $y1 [expr {$x1 + $width}] $y2
    rect $tap [expr {$x2 - $width}] $y1 $x2 $y2

    set inner 60
    set outer [expr {$width - 60}]
    rect li [expr {$x1 + $inner}] [expr {$y1 + $inner}] [expr {$x2 - $inner}] [expr {$y1 + $outer}]
    rect li [expr {$x1 + $inner}] [expr {$y2 - $outer}] [expr {$x2 - $inner}] [expr {$y2 - $inner}]
    rect li [expr {$x1 + $inner}] [expr {$y1 + $inner}] [expr {$x1 + $outer}] [expr {$y2 - $inner}]
    rect li [expr {$x2 - $outer}] [expr {$y1 + $inner}] [expr {$x2 - $inner}] [expr {$y2 - $inner}]

    set clear [expr {$width + 200}]
    rect $contact [expr {$x1 + $clear}] [expr {$y1 + $inner}] [expr {$x2 - $clear}] [expr {$y1 + $outer}]
    rect $contact [expr {$x1 + $clear}] [expr {$y2 - $outer}] [expr {$x2 - $clear}] [expr {$y2 - $inner}]
    rect $contact [expr {$x1 + $inner}] [expr {$y1 + $clear}] [expr {$x1 + $outer}] [expr {$y2 - $clear}]
    rect $contact [expr {$x2 - $outer}] [expr {$y1 + $clear}] [expr {$x2 - $inner}] [expr {$y2 - $clear}]
}

# m1 rail over one side of a ring
proc ring_rail {x1 x2 centre} {
    rect m1 $x1 [expr {$centre - 240}] $x2 [expr {$centre + 240}]
    rect mcon [expr {$x1 + 490}] [expr {$centre - 85}] [expr {$x2 - 490}] [expr {$centre + 85}]
}

# Ports

proc port_label {name index layer x y} {
    box values [expr {($x - 50) / 5}] [expr {($y - 50) / 5}] \
            [expr {($x + 50) / 5}] [expr {($y + 50) / 5}]
    label $name center $layer
    port make $index
}

# Stacks

# Channels that each net's pins reach
proc net_reach {stubs} {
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
    return $reach
}

# Rail of a supply nearest to the channels from low to high. Channel k lies
# under item k, so a rail below the channels is reached from channel item+1.
proc nearest_rail {stack supply low high} {
    set best ""
    set count [llength $stack]
    for {set item 0} {$item < $count} {incr item} {
        if {[lindex $stack $item] ne $supply} continue
        if {$item >= $high} {
            set distance [expr {$item - $high}]
        } elseif {$item < $low} {
            set distance [expr {$low - $item - 1}]
        } else {
            set distance 0
        }
        if {$best eq "" || $distance < $best_distance} {
            set best $item
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        fail "the stack has no $supply rail"
    }
    return $best
}

# Dummy of a piece: the same finger and length, every terminal on the
# supply of its row, which LVS drops as a shorted device
proc dummy_piece {like nf} {
    set supply [expr {[dict get $like kind] eq "n" ? "VSS" : "VDD"}]
    return [dict merge $like [dict create name dummy nf $nf m 1 \
            drain $supply gate $supply source $supply bulk $supply]]
}

# Routes and draws a stack of rows and rails, with its rings, and labels the
# ports. Options: pairs (mirrored tracks), balanced (pairs given mirrored
# spans), order (nets put on their tracks bottom up), crossing (pairs that
# swap tracks at the axis), wishes (spine x), pitch (of spines) and caps (MIM
# capacitors in a column right of the rings). Returns the rings as drawn, each
# {kind y1 y2} between x1 and x2.
proc build_stack {stack ports options} {
    set defaults [dict create pairs {} balanced {} order {} crossing {} wishes {} pitch 630 caps {}]
    set options [dict merge $defaults $options]
    set pairs [dict get $options pairs]
    set caps [dict get $options caps]

    set layouts [dict create]
    foreach entry $stack {
        if {[llength $entry] > 1} {
            set layouts [dict merge $layouts [dict get $entry layouts]]
        }
    }

    # spines: nets in several channels, supplies off their rails and the
    # capacitors' nets
    set stubs [channel_stubs $stack 1]
    set reach [net_reach $stubs]
    set forced {}
    foreach net {VDD VSS} {
        if {[dict exists $reach $net]} {
            lappend forced $net
        }
    }
    dict for {name cap} $caps {
        foreach terminal {drain source} {
            set net [dict get $cap $terminal]
            if {![dict exists $reach $net]} {
                fail "$name has $net on its [expr {$terminal eq "drain" ? "top" : "bottom"}] plate, which no device reaches"
            }
            lappend forced $net
        }
    }
    set spines [plan_spines $stubs [dict get $options wishes] [dict get $options pitch] $forced]
    set supply_rails [dict create]
    foreach net {VDD VSS} {
        if {![dict exists $reach $net]} continue
        lassign [dict get $reach $net] low high
        set rail [nearest_rail $stack $net $low $high]
        dict set supply_rails $net $rail
        if {$rail >= $high} {
            dict set reach $net [list $low $rail]
        } elseif {$rail < $low} {
            dict set reach $net [list [expr {$rail + 1}] $high]
        }
    }

    # tracks
    set counts [dict create]
    set channel_through [dict create]
    set channel_pins [dict create]
    set channel_spans [dict create]
    set channel_tracks [dict create]
    set channel_crossings [dict create]
    dict for {channel pins} $stubs {
        if {$channel eq "rail"} continue
        lassign [through_nets $pins $spines] through pins
        dict set channel_through $channel $through
        dict set channel_pins $channel $pins
        set spans [channel_spans $pins $spines]
        set spans [balance_spans $spans [dict get $options balanced] 0]
        dict set channel_spans $channel $spans
        set tracks [assign_tracks $spans $pins $pairs]
        set tracks [reorder_tracks $tracks [dict get $options order]]

        # Spines that start here leave from the top track, and the spines
        # that pass block a crossing under them.
        dict for {net x} $spines {
            lassign [dict get $reach $net] low high
            if {$low == $channel && $high > $channel} {
                set tracks [raise_track $tracks $spans $pins $net]
            }
        }
        set blocked {}
        dict for {net x} $spines {
            lassign [dict get $reach $net] low high
            if {$low <= $channel && $channel <= $high} {
                set inside [dict exists $tracks $net]
                set bottom [expr {$low < $channel || !$inside ? -1 : [dict get $tracks $net]}]
                set top [expr {$high > $channel || !$inside ? 1000 : [dict get $tracks $net]}]
                lappend blocked [list $x $bottom $top]
            }
        }
        dict set channel_tracks $channel $tracks
        dict set channel_crossings $channel [crossings $spans $tracks $pins [dict get $options crossing] $blocked]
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

    # channels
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
    foreach pin [dict get $stubs rail] {
        route_stub $pin [dict get $edges [dict get $pin row]] [dict get $rails [dict get $pin rail]]
    }

    # supply spines end on their rail
    dict for {net rail} $supply_rails {
        set x [dict get $spines $net]
        set y [dict get $rails $rail]
        via_stack $x $y m1 m3
        dict lappend spine_levels $net $y
    }

    # outline of the rings
    set side 290
    set keep 300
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

    # capacitors, with m4 lanes to their nets' spines
    if {[dict size $caps] > 0} {
        set bottom [lindex [dict get $heights rings] 0 1]
        set lanes [place_caps $caps [expr {$x2 + $keep + 2000}] $bottom]
        foreach lane $lanes {
            lassign $lane net y end
            set x [dict get $spines $net]
            rect m4 [expr {$x - 200}] [expr {$y - 200}] $end [expr {$y + 200}]
            via3 $x $y
            dict lappend spine_levels $net $y
        }
    }

    dict for {net x} $spines {
        route_spine $x [dict get $spine_levels $net]
    }

    # guard rings and rails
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
        if {[llength $ys] > 1} {
            rect m2 [expr {$x - 160}] [expr {[lindex $ys 0] - 130}] [expr {$x + 160}] [expr {[lindex $ys end] + 130}]
        }
    }

    label_ports $ports $stack $rails $spines $spine_levels $straights $channel_through $levels $channel_spans
    return [dict create rings [dict get $heights rings] x1 $x1 x2 $x2]
}

# Ports in the subcircuit's order: supplies on their first rail, nets with a
# spine on its foot, a straight net on its middle, the rest on a track
proc label_ports {ports stack rails spines spine_levels straights channel_through levels channel_spans} {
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
}

# Capacitors

# The m3 pad is wider than a spine, so spines that take a via3 need a pitch
# of 700.
proc via3 {x y} {
    rect m3 [expr {$x - 190}] [expr {$y - 190}] [expr {$x + 190}] [expr {$y + 190}]
    rect via3 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect m4 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
}

# Generated MIM cell and where its plates meet m4: the top plate's m4 and the
# strip over the bottom plate's via3 on its right
proc cap_cell {device} {
    global device_cells
    set key [list mim [dict get $device w] [dict get $device l]]
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w [dict get $device w] l [dict get $device l] m 1 nx 1 ny 1]
    lassign [cell_boxes $name {m4 via3}] outline metal strip
    set device_cells($key) [dict create name $name outline $outline metal $metal strip $strip]
    return $device_cells($key)
}

# Places the capacitors bottom up from y with their left edges at x, and
# returns lanes {net y x}: a net's m4 runs at y from its spine to x. The top
# plate's lane leaves left at the middle, and the bottom plate's rises from
# the strip and runs left over the capacitor.
proc place_caps {caps x y} {
    set lanes {}
    dict for {name device} $caps {
        set cell [cap_cell $device]
        lassign [dict get $cell outline] ox1 oy1 ox2 oy2
        lassign [dict get $cell metal] mx1 my1 mx2 my2
        lassign [dict get $cell strip] sx1 sy1 sx2 sy2
        set cx [grid [expr {$x - $ox1}]]
        set cy [grid [expr {$y - $oy1}]]
        box values [expr {$cx / 5}] [expr {$cy / 5}] [expr {$cx / 5}] [expr {$cy / 5}]
        select cell [getcell [dict get $cell name] child 0 0]
        identify $name
        select clear

        lappend lanes [list [dict get $device drain] $cy [expr {$cx + $mx1 + 400}]]
        set strip_x [grid [expr {$cx + ($sx1 + $sx2) / 2.0}]]
        set lane_y [grid [expr {$cy + $my2 + 300 + 200}]]
        rect m4 [expr {$strip_x - 200}] [expr {$cy + $sy2 - 300}] [expr {$strip_x + 200}] [expr {$lane_y + 200}]
        lappend lanes [list [dict get $device source] $lane_y [expr {$strip_x + 200}]]
        set y [expr {$lane_y + 200 + 2000}]
    }
    return $lanes
}
