package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib regen.tcl]

# resolution times from a known tau below 100 uV, a gentler slope above,
# and +-0.3 ps of alternating jitter
proc synthetic {tau order} {
    set pairs {}
    set sign 1
    foreach delta {1e-2 4.64e-3 2.15e-3 1e-3 4.64e-4 2.15e-4 1e-4 4.64e-5 2.15e-5 1e-5 4.64e-6 2.15e-6 1e-6} {
        if {$delta <= 1e-4} {
            set time [expr {1.3e-9 - $tau * log($delta / 1e-6)}]
        } else {
            set time [expr {1.3e-9 - $tau * log(100.0) - 0.6 * $tau * log($delta / 1e-4)}]
        }
        lappend pairs [list $delta [expr {$time + $sign * 0.3e-12}]]
        set sign [expr {-$sign}]
    }
    if {$order eq "increasing"} {
        return [lreverse $pairs]
    }
    return $pairs
}

proc within {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction}
}

# runs the post script and returns its exit status and output
proc fit {args} {
    global root
    set script [file join $root benches latch_fit.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# known tau
test known_tau_decreasing {inputs from 10 mV down} -body {
    within [regen::tau [synthetic 40e-12 decreasing] 100e-6] 40e-12 0.02
} -result 1

test known_tau_increasing {inputs from 1 uV up} -body {
    within [regen::tau [synthetic 40e-12 increasing] 100e-6] 40e-12 0.02
} -result 1

test known_tau_other {a second tau, so nothing is fixed at 40 ps} -body {
    within [regen::tau [synthetic 67e-12 increasing] 100e-6] 67e-12 0.02
} -result 1

test script_known_tau {the post script on a file made from 40 ps} -body {
    lassign [fit [file join $cases regen_tau40.txt]] status output
    list $status [regexp {^tau_l_ps = ([0-9.]+)$} $output -> value] [within $value 40.0 0.02]
} -result {0 1 1}

test script_signoff_dir {the post script reads regen.txt in SIGNOFF_DIR} -setup {
    set folder [makeDirectory signoff_run]
    file copy -force [file join $cases regen_tau40.txt] [file join $folder regen.txt]
    set env(SIGNOFF_DIR) $folder
} -body {
    lindex [fit] 0
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory signoff_run
} -result 0

# too few points or decades
test too_few_points {five points over four decades} -body {
    fit [file join $cases regen_few.txt]
} -result {1 {latch_fit: 5 points, at least 9 are needed}}

test three_decades_file {1 mV down to 1 uV} -body {
    lindex [fit [file join $cases regen_three_decades.txt]] 1
} -match glob -result {latch_fit: inputs span 3.00 decades*}

test three_decades_decreasing {smallest and largest picked from a falling list} -body {
    regen::tau [lrange [synthetic 40e-12 decreasing] 3 end] 100e-6
} -returnCodes error -match glob -result {inputs span 3.00 decades (1e-06 V to 0.001 V)*}

test three_decades_increasing {smallest and largest picked from a rising list} -body {
    regen::tau [lrange [synthetic 40e-12 increasing] 0 end-3] 100e-6
} -returnCodes error -match glob -result {inputs span 3.00 decades (1e-06 V to 0.001 V)*}

# points spread evenly over a span, two a decade from 1 uV up
proc spread {decades count} {
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        set delta [expr {1e-6 * pow(10.0, $decades * $i / ($count - 1.0))}]
        lappend pairs [list $delta [expr {1.3e-9 - 40e-12 * log($delta / 1e-6)}]]
    }
    return $pairs
}

test span_just_inside {nine points over exactly four decades} -body {
    within [regen::tau [spread 4.0 9] 100e-6] 40e-12 0.02
} -result 1

test span_just_short {nine points over 3.98 decades} -body {
    regen::tau [spread 3.98 9] 100e-6
} -returnCodes error -match glob -result {inputs span 3.98 decades*}

test count_just_short {eight points over four decades} -body {
    regen::check [spread 4.0 8]
} -returnCodes error -result {8 points, at least 9 are needed}

test missing_line {one point gone from the middle} -body {
    fit [file join $cases regen_missing_line.txt]
} -result {1 {latch_fit: no point between 1E-05 V and 4.64E-05 V}}

test small_signal_points {two points below the limit} -body {
    regen::tau [synthetic 40e-12 decreasing] 2.5e-6
} -returnCodes error -result {2 points at or below 2.5e-6 V, at least 3 are needed}

# monotonic rise
test not_monotonic_file {21.5 uV resolves faster than 46.4 uV} -body {
    fit [file join $cases regen_not_monotonic.txt]
} -result {1 {latch_fit: resolution time 1.14151e-09 s at 2.15E-05 V does not rise above 1.14651e-09 s at 4.64E-05 V}}

test not_monotonic_increasing {the same fault in a rising list} -body {
    set pairs [synthetic 40e-12 increasing]
    lset pairs 3 1 [expr {[lindex $pairs 4 1] - 1e-12}]
    regen::tau $pairs 100e-6
} -returnCodes error -match glob -result {resolution time * s at 1e-5 V does not rise above * s at 2.15e-5 V}

test equal_times {a flat step is not a rise} -body {
    set pairs [synthetic 40e-12 decreasing]
    lset pairs 10 1 [lindex $pairs 9 1]
    regen::tau $pairs 100e-6
} -returnCodes error -match glob -result {resolution time * does not rise above *}

test repeated_input {the same input twice} -body {
    set pairs [synthetic 40e-12 decreasing]
    regen::tau [linsert $pairs 5 [lindex $pairs 5]] 100e-6
} -returnCodes error -result {input 2.15e-4 V is given twice}

# garbled or missing input
test garbled_file {a line with one field} -body {
    fit [file join $cases regen_garbled.txt]
} -match glob -result {1 {latch_fit: *regen_garbled.txt:11: expected 'delta_v t_res_s', got '1E-05'}}

test garbled_text {words where a number belongs} -setup {
    set path [makeFile "# delta_v t_res_s\n1e-2 1.0e-9\n1e-3 nan\n" garbled.txt]
} -body {
    regen::load $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled.txt:3: expected 'delta_v t_res_s', got '1e-3 nan'}

test blank_line {an empty line inside the data} -setup {
    set path [makeFile "1e-2 1.0e-9\n\n1e-3 1.1e-9\n" blank.txt]
} -body {
    regen::load $path
} -cleanup {
    removeFile blank.txt
} -returnCodes error -match glob -result {*blank.txt:2: expected *}

test negative_time {a resolution time below zero} -setup {
    set path [makeFile "1e-2 -1.0e-9\n" negative.txt]
} -body {
    regen::load $path
} -cleanup {
    removeFile negative.txt
} -returnCodes error -match glob -result {*must be positive*}

test empty_file {only the header} -setup {
    set path [makeFile "# delta_v t_res_s\n" empty.txt]
} -body {
    regen::load $path
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*empty.txt holds no points}

test missing_file {no file at the path} -body {
    fit [file join $cases no_such_file.txt]
} -match glob -result {1 {latch_fit: no data file */no_such_file.txt}}

test no_path {neither an argument nor SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lindex [fit] 0
} -cleanup {
    array set env $saved
} -result 2

cleanupTests
