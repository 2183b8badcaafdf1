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
        [string match "*unknown.tcl:56: unknown key 'lod' (keys are *, load, *)" $message]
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

test stage_nmos_input {the NMOS-input topology takes an nfet pair and tail, with PMOS folding sources} -body {
    set path [variant nmos.tcl {
        {^topology .*$} {topology nmos_input}
        {^device input pfet_01v8_lvt} {device input nfet_01v8_lvt}
        {^device tail pfet_01v8_lvt} {device tail nfet_03v3_nvt}
    } "synthetic nfet_03v3_nvt {kp 6e-4 cg 1e-14 cd 2e-15 cov 3e-16 intrinsic 50 gmb 0.2 vth 0.0}\n"]
    set nmos [sizer::stage::read $path]
    list [dict get $nmos topology] [dict get $nmos folding] [dict get $nmos cascode] \
        [dict get $nmos devices input device] [dict get $nmos devices tail device]
} -cleanup {removeFile nmos.tcl $cases} -result {nmos_input psrc pcas nfet_01v8_lvt nfet_03v3_nvt}

test stage_pmos_input {the PMOS-input topology folds into the NMOS sinks} -body {
    list [dict get $stage topology] [dict get $stage folding] [dict get $stage cascode]
} -result {pmos_input sink ncas}

