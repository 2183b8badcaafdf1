# Trip-point shift of the latch for a 10 mV gate offset on the input device and on each cross-coupled device (after make netlists)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
source [file join $root benches lib offset.tcl]
set source [file join $root build netlist latch.spice]
set folder [file join $root build offset]
file mkdir $folder

# A_VT of pfet_01v8_lvt in mV um
set avt_pfet 10.9
set names {offset_mv shift_m4_mv shift_m6_mv shift_m7_mv shift_m8_mv shift_m9_mv}

proc fail {message} {
    puts stderr "latch_offset: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
if {[catch {
    set lines [offset::read_lines $source]
    set instrumented [offset::instrument $lines]
    lassign [offset::size $lines XM8] width_pfet length_pfet
} message]} {
    fail $message
}

set handle [open [file join $folder models.spice] w]
puts $handle "* models for benches/latch_offset.sp"
puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
close $handle
set handle [open [file join $folder latch.spice] w]
puts $handle [join $instrumented \n]
close $handle

set log [file join $folder latch_offset.log]
if {[catch {sizer::spice::run $folder [file join $root benches latch_offset.sp]} output]} {
    fail $output
}
if {[catch {offset::figures $output $names} figures]} {
    fail "$figures, see $log"
}
foreach name $names {
    puts [format "%-12s = %.4g" $name [dict get $figures $name]]
}

# 10 mV on the input device's gate must move the trip point by exactly -10 mV
set input [dict get $figures shift_m4_mv]
if {abs($input + 10.0) > 0.2} {
    fail "10 mV on the gate of XM4 moved the trip point by $input mV, not -10 mV"
}

set sigma [offset::pair_sigma $avt_pfet $width_pfet $length_pfet]
set share [expr {abs([dict get $figures shift_m8_mv]) * $sigma / 10.0}]
puts [format "pfet pair %g/%g um: 1-sigma dVT %.2f mV, input-referred %.3g mV" \
    $width_pfet $length_pfet $sigma $share]
