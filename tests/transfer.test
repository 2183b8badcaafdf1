package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests transfer]
file delete -force $work
file mkdir $work
source [file join $root benches lib transfer.tcl]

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

# V_id = (V + q V^2 + r V^3) / A0 for V_od from -0.56 V every step up to stop
proc curve {a0 q r {stop 0.56} {step 1e-4}} {
    set points {}
    for {set i [expr {round(-0.56 / $step)}]} {$i * $step <= $stop + 1e-12} {incr i} {
        set v [expr {$i * $step}]
        lappend points [list $v [expr {($v + $q * $v ** 2 + $r * $v ** 3) / $a0}]]
    }
    return $points
}

proc errors {result} {
    lmap name {low centre high} {format %+.3f [dict get $result error_${name}_pct]}
}

# By hand. Over a segment of V_od = m + u, u uniform in [-h, h], let b be the
# least-squares slope of V_id against V_od. V_ideal = V_od + G V_id, so the
# slope of V_od against V_ideal is (1 + G b) / (1 + 2 G b + G^2 c), with
# c = var(V_id) / var(V_od), which is b^2 but for the curvature's share
# (1e-5 here). Then A_eff = G s / (1 - s) = 1/b and the error is
# -100 G b / (1 + G b), which is -100 G b to first order.
#
# The slope of V^3 on V is 3 m^2 + 3 h^2/5 and that of V^2 on V is 2 m, so
# A0 b = 1 + 2 q m + 3 r (m^2 + h^2/5):
#   centre, m = 0, h = 0.36:      A0 b = 1 + 0.07776 r
#   low and high, m = -+0.1, h = 0.46:  A0 b = 1 -+ 0.2 q + 0.15696 r
#
# The hand case is 1/a(V) = (1/A0)(1 + V^2/Vk^2), so V_id = (V + V^3/(3 Vk^2))/A0,
# with A0 = 3000, Vk = 0.4 V (r = 1/0.48) and G = 6:
#   centre  A0 b = 1.162, A_eff = 2581.76, error -600 / 2587.76 = -0.23186%
#   ends    A0 b = 1.327, A_eff = 2260.74, error -600 / 2266.74 = -0.26470%
# The incremental gain at 0.56 V is 3000 / 2.96 = 1014. The grid of 0.1 mV
# sums u^4 about 1/N above the integral (N = 3600 or 4600 points a half
# segment), which leaves about 1e-4 of each figure.
test hand_case {a gain falling as V^2: each segment and the worst within 2e-4} -body {
    set result [transfer::reduce [curve 3000 0 [expr {1 / 0.48}]] 6]
    list [within [dict get $result error_centre_pct] -0.23186 2e-4] \
        [within [dict get $result error_low_pct] -0.26470 2e-4] \
        [within [dict get $result error_high_pct] -0.26470 2e-4] \
        [within [dict get $result gain_error_pct] -0.26470 2e-4] \
        [within [transfer::effective_gain [dict get $result slope] 6] 2260.74 2e-4]
} -result {1 1 1 1 1}

# The hand curve with the ends at -0.401% and -0.399%: A_eff = 600/0.401 - 6
# = 1490.27 and 600/0.399 - 6 = 1497.76, so A0 = 1.327 A_eff = 1977.6 and 1987.5
test limit_past {the end segments at -0.401%} -body {
    format %+.3f [dict get [transfer::reduce [curve 1977.6 0 [expr {1 / 0.48}]] 6] gain_error_pct]
} -result -0.401

test limit_inside {the end segments at -0.399%} -body {
    format %+.3f [dict get [transfer::reduce [curve 1987.5 0 [expr {1 / 0.48}]] 6] gain_error_pct]
} -result -0.399

# worst pick
# With q = 0.5 the high end has A0 b = 1.4270, the low one 1.2270 and the
# centre 1.1620, so -0.2846%, -0.2448% and -0.2319%; q = -0.5 mirrors them.
test worst_high {q = 0.5: the high end is the worst} -body {
    set result [transfer::reduce [curve 3000 0.5 [expr {1 / 0.48}]] 6]
    list [dict get $result segment] [within [dict get $result gain_error_pct] -0.28459 2e-4] \
        [within [transfer::effective_gain [dict get $result slope] 6] 2102.31 2e-4] [errors $result]
} -result {high 1 1 {-0.245 -0.232 -0.285}}

test worst_low {q = -0.5: the low end is the worst} -body {
    set result [transfer::reduce [curve 3000 -0.5 [expr {1 / 0.48}]] 6]
    list [dict get $result segment] [within [dict get $result gain_error_pct] -0.28459 2e-4] [errors $result]
} -result {low 1 {-0.285 -0.232 -0.245}}

# A gain that rises toward the ends, r = -1/1.92 and q = 0.1: A0 b = 0.9595
# in the centre, 0.9383 at the high end and 0.8983 at the low one
test worst_centre {a gain highest at the ends: the centre is the worst} -body {
    set result [transfer::reduce [curve 3000 0.1 [expr {-1 / 1.92}]] 6]
    list [dict get $result segment] [within [dict get $result gain_error_pct] -0.19153 2e-4] [errors $result]
} -result {centre 1 {-0.179 -0.192 -0.187}}

# sign
# A0 = -3000 and q = 8: A0 b = -0.6 at the low end, 1 in the centre and 2.6 at
# the high end, so the high end reads -100 G b / (1 + G b) = +0.52% and the
# low end -0.12%. The strong curvature moves these by about 1%.
test gain_above_ideal {V_id of the opposite sign: a positive error, picked by its magnitude} -body {
    set result [transfer::reduce [curve -3000 8 0] 6]
    list [dict get $result segment] [format %+.2f [dict get $result gain_error_pct]] \
        [lmap error [errors $result] {format %+.2f $error}]
} -result {high +0.52 {-0.12 +0.20 +0.52}}

