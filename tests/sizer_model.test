package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require sizer

proc near {value expected {fraction 1e-6}} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc fails {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode]
}

# Hand calculation, one set of numbers
#   C_f 0.25 pF, C_s 1.0 pF, C_i 0.5 pF, C_k 0.05 pF, C_M 0.2 pF, C_L 0.5 pF, g_m 5 mS
#   G_tau = (0.25 + 1.0 + 0.5 + 0.05) / 0.25 = 7.2
#   C_L,total = 0.25 (1 - 1/7.2) + 0.2 + 0.5 = 0.915278 pF
#   tau_A = 0.915278 pF / 5 mS = 183.056 ps
#   tau = 7.2 x 183.056 ps = 1.318 ns, the same as (1.8 - 0.25 + 0.7 x 7.2) pF / 5 mS
# and at 300 K with K_th 1.5, kT = 4.141947e-21 J and G = 4:
#   hold = 2 (kT/C_s)(C_f/C_L,total)(G_tau/G) K_th
#        = 2 x 4.141947e-9 x 0.273141 x 1.8 x 1.5 = 6.10921e-9 V^2, 78.16 uV
#   sampling = 2 kT G_tau C_f / C_s^2 = 2 x 4.141947e-21 x 1.8e-12 / 1e-24 = 1.49110e-8 V^2, 122.1 uV
set hand {C_f 0.25e-12 C_s 1.0e-12 C_i 0.5e-12 C_k 0.05e-12 C_M 0.2e-12 C_L 0.5e-12 g_m 5e-3}

test G_tau_hand {G_tau from the hand calculation} -body {
    near [dict get [sizer::model::settling $hand] G_tau] 7.2
} -result 1

test G_tau_total_load_hand {C_L,total from the hand calculation, which needs G_tau} -body {
    near [dict get [sizer::model::settling $hand] load] 0.915278e-12 1e-5
} -result 1

test tau_A_hand {tau_A from the hand calculation} -body {
    near [dict get [sizer::model::settling $hand] tau_A] 183.056e-12 1e-5
} -result 1

test tau_hand {tau = tau_A G_tau from the hand calculation} -body {
    near [dict get [sizer::model::settling $hand] tau] 1.318e-9
} -result 1

test noise_hold_hand {hold-phase noise from the hand calculation with G_tau} -body {
    set values [dict merge $hand [sizer::model::settling $hand] {temperature 300.0 K_th 1.5}]
    near [dict get [sizer::model::noise $values] hold] 6.10921e-9 1e-5
} -result 1

test noise_sampling_hand {sampling noise 2kT G_tau C_f / C_s^2 from the hand calculation} -body {
    set values [dict merge $hand [sizer::model::settling $hand] {temperature 300.0 K_th 1.5}]
    near [dict get [sizer::model::noise $values] sampling] 1.49110e-8 1e-5
} -result 1

test noise_scales_with_temperature {twice the temperature, twice both noise powers} -body {
    set values [dict merge $hand [sizer::model::settling $hand] {K_th 1.5}]
    set cold [sizer::model::noise [dict merge $values {temperature 200.0}]]
    set hot [sizer::model::noise [dict merge $values {temperature 400.0}]]
    list [near [dict get $hot hold] [expr {2 * [dict get $cold hold]}]] \
        [near [dict get $hot sampling] [expr {2 * [dict get $cold sampling]}]]
} -result {1 1}

# (2/3)(1 + (4 mS + 2 mS) / 6 mS) = 4/3
test kth_hand {K_th of the pair, the sinks and the sources} -body {
    near [sizer::model::kth [expr {2.0 / 3.0}] 6e-3 4e-3 2e-3] [expr {4.0 / 3.0}]
} -result 1

# exp(-19/2.6) = 6.7036e-4 and exp(-19/3.6) = 5.1038e-3
test settling_error_hand {error after 19 ns for tau of 2.6 ns and 3.6 ns} -body {
    list [near [sizer::model::settling_error 2.6e-9 19e-9] 0.067036 1e-4] \
        [near [sizer::model::settling_error 3.6e-9 19e-9] 0.51038 1e-4]
} -result {1 1}

# bad numbers
test finite_numbers {plain decimal numbers are finite} -body {
    lmap value {0 1 -2 0.5 .5 5. 1e-15 2.5E+3 00.5 1e308} {sizer::finite $value}
} -result {1 1 1 1 1 1 1 1 1 1}

