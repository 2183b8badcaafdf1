# Latch decisions a conversion takes, as in the note's table for 7 bits
namespace eval sizer::latches {}

proc sizer::latches::fail {message} {
    return -code error -errorcode {SIZER INPUT} $message
}

# A decimal whole number. string is integer takes 010 as octal 8 and 0x7 as hex.
proc sizer::latches::whole {value} {
    if {![regexp {^[0-9]+$} $value]} {
        return ""
    }
    scan $value %d
}

proc sizer::latches::bits {value} {
    set number [whole $value]
    if {$number eq "" || $number < 1 || $number > 24} {
        fail "bits must be a decimal whole number from 1 to 24, not '$value'"
    }
    return $number
}

proc sizer::latches::flash {bits} {
    expr {(1 << [bits $bits]) - 1}
}

proc sizer::latches::sar {bits} {
    bits $bits
}

# Latches of each pipeline stage and of the final flash. The first stage uses
# 2G latches, later stages 2G - 2, and the flash resolves the bits left over.
proc sizer::latches::pipeline {bits gains} {
    set bits [bits $bits]
    if {[llength $gains] == 0} {
        fail "a pipeline needs at least one stage gain"
    }
    set counts {}
    set resolved 0
    foreach given $gains {
        set gain [whole $given]
        if {$gain eq "" || $gain < 2 || ($gain & ($gain - 1))} {
            fail "stage gain must be a decimal power of two from 2 up, not '$given'"
        }
        incr resolved [stage_bits $gain]
        lappend counts [expr {[llength $counts] == 0 ? 2 * $gain : 2 * $gain - 2}]
    }
    set left [expr {$bits - $resolved}]
    if {$left < 1} {
        fail "stage gains [join $gains {, }] resolve $resolved bits and leave none of $bits for the final flash"
    }
    lappend counts [flash $left]
    return $counts
}

proc sizer::latches::stage_bits {gain} {
    set count 0
    while {$gain > 1} {
        set gain [expr {$gain >> 1}]
        incr count
    }
    return $count
}

# The note's pipelines for any width: stages of one gain until the final flash
# has one bit more than a stage resolves
proc sizer::latches::standard {bits} {
    set result {}
    foreach gain {8 4 2} {
        set step [stage_bits $gain]
        set stages [expr {($bits - 1) / $step - 1}]
        if {$stages >= 1} {
            lappend result [lrepeat $stages $gain]
        }
    }
    return $result
}

proc sizer::latches::label {bits gains} {
    set digits {}
    foreach gain $gains {
        append digits [stage_bits $gain]
    }
    set left [expr {$bits - [tcl::mathop::+ {*}[lmap gain $gains {stage_bits $gain}]]}]
    append digits $left
}

proc sizer::latches::run {args} {
    if {[llength $args] == 0} {
        return -code error -errorcode {SIZER USAGE} "give the number of bits"
    }
    set pipelines {}
    set arguments [lassign $args bits]
    if {[catch {bits $bits} bits]} {
        return -code error -errorcode {SIZER USAGE} $bits
    }
    foreach {option gains} $arguments {
        if {$option ne "-pipeline"} {
            return -code error -errorcode {SIZER USAGE} "unknown option '$option'"
        }
        if {[string trim $gains] eq ""} {
            return -code error -errorcode {SIZER USAGE} "-pipeline needs stage gains"
        }
        # decimal values from here on, and anything else as given for pipeline to refuse
        lappend pipelines [lmap gain [regexp -all -inline {[^,\s]+} $gains] {
            if {[whole $gain] ne ""} {
                set gain [whole $gain]
            }
            set gain
        }]
    }
    if {[llength $pipelines] == 0} {
        set pipelines [standard $bits]
    }

    set rows [list [list flash $bits [flash $bits]]]
    foreach gains $pipelines {
        set counts [pipeline $bits $gains]
        set name "G of [join [lsort -integer -decreasing -unique $gains] /], [label $bits $gains] pipeline"
        set sum [join $counts { + }]
        if {[llength $counts] > 1} {
            append sum " = [tcl::mathop::+ {*}$counts]"
        }
        lappend rows [list $name $bits $sum]
    }
    lappend rows [list SAR $bits [sar $bits]]

    puts [format "%-30s %4s  %s" converter bits "latch decisions"]
    foreach row $rows {
        puts [format "%-30s %4s  %s" {*}$row]
    }
}

sizer::command latches sizer::latches::run "BITS ?-pipeline G1,G2,...?..." "latch decisions for flash, pipeline and SAR converters"
