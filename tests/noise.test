package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set cases [file join $root tests cases]
set work [file join $root build tests noise]
file delete -force $work
file mkdir $work
source [file join $root benches lib noise.tcl]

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

# By hand, a flat 10 nV/sqrt(Hz) from 1 kHz to 10 GHz holds
# 1e-16 V^2/Hz (1e10 - 1e3) Hz = 9.99999e-7 V^2, which is 1.0000 mV rms.
test hand_flat {flat 10 nV/sqrt(Hz) at each decade from 1 kHz to 10 GHz} -body {
    format %.4f [expr {1e3 * [noise::rms [noise::load [file join $cases noise_flat_10nv.txt]]]}]
} -result 1.0000

# By hand, the trapezoid on 20 nV/sqrt(Hz) at one end and none at the
# other from 1 kHz to 1 MHz holds 4e-16 V^2/Hz 999e3 Hz / 2 = 1.998e-10 V^2,
# which is 14.135 uV rms with the slope either way.
test slope_falling {20 nV/sqrt(Hz) at 1 kHz down to none at 1 MHz} -body {
    format %.3f [expr {1e6 * [noise::rms {{1e3 20e-9} {1e6 0}}]}]
} -result 14.135

test slope_rising {none at 1 kHz up to 20 nV/sqrt(Hz) at 1 MHz} -body {
    format %.3f [expr {1e6 * [noise::rms {{1e3 0} {1e6 20e-9}}]}]
} -result 14.135

# kT/C of 1 kohm into 1 pF. At 300.15 K, kT/C = 1.380649e-23 J/K x 300.15 K
# / 1 pF = 4.14402e-9 V^2, or 64.374 uV rms. The pole is at
# fp = 1/(2 pi 1 kohm 1 pF) = 159.15 MHz, and the power above f is
# (kT/C)(1 - (2/pi) atan(f/fp)). Above 10 GHz that is (2/pi) atan(1/62.83)
# = 1.0131% of kT/C and below 1 kHz (2/pi) atan(6.283e-6) = 0.0004%, so the
# band holds 98.9865% of kT/C: 64.374 uV x sqrt(0.989865) = 64.047 uV. The
# deck takes 20 points a decade, where the trapezoid reads 0.1% high.
test ngspice_kt_c {an ngspice .noise of 1 kohm into 1 pF: 64.047 uV within 2%} -body {
    set folder [file join $work rc]
    sizer::spice::run $folder [file join $cases noise_rc.sp]
    set rms [noise::rms [noise::load [file join $folder noise.txt]]]
    puts [format "ngspice kT/C: %.3f uV rms from 1 kHz to 10 GHz" [expr {$rms * 1e6}]]
    within $rms 64.047e-6 0.02
} -result 1

test ngspice_density {ngspice writes V/sqrt(Hz): sqrt(4kTR) = 4.0714 nV/sqrt(Hz) at 1 kHz} -body {
    set folder [file join $work density]
    sizer::spice::run $folder [file join $cases noise_rc.sp]
    format %.4f [expr {1e9 * [lindex [noise::load [file join $folder noise.txt]] 0 1]}]
} -result 4.0714

# bad points
test one_point {a header and one point} -body {
    noise::load [write one.txt " frequency onoise_spectrum\n 1e3 1e-8\n"]
} -returnCodes error -match glob -result {*one.txt holds 1 points, at least 2 are needed}

test one_point_list {one point given directly} -body {
    noise::rms {{1e3 1e-8}}
} -returnCodes error -result {1 points, at least 2 are needed}

test two_points {two points are enough} -body {
    format %.4f [expr {1e6 * [noise::rms {{1e3 1e-8} {1e4 1e-8}}]}]
} -result 0.9487

test frequency_falls {frequency falls between two lines} -body {
    noise::load [write falls.txt " frequency onoise_spectrum\n 1e3 1e-8\n 1e5 1e-8\n 1e4 1e-8\n"]
} -returnCodes error -match glob -result {*falls.txt:4: frequency 1e4 does not rise above 100000.0}

test frequency_repeated {the same frequency twice} -body {
    noise::load [write repeated.txt " frequency onoise_spectrum\n 1e3 1e-8\n 1e4 1e-8\n 1e4 1e-8\n"]
} -returnCodes error -match glob -result {*repeated.txt:4: frequency 1e4 does not rise above 10000.0}

test frequency_repeated_list {the same frequency twice, given directly} -body {
    noise::rms {{1e3 1e-8} {1e4 1e-8} {1e4 1e-8}}
} -returnCodes error -result {frequency 1e4 Hz does not rise above 1e4 Hz}

test negative_density {a density below zero} -body {
    noise::rms [noise::load [write negative.txt " frequency onoise_spectrum\n 1e3 1e-8\n 1e4 -1e-9\n"]]
} -returnCodes error -result {density -1e-9 V/sqrt(Hz) at 10000.0 Hz is not a number of zero or more}

test nan_density {nan in the file} -body {
    noise::load [write nan.txt " frequency onoise_spectrum\n 1e3 1e-8\n 1e4 nan\n"]
} -returnCodes error -match glob -result {*nan.txt:3: 'nan' is not a finite number}

test nan_density_list {nan given directly} -body {
    noise::rms {{1e3 1e-8} {1e4 nan}}
} -returnCodes error -result {density nan V/sqrt(Hz) at 1e4 Hz is not a number of zero or more}

# garbled and missing input
test missing_file {no file at the path} -body {
    noise::load [file join $work none.txt]
} -returnCodes error -match glob -result {no data file */none.txt}

test missing_column {the input noise alone} -body {
    noise::load [write input_only.txt " frequency inoise_spectrum\n 1e3 1e-8\n 1e4 1e-8\n"]
} -returnCodes error -match glob -result {*input_only.txt has no column onoise_spectrum (columns: frequency, inoise_spectrum)}

test time_scale {a transient file in place of a spectrum} -body {
    noise::load [write transient.txt " time vout\n 0 0\n 1e-9 0.1\n"]
} -returnCodes error -match glob -result {*transient.txt:1: expected a header of column names starting with frequency, got ' time vout'}

test garbled_value {a word where a number belongs} -body {
    noise::load [write word.txt " frequency onoise_spectrum\n 1e3 1e-8\n 1e4 1e-8x\n"]
} -returnCodes error -match glob -result {*word.txt:3: '1e-8x' is not a finite number}

test extra_value {a line with three values} -body {
    noise::load [write extra.txt " frequency onoise_spectrum\n 1e3 1e-8\n 1e4 1e-8 1e-8\n"]
} -returnCodes error -match glob -result {*extra.txt:3: 3 values for 2 columns}

file delete -force $work
cleanupTests
