# Overshoot of xp and om after CLK falls, as drawn, with the tail switch held off and with the reset devices switched early
# usage: tclsh benches/latch_overshoot.tcl ?--schematic? CORNER
# (after signoff extract signoff/mdac4.toml latch, or make netlists for --schematic)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
source [file join $root benches lib overshoot.tcl]

proc fail {message} {
    puts stderr "latch_overshoot: $message"
    exit 1
}

set schematic [expr {[lindex $argv 0] eq "--schematic"}]
if {$schematic} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/latch_overshoot.tcl ?--schematic? CORNER"
    exit 2
}
set name [lindex $argv 0]
if {$schematic} {
    set source [file join $root build netlist latch.spice]
    set folder [file join $root build overshoot ${name}_schematic]
} else {
    set source [file join $root build extracted latch.spice]
    set folder [file join $root build overshoot $name]
}

set names {clock_fall xp_max xp_time om_max xp_edge tail_edge tail_peak
    drain_edge drain_peak gate_edge gate_peak}
if {[catch {
    set corner [sizer::tables::corner $name]
    set library [sizer::tables::model_library]
    set models [sizer::tables::model_lines $library [dict get $corner process]]
    set lines [overshoot::read_lines $source]
    set charges [overshoot::pair_charges $lines xdut]
} message]} {
    fail $message
}
set vdd [dict get $corner vdd]

set results [dict create]
foreach mode $overshoot::modes {
    set run [file join $folder $mode]
    file mkdir $run
    if {[catch {overshoot::variant $lines $mode} cell]} {
        fail $cell
    }
    set handle [open [file join $run cell.spice] w]
    puts $handle [join $cell \n]
    close $handle

    set deck [list "latch overshoot after the clock edge, $mode" {*}$models \
        ".temp [dict get $corner temp]" ".param vdd=$vdd vcm=0.65" ".include cell.spice" \
        {VDD vdd 0 {vdd}} {VCLK clk 0 pulse({vdd} 0 0.5n 100p 100p 24.9n 50n)} \
        {VP inp 0 {vcm + 5m}} {VM inm 0 {vcm - 5m}} {xdut inp inm clk q qb vdd 0 latch} \
        {CQ q 0 5f} {CQB qb 0 5f} {.ic v(q)=0} \
        .control \
        "save all [join [dict get $charges xp]] [join [dict get $charges gate]]" \
        "tran 1p 1.5n" \
        "let charge_xp = [join [dict get $charges xp] { + }]" \
        "let charge_gate = [join [dict get $charges gate] { + }]" \
        "meas tran clock_fall when v(clk)=[expr {$vdd / 2}] fall=1" \
        "meas tran xp_max max v(xdut.xp) from=0.2n to=1.5n" \
        "meas tran xp_time max_at v(xdut.xp) from=0.2n to=1.5n" \
        "meas tran om_max max v(xdut.om) from=0.2n to=1.5n"]
    foreach {figure vector} {xp_edge v(xdut.xp) tail_edge v(xdut.tail) drain_edge charge_xp
            gate_edge charge_gate} {
        lappend deck "meas tran $figure find $vector at=\$&clock_fall"
    }
    foreach {figure vector} {tail_peak v(xdut.tail) drain_peak charge_xp gate_peak charge_gate} {
        lappend deck "meas tran $figure find $vector at=\$&xp_time"
    }
    lappend deck .endc .end
    set handle [open [file join $run overshoot.sp] w]
    puts $handle [join $deck \n]
    close $handle

    if {[catch {
        set output [sizer::spice::run $run [file join $run overshoot.sp]]
        dict set results $mode [offset::figures $output $names]
    } message]} {
        fail "$mode: $message"
    }
}

puts [format "%s, %s V, %s C, %s netlist" $name $vdd [dict get $corner temp] \
    [expr {$schematic ? "schematic" : "extracted"}]]
puts [format "%-12s %8s %8s %8s %8s %8s %8s %8s" variant xp_mv after_ps om_mv edge_mv \
    tail_v drain_fc gate_fc]
dict for {mode figures} $results {
    dict with figures {
        puts [format "%-12s %8.1f %8.0f %8.1f %8.1f %8.3f %8.2f %8.2f" $mode \
            [expr {1e3 * ($xp_max - $vdd)}] [expr {1e12 * ($xp_time - $clock_fall)}] \
            [expr {1e3 * ($om_max - $vdd)}] [expr {1e3 * ($xp_edge - $vdd)}] \
            $tail_edge [expr {1e15 * ($drain_peak - $drain_edge)}] \
            [expr {1e15 * ($gate_peak - $gate_edge)}]]
    }
}
puts "xp_mv, om_mv: highest above VDD; after_ps: time of xp's peak after CLK falls;"
puts "edge_mv: xp above VDD as CLK falls; tail_v: tail as CLK falls;"
puts "drain_fc, gate_fc: change of the input device's charge on xp and on its gate, from CLK falling to xp's peak"
