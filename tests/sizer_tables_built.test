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

# Every table that make built, for every corner of the limits file. gm/ID
# can never pass q/kT, which catches a misread current or width.
set finger [sizer::tables::finger_width]
set squares [format %.6g [expr {0.29 / $finger}]]
foreach corner [sizer::tables::corners] {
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
            foreach column {cgg_w cgs_w cgd_w cdd_w cdb_w id_w ft} {
                lappend result [expr {[lindex [span $table $column] 0] > 0}]
            }
            set result
        } -result {1 1 1 1 1 1 1 1 1 1}
    }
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
