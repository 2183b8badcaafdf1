# Choice of N and of the unit amplifier, and the fault predictions
namespace eval sizer::size {}

proc sizer::size::default_stage {} {
    file join $sizer::root sizer stages mdac4.tcl
}

proc sizer::size::units {stage {changes {}}} {
    set units {}
    foreach corner [dict keys [dict get $stage corners]] {
        dict set units $corner [sizer::model::unit $stage $corner $changes]
    }
    return $units
}

# tau against N at every corner, and the worst corner's tau at each N. The
# reset switch is sized again at every N, because C_i moves its load.
proc sizer::size::curves {stage units} {
    set points [sizer::model::grid {*}[dict get $stage grid]]
    set taus {}
    set worst {}
    foreach N $points {
        set width [dict get [sizer::model::switch_width $stage $units $N] width]
        set largest 0.0
        dict for {corner unit} $units {
            set tau [dict get [sizer::model::amplifier $stage $corner $unit $N $width] tau]
            dict lappend taus $corner $tau
            set largest [expr {max($largest, $tau)}]
        }
        lappend worst $largest
    }
    dict create points $points taus $taus worst $worst
}

proc sizer::size::limits {stage} {
    set margin [expr {1.0 + [dict get $stage margin]}]
    dict create \
        tau [expr {[dict get $stage tau_limit] / $margin}] \
        settle_time [expr {([dict get $stage hold] - [dict get $stage dead_time]) / $margin}] \
        noise [expr {[dict get $stage noise_limit] / $margin}] \
        current [dict get $stage current_limit] \
        gain_error [dict get $stage gain_error_limit] \
        swing [dict get $stage swing] \
        saturation 0.0 \
        pole [dict get $stage pole_ratio] \
        phase_margin [dict get $stage phase_margin] \
        booster_phase_margin [dict get $stage phase_margin] \
        booster_low 2.0 booster_high 1.0 booster_room 0.0 crossing_room 0.0
}

# The figures that each corner gives and how the worst is picked. The gain
# error is worst by magnitude and keeps its sign.
namespace eval sizer::size {
    variable picks {
        tau greatest settle_time greatest noise greatest current greatest
        gain least swing least saturation least pole least gain_error magnitude
        phase_margin least booster_phase_margin least booster_low least booster_high least
        booster_room least
    }
}

# The worst corner of each figure that the corners hold: FIGURE -> value and
# FIGURE_corner -> name
proc sizer::size::worst {corners} {
    variable picks
    set names [dict keys $corners]
    set result {}
    foreach {figure pick} $picks {
        if {![dict exists [dict get $corners [lindex $names 0]] $figure]} {
            continue
        }
        set values {}
        foreach name $names {
            lappend values [dict get $corners $name $figure]
        }
        if {$pick eq "magnitude"} {
            set at [sizer::model::greatest [lmap value $values {expr {abs($value)}}]]
        } else {
            set at [sizer::model::$pick $values]
        }
        dict set result $figure [lindex $values $at]
        dict set result ${figure}_corner [lindex $names $at]
    }
    return $result
}

# The N drawn: N* where it fits the current budget, else the largest N that does
proc sizer::size::drawn {optimum unit_current budget} {
    set most [expr {$budget / $unit_current}]
    expr {$optimum <= $most ? $optimum : $most}
}

# Every figure of N units at every corner, with the reset switch for that N
# and the boosters' tail currents a unit
proc sizer::size::at {stage units N {width {}} {tails {}}} {
    if {$width eq ""} {
        set width [dict get [sizer::model::switch_width $stage $units $N] width]
    }
    set corners {}
    dict for {corner unit} $units {
        dict set corners $corner [sizer::model::amplifier $stage $corner $unit $N $width $tails]
    }
    dict merge [worst $corners] [dict create N $N switch_width $width corners $corners tails $tails]
}

# The checks: figure, sense against its limit, and the name printed. The
# gain at the ends of the swing is printed, not checked (architecture,
# Budgets: Gain error).
namespace eval sizer::size {
    variable checks {
        tau above settling settle_time above settle_time current above current
        gain_error magnitude gain_error swing below swing saturation below headroom
        noise above noise pole below pole phase_margin below phase_margin
        booster_phase_margin below booster_phase_margin booster_low below booster_slow
        booster_high below booster_fast booster_room below booster_room crossing_room below crossing_room
    }
}

proc sizer::size::failures {stage result} {
    variable checks
    set limits [limits $stage]
    set failures {}
    foreach {figure sense name} $checks {
        if {![dict exists $result $figure]} {
            continue
        }
        set value [dict get $result $figure]
        set limit [dict get $limits $figure]
        # N is drawn at the current budget, so the current may sit a
        # rounding above it
        if {$figure eq "current"} {
            set limit [expr {$limit * (1.0 + 1e-12)}]
        }
        if {($sense eq "above" && $value > $limit) || ($sense eq "below" && $value < $limit)
                || ($sense eq "magnitude" && abs($value) > $limit)} {
            lappend failures $name
        }
    }
    return $failures
}

