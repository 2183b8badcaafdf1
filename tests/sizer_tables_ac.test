package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
source [file join $root tests schematic_geometry.tcl]
set work [file join $root build tests sizer_tables_ac]
file delete -force $work

# One point a device at tt, on the L, VDS and VSB grid, with VGS looked up
# from gm/ID = 12 so that VGS falls between grid points
set points {
    nfet_01v8_lvt {length 0.5 vds 0.6 vsb 0.2}
    pfet_01v8_lvt {length 0.5 vds 0.6 vsb 0.2}
    nfet_03v3_nvt {length 0.6 vds 0.6 vsb 0.2}
}
set target_gm_id 12.0
set finger [sizer::tables::finger_width]

# Each device is simulated twice: as the table's single finger, and with
# eight fingers of the same width as a schematic draws it
set fingers 8
set instances {}
foreach device [dict keys $points] {
    dict set instances $device [dict create device $device width $finger \
        geometry [sizer::tables::instance_geometry $finger]]
    set width [expr {$fingers * $finger}]
    dict set instances ${device}_nf$fingers [dict create device $device width $width \
        geometry [schematic_geometry $device $width $fingers]]
}

proc table {device quantity} {
    global points target_gm_id
    dict with points $device {}
    sizer::lookup tt $device $quantity $length $vds $vsb gm_id $target_gm_id
}

# Every instance on its own nodes in one deck, which loads the whole model
# section as a bench would, run under hsa. Each is biased from a source at
# 0.3 V (nfet) or 1.2 V (pfet) rather than at ground as in the sweep.
# Capacitances come from the imaginary part of terminal currents at 1 MHz,
# one terminal driven at a time. The current through a source runs from its
# + node, so the current into a gate is -i(VG).
proc second_simulation {} {
    global points instances work
    set delta 0.001
    set library [sizer::tables::model_library]
    set lines [list "* second simulation of the tables at tt" ".lib \"$library\" tt" ".temp 27"]
    set control [list .control]
    set number 0
    dict for {name instance} $instances {
        incr number
        set device [dict get $instance device]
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
        dict for {source_name value} $bias {
            lappend lines "$source_name [string tolower [string index $source_name 1]]$number 0 $value"
        }
        lappend lines "VS$number s$number 0 $source" \
            "x$number d$number g$number s$number b$number sky130_fd_pr__$device L=$length [dict get $instance geometry]"

        # ID, then ID with VGS, VDS and VSB each moved up and down
        lappend control op "let ${name}_id = i(vd$number)" "print ${name}_id"
        foreach {terminal direction} {G 1 D 1 B -1} {
            set source_name V$terminal$number
            set value [dict get $bias $source_name]
            foreach {step label} {1 up -1 down} {
                lappend control "alter $source_name dc=[expr {$value + $step * $direction * $sign * $delta}]" op \
                    "let ${name}_[string tolower $terminal]_$label = i(vd$number)" \
                    "print ${name}_[string tolower $terminal]_$label"
            }
            lappend control "alter $source_name dc=$value"
        }

        foreach {drive readings} [list \
                VG$number [list cgg "-imag(i(vg$number))"] \
                VD$number [list cgd "imag(i(vg$number))" cdd "-imag(i(vd$number))"] \
                VS$number [list cgs "imag(i(vg$number))"] \
                VB$number [list cdb "imag(i(vd$number))"]] {
            lappend control "alter $drive acmag=1" "ac lin 1 1meg 1meg"
            foreach {reading expression} $readings {
                lappend control "let ${name}_$reading = $expression/(2*pi*1e6)" "print ${name}_$reading"
            }
            lappend control "alter $drive acmag=0"
        }
    }
    lappend lines {*}$control .endc .end

    file mkdir $work
    set deck [file join $work second.spice]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [sizer::spice::run [file join $work run] $deck]
    sizer::tables::check_mode $output $deck

    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set pi2 [expr {2 * acos(-1)}]
    set results {}
    dict for {name instance} $instances {
        set values {}
        foreach reading {id g_up g_down d_up d_down b_up b_down cgg cgd cdd cgs cdb} {
            if {![dict exists $printed ${name}_$reading] || ![sizer::finite [dict get $printed ${name}_$reading]]} {
                error "ngspice printed no ${name}_$reading:\n$output"
            }
            dict set values $reading [dict get $printed ${name}_$reading]
        }
        dict with values {}
        set width [dict get $instance width]
        set gm [expr {abs($g_up - $g_down) / (2 * $delta)}]
        dict set results $name [dict create \
            id_w [expr {abs($id) / $width}] \
            gm_id [expr {$gm / abs($id)}] \
            gm_gds [expr {abs($g_up - $g_down) / abs($d_up - $d_down)}] \
            gmb_gm [expr {abs($b_up - $b_down) / abs($g_up - $g_down)}] \
            ft [expr {$gm / ($pi2 * $cgg)}] \
            cgg_w [expr {$cgg / $width}] cgd_w [expr {$cgd / $width}] cgs_w [expr {$cgs / $width}] \
            cdd_w [expr {$cdd / $width}] cdb_w [expr {$cdb / $width}]]
    }
    return $results
}

