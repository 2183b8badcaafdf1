# Merged extraction: Magic's merged netlist with schematic names, averaged junctions and mult (doc/extraction.rst)

source [file join [file dirname [file normalize [info script]]] spice_lines.tcl]

namespace eval pex {}

proc pex::fail {message} {
    return -code error -errorcode {PEX} "pex: $message"
}

# Numbers

# A SPICE number with an optional scale suffix, as Magic writes them (3.50188k, 9.46077f)
proc pex::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc pex::printed {value} {
    format %.12g $value
}

# Netlists

# Reads one flat subcircuit into a dict: name, ports, devices and capacitors.
# A device is a dict of name, nodes, model and params (a list of key value
# pairs in their order), a capacitor one of name, nodes and value.
proc pex::read_netlist {path} {
    if {[catch {spice_lines $path} lines]} {
        fail $lines
    }

    set netlist [dict create name "" ports {} devices {} capacitors {}]
    set inside 0
    set closed 0
    foreach entry $lines {
        lassign $entry number line
        # Magic marks substrate capacitors with an inline comment ($ **FLOATING)
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        set where "$path:$number"
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name ports]} {
            if {$inside || $closed} {
                fail "$where: a second subcircuit, where one flat subcircuit is expected"
            }
            set inside 1
            dict set netlist name $name
            dict set netlist ports [string trim $ports]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            set closed 1
            continue
        }
        if {!$inside} {
            fail "$where: '$line' stands outside a subcircuit"
        }
        switch -glob -- [string toupper [string index $line 0]] {
            X {
                dict lappend netlist devices [read_device $line $where]
            }
            C {
                if {[llength $line] != 4 || [catch {number [lindex $line 3]} value]} {
                    fail "$where: cannot read capacitor '$line'"
                }
                dict lappend netlist capacitors [dict create name [lindex $line 0] \
                        nodes [lrange $line 1 2] value $value text [lindex $line 3]]
            }
            default {
                fail "$where: cannot read '$line'"
            }
        }
    }
    if {!$closed} {
        fail "$path has no complete subcircuit"
    }
    return $netlist
}

# The port order of the schematic's subcircuit
proc pex::subckt_ports {path cell} {
    if {![file readable $path]} {
        fail "schematic netlist $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports] && $name eq $cell} {
            return [string trim $ports]
        }
    }
    fail "schematic netlist $path has no subcircuit $cell"
}

# Xname node... model key=value...
proc pex::read_device {line where} {
    if {[catch {llength $line}]} {
        fail "$where: cannot read device '$line'"
    }
    set words {}
    set params {}
    foreach word $line {
        if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            if {[catch {number $value}]} {
                fail "$where: cannot read $key of device '$line'"
            }
            lappend params [string tolower $key] $value
        } elseif {[string first = $word] >= 0 || [llength $params] > 0} {
            fail "$where: cannot read device '$line'"
        } else {
            lappend words $word
        }
    }
    if {[llength $words] < 3} {
        fail "$where: cannot read device '$line'"
    }
    dict create name [lindex $words 0] nodes [lrange $words 1 end-1] \
            model [lindex $words end] params $params
}

proc pex::param {device key {default ""}} {
    set params [dict get $device params]
    if {[dict exists $params $key]} {
        return [number [dict get $params $key]]
    }
    if {$default eq ""} {
        fail "device [dict get $device name] has no $key"
    }
    return $default
}

proc pex::count {device} {
    set count [param $device m 1]
    if {$count != round($count) || $count < 1} {
        fail "device [dict get $device name] has a count of [dict get [dict get $device params] m]"
    }
    return [expr {int(round($count))}]
}

proc pex::is_mos {device} {
    expr {[string match *fet* [dict get $device model]] && [llength [dict get $device nodes]] == 4}
}

# Devices that Magic merges alike: same model, width, length, gate and bulk,
# and drain and source in either order
proc pex::parallel_key {device} {
    lassign [dict get $device nodes] drain gate source bulk
    list [dict get $device model] [param $device w] [param $device l] $gate $bulk \
            [lsort [list $drain $source]]
}

