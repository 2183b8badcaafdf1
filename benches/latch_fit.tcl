# Prints tau_l_ps from the regen.txt that benches/latch.sp wrote
source [file join [file dirname [info script]] lib regen.tcl]

# Above about 100 uV the imbalance at the start of regeneration is no longer
# small against the swing, and t_res bends away from the straight line.
set limit 100e-6

if {$argc == 1} {
    set path [lindex $argv 0]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) regen.txt]
} else {
    puts stderr "usage: tclsh benches/latch_fit.tcl ?regen.txt? (or set SIGNOFF_DIR)"
    exit 2
}

if {[catch {regen::tau [regen::load $path] $limit} tau]} {
    puts stderr "latch_fit: $tau"
    exit 1
}
puts [format "tau_l_ps = %.2f" [expr {$tau * 1e12}]]
