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

# tau against N at every corner, and the worst corner's tau at each N
proc sizer::size::curves {stage units} {
    set points [sizer::model::grid {*}[dict get $stage grid]]
    set taus {}
    set worst {}
    foreach N $points {
        set largest 0.0
        dict for {corner unit} $units {
            set tau [dict get [sizer::model::amplifier $stage $corner $unit $N] tau]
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
        noise [expr {[dict get $stage noise_limit] / $margin}] \
        current [dict get $stage current_limit] \
        gain [dict get $stage gain_limit] \
        swing [dict get $stage swing]
}

# The worst corner of each figure: FIGURE -> value and FIGURE_corner -> name
proc sizer::size::worst {corners} {
    set names [dict keys $corners]
    set result {}
    foreach {figure pick} {tau greatest noise greatest current greatest gain least swing least} {
        set values {}
        foreach name $names {
            lappend values [dict get $corners $name $figure]
        }
        set at [sizer::model::$pick $values]
        dict set result $figure [lindex $values $at]
        dict set result ${figure}_corner [lindex $names $at]
    }
    return $result
}

# One candidate unit: N* over the worst corner, then every check at N*
proc sizer::size::evaluate {stage} {
    set units [units $stage]
    set curves [curves $stage $units]
    set points [dict get $curves points]
    set worst [dict get $curves worst]
    set best [sizer::model::optimum $worst]
    set N [lindex $points $best]

    set corners {}
    dict for {corner unit} $units {
        dict set corners $corner [sizer::model::amplifier $stage $corner $unit $N]
    }
    set result [dict merge [worst $corners] [dict create N $N \
        refined [sizer::model::refine $points $worst $best] corners $corners units $units curves $curves]]

    set limits [limits $stage]
    set failures {}
    if {[dict get $result tau] > [dict get $limits tau]} {lappend failures settling}
    if {[dict get $result current] > [dict get $limits current]} {lappend failures current}
    if {[dict get $result gain] < [dict get $limits gain]} {lappend failures gain}
    if {[dict get $result swing] < [dict get $limits swing]} {lappend failures swing}
    if {[dict get $result noise] > [dict get $limits noise]} {lappend failures noise}
    dict set result failures $failures
    return $result
}

proc sizer::size::describe {choice} {
    set words {}
    foreach {paths value} $choice {
        lappend words "[join $paths ,] $value"
    }
    join $words {, }
}

# Every candidate evaluated, and the index of the least current among those that pass
proc sizer::size::choose {stage} {
    set results {}
    set passing {}
    set currents {}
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
        } elseif {[llength [dict get $result failures]] == 0} {
            lappend passing $index
            lappend currents [dict get $result current]
        }
        dict set result stage $candidate
        lappend results $result
        incr index
    }
    set chosen {}
    if {[llength $passing]} {
        set chosen [lindex $passing [sizer::model::least $currents]]
    }
    dict create results $results chosen $chosen
}

# ?-load C_L? ?STAGE?
proc sizer::size::arguments {arguments} {
    set load {}
    if {[lindex $arguments 0] eq "-load"} {
        set arguments [lassign $arguments - load]
        if {![sizer::finite $load] || $load < 0} {
            return -code error -errorcode {SIZER USAGE} "-load needs C_L in farads, not '$load'"
        }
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
    return $stage
}

proc sizer::size::heading {stage} {
    set limits [limits $stage]
    puts "stage [dict get $stage path]"
    puts [format "load C_L = %.3g pF (from %s), C_k = %.3g fF, devices from the %s" \
        [expr {[dict get $stage load] * 1e12}] [dict get $stage load_from] [expr {[dict get $stage ck] * 1e15}] \
        [expr {[dict get $stage device_source] eq "lookup" ? "device tables" : "synthetic laws"}]]
    puts [format "checks at N*: tau <= %.3g ns, noise <= %.3g uV, current <= %.3g mA, gain >= %.4g, swing >= %.3g mV" \
        [expr {[dict get $limits tau] * 1e9}] [expr {[dict get $limits noise] * 1e6}] \
        [expr {[dict get $limits current] * 1e3}] [dict get $limits gain] [expr {[dict get $limits swing] * 1e3}]]
}

proc sizer::size::table {stage choice} {
    set paths [dict keys [dict get $stage vary]]
    set header [format "%3s" #]
    foreach path $paths {
        append header [format "  %-12s" [join $path ,]]
    }
    append header [format "  %7s  %7s  %7s %-8s %7s  %8s  %8s  %s" N* "I mA" "tau ns" "" gain "swing mV" "noise uV" result]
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
            append line [format "  %7.2f  %7.3f  %7.3f %-8s %7.0f  %8.0f  %8.0f  %s" \
                [dict get $result N] [expr {[dict get $result current] * 1e3}] \
                [expr {[dict get $result tau] * 1e9}] [dict get $result tau_corner] \
                [dict get $result gain] [expr {[dict get $result swing] * 1e3}] \
                [expr {[dict get $result noise] * 1e6}] $verdict]
        }
        puts $line
        incr index
    }
}

