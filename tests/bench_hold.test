package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require sizer
foreach part {settle noise hold} {
    source [file join $root benches lib $part.tcl]
}

proc fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

set header "corner\ttau_s\tnoise_hold_v\tsettle_time_s\tG_tau\tC_s_F\tC_f_F\tC_k_F\tC_L_F\tvsum_V"
set row "tt\t1.2e-09\t4.5e-05\t8e-09\t5.6\t1e-12\t2.5e-13\t4e-14\t1.6e-12\t0.84"

test network_row {the row of a corner, read under its header} -body {
    set path [makeFile "# made here\n$header\n$row\n[string map {tt ss_hot} $row]\n" good.tsv $cases]
    set network [hold::network $path ss_hot]
    list [dict get $network corner] [dict get $network C_L_F] [dict get $network vsum_V]
} -cleanup {removeFile good.tsv $cases} -result {ss_hot 1.6e-12 0.84}

test network_missing_file {no predictions file} -body {
    lindex [fails {hold::network [file join $cases no_such.tsv] tt}] 0
} -result 1

test network_missing_corner {a corner with no row} -body {
    set path [makeFile "$header\n$row\n" one.tsv $cases]
    fails {hold::network $path ff_cold}
} -cleanup {removeFile one.tsv $cases} -match glob -result {1 {*has no prediction for corner ff_cold}}

test network_missing_column {a header without C_L} -body {
    set path [makeFile "[string map {C_L_F C_X_F} $header]\n$row\n" column.tsv $cases]
    fails {hold::network $path tt}
} -cleanup {removeFile column.tsv $cases} -match glob -result {1 {*the header has no column C_L_F}}

test network_garbled {a capacitance that is not a number} -body {
    set path [makeFile "$header\n[string map {1.6e-12 1.6pF} $row]\n" garbled.tsv $cases]
    fails {hold::network $path tt}
} -cleanup {removeFile garbled.tsv $cases} -match glob -result {1 {*:2: C_L_F is not a number: '1.6pF'}}

test setup_outside_signoff {a hold-phase bench run without signoff's variables fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set result [fails {hold::setup}]
    array set env $saved
    set result
} -match glob -result {1 {SIGNOFF_DIR is not set*}}

test cells_both {a netlist that defines the amplifier and its bias} -body {
    set path [makeFile "* two cells\n.subckt ota INP INM\n.ends\n.SUBCKT bias IBIAS VDD\n.ends\n" both.spice $cases]
    fails {hold::cells $path {ota bias}}
} -cleanup {removeFile both.spice $cases} -result {0 {}}

