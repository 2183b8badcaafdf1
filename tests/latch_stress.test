package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set cases [file join $root tests cases]
source [file join $root benches lib stress.tcl]
set work [file join $root build tests latch_stress]
file delete -force $work
file mkdir $work

set cell [stress::read_cell [file join $cases stress_cell.spice] cell]
set nodes [stress::read_instance [file join $cases stress_bench.sp] xdut cell]

proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# a waveform file of the test cell from rows of time, a, vdd, n1 and y
proc waves {name rows} {
    global work
    set lines [list "time a vdd xdut.n1 y"]
    foreach row $rows {
        lappend lines [join $row]
    }
    write [file join $work $name] [join $lines \n]
}

proc peak {paths kind} {
    global cell nodes
    set peak [dict get [stress::peaks $cell $nodes xdut $paths] $kind]
    list [format %.4f [dict get $peak volts]] [dict get $peak where] [dict get $peak time]
}

# runs the post script and returns its exit status and output
proc script {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches latch_stress.tcl] \
            {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# reading the cell
test cell_devices {MOS devices with their four nets, the capacitor and the other cell left out} -body {
    list [dict get $cell ports] [dict get $cell devices]
} -result {{A Y VDD VSS} {XP1 {Y A VDD VDD} XN1 {Y A n1 VSS} XN2 {n1 A VSS VSS}}}

test cell_missing {no such subcircuit} -body {
    stress::read_cell [file join $cases stress_cell.spice] latch
} -returnCodes error -match glob -result {*stress_cell.spice has no subcircuit latch}

test cell_no_file {no netlist at the path} -body {
    stress::read_cell [file join $work none.spice] cell
} -returnCodes error -match glob -result {no netlist */none.spice}

test cell_resistor {a resistor would go unjudged} -body {
    stress::read_cell [write [file join $work resistor.spice] \
            ".subckt cell A Y VDD VSS\nR1 A Y 100\n.ends"] cell
} -returnCodes error -match glob -result {R1 is not a MOS device or a capacitor: *}

test cell_short_line {a device line with three nets} -body {
    stress::read_cell [write [file join $work short.spice] \
            ".subckt cell A Y VDD VSS\nXN1 Y A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends"] cell
} -returnCodes error -match glob -result {XN1 is not a MOS device with four terminals: *}

test instance_nodes {the bench's nodes of xdut} -body {
    set nodes
} -result {a y vdd 0}

test instance_other_cell {xdut of another cell} -body {
    stress::read_instance [file join $cases stress_bench.sp] xdut latch
} -returnCodes error -match glob -result {xdut in * is not an instance of latch: *}

test instance_missing {no xdut in the deck} -body {
    stress::read_instance [file join $cases stress_cell.spice] xdut cell
} -returnCodes error -match glob -result {*stress_cell.spice has no instance xdut}

test instance_count {one node too few for the ports} -body {
    stress::peaks $cell {a y vdd} xdut [list [file join $cases stress_waves.txt]]
} -returnCodes error -result {the cell has 4 ports and the instance 3 nodes}

# known peaks of the case file: y at 1.7 V with VDD at 1.5 V, n1 at -40 mV
test known_device {y to VSS across XN1} -body {
    peak [list [file join $cases stress_waves.txt]] device
} -result {1.7000 {XN1 drain Y to bulk VSS} 1.0000000000e-10}

test known_above {y above VDD} -body {
    peak [list [file join $cases stress_waves.txt]] above_vdd
} -result {0.2000 Y 1.0000000000e-10}

test known_below {n1 below VSS} -body {
    peak [list [file join $cases stress_waves.txt]] below_vss
} -result {0.0400 n1 2.0000000000e-10}

# the greatest wherever it comes
set low {0 0 1.5 0 1.6}
set high {1e-10 1.5 1.5 -0.3 1.2}
test device_later {1.6 V, then 1.8 V from a to n1} -body {
    lrange [peak [list [waves later.txt [list $low $high]]] device] 0 1
} -result {1.8000 {XN1 gate A to source n1}}

test device_earlier {1.8 V, then 1.6 V} -body {
    lrange [peak [list [waves earlier.txt [list $high $low]]] device] 0 1
} -result {1.8000 {XN1 gate A to source n1}}

test device_negative {y above a counts as much as a above y} -body {
    lrange [peak [list [waves negative.txt {{0 1.5 1.5 0 1.5} {1e-10 -0.2 1.5 0 1.8}}]] device] 0 1
} -result {2.0000 {XP1 drain Y to gate A}}

test device_files {the second file holds the greater, then the first} -body {
    set first [waves first.txt [list $low {1e-10 0 1.5 0 1.5}]]
    set second [waves second.txt [list $high {1e-10 0 1.5 0 1.5}]]
    list [lindex [peak [list $first $second] device] 0] [lindex [peak [list $second $first] device] 0]
} -result {1.8000 1.8000}

test above_both_orders {n1 0.3 V above VDD and y 0.2 V, in both orders} -body {
    set rows {{0 0 1.5 1.8 0} {1e-10 0 1.5 0 1.7}}
    list [lrange [peak [list [waves above_one.txt $rows]] above_vdd] 0 1] \
        [lrange [peak [list [waves above_two.txt [lreverse $rows]]] above_vdd] 0 1]
} -result {{0.3000 n1} {0.3000 n1}}

test above_vdd_moves {against VDD at the same time, not a fixed 1.5 V} -body {
    lrange [peak [list [waves moving.txt {{0 0 1.3 0 1.4} {1e-10 0 1.5 0 1.55}}]] above_vdd] 0 1
} -result {0.1000 Y}

test below_both_orders {y 0.1 V below VSS and n1 0.04 V, in both orders} -body {
    set rows {{0 0 1.5 -0.04 0} {1e-10 0 1.5 0 -0.1}}
    list [lrange [peak [list [waves below_one.txt $rows]] below_vss] 0 1] \
        [lrange [peak [list [waves below_two.txt [lreverse $rows]]] below_vss] 0 1]
} -result {{0.1000 Y} {0.1000 Y}}

# time points
test two_points {two time points are enough} -body {
    lindex [peak [list [waves two.txt {{0 0 1.5 0 1.5} {1e-10 0 1.5 0 1.5}}]] device] 0
} -result 1.5000

test one_point {one time point is too few} -body {
    peak [list [waves one.txt {{0 0 1.5 0 1.5}}]] device
} -returnCodes error -match glob -result {*one.txt holds 1 time points, at least 2 are needed}

# missing or garbled waveforms
test no_files {no waveform file at all} -body {
    stress::peaks $cell $nodes xdut {}
} -returnCodes error -result {no waveform file}

test missing_file {a file that is not there} -body {
    peak [list [file join $work none.txt]] device
} -returnCodes error -match glob -result {no waveforms */none.txt}

test missing_net {no column for the inner net n1} -body {
    set path [write [file join $work no_n1.txt] "time a vdd y\n0 0 1.5 1.5\n1e-10 0 1.5 1.5"]
    peak [list $path] device
} -returnCodes error -result {no waveform of xdut.n1 (net n1)}

test nan_value {nan where a voltage belongs} -body {
    peak [list [waves nan.txt {{0 0 1.5 0 1.5} {1e-10 0 1.5 nan 1.5}}]] device
} -returnCodes error -match glob -result {*nan.txt:3: 'nan' is not a number}

test short_row {a row with a value missing} -body {
    peak [list [waves short_row.txt {{0 0 1.5 0 1.5} {1e-10 0 1.5 0}}]] device
} -returnCodes error -match glob -result {*short_row.txt:3: 4 values for 5 names}

test no_header {numbers where the names belong} -body {
    set path [write [file join $work no_header.txt] "0 0 1.5 0 1.5\n1e-10 0 1.5 0 1.5"]
    peak [list $path] device
} -returnCodes error -match glob -result {*no_header.txt:1: expected a header starting with time}

# the post script
test script_usage {neither paths nor the sign-off variables} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    lindex [script] 0
} -cleanup {
    array set env $saved
} -result 2