test finite_refused {nan, inf, overflow, hexadecimal, octal and garbled numbers} -body {
    lmap value {nan NaN inf -Inf 1e400 0x10 010 1pF {} { 1} 1e 1.2.3} {sizer::finite $value}
} -result {0 0 0 0 0 0 0 0 0 0 0 0}

test settling_missing {a missing C_f is refused} -body {
    fails {sizer::model::settling [dict remove $hand C_f]}
} -result {1 {SIZER INPUT}}

test settling_negative {a negative C_i is refused} -body {
    fails {sizer::model::settling [dict replace $hand C_i -1e-12]}
} -result {1 {SIZER INPUT}}

test settling_garbled {a C_s that is not a number is refused} -body {
    fails {sizer::model::settling [dict replace $hand C_s 1pF]}
} -result {1 {SIZER INPUT}}

test settling_infinite_gm {g_m of inf is refused} -body {
    fails {sizer::model::settling [dict replace $hand g_m inf]}
} -result {1 {SIZER INPUT}}

test settling_nan {a C_f of nan is refused} -body {
    fails {sizer::model::settling [dict replace $hand C_f nan]}
} -result {1 {SIZER INPUT}}

test settling_zero_gm {g_m of zero is refused} -body {
    fails {sizer::model::settling [dict replace $hand g_m 0]}
} -result {1 {SIZER INPUT}}

test noise_missing {noise without K_th is refused} -body {
    fails {sizer::model::noise [dict merge $hand {temperature 300.0 load 1e-12 G_tau 7.2}]}
} -result {1 {SIZER INPUT}}

# least and greatest
test least_orders {the least of two unequal values in both orders} -body {
    list [sizer::model::least {2.0 1.0}] [sizer::model::least {1.0 2.0}] [sizer::model::least {3 1 2}]
} -result {1 0 1}

test greatest_orders {the greatest of two unequal values in both orders} -body {
    list [sizer::model::greatest {2.0 1.0}] [sizer::model::greatest {1.0 2.0}] [sizer::model::greatest {1 3 2}]
} -result {0 1 1}

test least_empty {nothing to pick from} -body {
    fails {sizer::model::least {}}
} -result {1 {SIZER INPUT}}

# the N grid
test grid_points {1 to 2 at four steps an octave} -body {
    set points [sizer::model::grid 1 2 4]
    list [llength $points] [near [lindex $points 1] [expr {pow(2, 0.25)}]] [near [lindex $points end] 2.0]
} -result {5 1 1}

test grid_bad {a grid whose top is below its bottom is refused} -body {
    fails {sizer::model::grid 10 1 8}
} -result {1 {SIZER INPUT}}

test optimum_inside {the least tau inside the grid, in both orders} -body {
    list [sizer::model::optimum {5 3 2 4}] [sizer::model::optimum {4 2 3 5}]
} -result {2 1}

test optimum_high_end {the least tau at the high end is an error} -body {
    fails {sizer::model::optimum {5 4 3 2}}
} -result {1 {SIZER GRID}}

test optimum_low_end {the least tau at the low end is an error} -body {
    fails {sizer::model::optimum {2 3 4 5}}
} -result {1 {SIZER GRID}}

# tau = K/N + P N is symmetric in ln N about sqrt(K/P), so the parabola's vertex lands near it
test refine_vertex {parabola in ln N on a curve whose least is at N = 7} -body {
    set points [sizer::model::grid 1 100 8]
    set taus [lmap N $points {expr {49.0 / $N + $N}}]
    set best [sizer::model::optimum $taus]
    near [sizer::model::refine $points $taus $best] 7.0 2e-3
} -result 1

