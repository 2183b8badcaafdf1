# Netlist variants and readings for the study of the latch's overshoot

source [file join [file dirname [info script]] offset.tcl]

namespace eval overshoot {
    variable modes {drawn tail_off reset_early}
}

proc overshoot::read_lines {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The netlist as drawn, with the tail switch's gate on VSS (tail_off), or
# with the reset devices' gates on a step of their own that starts 250 ps
# before CLK falls (reset_early)
proc overshoot::variant {lines mode} {
    variable modes
    if {$mode ni $modes} {
        error "unknown variant $mode (known: [join $modes {, }])"
    }
    set output {}
    set changed 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase X* [lindex $fields 0]] && [llength $fields] >= 6} {
            lassign $fields name drain gate source bulk model
            set channel [list $drain $source]
            if {$mode eq "tail_off" && $gate eq "clkb" && "tail" in $channel} {
                lset fields 2 VSS
                set line [join $fields]
                incr changed
            } elseif {$mode eq "reset_early" && $gate eq "clkb" && [string match *pfet* $model]
                    && ([lsearch -exact $channel xp] >= 0 || [lsearch -exact $channel xm] >= 0
                        || [lsearch -exact $channel op] >= 0 || [lsearch -exact $channel om] >= 0)} {
                lset fields 2 reset_early
                set line [join $fields]
                incr changed
            }
        }
        if {$mode eq "reset_early" && [string match -nocase .ends* $line]} {
            lappend output "Vreset_early reset_early VSS pulse(0 {vdd} 0.3n 100p 100p 24.9n 50n)"
        }
        lappend output $line
    }
    if {$mode eq "tail_off" && $changed == 0} {
        error "no tail switch (gate clkb, channel on tail) in the netlist"
    }
    if {$mode eq "reset_early" && $changed == 0} {
        error "no reset device (pfet, gate clkb, channel on xp, xm, op or om) in the netlist"
    }
    return $output
}

# ngspice vectors of the input device's charge: the terminal on xp and the
# gate, of every piece gated by INP
proc overshoot::pair_charges {lines instance} {
    set xp {}
    set gate {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $fields 0]] || [llength $fields] < 6} continue
        lassign $fields name drain gate_net source bulk model
        if {$gate_net ne "INP"} continue
        set device "@m.$instance.[string tolower $name].m$model"
        if {$drain eq "xp"} {
            lappend xp "$device\[qd\]"
        } elseif {$source eq "xp"} {
            lappend xp "$device\[qs\]"
        } else {
            continue
        }
        lappend gate "$device\[qg\]"
    }
    if {[llength $xp] == 0} {
        error "no piece of the input device (gate INP, channel on xp) in the netlist"
    }
    return [dict create xp $xp gate $gate]
}
