package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set netlist [file join $root build netlist latch.spice]
set work [file join $root build tests latch_tau]
file mkdir $work

proc header {title} {
    global env netlist
    return [join [list $title \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $netlist" \
        ".param vdd=1.4" \
        ".temp 27"] \n]
}

proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc ngspice {deck} {
    global work
    sizer::spice::run $work [file join $work $deck]
}

# tau_L from the signoff bench and its post script, run at tt on the schematic
proc fitted_tau {} {
    global root work
    set handle [open [file join $root benches latch.sp] r]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    file delete [file join $work regen.txt]
    write [file join $work regen.sp] "[header {latch regeneration at tt}]\n[join $body \n]"
    ngspice regen.sp
    set output [exec [info nameofexecutable] [file join $root benches latch_fit.tcl] \
        [file join $work regen.txt]]
    if {![regexp {tau_l_ps = (\S+)} $output -> tau]} {
        error "no tau_l_ps from the fit: $output"
    }
    expr {$tau * 1e-12}
}

# device parameters with CLK low and equal inputs, so the latch rests at its metastable point
set devices {xm6 nfet xm7 nfet xm8 pfet xm9 pfet xm10 pfet xm14 nfet xm15 pfet}
set names {gm gds cgg cgd cdd cdg cgso cgdo cgbo capbd}

proc metastable_point {} {
    global devices names work
    set lines [list [header {latch at its metastable point}] \
        {VDD vdd 0 {vdd}} {VCLK clk 0 0} {VP inp 0 0.65} {VM inm 0 0.65} \
        {xdut inp inm clk q qb vdd 0 latch} .control op {print v(xdut.op) v(xdut.om)}]
    foreach {device type} $devices {
        foreach name $names {
            lappend lines "print @m.xdut.$device.msky130_fd_pr__${type}_01v8_lvt\[$name\]"
        }
    }
    lappend lines .endc .end
    write [file join $work op.sp] [join $lines \n]

    set values {}
    foreach line [split [ngspice op.sp] \n] {
        if {[regexp {^@m\.xdut\.(\w+)\.\S+\[(\w+)\] = (\S+)$} $line -> device name value]} {
            dict set values $device $name $value
        } elseif {[regexp {^v\(xdut\.(o[pm])\) = (\S+)$} $line -> node value]} {
            dict set values $node $value
        }
    }
    return $values
}

proc hand_tau {values} {
    # equal outputs, or the .op found a decided latch
    if {abs([dict get $values op] - [dict get $values om]) > 1e-3} {
        error "the .op is not at the metastable point: op [dict get $values op] V, om [dict get $values om] V"
    }
    set p [lmap device {xm6 xm7 xm8 xm9 xm10 xm14 xm15} {dict get $values $device}]
    lassign $p m6 m7 m8 m9 m10 m14 m15

    # Node om in the differential mode, where op moves by the same amount the other way.
    # Drains on om (pair M6 and M8, reset M10): intrinsic cdd, drain overlap, drain junction.
    # Gates on om (pair M7 and M9, inverter M14 and M15): intrinsic cgg and the three overlaps.
    # Charge on om that follows op (the gates of M6 and M8, the drains of M7 and M9) is
    # cdg - cgdo or cgd - cgdo, and it counts with the opposite sign. The overlap part alone
    # is the Miller doubling of the om-op capacitance.
    set capacitance 0.0
    foreach device [list $m6 $m8 $m10] {
        set capacitance [expr {$capacitance + [dict get $device cdd] + [dict get $device cgdo] \
            + [dict get $device capbd]}]
    }
    foreach device [list $m7 $m9 $m14 $m15] {
        set capacitance [expr {$capacitance + [dict get $device cgg] + [dict get $device cgso] \
            + [dict get $device cgdo] + [dict get $device cgbo]}]
    }
    foreach {device coupling} [list $m6 cdg $m8 cdg $m7 cgd $m9 cgd] {
        set capacitance [expr {$capacitance - [dict get $device $coupling] + [dict get $device cgdo]}]
    }

    # gm of the cross-coupled pair at om, NMOS M6 plus PMOS M8
    set gm [expr {[dict get $m6 gm] + [dict get $m8 gm]}]
    list [expr {$capacitance / $gm}] $capacitance $gm
}

test hand_estimate {C/gm at the metastable point within 35% of the fitted tau_L} -setup {
    if {![file exists $netlist]} {
        error "no $netlist, run make netlists first"
    }
} -body {
    set fitted [fitted_tau]
    lassign [hand_tau [metastable_point]] estimate capacitance gm
    puts [format "tau_L fitted %.1f ps, C/gm %.1f ps (C %.2f fF, gm %.1f uS)" \
        [expr {$fitted * 1e12}] [expr {$estimate * 1e12}] [expr {$capacitance * 1e15}] \
        [expr {$gm * 1e6}]]
    expr {abs($estimate / $fitted - 1.0) <= 0.35}
} -result 1

cleanupTests
