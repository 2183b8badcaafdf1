# Amplifier scaling, settling and noise of the Pipeline ADC note
namespace eval sizer::model {
    variable boltzmann 1.380649e-23
    variable roles {input tail sink ncas pcas psrc}
    variable quantities {id_w gm_gds gmb_gm vdsat vgs cgg_w cgs_w cdd_w cdb_w csb_w \
        cjd_area cjd_perimeter cjd_gate cjs_area cjs_perimeter cjs_gate}

    # operating points already found, by their arguments
    variable points {}
}

proc sizer::model::fail {message {code {SIZER INPUT}}} {
    return -code error -errorcode $code $message
}

# Reads the named numbers from a dict, each greater than zero or, with ?, at least zero
proc sizer::model::take {values names} {
    set result {}
    foreach name $names {
        set allow_zero [expr {[string index $name end] eq "?"}]
        set name [string trimright $name ?]
        if {![dict exists $values $name]} {
            fail "$name is missing"
        }
        set value [dict get $values $name]
        if {![sizer::finite $value]} {
            fail "$name is not a number: '$value'"
        }
        if {$value < 0 || ($value == 0 && !$allow_zero)} {
            fail "$name must be [expr {$allow_zero ? {at least zero} : {above zero}}], not $value"
        }
        lappend result $value
    }
    return $result
}

# Reads the named numbers from a dict, of any sign
proc sizer::model::numbers {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$name is missing"
        }
        set value [dict get $values $name]
        if {![sizer::finite $value]} {
            fail "$name is not a number: '$value'"
        }
        lappend result $value
    }
    return $result
}

