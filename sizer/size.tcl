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
        gain [dict get $stage gain_limit] \
        swing [dict get $stage swing] \
        saturation 0.0 \
        pole [dict get $stage pole_ratio]
}

# The worst corner of each figure: FIGURE -> value and FIGURE_corner -> name
proc sizer::size::worst {corners} {
    set names [dict keys $corners]
    set result {}
    foreach {figure pick} {
        tau greatest settle_time greatest noise greatest current greatest
        gain least swing least saturation least pole least
    } {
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

# The N drawn: N* where it fits the current budget, else the largest N that does
proc sizer::size::drawn {optimum unit_current budget} {
    set most [expr {$budget / $unit_current}]
    expr {$optimum <= $most ? $optimum : $most}
}

# Every figure of N units at every corner, with the reset switch for that N
proc sizer::size::at {stage units N {width {}}} {
    if {$width eq ""} {
        set width [dict get [sizer::model::switch_width $stage $units $N] width]
    }
    set corners {}
    dict for {corner unit} $units {
        dict set corners $corner [sizer::model::amplifier $stage $corner $unit $N $width]
    }
    dict merge [worst $corners] [dict create N $N switch_width $width corners $corners]
}

proc sizer::size::failures {stage result} {
    set limits [limits $stage]
    set failures {}
    foreach {figure sense name} {
        tau above settling settle_time above settle_time current above current
        gain below gain swing below swing saturation below headroom noise above noise pole below pole
    } {
        set value [dict get $result $figure]
        set limit [dict get $limits $figure]
        if {($sense eq "above" && $value > $limit) || ($sense eq "below" && $value < $limit)} {
            lappend failures $name
        }
    }
    return $failures
}

# One candidate unit: N* over the worst corner, then every check at the N drawn
proc sizer::size::evaluate {stage} {
    set units [units $stage]
    set curves [curves $stage $units]
    set points [dict get $curves points]
    set worst [dict get $curves worst]
    set best [sizer::model::optimum $worst]
    set optimum [lindex $points $best]

    set unit_current [dict get $units [dict get $stage design_corner] current]
    set N [drawn $optimum $unit_current [dict get $stage current_limit]]
    set result [at $stage $units $N]
    dict set result optimum $optimum
    dict set result optimum_tau [lindex $worst $best]
    dict set result refined [sizer::model::refine $points $worst $best]
    dict set result units $units
    dict set result curves $curves
    dict set result failures [failures $stage $result]
    return $result
}

proc sizer::size::describe {choice} {
    set words {}
    foreach {paths value} $choice {
        lappend words "[join $paths ,] $value"
    }
    join $words {, }
}

# Every candidate evaluated, the index of the least tau among those that
# pass, and the best of those evaluated: the fewest failed checks, then the
# least tau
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

# The index of the fewest failures, and of the least tau among those
proc sizer::size::best {results indices} {
    if {[llength $indices] == 0} {
        return ""
    }
    set counts [lmap index $indices {llength [dict get [lindex $results $index] failures]}]
    set fewest [lindex $counts [sizer::model::least $counts]]
    set tied {}
    foreach index $indices count $counts {
        if {$count == $fewest} {
            lappend tied $index
        }
    }
    fastest $results $tied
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
    set fh [open [file join $folder predictions.tsv] w]
    puts $fh "# written by sizer size from [relative [dict get $stage path]] at N = [format %.4f [dict get $result N]], not to be edited"
    puts $fh [join {corner tau_s noise_hold_v settle_time_s G_tau C_s_F C_f_F C_k_F C_L_F vsum_V} \t]
    dict for {corner figures} [dict get $result corners] {
        set caps [sizer::model::capacitors $stage $corner]
        puts $fh [join [list $corner \
            [format %.6g [dict get $figures tau]] [format %.6g [dict get $figures noise_hold]] \
            [format %.6g [dict get $figures settle_time]] [format %.6g [dict get $figures G_tau]] \
            [format %.6g [dict get $caps C_s]] [format %.6g [dict get $caps C_f]] \
            [format %.6g [dict get $figures C_k]] [format %.6g [dict get $figures C_L]] \
            [format %.6g [dict get $figures vsum]]] \t]
    }
    close $fh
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
    puts [format "  gain >= %.4g over +-%.3g V a side, swing >= %.3g mV, folding pole >= %g/tau, every device in saturation" \
        [dict get $limits gain] [dict get $stage swing] [expr {[dict get $limits swing] * 1e3}] [dict get $limits pole]]
}

proc sizer::size::table {stage choice} {
    set paths [dict keys [dict get $stage vary]]
    set header [format "%3s" #]
    foreach path $paths {
        append header [format "  %-12s" [join $path ,]]
    }
    append header [format "  %7s %7s  %7s %6s  %7s %-8s %6s %6s %5s %5s %5s  %s" \
        N* "tau* ns" N "I mA" "tau ns" "" "ts ns" gain swing noise pole result]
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
            append line [format "  %7.1f %7.3f  %7.1f %6.3f  %7.3f %-8s %6.2f %6.0f %5.0f %5.0f %5.1f  %s" \
                [dict get $result optimum] [expr {[dict get $result optimum_tau] * 1e9}] \
                [dict get $result N] [expr {[dict get $result current] * 1e3}] \
                [expr {[dict get $result tau] * 1e9}] [dict get $result tau_corner] \
                [expr {[dict get $result settle_time] * 1e9}] \
                [dict get $result gain] [expr {[dict get $result swing] * 1e3}] \
                [expr {[dict get $result noise] * 1e6}] [dict get $result pole] $verdict]
        }
        puts $line
        incr index
    }
    puts "(N* and tau* at the least tau, the rest at the N drawn within the current budget and at the worst corner;"
    puts " ts is the settling time of the largest residue with slewing, swing in mV a side, noise in uV,"
    puts " pole the folding-node pole times tau)"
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
    puts "(widths and currents a device at the N drawn, gm/ID at $design; reset is one summing-node switch,"
    puts " sized at [dict get [sizer::model::switch_width $stage [dict get $result units] $N] corner])"
}

# The chosen unit's result, or an error that names the best unit's failures
proc sizer::size::chosen {choice {why ""}} {
    set chosen [dict get $choice chosen]
    if {$chosen ne ""} {
        return [lindex [dict get $choice results] $chosen]
    }
    set best [dict get $choice best]
    if {$best eq ""} {
        return -code error -errorcode {SIZER NONE} "no candidate unit could be evaluated$why"
    }
    set result [lindex [dict get $choice results] $best]
    return -code error -errorcode {SIZER NONE} [format \
        "no candidate unit meets every check%s. The best, candidate %d (%s), reaches tau %.3f ns at %s with N %.1f and %.3f mA, and fails %s" \
        $why [expr {$best + 1}] [describe [dict get $result stage choice]] [expr {[dict get $result tau] * 1e9}] \
        [dict get $result tau_corner] [dict get $result N] [expr {[dict get $result current] * 1e3}] \
        [join [dict get $result failures] {, }]]
}

proc sizer::size::run_size {args} {
    set stage [arguments $args {-load -out}]
    set choice [choose $stage]
    heading $stage
    puts ""
    table $stage $choice
    puts ""
    set chosen [dict get $choice chosen]
    if {$chosen ne ""} {
        set result [lindex [dict get $choice results] $chosen]
        puts "chosen: candidate [expr {$chosen + 1}] ([describe [dict get $result stage choice]]), the least tau of those that pass"
        details $result
        if {[dict get $stage out] ne ""} {
            write_out $result [dict get $stage out]
            puts "sizes and predictions written to [dict get $stage out]"
        }
        return
    }
    set best [dict get $choice best]
    if {$best ne ""} {
        set result [lindex [dict get $choice results] $best]
        puts "no unit passes; the best is candidate [expr {$best + 1}] ([describe [dict get $result stage choice]]),\
            which fails [join [dict get $result failures] {, }]"
        details $result
        puts ""
    }
    chosen $choice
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
            set figures [sizer::model::amplifier $candidate $corner $unit $N $width]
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
