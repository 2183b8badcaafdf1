# Gain boosters of the cascodes: their operating points from the tables,
# their gain, output range and saturation at every corner and crossing, and
# the tail current that places their unity-gain frequency (doc/sizer.rst,
# Boosters)
namespace eval sizer::booster {
    # each part's share of the booster's tail current, a device
    variable shares {pair 0.5 mirror 0.5 turn 0.5 tail 1.0}
    # passes of the bias search, in which each V_DS and V_SB follows the
    # V_GS found in the pass before
    variable passes 3
    # the tables' V_DS and V_SB reach
    variable least_vds 0.05
    variable most_vsb 1.0
}

proc sizer::booster::fail {message {code {SIZER RANGE}}} {
    return -code error -errorcode $code $message
}

# The node that the booster of a cascode senses: the folding source's drain
# under a PMOS cascode, the sink's drain under an NMOS one
proc sizer::booster::sensed {stage vdd role} {
    if {$role eq "pcas"} {
        return [expr {$vdd - [dict get $stage devices psrc vds]}]
    }
    dict get $stage devices sink vds
}

# A level in the frame of the booster's pair: from VSS for an NMOS pair,
# from VDD for a PMOS one, so that one set of equations serves both
proc sizer::booster::frame {spec vdd level} {
    expr {[dict get $spec polarity] eq "n" ? $level : $vdd - $level}
}

# The cascode's gate, which the booster's output must hold: V_GS from the
# sensed node, down for a PMOS cascode and up for an NMOS one
proc sizer::booster::gate {stage vdd role cascode} {
    set sense [sensed $stage $vdd $role]
    if {$role eq "pcas"} {
        return [expr {$sense - [dict get $cascode vgs]}]
    }
    expr {$sense + [dict get $cascode vgs]}
}

# The densities (A/um) of the booster's parts, set at the design corner by
# their gm/ID at the bias found there
proc sizer::booster::densities {stage role} {
    set design [dict get $stage design_corner]
    set vdd [dict get $stage corners $design vdd]
    set spec [dict get $stage boosters $role]
    set points [bias $stage $design $vdd $role $spec {}]
    set result {}
    dict for {part point} $points {
        dict set result $part [dict get $point id_w]
    }
    return $result
}

# Operating points of a booster's parts at a corner: by gm/ID where no
# densities are given (the design corner), else by density. The pair's
# source is V_GS under the sensed node and its drains a mirror's V_SG under
# VDD, so each V_DS and V_SB follows the V_GS of the pass before.
proc sizer::booster::bias {stage corner vdd role spec densities} {
    variable passes
    set sense [frame $spec $vdd [sensed $stage $vdd $role]]
    set source_v [expr {max(0.0, $sense - 0.5)}]
    set levels [dict create pair_vds 0.3 mirror_vsg 0.5 turn_vgs 0.5]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set points {}
        foreach part [parts $spec] {
            switch -- $part {
                pair {set vds [dict get $levels pair_vds]; set vsb $source_v}
                mirror {set vds [dict get $levels mirror_vsg]; set vsb 0.0}
                turn {set vds [dict get $levels turn_vgs]; set vsb 0.0}
                tail {set vds $source_v; set vsb 0.0}
            }
            dict set points $part [point $stage $corner [dict get $spec $part] $vds $vsb \
                [expr {[dict size $densities] ? [dict get $densities $part] : ""}] "$role booster $part"]
        }
        set source_v [expr {$sense - [dict get $points pair vgs]}]
        set drain [expr {$vdd - [dict get $points mirror vgs]}]
        dict set levels pair_vds [expr {$drain - $source_v}]
        dict set levels mirror_vsg [dict get $points mirror vgs]
        if {[dict exists $points turn]} {
            dict set levels turn_vgs [dict get $points turn vgs]
        }
    }
    foreach part [dict keys $points] {
        dict set points $part source_v $source_v
        dict set points $part drain_v $drain
    }
    return $points
}

proc sizer::booster::parts {spec} {
    dict keys [dict get $sizer::stage::booster_kinds [dict get $spec kind]]
}

# One part at a V_DS and V_SB, both brought inside the tables (a V_DS below
# their least is judged by the saturation margins, not looked up), by gm/ID
# or by density
proc sizer::booster::point {stage corner part vds vsb density what} {
    variable least_vds
    variable most_vsb
    set vds [expr {max($least_vds, $vds)}]
    set vsb [expr {min($most_vsb, max(0.0, $vsb))}]
    set source [dict get $stage source]
    set device [dict get $part device]
    set length [dict get $part length]
    if {$density eq ""} {
        set density [sizer::model::guarded "$what at $corner" \
            {{*}$source $corner $device id_w $length $vds $vsb gm_id [dict get $part gm_id]}]
    }
    set point [sizer::model::guarded "$what at $corner" \
        {sizer::model::operate $source $corner $device $length $vds $vsb $density [dict get $stage gm_id_range]}]
    dict set point id_w $density
    dict set point device $device
    dict set point length $length
    return $point
}

