package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches steps_study.tcl]
set work [file join $root build tests steps_study]
file delete -force $work
file mkdir $work

# The study's status and what it printed
proc study {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

test usage {no run folder or no corner is a usage error} -body {
    list [lindex [study] 0] [lindex [study $work] 0]
} -result {2 2}

test missing_deck {a run folder without the sizer bench's deck fails} -body {
    study $work tt
} -match glob -result {1 {steps_study: no deck */sizer/tt/step.spice}}

test missing_line {a deck without the step that the study changes fails} -body {
    file mkdir [file join $work sizer tt]
    set handle [open [file join $work sizer tt step.spice] w]
    puts $handle "* a deck of another step\n.control\ntran 5e-12 91e-9 11e-9\n.endc\n.end"
    close $handle
    study $work tt
} -match glob -result {1 {steps_study: */sizer/tt/step.spice has no 'tran 20e-12 '}}

test unknown_corner {a corner without a prediction fails} -body {
    study $work nokit_corner
} -match glob -result {1 {steps_study: *has no prediction for corner nokit_corner}}

cleanupTests
