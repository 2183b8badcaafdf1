package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib offset.tcl]
set lines [offset::read_lines [file join $root tests cases offset_latch.spice]]

proc replace {lines device text} {
    lmap line $lines {
        expr {[string match "$device *" $line] ? $text : $line}
    }
}

test instrument_sources {one source a device, placed before .ends} -body {
    set output [offset::instrument $lines]
    list [lsearch -all -inline $output Vshift_*] [lindex $output [expr {[lsearch $output .ends] - 1}]]
} -result {{{Vshift_m4 gate_m4 INP {shift_m4}} {Vshift_m6 gate_m6 op {shift_m6}} {Vshift_m7 gate_m7 om {shift_m7}} {Vshift_m8 gate_m8 op {shift_m8}} {Vshift_m9 gate_m9 om {shift_m9}}} {Vshift_m9 gate_m9 om {shift_m9}}}

test instrument_gates {each gate moves to its own node, XM5 is left alone} -body {
    set output [offset::instrument $lines]
    list [lindex [lsearch -inline $output {XM4 *}] 2] [lindex [lsearch -inline $output {XM8 *}] 2] \
        [lindex [lsearch -inline $output {XM5 *}] 2]
} -result {gate_m4 gate_m8 INM}

test instrument_missing {a netlist without XM8} -body {
    offset::instrument [lsearch -all -inline -not $lines {XM8 *}]
} -returnCodes error -result {no XM8 in the netlist}

test instrument_swapped {XM6 with its gate on om is not the cross-coupled device} -body {
    offset::instrument [replace $lines XM6 {XM6 om om xp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5}]
} -returnCodes error -match glob -result {XM6 is not drain om, gate op: *}

test instrument_twice {a device given twice} -body {
    offset::instrument [linsert $lines 3 [lsearch -inline $lines {XM9 *}]]
} -returnCodes error -match glob -result {a device of * is given twice}

test size_hand {W and L of XM8} -body {
    offset::size $lines XM8
} -result {1.5 0.35}

test size_garbled {a width that is not a number} -body {
    offset::size [replace $lines XM8 {XM8 om op VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=wide}] XM8
} -returnCodes error -match glob -result {XM8 has no usable W: *}

test size_nan {a length that reads as nan} -body {
    offset::size [replace $lines XM8 {XM8 om op VDD VDD sky130_fd_pr__pfet_01v8_lvt L=nan W=1.5}] XM8
} -returnCodes error -match glob -result {XM8 has no usable L: *}

test size_missing {no such device} -body {
    offset::size $lines XM99
} -returnCodes error -result {no XM99 in the netlist}

# 1.41 x 10.9 mV um / sqrt(1.5 um x 0.35 um) = 21.27 mV
test pair_sigma_hand {pfet pair at 1.5/0.35 um} -body {
    expr {abs([offset::pair_sigma 10.9 1.5 0.35] - 21.27) < 0.01}
} -result 1

test figures_read {every name, other lines passed over} -body {
    offset::figures "x\nshift_m4_mv = -10.01\nnoise = 3\noffset_mv = 1e-05" {offset_mv shift_m4_mv}
} -result {shift_m4_mv -10.01 offset_mv 1e-05}

test figures_missing {a name that ngspice did not print} -body {
    offset::figures "offset_mv = 0" {offset_mv shift_m8_mv}
} -returnCodes error -result {ngspice printed no shift_m8_mv}

test figures_garbled {a value that is not a number} -body {
    offset::figures "offset_mv = nan" {offset_mv}
} -returnCodes error -result {offset_mv is not a number: 'nan'}

test read_missing {no netlist at the path} -body {
    offset::read_lines /nonexistent/latch.spice
} -returnCodes error -result {no netlist /nonexistent/latch.spice, run make netlists first}

cleanupTests