proc sizer::model::least {values} {
    if {[llength $values] == 0} {
        fail "no values to pick the least from"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] < [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

proc sizer::model::greatest {values} {
    if {[llength $values] == 0} {
        fail "no values to pick the greatest from"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

# Hold-phase settling: tau = tau_A G_tau
proc sizer::model::settling {values} {
    lassign [take $values {C_f C_s C_i? C_k? C_M? C_L? g_m}] C_f C_s C_i C_k C_M C_L g_m
    set G_tau [expr {($C_f + $C_s + $C_i + $C_k) / $C_f}]
    set load [expr {$C_f * (1.0 - 1.0 / $G_tau) + $C_M + $C_L}]
    set tau_A [expr {$load / $g_m}]
    dict create G_tau $G_tau tau_A $tau_A tau [expr {$tau_A * $G_tau}] load $load
}

# Input-referred noise power of both sides, in V^2
proc sizer::model::noise {values} {
    variable boltzmann
    lassign [take $values {temperature C_s C_f load G_tau K_th}] temperature C_s C_f load G_tau K_th
    set kT [expr {$boltzmann * $temperature}]
    set G [expr {$C_s / $C_f}]
    set hold [expr {2.0 * $kT / $C_s * $C_f / $load * $G_tau / $G * $K_th}]

    # the summing-node charge freezes, so all of C_sum counts
    set sampling [expr {2.0 * $kT * $G_tau * $C_f / ($C_s * $C_s)}]
    dict create hold $hold sampling $sampling
}

# Thermal noise factor of the folded cascode, referred to the input pair
proc sizer::model::kth {gamma gm_input gm_sink gm_source} {
    expr {$gamma * (1.0 + ($gm_sink + $gm_source) / $gm_input)}
}

# Settling error at the end of the hold phase, in % of R for a full-R step
proc sizer::model::settling_error {tau time} {
    expr {100.0 * exp(-$time / $tau)}
}

# N grid from N_min to N_max with a fixed number of steps an octave
proc sizer::model::grid {minimum maximum per_octave} {
    lassign [take [dict create N_min $minimum N_max $maximum steps $per_octave] {N_min N_max steps}] \
        minimum maximum per_octave
    if {$maximum <= $minimum || $per_octave != int($per_octave)} {
        fail "the N grid needs N_max above N_min and a whole number of steps an octave"
    }
    set points {}
    for {set k 0} {1} {incr k} {
        set N [expr {$minimum * pow(2.0, double($k) / $per_octave)}]
        if {$N > $maximum * (1.0 + 1e-12)} {
            break
        }
        lappend points $N
    }
    if {[llength $points] < 3} {
        fail "the N grid has fewer than three points"
    }
    return $points
}

# Index of the least tau, refused at either end of the grid
proc sizer::model::optimum {taus} {
    set best [least $taus]
    if {$best == 0 || $best == [llength $taus] - 1} {
        fail "the least tau lies at the [expr {$best == 0 ? {low} : {high}}] end of the N grid" {SIZER GRID}
    }
    return $best
}

# Vertex of a parabola in ln N through the least point and its neighbours
proc sizer::model::refine {points taus best} {
    lassign [lrange $points [expr {$best - 1}] [expr {$best + 1}]] n0 n1 n2
    lassign [lrange $taus [expr {$best - 1}] [expr {$best + 1}]] t0 t1 t2
    set step [expr {log($n1 / $n0)}]
    set curvature [expr {$t0 - 2.0 * $t1 + $t2}]
    if {$curvature <= 0} {
        return $n1
    }
    expr {$n1 * exp($step * 0.5 * ($t0 - $t2) / $curvature)}
}

# Operating point at a fixed current density, found by bisection on gm/ID.
# Candidates share most of their devices, so each point is found once.
proc sizer::model::operate {source corner device length vds vsb density range} {
    variable points
    set key [list $source $corner $device $length $vds $vsb $density $range]
    if {![dict exists $points $key]} {
        dict set points $key [find_point {*}$key]
    }
    dict get $points $key
}

proc sizer::model::find_point {source corner device length vds vsb density range} {
    variable quantities
    lassign $range low high
    set at_low [{*}$source $corner $device id_w $length $vds $vsb gm_id $low]

    # A table can stop short of the top of the range (pfet_01v8_lvt at L 0.35 um
    # and ss_hot peaks near gm/ID 22), so the top comes down to what it reaches.
    if {[catch {{*}$source $corner $device id_w $length $vds $vsb gm_id $high} at_high]} {
        set reached $low
        set beyond $high
        for {set i 0} {$i < 60 && ($beyond - $reached) > 1e-9 * $beyond} {incr i} {
            set middle [expr {0.5 * ($reached + $beyond)}]
            if {[catch {{*}$source $corner $device id_w $length $vds $vsb gm_id $middle}]} {
                set beyond $middle
            } else {
                set reached $middle
            }
        }
        set high $reached
        set at_high [{*}$source $corner $device id_w $length $vds $vsb gm_id $high]
    }
    if {$density > $at_low || $density < $at_high} {
        fail [format "%s at %s: ID/W of %.4g A/um is outside gm/ID %g to %g (L %g um)" \
            $device $corner $density $low $high $length] {SIZER RANGE}
    }

    # ID/W falls as gm/ID rises. The Illinois form of false position on
    # ln(ID/W) keeps the root bracketed as bisection does and needs about a
    # tenth of its look-ups.
    set target [expr {log($density)}]
    set f_low [expr {log($at_low) - $target}]
    set f_high [expr {log($at_high) - $target}]
    set side 0
    set gm_id [expr {0.5 * ($low + $high)}]
    for {set i 0} {$i < 60 && ($high - $low) > 1e-9 * $high} {incr i} {
        if {$f_low == $f_high} {
            set gm_id [expr {0.5 * ($low + $high)}]
        } else {
            set gm_id [expr {$low - $f_low * ($high - $low) / ($f_high - $f_low)}]
            if {$gm_id <= $low || $gm_id >= $high} {
                set gm_id [expr {0.5 * ($low + $high)}]
            }
        }
        set f [expr {log([{*}$source $corner $device id_w $length $vds $vsb gm_id $gm_id]) - $target}]
        if {$f == 0} {
            break
        }
        if {$f > 0} {
            set low $gm_id
            set f_low $f
            if {$side == 1} {
                set f_high [expr {0.5 * $f_high}]
            }
            set side 1
        } else {
            set high $gm_id
            set f_high $f
            if {$side == -1} {
                set f_low [expr {0.5 * $f_low}]
            }
            set side -1
        }
        if {abs($f) < 1e-12} {
            break
        }
    }
    set point [dict create gm_id $gm_id vds $vds vsb $vsb]
    foreach quantity $quantities {
        dict set point $quantity [{*}$source $corner $device $quantity $length $vds $vsb gm_id $gm_id]
    }
    return $point
}

# Resistance looking into a cascode's drain
proc sizer::model::cascode {gm gds gmb_gm boost below} {
    set r [expr {1.0 / $gds}]
    expr {$r + (1.0 + (1.0 + $boost) * $gm * (1.0 + $gmb_gm) * $r) * $below}
}

# Drain currents of one unit by role, per device. The folding device carries
# the pair's current and the branch's.
proc sizer::model::currents {stage} {
    lassign [take $stage {unit_current fold}] current fold
    set branch [expr {$fold * $current}]
    set result [dict create input $current tail [expr {2.0 * $current}] \
        sink $branch ncas $branch pcas $branch psrc $branch]
    dict set result [dict get $stage folding] [expr {$current + $branch}]
    return $result
}

# |V_DS| and |V_SB| of every role at a corner with the outputs at VCM + shift.
# The rail devices sit at their own V_DS, the cascodes take what is left to
# the output and the pair what is left between the folding node and the tail.
proc sizer::model::bias {stage corner {shift 0.0}} {
    set vdd [dict get $stage corners $corner vdd]
    set output [expr {[dict get $stage vcm] + $shift}]
    foreach role {tail sink psrc} {
        set $role [dict get $stage devices $role vds]
    }
    set result [dict create \
        tail [list $tail 0.0] sink [list $sink 0.0] psrc [list $psrc 0.0] \
        ncas [list [expr {$output - $sink}] $sink] \
        pcas [list [expr {$vdd - $psrc - $output}] $psrc]]
    if {[dict get $stage topology] eq "nmos_input"} {
        dict set result input [list [expr {$vdd - $psrc - $tail}] $tail]
    } else {
        dict set result input [list [expr {$vdd - $tail - $sink}] $tail]
    }
    dict for {role pair} $result {
        if {[lindex $pair 0] < 0.05} {
            fail [format "%s at %s has V_DS of %.3f V with the outputs at %.3f V" \
                $role $corner [lindex $pair 0] $output] {SIZER RANGE}
        }
    }
    return $result
}

# A look-up outside a table leaves the candidate unevaluated, not the run
proc sizer::model::guarded {what script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "SIZER"} {
            return -options $options $result
        }
        fail "$what: $result" {SIZER RANGE}
    }
    return $result
}

# One unit (N = 1) at a corner. Widths are fixed at the design corner, and
# changes (role -> {width F current F}) scale a role's width or current.
proc sizer::model::unit {stage corner {changes {}}} {
    variable roles
    set source [dict get $stage source]
    set design [dict get $stage design_corner]
    set range [dict get $stage gm_id_range]
    set currents [currents $stage]
    set drawn [bias $stage $design]
    set here [bias $stage $corner]
    set devices {}
    foreach role $roles {
        set spec [dict get $stage devices $role]
        set device [dict get $spec device]
        lassign [take $spec {gm_id length}] gm_id length
        set current [dict get $currents $role]
        lassign [dict get $drawn $role] vds vsb
        set density [guarded "$role at $design" {{*}$source $design $device id_w $length $vds $vsb gm_id $gm_id}]
        set width [expr {$current / $density}]
        if {[dict exists $changes $role width]} {
            set width [expr {$width * [dict get $changes $role width]}]
        }
        if {[dict exists $changes $role current]} {
            set current [expr {$current * [dict get $changes $role current]}]
        }
        lassign [dict get $here $role] vds vsb
        set point [guarded "$role at $corner" {operate $source $corner $device $length $vds $vsb \
            [expr {$current / $width}] $range}]
        foreach name {width length current device} {
            dict set point $name [set $name]
        }
        dict set point boost 0.0
        dict set devices $role [derive $point]
    }

    # the cascodes again at both ends of the output swing
    set ends {}
    set swing [dict get $stage swing]
    foreach shift [list [expr {-$swing}] $swing] {
        set moved $devices
        set shifted [bias $stage $corner $shift]
        foreach role {ncas pcas} {
            set point [dict get $devices $role]
            lassign [dict get $shifted $role] vds vsb
            set again [guarded "$role at $corner, outputs at VCM [format %+.3f $shift] V" \
                {operate $source $corner [dict get $point device] [dict get $point length] $vds $vsb \
                    [expr {[dict get $point current] / [dict get $point width]}] $range}]
            dict set moved $role [derive [dict merge $point $again]]
        }
        lappend ends $moved
    }

    # each booster at this corner, over the cascode's gate at VCM and at
    # both ends, and its loop gain on the cascode
    set boosters {}
    set vdd [dict get $stage corners $corner vdd]
    dict for {role spec} [dict get $stage boosters] {
        set gates [list [sizer::booster::gate $stage $vdd $role [dict get $devices $role]]]
        foreach end $ends {
            lappend gates [sizer::booster::gate $stage $vdd $role [dict get $end $role]]
        }
        set densities {}
        if {$corner ne $design} {
            set densities [sizer::booster::densities $stage $role]
        }
        set figures [sizer::booster::figures $stage $corner $vdd $role $gates $densities]
        dict set boosters $role $figures
        dict set devices $role boost [dict get $figures gain]
        set ends [lmap end $ends {dict set end $role boost [dict get $figures gain]}]
    }
    set result [unit_figures $stage $corner $devices $ends]
    dict set result boosters $boosters
    return $result
}

# gm, gds and the gate capacitances of a device from its densities. The
# drain and source capacitances hold junctions that depend on the fingers
# drawn, so they come from drawn at the N of the amplifier.
proc sizer::model::derive {point} {
    check_drawn $point
    set current [dict get $point current]
    set width [dict get $point width]
    set gm [expr {[dict get $point gm_id] * $current}]
    dict set point gm $gm
    dict set point gds [expr {$gm / [dict get $point gm_gds]}]
    foreach name {cgg cgs} {
        dict set point $name [expr {[dict get $point ${name}_w] * $width}]
    }
    return $point
}

# The figures of a device that drawn reads. The channel's drain and source
# to bulk and the gate-edge terms may take either sign.
proc sizer::model::check_drawn {point} {
    take $point {width cdd_w? cjd_area? cjd_perimeter? cjs_area? cjs_perimeter?}
    numbers $point {cdb_w csb_w cjd_gate cjs_gate}
    return
}

# Fingers of a device W um wide, none wider than finger, as the schematic
# writer draws it
proc sizer::model::fingers {width finger} {
    foreach {name value} [list W $width finger_width $finger] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            fail "$name must be a number above zero, not '$value'"
        }
    }
    expr {max(1, int(ceil(double($width) / $finger - 1e-9)))}
}

