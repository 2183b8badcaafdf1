package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib overshoot.tcl]
set lines [overshoot::read_lines [file join $root tests cases overshoot_latch.spice]]

# gate of each device in a netlist
proc gates {lines} {
    set result {}
    foreach line $lines {
        if {[string match X* $line]} {
            lappend result [lindex $line 0] [lindex $line 2]
        }
    }
    return $result
}

proc without {lines pattern} {
    lsearch -all -inline -not -regexp $lines $pattern
}

test drawn_unchanged {the drawn variant is the netlist} -body {
    expr {[overshoot::variant $lines drawn] eq $lines}
} -result 1

test tail_off_gate {only the tail switch moves to VSS} -body {
    gates [overshoot::variant $lines tail_off]
} -result {XM1 CLK XM2 CLK XM3 VSS XM4 INP X9 INP XM5 INM XM10 clkb XM11 clkb XM12 clkb X27 clkb}

test tail_off_missing {a netlist without the tail switch} -body {
    overshoot::variant [without $lines {^XM3 }] tail_off
} -returnCodes error -result {no tail switch (gate clkb, channel on tail) in the netlist}

test reset_early_gates {the four reset devices, drawn either way round, move to their own step} -body {
    gates [overshoot::variant $lines reset_early]
} -result {XM1 CLK XM2 CLK XM3 clkb XM4 INP X9 INP XM5 INM XM10 reset_early XM11 reset_early XM12 reset_early X27 reset_early}

test reset_early_source {the step goes in just before .ends} -body {
    set output [overshoot::variant $lines reset_early]
    lindex $output [expr {[lsearch $output .ends] - 1}]
} -result {Vreset_early reset_early VSS pulse(0 {vdd} 0.3n 100p 100p 24.9n 50n)}

test reset_early_missing {a netlist without reset devices} -body {
    overshoot::variant [without $lines {^X\S+ \S+ clkb .*pfet}] reset_early
} -returnCodes error -result {no reset device (pfet, gate clkb, channel on xp, xm, op or om) in the netlist}

test unknown_variant {a variant that the study does not know} -body {
    overshoot::variant $lines tail_on
} -returnCodes error -result {unknown variant tail_on (known: drawn, tail_off, reset_early)}

test charges_both_ways {drain charge where xp is the drain, source charge where it is the source} -body {
    set charges [overshoot::pair_charges $lines xdut]
    list [join [dict get $charges xp]] [join [dict get $charges gate]]
} -result {{@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[qd] @m.xdut.x9.msky130_fd_pr__nfet_01v8_lvt[qs]} {@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[qg] @m.xdut.x9.msky130_fd_pr__nfet_01v8_lvt[qg]}}

test charges_missing {no piece gated by INP} -body {
    overshoot::pair_charges [without $lines { INP }] xdut
} -returnCodes error -result {no piece of the input device (gate INP, channel on xp) in the netlist}

test figures_read {meas lines with their trailing fields} -body {
    offset::figures "xp_max              =  1.681881e+00 at=  7.275000e-10\nnoise = 3\nclock_fall          =  5.500000e-10" {xp_max clock_fall}
} -result {xp_max 1.681881e+00 clock_fall 5.500000e-10}

test figures_missing {a meas that failed and printed nothing} -body {
    offset::figures "xp_max = 1.7" {xp_max om_max}
} -returnCodes error -result {ngspice printed no om_max}

test figures_garbled {a value that is not a number} -body {
    offset::figures "xp_max = nan" {xp_max}
} -returnCodes error -result {xp_max is not a number: 'nan'}

test read_missing {no netlist at the path} -body {
    overshoot::read_lines /nonexistent/latch.spice
} -returnCodes error -result {no netlist /nonexistent/latch.spice}

cleanupTests