# Unit from the synthetic laws of tests/cases/synthetic_stage.tcl at tt, input at gm/ID 20:
#   input: ID/W = 2.4e-4 / (0.5 x 20^2) = 1.2 uA/um, so W = 10 uA / 1.2 uA/um = 8.3333 um
#          c_i = 1e-14 x 0.5 x 8.3333 = 41.667 fF, g_m = 20 x 10 uA = 200 uS
#   ncas:  ID/W = 6e-4 / (0.5 x 400) = 3 uA/um, W = 5 uA / 3 uA/um = 1.6667 um, C_dd = 3.3333 fF
#   pcas:  ID/W = 1.2 uA/um, W = 4.1667 um, C_dd = 8.3333 fF, so c_M = 11.667 fF
#   K_th = 0.667 (1 + (16 x 15 uA + 16 x 5 uA) / 200 uS) = 0.667 x 2.6 = 1.7342
#   r_sink = 1 / (240 uS / 50 + 200 uS / 30) = 87.209 kohm
#   down = 250 k + (1 + 11 x 100 uS x 1.2 x 250 k) x 87.209 k = 29.116 Mohm
#   up = 300 k + (1 + 11 x 100 uS x 1.2 x 300 k) x 750 k = 298.05 Mohm
#   R_o = 26.525 Mohm, gain = 200 uS x 26.525 Mohm = 5305
#   swing = 0.65 - (2/16 + 2/20 + 2 x 0.025) = 0.375 V, the high side leaves 0.475 V
#   current = 20 uA + 2 x 5 uA = 30 uA
set stage [sizer::stage::read [file join $cases synthetic_stage.tcl]]
dict set stage devices input gm_id 20

test unit_hand {one synthetic unit at tt against the hand calculation} -body {
    set unit [sizer::model::unit $stage tt]
    list [near [dict get $unit g_m] 200e-6] [near [dict get $unit c_i] 41.667e-15 1e-4] \
        [near [dict get $unit c_M] 11.667e-15 1e-4] [near [dict get $unit K_th] 1.7342 1e-4] \
        [near [dict get $unit gain] 5305 1e-3] [near [dict get $unit swing] 0.375] \
        [near [dict get $unit current] 30e-6]
} -result {1 1 1 1 1 1 1}

# widths stay as drawn at tt, so with kp at 0.7 the pair runs at 20 sqrt(0.7) = 16.733
test unit_other_corner {the pair's gm/ID at ss_hot for the width drawn at tt} -body {
    set unit [sizer::model::unit $stage ss_hot]
    near [dict get $unit devices input gm_id] 16.7332 1e-4
} -result 1

# half width at the same current doubles ID/W: gm/ID 20 / sqrt(2) = 14.142, C_i 20.833 fF
test unit_half_width {pair at half width with its current unchanged} -body {
    set unit [sizer::model::unit $stage tt {input {width 0.5}}]
    list [near [dict get $unit g_m] 141.42e-6 1e-4] [near [dict get $unit c_i] 20.833e-15 1e-4]
} -result {1 1}

# MIM unit of 5.4 um by 5.4 um, C_j of two units, C_f of two C_j and C_s of eight:
#   typical: 2.0 fF/um2 x 29.16 um2 + 0.19 fF/um x 21.6 um = 58.32 + 4.104 = 62.424 fF
#            C_j 124.848 fF, C_f 249.696 fF, C_s 998.784 fF
#   high:    2.231 fF/um2 x 29.16 um2 + 0.35 fF/um x 21.6 um = 65.056 + 7.56 = 72.616 fF
#            C_j 145.232 fF
test capacitors_hand {C_j, C_f and C_s from the area and perimeter terms} -body {
    set typical [sizer::model::capacitors $stage tt]
    set high [sizer::model::capacitors $stage ss_hot]
    list [near [dict get $typical C_j] 124.848e-15] [near [dict get $typical C_f] 249.696e-15] \
        [near [dict get $typical C_s] 998.784e-15] [near [dict get $high C_j] 145.23192e-15]
} -result {1 1 1 1}

# The stage at tt (300.15 K) with N = 40 units of g_m 100 uS, c_i 10 fF, c_M 5 fF
# and K_th 1.5, C_k 60 fF, C_L 0.5 pF and 40 uV from the next stage:
#   G_tau = (249.696 + 998.784 + 400 + 60) / 249.696 = 6.842240
#   C_L,total = 249.696 (1 - 1/6.842240) + 200 + 500 = 913.203 fF
#   tau = 6.842240 x 913.203 fF / 4 mS = 1.562088 ns
#   hold = 2 kT/C_s (C_f/C_L,total)(G_tau/4) K_th, 76.300 uV
#   sampling = 2 kT G_tau C_f / C_s^2, 119.140 uV
#   total = sqrt(76.300^2 + 119.140^2 + 40^2) = 147.024 uV (141.479 uV without the next stage)
#   error after 20 - 1 ns: 100 exp(-19 / 1.562088) = 5.2190e-4 % (1.4506e-4 % after 21 ns)
set made_up {g_m 100e-6 c_i 10e-15 c_M 5e-15 K_th 1.5 gain 5000 swing 0.3 current 30e-6}

