package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests sizer_fit]
file delete -force $work
file mkdir $work

set predictions [file join $cases sizer_predictions.tsv]
set step [file join $cases settle_rc_1ns.txt]
set spectrum [file join $cases noise_flat_10nv.txt]

proc write {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# runs the post script at a corner and returns its exit status and output
proc fit {corner args} {
    global env root
    set saved [array get env SIGNOFF_CORNER]
    unset -nocomplain env(SIGNOFF_CORNER)
    if {$corner ne ""} {
        set env(SIGNOFF_CORNER) $corner
    }
    try {
        set status [catch {exec [info nameofexecutable] [file join $root benches sizer_fit.tcl] {*}$args 2>@1} output options]
    } finally {
        unset -nocomplain env(SIGNOFF_CORNER)
        array set env $saved
    }
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# The hand cases: tau = 1 ns from 1 kohm and 1 pF, and 1.0000 mV rms at the
# output from a flat 10 nV/sqrt(Hz), which is 250 uV at the input for G = 4.
# The predictions are 1% above at tt, 1% below at ss_hot and equal at ff_cold.
test above {predictions 1% above the simulation} -body {
    fit tt $predictions $step $spectrum
} -result {0 {tau_ps = 1000.00
tau_error_pct = 1.00
noise_hold_uv = 250.00
noise_error_pct = 1.00}}

test below {predictions 1% below the simulation} -body {
    fit ss_hot $predictions $step $spectrum
} -result {0 {tau_ps = 1000.00
tau_error_pct = -1.00
noise_hold_uv = 250.00
noise_error_pct = -1.00}}

test equal {predictions equal to the simulation} -body {
    fit ff_cold $predictions $step $spectrum
} -result {0 {tau_ps = 1000.00
tau_error_pct = 0.00
noise_hold_uv = 250.00
noise_error_pct = 0.00}}

test signoff_dir {step.txt and noise.txt from SIGNOFF_DIR} -setup {
    set folder [file join $work run]
    file mkdir $folder
    file copy -force $step [file join $folder step.txt]
    file copy -force $spectrum [file join $folder noise.txt]
    set env(SIGNOFF_DIR) $folder
} -body {
    fit tt $predictions
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 {tau_ps = 1000.00
tau_error_pct = 1.00
noise_hold_uv = 250.00
noise_error_pct = 1.00}}

# corners
test missing_corner {a corner with no row} -body {
    fit ss_cold $predictions $step $spectrum
} -match glob -result {1 {sizer_fit: *sizer_predictions.tsv has no prediction for corner ss_cold (corners: tt, ss_hot, ff_cold)}}

test no_corner {SIGNOFF_CORNER unset} -body {
    fit "" $predictions $step $spectrum
} -result {1 {sizer_fit: SIGNOFF_CORNER is not set}}

test corner_twice {a corner given twice} -body {
    fit tt [write twice.tsv "tt\t1e-9\t250e-6\ntt\t2e-9\t250e-6\n"] $step $spectrum
} -match glob -result {1 {sizer_fit: *twice.tsv:2: corner tt is given twice}}

# predictions file
test predictions_missing {no predictions file} -body {
    fit tt [file join $work none.tsv] $step $spectrum
} -match glob -result {1 {sizer_fit: no predictions file */none.tsv}}

test predictions_short {a row without the noise} -body {
    fit tt [write short.tsv "# corner tau_s noise_hold_v\ntt\t1e-9\n"] $step $spectrum
} -match glob -result {1 {sizer_fit: *short.tsv:2: expected 'corner tau_s noise_hold_v', got 'tt	1e-9'}}

test predictions_garbled {a word where the tau belongs} -body {
    fit tt [write garbled.tsv "tt\tfast\t250e-6\n"] $step $spectrum
} -match glob -result {1 {sizer_fit: *garbled.tsv:1: expected 'corner tau_s noise_hold_v', got 'tt	fast	250e-6'}}

test predictions_zero {a tau of zero} -body {
    fit tt [write zero.tsv "tt\t0\t250e-6\n"] $step $spectrum
} -match glob -result {1 {sizer_fit: *zero.tsv:1: tau and noise must be above zero and finite, got 'tt	0	250e-6'}}

# waveform files
test step_missing {no step file} -body {
    fit tt $predictions [file join $work none.txt] $spectrum
} -match glob -result {1 {sizer_fit: no data file */none.txt}}

test step_column_missing {a step file without vout} -body {
    fit tt $predictions [write step.txt " time v(outp)\n 0 0\n 1e-9 0.1\n"] $spectrum
} -match glob -result {1 {sizer_fit: *step.txt has no column vout (columns: time, v(outp))}}

test noise_missing {no noise file} -body {
    fit tt $predictions $step [file join $work none.txt]
} -match glob -result {1 {sizer_fit: no data file */none.txt}}

test noise_column_missing {a noise file without onoise_spectrum} -body {
    fit tt $predictions $step [write noise.txt " frequency inoise_spectrum\n 1e3 1e-8\n 1e4 1e-8\n"]
} -match glob -result {1 {sizer_fit: *noise.txt has no column onoise_spectrum (columns: frequency, inoise_spectrum)}}

test files_swapped {the noise file given as the step} -body {
    fit tt $predictions $spectrum $step
} -match glob -result {1 {sizer_fit: *noise_flat_10nv.txt:1: expected a header of column names starting with time, got *}}

# arguments
test no_arguments {no predictions file named} -body {
    lindex [fit tt] 0
} -result 2

test no_signoff_dir {one argument without SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lindex [fit tt $predictions] 0
} -cleanup {
    array set env $saved
} -result 2

file delete -force $work
cleanupTests