# Drain and source diffusions of a device of W um in nf fingers, as xschem's
# sky130 symbols write them: the drain has int((nf + 1)/2) strips of the
# finger's width and the source int((nf + 2)/2), each 0.29 um long, and
# every strip's perimeter is counted whole
proc sizer::model::diffusions {width fingers} {
    set length $sizer::tables::junction_length
    if {![string is integer -strict $fingers] || $fingers < 1} {
        fail "nf must be a whole number of at least 1, not '$fingers'"
    }
    if {![string is double -strict $width] || !($width > 0 && $width < Inf)} {
        fail "W must be a number above zero, not '$width'"
    }
    set each [expr {double($width) / $fingers}]
    set drain [expr {($fingers + 1) / 2}]
    set source [expr {($fingers + 2) / 2}]
    list \
        ad [expr {$drain * $each * $length}] pd [expr {2 * $drain * ($each + $length)}] \
        as [expr {$source * $each * $length}] ps [expr {2 * $source * ($each + $length)}]
}

# Junction of one side of a device from the table's terms at its bias
# (side d or s): area times cj_area, perimeter times cj_perimeter and W
# times cj_gate, which corrects the gate edge of the perimeter
proc sizer::model::junction {point side area perimeter width} {
    if {$side ni {d s}} {
        fail "a junction is of side d or s, not '$side'"
    }
    expr {$area * [dict get $point cj${side}_area] + $perimeter * [dict get $point cj${side}_perimeter]
        + $width * [dict get $point cj${side}_gate]}
}