# Each missed check with its figure, its corner and its limit, as printed
proc sizer::size::misses {stage result} {
    variable checks
    set limits [limits $stage]
    set lines {}
    foreach {figure sense name} $checks {
        if {$name ni [dict get $result failures]} {
            continue
        }
        lassign [scaled $figure [dict get $result $figure]] value unit
        lassign [scaled $figure [dict get $limits $figure]] limit
        set word [dict get {above "at most" below "at least" magnitude "within +-"} $sense]
        lappend lines [format "%s: %s%s at %s, %s %s%s" $name $value $unit \
            [dict get $result ${figure}_corner] $word $limit $unit]
    }
    return $lines
}

# A figure in the units it is printed in
proc sizer::size::scaled {figure value} {
    switch -- $figure {
        tau - settle_time {return [list [format %.3f [expr {$value * 1e9}]] " ns"]}
        noise {return [list [format %.1f [expr {$value * 1e6}]] " uV"]}
        current {return [list [format %.3f [expr {$value * 1e3}]] " mA"]}
        swing - saturation - booster_room - crossing_room {return [list [format %.1f [expr {$value * 1e3}]] " mV"]}
        gain_error {return [list [format %.3f $value] " %"]}
        phase_margin - booster_phase_margin {return [list [format %.1f $value] " degrees"]}
        pole {return [list [format %.2f $value] "/tau"]}
        booster_low {return [list [format %.2f $value] " times the loop's crossing"]}
        booster_high {return [list [format %.2f $value] " (node pole over the booster's unity-gain frequency)"]}
    }
    list [format %.4g $value] ""
}

# The tail current a unit of each booster, placed by the sizer's rule at
# each corner's crossing of the main loop (sizer::booster::tail_current):
# 1/tau in the first pass, and the network's crossing with the boosters of
# the pass before in the others
proc sizer::size::design_boosters {stage units result} {
    set tails {}
    set finger [dict get $stage finger_width]
    dict for {role spec} [dict get $stage boosters] {
        set corners {}
        dict for {corner unit} $units {
            set figures [dict get $unit boosters $role]
            set cascode [dict get $unit devices $role]
            set tau [dict get $result corners $corner tau]
            if {[dict size [dict get $result tails]]} {
                set figures_at [dict get $result corners $corner]
                set net [dict get [sizer::loop::network $stage $unit $figures_at [dict get $result N] \
                    [dict get $result tails]] net]
                set tau [expr {1.0 / (2.0 * acos(-1) * [dict get [sizer::network::margin $net main] crossing_hz])}]
            }
            dict set corners $corner [dict create \
                tau $tau \
                gm_per_a [dict get $figures gm_per_a] \
                c_gate [expr {[dict get $cascode cgg] - [dict get $cascode cgs]}] \
                c_drain_per_a [drains_per_ampere $figures]]
        }
        dict set tails $role [dict get [sizer::booster::tail_current [dict get $spec placement] [dict get $spec cc] $corners] current]
    }
    return $tails
}

# The booster's output devices' drain capacitance per ampere of its tail,
# each drain a strip of its width
proc sizer::size::drains_per_ampere {figures} {
    set strip $sizer::tables::junction_length
    set total 0.0
    foreach name {mirror_out pull} {
        set point [dict get $figures $name]
        set width [expr {0.5 / [dict get $point id_w]}]
        set total [expr {$total + $width * [dict get $point cdd_w]
            + [sizer::model::junction $point d [expr {$strip * $width}] [expr {2.0 * $width}] $width]}]
    }
    return $total
}

# The unit's current a unit with its boosters' tails, at the design corner
proc sizer::size::unit_current {stage units tails} {
    set unit [dict get $units [dict get $stage design_corner]]
    set current [dict get $unit current]
    dict for {role tail} $tails {
        set current [expr {$current + 2.0 * [dict get $unit boosters $role supply_per_a] * $tail}]
    }
    return $current
}

# Passes of the booster design: the tails follow tau at the N drawn, and N
# the current with the tails
namespace eval sizer::size {
    variable design_passes 4
}

