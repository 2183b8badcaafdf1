# Prints the largest device voltages from the waveforms that benches/latch.sp wrote
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib stress.tcl]

proc fail {message} {
    puts stderr "latch_stress: $message"
    exit 1
}

if {$argc >= 3} {
    lassign $argv deck netlist
    set paths [lrange $argv 2 end]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)] && [info exists env(SIGNOFF_NETLIST)]} {
    set deck [file join $root benches latch.sp]
    set netlist $env(SIGNOFF_NETLIST)
    set paths [lsort [glob -nocomplain -directory $env(SIGNOFF_DIR) waves_*.txt]]
} else {
    puts stderr "usage: tclsh benches/latch_stress.tcl ?DECK NETLIST WAVES...? (or set SIGNOFF_DIR and SIGNOFF_NETLIST)"
    exit 2
}

if {[catch {
    set cell [stress::read_cell $netlist latch]
    set nodes [stress::read_instance $deck xdut latch]
    set peaks [stress::peaks $cell $nodes xdut $paths]
} message]} {
    fail $message
}

set device [dict get $peaks device]
set above [dict get $peaks above_vdd]
set below [dict get $peaks below_vss]
puts [format "peak_device_v = %.4f" [dict get $device volts]]
puts [format "peak_above_vdd_mv = %.1f" [expr {1e3 * [dict get $above volts]}]]
puts [format "peak_below_vss_mv = %.1f" [expr {1e3 * [dict get $below volts]}]]
foreach {label peak} [list "largest device voltage" $device "highest above VDD" $above \
        "lowest below VSS" $below] {
    puts [format "# %s: %s at %.1f ps in %s" $label [dict get $peak where] \
            [expr {1e12 * [dict get $peak time]}] [file tail [dict get $peak file]]]
}
