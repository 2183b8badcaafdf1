# Sizer for the mdac4 stage: device tables, the note's equations and the benches
package require Tcl 8.6
package provide sizer 0.1

namespace eval sizer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable commands {}
}

# Each part of the package registers its subcommands here
proc sizer::command {name handler usage summary} {
    variable commands
    dict set commands $name [dict create handler $handler usage $usage summary $summary]
}

# A plain decimal number that is finite. string is double alone takes nan,
# inf, hexadecimal, 1e400 (which overflows to Inf) and 010, which expr reads
# as octal 8.
proc sizer::finite {value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
            || [regexp {^[+-]?0[0-9]+$} $value]} {
        return 0
    }
    expr {abs(double($value)) < Inf}
}

# The lines of a text file that hold something, as {number words} pairs;
# blank lines and lines that start with # are left out
proc sizer::records {path what} {
    if {![file readable $path]} {
        return -code error -errorcode {SIZER INPUT} "$what $path cannot be read"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend result [list $number [regexp -all -inline {\S+} $line]]
    }
    return $result
}

# Options given as pairs, over a dict of their defaults
proc sizer::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        return -code error -errorcode {SIZER USAGE} "options come in pairs"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            return -code error -errorcode {SIZER USAGE} "unknown option '$option'"
        }
        dict set defaults $option $value
    }
    return $defaults
}

proc sizer::usage {} {
    variable commands
    set lines [list "usage: sizer COMMAND ARGS..." "" "commands:"]
    foreach name [lsort [dict keys $commands]] {
        lappend lines [format "  %-10s %s" $name [dict get $commands $name summary]]
    }
    return [join $lines \n]
}

proc sizer::main {arguments} {
    variable commands
    if {[llength $arguments] == 0 || [lindex $arguments 0] in {help -h --help}} {
        puts [usage]
        return 0
    }
    set arguments [lassign $arguments name]
    if {![dict exists $commands $name]} {
        puts stderr "sizer: unknown command '$name'\n[usage]"
        return 2
    }
    if {[catch {[dict get $commands $name handler] {*}$arguments} message options]} {
        if {[dict get $options -errorcode] eq {SIZER USAGE}} {
            puts stderr "sizer $name: $message\nusage: sizer $name [dict get $commands $name usage]"
            return 2
        }
        # no unit keeps every check, and the best is written (design review U7)
        if {[dict get $options -errorcode] eq {SIZER MISSED}} {
            puts stderr "sizer $name: $message"
            return 3
        }
        puts stderr "sizer $name: $message"
        return 1
    }
    return 0
}

# Parts of the package, each in its own file
foreach part [lsort [glob -nocomplain -directory [file dirname [info script]] *.tcl]] {
    if {[file tail $part] ni {sizer.tcl pkgIndex.tcl}} {
        source $part
    }
}
