package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer

set pi [expr {acos(-1.0)}]

proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc fails {script} {
    set status [catch {uplevel 1 $script} message options]
    list $status [dict get $options -errorcode] $message
}

# A network from {builder arguments...} lines, in the order given or reversed
proc build {elements {reversed 0}} {
    if {$reversed} {
        set elements [lreverse $elements]
    }
    set net [sizer::network::create]
    foreach element $elements {
        sizer::network::[lindex $element 0] net {*}[lrange $element 1 end]
    }
    return $net
}

proc degrees {re im} {
    expr {atan2($im, $re) * 180.0 / acos(-1.0)}
}

# RC
#   1 kohm from the drive to out and 1 pF from out to ground, so RC = 1 ns.
#   At omega = 1e9 rad/s, v(out) = 1/(1 + j) = 0.5 - 0.5j, |v| = 0.70711
#   at -45 degrees. The 100 ps edge leaves one exponential of tau = RC
#   after it, and the trapezoidal rule at 20 ps (h/2RC = 0.01) reads tau
#   about 3e-5 high. At the end of the edge v = 1 - (RC/E)(1 - e^(-E/RC))
#   = 1 - 10 x 0.0951626 = 0.048374, and the output settles at 1 V.
set rc {{drive in} {conductance in out 1e-3} {capacitor out 0 1e-12}}

test rc_ac_hand {RC at 1e9 rad/s: 0.5 - 0.5j, 0.70711 at -45 degrees} -body {
    lassign [dict get [sizer::network::ac [build $rc] 1e9] out] re im
    list [near $re 0.5 1e-12] [near $im -0.5 1e-12] [near [expr {hypot($re, $im)}] 0.707107 1e-6] \
        [near [degrees $re $im] -45.0 1e-9] [dict get [sizer::network::ac [build $rc] 1e9] in]
} -result {1 1 1 1 {1.0 0.0}}

test rc_step_tau {RC step: the fitted tau is RC within 0.5%, the edge and the final value} -body {
    set samples [sizer::network::step [build $rc] out]
    list [near [sizer::network::fit $samples] 1e-9 0.005] [near [lindex $samples 5 0] 100e-12 1e-9] \
        [near [lindex $samples 5 1] 0.048374 1e-3] [near [lindex $samples end 1] 1.0 1e-9] \
        [llength $samples] [near [lindex $samples end 0] 80e-9 1e-9]
} -result {1 1 1 1 4001 1}

# A node without capacitance: 1 kohm from the drive to mid, 1 kohm on to
# out and 1 pF at out, so tau = 2 ns and mid is the mean of in and out at
# every step
test algebraic_node_step {a node held by conductances alone follows at every step} -body {
    set net [build {{drive in} {conductance in mid 1e-3} {conductance mid out 1e-3} {capacitor out 0 1e-12}}]
    set out [sizer::network::step $net out]
    set mid [sizer::network::step $net mid]
    set worst 0.0
    foreach o $out m $mid {
        set time [lindex $o 0]
        set u [expr {min($time / 100e-12, 1.0)}]
        set worst [expr {max($worst, abs([lindex $m 1] - 0.5 * ($u + [lindex $o 1])))}]
    }
    list [near [sizer::network::fit $out] 2e-9 0.005] [expr {$worst < 1e-12}]
} -result {1 1}

# A fast node: 100 ohm from the drive to x (1 fF), 1 kohm on to out (1 pF).
#   x's own time constant, 1 fF / 11 mS = 0.09 ps, is far under the 20 ps
#   step, and the slow pole is C_out (R_1 + R_2) = 1.1 ns (x adds about 1e-4).
#   x must rise without alternating from step to step after the edge.
test fast_node_step {a node far faster than the step follows without ringing} -body {
    set net [build {{drive in} {conductance in x 10e-3} {capacitor x 0 1e-15} {conductance x out 1e-3}
        {capacitor out 0 1e-12}}]
    set x [lrange [sizer::network::step $net x] 5 200]
    set falls 0
    foreach earlier [lrange $x 0 end-1] later [lrange $x 1 end] {
        if {[lindex $later 1] < [lindex $earlier 1]} {
            incr falls
        }
    }
    list [near [sizer::network::fit [sizer::network::step $net out]] 1.1e-9 0.005] $falls
} -result {1 0}

