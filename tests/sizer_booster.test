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
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

# The synthetic stage with boosters of its own set in the dict, whatever
# booster lines the case file has, so that these hand cases do not move
# with it. Square-law parts: vgs = vth + 2/gm_id, vdsat = 2/gm_id,
# gm/gds = intrinsic L (nfet vth 0.4, intrinsic 50; pfet vth 0.45,
# intrinsic 60).
set base [sizer::stage::read [file join $cases synthetic_stage.tcl]]
proc boosted {stage} {
    dict set stage boosters {}
    dict set stage boosters pcas [dict create kind symmetrical polarity n placement 1.0 cc 0.0 \
        pair {device nfet_01v8_lvt gm_id 20 length 0.5} mirror {device pfet_01v8_lvt gm_id 20 length 0.5} \
        turn {device nfet_01v8_lvt gm_id 20 length 0.5} tail {device nfet_01v8_lvt gm_id 10 length 1}]
    return $stage
}
set stage [boosted $base]

# The PMOS cascode's booster at tt (VDD 1.4 V, psrc V_DS 0.2 V, headroom
# 25 mV, pcas pfet at gm/ID 20):
#   sensed node 1.2 V; pair V_GS 0.4 + 0.1 = 0.5 V, so its source is at 0.7 V
#   mirror diode V_SG 0.45 + 0.1 = 0.55 V, so the pair's drains are at 0.85 V
#   pair margin 0.85 - 0.7 - 0.1 - 0.025 = 0.025 V
#   tail margin 0.7 - 2/10 - 0.025 = 0.475 V
#   cascode gate 1.2 - 0.55 = 0.65 V; range 0.1 + 0.025 = 0.125 V to
#   1.4 - 0.1 - 0.025 = 1.275 V, so the range margin is 0.525 V
#   per ampere of tail: g_m 20 x 0.5 = 10 S; g_ds of the mirror's output
#   10 / (60 x 0.5) = 0.33333 S and of the turning mirror's 10 / (50 x 0.5) = 0.4 S
#   A_b = 10 / 0.73333 = 13.6364
test booster_hand {the PMOS cascode's booster at tt against the hand figures} -body {
    set unit [sizer::model::unit $stage tt]
    set booster [dict get $unit boosters pcas]
    list [near [dict get $booster pair_margin] 0.025] [near [dict get $booster tail_margin] 0.475] \
        [near [dict get $booster range_margin] 0.525] [near [dict get $booster gm_per_a] 10.0] \
        [near [dict get $booster gain] 13.63636 1e-5] [near [dict get $unit devices pcas boost] 13.63636 1e-5]
} -result {1 1 1 1 1 1}

# A mirror 10 mV of V_SG deeper (gm/ID 2 / 0.11 = 18.1818) takes the pair
# 10 mV short: margin 0.025 - 0.010 = 0.015 V; at gm/ID 2 / 0.135 the
# margin is -0.010 V, so the pair is out of saturation by the headroom's count
test booster_pair_short {the pair's margin follows the mirror's V_SG, past zero} -body {
    set deeper $stage
    dict set deeper boosters pcas mirror gm_id [expr {2.0 / 0.11}]
    set short $stage
    dict set short boosters pcas mirror gm_id [expr {2.0 / 0.135}]
    list [near [dict get [sizer::model::unit $deeper tt] boosters pcas pair_margin] 0.015 1e-6] \
        [near [dict get [sizer::model::unit $short tt] boosters pcas pair_margin] -0.010 1e-6]
} -result {1 1}

# A PMOS pair senses a node near VSS in its own frame: the NMOS cascode's
# booster sensing the sink's drain at 0.2 V with a pfet pair at gm/ID 20
# (V_SG 0.55 V, source 0.75 V) on nfet mirrors at gm/ID 20 (V_GS 0.5 V):
#   pair margin 0.75 - 0.5 - 0.1 - 0.025 = 0.125 V
test booster_frame {a PMOS pair's margin worked in VDD's frame} -body {
    set both $stage
    dict set both boosters ncas [dict create kind symmetrical polarity p placement 1.0 cc 0.0 \
        pair {device pfet_01v8_lvt gm_id 20 length 0.5} mirror {device nfet_01v8_lvt gm_id 20 length 0.5} \
        turn {device pfet_01v8_lvt gm_id 20 length 0.5} tail {device pfet_01v8_lvt gm_id 10 length 1}]
    near [dict get [sizer::model::unit $both tt] boosters ncas pair_margin] 0.125
} -result 1

