package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set work [file join $root build tests sizer_tables_ac]

# One point a device at tt, on the L, VDS and VSB grid, with VGS looked up
# from gm/ID = 12 so that VGS falls between grid points
set points {
    nfet_01v8_lvt {length 0.5 vds 0.6 vsb 0.2}
    pfet_01v8_lvt {length 0.5 vds 0.6 vsb 0.2}
    nfet_03v3_nvt {length 0.6 vds 0.6 vsb 0.2}
}
set target_gm_id 12.0

proc table {device quantity} {
    global points target_gm_id
    dict with points $device {}
    sizer::lookup tt $device $quantity $length $vds $vsb gm_id $target_gm_id
}

# Every device on its own nodes in one deck, which loads the whole model
# section as a bench would. Each is biased from a source at 0.3 V (nfet) or
# 1.2 V (pfet) rather than at ground as in the sweep. Capacitances come from
# the imaginary part of terminal currents at 1 MHz, one terminal driven at a
# time. The current through a source runs from its + node, so the current
# into a gate is -i(VG).
proc second_simulation {} {
    global points work
    set delta 0.001
    set library [sizer::tables::model_library]
    set lines [list "* second simulation of the tables at tt" ".lib \"$library\" tt" ".temp 27"]
    set control [list .control "set num_threads=1"]
    set number 0
    foreach device [dict keys $points] {
        incr number
        dict with points $device {}
        if {[dict get [sizer::tables::device $device] type] eq "n"} {
            set source 0.3
            set sign 1
        } else {
            set source 1.2
            set sign -1
        }
        set bias [dict create \
            VG$number [expr {$source + $sign * [table $device vgs]}] \
            VD$number [expr {$source + $sign * $vds}] \
            VB$number [expr {$source - $sign * $vsb}]]
        dict for {name value} $bias {
            lappend lines "$name [string tolower [string index $name 1]]$number 0 $value"
        }
        lappend lines "VS$number s$number 0 $source" \
            "x$number d$number g$number s$number b$number sky130_fd_pr__$device l=$length [sizer::tables::instance_geometry]"

        # ID, then ID with VGS, VDS and VSB each moved up and down
        lappend control op "let ${device}_id = i(vd$number)" "print ${device}_id"
        foreach {terminal direction} {G 1 D 1 B -1} {
            set name V$terminal$number
            set value [dict get $bias $name]
            foreach {step label} {1 up -1 down} {
                lappend control "alter $name dc=[expr {$value + $step * $direction * $sign * $delta}]" op \
                    "let ${device}_[string tolower $terminal]_$label = i(vd$number)" \
                    "print ${device}_[string tolower $terminal]_$label"
            }
            lappend control "alter $name dc=$value"
        }

        foreach {drive readings} [list \
                VG$number [list cgg "-imag(i(vg$number))"] \
                VD$number [list cgd "imag(i(vg$number))" cdd "-imag(i(vd$number))"] \
                VS$number [list cgs "imag(i(vg$number))"] \
                VB$number [list cdb "imag(i(vd$number))"]] {
            lappend control "alter $drive acmag=1" "ac lin 1 1meg 1meg"
            foreach {name expression} $readings {
                lappend control "let ${device}_$name = $expression/(2*pi*1e6)" "print ${device}_$name"
            }
            lappend control "alter $drive acmag=0"
        }
    }
    lappend lines {*}$control .endc .end

    file mkdir $work
    set handle [open [file join $work second.spice] w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $work
    try {
        set output [exec ngspice -b second.spice 2>@1]
    } finally {
        cd $here
    }

    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set width $sizer::tables::width
    set results {}
    foreach device [dict keys $points] {
        set values {}
        foreach name {id g_up g_down d_up d_down b_up b_down cgg cgd cdd cgs cdb} {
            if {![dict exists $printed ${device}_$name]} {
                error "ngspice printed no ${device}_$name:\n$output"
            }
            dict set values $name [dict get $printed ${device}_$name]
        }
        dict with values {}
        dict set results $device [dict create \
            id_w [expr {abs($id) / $width}] \
            gm_id [expr {abs($g_up - $g_down) / (2 * $delta) / abs($id)}] \
            gm_gds [expr {abs($g_up - $g_down) / abs($d_up - $d_down)}] \
            gmb_gm [expr {abs($b_up - $b_down) / abs($g_up - $g_down)}] \
            cgg_w [expr {$cgg / $width}] cgd_w [expr {$cgd / $width}] cgs_w [expr {$cgs / $width}] \
            cdd_w [expr {$cdd / $width}] cdb_w [expr {$cdb / $width}]]
    }
    return $results
}

set results {}
proc result {device quantity} {
    global results
    if {$results eq ""} {
        set results [second_simulation]
    }
    dict get $results $device $quantity
}

# Table against simulation within a fraction; the figures go to the log
proc agrees {device quantity fraction} {
    set expected [result $device $quantity]
    set value [table $device $quantity]
    set error [expr {$value / $expected - 1.0}]
    puts [format "%-14s %-7s table %-12.5g simulation %-12.5g %+.2f%%" \
        $device $quantity $value $expected [expr {100 * $error}]]
    expr {abs($error) <= $fraction}
}

foreach device [dict keys $points] {
    test ${device}_cgg "$device: Cgg from the gate current" -body {
        agrees $device cgg_w 0.05
    } -result 1
    test ${device}_cgd "$device: Cgd from the Miller current" -body {
        agrees $device cgd_w 0.05
    } -result 1
    test ${device}_cgs "$device: Cgs from the gate current, source driven" -body {
        agrees $device cgs_w 0.05
    } -result 1
    test ${device}_cdd "$device: Cdd from the drain current" -body {
        agrees $device cdd_w 0.05
    } -result 1
    test ${device}_cdb "$device: Cdb from the drain current, bulk driven" -body {
        agrees $device cdb_w 0.05
    } -result 1
    test ${device}_gm_id "$device: gm/ID from .op terminal currents" -body {
        agrees $device gm_id 0.01
    } -result 1
    test ${device}_id_w "$device: ID/W from the .op" -body {
        agrees $device id_w 0.01
    } -result 1
    test ${device}_gm_gds "$device: gm/gds from .op terminal currents" -body {
        agrees $device gm_gds 0.03
    } -result 1
    test ${device}_gmb_gm "$device: gmb/gm from .op terminal currents" -body {
        agrees $device gmb_gm 0.03
    } -result 1
}

cleanupTests
