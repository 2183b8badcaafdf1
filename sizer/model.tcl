# Amplifier scaling, settling and noise of the Pipeline ADC note
namespace eval sizer::model {
    variable boltzmann 1.380649e-23
    variable roles {input tail sink ncas pcas psrc}
    variable quantities {id_w gm_gds gmb_gm vdsat cgg_w cdd_w}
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

# Operating point at a fixed current density, found by bisection on gm/ID
proc sizer::model::operate {source corner device length vds vsb density range} {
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

    # ID/W falls as gm/ID rises
    for {set i 0} {$i < 60 && ($high - $low) > 1e-9 * $high} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$source $corner $device id_w $length $vds $vsb gm_id $middle] > $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gm_id [expr {0.5 * ($low + $high)}]
    set point [dict create gm_id $gm_id]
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

# Drain currents of one unit by role, per device
proc sizer::model::currents {stage} {
    lassign [take $stage {unit_current fold}] current fold
    set branch [expr {$fold * $current}]
    dict create input $current tail [expr {2.0 * $current}] sink [expr {$current + $branch}] \
        ncas $branch pcas $branch psrc $branch
}

# One unit (N = 1) at a corner. Widths are fixed at the design corner, and
# changes (role -> {width F current F}) scale a role's width or current.
proc sizer::model::unit {stage corner {changes {}}} {
    variable roles
    set source [dict get $stage source]
    set design [dict get $stage design_corner]
    set range [dict get $stage gm_id_range]
    set currents [currents $stage]
    set devices {}
    foreach role $roles {
        set spec [dict get $stage devices $role]
        set device [dict get $spec device]
        lassign [take $spec {gm_id length vds? vsb? boost?}] gm_id length vds vsb boost
        set current [dict get $currents $role]
        set width [expr {$current / [{*}$source $design $device id_w $length $vds $vsb gm_id $gm_id]}]
        if {[dict exists $changes $role width]} {
            set width [expr {$width * [dict get $changes $role width]}]
        }
        if {[dict exists $changes $role current]} {
            set current [expr {$current * [dict get $changes $role current]}]
        }
        set point [operate $source $corner $device $length $vds $vsb [expr {$current / $width}] $range]
        set gm [expr {[dict get $point gm_id] * $current}]
        dict set point gm $gm
        dict set point gds [expr {$gm / [dict get $point gm_gds]}]
        dict set point width $width
        dict set point length $length
        dict set point current $current
        dict set point device $device
        dict set point boost $boost
        dict set point cgg [expr {[dict get $point cgg_w] * $width}]
        dict set point cdd [expr {[dict get $point cdd_w] * $width}]
        dict set devices $role $point
    }
    unit_figures $stage $corner $devices
}

proc sizer::model::unit_figures {stage corner devices} {
    foreach role {input sink ncas pcas psrc} {
        set $role [dict get $devices $role]
    }
    set r_sink [expr {1.0 / ([dict get $sink gds] + [dict get $input gds])}]
    set r_down [cascode [dict get $ncas gm] [dict get $ncas gds] [dict get $ncas gmb_gm] [dict get $ncas boost] $r_sink]
    set r_up [cascode [dict get $pcas gm] [dict get $pcas gds] [dict get $pcas gmb_gm] [dict get $pcas boost] \
        [expr {1.0 / [dict get $psrc gds]}]]
    set r_o [expr {$r_down * $r_up / ($r_down + $r_up)}]
    set g_m [dict get $input gm]

    # output range on one side, each device kept a headroom above its vdsat
    lassign [take $stage {vcm headroom?}] vcm headroom
    set vdd [dict get $stage corners $corner vdd]
    set low [expr {[dict get $sink vdsat] + [dict get $ncas vdsat] + 2.0 * $headroom}]
    set high [expr {$vdd - [dict get $psrc vdsat] - [dict get $pcas vdsat] - 2.0 * $headroom}]

    # supply current: the tail and both PMOS sources
    set current [expr {[dict get $devices tail current] + 2.0 * [dict get $psrc current]}]
    dict create \
        g_m $g_m \
        c_i [dict get $input cgg] \
        c_M [expr {[dict get $ncas cdd] + [dict get $pcas cdd]}] \
        r_o $r_o \
        gain [expr {$g_m * $r_o}] \
        K_th [kth [dict get $stage gamma] $g_m [dict get $sink gm] [dict get $psrc gm]] \
        swing [expr {min($vcm - $low, $high - $vcm)}] \
        current $current \
        devices $devices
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

# The amplifier of N units in the stage at one corner
proc sizer::model::amplifier {stage corner unit N} {
    set caps [capacitors $stage $corner]
    set values [dict merge $caps [dict create \
        C_k [dict get $stage ck] C_L [dict get $stage load] \
        g_m [expr {$N * [dict get $unit g_m]}] \
        C_i [expr {$N * [dict get $unit c_i]}] \
        C_M [expr {$N * [dict get $unit c_M]}]]]
    set result [dict merge $values [settling $values]]

    set temperature [expr {[dict get $stage corners $corner temp] + 273.15}]
    set power [noise [dict merge $result [dict create temperature $temperature K_th [dict get $unit K_th]]]]
    set next [dict get $stage next_stage_noise]
    dict set result noise_hold [expr {sqrt([dict get $power hold])}]
    dict set result noise_sampling [expr {sqrt([dict get $power sampling])}]
    dict set result noise [expr {sqrt([dict get $power hold] + [dict get $power sampling] + $next * $next)}]
    dict set result N $N
    dict set result K_th [dict get $unit K_th]
    dict set result gain [dict get $unit gain]
    dict set result swing [dict get $unit swing]
    dict set result current [expr {$N * [dict get $unit current]}]
    set time [expr {[dict get $stage hold] - [dict get $stage dead_time]}]
    dict set result error_pct [settling_error [dict get $result tau] $time]
    return $result
}