# Tail current a unit: target 2 placement / tau, I = target (C_gate + cc)
# / (g_m per A - target C_drain per A). tt: 2e9 rad/s, 2e9 x 1e-15 / (10 -
# 2e9 x 1e-14) = 2.000004e-7 A; ss_hot: 1e9, 1e9 x 3e-15 / (8 - 1e-5) =
# 3.7500047e-7 A, the greater.
set design {tt {tau 1e-9 gm_per_a 10 c_gate 1e-15 c_drain_per_a 1e-14}
    ss_hot {tau 2e-9 gm_per_a 8 c_gate 3e-15 c_drain_per_a 1e-14}}
test tail_current_hand {the booster's tail is the greatest corner's need, in both orders} -body {
    set forward [sizer::booster::tail_current 1.0 0.0 $design]
    set reversed [sizer::booster::tail_current 1.0 0.0 [dict create ss_hot [dict get $design ss_hot] tt [dict get $design tt]]]
    list [near [dict get $forward current] 3.7500047e-7 1e-6] [dict get $forward corner] \
        [near [dict get $reversed current] 3.7500047e-7 1e-6] [dict get $reversed corner]
} -result {1 ss_hot 1 ss_hot}

# cc adds to the gate: at ss_hot (3e-15 + 1e-15) 1e9 / (8 - 1e-5) = 5.0000063e-7 A
test tail_current_cc {a capacitor at the output raises the tail} -body {
    near [dict get [sizer::booster::tail_current 1.0 1e-15 $design] current] 5.0000063e-7 1e-6
} -result 1

test tail_current_unreachable {a booster whose drains outgrow its g_m, just past and just inside} -body {
    set past [dict create tt {tau 1e-9 gm_per_a 10 c_gate 1e-15 c_drain_per_a 5.01e-9}]
    set inside [dict create tt {tau 1e-9 gm_per_a 10 c_gate 1e-15 c_drain_per_a 4.99e-9}]
    list [lrange [fails {sizer::booster::tail_current 1.0 0.0 $past}] 0 1] \
        [expr {[dict get [sizer::booster::tail_current 1.0 0.0 $inside] current] > 0}]
} -result {{1 {SIZER RANGE}} 1}

test tail_current_garbled {a missing or garbled figure is refused} -body {
    list [lrange [fails {sizer::booster::tail_current 1.0 0.0 {tt {tau 1e-9 gm_per_a 10}}}] 0 1] \
        [lrange [fails {sizer::booster::tail_current 1.0 0.0 {tt {tau x gm_per_a 10 c_gate 1e-15}}}] 0 1]
} -result {{1 {SIZER INPUT}} {1 {SIZER INPUT}}}

# The transfer at a constant resistance is a line, V_id = V_od / (g_m R).
# With g_m R = 1000 and G_tau = 6 each segment's slope is 1 / (1 + 6/1000),
# an error of 100 (1/1.006 - 1) = -0.596421 %, and the effective gain is
# 6 x 0.994036 / 0.005964 = 1000.
test gain_line_hand {a constant gain gives the hand slope error and itself as effective gain} -body {
    set pairs [list -0.285 1000.0 0.0 1000.0 0.285 1000.0]
    set points [sizer::gain::transfer 1.0 $pairs]
    set reduced [transfer::reduce $points 6.0]
    list [near [dict get $reduced gain_error_pct] -0.596421 1e-5] \
        [near [transfer::effective_gain [dict get $reduced slope] 6.0] 1000.0 1e-6] [llength $points]
} -result {1 1 115}