# W, nf and the drain and source capacitances of a role's device drawn for
# N units: C_dd and C_db with the drain junction, C_sb with the source one.
# The amplifier takes every device at up to 80 values of N, so the point's
# figures are checked once, by check_drawn in derive.
proc sizer::model::drawn {point N finger} {
    if {![string is double -strict $N] || !($N > 0 && $N < Inf)} {
        fail "N must be a number above zero, not '$N'"
    }
    set width [expr {$N * [dict get $point width]}]
    set fingers [fingers $width $finger]
    lassign [diffusions $width $fingers] - ad - pd - as - ps
    set drain [junction $point d $ad $pd $width]
    set source [junction $point s $as $ps $width]
    dict create width $width fingers $fingers drain_junction $drain source_junction $source \
        cdd [expr {$width * [dict get $point cdd_w] + $drain}] \
        cdb [expr {$width * [dict get $point cdb_w] + $drain}] \
        csb [expr {$width * [dict get $point csb_w] + $source}]
}

# C_M of N units: the drains of both output cascodes as drawn, and the
# common-mode feedback's capacitors, which load each output in hold
proc sizer::model::output_capacitance {stage devices N} {
    set finger [dict get $stage finger_width]
    expr {[dict get [drawn [dict get $devices ncas] $N $finger] cdd]
        + [dict get [drawn [dict get $devices pcas] $N $finger] cdd] + [dict get $stage cmfb_load]}
}

