# Largest voltages across the devices of a cell, from a bench's waveforms

namespace eval stress {
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc stress::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE lines with continuations joined and comments dropped
proc stress::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    lmap line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set line
    }
}

# Ports of a subcircuit and the drain, gate, source and bulk of each MOS
# device in it. Wiring capacitors are passed over. Any other device fails,
# because its terminals would go unjudged.
proc stress::read_cell {path cell} {
    set ports {}
    set devices [dict create]
    set inside 0
    set found 0
    foreach line [lines [read_text $path netlist]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            if {$inside} {
                set ports [lrange $fields 2 end]
                set found 1
            }
            continue
        }
        if {[string match -nocase .ends* $line]} {
            set inside 0
            continue
        }
        if {!$inside || [string match -nocase {[C.]*} $line]} {
            continue
        }
        set name [lindex $fields 0]
        if {![string match -nocase X* $name]} {
            error "$name is not a MOS device or a capacitor: $line"
        }
        set model [lindex $fields 5]
        if {![regexp {fet} $model] || [string match *=* $model]} {
            error "$name is not a MOS device with four terminals: $line"
        }
        dict set devices $name [lrange $fields 1 4]
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    if {[dict size $devices] == 0} {
        error "$cell in $path holds no MOS device"
    }
    return [dict create ports $ports devices $devices]
}

# Nodes that the bench gives an instance, in the order of the cell's ports
proc stress::read_instance {path instance cell} {
    foreach line [lines [read_text $path deck]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] $instance]} {
            if {[lindex $fields end] ne $cell} {
                error "$instance in $path is not an instance of $cell: $line"
            }
            return [lrange $fields 1 end-1]
        }
    }
    error "$path has no instance $instance"
}

# Columns of a file that ngspice's wrdata wrote with wr_singlescale and
# wr_vecnames: a header of vector names, then one row a time point
proc stress::read_waves {path} {
    variable number
    set rows {}
    set names {}
    set line_number 0
    foreach line [split [string trimright [read_text $path waveforms] \n] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {$line_number == 1} {
            set names $fields
            if {[lindex $names 0] ne "time"} {
                error "$path:1: expected a header starting with time"
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path:$line_number: [llength $fields] values for [llength $names] names"
        }
        foreach field $fields {
            # string is double takes nan and inf, which a failed run can write
            if {![regexp $number $field]} {
                error "$path:$line_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] time points, at least 2 are needed"
    }
    return [dict create names $names rows $rows]
}

# Column of each net of the cell, or ground. Ports take the bench's node,
# inner nets the instance's prefix, as ngspice names them.
proc stress::columns {cell nodes instance names} {
    set ports [dict get $cell ports]
    if {[llength $ports] != [llength $nodes]} {
        error "the cell has [llength $ports] ports and the instance [llength $nodes] nodes"
    }
    set bench [dict create]
    foreach port $ports node $nodes {
        dict set bench $port [string tolower $node]
    }
    set columns [dict create]
    dict for {device terminals} [dict get $cell devices] {
        foreach net $terminals {
            if {[dict exists $columns $net]} continue
            if {[dict exists $bench $net]} {
                set name [dict get $bench $net]
            } else {
                set name [string tolower "$instance.$net"]
            }
            if {$name in {0 gnd}} {
                dict set columns $net ground
                continue
            }
            set index [lsearch -exact $names $name]
            if {$index < 0} {
                error "no waveform of $name (net $net)"
            }
            dict set columns $net $index
        }
    }
    foreach supply {VDD VSS} {
        if {![dict exists $columns $supply]} {
            error "no device of the cell is on $supply"
        }
    }
    return $columns
}

# Greatest terminal-to-terminal voltage of any device, and the farthest any
# net of the cell goes above VDD and below VSS, over every time point of
# every file. Each is returned with where and when it happened.
proc stress::peaks {cell nodes instance paths} {
    if {[llength $paths] == 0} {
        error "no waveform file"
    }
    set device_peak [dict create volts -1.0]
    set above [dict create volts -1e9]
    set below [dict create volts -1e9]

    # each pair of nets once, with the first device that joins them
    set pairs [dict create]
    dict for {device terminals} [dict get $cell devices] {
        set roles {drain gate source bulk}
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set first [lindex $terminals $i]
                set second [lindex $terminals $j]
                set key [lsort [list $first $second]]
                if {$first eq $second || [dict exists $pairs $key]} continue
                dict set pairs $key "$device [lindex $roles $i] $first to [lindex $roles $j] $second"
            }
        }
    }

    foreach path $paths {
        set waves [read_waves $path]
        set columns [columns $cell $nodes $instance [dict get $waves names]]
        foreach row [dict get $waves rows] {
            set time [lindex $row 0]
            set volts [dict create]
            dict for {net column} $columns {
                dict set volts $net [expr {$column eq "ground" ? 0.0 : [lindex $row $column]}]
            }
            dict for {pair where} $pairs {
                lassign $pair first second
                set value [expr {abs([dict get $volts $first] - [dict get $volts $second])}]
                if {$value > [dict get $device_peak volts]} {
                    set device_peak [dict create volts $value where $where time $time file $path]
                }
            }
            set vdd [dict get $volts VDD]
            set vss [dict get $volts VSS]
            dict for {net value} $volts {
                if {$value - $vdd > [dict get $above volts]} {
                    set above [dict create volts [expr {$value - $vdd}] where $net time $time file $path]
                }
                if {$vss - $value > [dict get $below volts]} {
                    set below [dict create volts [expr {$vss - $value}] where $net time $time file $path]
                }
            }
        }
    }
    return [dict create device $device_peak above_vdd $above below_vss $below]
}
