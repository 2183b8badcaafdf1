package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer

proc near {value expected {fraction 1e-6}} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# the mdac4 stage on the device tables, which make builds
set stage [sizer::stage::read [file join $root sizer stages mdac4.tcl]]
set currents [sizer::model::currents $stage]

test drawn_gm_id {at the design corner every role comes back at its drawn gm/ID} -body {
    set unit [sizer::model::unit $stage tt]
    lmap role [dict keys [dict get $unit devices]] {
        near [dict get $unit devices $role gm_id] [dict get $stage devices $role gm_id] 1e-6
    }
} -result {1 1 1 1 1 1}

# C_i by hand from two look-ups: C_gg/W times the width that I_D/W gives for 10 uA
test input_capacitance {c_i against C_gg/W x I / (I_D/W) looked up directly} -body {
    set spec [dict get $stage devices input]
    set at [list tt pfet_01v8_lvt]
    set where [list [dict get $spec length] [dict get $spec vds] [dict get $spec vsb] gm_id [dict get $spec gm_id]]
    set density [sizer::lookup {*}$at id_w {*}$where]
    set per_width [sizer::lookup {*}$at cgg_w {*}$where]
    set unit [sizer::model::unit $stage tt]
    near [dict get $unit c_i] [expr {$per_width * [dict get $currents input] / $density}] 1e-6
} -result 1

test other_corner_density {at ss_hot and ff_cold the drawn widths carry the same current density} -body {
    set drawn [sizer::model::unit $stage tt]
    set result {}
    foreach corner {ss_hot ff_cold} {
        set unit [sizer::model::unit $stage $corner]
        foreach role {input sink} {
            lappend result [near [dict get $unit devices $role id_w] [dict get $drawn devices $role id_w] 1e-6]
        }
    }
    set result
} -result {1 1 1 1}

# With a 0.5 pF load, a pair at L = 0.5 um draws less current at its N* than one
# at 0.35 um but misses settling at ss_hot, so it must be rejected.
test slow_unit_rejected {the least-current real unit that misses settling is not chosen} -body {
    set two $stage
    dict set two load 0.5e-12
    dict set two devices input gm_id 16
    dict set two devices ncas length 0.5
    dict set two devices pcas length 0.5
    dict set two mim_side 5.4
    dict set two fold 0.35
    dict set two vary {input.length {0.5 0.35}}
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    list [dict get [lindex $results [dict get $choice chosen]] stage devices input length] \
        [expr {[dict get [lindex $results 0] current] < [dict get [lindex $results 1] current]}] \
        [expr {"settling" in [dict get [lindex $results 0] failures]}]
} -result {0.35 1 1}

cleanupTests