set results {}
proc result {name quantity} {
    global results
    if {$results eq ""} {
        set results [second_simulation]
    }
    dict get $results $name $quantity
}

# Table against simulation within a fraction; the figures go to the log
proc agrees {name device quantity fraction} {
    set expected [result $name $quantity]
    set value [table $device $quantity]
    set error [expr {$value / $expected - 1.0}]
    puts [format "%-20s %-7s table %-12.5g simulation %-12.5g %+.2f%%" \
        $name $quantity $value $expected [expr {100 * $error}]]
    expr {abs($error) <= $fraction}
}

# Simulation below the table; the figures go to the log
proc below {name device quantity} {
    set expected [result $name $quantity]
    set value [table $device $quantity]
    puts [format "%-20s %-7s table %-12.5g simulation %-12.5g %+.2f%%" \
        $name $quantity $value $expected [expr {100 * ($value / $expected - 1.0)}]]
    expr {$expected < $value}
}

# the single finger that the table was swept as
foreach device [dict keys $points] {
    test ${device}_cgg "$device: Cgg from the gate current" -body {
        agrees $device $device cgg_w 0.05
    } -result 1
    test ${device}_cgd "$device: Cgd from the Miller current" -body {
        agrees $device $device cgd_w 0.05
    } -result 1
    test ${device}_cgs "$device: Cgs from the gate current, source driven" -body {
        agrees $device $device cgs_w 0.05
    } -result 1
    test ${device}_cdd "$device: Cdd from the drain current" -body {
        agrees $device $device cdd_w 0.05
    } -result 1
    test ${device}_cdb "$device: Cdb from the drain current, bulk driven" -body {
        agrees $device $device cdb_w 0.05
    } -result 1
    test ${device}_gm_id "$device: gm/ID from .op terminal currents" -body {
        agrees $device $device gm_id 0.01
    } -result 1
    test ${device}_id_w "$device: ID/W from the .op" -body {
        agrees $device $device id_w 0.01
    } -result 1
    test ${device}_gm_gds "$device: gm/gds from .op terminal currents" -body {
        agrees $device $device gm_gds 0.03
    } -result 1
    test ${device}_gmb_gm "$device: gmb/gm from .op terminal currents" -body {
        agrees $device $device gmb_gm 0.03
    } -result 1
    test ${device}_ft "$device: fT from gm and Cgg" -body {
        agrees $device $device ft 0.05
    } -result 1
}

# Eight fingers as the schematic draws them, held to the one-finger table.
# The drain and source diffusions are shared between neighbouring fingers
# (ad = 4 W/8 x 0.29 against 8 W/8 x 0.29 for eight single fingers), so
# the drain junction is about half the table's per width, and Cdd and Cdb
# are not expected to agree. The test only holds them below the table's.
foreach device [dict keys $points] {
    set name ${device}_nf$fingers
    foreach quantity {id_w gm_id gm_gds gmb_gm cgg_w cgs_w cgd_w ft} {
        test ${name}_$quantity "$device at nf = $fingers: $quantity within 2% of the table" -body {
            agrees $name $device $quantity 0.02
        } -result 1
    }
    foreach quantity {cdd_w cdb_w} {
        test ${name}_${quantity}_shared "$device at nf = $fingers: $quantity below the table's" -body {
            below $name $device $quantity
        } -result 1
    }
}

cleanupTests