test cells_no_bias {a netlist of the amplifier alone, as from cell = "ota"} -body {
    set path [makeFile "* one cell\n.subckt ota INP INM\n.ends\n* .subckt bias in a comment\n" ota.spice $cases]
    fails {hold::cells $path {ota bias}}
} -cleanup {removeFile ota.spice $cases} -match glob -result {1 {the netlist */ota.spice defines no bias; the bench's cells must be ota and bias}}

test cells_neither {a netlist with neither cell, and a name that only starts the same} -body {
    set path [makeFile "* other cells\n.subckt ota2 A\n.ends\n.subckt biasx B\n.ends\n" other.spice $cases]
    fails {hold::cells $path {ota bias}}
} -cleanup {removeFile other.spice $cases} -match glob -result {1 {the netlist */other.spice defines no ota and no bias; *}}

test cells_missing_file {no netlist at the path} -body {
    fails {hold::cells [file join $cases no_such.spice] {ota bias}}
} -match glob -result {1 {netlist */no_such.spice cannot be read}}

test check_errors {an error line and a failed measure fail, a gmin warning does not} -body {
    list [lindex [fails {hold::check "x = 1\nError: no such vector foo\n" deck}] 0] \
        [lindex [fails {hold::check "meas tran fold_min_v failed!\n" deck}] 0] \
        [lindex [fails {hold::check "Warning: Dynamic gmin stepping failed\nx = 1\n" deck}] 0]
} -result {1 1 0}

test printed_missing {a figure that ngspice did not print} -body {
    lindex [fails {hold::printed "other = 1\n" fold_min_v}] 1
} -result {ngspice printed no fold_min_v}

# The margin is the returned phase brought into 0 to 360 degrees: a loop whose
# return lags 97.5 degrees past inversion has 82.5 degrees, however ngspice
# unwraps it
test margin_hand {82.5 degrees from the phase printed in three windings} -body {
    list [hold::margin 82.5] [hold::margin -277.5] [hold::margin 442.5]
} -result {82.5 82.5 82.5}

test gains_count {three gains are read in order, two or a garbled one fail} -body {
    list [hold::gains "gain = 2500\ngain = 3100\ngain = 2400\n"] \
        [lindex [fails {hold::gains "gain = 2500\ngain = 3100\n"}] 0] \
        [lindex [fails {hold::gains "gain = 2500\ngain = nan\ngain = 1\n"}] 0]
} -result {{2500 3100 2400} 1 1}

test gain_ends_pick {the lesser end in both orders, the gain at VCM left out, and a list of two fails} -body {
    list [hold::gain_ends {1927 2404 1963}] [hold::gain_ends {1963 2404 1927}] \
        [hold::gain_ends {2500 1500 2600}] [lindex [fails {hold::gain_ends {1927 1963}}] 0]
} -result {1927 1927 2500 1}

# A step of 0.56 V that settles with tau 1 ns from 11 ns: it stays beyond
# 0.8 mV of its final value until 11 ns + 1 ns ln(0.56 / 0.8 mV) = 17.551 ns
proc step_file {name tau} {
    global cases
    set lines [list "time vout"]
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {11e-9 + $i * 10e-12}]
        lappend lines [format "%.6e %.9e" $time [expr {0.56 * (1.0 - exp(-($time - 11e-9) / $tau))}]]
    }
    makeFile [join $lines \n] $name $cases
}

test step_figures_hand {tau and the settling time of an exponential step, and the folding node's extremes} -body {
    set path [step_file step.txt 1e-9]
    set output [join [lmap name {fold_min_v fold_max_v gcp_min_v gcp_max_v gnp_min_v gnp_max_v} {set name "$name = 0.5"}] \n]
    set figures [hold::step_figures $path {tau_s 1.1e-9 settle_time_s 8e-9} $output]
    list [dict get $figures tau_ps] [dict get $figures tau_error_pct] [dict get $figures settle_ns] \
        [dict get $figures settle_predicted_ns] [dict get $figures fold_min_v]
} -cleanup {removeFile step.txt $cases} -result {1000.00 10.00 6.550 8.000 0.5000}

# The noise figure stands only where the operating point holds: outputs
# within 10 mV of VCM and summing nodes within 10 mV of VSUM (design review R7)
proc noise_with {outp sp} {
    global cases
    set path [makeFile "frequency onoise_spectrum\n1e3 4e-8\n1e10 4e-8\n" flat.txt $cases]
    set output "v(outp) = $outp\nv(outm) = 0.65\nv(sp) = $sp\nv(sm) = 0.84\nv(vsum) = 0.84\n"
    set status [catch {hold::noise_figures $path {noise_hold_v 1e-3} $output} result]
    removeFile flat.txt $cases
    list $status $result
}

test noise_op_holds {9.9 mV off VCM stands, 10.1 mV is void} -body {
    list [lindex [noise_with 0.6599 0.84] 0] [noise_with 0.6601 0.84] [lindex [noise_with 0.65 0.8501] 0]
} -match glob -result {0 {1 {*outp sits 10.1 mV from VCM}} 1}

# flat 40 nV/sqrt(Hz) over 1 kHz to 10 GHz is 4 mV rms at the output, 1 mV at the input
test noise_hand {a flat spectrum referred to the input by the gain of 4} -body {
    lindex [noise_with 0.65 0.84] 1
} -result {noise_hold_uv 1000.00 noise_error_pct 0.00}

# A common-mode record that stands at 0.65 V, jumps by 0.1 V at 1 ns and
# decays with 2 ns: it comes within 1 mV at 1 ns + 2 ns ln(100) = 10.21 ns,
# 9.210 ns after the kick
proc common_file {name tau {until 41e-9}} {
    global cases
    set lines [list "time common"]
    for {set time 0.0} {$time <= $until} {set time [expr {$time + 20e-12}]} {
        set value 0.65
        if {$time >= 1e-9} {
            set value [expr {0.65 + 0.1 * exp(-($time - 1e-9) / $tau)}]
        }
        lappend lines [format "%.6e %.9e" $time $value]
    }
    makeFile [join $lines \n] $name $cases
}

