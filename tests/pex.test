package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root layout pex.tcl]

set work [file join $root build tests pex]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the laid-out cells, as the Makefile lists them
if {![regexp -line {^LAID_OUT\s*:=\s*(.*)$} [read_text [file join $root Makefile]] -> cells]} {
    error "the Makefile lists no LAID_OUT cells"
}

# Reference

source [file join $root tests reference.tcl]
set reference_root [file join $work reference]
set reference_error ""
try {
    reference_project $root $reference_root
    set here [pwd]
    cd $reference_root
    try {
        exec signoff extract signoff/reference.toml {*}$cells 2>@1
    } finally {
        cd $here
    }
} on error message {
    set reference_error "signoff extract in $reference_root failed: $message"
}

proc reference {cell} {
    global reference_error reference_root
    if {$reference_error ne ""} {
        error $reference_error
    }
    pex::read_netlist [file join $reference_root build extracted $cell.spice]
}

proc merged {cell} {
    global root
    pex::read_netlist [file join $root build pex $cell.spice]
}

proc nets {netlist} {
    set nets [dict get $netlist ports]
    foreach device [dict get $netlist devices] {
        lappend nets {*}[dict get $device nodes]
    }
    foreach capacitor [dict get $netlist capacitors] {
        lappend nets {*}[dict get $capacitor nodes]
    }
    lsort -unique $nets
}

# total count of each group of parallel transistors
proc group_counts {netlist} {
    set counts [dict create]
    foreach device [dict get $netlist devices] {
        if {[pex::is_mos $device]} {
            dict incr counts [pex::parallel_key $device] [pex::count $device]
        }
    }
    return $counts
}

proc same_counts {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {key count} $first {
        if {[dict get $second $key] != $count} {
            return 0
        }
    }
    return 1
}

# The merged netlist of every cell against sign-off's per-finger one

test reference_made {signoff extract wrote the per-finger reference of every cell} -body {
    lmap cell $cells {
        set fingers 0
        foreach device [dict get [reference $cell] devices] {
            incr fingers [pex::count $device]
        }
        expr {$fingers > [llength [dict get [merged $cell] devices]]}
    }
} -result [lrepeat [llength $cells] 1]