# Junctions

# Gives every transistor of the merged netlist the sum of its fingers' ad, as,
# pd and ps divided by their number, and mult equal to its count. A finger
# turned the other way gives its ad and pd to the merged device's source.
proc pex::average_junctions {merged fingers} {
    set groups [dict create]
    foreach finger [dict get $fingers devices] {
        if {[is_mos $finger]} {
            if {[count $finger] != 1} {
                fail "finger [dict get $finger name] of the per-finger netlist has a count of [count $finger]"
            }
            dict lappend groups [parallel_key $finger] $finger
        }
    }

    # every group of fingers must be shared out exactly
    set counts [dict create]
    foreach device [dict get $merged devices] {
        if {[is_mos $device]} {
            dict incr counts [parallel_key $device] [count $device]
        } elseif {[dict exists [dict get $device params] m]} {
            fail "[dict get $device name] ([dict get $device model]) has a count, but only transistors are merged"
        }
    }
    dict for {key total} $counts {
        if {![dict exists $groups $key]} {
            fail "no finger of the per-finger netlist is parallel to [describe $key]"
        }
        set found [llength [dict get $groups $key]]
        if {$found != $total} {
            fail "[describe $key] has a count of $total in the merged netlist and $found fingers"
        }
    }
    dict for {key group} $groups {
        if {![dict exists $counts $key]} {
            fail "[llength $group] fingers ([dict get [lindex $group 0] name] ...) have no merged device: [describe $key]"
        }
    }

    set devices {}
    foreach device [dict get $merged devices] {
        if {[is_mos $device]} {
            set device [averaged $device [dict get $groups [parallel_key $device]]]
        }
        lappend devices $device
    }
    dict set merged devices $devices
    return $merged
}

proc pex::describe {key} {
    lassign $key model width length gate bulk ends
    return "$model W=[format %g $width] L=[format %g $length] between [join $ends { and }] with gate $gate and bulk $bulk"
}

proc pex::averaged {device fingers} {
    set drain [lindex [dict get $device nodes] 0]
    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach finger $fingers {
        set values [dict create]
        foreach key {ad as pd ps} {
            dict set values $key [param $finger $key]
        }
        if {[lindex [dict get $finger nodes] 0] ne $drain} {
            set values [dict create ad [dict get $values as] as [dict get $values ad] \
                    pd [dict get $values ps] ps [dict get $values pd]]
        }
        dict for {key value} $values {
            dict set sums $key [expr {[dict get $sums $key] + $value}]
        }
    }

    set count [llength $fingers]
    set params {}
    foreach {key value} [dict get $device params] {
        if {$key in {ad as pd ps}} {
            set value [printed [expr {[dict get $sums $key] / $count}]]
        }
        if {$key in {mult m}} {
            continue
        }
        lappend params $key $value
    }
    if {[dict exists [dict get $device params] m]} {
        lappend params mult [count $device] m [count $device]
    }
    dict set device params $params
    return $device
}

# Names