test amplifier_hand {G_tau and tau of the stage at N = 40 against the hand figures} -body {
    set figures [sizer::model::amplifier $stage tt $made_up 40]
    list [near [dict get $figures G_tau] 6.842240 1e-6] [near [dict get $figures tau] 1.562088e-9 1e-6]
} -result {1 1}

test noise_total_hand {hold, sampling and next-stage noise summed in power} -body {
    set figures [sizer::model::amplifier $stage tt $made_up 40]
    list [near [dict get $figures noise_hold] 76.30044e-6 1e-5] \
        [near [dict get $figures noise_sampling] 119.14044e-6 1e-5] \
        [near [dict get $figures noise] 147.02449e-6 1e-5]
} -result {1 1 1}

test settling_error_dead_time {the error is taken at the hold time less the dead time} -body {
    set figures [sizer::model::amplifier $stage tt $made_up 40]
    near [dict get $figures error_pct] 5.218988e-4 1e-5
} -result 1

test operate_outside {a current density beyond the gm/ID range is an error} -body {
    fails {sizer::model::operate [dict get $stage source] tt pfet_01v8_lvt 0.5 0.5 0 1.0 {2 30}}
} -result {1 {SIZER RANGE}}

# A source that stops at gm/ID 18, as a table stops at its peak: with the range
# up to 30 the bisection must still find gm/ID 20 / sqrt(2) = 14.142 for twice
# the drawn density, and a density that needs more than 18 is out of range
proc capped {args} {
    global stage
    if {[lindex $args end] > 18.0} {
        error "gm/ID = [lindex $args end] 1/V is above the largest in the table"
    }
    {*}[dict get $stage source] {*}$args
}

test operate_capped_source {the top of the range comes down to what the source reaches} -body {
    set density [expr {2.4e-4 / (0.5 * 200.0)}]
    set point [sizer::model::operate capped tt pfet_01v8_lvt 0.5 0.5 0 $density {2 30}]
    near [dict get $point gm_id] 14.1421 1e-4
} -result 1

test operate_capped_beyond {a density that needs gm/ID 20 when the source stops at 18} -body {
    set density [expr {2.4e-4 / (0.5 * 400.0)}]
    list {*}[fails {sizer::model::operate capped tt pfet_01v8_lvt 0.5 0.5 0 $density {2 30}}] \
        [catch {sizer::model::operate capped tt pfet_01v8_lvt 0.5 0.5 0 $density {2 30}} message] \
        [string match {*outside gm/ID 2 to 18*} $message]
} -result {1 {SIZER RANGE} 1 1}

test operate_capped_low {a source that fails at the bottom of the range passes its error on} -body {
    catch {sizer::model::operate capped tt pfet_01v8_lvt 0.5 0.5 0 1e-6 {19 30}} message
    set message
} -match glob -result {gm/ID = 19* is above the largest in the table}

test synthetic_unknown_device {a device the laws do not hold} -body {
    fails {{*}[dict get $stage source] tt nokit id_w 0.5 0.5 0 gm_id 10}
} -result {1 {SIZER INPUT}}

# N* of the synthetic unit against the analytic optimum. With A = C_f + C_s + C_k
# and B = C_f + C_L, tau N g_m C_f = (A + N c_i)(B + N c_M) - C_f^2, whose least
# lies at N* = sqrt((A B - C_f^2) / (c_i c_M)).
test optimum_n_analytic {grid N* within half a step of the analytic N*, refined within 1%} -body {
    dict set stage corners [dict filter [dict get $stage corners] key tt]
    set unit [sizer::model::unit $stage tt]
    set caps [sizer::model::capacitors $stage tt]
    dict with caps {}
    set A [expr {$C_f + $C_s + [dict get $stage ck]}]
    set B [expr {$C_f + [dict get $stage load]}]
    set analytic [expr {sqrt(($A * $B - $C_f * $C_f) / ([dict get $unit c_i] * [dict get $unit c_M]))}]
    set result [sizer::size::evaluate $stage]
    set step [expr {log(2.0) / [lindex [dict get $stage grid] 2]}]
    list [expr {abs(log([dict get $result N] / $analytic)) <= 0.5 * $step}] \
        [near [dict get $result refined] $analytic 0.01]
} -result {1 1}

cleanupTests