foreach cell $cells {
    test ports_$cell "$cell has the schematic's name and port order" -body {
        set netlist [merged $cell]
        list [dict get $netlist name] [dict get $netlist ports]
    } -result [list $cell [pex::subckt_ports [file join $root build netlist $cell.spice] $cell]]

    test names_$cell "$cell has the nets of the per-finger netlist, all named by the schematic" -body {
        set nets [nets [merged $cell]]
        list [expr {$nets eq [nets [reference $cell]]}] [lsearch -all -inline $nets *#*]
    } -result {1 {}}

    test junctions_$cell "every node of $cell has the per-finger netlist's junction area and perimeter" -body {
        pex::junction_differences [merged $cell] [reference $cell]
    } -result {}

    test capacitors_$cell "$cell has the per-finger netlist's capacitors" -body {
        set list [pex::capacitor_list [merged $cell]]
        list [expr {[llength $list] > 0}] [expr {$list eq [pex::capacitor_list [reference $cell]]}]
    } -result {1 1}

    test groups_$cell "each group of parallel transistors in $cell counts as many as its fingers" -body {
        same_counts [group_counts [merged $cell]] [group_counts [reference $cell]]
    } -result 1

    test mult_$cell "every merged device of $cell carries mult equal to its count" -body {
        set wrong {}
        set merged 0
        foreach device [dict get [merged $cell] devices] {
            set params [dict get $device params]
            if {[dict exists $params m]} {
                incr merged
                if {![dict exists $params mult] || [dict get $params mult] != [dict get $params m]} {
                    lappend wrong [dict get $device name]
                }
            } elseif {[dict exists $params mult]} {
                lappend wrong [dict get $device name]
            }
        }
        list [expr {$merged > 0}] $wrong
    } -result {1 {}}
}

test probes_ota {the amplifier's inner nets that the benches probe} -body {
    set nets [nets [merged ota]]
    lmap net {foldp foldm gcp gcm gnp gnm} {expr {$net in $nets}}
} -result {1 1 1 1 1 1}

# The check against Magic's own merged values, where an edge finger's or an
# inner finger's junctions stand for all of them
test magic_values_caught {Magic's merged amplifier differs from its own fingers on some nodes} -body {
    set folder [file join $root build pex ota]
    expr {[llength [pex::junction_differences [pex::read_netlist [file join $folder merged.spice]] \
            [pex::read_netlist [file join $folder fingers.spice]]]] > 0}
} -result 1

# Hand case

set hand_merged [pex::read_netlist [file join $cases pex_merged.spice]]
set hand_fingers [pex::read_netlist [file join $cases pex_fingers.spice]]

proc hand_line {name} {
    global hand_merged hand_fingers
    foreach device [dict get [pex::average_junctions $hand_merged $hand_fingers] devices] {
        if {[dict get $device name] eq $name} {
            return [pex::device_line $device]
        }
    }
    error "the hand case has no device $name"
}

test four_fingers {four fingers with sources at both ends, two turned} -body {
    hand_line X0
} -result {X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.2175 ps=1.935 w=1 l=0.5 mult=4 M=4}

test three_fingers {three fingers, Magic's kept finger turned against the other two} -body {
    hand_line X1
} -result {X1 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.193333333333 pd=1.72 as=0.193333333333 ps=1.72 w=1 l=0.5 mult=3 M=3}

test partly_parallel {devices parallel only in part, or of another width, keep their own values} -body {
    lmap name {X2 X3 X4} {hand_line $name}
} -result {{X2 B G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5} {X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5} {X4 D G S A sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5}}

test passives_untouched {the MIM capacitor and the resistor pass as they are} -body {
    lmap name {X5 X6} {hand_line $name}
} -result {{X5 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5} {X6 A VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.6}}

test hand_totals {the averaged hand case has the fingers' totals on every node} -body {
    pex::junction_differences [pex::average_junctions $hand_merged $hand_fingers] $hand_fingers
} -result {}

test hand_totals_magic {Magic's values are 25% low on A and 33% high on B and high on S} -body {
    pex::junction_differences $hand_merged $hand_fingers
} -result {{A sky130_fd_pr__nfet_01v8_lvt: area and perimeter 0.4350 3.8700, per finger 0.5800 5.1600} {B sky130_fd_pr__nfet_01v8_lvt: area and perimeter 1.1600 10.3200, per finger 0.8700 7.7400} {S sky130_fd_pr__nfet_01v8_lvt: area and perimeter 1.8618 16.9000, per finger 1.5718 14.3200}}

test hand_last_digit {one unit off in the last printed place is a difference, in both directions} -body {
    set merged [pex::average_junctions $hand_merged $hand_fingers]
    lmap value {0.1219 0.1217} {
        set fingers [pex::read_netlist [write_text [file join $work last_digit_$value.spice] \
                [string map [list {ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42} "ad=$value pd=1.42 as=0.1218 ps=1.42 w=0.42"] \
                [read_text [file join $cases pex_fingers.spice]]]]]
        pex::junction_differences $merged $fingers
    }
} -result {{{D sky130_fd_pr__nfet_01v8_lvt: area and perimeter 0.9918 9.1600, per finger 0.9919 9.1600}} {{D sky130_fd_pr__nfet_01v8_lvt: area and perimeter 0.9918 9.1600, per finger 0.9917 9.1600}}}

test hand_capacitors {zero capacitors drop out, the others keep six digits} -body {
    pex::capacitor_list $hand_merged
} -result {{A B 5.00000e-16} {A VSS 2.50000e-15} {D S 1.23456e-12}}

# Bad input

# the hand case with one regsub on the text of one of its netlists
proc hand_edited {which pattern replacement} {
    global cases work
    set text [read_text [file join $cases pex_$which.spice]]
    if {[regsub -all -line $pattern $text $replacement text] == 0} {
        error "the edit matches nothing in pex_$which.spice"
    }
    pex::read_netlist [write_text [file join $work edited_$which.spice] $text]
}

test missing_netlist {a netlist that is not there} -body {
    pex::read_netlist [file join $work nothing.spice]
} -returnCodes error -match glob -result {pex: netlist */nothing.spice is missing}

test garbled_device {a device line with a value that is no number} -body {
    hand_edited fingers {^(X2 D G S VSS \S+ ad=)0\.145} {\10.1.45}
} -returnCodes error -match glob -result {pex: *edited_fingers.spice:10: cannot read ad of device 'X2 D G S VSS *'}

test garbled_order {a node after the parameters} -body {
    hand_edited merged {^(X2 .* l=0\.5)$} {\1 VDD}
} -returnCodes error -match glob -result {pex: *edited_merged.spice:5: cannot read device 'X2 B G S VSS *'}

test garbled_capacitor {a capacitor without its value} -body {
    hand_edited merged {^C0 A B 0\.5f$} {C0 A B}
} -returnCodes error -match glob -result {pex: *edited_merged.spice:10: cannot read capacitor 'C0 A B'}

test unknown_element {an element that the extraction never writes} -body {
    hand_edited merged {^C0 A B 0\.5f$} {R0 A B 100}
} -returnCodes error -match glob -result {pex: *edited_merged.spice:10: cannot read 'R0 A B 100'}

test no_subcircuit {a netlist without .subckt} -body {
    hand_edited merged {^\.subckt.*$} {}
} -returnCodes error -match glob -result {pex: *edited_merged.spice:3: 'X0 D G S VSS *' stands outside a subcircuit}

test unfinished_subcircuit {a netlist without .ends} -body {
    hand_edited merged {^\.ends$} {}
} -returnCodes error -match glob -result {pex: *edited_merged.spice has no complete subcircuit}

test fingers_missing {a merged device whose fingers are not in the per-finger netlist} -body {
    set fingers [hand_edited fingers {^X[456] B G A .*$|^X6 A G B .*$} {}]
    pex::average_junctions $hand_merged $fingers
} -returnCodes error -result {pex: no finger of the per-finger netlist is parallel to sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 between A and B with gate G and bulk VSS}

test count_one_over {a count one above the number of fingers} -body {
    pex::average_junctions [hand_edited merged {M=4$} {M=5}] $hand_fingers
} -returnCodes error -result {pex: sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 between D and S with gate G and bulk VSS has a count of 5 in the merged netlist and 4 fingers}

test count_one_under {a count one below the number of fingers} -body {
    pex::average_junctions [hand_edited merged {M=3$} {M=2}] $hand_fingers
} -returnCodes error -result {pex: sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 between A and B with gate G and bulk VSS has a count of 2 in the merged netlist and 3 fingers}

test fingers_left_over {fingers that no merged device takes} -body {
    pex::average_junctions [hand_edited merged {^X2 .*$} {}] $hand_fingers
} -returnCodes error -result {pex: 1 fingers (X7 ...) have no merged device: sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 between B and S with gate G and bulk VSS}

test fractional_count {a count that is no whole number} -body {
    pex::average_junctions [hand_edited merged {M=4$} {M=10.52}] $hand_fingers
} -returnCodes error -result {pex: device X0 has a count of 10.52}

test merged_passive {a MIM capacitor with a count} -body {
    pex::average_junctions [hand_edited merged {^(X5 .*)$} {\1 M=2}] $hand_fingers
} -returnCodes error -result {pex: X5 (sky130_fd_pr__cap_mim_m3_1) has a count, but only transistors are merged}

test finger_missing_junction {a finger without as} -body {
    pex::average_junctions $hand_merged [hand_edited fingers {^(X5 .*) as=0\.145 } {\1 }]
} -returnCodes error -result {pex: device X5 has no as}

test numbers {scale suffixes as Magic writes them, and their decimal places} -body {
    list [pex::number 3.50188k] [pex::number 1.5meg] [pex::number 9.46077f] \
            [pex::decimal_places 3.50188k] [pex::decimal_places 0.72355] [pex::decimal_places 1e-3]
} -result {3501.88 1500000.0 9.46077e-15 2 5 3}

test garbled_number {a number with two points} -body {
    pex::number 1.2.3
} -returnCodes error -result {'1.2.3' is not a number}

# The whole build on a copy of the latch's extraction

proc latch_copy {name} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    foreach file {merged.spice fingers.spice} {
        file copy -force [file join $root build pex latch $file] $folder
    }
    return $folder
}