test common_hand {the step and the settling time of a common-mode kick, to the 20 ps of the record} -body {
    set path [common_file common.txt 2e-9]
    set figures [hold::common_figures $path]
    list [dict get $figures common_step_mv] [expr {abs([dict get $figures common_settle_ns] - 9.210) <= 0.02}]
} -cleanup {removeFile common.txt $cases} -result {100.0 1}

test common_not_settled {a record that ends before the common mode settles fails} -body {
    set path [common_file slow.txt 20e-9]
    lindex [fails {hold::common_figures $path}] 1
} -cleanup {removeFile slow.txt $cases} -match glob -result {*still more than 1 mV*}

test common_no_start {a record that starts after the kick fails} -body {
    set path [makeFile "time common\n2e-9 0.7\n3e-9 0.65\n" late.txt $cases]
    lindex [fails {hold::common_figures $path}] 1
} -cleanup {removeFile late.txt $cases} -match glob -result {*no sample before the kick*}

# Steady state

test dc_point_read {CMFB and the outputs' common mode less VCM from a DC run} -body {
    lmap value [hold::dc_point "v(cmfb) = 6.788e-01\nv(outp) = 0.6509\nv(outm) = 0.6511\nv(vcm) = 0.65\n"] {
        format %.6g $value
    }
} -result {0.6788 0.001}

test dc_point_missing {a DC run that printed no CMFB} -body {
    fails {hold::dc_point "v(outp) = 0.65\nv(outm) = 0.65\nv(vcm) = 0.65\n"}
} -result {1 {ngspice printed no v\(cmfb\)}}

test servo_sense {the servo raises CMFB when the outputs sit above VCM, so the sinks pull them down} -body {
    hold::servo 10
} -result {{ECS cmfb 0 vol='v(vbnc) + 10 * ((v(outp) + v(outm)) / 2 - v(vcm))'}}

# A common mode 10 mV above VCM at 0.600 V and 290 mV below at 0.601 V falls
# 300 mV a mV, so it crosses VCM at 0.600 V + 10 mV / 300 = 0.6000333 V
test secant_hand {the secant through two points, in both orders} -body {
    list [format %.7f [hold::secant {0.600 0.010} {0.601 -0.290}]] \
        [format %.7f [hold::secant {0.601 -0.290} {0.600 0.010}]]
} -result {0.6000333 0.6000333}

test secant_flat {two points of the same common mode give no slope} -body {
    lindex [fails {hold::secant {0.600 0.010} {0.601 0.010}}] 0
} -result 1

