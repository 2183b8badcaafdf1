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
        [string match "*unknown.tcl:71: unknown key 'lod' (keys are *, load, *)" $message]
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

# The boosters' figures are varied by booster.ROLE.KEY and booster.ROLE.PART.KEY.
# The cascodes' own boost is gone, both as a device key and in vary.
test stage_vary_booster {a booster's capacitor and its pair's gm/ID varied together} -body {
    set path [variant varybooster.tcl {{^vary .*$} {vary {booster.pcas.cc booster.ncas.cc} {0 2e-15}
vary booster.pcas.pair.gm_id {20 24}}}]
    lmap candidate [sizer::stage::candidates [sizer::stage::read $path]] {
        list [dict get $candidate boosters pcas cc] [dict get $candidate boosters ncas cc] \
            [dict get $candidate boosters pcas pair gm_id]
    }
} -cleanup {removeFile varybooster.tcl $cases} -result {{0 0 20} {0 0 24} {2e-15 2e-15 20} {2e-15 2e-15 24}}

test stage_vary_boost_gone {vary on a cascode's boost, which the boosters' lines replace} -body {
    set path [variant varyboost.tcl {{^vary .*$} {vary {ncas.boost pcas.boost} {10 20}}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile varyboost.tcl $cases} -match glob -result {1 {*vary names 'ncas.boost'*}}

test stage_boost_key_gone {a boost on a cascode's device line} -body {
    set path [variant boostkey.tcl {{^(device ncas .*)$} {\1 boost 10}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile boostkey.tcl $cases} -match glob -result {1 {*ncas: unknown key 'boost'}}

test stage_booster_no_tail {a booster line without its tail} -body {
    set path [variant notail.tcl [list {tail \{pfet_01v8_lvt gm_id 10 length 1\}} {}]]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile notail.tcl $cases} -match glob -result {1 {*booster ncas has no tail}}

test stage_booster_polarity {a PMOS mirror under the PMOS pair of a symmetrical booster} -body {
    set path [variant boosterpolarity.tcl [list {mirror \{nfet_01v8_lvt} "mirror \{pfet_01v8_lvt"]]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile boosterpolarity.tcl $cases} -match glob -result {1 {*ncas mirror: pfet_01v8_lvt has the wrong polarity*}}

test stage_booster_role {a booster on a device that is not a cascode} -body {
    set path [variant boostersink.tcl {} "booster sink simple placement 1 cc 0 pair {pfet_01v8_lvt gm_id 20 length 0.5} \
        mirror {nfet_01v8_lvt gm_id 20 length 0.5} tail {pfet_01v8_lvt gm_id 10 length 1}\n"]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile boostersink.tcl $cases} -match glob -result {1 {*a booster is for a cascode, ncas or pcas, not 'sink'}}

test stage_booster_kind {a booster of a kind the sizer does not know} -body {
    set path [variant boosterkind.tcl {{^booster pcas symmetrical} {booster pcas telescopic}}]
    list [catch {sizer::stage::read $path} message] $message
} -cleanup {removeFile boosterkind.tcl $cases} -match glob -result {1 {*pcas: the kind must be one of symmetrical, simple, not 'telescopic'}}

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
# the current, against the worst of each corner's figures taken here: the
# amplifier with the boosters' tails, the noise with the network's K_th and
# the effective gain's slope error, worst by its magnitude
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
    set tails [dict get $result tails]
    set figures {}
    foreach name $order {
        set unit [sizer::model::unit $one $name]
        set amplifier [sizer::model::amplifier $one $name $unit $N $width $tails]
        set loop [sizer::loop::analyse $one $unit $amplifier $N $tails]
        set amplifier [dict merge [sizer::model::with_noise $one $amplifier [dict get $loop K_th]] $loop]
        dict set amplifier gain_error [dict get [sizer::gain::effective $one $name $unit [dict get $amplifier G_tau]] error_pct]
        dict set figures $name $amplifier
    }
    set tt [dict get $figures tt]
    set hot [dict get $figures ss_hot]
    set checks {}
    foreach {figure pick} {tau max settle_time max noise max gain min swing min pole min gain_error magnitude
            phase_margin min booster_phase_margin min booster_low min booster_high min} {
        set a [dict get $tt $figure]
        set b [dict get $hot $figure]
        if {$pick eq "magnitude"} {
            set expected [expr {abs($a) > abs($b) ? $a : $b}]
        } else {
            set expected [expr "$pick\($a, $b\)"]
        }
        lappend checks [expr {$a != $b}] [expr {[dict get $result $figure] == $expected}]
    }
    return $checks
}

test evaluate_worst {every figure of evaluate is the worst of the two corners} -body {
    worst_by_hand {tt ss_hot}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test evaluate_worst_reversed {the same with the corners read the other way round} -body {
    worst_by_hand {ss_hot tt}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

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

# The gain at the ends of the swing is printed and no longer checked, so
# its limit's case is now the effective gain's slope error, which is
# negative here and held by its magnitude
test limit_gain_error {the slope error just past and just inside its limit} -body {
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set error [dict get [sizer::size::evaluate $one] gain_error]
    lmap factor {0.999 1.001} {
        dict set one gain_error_limit [expr {abs($error) * $factor}]
        dict get [sizer::size::evaluate $one] failures
    }
} -result {gain_error {}}

# The new checks just inside and just past their limits, on the figures of
# one passing unit with one figure moved
set passing [apply {{} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set result [sizer::size::evaluate $one]
    dict set result stage $one
}}]

proc moved {figure value} {
    global passing
    sizer::size::failures [dict get $passing stage] [dict replace $passing $figure $value]
}

test limit_passing_unit {the unit whose figures are moved keeps every check} -body {
    dict get $passing failures
} -result {}

test limit_gain_error_sign {a slope error of either sign just inside and just past 0.4%} -body {
    lmap value {0.3999 0.4001 -0.3999 -0.4001} {moved gain_error $value}
} -result {{} gain_error {} gain_error}

test limit_phase_margin {the main loop's margin just inside and just past 60 degrees} -body {
    lmap value {60.001 59.999} {moved phase_margin $value}
} -result {{} phase_margin}

test limit_booster_phase_margin {a booster loop's margin just inside and just past 60 degrees} -body {
    lmap value {60.001 59.999} {moved booster_phase_margin $value}
} -result {{} booster_phase_margin}

test limit_booster_low {a booster's unity-gain frequency just above and just below twice the crossing} -body {
    lmap value {2.0001 1.9999} {moved booster_low $value}
} -result {{} booster_slow}

test limit_booster_high {the sensed node's pole just above and just below the booster's unity-gain frequency} -body {
    lmap value {1.0001 0.9999} {moved booster_high $value}
} -result {{} booster_fast}

test limit_booster_room {a booster's least room just above and just below zero} -body {
    lmap value {1e-6 -1e-6} {moved booster_room $value}
} -result {{} booster_room}

test limit_crossing_room {the least room at the crossings just above and just below zero} -body {
    lmap value {1e-6 -1e-6} {moved crossing_room $value}
} -result {{} crossing_room}

test limit_current {the current at its limit, a rounding over it, and just past it} -body {
    lmap value {1.6e-3 1.6000000000001e-3 1.6016e-3} {moved current $value}
} -result {{} {} current}

# The crossings (sf and fs at 1.3 V and -40 C, design review U3) come from
# the stage's crossings key. The synthetic stage has none, so one is given
# here (the synthetic laws take any corner name), and a unit with boosters
# is judged there.
test crossing_room_evaluated {a unit with boosters is judged at the crossings} -body {
    set crossed $stage
    dict set crossed vary {}
    dict set crossed crossings {sf_cold {vdd 1.3 temp -40 cap typical process sf}}
    set result [sizer::size::evaluate $crossed]
    list [dict exists $result crossing_room] [dict get $result crossing_room_corner]
} -result {1 sf_cold}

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
# most that fits. The synthetic unit at gm/ID 20 has N* = 45.25, and its
# current a unit is its own 30 uA and four times each booster's tail (two
# sides, and a symmetrical booster's outputs draw its tail again).
proc drawn_at {scale} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    dict set one current_limit 1.0
    set free [sizer::size::evaluate $one]
    set tails [dict get $free tails]
    set each [expr {30e-6 + 4.0 * ([dict get $tails pcas] + [dict get $tails ncas])}]
    set budget [expr {[dict get $free optimum] * $each * $scale}]
    dict set one current_limit $budget
    set result [sizer::size::evaluate $one]
    set tails [dict get $result tails]
    set each [expr {30e-6 + 4.0 * ([dict get $tails pcas] + [dict get $tails ncas])}]
    list [format %.2f [dict get $result optimum]] [near [dict get $result N] [expr {$budget / $each}] 1e-9] \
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
# pole under 3/tau and its boosters' loops under 60 degrees, so the branch
# of 0.5 is chosen (design review R3: a unit that misses a check is never
# drawn for its speed).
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
} -result {0.5 0.2 {pole booster_phase_margin}}

test fastest_failing_rejected_reversed {the same with the candidates reversed} -body {
    chosen_fold {0.5 0.2}
} -result {0.5 0.2 {pole booster_phase_margin}}

# With no unit passing, the best has the greatest rank: the least of its
# margins against the rows of settling, gain error, noise and current, and
# the fewest failures no longer decide. At gm/ID 16 both branches miss a
# slope error held to 0.1%, and the branch of 0.2 misses the pole and its
# boosters' loop margin as well, which do not rank. Its slope error is the
# smaller, so it is the best. Each rank is worked out here from the unit's
# figures, and the best must be the greater.
proc best_of {folds} {
    global stage
    set two $stage
    dict set two devices input gm_id 16
    dict set two gain_error_limit 0.1
    dict set two vary [list fold $folds]
    set choice [sizer::size::choose $two]
    set results [dict get $choice results]
    set ranks {}
    foreach result $results {
        lappend ranks [expr {min((19e-9 - [dict get $result settle_time]) / 19e-9,
            (0.1 - abs([dict get $result gain_error])) / 0.1, (250e-6 - [dict get $result noise]) / 250e-6)}]
    }
    set best [dict get $choice best]
    list [dict get $choice chosen] [dict get [lindex $results $best] stage fold] \
        [expr {[lindex $ranks $best] > [lindex $ranks [expr {1 - $best}]]}] \
        [near [dict get [lindex $results 0] rank] [lindex $ranks 0] 1e-9] \
        [near [dict get [lindex $results 1] rank] [lindex $ranks 1] 1e-9] \
        [lmap result $results {dict get $result failures}]
}

test best_greatest_rank {the best failing unit has the greatest rank} -body {
    best_of {0.2 0.5}
} -result {{} 0.2 1 1 1 {{gain_error pole booster_phase_margin} gain_error}}

test best_greatest_rank_reversed {the same with the candidates reversed} -body {
    best_of {0.5 0.2}
} -result {{} 0.2 1 1 1 {gain_error {gain_error pole booster_phase_margin}}}

# rank: the least margin, each a part of its limit. The synthetic stage
# allows 19 ns of settling, 0.4% of slope error, 250 uV and 1.6 mA.
#   settling 17.1 ns leaves 0.1 of 19 ns, a slope error of -0.2% 0.5 and
#   175 uV 0.3, and 1.6 mA counts only beyond the budget: 0.1
#   settling 13.3 ns leaves 0.3 and 225 uV 0.1: 0.1, from the noise
#   a slope error of +0.36% leaves 0.1, the other rows 0.3
#   1.76 mA is 0.1 beyond 1.6 mA: -0.1
proc ranked {settle gain_error noise current} {
    global stage
    sizer::size::rank $stage [dict create settle_time $settle gain_error $gain_error noise $noise current $current]
}

test rank_least_margin {the least margin ranks, from each row in turn} -body {
    list [near [ranked 17.1e-9 -0.2 175e-6 1.6e-3] 0.1] [near [ranked 13.3e-9 -0.2 225e-6 1.6e-3] 0.1] \
        [near [ranked 13.3e-9 0.36 175e-6 1.2e-3] 0.1] [near [ranked 13.3e-9 -0.2 175e-6 1.76e-3] -0.1]
} -result {1 1 1 1}

test rank_missing {a result without its noise cannot be ranked} -body {
    list [catch {sizer::size::rank $stage {settle_time 17e-9 gain_error 0.1 current 1e-3}} message] $message
} -match glob -result {1 {*"noise"*}}

test best_orders {the greatest rank of unequal ones in both orders, among the evaluated only} -body {
    set results [list {rank 0.1} {rank -0.2} {rank 0.3}]
    list [sizer::size::best $results {0 1 2}] [sizer::size::best [lreverse $results] {0 1 2}] \
        [sizer::size::best $results {0 1}] [sizer::size::best $results {1}] [sizer::size::best $results {}]
} -result {2 0 0 1 {}}

test best_equal {of equal ranks the first is the best} -body {
    sizer::size::best [list {rank 0.1} {rank 0.1}] {0 1}
} -result 0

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

# the command. N* and tau* come from the curves, which hold no boosters, so
# the unit at gm/ID 20 keeps N* = 45.25 and tau* = 2.117 ns. Every unit is
# drawn at the 1.6 mA budget, so N is 1.6 mA over the unit's own 30 uA and
# four times each booster's tail.
test size_command {sizer size on the synthetic stage} -body {
    lassign [sizer_run size $base] status output
    set chosen $stage
    dict set chosen vary {}
    dict set chosen devices input gm_id 16
    set tails [dict get [sizer::size::evaluate $chosen] tails]
    set N [expr {1.6e-3 / (30e-6 + 4.0 * ([dict get $tails pcas] + [dict get $tails ncas]))}]
    list $status [regexp {load C_L = 0.5 pF \(the fixed part from the stage file\)} $output] \
        [regexp {chosen: candidate 2 \(input.gm_id 16\), the least tau} $output] \
        [regexp {\n  3  20 +45.3 +2.117 +[0-9.]+ +1.600 +[0-9.]+ ss_hot .* passes\n} $output] \
        [regexp "N\\* = 58.69 on the grid .* N drawn = [format %.2f $N] at 1.600 mA, the most that the current budget allows" $output] \
        [regexp {\nreset +nfet_01v8_lvt +[0-9.]+ +0.50 } $output] \
        [regexp {\npcas.pair nfet_01v8_lvt +[0-9.]+ +0.30 +[0-9]+ +24.00 } $output]
} -result {0 1 1 1 1 1 1}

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

# Without a fixed load the boosters' loops keep less than 60 degrees, so a
# load of zero is sized and ends with the status of a missed check
test size_load_negative {a load just below zero is a usage error, zero is taken} -body {
    lassign [sizer_run size -load 0 $base] status output
    list [lindex [sizer_run size -load -1e-15 $base] 0] $status \
        [regexp {load C_L = 0 pF \(the fixed part from the command line\)} $output]
} -result {2 3 1}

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

test size_garbled_stage {sizer size on a stage with an unclosed brace} -body {
    set path [variant garbled.tcl {} "vary mim_side \{5.4 6.0\n"]
    lassign [sizer_run size $path] status output
    list $status [string match {*garbled.tcl*close-brace*} $output]
} -cleanup {removeFile garbled.tcl $cases} -result {1 1}

test size_bad_option {an option that sizer size does not take} -body {
    lassign [sizer_run size -corner tt $base] status output
    list $status [string match {*unknown option '-corner'*} $output]
} -result {2 1}

# No unit keeps a slope error of 0.1%, so sizer size writes the best unit
# and ends with a status of its own (design review U7). The best is the
# unit of the greatest rank, and its missed check is printed with its
# figure, corner and limit.
test size_misses_out {no unit passes: the best is written with -out, its misses printed, status 3} -body {
    set path [variant tight.tcl {{^gain_error_limit .*$} {gain_error_limit 0.1}}]
    set folder [file join $root build tests sizer_size tight]
    file delete -force $folder
    lassign [sizer_run size -out $folder $path] status output
    set choice [sizer::size::choose [sizer::stage::read $path]]
    set best [lindex [dict get $choice results] [dict get $choice best]]
    set line [format "  gain_error: %.3f %% at %s, within +- 0.100 %%" \
        [dict get $best gain_error] [dict get $best gain_error_corner]]
    regexp -line {^no unit keeps every check; the best is candidate (\d+) } $output -> number
    set fh [open [file join $folder predictions.tsv]]
    set rows [lsearch -all -inline -not -glob [split [string trim [read $fh]] \n] #*]
    close $fh
    list $status [dict get $choice chosen] [expr {$number == [dict get $choice best] + 1}] \
        [string match "*\nit misses:\n$line\n*" $output] \
        [string match {*sizer size: no candidate unit keeps every check; the best, candidate * is written to *} $output] \
        [llength $rows] [lindex [split [lindex $rows 0] \t] 0]
} -cleanup {removeFile tight.tcl $cases} -result {3 {} 1 1 1 3 corner}

test predict_names_best {sizer predict names the best unit when none passes} -body {
    set path [variant tight.tcl {{^gain_error_limit .*$} {gain_error_limit 0.1}}]
    lassign [sizer_run size $path] size_status size_output
    lassign [sizer_run predict $path] predict_status predict_output
    regexp -line {^no unit keeps every check; the best is candidate (\d+) } $size_output -> best
    regexp -line {^no unit passes, so these are for the best, candidate (\d+) \(} $predict_output -> predicted
    list $size_status $predict_status [expr {$best == $predicted}]
} -cleanup {removeFile tight.tcl $cases} -result {3 0 1}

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
# The boosters are given no tail, so the current is the unit's alone.
proc fault_rows {} {
    global stage
    set one $stage
    dict set one vary {}
    dict set one devices input gm_id 20
    set rows {}
    foreach row [sizer::size::predictions [dict create stage $one N 40 switch_width 0 tails {}]] {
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