# Output resistance of one side from the devices at one output voltage
proc sizer::model::output_resistance {stage devices} {
    foreach role {input sink ncas pcas psrc} {
        set $role [dict get $devices $role]
    }
    set below_down [expr {1.0 / [dict get $sink gds]}]
    set below_up [expr {1.0 / [dict get $psrc gds]}]
    if {[dict get $stage folding] eq "sink"} {
        set below_down [expr {1.0 / ([dict get $sink gds] + [dict get $input gds])}]
    } else {
        set below_up [expr {1.0 / ([dict get $psrc gds] + [dict get $input gds])}]
    }
    set r_down [cascode [dict get $ncas gm] [dict get $ncas gds] [dict get $ncas gmb_gm] [dict get $ncas boost] $below_down]
    set r_up [cascode [dict get $pcas gm] [dict get $pcas gds] [dict get $pcas gmb_gm] [dict get $pcas boost] $below_up]
    expr {$r_down * $r_up / ($r_down + $r_up)}
}

# Pole of the folding node of N units: the cascode's g_m + g_mb against the
# drains of the pair and the folding device and the cascode's gate and
# source, each device as drawn, and the gate of a booster sensing it
proc sizer::model::folding_pole {stage devices N {sensing 0.0}} {
    set finger [dict get $stage finger_width]
    set cascode [dict get $devices [dict get $stage cascode]]
    set folding [dict get $devices [dict get $stage folding]]
    set capacitance [expr {[dict get [drawn [dict get $devices input] $N $finger] cdd]
        + [dict get [drawn $folding $N $finger] cdd]
        + $N * [dict get $cascode cgs] + [dict get [drawn $cascode $N $finger] csb] + $sensing}]
    set conductance [expr {$N * [dict get $cascode gm] * (1.0 + [dict get $cascode gmb_gm])}]
    dict create omega [expr {$conductance / $capacitance}] capacitance $capacitance conductance $conductance
}

