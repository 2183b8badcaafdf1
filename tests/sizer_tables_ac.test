package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
source [file join $root tests schematic_geometry.tcl]
set work [file join $root build tests sizer_tables_ac]
file delete -force $work

# One point a device at tt, on the L, VDS and VSB grid, with VGS looked up
# from gm/ID = 12 so that VGS falls between grid points. The short points
# are nfet_01v8_lvt at its shortest L and just below the bin edges at 0.18
# and 0.25 um, where the table holds the value of the bin above.
set points {
    nfet_01v8_lvt {device nfet_01v8_lvt length 0.5 vds 0.6 vsb 0.2}
    pfet_01v8_lvt {device pfet_01v8_lvt length 0.5 vds 0.6 vsb 0.2}
    nfet_03v3_nvt {device nfet_03v3_nvt length 0.6 vds 0.6 vsb 0.2}
    nfet_01v8_lvt_l150 {device nfet_01v8_lvt length 0.15 vds 0.6 vsb 0.2}
    nfet_01v8_lvt_l180 {device nfet_01v8_lvt length 0.17999 vds 0.6 vsb 0.2}
    nfet_01v8_lvt_l250 {device nfet_01v8_lvt length 0.24999 vds 0.6 vsb 0.2}
}
set devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
set short {nfet_01v8_lvt_l150 nfet_01v8_lvt_l180 nfet_01v8_lvt_l250}

# nfet_01v8_lvt halfway between the short lengths of the grid, at gm/ID =
# 20, where linear interpolation in L is least exact
set middles {}
foreach {low high} {0.15 0.165 0.165 0.18 0.18 0.2 0.2 0.225 0.225 0.25 0.25 0.28 0.28 0.35} {
    set length [format %.6g [expr {($low + $high) / 2}]]
    set name nfet_01v8_lvt_m[string map {. {}} $length]
    dict set points $name [dict create device nfet_01v8_lvt length $length vds 0.6 vsb 0.2 gm_id 20]
    lappend middles $name
}
set target_gm_id 12.0
set finger [sizer::tables::finger_width]

# Each device is simulated three times: as the table's single finger, and
# with seven and eight fingers of the same width as a schematic draws them.
# The short points are single fingers only.
set drawn_fingers {7 8}
set instances {}
foreach name [dict keys $points] {
    set device [dict get $points $name device]
    dict set instances $name [dict create point $name device $device width $finger fingers 1 \
        geometry [sizer::tables::instance_geometry $finger]]
    if {$name in $devices} {
        foreach fingers $drawn_fingers {
            set width [expr {$fingers * $finger}]
            dict set instances ${name}_nf$fingers [dict create point $name device $device width $width \
                fingers $fingers geometry [schematic_geometry $device $width $fingers]]
        }
    }
}

proc table {point quantity} {
    global points target_gm_id
    set gm_id $target_gm_id
    dict with points $point {}
    sizer::lookup tt $device $quantity $length $vds $vsb gm_id $gm_id
}

# The sizer's C_dd, C_db or C_sb per width of a device of the point drawn in
# fingers of the table's width: the table's columns without junctions and
# the junctions of the drawn diffusions
proc drawn {point quantity fingers} {
    global finger
    set device [dict create width $finger]
    foreach name {cdd_w cdb_w csb_w cjd_area cjd_perimeter cjd_gate cjs_area cjs_perimeter cjs_gate} {
        dict set device $name [table $point $name]
    }
    set result [sizer::model::drawn $device $fingers $finger]
    expr {[dict get $result [string range $quantity 0 end-2]] / [dict get $result width]}
}