test script_no_latch {a netlist without the latch fails} -body {
    script [file join $root benches latch.sp] [file join $cases stress_cell.spice] \
        [file join $cases stress_waves.txt]
} -match glob -result {1 {latch_stress: *stress_cell.spice has no subcircuit latch}}

test script_missing_waves {the latch with a waveform file that is not there} -setup {
    if {![file exists [file join $root build netlist latch.spice]]} {
        error "no build/netlist/latch.spice, run make netlists first"
    }
} -body {
    script [file join $root benches latch.sp] [file join $root build netlist latch.spice] \
        [file join $work none.txt]
} -match glob -result {1 {latch_stress: no waveforms */none.txt}}

# Second reading: the post script on a decision of the schematic latch at tt,
# against the maxima that a separate ngspice run measures on the same nodes
proc decision {title control} {
    global root
    set library [sizer::tables::model_library]
    join [list $title {*}[sizer::tables::model_lines $library tt] \
        ".include [file join $root build netlist latch.spice]" \
        ".param vdd=1.4 vcm=0.65" \
        ".temp 27" \
        {VDD vdd 0 {vdd}} \
        {VCLK clk 0 pulse({vdd} 0 0.5n 100p 100p 24.9n 50n)} \
        {VP inp 0 {vcm + 5m}} \
        {VM inm 0 {vcm - 5m}} \
        {xdut inp inm clk q qb vdd 0 latch} \
        {CQ q 0 5f} {CQB qb 0 5f} {.ic v(q)=0} \
        .control {*}$control .endc .end] \n
}

test second_reading {peaks of the post script and of meas agree within 1 mV} -setup {
    if {![file exists [file join $root build netlist latch.spice]]} {
        error "no build/netlist/latch.spice, run make netlists first"
    }
    set saved [array get env SIGNOFF_*]
} -body {
    set folder [file join $work decision]
    sizer::spice::run $folder [write [file join $work decision.sp] [decision "latch decision" \
        {"set wr_singlescale" "set wr_vecnames" "tran 2p 3n" "wrdata waves_10mv.txt all"}]]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_NETLIST) [file join $root build netlist latch.spice]
    lassign [script] status output
    if {$status} {
        error $output
    }
    regexp -line {^peak_device_v = (\S+)$} $output -> device
    regexp -line {^peak_above_vdd_mv = (\S+)$} $output -> above

    set control {"tran 2p 3n"}
    foreach net {xp xm op om} {
        lappend control "meas tran ${net}_max max v(xdut.$net)"
    }
    set measured [sizer::spice::run [file join $work maxima] \
        [write [file join $work maxima.sp] [decision "latch maxima" $control]]]
    set highest 0.0
    foreach net {xp xm op om} {
        regexp -line "^${net}_max\\s+=\\s+(\\S+)" $measured -> value
        set highest [expr {max($highest, $value)}]
    }
    puts [format "peak_device_v %.4f V, peak_above_vdd_mv %.1f, highest of xp, xm, op, om %.4f V" \
        $device $above $highest]

    # Each of the four nets meets VSS at the bulk of an NMOS, so the highest
    # is also a device voltage.
    list [expr {abs($above - 1e3 * ($highest - 1.4)) < 1.0}] [expr {abs($device - $highest) < 1e-3}]
} -cleanup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
} -result {1 1}

cleanupTests