test stage_nmos_wrong_polarity {a pfet pair in the NMOS-input topology} -body {
    set path [variant nmospfet.tcl {{^topology .*$} {topology nmos_input}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile nmospfet.tcl $cases} -match glob -result {1 {*input: pfet_01v8_lvt has the wrong polarity for this role in the nmos_input topology}}

test stage_unknown_topology {a topology the sizer does not know} -body {
    set path [variant topology.tcl {{^topology .*$} {topology telescopic}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile topology.tcl $cases} -match glob -result {1 {*topology must be one of pmos_input, nmos_input, not 'telescopic'}}

test stage_no_topology {a stage without its topology} -body {
    set path [variant notopology.tcl {{^topology .*$} {}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile notopology.tcl $cases} -match glob -result {1 {*device comes before the topology that gives its roles}}

test stage_cascode_vds {a cascode takes no V_DS of its own} -body {
    set path [variant cascodevds.tcl {{^(device ncas .*)$} {\1 vds 0.4}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile cascodevds.tcl $cases} -match glob -result {1 {*ncas: its V_DS follows from the rail devices, VCM and VDD, so it takes no vds}}

test stage_rail_without_vds {a rail device without its V_DS} -body {
    set path [variant sinkvds.tcl {{^(device sink .*) vds 0.2$} {\1}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile sinkvds.tcl $cases} -match glob -result {1 {*sink has no vds}}

test stage_pmos_switch {the reset switch must be an NMOS} -body {
    set path [variant pswitch.tcl {{^reset_switch .*$} {reset_switch pfet_01v8_lvt 0.5}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile pswitch.tcl $cases} -match glob -result {1 {*NMOS with a boosted gate, not pfet_01v8_lvt}}

test stage_no_switch {a stage without its reset switch} -body {
    set path [variant noswitch.tcl {{^reset_switch .*$} {}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile noswitch.tcl $cases} -match glob -result {1 {*reset_switch is not given}}

# include reads another stage file in place, from the including file's
# folder. The first lines go to FOLDER/common.tcl, whose corners file lies one
# folder up, and the rest to FOLDER/inner/stage.tcl after the given lines.
proc split_stage {name first rest} {
    global base cases
    set fh [open $base]
    set lines [split [read $fh] \n]
    close $fh
    set folder [file join $cases $name]
    file mkdir [file join $folder inner]
    set common [string map {{corners synthetic_corners.toml} {corners ../synthetic_corners.toml}} \
        [join [lrange $lines 0 [expr {$first - 1}]] \n]]
    set fh [open [file join $folder common.tcl] w]
    puts $fh $common
    close $fh
    set fh [open [file join $folder inner stage.tcl] w]
    puts $fh "$rest\n[join [lrange $lines $first end] \n]"
    close $fh
    return [file join $folder inner stage.tcl]
}

test stage_include {a stage split into two files reads as the whole, corners from the included file's folder} -body {
    set path [split_stage included 20 "include ../common.tcl"]
    set whole [sizer::stage::read $path]
    list [dict get $whole load] [dict keys [dict get $whole corners]] [dict get $whole devices input gm_id]
} -cleanup {file delete -force [file join $cases included]} -result {0.5e-12 {tt ss_hot} 20}

test stage_include_missing {an include of a file that is not there names it with the line} -body {
    set path [split_stage includemissing 20 "include ../no_such_common.tcl"]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {file delete -force [file join $cases includemissing]} -match glob -result {1 {*stage.tcl:1: stage file */no_such_common.tcl cannot be read}}

test stage_include_twice {a key in both files is given twice} -body {
    set path [split_stage includetwice 20 "include ../common.tcl\nload 1e-12"]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {file delete -force [file join $cases includetwice]} -match glob -result {1 {*load is given twice}}

test stage_include_itself {a file that includes itself stops} -body {
    set path [split_stage includeitself 20 "include stage.tcl"]
    list [catch {sizer::stage::read $path} message] [string match {*nest deeper than 8 files*} $message]
} -cleanup {file delete -force [file join $cases includeitself]} -result {1 1}

test stage_include_error_line {an error inside the included file names that file and line} -body {
    set path [split_stage includebad 20 "include ../common.tcl"]
    set fh [open [file join $cases includebad common.tcl] a]
    puts $fh "lod 2e-12"
    close $fh
    list [catch {sizer::stage::read $path} message] [string match {*stage.tcl:1: *common.tcl:21: unknown key 'lod'*} $message]
} -cleanup {file delete -force [file join $cases includebad]} -result {1 1}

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
    a {tau 2e-9 settle_time 14e-9 noise 150e-6 current 1.0e-3 gain 3000 swing 0.30 saturation 0.02 pole 4.0}
    b {tau 3e-9 settle_time 12e-9 noise 120e-6 current 1.2e-3 gain 2500 swing 0.35 saturation 0.05 pole 3.5}
}
set figures {tau settle_time noise current gain swing saturation pole}
set expected {{3e-9 b} {14e-9 a} {150e-6 a} {1.2e-3 b} {2500 b} {0.30 a} {0.02 a} {3.5 b}}

test worst_picks {tau, settling time, noise and current greatest, the rest least} -body {
    set worst [sizer::size::worst $two_corners]
    lmap figure $figures {
        list [dict get $worst $figure] [dict get $worst ${figure}_corner]
    }
} -result $expected

test worst_picks_reversed {the same picks with the corners the other way round} -body {
    set worst [sizer::size::worst [dict create b [dict get $two_corners b] a [dict get $two_corners a]]]
    lmap figure $figures {
        list [dict get $worst $figure] [dict get $worst ${figure}_corner]
    }
} -result $expected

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
    set width [dict get $result switch_width]
    set figures {}
    foreach name $order {
        dict set figures $name [sizer::model::amplifier $one $name [sizer::model::unit $one $name] $N $width]
    }
    set tt [dict get $figures tt]
    set hot [dict get $figures ss_hot]
    set checks {}
    foreach {figure pick} {tau max settle_time max noise max gain min swing min pole min} {
        set expected [expr "$pick\([dict get $tt $figure], [dict get $hot $figure])"]
        lappend checks [expr {[dict get $tt $figure] != [dict get $hot $figure]}] \
            [expr {[dict get $result $figure] == $expected}]
    }
    return $checks
}

test evaluate_worst {every figure of evaluate is the worst of the two corners} -body {
    worst_by_hand {tt ss_hot}
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test evaluate_worst_reversed {the same with the corners read the other way round} -body {
    worst_by_hand {ss_hot tt}
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# A case just past each limit, and one just inside it
proc straddle {figure key scale {offset 0.0}} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set result [sizer::size::evaluate $one]
    set value [dict get $result $figure]
    set verdicts {}
    foreach factor {0.999 1.001} {
        dict set one $key [expr {$value * $factor * $scale + $offset}]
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

test limit_settle_time {the settling time just past and just inside the hold time with the margin} -body {
    straddle settle_time hold [expr {1.0 + [dict get $stage margin]}] [dict get $stage dead_time]
} -result {settle_time {}}

test limit_pole {the folding pole just inside and just past its ratio to 1/tau} -body {
    straddle pole pole_ratio 1.0
} -result {{} pole}

test limit_gain {gain just inside and just past its limit} -body {
    straddle gain gain_limit 1.0
} -result {{} gain}

test limit_swing {swing just inside and just past the range needed} -body {
    straddle swing swing 1.0
} -result {{} swing}

# The headroom straddles the least margin of a rail device or the pair above
# V_dsat plus the headroom: the sink at ss_hot, moved 0.1 mV either side
test limit_headroom {the sink's V_DS just inside and just past its V_dsat and the headroom} -body {
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set margin [dict get [sizer::size::evaluate $one] saturation]
    lmap delta {1e-4 -1e-4} {
        dict set one devices sink vds [expr {0.2 - $margin + $delta}]
        dict get [sizer::size::evaluate $one] failures
    }
} -result {{} headroom}

# The N drawn: N* where N* times the unit current fits the budget, else the
# most that fits. The synthetic unit at gm/ID 20 has N* = 45.25 at 30 uA a unit.
proc drawn_at {scale} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set free [sizer::size::evaluate $one]
    set budget [expr {[dict get $free optimum] * 30e-6 * $scale}]
    dict set one current_limit $budget
    set result [sizer::size::evaluate $one]
    list [format %.2f [dict get $result optimum]] [near [dict get $result N] [expr {$budget / 30e-6}] 1e-9] \
        [expr {[dict get $result N] == [dict get $result optimum]}] \
        [expr {[dict get $result tau] > [dict get $result optimum_tau]}] [dict get $result failures]
}

test budget_below_optimum {a budget just below N* times the unit current draws the N that fits} -body {
    drawn_at 0.999
} -result {45.25 1 0 1 {}}

test budget_above_optimum {a budget just above it draws N*} -body {
    drawn_at 1.001
} -result {45.25 0 1 0 {}}

test drawn_rule {N* when it fits, else the most that fits} -body {
    list [sizer::size::drawn 40.0 30e-6 1.5e-3] [sizer::size::drawn 60.0 30e-6 1.5e-3]
} -result {40.0 50.0}

# The least tau of the units that pass, in both orders. With the budget
# at 1.6 mA, the 6.0 um MIM unit settles faster than the 5.4 um one.
proc chosen_side {sides} {
    global stage
    set two $stage
    dict set two vary [list mim_side $sides]
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    list [dict get [lindex $results [dict get $choice chosen]] stage mim_side] \
        [lmap result $results {dict get $result failures}] \
        [expr {[dict get [lindex $results 0] tau] != [dict get [lindex $results 1] tau]}]
}

test least_tau_chosen {two passing units, the one with less tau is chosen} -body {
    chosen_side {5.4 6.0}
} -result {6.0 {{} {}} 1}

test least_tau_chosen_reversed {the same with the candidates reversed} -body {
    chosen_side {6.0 5.4}
} -result {6.0 {{} {}} 1}

# At gm/ID 16 a folding branch of 0.2 settles fastest but puts the folding
# pole under 3/tau, so the branch of 0.5 is chosen (design review R3: a unit
# that misses a check is never drawn for its speed).
proc chosen_fold {folds} {
    global stage
    set two $stage
    dict set two devices input gm_id 16
    dict set two vary [list fold $folds]
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    set fastest [lindex $results [sizer::model::least [lmap result $results {dict get $result tau}]]]
    list [dict get [lindex $results [dict get $choice chosen]] stage fold] \
        [dict get $fastest stage fold] [dict get $fastest failures]
}

test fastest_failing_rejected {the fastest unit fails the pole check, the next is chosen} -body {
    chosen_fold {0.2 0.5}
} -result {0.5 0.2 pole}

test fastest_failing_rejected_reversed {the same with the candidates reversed} -body {
    chosen_fold {0.5 0.2}
} -result {0.5 0.2 pole}

# With no unit passing, the best has the fewest failures and then the least
# tau. At gm/ID 16 the branch of 0.2 (tau 1.44 ns) fails the pole and, with
# noise held to 190 uV, the noise, while the branch of 0.5 (2.06 ns) fails only
# a gain of 4000.
proc best_of {folds} {
    global stage
    set two $stage
    dict set two devices input gm_id 16
    dict set two pole_ratio 6
    dict set two gain_limit 4000
    dict set two noise_limit [expr {190e-6 * 1.15}]
    dict set two vary [list fold $folds]
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    list [dict get $choice chosen] [dict get [lindex $results [dict get $choice best]] stage fold] \
        [lmap result $results {dict get $result failures}]
}

test best_fewest_failures {the best failing unit has the fewest failures, not the least tau} -body {
    best_of {0.2 0.5}
} -result {{} 0.5 {{noise pole} gain}}

test best_fewest_failures_reversed {the same with the candidates reversed} -body {
    best_of {0.5 0.2}
} -result {{} 0.5 {gain {noise pole}}}

# The load follows C_j (design review T3). With a small C_gg a unit the
# 165 fF C_j settles faster than the 120 fF one into a fixed 2.5 pF, and
# slower when the load is eight C_j of the following stage and 0.6 pF.
proc chosen_by_load {sides load load_cj} {
    global base cases
    set fh [open $base]
    set text [string map {{cg 1e-14} {cg 3e-15}} [read $fh]]
    close $fh
    set path [makeFile $text smallci.tcl $cases]
    set two [sizer::stage::read $path]
    removeFile smallci.tcl $cases
    dict set two tau_limit 3.5e-9
    dict set two hold 30e-9
    dict set two load $load
    dict set two load_cj $load_cj
    dict set two vary [list mim_side $sides]
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    set unit [sizer::model::capacitors [dict get [lindex $results [dict get $choice chosen]] stage] tt]
    format %.0f [expr {[dict get $unit C_j] * 1e15}]
}

test load_follows_cj_choice {120 fF and 165 fF units, a fixed load and one that follows C_j} -body {
    list [chosen_by_load {5.29 6.24} 2.5e-12 0] [chosen_by_load {5.29 6.24} 0.6e-12 8]
} -result {165 120}

test load_follows_cj_choice_reversed {the same with the candidates reversed} -body {
    list [chosen_by_load {6.24 5.29} 2.5e-12 0] [chosen_by_load {6.24 5.29} 0.6e-12 8]
} -result {165 120}

test none_passes {no unit meets a tight current limit} -body {
    set tight $stage
    dict set tight current_limit 0.1e-3
    dict get [sizer::size::choose $tight] chosen
} -result {}

# the command
test size_command {sizer size on the synthetic stage} -body {
    lassign [sizer_run size $base] status output
    list $status [regexp {load C_L = 0.5 pF \(the fixed part from the stage file\)} $output] \
        [regexp {chosen: candidate 2 \(input.gm_id 16\), the least tau} $output] \
        [regexp {\n  3  20 +45.3 +2.117 +45.3 +1.358 +2.117 ss_hot .* passes\n} $output] \
        [regexp {N\* = 58.69 on the grid .* N drawn = 53.33 at 1.600 mA, the most that the current budget allows} $output] \
        [regexp {\nreset +nfet_01v8_lvt +[0-9.]+ +0.50 } $output]
} -result {0 1 1 1 1 1}

test size_load_option {a load from the command line is used and named} -body {
    lassign [sizer_run size -load 0.4e-12 $base] status output
    list $status [regexp {load C_L = 0.4 pF \(the fixed part from the command line\)} $output]
} -result {0 1}

test size_load_garbled {a load that is not a number is a usage error} -body {
    lindex [sizer_run size -load 1pF $base] 0
} -result 2

test size_load_nan {a load of nan is a usage error} -body {
    lassign [sizer_run size -load nan $base] status output
    list $status [string match {*-load needs the fixed part of C_L in farads, not 'nan'*} $output]
} -result {2 1}

test size_load_negative {a load just below zero is a usage error, zero is taken} -body {
    list [lindex [sizer_run size -load -1e-15 $base] 0] [lindex [sizer_run size -load 0 $base] 0]
} -result {2 0}

test size_load_inf {a load of inf is a usage error} -body {
    lassign [sizer_run predict -load inf $base] status output
    list $status [string match {*-load needs the fixed part of C_L in farads, not 'inf'*} $output]
} -result {2 1}

test size_no_stage {sizer size on a file that is not there} -body {
    lassign [sizer_run size [file join $cases no_such_stage.tcl]] status output
    list $status [string match {*cannot be read*} $output]
} -result {1 1}

test size_usage {sizer size with two stages} -body {
    lindex [sizer_run size $base $base] 0
} -result 2

test size_none_exit {no unit passes, so the command prints the best and fails with its failures} -body {
    set path [variant tight.tcl {{^current_limit .*$} {current_limit 0.1e-3}}]
    lassign [sizer_run size $path] status output
    list $status [string match {*fails settling*no unit passes; the best is candidate*N\* = *no candidate unit meets every check. The best, candidate * fails settling*} $output]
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
    foreach row [sizer::size::predictions [dict create stage $one N 40 switch_width 0]] {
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

# predict names the unit that size chose, by the same number
test predict_names_chosen {sizer predict's first line names the candidate that sizer size chose} -body {
    lassign [sizer_run size $base] size_status size_output
    lassign [sizer_run predict $base] predict_status predict_output
    regexp -line {^chosen: candidate (\d+) } $size_output -> chosen
    regexp -line {^candidate (\d+) \(} $predict_output -> predicted
    list $size_status $predict_status $chosen $predicted
} -result {0 0 2 2}

# N* of the chosen unit (input at gm/ID 16) worked out apart from the sizer's
# curves: the grid N_min 2^(k/steps), and at each point the worst corner's
# tau = ((A + N c_i)(B + C_M) - C_f^2) / (N g_m C_f) with A = C_f + C_s + C_k,
# B = C_f + C_L and C_M the output cascodes' drains drawn for N units. C_k
# holds the reset switch at that N, whose width has its own hand test in
# tests/sizer_model.test.
proc grid_optimum {} {
    global stage
    set one $stage
    dict set one devices input gm_id 16
    set units [sizer::size::units $one]
    lassign [dict get $one grid] minimum maximum steps
    set best ""
    for {set k 0} {$minimum * 2.0 ** ($k / double($steps)) <= $maximum * (1 + 1e-12)} {incr k} {
        set N [expr {$minimum * 2.0 ** ($k / double($steps))}]
        set width [dict get [sizer::model::switch_width $one $units $N] width]
        set worst 0.0
        foreach corner [dict keys [dict get $one corners]] {
            set unit [dict get $units $corner]
            set caps [sizer::model::capacitors $one $corner]
            dict with caps {}
            set C_k [expr {[dict get $one ck] + [sizer::model::switch_capacitance $unit $width]}]
            set A [expr {$C_f + $C_s + $C_k}]
            set B [expr {$C_f + [sizer::model::load $one $corner]}]
            set C_M [sizer::model::output_capacitance $one [dict get $unit devices] $N]
            set tau [expr {(($A + $N * [dict get $unit c_i]) * ($B + $C_M) - $C_f * $C_f) \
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
