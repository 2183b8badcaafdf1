package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set cases [file join $root tests cases]
set work [file join $root build tests settle]
file delete -force $work
file mkdir $work
source [file join $root benches lib settle.tcl]

proc within {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction}
}

proc write {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A one-pole step from initial by step with time constant tau, sampled every
# spacing up to stop, as wrdata writes it
proc record {name tau step spacing stop {initial 0.0}} {
    set text [format " %-15s %-15s\n" time vout]
    for {set i 0} {$i * $spacing <= $stop * (1 + 1e-9)} {incr i} {
        set time [expr {$i * $spacing}]
        append text [format " %.8e  %.8e \n" $time [expr {$initial + $step * (1 - exp(-$time / $tau))}]]
    }
    write $name $text
}

# By hand, 1 kohm and 1 pF make tau = 1 ns. The file holds
# 0.5 V (1 - exp(-t/1 ns)) every 0.1 ns to 20 ns, where the error is 1e-9
# of the step, so the error falls from 10% at 2.30 ns to 0.1% at 6.91 ns
# through 46 samples.
test hand_case {1 kohm, 1 pF: tau = 1 ns within 0.5%} -body {
    set tau [settle::tau [settle::load [file join $cases settle_rc_1ns.txt]]]
    within $tau 1e-9 0.005
} -result 1

test falling_step {a falling step of another tau from a non-zero start} -body {
    set tau [settle::tau [settle::load [record falling.txt 3.3e-9 -0.8 0.2e-9 80e-9 0.4]]]
    within $tau 3.3e-9 0.005
} -result 1

# The deck steps each side of a 2 kohm, 1 pF pair by 0.5 V the other way,
# so the differential output falls by 1 V with tau = 2 ns. Half or twice
# that, or the rising edge of a pulse, lies outside 2%.
test ngspice_rc {an ngspice transient of 2 kohm and 1 pF: tau = 2 ns within 2%} -body {
    set folder [file join $work rc]
    sizer::spice::run $folder [file join $cases settle_rc.sp]
    set tau [settle::tau [settle::load [file join $folder step.txt]]]
    puts [format "ngspice RC step: tau = %.4f ns" [expr {$tau * 1e9}]]
    within $tau 2e-9 0.02
} -result 1

# not settled
test stops_at_one_percent {a slower response whose record ends 1% short of final} -body {
    settle::tau [settle::load [record slow.txt 1e-9 0.5 0.02e-9 [expr {log(100) * 1e-9}]]]
} -returnCodes error -match glob -result {not settled: *}

test never_settles {the last samples swing by 5% of the step about their mean} -body {
    set text " time vout\n 0 0\n"
    for {set i 1} {$i <= 100} {incr i} {
        append text " ${i}e-10 [expr {$i % 2 ? 1.05 : 0.95}]\n"
    }
    settle::tau [settle::load [write swings.txt $text]]
} -returnCodes error -result {not settled: the error never falls to 0.1% of the step}

# The error reaches 0.1% at ln(1000) tau = 6.91 tau, so a record of 13.5 tau
# has its middle just before and one of 14.2 tau just after.
test settled_just_late {0.1% at 6.91 tau, the middle of the record at 6.75 tau} -body {
    settle::tau [settle::load [record late.txt 1e-9 0.5 0.01e-9 13.5e-9]]
} -returnCodes error -result {not settled: the error reaches 0.1% of the step at 6.91e-09 s, after the middle of the record at 6.75e-09 s}

test settled_just_early {0.1% at 6.91 tau, the middle of the record at 7.1 tau} -body {
    within [settle::tau [settle::load [record early.txt 1e-9 0.5 0.01e-9 14.2e-9]]] 1e-9 0.005
} -result 1

# window
# Samples every 0.9 tau fall at 2.7, 3.6, 4.5, 5.4 and 6.3 tau inside the
# window from 2.30 to 6.91 tau, and samples every 1.2 tau at 2.4, 3.6, 4.8
# and 6.0 tau.
test window_five {five samples in the window} -body {
    within [settle::tau [settle::load [record five.txt 1e-9 0.5 0.9e-9 20e-9]]] 1e-9 0.005
} -result 1

test window_four {four samples in the window} -body {
    settle::tau [settle::load [record four.txt 1e-9 0.5 1.2e-9 20e-9]]
} -returnCodes error -result {4 samples with the error between 10% and 0.1% of the step, at least 5 are needed}

test error_rises {an error that grows inside the window after settling once} -body {
    set text " time vout\n 0 0\n 1e-9 1.0\n"
    foreach time {2 3 4 5 6} residual {0.005 0.01 0.02 0.03 0.05} {
        append text " ${time}e-9 [expr {1.0 - $residual}]\n"
    }
    for {set time 7} {$time <= 20} {incr time} {
        append text " ${time}e-9 1.0\n"
    }
    settle::tau [settle::load [write rises.txt $text]]
} -returnCodes error -result {the error does not fall between 10% and 0.1% of the step}

test zero_step {a flat record} -body {
    settle::tau [settle::load [record flat.txt 1e-9 0.0 0.1e-9 20e-9 0.3]]
} -returnCodes error -result {the step is zero: the final value equals the first sample, 0.3}

# garbled and missing input
test missing_file {no file at the path} -body {
    settle::load [file join $work none.txt]
} -returnCodes error -match glob -result {no data file */none.txt}

test missing_column {a file without vout} -body {
    settle::load [write other.txt " time v(outp)\n 0 0\n 1e-9 0.1\n"]
} -returnCodes error -match glob -result {*other.txt has no column vout (columns: time, v(outp))}

test time_only {a file of time alone} -body {
    settle::load [write time_only.txt " time\n 0\n 1e-9\n"]
} -returnCodes error -match glob -result {*time_only.txt has no column vout (columns: time)}

test no_header {values from the first line} -body {
    settle::load [write bare.txt " 0 0\n 1e-9 0.1\n"]
} -returnCodes error -match glob -result {*bare.txt:1: expected a header of column names starting with time, got ' 0 0'}

test garbled_value {a word where a number belongs} -body {
    settle::load [write word.txt " time vout\n 0 0\n 1e-9 abc\n"]
} -returnCodes error -match glob -result {*word.txt:3: 'abc' is not a finite number}

test nan_value {nan from a failed run} -body {
    settle::load [write nan.txt " time vout\n 0 0\n 1e-9 nan\n"]
} -returnCodes error -match glob -result {*nan.txt:3: 'nan' is not a finite number}

test overflow_value {1e400 reads as Inf} -body {
    settle::load [write overflow.txt " time vout\n 0 0\n 1e-9 1e400\n"]
} -returnCodes error -match glob -result {*overflow.txt:3: '1e400' is not a finite number}

test short_line {a line with one value} -body {
    settle::load [write short.txt " time vout\n 0 0\n 1e-9\n 2e-9 0.2\n"]
} -returnCodes error -match glob -result {*short.txt:3: 1 values for 2 columns}

test time_backwards {time falls between two lines} -body {
    settle::load [write backwards.txt " time vout\n 0 0\n 2e-9 0.1\n 1e-9 0.2\n"]
} -returnCodes error -match glob -result {*backwards.txt:4: time 1e-9 does not rise above 2e-9}

test time_repeated {the same time twice} -body {
    settle::load [write repeated.txt " time vout\n 0 0\n 1e-9 0.1\n 1e-9 0.2\n"]
} -returnCodes error -match glob -result {*repeated.txt:4: time 1e-9 does not rise above 1e-9}

test one_sample {a header and one line} -body {
    settle::load [write one.txt " time vout\n 0 0\n"]
} -returnCodes error -match glob -result {*one.txt holds 1 points, at least 2 are needed}

test empty_file {nothing at all} -body {
    settle::load [write empty.txt ""]
} -returnCodes error -match glob -result {*empty.txt:1: expected a header of column names starting with time, got ''}

file delete -force $work
cleanupTests