# Integrator in unity feedback through a second pole
#   out: C1 = 1 pF, fed gm (v(in) - v(fb)) with gm = 1 mS, so w_u = 1e9 rad/s
#   fb:  a buffer g2 v(out) into g2 and C2 = 1 pF, a pole at p2 = g2/C2
#   T(s) = (w_u/s) / (1 + s/p2), and the closed loop from in to fb has
#   w_0 = sqrt(w_u p2) and zeta = sqrt(p2/w_u)/2, so p2 = 4 zeta^2 w_u.
#   |T| = 1 at w_c = w_0 sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), with a margin
#   of atan(p2/w_c) = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
#   zeta 0.5: g2 = 1 mS, w_0 = 1e9, w_c = 0.786151e9 (125.12 MHz), 51.827 degrees
#   zeta 1.5: g2 = 9 mS, w_0 = 3e9, w_c = 3e9 x 0.331319 = 0.993957e9
#             (158.19 MHz), 83.698 degrees
proc integrator {zeta} {
    set g2 [expr {4.0 * $zeta * $zeta * 1e-3}]
    build [list {drive in} {transconductance 0 out in fb 1e-3 main} {capacitor out 0 1e-12} \
        [list transconductance 0 fb out 0 $g2] [list conductance fb 0 $g2] {capacitor fb 0 1e-12}]
}

proc closed_form {zeta} {
    global pi
    set root [expr {sqrt(sqrt(1.0 + 4.0 * $zeta ** 4) - 2.0 * $zeta ** 2)}]
    list [expr {2.0 * $zeta * 1e9 * $root / (2.0 * $pi)}] [expr {atan(2.0 * $zeta / $root) * 180.0 / $pi}]
}

foreach {zeta hertz degrees} {0.5 125.12e6 51.827 1.5 158.19e6 83.698} {
    test integrator_margin_$zeta "zeta $zeta: margin and crossing against the closed form" -body {
        set margin [sizer::network::margin [integrator $zeta] main]
        lassign [closed_form $zeta] expected_hertz expected_degrees
        list [expr {abs([dict get $margin phase_margin_deg] - $expected_degrees) < 0.01}] \
            [near [dict get $margin crossing_hz] $expected_hertz 1e-4] \
            [near $expected_hertz $hertz 1e-4] [expr {abs($expected_degrees - $degrees) < 0.001}] \
            [dict get $margin crossings]
    } -result {1 1 1 1 1}
}

# The overdamped closed loop, zeta 1.5, step at fb
#   poles -w_0 (zeta -/+ sqrt(zeta^2 - 1)) = -1.145898e9 and -7.854102e9,
#   tau_1 = 0.872678 ns and tau_2 = 0.127322 ns. For a step the error is
#   (s2 e^(s1 t) - s1 e^(s2 t)) / (s2 - s1) = 1.170820 e^(-t/tau_1) - 0.170820 e^(-t/tau_2).
#   After the 100 ps edge each term is scaled by (e^(E/tau) - 1)/(E/tau):
#   1.059548 and 1.519342, so 1.240540 e^(-t/tau_1) - 0.259535 e^(-t/tau_2).
#   The window runs from 10% of the step at tau_1 ln(12.4054) = 2.198 ns to
#   0.1% at tau_1 ln(1240.54) = 6.216 ns. At its start the second term is
#   0.2595 e^(-17.26) = 8e-9, 8e-8 of the error, so over the whole window
#   ln(error) falls with slope -1/tau_1 and the fitted tau is 0.872678 ns.
test overdamped_step_tau {zeta 1.5: the fitted tau is the slow pole's 0.872678 ns within 1%} -body {
    near [sizer::network::fit [sizer::network::step [integrator 1.5] fb]] 0.872678e-9 0.01
} -result 1