# Matches the merged netlist against the schematic in netgen with the kit's
# setup and returns a dict from each layout node to its schematic net.
# Capacitors and shorted dummies stay out of the match, as in sign-off's LVS.
proc pex::schematic_names {merged schematic cell folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file readable $setup]} {
        fail "the kit's netgen setup $setup is missing"
    }
    set layout [file join $folder names.layout.spice]
    set handle [open $layout w]
    puts $handle ".subckt [dict get $merged name] [dict get $merged ports]"
    set nodes [dict create]
    foreach port [dict get $merged ports] {
        dict set nodes $port 1
    }
    foreach device [dict get $merged devices] {
        foreach node [dict get $device nodes] {
            dict set nodes $node 1
        }
        if {[is_mos $device] && [llength [lsort -unique [lrange [dict get $device nodes] 0 2]]] == 1} {
            continue
        }
        puts $handle [device_line $device]
    }
    foreach capacitor [dict get $merged capacitors] {
        foreach node [dict get $capacitor nodes] {
            dict set nodes $node 1
        }
    }
    puts $handle ".ends"
    close $handle

    set handle [open [file join $folder names.nodes] w]
    puts $handle [join [dict keys $nodes] \n]
    close $handle

    set script [file join $folder names.tcl]
    set handle [open $script w]
    puts $handle [string map [list @LAYOUT@ [list [list $layout [dict get $merged name]]] \
            @SCHEMATIC@ [list [list [file normalize $schematic] $cell]] @SETUP@ [list $setup] \
            @REPORT@ [list [file join $folder names.out]] @NODES@ [list [file join $folder names.nodes]]] {
        if {[catch {lvs @LAYOUT@ @SCHEMATIC@ @SETUP@ @REPORT@} message]} {
            puts "pex-error $message"
        } elseif {![verify equivalent]} {
            puts "pex-error the layout does not match the schematic"
        } elseif {![verify unique]} {
            puts "pex-error the layout matches the schematic, but not uniquely"
        } else {
            set handle [open @NODES@]
            foreach node [split [string trim [read $handle]] \n] {
                if {[catch {netgen::matching node $node} name]} {
                    puts "pex-none $node"
                } else {
                    puts "pex-name $node $name"
                }
            }
            close $handle
        }
        quit
    }]
    close $handle

    if {[catch {exec netgen -batch source $script 2>@1} output]} {
        set output [lindex [split $output \n] end]
        fail "netgen failed on $cell: $output"
    }
    set handle [open [file join $folder names.log] w]
    puts $handle $output
    close $handle

    set names [dict create]
    set missing {}
    foreach line [split $output \n] {
        if {[regexp {^pex-error (.*)$} $line -> message]} {
            fail "$cell: $message (netgen report in [file join $folder names.out])"
        }
        if {[regexp {^pex-none (\S+)$} $line -> node]} {
            lappend missing $node
        } elseif {[regexp {^pex-name (\S+) (\S+)$} $line -> node name]} {
            dict set names $node $name
        }
    }
    if {[llength $missing] > 0} {
        fail "$cell: no schematic net matches layout node [join $missing {, }]"
    }
    foreach node [dict keys $nodes] {
        if {![dict exists $names $node]} {
            fail "$cell: netgen gave no name for layout node $node"
        }
    }
    return $names
}

proc pex::rename {merged names} {
    set taken [dict create]
    dict for {node name} $names {
        if {[dict exists $taken $name]} {
            fail "layout nodes [dict get $taken $name] and $node both match schematic net $name"
        }
        dict set taken $name $node
    }

    set devices {}
    foreach device [dict get $merged devices] {
        dict set device nodes [lmap node [dict get $device nodes] {dict get $names $node}]
        lappend devices $device
    }
    set capacitors {}
    foreach capacitor [dict get $merged capacitors] {
        dict set capacitor nodes [lmap node [dict get $capacitor nodes] {dict get $names $node}]
        lappend capacitors $capacitor
    }
    dict set merged devices $devices
    dict set merged capacitors $capacitors
    return $merged
}

# Output