proc sizer::model::unit_figures {stage corner devices {ends {}}} {
    set input [dict get $devices input]
    set g_m [dict get $input gm]
    set r_o [output_resistance $stage $devices]
    set gains [list [expr {$g_m * $r_o}]]
    foreach end $ends {
        lappend gains [expr {$g_m * [output_resistance $stage $end]}]
    }

    # output range on one side, each cascode kept a headroom above its vdsat
    lassign [take $stage {vcm headroom?}] vcm headroom
    set vdd [dict get $stage corners $corner vdd]
    set low [expr {[dict get $devices sink vds] + [dict get $devices ncas vdsat] + $headroom}]
    set high [expr {$vdd - [dict get $devices psrc vds] - [dict get $devices pcas vdsat] - $headroom}]

    # the rail devices and the pair in saturation, with the same headroom
    set margins {}
    foreach role {tail sink psrc input} {
        set point [dict get $devices $role]
        lappend margins [expr {[dict get $point vds] - [dict get $point vdsat] - $headroom}]
    }
    set tightest [least $margins]

    # the summing node sits V_GS above the tail, or below it for a PMOS pair
    set tail [dict get $stage devices tail vds]
    if {[dict get $stage topology] eq "nmos_input"} {
        set vsum [expr {$tail + [dict get $input vgs]}]
    } else {
        set vsum [expr {$vdd - $tail - [dict get $input vgs]}]
    }

    set supply [expr {2.0 * [dict get $devices psrc current]}]
    if {[dict get $stage topology] eq "pmos_input"} {
        set supply [expr {$supply + [dict get $devices tail current]}]
    }
    set branch [dict get $devices [dict get $stage cascode] current]
    dict create \
        g_m $g_m \
        c_i [dict get $input cgg] \
        r_o $r_o \
        gain [lindex $gains [least $gains]] \
        gains $gains \
        K_th [kth [dict get $stage gamma] $g_m [dict get $devices sink gm] [dict get $devices psrc gm]] \
        swing [expr {min($vcm - $low, $high - $vcm)}] \
        saturation [lindex $margins $tightest] \
        saturation_role [lindex {tail sink psrc input} $tightest] \
        vsum $vsum \
        switch [reset_switch $stage $corner $vsum] \
        pair_current [dict get $input current] \
        branch_current $branch \
        current $supply \
        devices $devices
}

# The summing-node switch at a corner, per um of width. Its gate is boosted
# to VDD + VSUM and its source is VSUM, so V_GS is VDD and V_SB is VSUM. The
# on resistance is the chord at the tables' least V_DS of 50 mV, and the
# capacitance on the summing node is its drain's with the gate at 0 V in hold.
# The switch is one finger, so its drain junction is 0.29 W cj_area +
# 2 (W + 0.29) cj_perimeter + W cj_gate: a part per um of W and the
# perimeter of the strip's two ends.
proc sizer::model::reset_switch {stage corner vsum} {
    set source [dict get $stage source]
    set device [dict get $stage reset_switch device]
    set length [dict get $stage reset_switch length]
    set vdd [dict get $stage corners $corner vdd]
    set id_w [guarded "reset switch at $corner" {{*}$source $corner $device id_w $length 0.05 $vsum vgs $vdd}]
    if {$id_w <= 0} {
        fail "reset switch at $corner carries no current with V_GS of $vdd V" {SIZER RANGE}
    }
    set off {}
    foreach quantity {cdd_w cjd_area cjd_perimeter cjd_gate} {
        dict set off $quantity [guarded "reset switch at $corner" {{*}$source $corner $device $quantity $length 0.05 $vsum vgs 0.0}]
    }
    set strip $sizer::tables::junction_length
    set per_um [expr {[dict get $off cdd_w] + [junction $off d $strip 2.0 1.0]}]
    set ends [junction $off d 0.0 [expr {2.0 * $strip}] 0.0]
    dict create resistance_w [expr {0.05 / $id_w}] capacitance_w $per_um capacitance_ends $ends
}