# hold::steady with DC runs made up from a curve of the common mode
proc steady_on {curve} {
    set saved [list [info args hold::dc_run] [info body hold::dc_run]]
    proc hold::dc_run {folder name title body lines} [string map [list CURVE $curve] {
        if {[regexp {vol='v\(vbnc\) \+ (\S+) \*} [lindex $lines 0] -> gain]} {
            # the servo's point of a linear amplifier with a gain of -300 about 0.62 V
            set value [expr {0.62 + 0.005 / (1.0 + 300.0 * $gain)}]
        } else {
            set value [lindex $lines 0 3]
        }
        list $value [CURVE $value]
    }]
    set status [catch {hold::steady folder servo title body} result]
    proc hold::dc_run {*}$saved
    list $status $result
}

proc linear {value} {
    expr {-300.0 * ($value - 0.62) + 0.005}
}

proc bent {value} {
    expr {-300.0 * ($value - 0.62) + 0.005 + 2e4 * ($value - 0.62) ** 2}
}

proc stuck {value} {
    expr {($value > 0.62 ? -1e-3 : 1e-3) - 10.0 * ($value - 0.62)}
}

test steady_linear {a linear common mode is at VCM after one held value} -body {
    lassign [steady_on linear] status value
    list $status [format %.7f $value] [expr {abs([linear $value]) <= 0.1e-3}]
} -result {0 0.6200167 1}

test steady_bent {a bent common mode comes within 0.1 mV in a few held values} -body {
    lassign [steady_on bent] status value
    list $status [expr {abs([bent $value]) <= 0.1e-3}]
} -result {0 1}

test steady_stuck {a common mode that jumps over VCM fails after five held values} -body {
    steady_on stuck
} -match glob -result {1 {folder/servo: after 5 held values the outputs' common mode is still * mV from VCM}}

proc measured {outp outm {end 0.65}} {
    return "outp_start = $outp\noutm_start = $outm\noutp_end = $end\noutm_end = $end\n"
}

test start_limit {a step that starts 9.9 mV from VCM stands, 10.1 mV on either side is void} -body {
    list [fails {hold::start [measured 0.6599 0.6599 0.651]}] \
        [fails {hold::start [measured 0.6601 0.6601]}] \
        [fails {hold::start [measured 0.6399 0.6399]}]
} -result {{0 {cm_start_mv 9.90 cm_end_mv 1.00}} {1 {the step is void: the outputs' common mode starts 10.1 mV from VCM, more than 10 mV}} {1 {the step is void: the outputs' common mode starts -10.1 mV from VCM, more than 10 mV}}}

test start_common_mode {the common mode, not one output, is held to VCM} -body {
    lindex [fails {hold::start [measured 0.75 0.55]}] 0
} -result 0

test start_missing {a step deck that measured no start} -body {
    fails {hold::start "outp_start = 0.65\noutp_end = 0.65\noutm_end = 0.65\n"}
} -result {1 {ngspice printed no outm_start}}

test start_garbled {a start that is not a number} -body {
    fails {hold::start [measured 0.65 nan]}
} -result {1 {ngspice printed no outm_start}}

# The deck's sources as lines by name
proc sources {deck} {
    set lines {}
    foreach line [split $deck \n] {
        dict set lines [lindex $line 0] $line
    }
    return $lines
}

set network [dict create C_s_F 1e-12 C_f_F 2.5e-13 C_k_F 4e-14 C_L_F 1.6e-12]

# The points of a pwl source, to six digits
proc points {line} {
    regexp {pwl\((.*)\)} $line -> values
    lmap value $values {format %.6g $value}
}

test step_deck_edges {the bottom plates and PH2 move over 100 ps from the start of hold, PH1 falls 1 ns before} -body {
    set lines [sources [hold::step_deck $network 1.3 header.spice cells.spice 0.6789]]
    lmap name {VSP VSM VP2 VP1 VREL} {points [dict get $lines $name]}
} -result {{0 0.65 1.1e-08 0.65 1.11e-08 0.58} {0 0.65 1.1e-08 0.65 1.11e-08 0.72} {0 0 1.1e-08 0 1.11e-08 1.3} {0 1.3 1e-08 1.3 1.01e-08 0} {0 1 1.05e-08 1 1.06e-08 0}}

test step_deck_hold {CMFB is held at the servo's value through a bench switch, with no .ic} -body {
    set deck [hold::step_deck $network 1.3 header.spice cells.spice 0.6789]
    set lines [sources $deck]
    list [dict get $lines VHOLD] [dict get $lines SCM] [string match *.ic* $deck]
} -result {{VHOLD cmhold 0 0.6789} {SCM cmfb cmhold release 0 dcpath} 0}

test dc_deck_same_circuit {the DC run holds the step deck's circuit with the given CMFB lines} -body {
    set body [hold::step_body $network 1.3 header.spice cells.spice]
    set deck [hold::dc_deck title $body [hold::servo 1]]
    list [string first $body $deck] [string match *VHOLD* $deck] [string match "*\nECS cmfb*" $deck] [string match "*\nop\n*" $deck]
} -result {8 0 1 1}

test common_deck_hold {the common-mode kick holds CMFB until 0.5 ns and measures the start at the kick} -body {
    set deck [hold::common_deck $network 1.3 header.spice cells.spice 0.6789]
    set lines [sources $deck]
    list [dict get $lines VHOLD] [dict get $lines VREL] [dict get $lines VK] \
        [string match "*meas tran outp_start find v(outp) at=1n*" $deck]
} -result {{VHOLD cmhold 0 0.6789} {VREL release 0 pwl(0 1 0.5e-9 1 6e-10 0)} {VK kick 0 pwl(0 0 1n 0 1.1n 0.3)} 1}

cleanupTests