# Switched-capacitor amplifier reduced to one pole
#   C_s 1 pF from the drive to sum, C_f 0.25 pF from sum to out, C_i 0.1 pF
#   at sum, g_m 6 mS drawing g_m v(sum) out of out, C_L 1.5 pF at out.
#   G_tau = (1 + 0.25 + 0.1)/0.25 = 5.4
#   tau = (C_f (1 - 1/G_tau) + C_L) G_tau / g_m = (0.203704 + 1.5) pF x 5.4 / 6 mS = 1.533333 ns
#   The output settles at -C_s/C_f = -4 V.
set amplifier {{drive in} {capacitor in sum 1e-12} {capacitor sum out 0.25e-12} {capacitor sum 0 0.1e-12}
    {transconductance out 0 sum 0 6e-3 main} {capacitor out 0 1.5e-12}}

test amplifier_step_tau {one-pole SC amplifier: the fitted tau is the note's 1.5333 ns within 0.5%} -body {
    set samples [sizer::network::step [build $amplifier] out]
    list [near [sizer::network::fit $samples] 1.533333e-9 0.005] [near [lindex $samples end 1] -4.0 1e-9]
} -result {1 1}

# kT/C
#   10 kohm and 1 pF at out with 4kT/R of current noise, T = 300 K:
#   kT/C = 1.380649e-23 x 300 / 1e-12 = 4.141947e-9 V^2. The pole sits at
#   15.92 MHz, so the default band of 1 kHz to 10 GHz leaves out
#   (2/pi) (15.92 MHz / 10 GHz) = 0.10% above and 0.004% below.
test noise_kt_c {R with C to ground: kT/C within 1%} -body {
    set four_kt [expr {4.0 * 1.380649e-23 * 300.0}]
    set net [build [list {conductance out 0 1e-4} {capacitor out 0 1e-12} [list noise_source out 0 [expr {$four_kt * 1e-4}]]]]
    near [sizer::network::noise $net out] 4.141947e-9 0.01
} -result 1

# A source of S = 1e-24 A^2/Hz into out of the integrator's loop
#   With u = 0, C1 s v(out) = i - gm v(fb) and v(fb) = v(out) p2/(s + p2), so
#   v(fb) = (p2/C1) i / (s^2 + 2 zeta w_0 s + w_0^2). The integral of
#   1/|w_0^2 - w^2 + j 2 zeta w_0 w|^2 over w from 0 to infinity is
#   pi/(4 zeta w_0^3), and df = dw/(2 pi), so the power is
#   S (p2/C1)^2 / (8 zeta w_0^3). With p2 = 2 zeta w_0 and w_0 = 2 zeta w_u
#   that is S / (4 w_u C1^2) = 1e-24 / (4e9 x 1e-24) = 2.5e-10 V^2 at any
#   zeta. At zeta 0.1 the peak is 20% of w_0 wide, which the 20 points a
#   decade just resolve. The band of 1 Hz to 1 THz holds all but a few
#   parts in 1e6 of it.
foreach zeta {0.5 0.1} {
    test noise_resonance_$zeta "a source inside the loop of zeta $zeta: 2.5e-10 V^2 at fb within 1%" -body {
        set net [integrator $zeta]
        sizer::network::noise_source net out 0 1e-24
        near [sizer::network::noise $net fb 1.0 1e12] 2.5e-10 0.01
    } -result 1
}

# Sign of the loop gain
#   x: 1 mS and 1 pF. A gm of 2 mS that pushes current into x when v(x)
#   rises is positive feedback, T(0) = -2; pulling it out is negative, +2.
test loop_gain_sign {positive feedback reads T < 0 at DC, negative feedback T > 0} -body {
    set positive [build {{conductance x 0 1e-3} {capacitor x 0 1e-12} {transconductance 0 x x 0 2e-3 loop}}]
    set negative [build {{conductance x 0 1e-3} {capacitor x 0 1e-12} {transconductance x 0 x 0 2e-3 loop}}]
    list [sizer::network::loop_gain $positive loop 0] [sizer::network::loop_gain $negative loop 0]
} -result {{-2.0 0.0} {2.0 0.0}}