# A device's small-signal figures per ampere of the booster's tail current
proc sizer::booster::per_ampere {point share} {
    set current $share
    set width [expr {$current / [dict get $point id_w]}]
    set gm [expr {[dict get $point gm_id] * $current}]
    dict create gm $gm gds [expr {$gm / [dict get $point gm_gds]}] \
        cgg [expr {[dict get $point cgg_w] * $width}] width $width current $current
}

# A part again at another V_DS, at the same density
proc sizer::booster::again {stage corner spec part point vds} {
    point $stage $corner [dict get $spec $part] $vds [dict get $point vsb] [dict get $point id_w] "booster $part"
}

# The booster of a cascode at a corner, per ampere of its tail current:
# loop gain, transconductance, the output's conductance and the margins of
# its pair, tail and output range over the cascode gates given (at VCM and
# the swing's ends). densities is empty at the design corner. Levels are
# in the pair's frame (frame).
proc sizer::booster::figures {stage corner vdd role gates densities} {
    variable shares
    set spec [dict get $stage boosters $role]
    set headroom [dict get $stage headroom]
    set gates [lmap level $gates {frame $spec $vdd $level}]
    set points [bias $stage $corner $vdd $role $spec $densities]
    set pair [dict get $points pair]
    set mirror [dict get $points mirror]
    set source_v [dict get $pair source_v]
    set drain_v [dict get $pair drain_v]

    # the output devices at the gate at VCM
    set out [lindex $gates 0]
    set mirror_out [again $stage $corner $spec mirror $mirror [expr {$vdd - $out}]]
    if {[dict get $spec kind] eq "symmetrical"} {
        set low [expr {[dict get $points turn vdsat] + $headroom}]
        set pull [again $stage $corner $spec turn [dict get $points turn] $out]
        set pull_share [dict get $shares turn]
    } else {
        set low [expr {$source_v + [dict get $pair vdsat] + $headroom}]
        set pull [again $stage $corner $spec pair $pair [expr {$out - $source_v}]]
        set pull_share [dict get $shares pair]
    }
    set high [expr {$vdd - [dict get $mirror vdsat] - $headroom}]
    set range_margin Inf
    foreach level $gates {
        set range_margin [expr {min($range_margin, $level - $low, $high - $level)}]
    }

    set gm [dict get [per_ampere $pair [dict get $shares pair]] gm]
    set gds [expr {[dict get [per_ampere $mirror_out [dict get $shares mirror]] gds]
        + [dict get [per_ampere $pull $pull_share] gds]}]
    set tail [dict get $points tail]
    dict create \
        points $points mirror_out $mirror_out pull $pull \
        gm_per_a $gm gds_per_a $gds gain [expr {$gm / $gds}] \
        pair_margin [expr {$drain_v - $source_v - [dict get $pair vdsat] - $headroom}] \
        tail_margin [expr {$source_v - [dict get $tail vdsat] - $headroom}] \
        range_margin $range_margin range_low $low range_high $high \
        gates $gates source_v $source_v drain_v $drain_v \
        supply_per_a [supply $spec]
}

# Current a booster draws from VDD per ampere of its tail: the mirrors'
# diodes carry the tail, and a symmetrical booster's outputs as much again
proc sizer::booster::supply {spec} {
    expr {[dict get $spec kind] eq "symmetrical" ? 2.0 : 1.0}
}

# Tail current per unit that puts the booster's unity-gain frequency at
# placement times twice the loop's crossing (1/tau) at every corner, with
# its output's load: the cascode's gate less its C_gs, the output devices'
# drains and the capacitor cc, all per unit. c_gate and c_drain_per_a are
# per corner, and so are gm_per_a and tau.
proc sizer::booster::tail_current {placement cc corners} {
    set most 0.0
    set at ""
    dict for {corner values} $corners {
        lassign [sizer::model::take $values {tau gm_per_a c_gate c_drain_per_a?}] tau gm c_gate c_drain
        set target [expr {2.0 * $placement / $tau}]
        set room [expr {$gm - $target * $c_drain}]
        if {$room <= 0} {
            fail [format "the booster cannot reach %.3g rad/s at %s: its drains load it faster than its g_m grows" \
                $target $corner]
        }
        set current [expr {$target * ($c_gate + $cc) / $room}]
        if {$current > $most} {
            set most $current
            set at $corner
        }
    }
    dict create current $most corner $at
}