# One candidate unit: N* over the worst corner, the boosters sized at the N
# drawn, then every check at that N
proc sizer::size::evaluate {stage} {
    variable design_passes
    set units [units $stage]
    set curves [curves $stage $units]
    set points [dict get $curves points]
    set worst [dict get $curves worst]
    set best [sizer::model::optimum $worst]
    set optimum [lindex $points $best]

    set tails {}
    for {set pass 0} {$pass < $design_passes} {incr pass} {
        set N [drawn $optimum [unit_current $stage $units $tails] [dict get $stage current_limit]]
        set result [at $stage $units $N {} $tails]
        if {[dict size [dict get $stage boosters]] == 0} {
            break
        }
        set tails [design_boosters $stage $units $result]
    }
    set N [drawn $optimum [unit_current $stage $units $tails] [dict get $stage current_limit]]
    set result [at $stage $units $N {} $tails]

    # the effective gain and the loops at every corner, and the noise again
    # with the network's K_th
    set corners {}
    dict for {corner figures} [dict get $result corners] {
        set unit [dict get $units $corner]
        set gain [sizer::gain::effective $stage $corner $unit [dict get $figures G_tau]]
        dict set figures gain_error [dict get $gain error_pct]
        dict set figures gain_effective [dict get $gain effective_gain]
        dict set figures gain_segment [dict get $gain segment]
        set loop [sizer::loop::analyse $stage $unit $figures $N $tails]
        set figures [dict merge $figures $loop]
        set figures [sizer::model::with_noise $stage $figures [dict get $loop K_th]]
        set room Inf
        dict for {role booster} [dict get $unit boosters] {
            set room [expr {min($room, [dict get $booster pair_margin], [dict get $booster tail_margin],
                [dict get $booster range_margin])}]
        }
        dict set figures booster_room $room
        dict set corners $corner $figures
    }
    set result [dict merge $result [worst $corners] [dict create corners $corners]]
    set result [dict merge $result [crossings $stage $units]]
    dict set result optimum $optimum
    dict set result optimum_tau [lindex $worst $best]
    dict set result refined [sizer::model::refine $points $worst $best]
    dict set result units $units
    dict set result curves $curves
    dict set result failures [failures $stage $result]
    dict set result rank [rank $stage $result]
    return $result
}

# The boosters' room at the crossings outside the corners (design review
# U3): the least of every booster's pair, tail and output-range margins,
# with the crossing where it is least. The cascodes are found again at the
# crossing at their design densities, at VCM and both ends of the swing,
# for the gates that the boosters must reach.
proc sizer::size::crossings {stage units} {
    if {![dict exists $stage crossings] || [dict size [dict get $stage crossings]] == 0
            || [dict size [dict get $stage boosters]] == 0} {
        return {}
    }
    set design [dict get $units [dict get $stage design_corner] devices]
    set source [dict get $stage source]
    set range [dict get $stage gm_id_range]
    set swing [dict get $stage swing]
    set vcm [dict get $stage vcm]
    set least Inf
    set where ""
    set rooms {}
    dict for {name crossing} [dict get $stage crossings] {
        set vdd [dict get $crossing vdd]
        set room Inf
        dict for {role spec} [dict get $stage boosters] {
            set point [dict get $design $role]
            set gates {}
            foreach shift [list 0.0 [expr {-$swing}] $swing] {
                set output [expr {$vcm + $shift}]
                if {$role eq "pcas"} {
                    set rail [dict get $stage devices psrc vds]
                    set vds [expr {$vdd - $rail - $output}]
                } else {
                    set rail [dict get $stage devices sink vds]
                    set vds [expr {$output - $rail}]
                }
                set again [sizer::model::guarded "$role at $name, outputs at VCM [format %+.3f $shift] V" \
                    {sizer::model::operate $source $name [dict get $point device] [dict get $point length] $vds $rail \
                        [expr {[dict get $point current] / [dict get $point width]}] $range}]
                lappend gates [sizer::booster::gate $stage $vdd $role $again]
            }
            set figures [sizer::booster::figures $stage $name $vdd $role $gates \
                [sizer::booster::densities $stage $role]]
            set room [expr {min($room, [dict get $figures pair_margin], [dict get $figures tail_margin],
                [dict get $figures range_margin])}]
        }
        dict set rooms $name $room
        if {$room < $least} {
            set least $room
            set where $name
        }
    }
    dict create crossing_room $least crossing_room_corner $where crossing_rooms $rooms
}

# The unit's worst-corner margin against the specification's rows, as a
# part of each limit: settling within the hold less the dead time, the
# finite gain's share of the gain error and noise. The least ranks a unit
# when none keeps every check. N is drawn within the current budget, so
# current counts only where a unit exceeds it by more than the rounding
# that failures allows.
proc sizer::size::rank {stage result} {
    set settle [expr {[dict get $stage hold] - [dict get $stage dead_time]}]
    set margins [list \
        [expr {($settle - [dict get $result settle_time]) / $settle}] \
        [expr {([dict get $stage gain_error_limit] - abs([dict get $result gain_error])) / [dict get $stage gain_error_limit]}] \
        [expr {([dict get $stage noise_limit] - [dict get $result noise]) / [dict get $stage noise_limit]}]]
    set budget [dict get $stage current_limit]
    if {[dict get $result current] > $budget * (1.0 + 1e-12)} {
        lappend margins [expr {($budget - [dict get $result current]) / $budget}]
    }
    lindex $margins [sizer::model::least $margins]
}

proc sizer::size::describe {choice} {
    set words {}
    foreach {paths value} $choice {
        lappend words "[join $paths ,] $value"
    }
    join $words {, }
}

