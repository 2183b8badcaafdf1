# Gate-offset sources for the latch's offset study

namespace eval offset {
    # drain and gate net of each device that gets a source
    variable wiring {XM4 {xp INP} XM6 {om op} XM7 {op om} XM8 {om op} XM9 {op om}}
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc offset::read_lines {path} {
    if {![file isfile $path]} {
        error "no netlist $path, run make netlists first"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Netlist lines with a source in series with the gate of every device of the
# wiring list, named Vshift_mN on the parameter shift_mN
proc offset::instrument {lines} {
    variable wiring
    set found {}
    set output {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set device [lindex $fields 0]
        if {[dict exists $wiring $device]} {
            lassign [dict get $wiring $device] drain gate
            if {[lindex $fields 1] ne $drain || [lindex $fields 2] ne $gate} {
                error "$device is not drain $drain, gate $gate: $line"
            }
            set number [string range [string tolower $device] 1 end]
            lset fields 2 gate_$number
            set line [join $fields]
            lappend found $device
        }
        if {[string match -nocase .ends* $line]} {
            foreach device $found {
                set number [string range [string tolower $device] 1 end]
                set gate [lindex [dict get $wiring $device] 1]
                lappend output "Vshift_$number gate_$number $gate {shift_$number}"
            }
        }
        lappend output $line
    }
    set missing {}
    foreach device [dict keys $wiring] {
        if {$device ni $found} {
            lappend missing $device
        }
    }
    if {[llength $missing] > 0} {
        error "no [join $missing {, }] in the netlist"
    }
    if {[llength $found] != [dict size $wiring]} {
        error "a device of [dict keys $wiring] is given twice"
    }
    return $output
}

# W and L of one device, in um
proc offset::size {lines device} {
    variable number
    foreach line $lines {
        if {[lindex [regexp -all -inline {\S+} $line] 0] ne $device} {
            continue
        }
        set size {}
        foreach name {W L} {
            if {![regexp "\\m$name=(\\S+)" $line -> value] || ![regexp $number $value]
                    || $value <= 0} {
                error "$device has no usable $name: $line"
            }
            lappend size $value
        }
        return $size
    }
    error "no $device in the netlist"
}

# 1-sigma threshold difference of a pair, with A_VT per device in mV um as the
# plan gives it (the input pair's 1.41 A_VT / sqrt(WL))
proc offset::pair_sigma {avt width length} {
    expr {sqrt(2.0) * $avt / sqrt($width * $length)}
}

# Figures that ngspice printed (print or meas, whose lines may go on with at=),
# every one of names required
proc offset::figures {log names} {
    variable number
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && $name in $names} {
            # string is double takes nan and inf, which ngspice prints for a failed run
            if {![regexp $number $value]} {
                error "$name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name"
        }
    }
    return $figures
}
