package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
source [file join $root tests schematic_geometry.tcl]
set work [file join $root build tests sizer_mdac4]
file delete -force $work

proc near {value expected {fraction 1e-6}} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# the mdac4 stage on the device tables, which make builds
set stage [sizer::stage::read [file join $root sizer stages mdac4.tcl]]

test drawn_gm_id {at the design corner every role comes back at its drawn gm/ID} -body {
    set unit [sizer::model::unit $stage tt]
    lmap role [dict keys [dict get $unit devices]] {
        near [dict get $unit devices $role gm_id] [dict get $stage devices $role gm_id] 1e-6
    }
} -result {1 1 1 1 1 1}

# C_i against a second simulation. The unit's input device is simulated
# under hsa at tt with the unit's width and length, in fingers no wider than
# the stage's finger_width as the schematic writer draws them, with xschem's
# junctions. VGS is looked up from the table at the unit's gm/ID, VDS and VSB
# are the unit's at tt. Its C_gg comes from the gate current at 1 MHz with the
# gate driven and must be within 3% of the unit's c_i.
proc gate_capacitance {device length width vgs vds vsb fingers} {
    global work
    set sign [expr {[dict get [sizer::tables::device $device] type] eq "p" ? -1 : 1}]
    set source [expr {$sign > 0 ? 0.3 : 1.2}]
    set deck [file join $work input.spice]
    file mkdir $work
    set handle [open $deck w]
    puts $handle [join [list \
        "* input device of the unit at tt" \
        ".lib \"[sizer::tables::model_library]\" tt" \
        ".temp 27" \
        "VG g 0 [expr {$source + $sign * $vgs}] ac 0" \
        "VD d 0 [expr {$source + $sign * $vds}]" \
        "VS s 0 $source" \
        "VB b 0 [expr {$source - $sign * $vsb}]" \
        "x1 d g s b sky130_fd_pr__$device L=$length [schematic_geometry $device $width $fingers]" \
        .control \
        "alter VG acmag=1" \
        "ac lin 1 1meg 1meg" \
        "print -imag(i(vg))/(2*pi*1e6)" \
        .endc .end] \n]
    close $handle
    set output [sizer::spice::run [file join $work run] $deck]
    sizer::tables::check_mode $output $deck
    if {![regexp -line {^-imag\(i\(vg\)\)/\(2\*pi\*1e6\) = (\S+)$} $output -> value] || ![sizer::finite $value]} {
        error "ngspice printed no gate capacitance:\n$output"
    }
    return $value
}

test input_capacitance {c_i of the unit against the AC C_gg of its input device} -body {
    set unit [sizer::model::unit $stage tt]
    set input [dict get $unit devices input]
    set device [dict get $input device]
    set length [dict get $input length]
    set width [dict get $input width]
    set fingers [expr {max(1, int(ceil($width / [dict get $stage finger_width])))}]
    set vgs [sizer::lookup tt $device vgs $length [dict get $input vds] [dict get $input vsb] gm_id [dict get $input gm_id]]
    set simulated [gate_capacitance $device $length [format %.4f $width] $vgs [dict get $input vds] \
        [dict get $input vsb] $fingers]
    set error [expr {[dict get $unit c_i] / $simulated - 1.0}]
    puts [format "c_i %.5g F, AC C_gg %.5g F of %s W %.4f um nf %d L %g um at VGS %.4f V, %+.2f%%" \
        [dict get $unit c_i] $simulated $device $width $fingers $length $vgs [expr {100 * $error}]]
    expr {abs($error) <= 0.03}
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

# Design review T3 on the tables: with C_j of 120 fF and 165 fF, the larger
# unit settles faster into a fixed 2.5 pF and slower when the load is eight
# C_j of the following stage and 0.6 pF. The unit is the stage file's with
# the pair at L = 0.35 um, whose C_i is a large part of G_tau as in the
# review's case, at the N that its budget allows. (With the pair at 0.15 um
# both units come within 0.1% of each other into the fixed load.)
proc taus_by_load {sides load load_cj} {
    global stage
    set two $stage
    dict set two devices input length 0.35
    dict set two load $load
    dict set two load_cj $load_cj
    dict set two vary [list mim_side $sides]
    set results [dict get [sizer::size::choose $two] results]
    set taus {}
    foreach result $results {
        set caps [sizer::model::capacitors [dict get $result stage] tt]
        dict set taus [format %.0f [expr {[dict get $caps C_j] * 1e15}]] [dict get $result tau]
    }
    expr {[dict get $taus 165] < [dict get $taus 120] ? 165 : 120}
}

test load_follows_cj_tables {the faster unit capacitor follows the load, in both orders} -body {
    list [taus_by_load {5.29 6.24} 2.5e-12 0] [taus_by_load {5.29 6.24} 0.6e-12 8] \
        [taus_by_load {6.24 5.29} 2.5e-12 0] [taus_by_load {6.24 5.29} 0.6e-12 8]
} -result {165 120 165 120}

# The pair's common-mode input sits V_GS above the tail at every corner, not
# below VDD as in the PMOS-input unit
test vsum_corners {VSUM is the tail's V_DS plus the pair's V_GS at each corner} -body {
    set result {}
    foreach corner {tt ss_hot ff_cold ss_cold} {
        set unit [sizer::model::unit $stage $corner]
        set input [dict get $unit devices input]
        set vgs [sizer::lookup $corner [dict get $input device] vgs [dict get $input length] \
            [dict get $input vds] [dict get $input vsb] gm_id [dict get $input gm_id]]
        lappend result [near [dict get $unit vsum] [expr {[dict get $stage devices tail vds] + $vgs}] 1e-9]
    }
    set result
} -result {1 1 1 1}

cleanupTests
