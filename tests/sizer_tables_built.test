package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set work [file join $root build tests sizer_tables_built]
file delete -force $work
file mkdir $work

proc header {path} {
    set handle [open $path r]
    set values {}
    while {[gets $handle line] >= 0 && [regexp {^# (\w+)\t(.*)$} $line -> key text]} {
        dict set values $key $text
    }
    close $handle
    return $values
}

# Largest and least of a column over every block of a table
proc span {table name} {
    set least Inf
    set largest -Inf
    dict for {key block} [dict get $table blocks] {
        set sorted [lsort -real [sizer::tables::column $table $block $name]]
        set least [expr {min($least, [lindex $sorted 0])}]
        set largest [expr {max($largest, [lindex $sorted end])}]
    }
    list $least $largest
}

# Every table that make built, for every corner of the limits file and
# every crossing. gm/ID can never pass q/kT, which catches a misread current
# or width.
set finger [sizer::tables::finger_width]
set squares [format %.6g [expr {0.29 / $finger}]]
foreach corner [concat [sizer::tables::corners] [sizer::tables::crossings]] {
    set name [dict get $corner name]
    foreach device [sizer::tables::device_names] {
        test built_${name}_$device "the $device table at $name loads, with its corner in the header" -body {
            set table [sizer::tables::load $name $device]
            set values [header [dict get $table path]]
            list [dict get $values corner] [dict get $values device] \
                [regexp " section [dict get $corner process]," [dict get $values model]] \
                [dict get $values temp]
        } -result [list $name $device 1 "[dict get $corner temp] C"]

        test recipe_${name}_$device "the $device table at $name was swept at the stage's finger, with nrd, nrs and hsa" -body {
            set values [header [dict get [sizer::tables::load $name $device] path]]
            list [lindex [dict get $values width] 0] \
                [regexp "^w=$finger nf=1 .* nrd=$squares nrs=$squares " [dict get $values instance]] \
                [regexp {\mset ngbehavior=hsa\M} [dict get $values spiceinit]]
        } -result [list $finger 1 1]

        test physics_${name}_$device "the $device table at $name: gm/ID below q/kT, capacitances positive" -body {
            set table [sizer::tables::load $name $device]
            set ceiling [expr {1.602176634e-19 / (1.380649e-23 * ([dict get $corner temp] + 273.15))}]
            lassign [span $table gm_id] least largest
            set result [list [expr {$least > 0}] [expr {$largest < $ceiling}] [expr {$largest > 0.5 * $ceiling}]]
            foreach column {cgg_w cgs_w cgd_w cdd_w cdb_w csb_w id_w ft} {
                lappend result [expr {[lindex [span $table $column] 0] > 0}]
            }
            set result
        } -result {1 1 1 1 1 1 1 1 1 1 1}

        # The drain and source junctions follow the same law in the kit, so
        # the drain's terms at VDB = v must be the source's at VSB = v. The
        # swept finger's junction, ad cj_area + pd cj_perimeter + W cj_gate,
        # must be positive on both sides.
        test junction_${name}_$device "the $device table at $name: drain and source junction terms agree" -body {
            set table [sizer::tables::load $name $device]
            set vdb [dict get $table axes vdb]
            set worst 0.0
            set least Inf
            foreach side {d s} axis {vdb vsb} {
                foreach area [dict get $table junction cj${side}_area] perimeter [dict get $table junction cj${side}_perimeter] \
                        gate [dict get $table junction cj${side}_gate] {
                    set least [expr {min($least, 0.29 * $finger * $area + 2 * ($finger + 0.29) * $perimeter + $finger * $gate)}]
                }
            }
            set shared 0
            foreach voltage [dict get $table axes vsb] {
                set at [lsearch -real $vdb $voltage]
                if {$at < 0} {
                    continue
                }
                incr shared
                set source [lsearch -real [dict get $table axes vsb] $voltage]
                foreach term {area perimeter gate} {
                    set drain_value [lindex [dict get $table junction cjd_$term] $at]
                    set source_value [lindex [dict get $table junction cjs_$term] $source]
                    set worst [expr {max($worst, abs($drain_value / $source_value - 1.0))}]
                }
            }
            list [expr {$shared >= 2}] [expr {$worst < 1e-4}] [expr {$least > 0}]
        } -result {1 1 1}
    }
}

# A crossing's table holds its reduced grid and says so
foreach corner [sizer::tables::crossings] {
    set name [dict get $corner name]
    foreach device [sizer::tables::device_names] {
        test grid_${name}_$device "the $device table at $name holds the crossing grid" -body {
            set table [sizer::tables::load $name $device]
            set grid [sizer::tables::grid $device crossing]
            list [regexp {^crossing, } [dict get [header [dict get $table path]] grid]] \
                [expr {[dict get $table axes l] eq [dict get $grid l]}] \
                [expr {[dict get $table axes vsb] eq [dict get $grid vsb]}]
        } -result {1 1 1}
    }
}

# The models' gm/ID rises as VGS falls and levels off in weak inversion
# without a peak of its own, so a sweep must start where it has levelled
# off. Over the first 0.1 V of every block at tt it may rise by 0.1% at
# most (at the earlier starts of 0 V, 0 V and -0.6 V it rose by up to 0.54%,
# 10.5% and 0.44%). The figures go to the log.
foreach device [sizer::tables::device_names] {
    test plateau_tt_$device "the $device sweep at tt starts where gm/ID has levelled off" -body {
        set table [sizer::tables::load tt $device]
        set vgs [dict get $table axes vgs]
        set above [lsearch -real $vgs [format %.6g [expr {[lindex $vgs 0] + 0.1}]]]
        set worst 0.0
        dict for {key block} [dict get $table blocks] {
            set gm_id [sizer::tables::column $table $block gm_id]
            set worst [expr {max($worst, [lindex $gm_id 0] / [lindex $gm_id $above] - 1.0)}]
        }
        puts [format "%-14s gm/ID rises by at most %.4f%% over VGS = %g to %g V" \
            $device [expr {100 * $worst}] [lindex $vgs 0] [lindex $vgs $above]]
        list [expr {$above > 0}] [expr {$worst < 0.001}]
    } -result {1 1}
}

# Every device reaches gm/ID = 25 at tt at every L, VDS and VSB of its
# grid. The least tops are 25.7 for nfet_01v8_lvt (L 0.15 um, VDS 1.5 V),
# 27.5 for pfet_01v8_lvt and 25.4 for nfet_03v3_nvt (L 0.5 um, VDS 1.5 V).
foreach device [sizer::tables::device_names] {
    test top_tt_$device "the $device table at tt reaches gm/ID = 25 at every L" -body {
        set table [sizer::tables::load tt $device]
        set lengths [dict get $table axes l]
        set short {}
        set least Inf
        dict for {key block} [dict get $table blocks] {
            set gm_id [sizer::tables::column $table $block gm_id]
            set top [lindex $gm_id [sizer::tables::extreme $gm_id greatest]]
            set least [expr {min($least, $top)}]
            set length [lindex $lengths [lindex [split $key ,] 0]]
            if {$top < 25 && $length ni $short} {
                lappend short $length
            }
        }
        puts [format "%-14s least top of gm/ID %.2f" $device $least]
        set short
    } -result {}
}

test plot {sizer plot draws one PNG a device at tt} -body {
    set result {}
    foreach png [sizer::tables::plot tt $work] {
        set handle [open $png rb]
        set signature [read $handle 8]
        close $handle
        lappend result [file tail $png] [expr {$signature eq "\x89PNG\r\n\x1a\n"}]
    }
    set result
} -result {tables_nfet_01v8_lvt_tt.png 1 tables_pfet_01v8_lvt_tt.png 1 tables_nfet_03v3_nvt_tt.png 1}

test plot_unknown_corner {sizer plot at a corner that the limits file does not have} -body {
    catch {exec [info nameofexecutable] [file join $root sizer bin sizer] plot -corner nope -out $work 2>@1} output
    set output
} -match glob -result {sizer plot: unknown corner 'nope' *}

cleanupTests