test gain_above_ideal_undefined {the worst slope above 1 has no effective gain} -body {
    set result [transfer::reduce [curve -3000 8 0] 6]
    transfer::effective_gain [dict get $result slope] 6
} -returnCodes error -result {a slope of 1.005213 is at or above 1, gain at or above ideal, so the effective gain is undefined}

test negative_over_positive {A0 = 3000 and q = 8: -0.52% beats +0.12%} -body {
    set result [transfer::reduce [curve 3000 8 0] 6]
    list [dict get $result segment] [format %+.2f [dict get $result gain_error_pct]]
} -result {high -0.52}

test gain_of_slope {slope 0.996 at G_tau 6: 6 x 0.996 / 0.004 = 1494} -body {
    format %.3f [transfer::effective_gain 0.996 6]
} -result 1494.000

test slope_one {an ideal slope} -body {
    transfer::effective_gain 1.0 6
} -returnCodes error -result {a slope of 1.000000 is at or above 1, gain at or above ideal, so the effective gain is undefined}

test slope_zero {a flat transfer} -body {
    transfer::effective_gain 0.0 6
} -returnCodes error -result {a slope of 0.000000 is at or below 0, so the effective gain is undefined}

# file
# 29 points every 40 mV of a servo target, V_od = target / (1 + 1/1.5e6) and
# V_id = V_od / 1500, so A_eff = 1500 and the error is -600/1506 = -0.39841%.
# The ends of V_od sit 0.37 uV inside 0.56 V and still count.
test file_case {a linear gain of 1500 from a wrdata file} -body {
    set result [transfer::reduce [transfer::load [file join $cases transfer_a1500.txt] target vod vid] 6]
    list [format %+.5f [dict get $result gain_error_pct]] [errors $result] \
        [format %.2f [transfer::effective_gain [dict get $result slope] 6]]
} -result {-0.39841 {-0.398 -0.398 -0.398} 1500.00}

test scale_as_output {V_od read from the scale} -body {
    lrange [transfer::load [file join $cases transfer_a1500.txt] target target vid] 0 1
} -result {{-0.56 -0.000373333084} {-0.52 -0.000346666436}}

test missing_file {no file at the path} -body {
    transfer::load [file join $work none.txt] target vod vid
} -returnCodes error -match glob -result {no data file */none.txt}

test garbled_line {a word where V_id belongs} -body {
    transfer::load [write word.txt " target vod vid\n -0.56 -0.56 -4e-4\n -0.52 -0.52 x\n"] target vod vid
} -returnCodes error -match glob -result {*word.txt:3: 'x' is not a finite number}

test missing_column {a file without V_id} -body {
    transfer::load [write other.txt " target vod\n -0.56 -0.56\n -0.52 -0.52\n"] target vod vid
} -returnCodes error -match glob -result {*other.txt has no column vid (columns: target, vod)}

# points
# Points every 40 mV out of the centre and -0.12, 0.12 in it leave the
# centre segment 4 points (-0.36, -0.12, 0.12, 0.36), and 0 makes 5.
set sparse {-0.56 -0.52 -0.48 -0.44 -0.40 -0.36 -0.12 0.12 0.36 0.40 0.44 0.48 0.52 0.56}
test four_points {four points in the centre} -body {
    transfer::reduce [lmap v $sparse {list $v [expr {$v / 2000}]}] 6
} -returnCodes error -result {4 points in the centre segment (-0.36 to 0.36 V), at least 5 are needed}

test five_points {five points in the centre} -body {
    set points [lmap v [lsort -real [linsert $sparse 0 0.0]] {list $v [expr {$v / 2000}]}]
    format %+.4f [dict get [transfer::reduce $points 6] gain_error_pct]
} -result -0.2991

test stops_short {the sweep ends 1.1 mV short of 0.56 V} -body {
    transfer::reduce [curve 3000 0 0 0.5589] 6
} -returnCodes error -result {the transfer spans V_od from -0.56 to 0.5589 V, not -0.56 to 0.56 V}

test stops_just_short {the sweep ends 0.9 mV short of 0.56 V} -body {
    format %+.3f [dict get [transfer::reduce [curve 3000 0 0 0.5591] 6] gain_error_pct]
} -result -0.200

test starts_short {the sweep starts at -0.55 V} -body {
    transfer::reduce [lrange [curve 3000 0 0] 100 end] 6
} -returnCodes error -result {the transfer spans V_od from -0.55 to 0.56 V, not -0.56 to 0.56 V}

test not_rising {two points swapped} -body {
    set points [curve 3000 0 0 0.56 0.01]
    transfer::reduce [lreplace $points 3 4 [lindex $points 4] [lindex $points 3]] 6
} -returnCodes error -result {V_od -0.53 does not rise above -0.52}

test not_finite {nan for V_id} -body {
    transfer::reduce [lreplace [curve 3000 0 0 0.56 0.01] 5 5 {-0.51 nan}] 6
} -returnCodes error -result {the point '-0.51 nan' is not a pair of finite numbers {V_od V_id}}

test no_points {an empty transfer} -body {
    transfer::reduce {} 6
} -returnCodes error -result {the transfer holds no points}

test gtau_garbled {G_tau a word} -body {
    transfer::reduce [curve 3000 0 0 0.56 0.01] six
} -returnCodes error -result {G_tau 'six' is not a number above 1}

test gtau_one {G_tau of exactly 1} -body {
    transfer::reduce [curve 3000 0 0 0.56 0.01] 1
} -returnCodes error -result {G_tau '1' is not a number above 1}

file delete -force $work
cleanupTests
