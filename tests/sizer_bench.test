package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set stub [file join $root tests cases signoff_stub]
set work [file join $root build tests sizer_bench]
file delete -force $work
file mkdir $work

# runs sizer bench from another folder and returns its exit status and output
proc bench {args} {
    global root work
    set here [pwd]
    cd $work
    try {
        set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] bench {*}$args 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# the stub first on PATH, running the given case
proc stubbed {case script} {
    global env stub work
    set saved $env(PATH)
    set env(PATH) "$stub:$saved"
    set env(SIGNOFF_STUB) $case
    set env(SIGNOFF_STUB_LOG) [file join $work stub.log]
    try {
        uplevel 1 $script
    } finally {
        set env(PATH) $saved
        unset env(SIGNOFF_STUB) env(SIGNOFF_STUB_LOG)
    }
}

proc stub_log {} {
    global work
    set handle [open [file join $work stub.log]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

# figures passed through
test figures_passed {every figure, and neither row verdict nor footer} -body {
    stubbed figures {bench sizer -corner ss_hot}
} -result {0 {tau_ps = 1234.5
tau_error_pct = -3.2
noise_hold_uv = 180.25
noise_error_pct = 4.1}}

test command_line {signoff sim on mdac4.toml from the top folder, on the schematics} -body {
    stubbed figures {bench sizer -corner ss_hot}
    stub_log
} -result [list $root {sim signoff/mdac4.toml sizer --schematic --corner ss_hot}]

test default_corner {tt without -corner} -body {
    stubbed figures {bench latch}
    lindex [stub_log] 1
} -result {sim signoff/mdac4.toml latch --schematic --corner tt}

test extracted {-netlist extracted leaves --schematic out} -body {
    stubbed figures {bench sizer -netlist extracted -corner ss_cold}
    lindex [stub_log] 1
} -result {sim signoff/mdac4.toml sizer --corner ss_cold}

test netlist_schematic {-netlist schematic, as without it} -body {
    stubbed figures {bench sizer -netlist schematic}
    lindex [stub_log] 1
} -result {sim signoff/mdac4.toml sizer --schematic --corner tt}

test bad_netlist {a netlist other than schematic or extracted} -body {
    file delete [file join $work stub.log]
    list [stubbed figures {bench sizer -netlist layout}] [file exists [file join $work stub.log]]
} -result {{2 {sizer bench: -netlist is schematic or extracted, not 'layout'
usage: sizer bench NAME ?-corner CORNER? ?-netlist schematic|extracted?}} 0}

test ranges_and_groups {ranges, sigma and none as signoff gives them, each group under its label} -body {
    stubbed groups {bench latch}
} -result {0 {# latch tt
q_rise = 1.5072e-09..1.835e-09
delay_ps = 957.21
# latch tt vdd=1.3 mismatch
offset_mv = -0.8..1.1(sigma 0.42)
trip = none}}

# failing runs
test run_fails {a failed run exits 1 with signoff's own lines} -body {
    stubbed failing {bench latch}
} -match glob -result {1 {sizer bench: 'signoff sim signoff/mdac4.toml latch --schematic --corner tt' exited with status 1:
latch tt: ngspice failed at tt: Error: unknown subckt: xdut; see *run.log
Not a sign-off.*}}

test no_figure {a run that prints no line 'name = number'} -body {
    stubbed none {bench latch}
} -match glob -result {1 {sizer bench: 'signoff sim signoff/mdac4.toml latch --schematic --corner tt' printed no figure:
latch tt: no line 'name = number' was printed*}}

test only_failed_measures {figures that are all none are no figure} -body {
    stubbed failed_measures {bench latch}
} -match glob -result {1 {trip = none
q_rise = none
sizer bench: * printed no figure:*}}

test figures_left_out {signoff's list cut at 30 names fails after the 30} -body {
    lassign [stubbed many {bench latch}] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 29] [lindex $lines end]
} -result {1 31 {figure30 = 30} {sizer bench: signoff sim listed only some figures and left out 2 after figure30}}

test signoff_missing {no signoff on PATH} -setup {
    set saved $env(PATH)
    set env(PATH) [file dirname [info nameofexecutable]]
} -body {
    bench latch
} -cleanup {
    set env(PATH) $saved
} -result {1 {sizer bench: signoff is not on PATH}}

# arguments and corners
test bad_corner {a corner that the limits file does not hold} -body {
    stubbed figures {bench latch -corner nokit_hot}
} -result {1 {sizer bench: unknown corner 'nokit_hot' (corners in signoff/mdac4.limits.toml: tt, ss_hot, ff_cold, ss_cold)}}

test bad_corner_not_run {signoff is not started for a bad corner} -body {
    file delete [file join $work stub.log]
    stubbed figures {bench latch -corner TT}
    file exists [file join $work stub.log]
} -result 0

test missing_value {-corner without its value} -body {
    stubbed figures {bench latch -corner}
} -result {2 {sizer bench: option '-corner' needs a value
usage: sizer bench NAME ?-corner CORNER? ?-netlist schematic|extracted?}}

test unknown_option {an option other than -corner} -body {
    stubbed figures {bench latch -samples 30}
} -result {2 {sizer bench: unknown option '-samples'
usage: sizer bench NAME ?-corner CORNER? ?-netlist schematic|extracted?}}

test no_name {no bench named} -body {
    stubbed figures {bench}
} -result {2 {sizer bench: no bench named
usage: sizer bench NAME ?-corner CORNER? ?-netlist schematic|extracted?}}

test option_as_name {an option where the name belongs} -body {
    stubbed figures {bench -corner tt}
} -result {2 {sizer bench: '-corner' is not a bench name
usage: sizer bench NAME ?-corner CORNER? ?-netlist schematic|extracted?}}

# one real run, on the latch netlist that make netlists writes
test latch_real {sizer bench latch -corner tt prints tau_l_ps and no verdict} -body {
    lassign [bench latch -corner tt] status output
    puts $output
    list $status [regexp -line {^tau_l_ps = [0-9.]+$} $output] [regexp -line {^row |^Not a sign-off|SIGNOFF} $output]
} -result {0 1 0}

file delete -force $work
cleanupTests