#   x and y: 1 mS and 1 pF each. 1 mS (v(x) - v(y)) out of x and the same
#   into y, one member written with the pair reversed: the test voltage
#   drives -1 V at x and +1 V at y, so T(0) = -(-1 - 1) = 2.
test loop_gain_reversed_pair {a member controlled by the pair reversed counts with its sign turned} -body {
    set two [build {{conductance x 0 1e-3} {capacitor x 0 1e-12} {conductance y 0 1e-3} {capacitor y 0 1e-12}
        {transconductance x 0 x y 1e-3 loop} {transconductance 0 y x y 1e-3 loop}}]
    set three [build {{conductance x 0 1e-3} {capacitor x 0 1e-12} {conductance y 0 1e-3} {capacitor y 0 1e-12}
        {transconductance x 0 x y 1e-3 loop} {transconductance y 0 y x 1e-3 loop}}]
    lassign [sizer::network::loop_gain $two loop 1e9] re_two im_two
    lassign [sizer::network::loop_gain $three loop 1e9] re_three im_three
    list [sizer::network::loop_gain $two loop 0] [sizer::network::loop_gain $three loop 0] \
        [near $re_three $re_two 1e-12] [near $im_three $im_two 1e-12]
} -result {{2.0 0.0} {2.0 0.0} 1 1}

# Margin over several crossings
#   An outer loop gm_o (v(in) - v(d)) into a (1 pF, 1 uS), w_u = 2 pi 100 MHz,
#   through an inner gm-C loop of w_0 and zeta (b an integrator of w_i,
#   c a buffered pole p2 = 2 zeta w_0, w_i p2 = w_0^2) to a summing node d
#   of 1 mS, whose pole is 20 w_u:
#   peak:  d takes v(c), T = w_u/(s + 1e6) x w_0^2/(s^2 + p2 s + w_0^2). With
#          w_0 = 3 w_u and zeta = 0.05 |T(w_0)| = (1/3)/(2 zeta) = 3.3, so |T|
#          falls through 1 near w_u (about 84 degrees), rises again below
#          w_0 and falls once more above it, where the inner pair lags by more
#          than 90 degrees and the margin is about -77 degrees: worst last.
#   notch: d takes v(a) - (p2/w_i) v(b) + (p2/w_0)^2 v(c), the notch
#          (s^2 + w_0^2)/(s^2 + p2 s + w_0^2). With w_0 = w_u/2 and zeta = 0.1,
#          |T| dips through 1 just below w_0, where the notch lags by
#          acos(|N|) = acos(0.47) = 62 degrees (about 27 degrees left), comes
#          back above w_0 with a lead, and falls through 1 near w_u with
#          about 95 degrees: worst first.
# The reference reads loop_gain at 400 points a decade and takes each
# crossing by linear interpolation, apart from margin's own search.
proc crossing_network {kind w0_ratio zeta} {
    set w_u [expr {2.0 * acos(-1.0) * 100e6}]
    set w_0 [expr {$w0_ratio * $w_u}]
    set p2 [expr {2.0 * $zeta * $w_0}]
    set w_i [expr {$w_0 * $w_0 / $p2}]
    set elements [list {drive in} \
        [list transconductance 0 a in d [expr {$w_u * 1e-12}] outer] {capacitor a 0 1e-12} {conductance a 0 1e-6} \
        [list transconductance 0 b a c [expr {$w_i * 1e-12}] inner] {capacitor b 0 1e-12} \
        [list transconductance 0 c b 0 [expr {$p2 * 1e-12}]] [list conductance c 0 [expr {$p2 * 1e-12}]] \
        {capacitor c 0 1e-12} {conductance d 0 1e-3} [list capacitor d 0 [expr {1e-3 / (20.0 * $w_u)}]]]
    if {$kind eq "notch"} {
        lappend elements {transconductance 0 d a 0 1e-3} \
            [list transconductance 0 d b 0 [expr {-$p2 / $w_i * 1e-3}]] \
            [list transconductance 0 d c 0 [expr {($p2 / $w_0) ** 2 * 1e-3}]]
    } else {
        lappend elements {transconductance 0 d c 0 1e-3}
    }
    return $elements
}

