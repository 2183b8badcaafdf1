package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require sizer

set base [file join $cases synthetic_stage.tcl]
set stage [sizer::stage::read $base]

proc near {value expected {fraction 1e-6}} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc fails {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode]
}

proc sizer_run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# a stage file written from the base one with some lines replaced or added
proc variant {name edits {additions {}}} {
    global base
    set fh [open $base]
    set text [read $fh]
    close $fh
    foreach {pattern replacement} $edits {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "variant $name: no line matches $pattern"
        }
    }
    set path [makeFile $text$additions $name [file dirname $base]]
    return $path
}

# stage files
test stage_reads {the synthetic stage reads with its corners and candidates} -body {
    list [dict keys [dict get $stage corners]] [dict get $stage devices input device] \
        [llength [sizer::stage::candidates $stage]]
} -result {{tt ss_hot} pfet_01v8_lvt 3}

test stage_missing {a stage file that is not there} -body {
    fails {sizer::stage::read [file join $cases no_such_stage.tcl]}
} -result {1 {SIZER INPUT}}

test stage_garbled {an unclosed brace names the file} -body {
    set path [variant garbled.tcl {} "vary mim_side \{5.4 6.0\n"]
    list [catch {sizer::stage::read $path} message] [string match {*garbled.tcl*close-brace*} $message]
} -cleanup {removeFile garbled.tcl $cases} -result {1 1}

test stage_unknown_key {a misspelt key is named with its line and the keys there are} -body {
    set path [variant unknown.tcl {} "lod 2e-12\n"]
    list [catch {sizer::stage::read $path} message] \
        [string match "*unknown.tcl:48: unknown key 'lod' (keys are *, load, *)" $message]
} -cleanup {removeFile unknown.tcl $cases} -result {1 1}

test stage_plain_tcl {a stage file may set and use its own variables} -body {
    set path [variant plain.tcl {{^load .*$} {set picofarad 1e-12
load [expr {0.5 * $picofarad}]}}]
    dict get [sizer::stage::read $path] load
} -cleanup {removeFile plain.tcl $cases} -result 5e-13