# What a deck printed into a file of its run folder. ngspice's warnings
# come on stderr and can break into a line of its stdout, so the printed
# figures go to a file of their own.
proc printed {path} {
    if {![file isfile $path]} {
        error "ngspice wrote no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    file delete $path
    return $text
}

# Every instance on its own nodes in one deck, which loads the whole model
# section as a bench would, run under hsa. Each is biased from a source at
# 0.3 V (nfet) or 1.2 V (pfet) rather than at ground as in the sweep.
# Capacitances come from the imaginary part of terminal currents at 1 MHz,
# one terminal driven at a time. The current through a source runs from its
# + node, so the current into a gate is -i(VG).
proc second_simulation {} {
    global points instances work bins
    set delta 0.001
    set library [sizer::tables::model_library]
    set lines [list "* second simulation of the tables at tt" ".lib \"$library\" tt" ".temp 27"]
    set control [list .control]
    set number 0
    dict for {name instance} $instances {
        incr number
        set device [dict get $instance device]
        set point [dict get $instance point]
        dict with points $point {}
        if {[dict get [sizer::tables::device $device] type] eq "n"} {
            set source 0.3
            set sign 1
        } else {
            set source 1.2
            set sign -1
        }
        set bias [dict create \
            VG$number [expr {$source + $sign * [table $point vgs]}] \
            VD$number [expr {$source + $sign * $vds}] \
            VB$number [expr {$source - $sign * $vsb}]]
        dict for {source_name value} $bias {
            lappend lines "$source_name [string tolower [string index $source_name 1]]$number 0 $value"
        }
        lappend lines "VS$number s$number 0 $source" \
            "x$number d$number g$number s$number b$number sky130_fd_pr__$device L=$length [dict get $instance geometry]"

        # ID and the model bin, then ID with VGS, VDS and VSB each moved up and down
        lappend control op "let ${name}_id = i(vd$number)" "print ${name}_id >> printed.txt" \
            "showmod m.x$number.msky130_fd_pr__$device : lmin lmax wmin wmax >> printed.txt"
        foreach {terminal direction} {G 1 D 1 B -1} {
            set source_name V$terminal$number
            set value [dict get $bias $source_name]
            foreach {step label} {1 up -1 down} {
                lappend control "alter $source_name dc=[expr {$value + $step * $direction * $sign * $delta}]" op \
                    "let ${name}_[string tolower $terminal]_$label = i(vd$number)" \
                    "print ${name}_[string tolower $terminal]_$label >> printed.txt"
            }
            lappend control "alter $source_name dc=$value"
        }

        foreach {drive readings} [list \
                VG$number [list cgg "-imag(i(vg$number))"] \
                VD$number [list cgd "imag(i(vg$number))" cdd "-imag(i(vd$number))"] \
                VS$number [list cgs "imag(i(vg$number))"] \
                VB$number [list cdb "imag(i(vd$number))" csb "imag(i(vs$number))"]] {
            lappend control "alter $drive acmag=1" "ac lin 1 1meg 1meg"
            foreach {reading expression} $readings {
                lappend control "let ${name}_$reading = $expression/(2*pi*1e6)" "print ${name}_$reading >> printed.txt"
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
    set output [printed [file join $work run printed.txt]]

    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }

    # model bin of every instance: name, then L and W limits in m
    set bins {}
    foreach {- number model lmin lmax wmin wmax} [regexp -all -inline \
            {\n\s*model\s+x(\d+):(\S+)\n\s*lmin\s+(\S+)\n\s*lmax\s+(\S+)\n\s*wmin\s+(\S+)\n\s*wmax\s+(\S+)} $output] {
        dict set bins [lindex [dict keys $instances] [expr {$number - 1}]] \
            [list $model $lmin $lmax $wmin $wmax]
    }
    if {[dict size $bins] != [dict size $instances]} {
        error "ngspice named the model bin of [dict size $bins] of [dict size $instances] instances:\n$output"
    }
    set pi2 [expr {2 * acos(-1)}]
    set results {}
    dict for {name instance} $instances {
        set values {}
        foreach reading {id g_up g_down d_up d_down b_up b_down cgg cgd cdd cgs cdb csb} {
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
            cdd_w [expr {$cdd / $width}] cdb_w [expr {$cdb / $width}] csb_w [expr {$csb / $width}]]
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
proc agrees {name point quantity fraction} {
    set expected [result $name $quantity]
    set value [table $point $quantity]
    set error [expr {$value / $expected - 1.0}]
    puts [format "%-20s %-7s table %-12.5g simulation %-12.5g %+.2f%%" \
        $name $quantity $value $expected [expr {100 * $error}]]
    expr {abs($error) <= $fraction}
}

# The sizer's drain or source capacitance of the drawn device against
# simulation within a fraction; the figures go to the log
proc drawn_agrees {name point quantity fraction} {
    global instances
    set expected [result $name $quantity]
    set value [drawn $point $quantity [dict get $instances $name fingers]]
    set error [expr {$value / $expected - 1.0}]
    puts [format "%-20s %-7s sizer %-12.5g simulation %-12.5g %+.2f%%" \
        $name $quantity $value $expected [expr {100 * $error}]]
    expr {abs($error) <= $fraction}
}

# the single finger that the table was swept as
foreach device $devices {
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
        drawn_agrees $device $device cdd_w 0.05
    } -result 1
    test ${device}_cdb "$device: Cdb from the drain current, bulk driven" -body {
        drawn_agrees $device $device cdb_w 0.05
    } -result 1
    test ${device}_csb "$device: Csb from the source current, bulk driven" -body {
        drawn_agrees $device $device csb_w 0.05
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

# Seven and eight fingers as the schematic draws them, held to the
# one-finger table. Neighbouring fingers share their drains and sources
# (at nf = 8, ad = 4 W/8 x 0.29 against 8 W/8 x 0.29 for eight single
# fingers), so C_dd, C_db and C_sb are the sizer's, built from the table's
# junction terms and the drawn diffusions, within 5%.
foreach device $devices {
    foreach fingers $drawn_fingers {
        set name ${device}_nf$fingers
        if {$fingers == 8} {
            foreach quantity {id_w gm_id gm_gds gmb_gm cgg_w cgs_w cgd_w ft} {
                test ${name}_$quantity "$device at nf = $fingers: $quantity within 2% of the table" -body {
                    agrees $name $device $quantity 0.02
                } -result 1
            }
        }
        foreach quantity {cdd_w cdb_w csb_w} {
            test ${name}_${quantity}_drawn "$device at nf = $fingers: $quantity of the drawn device within 5% of the sizer's" -body {
                drawn_agrees $name $device $quantity 0.05
            } -result 1
        }
    }
}

# nfet_01v8_lvt at L = 0.15 um and just below the bin edges
foreach name $short {
    set length [dict get $points $name length]
    test ${name}_id_w "nfet_01v8_lvt at L = $length um: ID/W from the .op" -body {
        agrees $name $name id_w 0.01
    } -result 1
    test ${name}_gm_gds "nfet_01v8_lvt at L = $length um: gm/gds from .op terminal currents" -body {
        agrees $name $name gm_gds 0.03
    } -result 1
    test ${name}_cgg "nfet_01v8_lvt at L = $length um: Cgg from the gate current" -body {
        agrees $name $name cgg_w 0.05
    } -result 1
}

foreach name $middles {
    set length [dict get $points $name length]
    test ${name}_id_w "nfet_01v8_lvt at L = $length um, between grid points: ID/W" -body {
        agrees $name $name id_w 0.03
    } -result 1
    test ${name}_gm_gds "nfet_01v8_lvt at L = $length um, between grid points: gm/gds" -body {
        agrees $name $name gm_gds 0.03
    } -result 1
}

# Under hsa the bin is picked by W/nf, so the 5 um finger at L = 0.15 um
# must land in the [0.15, 0.18) x [5, 7) um bin
test nfet_01v8_lvt_l150_bin "nfet_01v8_lvt at L = 0.15 um, 5 um: its model bin holds it" -body {
    result nfet_01v8_lvt_l150 id_w
    lassign [dict get $bins nfet_01v8_lvt_l150] model lmin lmax wmin wmax
    puts "nfet_01v8_lvt_l150 bin $model, L $lmin to $lmax m, W $wmin to $wmax m"
    list $model [expr {$lmin <= 0.15e-6 && 0.15e-6 < $lmax && $wmin <= 5e-6 && 5e-6 < $wmax}]
} -result {nlowvt_model.16 1}

# The grid points 0.18 and 0.25 um are lower edges of the kit's length
# bins of nfet_01v8_lvt, so the table holds the bin above at each. At every
# corner one deck, loaded as the sweep loads the models, holds instances
# at each edge and 0.01 nm below it, at VDS 0.6 V and VSB 0.2 V and at the
# VGS that the tt table gives there for gm/ID = 12 and 20. A jump is the
# value at the edge over the value below it, less one.
set edges {0.18 0.25}
set edge_gm_id {12 20}
set edge_runs {}
proc edge_jumps {corner} {
    global edge_runs
    set name [dict get $corner name]
    if {![dict exists $edge_runs $name]} {
        dict set edge_runs $name [run_edges $corner]
    }
    dict get $edge_runs $name
}

proc run_edges {corner} {
    global work edges edge_gm_id finger
    set library [sizer::tables::model_library]
    set model sky130_fd_pr__nfet_01v8_lvt
    set name [dict get $corner name]
    set lines [list "* nfet_01v8_lvt at the bin edges, corner $name" \
        {*}[sizer::tables::model_lines $library [dict get $corner process]] \
        ".temp [dict get $corner temp]" "VD d 0 0.6" "VB b 0 -0.2"]
    set control [list .control op]
    set number 0
    set cases {}
    foreach edge $edges {
        foreach gm_id $edge_gm_id {
            set gate g[llength $cases]
            lappend lines "V$gate $gate 0 [sizer::lookup tt nfet_01v8_lvt vgs $edge 0.6 0.2 gm_id $gm_id]"
            foreach side {below at} length [list [expr {$edge - 1e-5}] $edge] {
                incr number
                lappend lines "x$number d $gate 0 b $model l=$length [sizer::tables::instance_geometry $finger]"
                foreach reading {id gm gds cgg cgso cgdo cgbo} {
                    lappend control "let x${number}_$reading = @m.x$number.m$model\[$reading\]" \
                        "print x${number}_$reading >> printed.txt"
                }
            }
            lappend cases [list $edge $gm_id [expr {$number - 1}] $number]
        }
    }
    lappend lines {*}$control .endc .end
    set folder [file join $work edges $name]
    file mkdir $folder
    set deck [file join $folder edges.spice]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [sizer::spice::run $folder $deck]
    sizer::tables::check_mode $output $deck
    set output [printed [file join $folder printed.txt]]

    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set printed $key $value
        }
    }
    set jumps {}
    foreach case $cases {
        lassign $case edge gm_id below at
        set values {}
        foreach side {below at} instance [list $below $at] {
            foreach reading {id gm gds cgg cgso cgdo cgbo} {
                set key x${instance}_$reading
                if {![dict exists $printed $key] || ![sizer::finite [dict get $printed $key]]} {
                    error "ngspice printed no $key at $name:\n$output"
                }
                set $reading [dict get $printed $key]
            }
            dict set values $side [dict create id_w $id gm_id [expr {$gm / $id}] \
                gm_gds [expr {$gm / $gds}] cgg_w [expr {$cgg + $cgso + $cgdo + $cgbo}]]
        }
        foreach quantity {id_w gm_id gm_gds cgg_w} {
            set jump [expr {[dict get $values at $quantity] / [dict get $values below $quantity] - 1.0}]
            puts [format "%-8s L %-5s gm/ID %-3s %-7s jump %+.2f%%" $name $edge $gm_id $quantity [expr {100 * $jump}]]
            lappend jumps [list $edge $gm_id $quantity $jump]
        }
    }
    return $jumps
}

# Quantities that jump by more than 2% at an edge, as {L quantity}
proc edge_misses {corner} {
    set misses {}
    foreach jump [edge_jumps $corner] {
        lassign $jump edge gm_id quantity value
        if {abs($value) > 0.02 && [list $edge $quantity] ni $misses} {
            lappend misses [list $edge $quantity]
        }
    }
    lsort $misses
}

# At tt the bins meet within 0.01%. The ss and ff corner models are not
# continuous across the edges (ID/W up to +20% at ss_cold and -18% at
# ff_cold, 0.18 um and gm/ID = 20), so between 0.15 and 0.18 um and between
# 0.18 and 0.25 um their tables stand off the model by up to the jump. These
# tests hold the jumps that the tables note names, so that a change of kit
# shows.
set edge_expected {
    tt {}
    ss_hot {{0.18 gm_gds} {0.18 id_w} {0.25 gm_gds} {0.25 id_w}}
    ff_cold {{0.18 gm_gds} {0.18 gm_id} {0.18 id_w} {0.25 gm_gds} {0.25 id_w}}
    ss_cold {{0.18 gm_gds} {0.18 gm_id} {0.18 id_w} {0.25 gm_gds} {0.25 id_w}}
}
foreach corner [sizer::tables::corners] {
    set name [dict get $corner name]
    set expected [expr {[dict exists $edge_expected $name] ? [dict get $edge_expected $name] : {}}]
    test bin_edges_$name "nfet_01v8_lvt at $name: the quantities that jump by more than 2% at L = 0.18 and 0.25 um" -body {
        if {![dict exists $edge_expected $name]} {
            error "no jumps are on record for corner $name"
        }
        edge_misses $corner
    } -result $expected
}

# What the tables should give: every quantity continuous within 1% across
# the edges, so that the table just below an edge stands for the model
# there. The kit's ss and ff models break this, so those corners are listed
# misses (tests/misses).
foreach corner [sizer::tables::corners] {
    set name [dict get $corner name]
    test bin_edges_continuous_$name "nfet_01v8_lvt at $name: no quantity jumps by more than 1% at L = 0.18 and 0.25 um" -body {
        set largest 0.0
        foreach jump [edge_jumps $corner] {
            set largest [expr {max($largest, abs([lindex $jump 3]))}]
        }
        expr {$largest <= 0.01 ? "continuous" : [format "jumps by %.1f%%" [expr {100 * $largest}]]}
    } -result continuous
}

cleanupTests