proc scanned {net group} {
    global pi
    set result {}
    set previous {}
    for {set k 0} {$k <= 4400} {incr k} {
        set hertz [expr {10.0 ** ($k / 400.0)}]
        lassign [sizer::network::loop_gain $net $group [expr {2.0 * $pi * $hertz}]] re im
        set magnitude [expr {log(hypot($re, $im))}]
        set phase [degrees $re $im]
        if {$previous eq ""} {
            set unwrapped [expr {$phase > 90.0 ? $phase - 360.0 : $phase}]
        } else {
            lassign $previous last_hertz last_magnitude last_phase last_unwrapped
            set change [expr {fmod($phase - $last_phase + 540.0, 360.0) - 180.0}]
            set unwrapped [expr {$last_unwrapped + $change}]
            if {($last_magnitude >= 0) != ($magnitude >= 0)} {
                set part [expr {$last_magnitude / ($last_magnitude - $magnitude)}]
                lappend result [list [expr {$last_hertz * ($hertz / $last_hertz) ** $part}] \
                    [expr {180.0 + $last_unwrapped + $part * $change}]]
            }
        }
        set previous [list $hertz $magnitude $phase $unwrapped]
    }
    return $result
}

proc agrees {margin reference} {
    if {[llength [dict get $margin margins]] != [llength $reference]} {
        return 0
    }
    foreach found [dict get $margin margins] expected $reference {
        if {![near [lindex $found 0] [lindex $expected 0] 1e-3] || abs([lindex $found 1] - [lindex $expected 1]) > 0.1} {
            return 0
        }
    }
    return 1
}

foreach {kind ratio zeta worst} {peak 3.0 0.05 2 notch 0.5 0.1 0} {
    test margin_worst_$kind "three crossings ($kind): the worst is picked, in both orders of the elements" -body {
        set elements [crossing_network $kind $ratio $zeta]
        set forward [sizer::network::margin [build $elements] outer]
        set backward [sizer::network::margin [build $elements 1] outer]
        set reference [scanned [build $elements] outer]
        set least [lindex [lsort -real -index 1 $reference] 0]
        list [dict get $forward crossings] [agrees $forward $reference] [agrees $backward $reference] \
            [expr {[lindex $reference $worst] eq $least}] \
            [expr {abs([dict get $forward phase_margin_deg] - [lindex $least 1]) < 0.1}] \
            [near [dict get $forward crossing_hz] [lindex $least 0] 1e-3] \
            [expr {[dict get $backward phase_margin_deg] == [dict get $forward phase_margin_deg]}]
    } -result {3 1 1 1 1 1 1}
}

# A positive-feedback loop: T = -10/(1 + s/p) with p = 1e9 rad/s (x of
# 1 mS and 1 pF, 10 mS pushed into it) crosses 1 at p sqrt(99), where the
# pole lags by atan(sqrt(99)) = 84.26 degrees. From -180 degrees at DC
# that leaves a margin of -84.26 degrees.
test margin_positive_feedback {a positive-feedback loop reads a negative margin} -body {
    set net [build {{conductance x 0 1e-3} {capacitor x 0 1e-12} {transconductance 0 x x 0 10e-3 loop}}]
    set margin [sizer::network::margin $net loop]
    list [expr {abs([dict get $margin phase_margin_deg] + 84.2608) < 0.001}] \
        [near [dict get $margin crossing_hz] [expr {1e9 * sqrt(99.0) / (2.0 * $pi)}] 1e-6]
} -result {1 1}

test margin_band {the band is FMIN FMAX; dc_gain is |T| at FMIN} -body {
    set margin [sizer::network::margin [integrator 0.5] main 1e6 1e10]
    list [near [dict get $margin dc_gain] [expr {1e9 / (2.0 * $pi * 1e6)}] 1e-3] [dict get $margin crossings]
} -result {1 1}