# The reset switch's capacitance on the summing node at a width, none at zero
proc sizer::model::switch_capacitance {unit width} {
    if {$width <= 0} {
        return 0.0
    }
    expr {$width * [dict get $unit switch capacitance_w] + [dict get $unit switch capacitance_ends]}
}

# Width of the reset switch for N units: at the weakest corner its R_on C_sum
# must let a step of R/2 at a bottom plate fall to track_error of R at the
# output within the track time. C_sum holds the switch's own drain, c per um
# and its ends, so W = r C_0 / (t - r c), which has no answer when t <= r c.
proc sizer::model::switch_width {stage units N} {
    lassign [take $stage {track track_error sampling_cj feedback_cj ck?}] track error sampling feedback wiring
    set limit [expr {$track / log(($sampling / $feedback) / $error)}]
    set widths {}
    set names [dict keys $units]
    foreach corner $names {
        set unit [dict get $units $corner]
        set caps [capacitors $stage $corner]
        set fixed [expr {[dict get $caps C_s] + [dict get $caps C_f] + $N * [dict get $unit c_i] + $wiring
            + [dict get $unit switch capacitance_ends]}]
        set r [dict get $unit switch resistance_w]
        set c [dict get $unit switch capacitance_w]
        if {$limit <= $r * $c} {
            fail [format "the reset switch cannot settle the summing node at %s: R_on C_drain is %.3g ns, the limit %.3g ns" \
                $corner [expr {$r * $c * 1e9}] [expr {$limit * 1e9}]] {SIZER RANGE}
        }
        lappend widths [expr {$r * $fixed / ($limit - $r * $c)}]
    }
    set at [greatest $widths]
    dict create width [lindex $widths $at] corner [lindex $names $at] tau_limit $limit
}

# Settling of the largest residue step with slewing. The summing node jumps by
# V_o/G_tau, so the pair's current moves by g_m V_o/G_tau, at most its own
# current. Beyond the branch current I_F the cascode cuts off and the output
# slews at I_F/C_L,total until the error is G_tau I_F/g_m, where the pair is
# linear again, and then settles with tau to the error allowed.
proc sizer::model::slewing {values} {
    lassign [take $values {step error G_tau load g_m branch pair}] step error G_tau load g_m branch pair
    set tau [expr {$load * $G_tau / $g_m}]
    set change [expr {min($g_m * $step / $G_tau, $pair)}]
    set slew_time 0.0
    set linear_from $step
    if {$change > $branch} {
        set linear_from [expr {$G_tau * $branch / $g_m}]
        set slew_time [expr {($step - $linear_from) * $load / $branch}]
    }
    set linear_time [expr {$linear_from > $error ? $tau * log($linear_from / $error) : 0.0}]
    dict create jump [expr {$step / $G_tau}] change $change slew_time $slew_time linear_from $linear_from \
        linear_time $linear_time settle_time [expr {$slew_time + $linear_time}]
}