proc sizer::size::details {result} {
    set stage [dict get $result stage]
    puts [format "N* = %.3f on the grid (%.3f from a parabola in ln N), amplifier current %.3f mA" \
        [dict get $result N] [dict get $result refined] [expr {[dict get $result current] * 1e3}]]
    puts ""
    puts [format "%-8s %7s %7s %7s %7s %7s %7s %7s %8s %7s %7s %5s %7s %7s %7s" \
        corner "C_j fF" G_tau "g_m mS" "C_i pF" "C_M pF" "tau_A" "tau ns" "error %" gain \
        "swing" K_th "hold" "samp" "total"]
    dict for {corner figures} [dict get $result corners] {
        set caps [sizer::model::capacitors $stage $corner]
        puts [format "%-8s %7.1f %7.2f %7.2f %7.3f %7.3f %7.1f %7.3f %8.4f %7.0f %7.0f %5.2f %7.1f %7.1f %7.1f" \
            $corner [expr {[dict get $caps C_j] * 1e15}] [dict get $figures G_tau] \
            [expr {[dict get $figures g_m] * 1e3}] [expr {[dict get $figures C_i] * 1e12}] \
            [expr {[dict get $figures C_M] * 1e12}] [expr {[dict get $figures tau_A] * 1e12}] \
            [expr {[dict get $figures tau] * 1e9}] [dict get $figures error_pct] [dict get $figures gain] \
            [expr {[dict get $figures swing] * 1e3}] [dict get $figures K_th] \
            [expr {[dict get $figures noise_hold] * 1e6}] [expr {[dict get $figures noise_sampling] * 1e6}] \
            [expr {[dict get $figures noise] * 1e6}]]
    }
    puts "(tau_A in ps, swing in mV a side, noise in uV rms at the input)"
    puts ""

    set N [dict get $result N]
    set design [dict get $stage design_corner]
    puts [format "%-6s %-15s %9s %7s %4s %7s %8s" role device "W um" "L um" nf gm/ID "I uA"]
    dict for {role point} [dict get $result units $design devices] {
        set width [expr {$N * [dict get $point width]}]
        set fingers [expr {max(1, int(ceil($width / [dict get $stage finger_width])))}]
        puts [format "%-6s %-15s %9.2f %7.2f %4d %7.2f %8.1f" $role [dict get $point device] \
            $width [dict get $point length] $fingers [dict get $point gm_id] \
            [expr {$N * [dict get $point current] * 1e6}]]
    }
    puts "(widths and currents a device at N*, gm/ID at $design)"
}

# The chosen unit's result, or an error when no unit passes
proc sizer::size::chosen {choice {why ""}} {
    set chosen [dict get $choice chosen]
    if {$chosen eq ""} {
        return -code error -errorcode {SIZER NONE} "no candidate unit meets every check$why"
    }
    lindex [dict get $choice results] $chosen
}

proc sizer::size::run_size {args} {
    set stage [arguments $args]
    set choice [choose $stage]
    heading $stage
    puts ""
    table $stage $choice
    puts ""
    set result [chosen $choice]
    set chosen [dict get $choice chosen]
    puts "chosen: candidate [expr {$chosen + 1}] ([describe [dict get $result stage choice]]), the least current of those that pass"
    details $result
}

# The chosen unit at N*, with the pair at half width and the pair at half N
proc sizer::size::predictions {result} {
    set candidate [dict get $result stage]
    set N [dict get $result N]
    set fold [dict get $candidate fold]
    set branch [expr {1.0 + 0.5 / $fold}]
    set cases [list \
        nominal {} \
        "pair at half width, tail unchanged" {input {width 0.5}} \
        "pair at half N, width and tail halved" \
            [dict create input {width 0.5 current 0.5} tail {width 0.5 current 0.5} \
                ncas [list current $branch] pcas [list current $branch] psrc [list current $branch]]]
    set rows {}
    foreach {name changes} $cases {
        dict for {corner unit} [units $candidate $changes] {
            set figures [sizer::model::amplifier $candidate $corner $unit $N]
            lappend rows [list $name $corner $figures]
        }
    }
    return $rows
}

proc sizer::size::run_predict {args} {
    set stage [arguments $args]
    set choice [choose $stage]
    set result [chosen $choice ", so there is nothing to predict"]
    set chosen [dict get $choice chosen]
    heading $stage
    puts "candidate [expr {$chosen + 1}] ([describe [dict get $result stage choice]]) at N* = [format %.3f [dict get $result N]]"
    set time [expr {[dict get $stage hold] - [dict get $stage dead_time]}]
    puts [format "settling error after %.3g ns of %.3g ns hold, in %% of R for a full-R step" \
        [expr {$time * 1e9}] [expr {[dict get $stage hold] * 1e9}]]
    puts ""
    puts [format "%-38s %-8s %7s %7s %7s %7s %9s" case corner G_tau "g_m mS" "C_i pF" "tau ns" "error %"]
    foreach row [predictions $result] {
        lassign $row name corner figures
        puts [format "%-38s %-8s %7.2f %7.2f %7.3f %7.3f %9.4f" $name $corner \
            [dict get $figures G_tau] [expr {[dict get $figures g_m] * 1e3}] \
            [expr {[dict get $figures C_i] * 1e12}] [expr {[dict get $figures tau] * 1e9}] \
            [dict get $figures error_pct]]
    }
}

# tau against N for the chosen unit, as columns for plotting
proc sizer::size::run_sweep {args} {
    set stage [arguments $args]
    set result [chosen [choose $stage]]
    set curves [dict get $result curves]
    set corners [dict keys [dict get $curves taus]]
    puts "# N* [format %.6g [dict get $result N]] refined [format %.6g [dict get $result refined]]"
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

sizer::command size sizer::size::run_size "?-load C_L? ?STAGE?" "choose the unit amplifier and N*, and print the candidates"
sizer::command predict sizer::size::run_predict "?-load C_L? ?STAGE?" "tau and settling error at N*, and for the input-pair faults"
sizer::command sweep sizer::size::run_sweep "?-load C_L? ?STAGE?" "tau against N for the chosen unit, as columns"