# A hold-phase half circuit of ten unknown nodes (sum, fold, the PMOS
# cascode's gate pg and its booster's nodes m1 and m2, out, the sink's
# drain sd, the NMOS cascode's gate ng and its booster's nodes n1 and n2),
# with the input pair, each booster's pair and the drive as loops. The
# margins are checked loosely, and the times are printed for doc/sizer.rst.
set half_circuit {
    {drive in}
    {capacitor in sum 1.0e-12} {capacitor sum out 0.25e-12} {capacitor sum 0 0.15e-12}
    {transconductance fold 0 sum 0 6e-3 main} {capacitor fold 0 0.8e-12} {conductance fold 0 0.2e-3}
    {transconductance fold out fold pg 4e-3} {conductance fold out 0.1e-3}
    {capacitor pg fold 0.15e-12} {capacitor pg 0 0.6e-12}
    {transconductance m1 0 fold 0 0.4e-3 pboost} {conductance m1 0 0.4e-3} {capacitor m1 0 0.03e-12}
    {transconductance 0 m2 m1 0 0.4e-3} {conductance m2 0 0.4e-3} {capacitor m2 0 0.03e-12}
    {transconductance 0 pg m2 0 0.4e-3} {conductance pg 0 4e-6}
    {capacitor out 0 1.6e-12}
    {transconductance out sd ng sd 3e-3} {conductance out sd 0.1e-3}
    {capacitor sd 0 0.3e-12} {conductance sd 0 0.05e-3}
    {capacitor ng sd 0.1e-12} {capacitor ng 0 0.5e-12}
    {transconductance 0 n1 sd 0 0.3e-3 nboost} {conductance n1 0 0.3e-3} {capacitor n1 0 0.03e-12}
    {transconductance n2 0 n1 0 0.3e-3} {conductance n2 0 0.3e-3} {capacitor n2 0 0.03e-12}
    {transconductance 0 ng n2 0 0.3e-3} {conductance ng 0 4e-6}
    {noise_source fold 0 1e-24} {noise_source pg 0 1e-24} {noise_source out 0 1e-24}
}

test half_circuit_times {ten nodes: three margins, the step's fit and the noise, timed} -body {
    set net [build $half_circuit]
    set results {}
    set times {}
    foreach group {main pboost nboost} {
        set margin [sizer::network::margin $net $group]
        lappend results [expr {[dict get $margin crossings] == 1 && [dict get $margin phase_margin_deg] > 60}]
        lappend times "margin $group [lindex [time {sizer::network::margin $net $group} 20] 0] us"
    }
    set step_time [lindex [time {set samples [sizer::network::step $net out]} 1] 0]
    lappend times "step [expr {$step_time / 1e3}] ms"
    lappend results [expr {[sizer::network::fit $samples] > 0}]
    set noise_time [lindex [time {set power [sizer::network::noise $net out]} 1] 0]
    lappend times "noise [expr {$noise_time / 1e3}] ms"
    lappend results [expr {$power > 0}]
    set unknowns [expr {[llength [dict get $net nodes]] - [llength [dict get $net driven]]}]
    puts "half circuit of $unknowns nodes and the drive: [join $times {, }]"
    set results
} -result {1 1 1 1 1}

# Bad input

test bad_number {a value that is not a number is refused by name} -body {
    set net [sizer::network::create]
    list [fails {sizer::network::capacitor net a 0 1p}] [fails {sizer::network::conductance net a 0 nan}] \
        [fails {sizer::network::transconductance net a 0 b 0 1e-3x}]
} -result {{1 {SIZER INPUT} {the capacitor between a and 0 is not a number: '1p'}} {1 {SIZER INPUT} {the conductance between a and 0 is not a number: 'nan'}} {1 {SIZER INPUT} {the transconductance from a to 0 is not a number: '1e-3x'}}}

test negative_capacitor {a capacitor of zero is taken, one just below zero is refused} -body {
    set net [sizer::network::create]
    sizer::network::capacitor net a 0 0
    list [llength [dict get $net capacitors]] [fails {sizer::network::capacitor net a 0 -1e-18}] \
        [fails {sizer::network::noise_source net a 0 -1e-30}]
} -result {1 {1 {SIZER INPUT} {the capacitor between a and 0 must be at least zero, not -1e-18}} {1 {SIZER INPUT} {the noise source between a and 0 must be at least zero, not -1e-30}}}