proc pex::device_line {device} {
    set words [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    foreach {key value} [dict get $device params] {
        if {$key eq "m"} {
            set key M
        }
        lappend words $key=$value
    }
    join $words
}

# Writes the subcircuit with the schematic's name and port order. Magic's
# zero-valued couplings are left out.
proc pex::write_netlist {merged cell ports path} {
    set lines [list "* $cell, merged extraction by Magic (doc/extraction.rst)" ".subckt $cell $ports"]
    foreach device [dict get $merged devices] {
        lappend lines [device_line $device]
    }
    foreach capacitor [dict get $merged capacitors] {
        if {[dict get $capacitor value] != 0.0} {
            lappend lines [join [list [dict get $capacitor name] {*}[dict get $capacitor nodes] \
                    [dict get $capacitor text]]]
        }
    }
    lappend lines ".ends $cell"

    set partial $path.partial
    set handle [open $partial w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $partial $path
}

# Comparison with a per-finger netlist

# Total junction area and perimeter of each model on each node, counted over
# every device's count, and the finest decimal place that any value was
# written with
proc pex::junction_totals {netlist} {
    set totals [dict create]
    set places 0
    foreach device [dict get $netlist devices] {
        if {![is_mos $device]} {
            continue
        }
        lassign [dict get $device nodes] drain - source
        set count [count $device]
        foreach {node area perimeter} [list $drain ad pd $source as ps] {
            set key [list $node [dict get $device model]]
            if {![dict exists $totals $key]} {
                dict set totals $key {0.0 0.0}
            }
            lassign [dict get $totals $key] sum_area sum_perimeter
            dict set totals $key [list [expr {$sum_area + $count * [param $device $area]}] \
                    [expr {$sum_perimeter + $count * [param $device $perimeter]}]]
            foreach key [list $area $perimeter] {
                set places [expr {max($places, [decimal_places [dict get [dict get $device params] $key]])}]
            }
        }
    }
    list $totals $places
}

# Decimal places of a number as written, after its scale suffix (3.50188k has 2)
proc pex::decimal_places {text} {
    number $text
    regexp -nocase {^[-+]?\d*\.?(\d*)(?:e([-+]?\d+))?(t|g|meg|k|m|u|n|p|f|a)?$} $text -> decimals exponent suffix
    set shift [dict get {"" 0 t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18} [string tolower $suffix]]
    if {$exponent ne ""} {
        incr shift [scan $exponent %d]
    }
    expr {max(0, [string length $decimals] - $shift)}
}

# The nodes and models whose junction totals differ from the reference's,
# rounded to the reference's finest decimal place
proc pex::junction_differences {netlist reference} {
    lassign [junction_totals $netlist] totals
    lassign [junction_totals $reference] expected places
    set differences {}
    foreach key [lsort -unique [concat [dict keys $totals] [dict keys $expected]]] {
        set values {}
        foreach table [list $totals $expected] {
            if {[dict exists $table $key]} {
                lappend values [lmap value [dict get $table $key] {format %.${places}f $value}]
            } else {
                lappend values none
            }
        }
        if {[lindex $values 0] ne [lindex $values 1]} {
            lappend differences "[join $key { }]: area and perimeter [join [lindex $values 0] { }], per finger [join [lindex $values 1] { }]"
        }
    }
    return $differences
}

# Every capacitor that is not zero, as its two nodes in order and its value
# to six digits
proc pex::capacitor_list {netlist} {
    set list {}
    foreach capacitor [dict get $netlist capacitors] {
        if {[dict get $capacitor value] != 0.0} {
            lappend list [list {*}[lsort [dict get $capacitor nodes]] [format %.5e [dict get $capacitor value]]]
        }
    }
    lsort $list
}

proc pex::build {cell folder schematic output} {
    file delete $output
    set merged [read_netlist [file join $folder merged.spice]]
    set fingers [read_netlist [file join $folder fingers.spice]]
    set ports [subckt_ports $schematic $cell]

    set merged [average_junctions $merged $fingers]
    set names [schematic_names $merged $schematic $cell $folder]
    set merged [rename $merged $names]

    set nets [dict create]
    foreach name [dict values $names] {
        dict set nets $name 1
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            fail "$cell: port $port of the schematic has no net in the layout"
        }
    }
    write_netlist $merged $cell $ports $output
}

# tclsh layout/pex.tcl CELL FOLDER SCHEMATIC OUTPUT, where FOLDER holds
# merged.spice and fingers.spice from layout/extract.tcl
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh layout/pex.tcl CELL FOLDER SCHEMATIC OUTPUT"
        exit 2
    }
    if {[catch {pex::build {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