# ln R is linear between the shifts: halfway between 100 and 400 ohm is 200
test gain_interpolate_hand {the resistance between two shifts, and past the last} -body {
    set pairs {0.0 100.0 0.02 400.0}
    list [near [sizer::gain::interpolate $pairs 0.01] 200.0] [near [sizer::gain::interpolate $pairs 0.02] 400.0] \
        [lrange [fails {sizer::gain::interpolate $pairs 0.03}] 0 1]
} -result {1 1 {1 {SIZER RANGE}}}

# A gain that falls towards one end bends the high segment most: the ends
# at 500 and the centre at 5000 give the worst error in an end segment
test gain_ends_worst {a gain falling at both ends makes an end segment the worst} -body {
    set pairs [list -0.285 500.0 0.0 5000.0 0.285 500.0]
    set reduced [transfer::reduce [sizer::gain::transfer 1.0 $pairs] 6.0]
    list [expr {[dict get $reduced segment] in {low high}}] [expr {[dict get $reduced gain_error_pct] < 0}]
} -result {1 1}

test gain_garbled {a g_m that is no number, and a transfer with too few shifts} -body {
    list [lrange [fails {sizer::gain::transfer x {0.0 1.0}}] 0 1] \
        [lrange [fails {sizer::gain::transfer 1.0 {0.0 1000.0 0.1 1000.0}}] 0 1]
} -result {{1 {SIZER INPUT}} {1 {SIZER RANGE}}}

# A unit built by hand for the hold-phase network: the cascodes' g_m is so
# large and the folding and sink nodes' capacitance so small that the loop
# has one pole, so the step's fitted tau must be the note's, and with no
# booster K_th must be gamma (1 + (g_m,sink + g_m,psrc) / g_m) (the note's
# K_th for a folded cascode, as sizer::model::kth gives it).
proc device {gm gds cgg} {
    dict create gm $gm gds $gds gmb_gm 0.0 cgg $cgg cgs [expr {$cgg * 0.6}] width 1.0 \
        cdd_w 1e-18 cdb_w 0.0 csb_w 1e-18 cjd_area 0.0 cjd_perimeter 0.0 cjd_gate 0.0 \
        cjs_area 0.0 cjs_perimeter 0.0 cjs_gate 0.0
}
set hand_unit [dict create devices [dict create \
    input [device 4e-3 1e-9 1e-15] psrc [device 2e-3 1e-9 1e-15] pcas [device 1.0 1e-9 1e-18] \
    ncas [device 1.0 1e-9 1e-18] sink [device 0.5e-3 1e-9 1e-15]] boosters {}]
set hand_amplifier [dict create C_s 1e-12 C_f 0.25e-12 C_i 0.1e-12 C_k 0.05e-12 C_M 0.2e-12 C_L 1.5e-12 \
    temperature 300.0 slew_time 0.0 linear_from 0.28]
set hand_stage [dict create finger_width 5 gamma 0.667 folding psrc swing 0.28 boosters {}]

# G_tau = (0.25 + 1 + 0.1 + 0.05) / 0.25 = 5.6; the load 0.25 (1 - 1/5.6)
# + 0.2 + 1.5 = 1.905357 pF; tau = 1.905357e-12 x 5.6 / 4e-3 = 2.6675 ns
test one_pole_step {the network reduced to one pole fits the note's tau} -body {
    set fitted [dict get [sizer::loop::step $hand_stage $hand_unit $hand_amplifier 1.0 {}] tau]
    set note [dict get [sizer::model::settling [dict merge $hand_amplifier {g_m 4e-3}]] tau]
    list [near $note 2.6675e-9 1e-3] [near $fitted $note 0.01]
} -result {1 1}

# K_th = 0.667 (1 + (0.5 + 2) / 4) = 1.083875
test kth_hand {with no booster the network's K_th is the folded cascode's} -body {
    set analysed [sizer::loop::analyse $hand_stage $hand_unit [dict merge $hand_amplifier {g_m 4e-3}] 1.0 {}]
    list [near [dict get $analysed K_th] 1.083875 0.01] [near [sizer::model::kth 0.667 4e-3 0.5e-3 2e-3] 1.083875 1e-4]
} -result {1 1}

test network_which_garbled {noise sources other than all or pair are refused} -body {
    lrange [fails {sizer::loop::network $hand_stage $hand_unit $hand_amplifier 1.0 {} some}] 0 1
} -result {1 {SIZER INPUT}}

