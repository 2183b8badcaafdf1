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

# A device of one unit for hand cases: W um, its figures as given and every
# other capacitance and junction term zero
proc hand_device {width args} {
    dict merge [dict create width $width gm 0.0 gmb_gm 0.0 cgs 0.0 cdd_w 0.0 cdb_w 0.0 csb_w 0.0 \
        cjd_area 0.0 cjd_perimeter 0.0 cjd_gate 0.0 cjs_area 0.0 cjs_perimeter 0.0 cjs_gate 0.0] $args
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
#   both cascodes boosted by A_b = 16 (booster_gain_hand):
#   r_sink = 1 / (240 uS / 50 + 200 uS / 30) = 87.209 kohm
#   down = 250 k + (1 + 17 x 100 uS x 1.2 x 250 k) x 87.209 k = 44.814 Mohm
#   up = 300 k + (1 + 17 x 100 uS x 1.2 x 300 k) x 750 k = 460.05 Mohm
#   R_o = 40.836 Mohm, gain = 200 uS x 40.836 Mohm = 8167.2
#   swing: low = 0.2 + 2/20 + 0.025 = 0.325 V, high = 1.4 - 0.2 - 2/20 - 0.025 = 1.075 V,
#          so 0.325 V below VCM and 0.425 V above it
#   saturation: tail 0.4 - 2/8 - 0.025 = 0.125, sink and psrc 0.2 - 2/16 - 0.025 = 0.05,
#          input (1.4 - 0.4 - 0.2) - 2/20 - 0.025 = 0.675, so 0.05 V at the sink or
#          psrc, whichever the gm/ID search leaves a rounding lower
#   VSUM = 1.4 - 0.4 - (0.45 + 2/20) = 0.45 V
#   current = 20 uA + 2 x 5 uA = 30 uA
set stage [sizer::stage::read [file join $cases synthetic_stage.tcl]]
dict set stage devices input gm_id 20

test unit_hand {one synthetic unit at tt against the hand calculation} -body {
    set unit [sizer::model::unit $stage tt]
    list [near [dict get $unit g_m] 200e-6] [near [dict get $unit c_i] 41.667e-15 1e-4] \
        [near [sizer::model::output_capacitance $stage [dict get $unit devices] 1] 11.667e-15 1e-4] \
        [near [dict get $unit K_th] 1.7342 1e-4] \
        [near [dict get $unit gain] 8167.214 1e-6] [near [dict get $unit swing] 0.325] \
        [near [dict get $unit current] 30e-6] [near [dict get $unit saturation] 0.05] \
        [expr {[dict get $unit saturation_role] in {sink psrc}}] [near [dict get $unit vsum] 0.45]
} -result {1 1 1 1 1 1 1 1 1 1}

# Without a booster line a cascode is not boosted. The same unit at tt:
#   down = 250 k + (1 + 100 uS x 1.2 x 250 k) x 87.209 k = 2.9535 Mohm
#   up = 300 k + (1 + 100 uS x 1.2 x 300 k) x 750 k = 28.05 Mohm
#   R_o = 2.6721 Mohm, gain = 534.43
test unit_unboosted_hand {a unit without boosters keeps the cascodes' own gain} -body {
    set bare $stage
    dict set bare boosters {}
    set unit [sizer::model::unit $bare tt]
    list [near [dict get $unit gain] 534.4260 1e-6] [dict get $unit devices ncas boost] \
        [dict get $unit devices pcas boost] [dict get $unit boosters]
} -result {1 0.0 0.0 {}}

# One booster on the synthetic laws, per ampere of its tail. Each device of
# the pair and the mirrors carries half of it, and the output's conductance
# is that of the output's mirror and of the turning device.
#   pcas at tt: the NMOS pair at gm/ID 24 gives 12 S/A; the PMOS mirror at
#     gm/ID 24 and L 0.4 (gm/gds 60 x 0.4 = 24) 12 / 24 = 0.5 S/A; the NMOS
#     turning device at gm/ID 10 and L 0.4 (gm/gds 20) 5 / 20 = 0.25 S/A;
#     A_b = 12 / 0.75 = 16
#   ncas at tt: the PMOS pair at 24 gives 12 S/A, the NMOS mirror at 20 and
#     L 0.4 (gm/gds 20) 0.5 S/A, the PMOS turning device at 12 and L 0.4
#     (gm/gds 24) 0.25 S/A; A_b = 16
#   at ss_hot every part keeps the density drawn at tt, so gm/ID falls by
#     sqrt(0.7) in each and gm/gds by 0.9: A_b = 16 x 0.9 = 14.4
#   the pcas booster's pair at tt senses 1.4 - 0.2 = 1.2 V: source at
#     1.2 - (0.4 + 2/24) = 0.71667 V, drains at 1.4 - (0.45 + 2/24) = 0.86667 V,
#     room 0.15 - 2/24 - 0.025 = 0.041667 V; at ss_hot gm/ID 24 sqrt(0.7) =
#     20.0798 and 0.15 - 2/20.0798 - 0.025 = 0.025397 V
test booster_gain_hand {each booster's gain and its pair's room at tt and ss_hot} -body {
    set tt [sizer::model::unit $stage tt]
    set hot [sizer::model::unit $stage ss_hot]
    set pcas [dict get $tt boosters pcas]
    list [near [dict get $pcas gm_per_a] 12.0 1e-6] [near [dict get $pcas gds_per_a] 0.75 1e-6] \
        [near [dict get $pcas gain] 16.0 1e-6] [near [dict get $tt boosters ncas gain] 16.0 1e-6] \
        [near [dict get $hot boosters pcas gain] 14.4 1e-6] [near [dict get $hot boosters ncas gain] 14.4 1e-6] \
        [near [dict get $pcas pair_margin] 0.041667 1e-4] \
        [near [dict get $hot boosters pcas pair_margin] 0.025397 1e-4] \
        [near [dict get $tt devices ncas boost] 16.0 1e-6]
} -result {1 1 1 1 1 1 1 1 1}

# The gain held over the swing. A source whose gm/gds falls as V_DS drops
# under 0.3 V (the synthetic law times min(1, V_DS / 0.3 V)) puts the NMOS
# cascode at 0.45 - 0.28 = 0.17 V at the low end of the swing, at tt:
#   input gm/gds 30 (0.8 V), sink 50 x 2/3 = 33.3 (0.2 V), psrc 60 x 2/3 = 40 (0.2 V)
#   r_sink = 1 / (7.2 uS + 6.667 uS) = 72.115 kohm, r_psrc = 500 kohm
#   the boosters' output devices sit at 0.6 V to 0.75 V, so A_b stays 16
#   centre: ncas 25 (0.45 V), pcas 30 (0.55 V),
#     down = 250 k + (1 + 17 x 30) x 72.115 k = 37.101 Mohm,
#     up = 300 k + (1 + 17 x 36) x 500 k = 306.8 Mohm, gain 6619.68
#   low end: ncas 25 x 0.17 / 0.3 (141.67 kohm, g_m r 1.2 = 17), pcas 30 (0.83 V),
#     down = 141.67 k + (1 + 17 x 17) x 72.115 k = 21.055 Mohm, gain 3940.59
#   high end: ncas 25 (0.73 V), pcas 30 x 0.27 / 0.3 (270 kohm),
#     up = 270 k + (1 + 17 x 32.4) x 500 k = 276.17 Mohm, gain 6541.41
proc sloped {args} {
    global stage
    set value [{*}[dict get $stage source] {*}$args]
    if {[lindex $args 2] eq "gm_gds"} {
        set value [expr {$value * min(1.0, [lindex $args 4] / 0.3)}]
    }
    return $value
}

test gain_over_swing_hand {the gain is the least of the centre and both ends of the swing} -body {
    set one $stage
    dict set one source sloped
    set unit [sizer::model::unit $one tt]
    lassign [dict get $unit gains] centre low high
    list [near $centre 6619.682 1e-6] [near $low 3940.590 1e-6] [near $high 6541.412 1e-6] \
        [near [dict get $unit gain] 3940.590 1e-6]
} -result {1 1 1 1}

# The same laws as an NMOS-input unit at tt, input nfet at gm/ID 20 and L 0.5,
# tail nfet, sink nfet at gm/ID 16 and L 1 carrying I_F, psrc pfet at gm/ID 16
# and L 1 carrying I + I_F (the folding source), cascodes as above:
#   input: ID/W = 6e-4 / (0.5 x 400) = 3 uA/um, W = 3.3333 um, c_i = 16.667 fF,
#          g_m = 200 uS, gm/gds 25
#   both cascodes boosted by A_b = 16, as their boosters sense nodes at the
#   same levels as in the PMOS-input unit:
#   up = 300 k + (1 + 17 x 100 uS x 1.2 x 300 k) / (240 uS / 60 + 200 uS / 25) = 51.383 Mohm
#   down = 250 k + (1 + 17 x 100 uS x 1.2 x 250 k) x 50 / 80 uS = 319.625 Mohm
#   R_o = 44.2669 Mohm, gain = 8853.38
#   K_th = 0.667 (1 + (80 uS + 240 uS) / 200 uS) = 1.7342
#   current: both folding sources, 2 x 15 uA = 30 uA
#   VSUM = tail V_DS + vth + 2 / gm/ID = 0.2 + 0.4 + 0.1 = 0.7 V
test unit_nmos_hand {an NMOS-input synthetic unit at tt against the hand calculation} -body {
    set nmos $stage
    dict set nmos topology nmos_input
    dict set nmos folding psrc
    dict set nmos cascode pcas
    dict set nmos devices input device nfet_01v8_lvt
    dict set nmos devices tail device nfet_01v8_lvt
    dict set nmos devices tail vds 0.2
    set unit [sizer::model::unit $nmos tt]
    list [near [dict get $unit c_i] 16.6667e-15 1e-5] [near [dict get $unit gain] 8853.385 1e-6] \
        [near [dict get $unit K_th] 1.7342 1e-4] [near [dict get $unit current] 30e-6] \
        [near [dict get $unit devices psrc current] 15e-6] [near [dict get $unit devices sink current] 5e-6] \
        [near [dict get $unit vsum] 0.7] [near [dict get $unit branch_current] 5e-6]
} -result {1 1 1 1 1 1 1 1}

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
# and K_th 1.5, C_k 60 fF (no reset switch), C_L 0.5 pF and 40 uV from the next stage:
#   G_tau = (249.696 + 998.784 + 400 + 60) / 249.696 = 6.842240
#   C_L,total = 249.696 (1 - 1/6.842240) + 200 + 500 = 913.203 fF
#   tau = 6.842240 x 913.203 fF / 4 mS = 1.562088 ns
#   hold = 2 kT/C_s (C_f/C_L,total)(G_tau/4) K_th, 76.300 uV
#   sampling = 2 kT G_tau C_f / C_s^2, 119.140 uV
#   total = sqrt(76.300^2 + 119.140^2 + 40^2) = 147.024 uV (141.479 uV without the next stage)
#   error after 20 - 1 ns: 100 exp(-19 / 1.562088) = 5.2190e-4 % (1.4506e-4 % after 21 ns)
#   step of 0.28 V: the pair's current moves by 4 mS x 0.28 / 6.842240 = 163.7 uA, less
#   than the branches' 40 x 5 uA, so no slewing and 1.562088 ns x ln(0.28 / 0.4 mV) = 10.23336 ns
#   the folding node: 40 x 1 mS against 40 x (50 + 50) fF, omega 1e10 rad/s
set made_up [dict create g_m 100e-6 c_i 10e-15 K_th 1.5 gain 5000 swing 0.3 current 30e-6 \
    saturation 0.1 saturation_role tail vsum 0.6 pair_current 10e-6 branch_current 5e-6 \
    devices [dict create \
        ncas [hand_device 1 cdd_w 2.5e-15 gm 1e-3] pcas [hand_device 1 cdd_w 2.5e-15] \
        input [hand_device 1 cdd_w 50e-15] sink [hand_device 1 cdd_w 50e-15]]]

test amplifier_hand {G_tau and tau of the stage at N = 40 against the hand figures} -body {
    set figures [sizer::model::amplifier $stage tt $made_up 40 0]
    list [near [dict get $figures G_tau] 6.842240 1e-6] [near [dict get $figures tau] 1.562088e-9 1e-6]
} -result {1 1}

test noise_total_hand {hold, sampling and next-stage noise summed in power} -body {
    set figures [sizer::model::amplifier $stage tt $made_up 40 0]
    list [near [dict get $figures noise_hold] 76.30044e-6 1e-5] \
        [near [dict get $figures noise_sampling] 119.14044e-6 1e-5] \
        [near [dict get $figures noise] 147.02449e-6 1e-5]
} -result {1 1 1}

test settling_error_dead_time {the error is taken at the hold time less the dead time} -body {
    set figures [sizer::model::amplifier $stage tt $made_up 40 0]
    near [dict get $figures error_pct] 5.218988e-4 1e-5
} -result 1

test amplifier_settle_time_hand {no slewing, so the settling time is tau ln(V_o / error)} -body {
    set figures [sizer::model::amplifier $stage tt $made_up 40 0]
    list [dict get $figures slew_time] [near [dict get $figures settle_time] 10.23336e-9 1e-5] \
        [near [dict get $figures pole] 15.62088 1e-6]
} -result {0.0 1 1}

# The following stage's array follows C_j: 8 x 124.848 fF + 0.5 pF = 1.498784 pF at tt
test load_follows_cj {C_L is load_cj C_j at the corner plus the fixed part} -body {
    set eight $stage
    dict set eight load_cj 8
    list [near [sizer::model::load $eight tt] 1.498784e-12] [near [sizer::model::load $stage tt] 0.5e-12] \
        [near [dict get [sizer::model::amplifier $eight tt $made_up 40 0] C_L] 1.498784e-12]
} -result {1 1 1}

# Slewing, worked by hand: g_m 5 mS, G_tau 7, C_L,total 2 pF, I_F 100 uA, a pair of
# 500 uA, V_o 0.28 V a side and 0.4 mV allowed (0.1% of R = 0.8 V, a side).
#   jump 0.28 / 7 = 40 mV, so the pair moves by 200 uA, twice I_F, and the output slews
#   the pair is linear again at an error of 7 x 100 uA / 5 mS = 0.14 V
#   slewing: (0.28 - 0.14) V x 2 pF / 100 uA = 2.8 ns
#   tau = 2 pF x 7 / 5 mS = 2.8 ns, linear: 2.8 ns x ln(0.14 / 0.4 mV) = 16.40221 ns
#   settled after 19.20221 ns. Without slewing: 2.8 ns x ln(0.28 / 0.4 mV) = 18.34302 ns
set slew {step 0.28 error 0.4e-3 G_tau 7.0 load 2e-12 g_m 5e-3 branch 100e-6 pair 500e-6}

test slewing_hand {the largest step slews, then settles linearly} -body {
    set result [sizer::model::slewing $slew]
    list [near [dict get $result change] 200e-6] [near [dict get $result slew_time] 2.8e-9] \
        [near [dict get $result linear_time] 16.40221e-9 1e-6] [near [dict get $result settle_time] 19.20221e-9 1e-6]
} -result {1 1 1 1}

test slewing_threshold {a branch just below and just above the pair's current change} -body {
    set below [sizer::model::slewing [dict merge $slew {branch 199.8e-6}]]
    set above [sizer::model::slewing [dict merge $slew {branch 200.2e-6}]]
    list [expr {[dict get $below slew_time] > 0}] [dict get $above slew_time] \
        [near [dict get $above settle_time] 18.34302e-9 1e-6]
} -result {1 0.0 1}

test slewing_pair_limit {the change stops at the pair's own current} -body {
    set result [sizer::model::slewing [dict merge $slew {pair 150e-6}]]
    list [near [dict get $result change] 150e-6] [near [dict get $result slew_time] 2.8e-9]
} -result {1 1}

test slewing_missing {slewing without the load is refused} -body {
    fails {sizer::model::slewing [dict remove $slew load]}
} -result {1 {SIZER INPUT}}

test slewing_garbled {a branch current that is not a number is refused} -body {
    fails {sizer::model::slewing [dict merge $slew {branch 100uA}]}
} -result {1 {SIZER INPUT}}

# Folding node of an NMOS-input unit, without junctions: the pair's drain
# 100 fF, the folding source's 50 fF and the cascode's source 30 fF + 20 fF,
# against the PMOS cascode's 2 mS (1 + 0.25): 2.5 mS / 200 fF = 1.25e10
# rad/s. In a PMOS-input unit the NMOS sink and cascode take those places.
set fold_devices [dict create \
    input [hand_device 1 cdd_w 100e-15] \
    psrc [hand_device 1 cdd_w 50e-15] pcas [hand_device 1 cgs 30e-15 csb_w 20e-15 gm 2e-3 gmb_gm 0.25] \
    sink [hand_device 1 cdd_w 80e-15] ncas [hand_device 1 cgs 10e-15 csb_w 10e-15 gm 1e-3]]

test pole_hand {the folding-node pole of each topology} -body {
    set nmos [sizer::model::folding_pole {folding psrc cascode pcas finger_width 5} $fold_devices 1]
    set pmos [sizer::model::folding_pole {folding sink cascode ncas finger_width 5} $fold_devices 1]
    list [near [dict get $nmos omega] 1.25e10] [near [dict get $nmos capacitance] 200e-15] \
        [near [dict get $pmos omega] 5e9]
} -result {1 1 1}

# The same NMOS-input node of N = 8 units with junctions, fingers of 5 um
# and the terms cj_area 1 fF/um2, cj_perimeter 0.03 fF/um and cj_gate
# 0.07 fF/um on every drain, 1.1 fF/um2, 0.03 fF/um and 0.12 fF/um on every
# source. Each device is 1 um a unit, so 8 um in 2 fingers of 4 um: one
# drain strip (1.16 um2, 8.58 um) and two source strips (2.32 um2, 17.16 um).
#   drain junction 1.16 + 0.2574 + 8 x 0.07 = 1.9774 fF
#   source junction 2.552 + 0.5148 + 8 x 0.12 = 4.0268 fF
#   C = 8 x (100 + 50 + 30 + 20) fF + 2 x 1.9774 fF + 4.0268 fF = 1607.9816 fF
#   omega = 8 x 2.5 mS / 1607.9816 fF = 1.243795e10 rad/s
test pole_junctions_hand {the folding-node pole of 8 units with their junctions} -body {
    set terms {cjd_area 1e-15 cjd_perimeter 3e-17 cjd_gate 7e-17 cjs_area 1.1e-15 cjs_perimeter 3e-17 cjs_gate 1.2e-16}
    set devices [dict map {role device} $fold_devices {dict merge $device $terms}]
    set pole [sizer::model::folding_pole {folding psrc cascode pcas finger_width 5} $devices 8]
    list [near [dict get $pole capacitance] 1607.9816e-15] [near [dict get $pole omega] 1.243795e10 1e-6]
} -result {1 1}

# Drain and source of a device drawn for N units of 5 um, in fingers of at
# most 5 um, with the diffusions of xschem's symbols (drain int((nf+1)/2)
# strips, source int((nf+2)/2), each 0.29 um long and counted with its
# whole perimeter). The table's terms are cj_area 1 fF/um2, cj_perimeter
# 0.03 fF/um and cj_gate 0.07 fF/um on the drain, 1.1 fF/um2, 0.03 fF/um
# and 0.12 fF/um on the source, and the device has cdd_w 0.3 fF/um, cdb_w
# 0.1 fF/um and csb_w 0.2 fF/um without junctions.
#   nf = 1, W 5: drain 1.45 um2, 10.58 um: 1.45 + 0.3174 + 0.35 = 2.1174 fF,
#     source the same strip: 1.595 + 0.3174 + 0.6 = 2.5124 fF, C_dd 3.6174 fF
#   nf = 2, W 10: drain 1 strip 1.45 um2, 10.58 um: 1.45 + 0.3174 + 0.7 = 2.4674 fF,
#     source 2 strips 2.9 um2, 21.16 um: 3.19 + 0.6348 + 1.2 = 5.0248 fF
#   nf = 7, W 35: drain and source 4 strips, 5.8 um2, 42.32 um:
#     5.8 + 1.2696 + 2.45 = 9.5196 fF and 6.38 + 1.2696 + 4.2 = 11.8496 fF
#   nf = 8, W 40: drain 4 strips 5.8 + 1.2696 + 2.8 = 9.8696 fF, C_dd 21.8696 fF,
#     C_db 13.8696 fF, source 5 strips 7.25 um2, 52.9 um:
#     7.975 + 1.587 + 4.8 = 14.362 fF, C_sb 22.362 fF
#   N = 1.5, W 7.5: 2 fingers of 3.75 um, drain 1.0875 um2, 8.08 um:
#     1.0875 + 0.2424 + 0.525 = 1.8549 fF
set junction_device [hand_device 5 cdd_w 0.3e-15 cdb_w 0.1e-15 csb_w 0.2e-15 \
    cjd_area 1e-15 cjd_perimeter 3e-17 cjd_gate 7e-17 cjs_area 1.1e-15 cjs_perimeter 3e-17 cjs_gate 1.2e-16]
foreach {N fingers drain source} {
    1 1 2.1174e-15 2.5124e-15
    2 2 2.4674e-15 5.0248e-15
    7 7 9.5196e-15 11.8496e-15
    8 8 9.8696e-15 14.362e-15
    1.5 2 1.8549e-15 -
} {
    test drawn_junctions_$N "the drain and source junctions of $N units, nf = $fingers" -body {
        set drawn [sizer::model::drawn $junction_device $N 5]
        list [dict get $drawn fingers] [near [dict get $drawn drain_junction] $drain] \
            [expr {$source eq "-" || [near [dict get $drawn source_junction] $source]}]
    } -result [list $fingers 1 1]
}

test drawn_capacitances_hand {C_dd, C_db and C_sb of eight units, and C_dd of one} -body {
    set eight [sizer::model::drawn $junction_device 8 5]
    list [near [dict get $eight cdd] 21.8696e-15] [near [dict get $eight cdb] 13.8696e-15] \
        [near [dict get $eight csb] 22.362e-15] \
        [near [dict get [sizer::model::drawn $junction_device 1 5] cdd] 3.6174e-15]
} -result {1 1 1 1}

# Against one finger (nf = 1) of the same finger width, a drawn finger has
# int((nf+1)/2)/nf of its drain area and perimeter and int((nf+2)/2)/nf of
# its source's: 1 and 1, 1/2 and 1, 4/7 and 4/7, 1/2 and 5/8
foreach {fingers drain source} {1 1.0 1.0 2 0.5 1.0 7 0.571429 0.571429 8 0.5 0.625} {
    test diffusion_share_$fingers "the drain and source share of a finger at nf = $fingers" -body {
        set one [sizer::model::diffusions 5 1]
        set many [sizer::model::diffusions [expr {5 * $fingers}] $fingers]
        lmap {key single} $one {format %.6f [expr {[dict get $many $key] / $fingers / $single}]}
    } -result [list [format %.6f $drain] [format %.6f $drain] [format %.6f $source] [format %.6f $source]]
}

test check_drawn_hand {a device with every figure that drawn reads passes its check} -body {
    sizer::model::check_drawn $junction_device
} -result {}

test fingers_edges {the fingers of widths just below, at and above a whole number of fingers} -body {
    lmap width {9.99 10 10.01 0.5} {sizer::model::fingers $width 5}
} -result {2 2 3 1}

foreach {name script} {
    nf_zero {sizer::model::diffusions 10 0}
    nf_fraction {sizer::model::diffusions 10 2.5}
    width_text {sizer::model::diffusions 10um 2}
    no_gate_term {sizer::model::check_drawn [dict remove $junction_device cjd_gate]}
    gate_term_text {sizer::model::check_drawn [dict replace $junction_device cjs_gate 0.1fF]}
    area_negative {sizer::model::check_drawn [dict replace $junction_device cjd_area -1e-15]}
    no_csb {sizer::model::check_drawn [dict remove $junction_device csb_w]}
    csb_nan {sizer::model::check_drawn [dict replace $junction_device csb_w nan]}
    N_zero {sizer::model::drawn $junction_device 0 5}
    N_text {sizer::model::drawn $junction_device eight 5}
    finger_zero {sizer::model::drawn $junction_device 8 0}
    side {sizer::model::junction $junction_device g 1 1 1}
} {
    test drawn_bad_$name "a drawn device from bad input: $name" -body {
        fails $script
    } -result {1 {SIZER INPUT}}
}

# The reset switch of the synthetic nfet with the drain terms above, one
# finger: per um 2 fF + 0.29 fF + 2 x 0.03 fF + 0.07 fF = 2.42 fF/um, and
# 2 x 0.29 um x 0.03 fF/um = 0.0174 fF at the ends of the strip, so a
# switch of 4 um holds 9.6974 fF
proc with_junctions {args} {
    global stage
    set quantity [lindex $args 2]
    set terms {cjd_area 1e-15 cjd_perimeter 3e-17 cjd_gate 7e-17}
    if {[dict exists $terms $quantity]} {
        return [dict get $terms $quantity]
    }
    {*}[dict get $stage source] {*}$args
}

test switch_junction_hand {the reset switch's drain with its junction} -body {
    set one $stage
    dict set one source with_junctions
    set unit [sizer::model::unit $one tt]
    list [near [dict get $unit switch capacitance_w] 2.42e-15] [near [dict get $unit switch capacitance_ends] 0.0174e-15] \
        [near [sizer::model::switch_capacitance $unit 4] 9.6974e-15] [sizer::model::switch_capacitance $unit 0]
} -result {1 1 1 0.0}

# Node voltages: every rail device at its own V_DS, the cascodes to the output
# and the pair between the folding node and the tail
test bias_nmos_hand {V_DS and V_SB of an NMOS-input unit at 1.3 V, at VCM and 0.28 V above} -body {
    set nmos $stage
    dict set nmos topology nmos_input
    dict set nmos devices tail vds 0.2
    dict set nmos devices sink vds 0.2
    dict set nmos devices psrc vds 0.15
    set centre [sizer::model::bias $nmos ss_hot]
    set high [sizer::model::bias $nmos ss_hot 0.28]
    lmap pair [list [dict get $centre input] [dict get $centre pcas] [dict get $centre ncas] \
        [dict get $high pcas] [dict get $high ncas] [dict get $high psrc]] {
        lmap value $pair {format %.3f $value}
    }
} -result {{0.950 0.200} {0.500 0.150} {0.450 0.200} {0.220 0.150} {0.730 0.200} {0.150 0.000}}

test bias_pmos_hand {the PMOS pair sits between the tail and the folding sink} -body {
    lmap value [dict get [sizer::model::bias $stage tt] input] {format %.3f $value}
} -result {0.800 0.400}

test bias_cascode_squeezed {a cascode left under 50 mV at the end of the swing cannot be evaluated} -body {
    fails {sizer::model::bias $stage ss_hot 0.9}
} -result {1 {SIZER RANGE}}

# Reset switch of the synthetic nfet at L 0.5 um, V_GS = VDD, V_DS = 50 mV (triode):
#   tt: ID/W = 6e-4 / (2 x 0.5) x (1.0 x 0.05 - 0.05^2 / 2) = 29.25 uA/um, R W = 1709.40 ohm um
#   ss_hot: kp x 0.7 and VDD 1.3 V, ID/W = 18.375 uA/um, R W = 2721.09 ohm um
#   limit: 23 ns / ln(4 / 1e-4) = 2.170500 ns
#   N = 40, tt: C_0 = 998.784 + 249.696 + 40 x 41.667 + 60 fF = 2975.147 fF, W = 2.34681 um
#   ss_hot: C_0 = 3345.653 fF (high capacitors, C_gg x 1.1), W = 4.20488 um, the wider
test switch_hand {the reset switch per um at two corners} -body {
    set tt [dict get [sizer::model::unit $stage tt] switch]
    set hot [dict get [sizer::model::unit $stage ss_hot] switch]
    list [near [dict get $tt resistance_w] 1709.402 1e-6] [near [dict get $hot resistance_w] 2721.088 1e-6] \
        [near [dict get $tt capacitance_w] 2e-15]
} -result {1 1 1}

proc switch_in_order {order} {
    global stage
    set units {}
    foreach corner $order {
        dict set units $corner [sizer::model::unit $stage $corner]
    }
    set switch [sizer::model::switch_width $stage $units 40]
    list [near [dict get $switch width] 4.204883 1e-5] [dict get $switch corner] \
        [near [dict get $switch tau_limit] 2.170500e-9 1e-6]
}

test switch_width_hand {the widest switch of two corners, in both orders} -body {
    list [switch_in_order {tt ss_hot}] [switch_in_order {ss_hot tt}]
} -result {{1 ss_hot 1} {1 ss_hot 1}}

test switch_width_tt {the width that tt alone needs} -body {
    set switch [sizer::model::switch_width $stage [dict create tt [sizer::model::unit $stage tt]] 40]
    near [dict get $switch width] 2.346806 1e-5
} -result 1

test switch_impossible {a track time shorter than the switch's own R C cannot be met} -body {
    set short $stage
    dict set short track 20e-12
    fails {sizer::model::switch_width $short [dict create tt [sizer::model::unit $short tt]] 40}
} -result {1 {SIZER RANGE}}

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
    set B [expr {$C_f + [sizer::model::load $stage tt]}]
    set c_M [sizer::model::output_capacitance $stage [dict get $unit devices] 1]
    set analytic [expr {sqrt(($A * $B - $C_f * $C_f) / ([dict get $unit c_i] * $c_M))}]
    set result [sizer::size::evaluate $stage]
    set step [expr {log(2.0) / [lindex [dict get $stage grid] 2]}]
    list [expr {abs(log([dict get $result optimum] / $analytic)) <= 0.5 * $step}] \
        [near [dict get $result refined] $analytic 0.01]
} -result {1 1}

cleanupTests