# Every candidate evaluated, the index of the least tau among those that
# pass, and the best of those evaluated: the greatest worst-corner margin
# against the specification's rows
proc sizer::size::choose {stage} {
    set results {}
    set passing {}
    set evaluated {}
    set index 0
    foreach candidate [sizer::stage::candidates $stage] {
        set status [catch {evaluate $candidate} result options]
        if {$status} {
            set code [dict get $options -errorcode]
            if {$code eq {SIZER GRID}} {
                return -code error -errorcode $code \
                    "candidate [expr {$index + 1}] ([describe [dict get $candidate choice]]): $result"
            }
            if {$code ne {SIZER RANGE}} {
                return -options $options $result
            }
            set result [dict create failures range message $result]
        } else {
            lappend evaluated $index
            if {[llength [dict get $result failures]] == 0} {
                lappend passing $index
            }
        }
        dict set result stage $candidate
        lappend results $result
        incr index
    }
    dict create results $results chosen [fastest $results $passing] best [best $results $evaluated]
}

# Of the results at the given indices, the index of the least tau, or nothing
proc sizer::size::fastest {results indices} {
    if {[llength $indices] == 0} {
        return ""
    }
    set taus [lmap index $indices {dict get [lindex $results $index] tau}]
    lindex $indices [sizer::model::least $taus]
}

# The index of the greatest rank (the worst-corner margin against the
# specification's rows), the first of equal ones
proc sizer::size::best {results indices} {
    if {[llength $indices] == 0} {
        return ""
    }
    set ranks [lmap index $indices {dict get [lindex $results $index] rank}]
    lindex $indices [sizer::model::greatest $ranks]
}