test stage_law_nan {a NaN in a synthetic law names the file, the device and the key} -body {
    set path [variant nanlaw.tcl {{^(synthetic pfet_01v8_lvt .)kp 2.4e-4} {\1kp nan}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile nanlaw.tcl $cases} -match glob -result {1 {*nanlaw.tcl: synthetic pfet_01v8_lvt: kp is 'nan', not a finite number}}

test stage_scale_nan {a NaN in a corner's scales names the file and the key} -body {
    set path [variant nanscale.tcl {{^(synthetic_corner ss_hot .)kp 0.7} {\1kp NaN}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile nanscale.tcl $cases} -match glob -result {1 {*nanscale.tcl: synthetic corner ss_hot: bad scale 'kp NaN'}}

test stage_key_missing {a stage without its load} -body {
    set path [variant noload.tcl {{^load .*$} {}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile noload.tcl $cases} -match glob -result {1 {*load is not given}}

test stage_twice {a key given twice} -body {
    set path [variant twice.tcl {} "load 1e-12\n"]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile twice.tcl $cases} -match glob -result {1 {*load is given twice}}

test stage_bad_number {a load that is not a number} -body {
    set path [variant badload.tcl {{^load .*$} {load 0.5p}}]
    fails {sizer::stage::read $path}
} -cleanup {removeFile badload.tcl $cases} -result {1 {SIZER INPUT}}

test stage_wrong_polarity {an nfet as the input pair} -body {
    set path [variant polarity.tcl {{^device input pfet_01v8_lvt} {device input nfet_01v8_lvt}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile polarity.tcl $cases} -match glob -result {1 {*wrong polarity*}}

test stage_unknown_device {a device of no kit} -body {
    set path [variant nokit.tcl {{^device tail pfet_01v8_lvt} {device tail nokit}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile nokit.tcl $cases} -match glob -result {1 {*unknown device 'nokit'}}

test stage_vary_typo {vary on a name the stage does not have} -body {
    set path [variant typo.tcl {{^vary .*$} {vary input.gmid {12 16}}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile typo.tcl $cases} -match glob -result {1 {*vary names 'input.gmid'*}}

test corners_missing {a corner file that is not there} -body {
    set path [variant nocorners.tcl {{^corners .*$} {corners no_such_corners.toml}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile nocorners.tcl $cases} -match glob -result {1 {*no file *no_such_corners.toml}}

test corners_garbled {an unparsed line inside a corner} -body {
    set toml [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd 1.4\ntemp = 27\n" garbled.toml $cases]
    list [catch {sizer::stage::corners $toml} message] $message
} -cleanup {removeFile garbled.toml $cases} -match glob -result {1 {*:4: cannot read 'vdd 1.4'}}

test corners_no_vdd {a corner without its supply} -body {
    set toml [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n" novdd.toml $cases]
    list [catch {sizer::stage::corners $toml} message] $message
} -cleanup {removeFile novdd.toml $cases} -match glob -result {1 {*a corner has no 'vdd'*}}

test corners_limits_file {the project's limits file gives four corners} -body {
    set corners [sizer::stage::corners [file join $root signoff mdac4.limits.toml]]
    list [dict keys $corners] [dict get $corners ss_hot vdd] [dict get $corners ss_hot cap] \
        [dict get $corners ff_cold temp] [dict get $corners tt cap] [dict get $corners ss_cold temp]
} -result {{tt ss_hot ff_cold ss_cold} 1.3 high -40 typical -40}

test candidates_order {every combination, the first vary line outermost} -body {
    set many $stage
    dict set many vary {input.gm_id {12 16} mim_side {5.4 6}}
    lmap candidate [sizer::stage::candidates $many] {
        list [dict get $candidate devices input gm_id] [dict get $candidate mim_side]
    }
} -result {{12 5.4} {12 6} {16 5.4} {16 6}}

# N* over the corners: the worst tau at each N, whichever order the corners come in
test worst_corner_orders {the worst of two corners in both orders} -body {
    set units [sizer::size::units $stage]
    set forward [sizer::size::curves $stage $units]
    set backward [sizer::size::curves $stage [dict create ss_hot [dict get $units ss_hot] tt [dict get $units tt]]]
    set expected [lmap a [dict get $forward taus tt] b [dict get $forward taus ss_hot] {expr {max($a, $b)}}]
    list [expr {[dict get $forward worst] eq $expected}] [expr {[dict get $backward worst] eq $expected}]
} -result {1 1}

test grid_end_refused {a grid that stops below N* is an error} -body {
    set narrow $stage
    dict set narrow grid {1 10 8}
    fails {sizer::size::choose $narrow}
} -result {1 {SIZER GRID}}

# The worst corner of each figure, from unequal values in both orders
set two_corners {
    a {tau 2e-9 noise 150e-6 current 1.0e-3 gain 3000 swing 0.30}
    b {tau 3e-9 noise 120e-6 current 1.2e-3 gain 2500 swing 0.35}
}

test worst_picks {tau, noise and current greatest, gain and swing least} -body {
    set worst [sizer::size::worst $two_corners]
    lmap figure {tau noise current gain swing} {
        list [dict get $worst $figure] [dict get $worst ${figure}_corner]
    }
} -result {{3e-9 b} {150e-6 a} {1.2e-3 b} {2500 b} {0.30 a}}

test worst_picks_reversed {the same picks with the corners the other way round} -body {
    set worst [sizer::size::worst [dict create b [dict get $two_corners b] a [dict get $two_corners a]]]
    lmap figure {tau noise current gain swing} {
        list [dict get $worst $figure] [dict get $worst ${figure}_corner]
    }
} -result {{3e-9 b} {150e-6 a} {1.2e-3 b} {2500 b} {0.30 a}}

# evaluate on the synthetic unit, whose two corners differ in every figure but
# the current, against the worst of each corner's figures taken here
proc worst_by_hand {order} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set corners [dict get $one corners]
    dict set one corners [dict create {*}[concat {*}[lmap name $order {list $name [dict get $corners $name]}]]]
    set result [sizer::size::evaluate $one]
    set N [dict get $result N]
    set figures {}
    foreach name $order {
        dict set figures $name [sizer::model::amplifier $one $name [sizer::model::unit $one $name] $N]
    }
    set tt [dict get $figures tt]
    set hot [dict get $figures ss_hot]
    set checks {}
    foreach {figure pick} {tau max noise max gain min swing min} {
        set expected [expr "$pick\([dict get $tt $figure], [dict get $hot $figure])"]
        lappend checks [expr {[dict get $tt $figure] != [dict get $hot $figure]}] \
            [expr {[dict get $result $figure] == $expected}]
    }
    return $checks
}

test evaluate_worst {every figure of evaluate is the worst of the two corners} -body {
    worst_by_hand {tt ss_hot}
} -result {1 1 1 1 1 1 1 1}

test evaluate_worst_reversed {the same with the corners read the other way round} -body {
    worst_by_hand {ss_hot tt}
} -result {1 1 1 1 1 1 1 1}

# A case just past each limit, and one just inside it
proc straddle {figure key scale} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set result [sizer::size::evaluate $one]
    set value [dict get $result $figure]
    set verdicts {}
    foreach factor {0.999 1.001} {
        dict set one $key [expr {$value * $factor * $scale}]
        lappend verdicts [sizer::size::evaluate $one]
    }
    lmap verdict $verdicts {dict get $verdict failures}
}

test limit_settling {tau just past and just inside its limit with the margin} -body {
    straddle tau tau_limit [expr {1.0 + [dict get $stage margin]}]
} -result {settling {}}

test limit_noise {noise just past and just inside its limit with the margin} -body {
    straddle noise noise_limit [expr {1.0 + [dict get $stage margin]}]
} -result {noise {}}

test limit_current {current just past and just inside its limit} -body {
    straddle current current_limit 1.0
} -result {current {}}

test limit_gain {gain just inside and just past its limit} -body {
    straddle gain gain_limit 1.0
} -result {{} gain}

test limit_swing {swing just inside and just past the range needed} -body {
    straddle swing swing 1.0
} -result {{} swing}

# The least-current unit that fails settling is rejected. At the same gm/ID a
# longer input pair has more C_i for its g_m, so N* and the current fall while tau grows.
proc chosen_length {lengths} {
    global stage
    set two $stage
    dict set two vary [list input.length $lengths]
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    set chosen [lindex $results [dict get $choice chosen]]
    set least [lindex $results [sizer::model::least [lmap result $results {dict get $result current}]]]
    list [dict get $chosen stage devices input length] [dict get $least stage devices input length] \
        [dict get $least failures]
}

test slow_least_current_rejected {least current fails settling, the next unit is chosen} -body {
    chosen_length {0.5 0.6}
} -result {0.5 0.6 settling}

test slow_least_current_rejected_reversed {the same with the candidates reversed} -body {
    chosen_length {0.6 0.5}
} -result {0.5 0.6 settling}

# least current among units that pass, in both orders
proc chosen_level {levels} {
    global stage
    set two $stage
    dict set two current_limit 3e-3
    dict set two vary [list input.gm_id $levels]
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    list [dict get [lindex $results [dict get $choice chosen]] stage devices input gm_id] \
        [lmap result $results {dict get $result failures}]
}

test least_current_chosen {two passing units, the one with less current is chosen} -body {
    chosen_level {16 20}
} -result {20 {{} {}}}

test least_current_chosen_reversed {the same with the candidates reversed} -body {
    chosen_level {20 16}
} -result {20 {{} {}}}

test none_passes {no unit meets a tight current limit} -body {
    set tight $stage
    dict set tight current_limit 0.1e-3
    dict get [sizer::size::choose $tight] chosen
} -result {}

# the command
test size_command {sizer size on the synthetic stage} -body {
    lassign [sizer_run size $base] status output
    list $status [regexp {load C_L = 0.5 pF \(from the stage file\)} $output] \
        [regexp {chosen: candidate 3 \(input.gm_id 20\)} $output] \
        [regexp {\n  1  12 .* fails current\n} $output]
} -result {0 1 1 1}

test size_load_option {a load from the command line is used and named} -body {
    lassign [sizer_run size -load 0.4e-12 $base] status output
    list $status [regexp {load C_L = 0.4 pF \(from the command line\)} $output]
} -result {0 1}

test size_load_garbled {a load that is not a number is a usage error} -body {
    lindex [sizer_run size -load 1pF $base] 0
} -result 2

test size_load_nan {a load of nan is a usage error} -body {
    lassign [sizer_run size -load nan $base] status output
    list $status [string match {*-load needs C_L in farads, not 'nan'*} $output]
} -result {2 1}

test size_load_negative {a load just below zero is a usage error, zero is taken} -body {
    list [lindex [sizer_run size -load -1e-15 $base] 0] [lindex [sizer_run size -load 0 $base] 0]
} -result {2 0}

test size_load_inf {a load of inf is a usage error} -body {
    lassign [sizer_run predict -load inf $base] status output
    list $status [string match {*-load needs C_L in farads, not 'inf'*} $output]
} -result {2 1}

test size_no_stage {sizer size on a file that is not there} -body {
    lassign [sizer_run size [file join $cases no_such_stage.tcl]] status output
    list $status [string match {*cannot be read*} $output]
} -result {1 1}

test size_usage {sizer size with two stages} -body {
    lindex [sizer_run size $base $base] 0
} -result 2

test size_none_exit {no unit passes, so the command fails after its table} -body {
    set path [variant tight.tcl {{^current_limit .*$} {current_limit 0.1e-3}}]
    lassign [sizer_run size $path] status output
    list $status [string match {*fails current*no candidate unit meets every check*} $output]
} -cleanup {removeFile tight.tcl $cases} -result {1 1}

# Fault predictions. At half N the pair keeps its current density, so its gm/ID
# stays 20 at tt, g_m and C_i halve and tau must grow.
test predict_half_n {pair at half N halves g_m and C_i at tt} -body {
    set choice [sizer::size::choose $stage]
    set result [lindex [dict get $choice results] [dict get $choice chosen]]
    set rows {}
    foreach row [sizer::size::predictions $result] {
        lassign $row name corner figures
        dict set rows $name $corner $figures
    }
    set nominal [dict get $rows nominal tt]
    set half [dict get $rows "pair at half N, width and tail halved" tt]
    list [format %.4f [expr {[dict get $half g_m] / [dict get $nominal g_m]}]] \
        [format %.4f [expr {[dict get $half C_i] / [dict get $nominal C_i]}]] \
        [expr {[dict get $half tau] > [dict get $nominal tau]}]
} -result {0.5000 0.5000 1}

# Both faults at N = 40 on the synthetic unit at tt, input at gm/ID 20 (per unit:
# g_m 200 uS, c_i 41.667 fF, c_M 11.667 fF, 30 uA; C_f 249.696 fF, C_s 998.784 fF,
# C_k 60 fF, C_L 0.5 pF):
#   half width, 10 uA: ID/W doubles, gm/ID 20/sqrt(2), g_m 5.65685 mS, C_i 0.83333 pF,
#     G_tau 8.577684, tau 1.800272 ns, still 1.2 mA
#   half N: the pair at 5 uA keeps gm/ID 20, g_m 4 mS, C_i 0.83333 pF, G_tau 8.577684,
#     tau 2.545970 ns. The sinks keep 15 uA, so each branch carries 10 uA, twice its
#     drawn current (1 + 0.5/fold), and the supply stays at 10 + 2 x 10 = 30 uA a
#     unit, 1.2 mA. psrc at twice its density runs at gm/ID 16/sqrt(2), so
#     K_th = 0.667 (1 + (240 + 113.137) uS / 100 uS) = 3.022424
proc fault_rows {} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set rows {}
    foreach row [sizer::size::predictions [dict create stage $one N 40]] {
        lassign $row name corner figures
        dict set rows $name $corner $figures
    }
    return $rows
}

test predict_half_width_hand {the pair at half width against the hand figures} -body {
    set figures [dict get [fault_rows] "pair at half width, tail unchanged" tt]
    list [near [dict get $figures g_m] 5.656854e-3 1e-5] [near [dict get $figures C_i] 0.833333e-12 1e-5] \
        [near [dict get $figures G_tau] 8.577684 1e-6] [near [dict get $figures tau] 1.800272e-9 1e-6] \
        [near [dict get $figures current] 1.2e-3 1e-9]
} -result {1 1 1 1 1}

test predict_half_n_hand {the pair at half N against the hand figures} -body {
    set figures [dict get [fault_rows] "pair at half N, width and tail halved" tt]
    list [near [dict get $figures g_m] 4e-3 1e-5] [near [dict get $figures C_i] 0.833333e-12 1e-5] \
        [near [dict get $figures G_tau] 8.577684 1e-6] [near [dict get $figures tau] 2.545970e-9 1e-6] \
        [near [dict get $figures current] 1.2e-3 1e-9] [near [dict get $figures K_th] 3.022424 1e-5]
} -result {1 1 1 1 1 1}

test predict_nominal_hand {the drawn pair at N = 40, tau 1.780420 ns} -body {
    set figures [dict get [fault_rows] nominal tt]
    list [near [dict get $figures g_m] 8e-3 1e-6] [near [dict get $figures tau] 1.780420e-9 1e-6]
} -result {1 1}

test predict_command {sizer predict prints both faults at every corner} -body {
    lassign [sizer_run predict $base] status output
    list $status [regexp -all {pair at half width, tail unchanged +(tt|ss_hot) } $output] \
        [regexp -all {pair at half N, width and tail halved +(tt|ss_hot) } $output]
} -result {0 2 2}

# N* of the chosen unit (input at gm/ID 20) worked out apart from the sizer's
# curves: the grid N_min 2^(k/steps), and at each point the worst corner's
# tau = ((A + N c_i)(B + N c_M) - C_f^2) / (N g_m C_f) with A = C_f + C_s + C_k
# and B = C_f + C_L
proc grid_optimum {} {
    global stage
    set one $stage
    dict set one devices input gm_id 20
    lassign [dict get $one grid] minimum maximum steps
    set best ""
    for {set k 0} {$minimum * 2.0 ** ($k / double($steps)) <= $maximum * (1 + 1e-12)} {incr k} {
        set N [expr {$minimum * 2.0 ** ($k / double($steps))}]
        set worst 0.0
        foreach corner [dict keys [dict get $one corners]] {
            set unit [sizer::model::unit $one $corner]
            set caps [sizer::model::capacitors $one $corner]
            dict with caps {}
            set A [expr {$C_f + $C_s + [dict get $one ck]}]
            set B [expr {$C_f + [dict get $one load]}]
            set tau [expr {(($A + $N * [dict get $unit c_i]) * ($B + $N * [dict get $unit c_M]) - $C_f * $C_f) \
                / ($N * [dict get $unit g_m] * $C_f)}]
            set worst [expr {max($worst, $tau)}]
        }
        if {$best eq "" || $worst < $least} {
            set best $N
            set least $worst
        }
    }
    format %.6g $best
}

test sweep_command {sizer sweep prints N* and a row of taus for every grid point} -body {
    lassign [sizer_run sweep $base] status output
    set lines [split $output \n]
    set rows [lsearch -all -inline -not -glob $lines #*]
    list $status [lindex [split [lindex $lines 0]] 2] [llength $rows] \
        [lsort -unique [lmap row $rows {llength $row}]]
} -result [list 0 [grid_optimum] 80 4]

cleanupTests
