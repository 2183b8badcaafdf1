package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The amplifier's own budgets, which no row of the specification holds: the
# hold-phase loop's margin, the current of amplifier, boosters and bias, the
# output common mode that .noise needs (design review R7), the DC gain over
# the swing and a 100 mV common-mode step settled within the hold less its
# dead time. The ota bench runs once at each corner through sizer bench, on
# the extracted amplifier.
set limits {phase_margin_deg {min 60} current_ma {max 1.8} cm_offset_mv {min -10 max 10} gain_min {min 2900}
    common_settle_ns {max 19}}

proc bench {corner} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] bench ota -corner $corner -netlist extracted 2>@1} output]
    if {$status} {
        error "sizer bench ota -corner $corner failed:\n$output"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc holds {figures name} {
    global limits
    if {![dict exists $figures $name]} {
        return "no $name"
    }
    set value [dict get $figures $name]
    set bounds [dict get $limits $name]
    if {[dict exists $bounds min] && $value < [dict get $bounds min]} {
        return "$name $value under [dict get $bounds min]"
    }
    if {[dict exists $bounds max] && $value > [dict get $bounds max]} {
        return "$name $value over [dict get $bounds max]"
    }
    return holds
}

test holds_bounds {a value just inside, just past each bound, and a missing figure} -body {
    list [holds {phase_margin_deg 60.0} phase_margin_deg] [holds {phase_margin_deg 59.9} phase_margin_deg] \
        [holds {cm_offset_mv 10.1} cm_offset_mv] [holds {cm_offset_mv -10.1} cm_offset_mv] \
        [holds {current_ma 1.8} current_ma] [holds {} current_ma]
} -result {holds {phase_margin_deg 59.9 under 60} {cm_offset_mv 10.1 over 10} {cm_offset_mv -10.1 under -10} holds {no current_ma}}

foreach corner {tt ss_hot ff_cold ss_cold} {
    set figures [bench $corner]
    puts "ota $corner: $figures"
    foreach name [dict keys $limits] {
        test ${name}_$corner "ota at $corner: $name within [dict get $limits $name]" -body {
            holds $figures $name
        } -result holds
    }
}

cleanupTests