# Capacitor array at a corner from the MIM unit's area and perimeter
proc sizer::model::capacitors {stage corner} {
    set kind [dict get $stage corners $corner cap]
    if {![dict exists $stage mim $kind]} {
        fail "no MIM capacitance is given for the '$kind' capacitor corner"
    }
    lassign [dict get $stage mim $kind] area perimeter
    set side [dict get $stage mim_side]
    set unit [expr {$area * $side * $side + $perimeter * 4.0 * $side}]
    set C_j [expr {[dict get $stage cj_units] * $unit}]
    dict create C_j $C_j C_f [expr {[dict get $stage feedback_cj] * $C_j}] \
        C_s [expr {[dict get $stage sampling_cj] * $C_j}]
}

# The load of a following stage at a corner: its array of load_cj C_j and the
# fixed part (slices and wiring)
proc sizer::model::load {stage corner} {
    set caps [capacitors $stage $corner]
    expr {[dict get $stage load_cj] * [dict get $caps C_j] + [dict get $stage load]}
}

# The noise figures of an amplifier's figures with a K_th: the hold phase's,
# the sampling's and the total with the next stage's
proc sizer::model::with_noise {stage result K_th} {
    set power [noise [dict merge $result [dict create K_th $K_th]]]
    set next [dict get $stage next_stage_noise]
    dict set result K_th $K_th
    dict set result noise_hold [expr {sqrt([dict get $power hold])}]
    dict set result noise_sampling [expr {sqrt([dict get $power sampling])}]
    dict set result noise [expr {sqrt([dict get $power hold] + [dict get $power sampling] + $next * $next)}]
}

# The amplifier of N units with a reset switch of the given width, at one
# corner, with the boosters' tail currents a unit (role -> A)
proc sizer::model::amplifier {stage corner unit N width {tails {}}} {
    set caps [capacitors $stage $corner]
    set C_k [expr {[dict get $stage ck] + [switch_capacitance $unit $width]}]
    set devices [dict get $unit devices]
    set values [dict merge $caps [dict create \
        C_k $C_k C_L [load $stage $corner] \
        g_m [expr {$N * [dict get $unit g_m]}] \
        C_i [expr {$N * [dict get $unit c_i]}] \
        C_M [output_capacitance $stage $devices $N]]]
    set result [dict merge $values [settling $values]]

    dict set result temperature [expr {[dict get $stage corners $corner temp] + 273.15}]
    set result [with_noise $stage $result [dict get $unit K_th]]
    dict set result N $N
    dict set result switch_width $width
    foreach name {gain swing saturation saturation_role vsum} {
        dict set result $name [dict get $unit $name]
    }
    set booster_current 0.0
    dict for {role tail} $tails {
        set booster_current [expr {$booster_current
            + 2.0 * [dict get $unit boosters $role supply_per_a] * $tail}]
    }
    dict set result booster_current [expr {$N * $booster_current}]
    dict set result current [expr {$N * ([dict get $unit current] + $booster_current)}]
    set time [expr {[dict get $stage hold] - [dict get $stage dead_time]}]
    dict set result error_pct [settling_error [dict get $result tau] $time]

    set error [expr {[dict get $stage settle_to] * [dict get $stage reference] / 2.0}]
    set step [slewing [dict create step [dict get $stage swing] error $error \
        G_tau [dict get $result G_tau] load [dict get $result load] g_m [dict get $result g_m] \
        branch [expr {$N * [dict get $unit branch_current]}] pair [expr {$N * [dict get $unit pair_current]}]]]
    dict set result slew_time [dict get $step slew_time]
    dict set result linear_from [dict get $step linear_from]
    dict set result settle_time [dict get $step settle_time]
    set sensing 0.0
    set cascode [dict get $stage cascode]
    if {[dict exists $tails $cascode]} {
        set pair [dict get $unit boosters $cascode points pair]
        set sensing [expr {$N * [dict get $tails $cascode] * [dict get $pair cgg_w] * 0.5 / [dict get $pair id_w]}]
    }
    dict set result pole [expr {[dict get [folding_pole $stage $devices $N $sensing] omega] * [dict get $result tau]}]
    return $result
}