test build_latch {the build on a copy of the latch's extraction gives make pex's netlist} -body {
    set folder [latch_copy build]
    set output [file join $folder latch.spice]
    pex::build latch $folder [file join $root build netlist latch.spice] $output
    expr {[read_text $output] eq [read_text [file join $root build pex latch.spice]]}
} -result 1

test build_mismatch {a schematic that the layout does not match leaves no netlist} -body {
    set folder [latch_copy mismatch]
    set schematic [write_text [file join $folder schematic.spice] \
            [regsub -line {^(XM14 s) om } [read_text [file join $root build netlist latch.spice]] {\1 op }]]
    set output [write_text [file join $folder latch.spice] "an earlier netlist\n"]
    list [catch {pex::build latch $folder $schematic $output} message] $message [file exists $output]
} -match glob -result {1 {pex: latch: the layout does not match the schematic (netgen report in */mismatch/names.out)} 0}

test build_unnamed_node {a layout node that only a capacitor touches has no schematic name} -body {
    set folder [latch_copy unnamed]
    set path [file join $folder merged.spice]
    write_text $path [regsub -line {^\.ends} [read_text $path] "C9999 m1_n842_24415# VSS 1.5f\n.ends"]
    set output [file join $folder latch.spice]
    list [catch {pex::build latch $folder [file join $root build netlist latch.spice] $output} message] \
            $message [file exists $output]
} -result {1 {pex: latch: no schematic net matches layout node m1_n842_24415#} 0}

test build_missing_port {a schematic port that the layout lacks} -body {
    set folder [latch_copy port]
    set schematic [write_text [file join $folder schematic.spice] \
            [regsub -line {^(\.subckt latch .*)$} [read_text [file join $root build netlist latch.spice]] {\1 EXTRA}]]
    set output [file join $folder latch.spice]
    list [catch {pex::build latch $folder $schematic $output} message] $message [file exists $output]
} -result {1 {pex: latch: port EXTRA of the schematic has no net in the layout} 0}

test command_missing_folder {the command on a folder without Magic's netlists exits 1 and writes nothing} -body {
    set output [file join $work nowhere.spice]
    set status [catch {exec [info nameofexecutable] [file join $root layout pex.tcl] latch \
            [file join $work nowhere] [file join $root build netlist latch.spice] $output} message]
    list $status $message [file exists $output]
} -match glob -result {1 {pex: netlist */nowhere/merged.spice is missing} 0}

test command_usage {the command with too few arguments} -body {
    catch {exec [info nameofexecutable] [file join $root layout pex.tcl] latch} message
    set message
} -match glob -result {usage: tclsh layout/pex.tcl CELL FOLDER SCHEMATIC OUTPUT*}

# The Magic script

proc extract {name cell gds} {
    global magicrc root work env
    set folder [file join $work magic_$name]
    file mkdir $folder
    set env(CELL) $cell
    set env(GDS) $gds
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $magicrc \
                [file join $root layout extract.tcl] < /dev/null 2> stderr.txt > magic.log}]
    } finally {
        cd $here
        unset -nocomplain env(CELL) env(GDS)
    }
    list $status [lindex [split [string trim [read_text [file join $folder stderr.txt]]] \n] end] \
            [file exists [file join $folder merged.spice]]
}

test magic_missing_layout {a GDS that is not there} -body {
    extract missing latch [file join $work nothing.gds]
} -match glob -result {1 {extract: layout */nothing.gds is missing} 0}

test magic_wrong_cell {a cell that the GDS does not hold} -body {
    extract wrong nokit_cell [file join $root build gds latch.gds]
} -match glob -result {1 {extract: */latch.gds has no cell nokit_cell} 0}

cleanupTests