# ?-load C_L? ?-out DIR? ?STAGE?
proc sizer::size::arguments {arguments {allowed {-load}}} {
    set options [dict create -load {} -out {}]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {$option ni $allowed} {
            return -code error -errorcode {SIZER USAGE} "unknown option '$option'"
        }
        if {[llength $arguments] == 0} {
            return -code error -errorcode {SIZER USAGE} "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    set load [dict get $options -load]
    if {$load ne "" && (![sizer::finite $load] || $load < 0)} {
        return -code error -errorcode {SIZER USAGE} "-load needs the fixed part of C_L in farads, not '$load'"
    }
    if {[llength $arguments] > 1} {
        return -code error -errorcode {SIZER USAGE} "too many arguments"
    }
    set path [expr {[llength $arguments] ? [lindex $arguments 0] : [default_stage]}]
    set stage [sizer::stage::read $path]
    dict set stage load_from "the stage file"
    if {$load ne ""} {
        dict set stage load $load
        dict set stage load_from "the command line"
    }
    dict set stage out [dict get $options -out]
    return $stage
}

# Roles file: INSTANCE ROLE FRACTION a line, the instances that the drawn
# roles size in a schematic
proc sizer::size::roles {path} {
    set result {}
    foreach record [sizer::records $path "roles file"] {
        lassign $record number words
        if {[llength $words] != 3} {
            return -code error -errorcode {SIZER INPUT} "$path:$number: expected INSTANCE ROLE FRACTION"
        }
        lassign $words instance role fraction
        if {$role ni $sizer::model::roles} {
            return -code error -errorcode {SIZER INPUT} "$path:$number: unknown role '$role' (roles are $sizer::model::roles)"
        }
        if {![sizer::finite $fraction] || $fraction <= 0} {
            return -code error -errorcode {SIZER INPUT} "$path:$number: the fraction of $instance must be above zero, not '$fraction'"
        }
        if {[dict exists $result $instance]} {
            return -code error -errorcode {SIZER INPUT} "$path:$number: $instance is given twice"
        }
        dict set result $instance [list $role $fraction]
    }
    if {[dict size $result] == 0} {
        return -code error -errorcode {SIZER INPUT} "$path names no instance"
    }
    return $result
}

# W, L and nf of every instance of a roles file for the drawn result. The
# finger is rounded to 10 nm, so W is a whole number of equal fingers.
proc sizer::size::instance_sizes {result roles} {
    set stage [dict get $result stage]
    set N [dict get $result N]
    set design [dict get $stage design_corner]
    set finger [dict get $stage finger_width]
    set lines {}
    dict for {instance entry} $roles {
        lassign $entry role fraction
        set point [dict get $result units $design devices $role]
        set width [expr {$fraction * $N * [dict get $point width]}]
        set fingers [sizer::model::fingers $width $finger]
        set each [expr {max(0.42, round($width / $fingers * 100.0) / 100.0)}]
        lappend lines [format "%s W=%.2f L=%g nf=%d" $instance [expr {$each * $fingers}] [dict get $point length] $fingers]
    }
    return $lines
}

proc sizer::size::relative {path} {
    string map [list $sizer::root/ {}] [file normalize $path]
}

# Sizes for every schematic with a roles file beside it, and the predictions
# that the benches compare with
proc sizer::size::write_out {result folder} {
    file mkdir $folder
    set stage [dict get $result stage]
    set schematics [file join $sizer::root xschem]
    foreach path [lsort [glob -nocomplain -directory $schematics *.roles]] {
        set name [file rootname [file tail $path]]
        set fh [open [file join $folder $name.sizes] w]
        puts $fh "# $name: written by sizer size from [relative [dict get $stage path]], not to be edited"
        puts $fh [join [instance_sizes $result [roles $path]] \n]
        close $fh
    }
    set steps [step_taus $result]
    set fh [open [file join $folder predictions.tsv] w]
    puts $fh "# written by sizer size from [relative [dict get $stage path]] at N = [format %.4f [dict get $result N]], not to be edited"
    puts $fh "# tau_s is the step model's tau, fitted as the sizer bench fits; tau_note_s is the note's tau"
    puts $fh [join {corner tau_s tau_note_s noise_hold_v settle_time_s G_tau C_s_F C_f_F C_k_F C_L_F vsum_V} \t]
    dict for {corner figures} [dict get $result corners] {
        set caps [sizer::model::capacitors $stage $corner]
        puts $fh [join [list $corner [format %.6g [dict get $steps $corner]] \
            [format %.6g [dict get $figures tau]] [format %.6g [dict get $figures noise_hold]] \
            [format %.6g [dict get $figures settle_time]] [format %.6g [dict get $figures G_tau]] \
            [format %.6g [dict get $caps C_s]] [format %.6g [dict get $caps C_f]] \
            [format %.6g [dict get $figures C_k]] [format %.6g [dict get $figures C_L]] \
            [format %.6g [dict get $figures vsum]]] \t]
    }
    close $fh
}

# The step model's fitted tau at every corner of a result
proc sizer::size::step_taus {result} {
    set stage [dict get $result stage]
    set taus {}
    dict for {corner figures} [dict get $result corners] {
        set unit [dict get $result units $corner]
        dict set taus $corner [dict get [sizer::loop::step $stage $unit $figures [dict get $result N] \
            [dict get $result tails]] tau]
    }
    return $taus
}

proc sizer::size::heading {stage} {
    set limits [limits $stage]
    puts "stage [dict get $stage path], [string map {_ -} [dict get $stage topology]] folded cascode"
    set fixed [format "%.3g pF" [expr {[dict get $stage load] * 1e12}]]
    if {[dict get $stage load_cj] > 0} {
        set fixed "[format %g [dict get $stage load_cj]] C_j + $fixed"
    }
    puts [format "load C_L = %s (the fixed part from %s), C_k = %.3g fF of wiring and the reset switch, devices from the %s" \
        $fixed [dict get $stage load_from] [expr {[dict get $stage ck] * 1e15}] \
        [expr {[dict get $stage device_source] eq "lookup" ? "device tables" : "synthetic laws"}]]
    puts [format "checks at the drawn N: tau <= %.3g ns, settling with slewing <= %.3g ns, noise <= %.3g uV, current <= %.3g mA," \
        [expr {[dict get $limits tau] * 1e9}] [expr {[dict get $limits settle_time] * 1e9}] \
        [expr {[dict get $limits noise] * 1e6}] [expr {[dict get $limits current] * 1e3}]]
    puts [format "  gain error within +-%.3g %% over each segment, swing >= %.3g mV, folding pole >= %g/tau, every device in saturation," \
        [dict get $limits gain_error] [expr {[dict get $limits swing] * 1e3}] [dict get $limits pole]]
    puts [format "  phase margin >= %g degrees in the main loop and in each booster's loop, each booster's unity-gain frequency" \
        [dict get $limits phase_margin]]
    puts "  at least twice the loop's crossing and at most its node's pole, its pair, tail and output in saturation at every"
    puts [format "  corner and crossing; the gain at the ends of +-%.3g V a side is printed beside its target of %.4g" \
        [dict get $stage swing] [dict get $stage gain_limit]]
}

proc sizer::size::table {stage choice} {
    set paths [dict keys [dict get $stage vary]]
    set header [format "%3s" #]
    foreach path $paths {
        append header [format "  %-12s" [join $path ,]]
    }
    append header [format "  %7s %7s  %7s %6s  %7s %-8s %6s %7s %6s %5s %5s %5s %5s %5s  %s" \
        N* "tau* ns" N "I mA" "tau ns" "" "ts ns" "err %" ends swing noise pole pm bpm result]
    puts $header
    set index 0
    foreach result [dict get $choice results] {
        set line [format "%3d" [expr {$index + 1}]]
        foreach {path value} [dict get $result stage choice] {
            append line [format "  %-12s" $value]
        }
        if {[dict exists $result message]} {
            append line "  not evaluated: [dict get $result message]"
        } else {
            set failures [dict get $result failures]
            if {$index eq [dict get $choice chosen]} {
                set verdict chosen
            } elseif {[llength $failures]} {
                set verdict "fails [join $failures {, }]"
            } else {
                set verdict passes
            }
            set booster_margin [expr {[dict exists $result booster_phase_margin]
                ? [format %5.1f [dict get $result booster_phase_margin]] : [format %5s -]}]
            append line [format "  %7.1f %7.3f  %7.1f %6.3f  %7.3f %-8s %6.2f %7.3f %6.0f %5.0f %5.0f %5.1f %5.1f %s  %s" \
                [dict get $result optimum] [expr {[dict get $result optimum_tau] * 1e9}] \
                [dict get $result N] [expr {[dict get $result current] * 1e3}] \
                [expr {[dict get $result tau] * 1e9}] [dict get $result tau_corner] \
                [expr {[dict get $result settle_time] * 1e9}] [dict get $result gain_error] \
                [dict get $result gain] [expr {[dict get $result swing] * 1e3}] \
                [expr {[dict get $result noise] * 1e6}] [dict get $result pole] \
                [dict get $result phase_margin] $booster_margin $verdict]
        }
        puts $line
        incr index
    }
    puts "(N* and tau* at the least tau, the rest at the N drawn within the current budget and at the worst corner;"
    puts " ts is the settling time of the largest residue with slewing, err the effective gain's worst slope error,"
    puts " ends the least gain at the ends of the swing, swing in mV a side, noise in uV, pole the folding-node pole"
    puts " times tau, pm and bpm the phase margins of the main loop and of the boosters' loops in degrees)"
}

proc sizer::size::details {result} {
    set stage [dict get $result stage]
    puts [format "N* = %.2f on the grid (%.2f from a parabola in ln N) with tau* = %.3f ns, N drawn = %.2f at %.3f mA%s" \
        [dict get $result optimum] [dict get $result refined] [expr {[dict get $result optimum_tau] * 1e9}] \
        [dict get $result N] [expr {[dict get $result current] * 1e3}] \
        [expr {[dict get $result N] < [dict get $result optimum] ? ", the most that the current budget allows" : ""}]]
    puts ""
    puts [format "%-8s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %7s %6s %6s %5s %6s %5s %5s %6s %6s %6s" \
        corner "C_j" "C_L" "C_k" G_tau "g_m" "C_i" "C_M" "tau_A" "tau" "slew" "settle" "error" gain \
        swing VSUM pole K_th "hold" "samp" "total"]
    dict for {corner figures} [dict get $result corners] {
        set caps [sizer::model::capacitors $stage $corner]
        puts [format "%-8s %6.1f %6.3f %6.1f %6.2f %6.2f %6.3f %6.3f %6.1f %6.3f %6.2f %7.2f %6.4f %6.0f %5.0f %6.3f %5.1f %5.2f %6.1f %6.1f %6.1f" \
            $corner [expr {[dict get $caps C_j] * 1e15}] [expr {[dict get $figures C_L] * 1e12}] \
            [expr {[dict get $figures C_k] * 1e15}] [dict get $figures G_tau] \
            [expr {[dict get $figures g_m] * 1e3}] [expr {[dict get $figures C_i] * 1e12}] \
            [expr {[dict get $figures C_M] * 1e12}] [expr {[dict get $figures tau_A] * 1e12}] \
            [expr {[dict get $figures tau] * 1e9}] [expr {[dict get $figures slew_time] * 1e9}] \
            [expr {[dict get $figures settle_time] * 1e9}] [dict get $figures error_pct] [dict get $figures gain] \
            [expr {[dict get $figures swing] * 1e3}] [dict get $figures vsum] [dict get $figures pole] \
            [dict get $figures K_th] [expr {[dict get $figures noise_hold] * 1e6}] \
            [expr {[dict get $figures noise_sampling] * 1e6}] [expr {[dict get $figures noise] * 1e6}]]
    }
    puts "(C_j and C_k in fF, C_L, C_i and C_M in pF, g_m in mS, tau_A in ps, tau, slew and settle in ns, error in %"
    puts " of R after the hold less the dead time, swing in mV a side, VSUM in V, pole times tau, noise in uV at the input)"
    puts ""

    set N [dict get $result N]
    set design [dict get $stage design_corner]
    puts [format "%-6s %-15s %9s %7s %4s %7s %8s" role device "W um" "L um" nf gm/ID "I uA"]
    dict for {role point} [dict get $result units $design devices] {
        set width [expr {$N * [dict get $point width]}]
        set fingers [sizer::model::fingers $width [dict get $stage finger_width]]
        puts [format "%-6s %-15s %9.2f %7.2f %4d %7.2f %8.1f" $role [dict get $point device] \
            $width [dict get $point length] $fingers [dict get $point gm_id] \
            [expr {$N * [dict get $point current] * 1e6}]]
    }
    set switch [dict get $stage reset_switch]
    puts [format "%-6s %-15s %9.2f %7.2f %4d %7s %8s" reset [dict get $switch device] [dict get $result switch_width] \
        [dict get $switch length] 1 - -]
    set tails [dict get $result tails]
    dict for {role tail} $tails {
        set spec [dict get $stage boosters $role]
        set figures [dict get $result units $design boosters $role]
        dict for {part point} [dict get $figures points] {
            set current [expr {$N * $tail * [dict get $sizer::booster::shares $part]}]
            set width [expr {$current / [dict get $point id_w]}]
            puts [format "%-6s %-15s %9.2f %7.2f %4d %7.2f %8.1f" [string range "$role.$part" 0 11] \
                [dict get $point device] $width [dict get $point length] \
                [sizer::model::fingers $width [dict get $stage finger_width]] [dict get $point gm_id] [expr {$current * 1e6}]]
        }
        if {[dict get $spec cc] > 0} {
            puts [format "%-6s %-15s %9.1f fF at the booster's output" $role.cc cap [expr {$N * [dict get $spec cc] * 1e15}]]
        }
    }
    puts "(widths and currents a device at the N drawn, gm/ID at $design; reset is one summing-node switch,"
    puts " sized at [dict get [sizer::model::switch_width $stage [dict get $result units] $N] corner];"
    puts " a booster's part is each device of its pair or mirrors, or its tail; both sides' boosters are alike)"
    if {[dict size $tails] == 0} {
        return
    }
    puts ""
    puts [format "%-8s %-5s %7s %7s %7s %6s %7s %6s %6s %7s %7s %7s %7s %7s %7s" corner role "I uA" "A_b" \
        "f_ub" low high "pm" pair tail range "err %" "A_eff" "pm_main" K_th]
    dict for {corner figures} [dict get $result corners] {
        dict for {role loop} [dict get $figures boosters] {
            set booster [dict get $result units $corner boosters $role]
            set supply [expr {2.0 * $N * [dict get $tails $role] * [dict get $booster supply_per_a]}]
            puts [format "%-8s %-5s %7.1f %7.1f %7.1f %6.2f %7.2f %6.1f %6.0f %7.0f %7.0f %7.3f %7.0f %7.1f %7.2f" \
                $corner $role [expr {$supply * 1e6}] [dict get $booster gain] \
                [expr {[dict get $loop omega_ub] / (2e6 * acos(-1))}] [dict get $loop low] [dict get $loop high] \
                [dict get $loop phase_margin] [expr {[dict get $booster pair_margin] * 1e3}] \
                [expr {[dict get $booster tail_margin] * 1e3}] [expr {[dict get $booster range_margin] * 1e3}] \
                [dict get $figures gain_error] [dict get $figures gain_effective] [dict get $figures phase_margin] \
                [dict get $figures K_th]]
        }
    }
    puts "(I the two sides' boosters of the role, A_b a booster's DC gain, f_ub its unity-gain frequency in MHz, low"
    puts " that over the main loop's crossing, high its node's pole over it, pm its loop's phase margin in degrees,"
    puts " pair, tail and range their room in mV beyond the headroom, err the effective gain's worst slope error,"
    puts " A_eff that effective gain, pm_main the main loop's margin, K_th from the network's noise)"
    if {[dict exists $result crossing_rooms]} {
        dict for {name room} [dict get $result crossing_rooms] {
            puts [format "crossing %s: the boosters' least room (pair, tail, output range) %.1f mV" $name [expr {$room * 1e3}]]
        }
    }
}

# The chosen unit's result, or the best's when none passes, or an error
# when none could be evaluated
proc sizer::size::chosen {choice {why ""}} {
    set chosen [dict get $choice chosen]
    if {$chosen ne ""} {
        return [lindex [dict get $choice results] $chosen]
    }
    set best [dict get $choice best]
    if {$best eq ""} {
        return -code error -errorcode {SIZER NONE} "no candidate unit could be evaluated$why"
    }
    lindex [dict get $choice results] $best
}

# sizer size: the chosen unit's sizes and predictions, or, when no unit
# keeps every check, the best unit's with every check it misses and the
# status of its own that sizer::main gives SIZER MISSED (design review U7)
proc sizer::size::run_size {args} {
    set stage [arguments $args {-load -out}]
    set choice [choose $stage]
    heading $stage
    puts ""
    table $stage $choice
    puts ""
    set chosen [dict get $choice chosen]
    set result [chosen $choice]
    set index [expr {$chosen ne "" ? $chosen : [dict get $choice best]}]
    if {$chosen ne ""} {
        puts "chosen: candidate [expr {$index + 1}] ([describe [dict get $result stage choice]]), the least tau of those that pass"
    } else {
        puts [format "no unit keeps every check; the best is candidate %d (%s), whose worst margin against the specification's rows is %.1f%%" \
            [expr {$index + 1}] [describe [dict get $result stage choice]] [expr {100.0 * [dict get $result rank]}]]
        puts "it misses:"
        foreach line [misses $stage $result] {
            puts "  $line"
        }
    }
    details $result
    if {[dict get $stage out] ne ""} {
        write_out $result [dict get $stage out]
        puts "sizes and predictions written to [dict get $stage out]"
    }
    if {$chosen eq ""} {
        return -code error -errorcode {SIZER MISSED} [format \
            "no candidate unit keeps every check; the best, candidate %d (%s), is written%s and misses: %s" \
            [expr {$index + 1}] [describe [dict get $result stage choice]] \
            [expr {[dict get $stage out] ne "" ? " to [dict get $stage out]" : ""}] [join [misses $stage $result] {; }]]
    }
}

# The unit drawn, with the pair at half width and the pair at half N. The
# reset switch stays as drawn.
proc sizer::size::predictions {result} {
    set candidate [dict get $result stage]
    set N [dict get $result N]
    set width [dict get $result switch_width]
    set branch [expr {1.0 + 0.5 / [dict get $candidate fold]}]

    # The folding device keeps its current, so the half the pair gives up
    # flows on through the cascodes, and the common-mode feedback moves the
    # other source to carry it.
    set half_n [dict create input {width 0.5 current 0.5} tail {width 0.5 current 0.5}]
    foreach role {sink ncas pcas psrc} {
        if {$role ne [dict get $candidate folding]} {
            dict set half_n $role [list current $branch]
        }
    }
    set cases [list \
        nominal {} \
        "pair at half width, tail unchanged" {input {width 0.5}} \
        "pair at half N, width and tail halved" $half_n]
    set rows {}
    foreach {name changes} $cases {
        dict for {corner unit} [units $candidate $changes] {
            set figures [sizer::model::amplifier $candidate $corner $unit $N $width [dict get $result tails]]
            lappend rows [list $name $corner $figures]
        }
    }
    return $rows
}

proc sizer::size::run_predict {args} {
    set stage [arguments $args]
    set choice [choose $stage]
    set chosen [dict get $choice chosen]
    set which "candidate"
    if {$chosen eq ""} {
        set chosen [dict get $choice best]
        set which "no unit passes, so these are for the best, candidate"
        if {$chosen eq ""} {
            chosen $choice ", so there is nothing to predict"
        }
    }
    set result [lindex [dict get $choice results] $chosen]
    heading $stage
    puts "$which [expr {$chosen + 1}] ([describe [dict get $result stage choice]]) at N = [format %.2f [dict get $result N]]\
        (N* [format %.2f [dict get $result optimum]])"
    set time [expr {[dict get $stage hold] - [dict get $stage dead_time]}]
    puts [format "settling error after %.3g ns of %.3g ns hold, in %% of R for a full-R step" \
        [expr {$time * 1e9}] [expr {[dict get $stage hold] * 1e9}]]
    puts ""
    puts [format "%-38s %-8s %7s %7s %7s %7s %7s %9s" case corner G_tau "g_m mS" "C_i pF" "tau ns" "ts ns" "error %"]
    foreach row [predictions $result] {
        lassign $row name corner figures
        puts [format "%-38s %-8s %7.2f %7.2f %7.3f %7.3f %7.2f %9.4f" $name $corner \
            [dict get $figures G_tau] [expr {[dict get $figures g_m] * 1e3}] \
            [expr {[dict get $figures C_i] * 1e12}] [expr {[dict get $figures tau] * 1e9}] \
            [expr {[dict get $figures settle_time] * 1e9}] [dict get $figures error_pct]]
    }
}

# tau against N for the chosen unit, as columns for plotting
proc sizer::size::run_sweep {args} {
    set stage [arguments $args]
    set result [chosen [choose $stage]]
    set curves [dict get $result curves]
    set corners [dict keys [dict get $curves taus]]
    puts "# N* [format %.6g [dict get $result optimum]] refined [format %.6g [dict get $result refined]] drawn [format %.6g [dict get $result N]]"
    puts "# N [join [lmap corner $corners {set corner "tau_${corner}_ns"}]] worst_ns"
    set index 0
    foreach N [dict get $curves points] {
        set line [format %.6g $N]
        foreach corner $corners {
            append line [format " %.6g" [expr {[lindex [dict get $curves taus $corner] $index] * 1e9}]]
        }
        append line [format " %.6g" [expr {[lindex [dict get $curves worst] $index] * 1e9}]]
        puts $line
        incr index
    }
}

sizer::command size sizer::size::run_size "?-load C_L? ?-out DIR? ?STAGE?" "choose the unit amplifier and N, and print the candidates"
sizer::command predict sizer::size::run_predict "?-load C_L? ?STAGE?" "tau and settling at the drawn N, and for the input-pair faults"
sizer::command sweep sizer::size::run_sweep "?-load C_L? ?STAGE?" "tau against N for the chosen unit, as columns"