# The common-mode feedback's capacitors are part of C_M
test cmfb_load {C_M grows by the stage's cmfb_load} -body {
    set unit [sizer::model::unit $stage tt]
    set with $stage
    dict set with cmfb_load 0.15e-12
    set devices [dict get $unit devices]
    near [expr {[sizer::model::output_capacitance $with $devices 40] - [sizer::model::output_capacitance $stage $devices 40]}] \
        0.15e-12 1e-9
} -result 1

# The stage file's booster line: its parts' polarity against the pair's,
# a missing part and an unknown key are refused with the file and line
proc booster_stage {line} {
    global cases
    set fh [open [file join $cases synthetic_stage.tcl]]
    set text [read $fh]
    close $fh
    # the case file's own booster lines go, with their continued lines
    set kept {}
    set continued 0
    foreach row [split $text \n] {
        set booster [expr {$continued || [string match "booster *" $row]}]
        set continued [expr {$booster && [string index $row end] eq "\\"}]
        if {!$booster} {
            lappend kept $row
        }
    }
    makeFile "[join $kept \n]\n$line\n" booster_variant.tcl $cases
}
test booster_line_polarity {a mirror of the pair's own polarity is refused} -body {
    set path [booster_stage {booster pcas symmetrical placement 1 cc 0 pair {nfet_01v8_lvt gm_id 20 length 0.5} mirror {nfet_01v8_lvt gm_id 20 length 0.5} turn {nfet_01v8_lvt gm_id 20 length 0.5} tail {nfet_01v8_lvt gm_id 10 length 1}}]
    lrange [fails {sizer::stage::read $path}] 0 1
} -cleanup {removeFile booster_variant.tcl $cases} -result {1 {SIZER INPUT}}

test booster_line_missing {a symmetrical booster without its turning mirror} -body {
    set path [booster_stage {booster pcas symmetrical placement 1 cc 0 pair {nfet_01v8_lvt gm_id 20 length 0.5} mirror {pfet_01v8_lvt gm_id 20 length 0.5} tail {nfet_01v8_lvt gm_id 10 length 1}}]
    lassign [fails {sizer::stage::read $path}] status code message
    list $status [string match "*booster_variant.tcl*has no turn*" $message]
} -cleanup {removeFile booster_variant.tcl $cases} -result {1 1}

test booster_line_unknown {an unknown key and a role that is no cascode} -body {
    set unknown [booster_stage {booster pcas simple placement 1 cc 0 gain 100 pair {nfet_01v8_lvt gm_id 20 length 0.5} mirror {pfet_01v8_lvt gm_id 20 length 0.5} tail {nfet_01v8_lvt gm_id 10 length 1}}]
    set first [lrange [fails {sizer::stage::read $unknown}] 0 1]
    set wrong [booster_stage {booster sink simple placement 1 cc 0 pair {nfet_01v8_lvt gm_id 20 length 0.5} mirror {pfet_01v8_lvt gm_id 20 length 0.5} tail {nfet_01v8_lvt gm_id 10 length 1}}]
    list $first [lrange [fails {sizer::stage::read $wrong}] 0 1]
} -cleanup {removeFile booster_variant.tcl $cases} -result {{1 {SIZER INPUT}} {1 {SIZER INPUT}}}

test booster_line_reads {a booster line reads into the stage with its polarity, and its cc may be varied} -body {
    set path [booster_stage "booster pcas simple placement 1.5 cc 0 pair {nfet_01v8_lvt gm_id 20 length 0.5} mirror {pfet_01v8_lvt gm_id 20 length 0.5} tail {nfet_01v8_lvt gm_id 10 length 1}\nvary booster.pcas.cc {0 1e-15}"]
    set read [sizer::stage::read $path]
    list [dict get $read boosters pcas kind] [dict get $read boosters pcas polarity] \
        [dict get $read boosters pcas placement] [llength [sizer::stage::candidates $read]]
} -cleanup {removeFile booster_variant.tcl $cases} -result {simple n 1.5 6}

cleanupTests