test bad_builder {no network, a node name with a space, a node to itself, ground driven} -body {
    set net [sizer::network::create]
    list [lindex [fails {sizer::network::capacitor missing a 0 1e-12}] 2] \
        [lindex [fails {sizer::network::capacitor net {a b} 0 1e-12}] 2] \
        [lindex [fails {sizer::network::conductance net a a 1e-3}] 2] \
        [lindex [fails {sizer::network::drive net 0}] 2]
} -result {{capacitor: 'missing' holds no network (sizer::network::create makes one)} {capacitor: 'a b' is not a node name} {a conductance from a to itself} {ground cannot be driven}}

test unknown_group {a group that no transconductance belongs to} -body {
    fails {sizer::network::margin [integrator 0.5] boost}
} -result {1 {SIZER INPUT} {no transconductance of group 'boost' in the network}}

test two_control_pairs {a group whose members sense two control pairs is refused} -body {
    set net [integrator 0.5]
    sizer::network::transconductance net 0 fb out fb 1e-3 main
    fails {sizer::network::loop_gain $net main 1e9}
} -result {1 {SIZER INPUT} {group 'main' has transconductances controlled by in, fb and by out, fb; a group is opened at one control pair}}

test floating_node {a node with no capacitance or conductance to ground is named} -body {
    set net [build {{drive in} {conductance in out 1e-3} {capacitor out 0 1e-12} {capacitor x y 1e-12}
        {transconductance 0 out x 0 1e-3}}]
    list [fails {sizer::network::ac $net 1e9}] [lindex [fails {sizer::network::step $net out}] 0]
} -result {{1 {SIZER RANGE} {no path of capacitance or conductance from x, y to ground or a driven node}} 1}

test singular_at_dc {a node held by capacitors alone cannot be solved at 0 Hz} -body {
    fails {sizer::network::ac [build $amplifier] 0}
} -result {1 {SIZER RANGE} {the network is singular at 0 Hz, at node sum}}

test no_crossing {a loop of flat gain 10 has no crossing; one of 0.5 is below 1} -body {
    set above [build {{conductance x 0 1e-3} {transconductance x 0 x 0 10e-3 loop}}]
    set below [build {{conductance x 0 1e-3} {transconductance x 0 x 0 0.5e-3 loop}}]
    list [fails {sizer::network::margin $above loop}] [fails {sizer::network::margin $below loop}]
} -result {{1 {SIZER RANGE} {the loop gain of group 'loop' stays above 1 from 1 Hz to 1e+11 Hz (10 there): no crossing}} {1 {SIZER RANGE} {the loop gain of group 'loop' is 0.5 at 1 Hz, below 1, so it has no crossing}}}

test bad_analysis_input {an unknown node, a bad band, a bad step option, garbled samples, no noise source} -body {
    set net [build $rc]
    list [lindex [fails {sizer::network::step $net nowhere}] 2] \
        [lindex [fails {sizer::network::margin [integrator 0.5] main 1e9 1e6}] 2] \
        [lindex [fails {sizer::network::step $net out -stop 80n}] 2] \
        [lindex [fails {sizer::network::step $net out -width 1e-9}] 2] \
        [lindex [fails {sizer::network::fit {{0 0} {1e-9 x}}}] 2] \
        [lindex [fails {sizer::network::noise $net out}] 2] \
        [lindex [fails {sizer::network::ac $net -1}] 2]
} -result {{OUTPUT: no node 'nowhere' in the network} {the band needs 0 < FMIN < FMAX, not 1e+09 to 1e+06 Hz} {-stop is not a number: '80n'} {unknown step option '-width' (-edge, -stop or -step)} {a sample is a time and a value, not '1e-9 x'} {the network has no noise source} {OMEGA must be at least zero, not -1}}

test unsettled_fit {a record too short for the fit fails as a range error} -body {
    lrange [fails {sizer::network::fit [sizer::network::step [build $rc] out -stop 4e-9]}] 0 1
} -result {1 {SIZER RANGE}}

cleanupTests
