# The hold-phase loop of N units as a small linear network (doc/sizer.rst,
# Hold-phase loop): the margins of the main loop and of each booster's loop,
# the boosters' unity-gain frequencies, K_th from the network's noise and the
# step response fitted as the sizer bench fits it
namespace eval sizer::loop {
    variable boltzmann 1.380649e-23
    # the loops that can be broken, by the role whose booster closes them
    variable groups {pcas booster_pcas ncas booster_ncas}
    # the sizer bench's step: the largest residue a side, its edge, record and print step
    variable edge 100e-12
    variable stop 80e-9
    variable print 20e-12
}

proc sizer::loop::fail {message {code {SIZER RANGE}}} {
    return -code error -errorcode $code $message
}

# A device of N units: g_m, g_ds, g_mb and the gate and drawn capacitances
proc sizer::loop::scaled {point N finger} {
    set drawn [sizer::model::drawn $point $N $finger]
    set gm [expr {$N * [dict get $point gm]}]
    dict create gm $gm gds [expr {$N * [dict get $point gds]}] gmb [expr {$gm * [dict get $point gmb_gm]}] \
        cgg [expr {$N * [dict get $point cgg]}] cgs [expr {$N * [dict get $point cgs]}] \
        cdd [dict get $drawn cdd] csb [dict get $drawn csb]
}

# A booster part of N units at a tail current of tail a unit: the point's
# figures at the part's current, as derive gives them
proc sizer::loop::part {point share tail N finger} {
    set current [expr {$tail * $share}]
    dict set point current $current
    dict set point width [expr {$current / [dict get $point id_w]}]
    dict set point gmb_gm [expr {[dict exists $point gmb_gm] ? [dict get $point gmb_gm] : 0.0}]
    scaled [sizer::model::derive $point] $N $finger
}

# The booster of a cascode in the network: it senses node sense and drives
# the cascode's gate node out. A symmetrical booster's pair feeds the
# mirrors' nodes ma and mb, ma's mirror feeds the turning mirror's node mt,
# and mb's mirror and the turning mirror drive the output, so the booster
# inverts. A simple booster's pair feeds its load's diode mb on one side
# and drives the output on the other. Returns the output node's own
# capacitance and conductance and the booster's g_m, for the caller to add
# the cascode's gate. noisy adds the booster's devices' noise.
proc sizer::loop::booster {netvar stage figures role tail N noisy} {
    variable boltzmann
    upvar 1 $netvar net
    set shares $sizer::booster::shares
    set finger [dict get $stage finger_width]
    set spec [dict get $stage boosters $role]
    set points [dict get $figures points]
    set group [dict get $sizer::loop::groups $role]
    set sense [expr {$role eq "pcas" ? "up" : "down"}]
    set out [expr {$role eq "pcas" ? "gate_up" : "gate_down"}]
    set pair [part [dict get $points pair] [dict get $shares pair] $tail $N $finger]
    set mirror [part [dict get $points mirror] [dict get $shares mirror] $tail $N $finger]
    set mirror_out [part [dict get $figures mirror_out] [dict get $shares mirror] $tail $N $finger]
    set gm [dict get $pair gm]
    set half [expr {0.5 * $gm}]
    set symmetrical [expr {[dict get $spec kind] eq "symmetrical"}]

    # the pair: half its g_m a side, with its gate on the sensed node; a
    # rise there draws current from ma (or the output) and gives it to mb
    sizer::network::capacitor net $sense 0 [dict get $pair cgg]
    set diodes [expr {$symmetrical ? [list ${role}_ma ${role}_mb] : [list ${role}_mb]}]
    foreach node $diodes {
        set sign [expr {$node eq "${role}_ma" ? 1 : -1}]
        sizer::network::transconductance net $node 0 $sense 0 [expr {$sign * $half}] $group
        sizer::network::conductance net $node 0 [expr {[dict get $mirror gm] + [dict get $mirror gds] + [dict get $pair gds]}]
        sizer::network::capacitor net $node 0 [expr {2.0 * [dict get $mirror cgg] + [dict get $mirror cdd] + [dict get $pair cdd]}]
    }
    # mb's mirror gives the output less as mb rises
    sizer::network::transconductance net 0 $out 0 ${role}_mb [dict get $mirror_out gm]
    if {$symmetrical} {
        set turn [part [dict get $points turn] [dict get $shares turn] $tail $N $finger]
        set pull [part [dict get $figures pull] [dict get $shares turn] $tail $N $finger]
        set mt ${role}_mt
        sizer::network::transconductance net 0 $mt 0 ${role}_ma [dict get $mirror_out gm]
        sizer::network::conductance net $mt 0 [expr {[dict get $turn gm] + [dict get $turn gds] + [dict get $mirror_out gds]}]
        sizer::network::capacitor net $mt 0 [expr {2.0 * [dict get $turn cgg] + [dict get $turn cdd] + [dict get $mirror_out cdd]}]
        sizer::network::transconductance net 0 $out 0 $mt [dict get $pull gm]
        set noise [list $pair ${role}_ma $pair ${role}_mb $mirror ${role}_ma $mirror ${role}_mb \
            $mirror_out $mt $turn $mt $mirror_out $out $pull $out]
    } else {
        set pull [part [dict get $figures pull] [dict get $shares pair] $tail $N $finger]
        sizer::network::transconductance net $out 0 $sense 0 $half $group
        set noise [list $pair ${role}_mb $mirror ${role}_mb $mirror_out $out $pull $out]
    }
    if {$noisy} {
        set four_kt_gamma [expr {4.0 * $boltzmann * [dict get $figures temperature] * [dict get $stage gamma]}]
        foreach {device node} $noise {
            sizer::network::noise_source net $node 0 [expr {$four_kt_gamma * [dict get $device gm]}]
        }
    }
    dict create capacitance [expr {[dict get $mirror_out cdd] + [dict get $pull cdd] + $N * [dict get $spec cc]}] \
        conductance [expr {[dict get $mirror_out gds] + [dict get $pull gds]}] gm $gm \
        sensing [dict get $pair cgg]
}

# The half circuit of the hold phase, differential, for N units at a corner:
# the drive steps the bottom plate of C_s, the summing node s drives the
# pair, the pair's drain is the folding node, and the output o carries C_f
# back to s, C_M and the load. up is the node under the PMOS cascode and
# down the node under the NMOS one. which picks the noise sources: all, or
# pair for the input pair's alone. Returns the network and, for each
# booster, its g_m, its output's whole capacitance and the sensed node's
# pole.
proc sizer::loop::network {stage unit amplifier N tails {which all}} {
    variable boltzmann
    if {$which ni {all pair}} {
        fail "the noise sources are all or pair, not '$which'" {SIZER INPUT}
    }
    set finger [dict get $stage finger_width]
    set devices [dict get $unit devices]
    set temperature [dict get $amplifier temperature]
    set four_kt_gamma [expr {4.0 * $boltzmann * $temperature * [dict get $stage gamma]}]
    foreach role {input psrc pcas ncas sink} {
        set $role [scaled [dict get $devices $role] $N $finger]
    }
    set net [sizer::network::create]
    sizer::network::drive net drive
    sizer::network::capacitor net drive s [dict get $amplifier C_s]
    sizer::network::capacitor net s o [dict get $amplifier C_f]
    sizer::network::capacitor net s 0 [expr {[dict get $amplifier C_i] + [dict get $amplifier C_k]}]
    sizer::network::capacitor net o 0 [expr {[dict get $amplifier C_M] + [dict get $amplifier C_L]}]

    # the pair draws g_m v(s) from the folding node
    set folding [expr {[dict get $stage folding] eq "psrc" ? "up" : "down"}]
    sizer::network::transconductance net $folding 0 s 0 [dict get $input gm] main
    sizer::network::capacitor net $folding 0 [dict get $input cdd]
    sizer::network::conductance net $folding 0 [dict get $input gds]
    sizer::network::noise_source net $folding 0 [expr {$four_kt_gamma * [dict get $input gm]}]
    set node_c [dict create up [dict get $psrc cdd] down [dict get $sink cdd]]
    dict set node_c $folding [expr {[dict get $node_c $folding] + [dict get $input cdd]}]

    # the rail devices
    sizer::network::capacitor net up 0 [dict get $psrc cdd]
    sizer::network::conductance net up 0 [dict get $psrc gds]
    sizer::network::capacitor net down 0 [dict get $sink cdd]
    sizer::network::conductance net down 0 [dict get $sink gds]
    if {$which eq "all"} {
        sizer::network::noise_source net up 0 [expr {$four_kt_gamma * [dict get $psrc gm]}]
        sizer::network::noise_source net down 0 [expr {$four_kt_gamma * [dict get $sink gm]}]
    }

    # the PMOS cascode from up to o, the NMOS one from o to down:
    # i = g_m (v_source - v_gate) + g_mb v_source for the PMOS one and
    # g_m (v_gate - v_source) - g_mb v_source for the NMOS one
    set boosters {}
    foreach role {pcas ncas} from {up o} to {o down} gate {gate_up gate_down} source {up down} {
        set device [set $role]
        if {$role eq "pcas"} {
            sizer::network::transconductance net $from $to $source $gate [dict get $device gm]
            sizer::network::transconductance net $from $to $source 0 [dict get $device gmb]
        } else {
            sizer::network::transconductance net $from $to $gate $source [dict get $device gm]
            sizer::network::transconductance net $from $to 0 $source [dict get $device gmb]
        }
        sizer::network::conductance net $from $to [dict get $device gds]
        sizer::network::capacitor net $source 0 [dict get $device csb]
        sizer::network::capacitor net $source $gate [dict get $device cgs]
        set rest [expr {[dict get $device cgg] - [dict get $device cgs]}]
        if {[dict exists $tails $role]} {
            set figures [dict merge [dict get $unit boosters $role] [dict create temperature $temperature]]
            set out [booster net $stage $figures $role [dict get $tails $role] $N [expr {$which eq "all"}]]
            set load [expr {$rest + [dict get $out capacitance]}]
            sizer::network::capacitor net $gate 0 $load
            sizer::network::conductance net $gate 0 [dict get $out conductance]
            set node [expr {[dict get $node_c $source] + [dict get $device csb] + [dict get $device cgs]
                + [dict get $out sensing]}]
            dict set boosters $role [dict create gm [dict get $out gm] load $load \
                omega_ub [expr {[dict get $out gm] / $load}] \
                omega_node [expr {([dict get $device gm] + [dict get $device gmb]) / $node}]]
        } else {
            # an unboosted cascode's gate is held by its bias
            sizer::network::conductance net $gate 0 1.0
        }
    }
    dict create net $net boosters $boosters
}

# The loops of N units at a corner: the main loop's phase margin and
# crossing, each booster's loop margin, its unity-gain frequency over the
# crossing (booster_low, which must be at least 2) and the sensed node's
# pole over that frequency (booster_high, at least 1), and K_th from the network's
# noise: gamma times the output noise of every source over the pair's alone
proc sizer::loop::analyse {stage unit amplifier N tails} {
    variable groups
    set built [network $stage $unit $amplifier $N $tails all]
    set net [dict get $built net]
    set main [sizer::network::margin $net main]
    set crossing [expr {2.0 * acos(-1) * [dict get $main crossing_hz]}]
    set result [dict create phase_margin [dict get $main phase_margin_deg] crossing $crossing \
        loop_gain [dict get $main dc_gain]]
    set least_margin Inf
    set least_low Inf
    set least_high Inf
    dict for {role booster} [dict get $built boosters] {
        set loop [sizer::network::margin $net [dict get $groups $role]]
        set low [expr {[dict get $booster omega_ub] / $crossing}]
        set high [expr {[dict get $booster omega_node] / [dict get $booster omega_ub]}]
        dict set result boosters $role [dict merge $booster [dict create \
            phase_margin [dict get $loop phase_margin_deg] crossing [expr {2.0 * acos(-1) * [dict get $loop crossing_hz]}] \
            low $low high $high]]
        set least_margin [expr {min($least_margin, [dict get $loop phase_margin_deg])}]
        set least_low [expr {min($least_low, $low)}]
        set least_high [expr {min($least_high, $high)}]
    }
    if {[dict size [dict get $built boosters]]} {
        dict set result booster_phase_margin $least_margin
        dict set result booster_low $least_low
        dict set result booster_high $least_high
    }
    set all [sizer::network::noise $net o]
    set pair [sizer::network::noise [dict get [network $stage $unit $amplifier $N $tails pair] net] o]
    if {!($pair > 0)} {
        fail "the input pair gives no noise at the output"
    }
    dict set result K_th [expr {[dict get $stage gamma] * $all / $pair}]
    return $result
}

# The step model: the largest residue's step at the output from the
# slewing check's start (a ramp at the slew rate down to where the pair is
# linear again), then the network's response, fitted as the sizer bench
# fits its simulation. Returns the fitted tau and the samples.
proc sizer::loop::step {stage unit amplifier N tails} {
    variable edge
    variable stop
    variable print
    set net [dict get [network $stage $unit $amplifier $N $tails all] net]
    set response [sizer::network::step $net o -edge $edge -stop $stop -step $print]
    set final [lindex $response end 1]
    if {$final == 0} {
        fail "the network's output does not move"
    }
    set swing [dict get $stage swing]
    set slew [dict get $amplifier slew_time]
    set linear [expr {$slew > 0 ? [dict get $amplifier linear_from] : $swing}]
    # the response and the samples share the print step, so the response
    # from the slew's end is read between its own samples
    set values [lmap sample $response {lindex $sample 1}]
    set last [expr {[llength $values] - 1}]
    set samples {}
    foreach sample $response {
        lassign $sample time
        if {$time < $slew} {
            set level [expr {($swing - $linear) * $time / $slew}]
        } else {
            set position [expr {($time - $slew) / $print}]
            set index [expr {min($last, int(floor($position)))}]
            set next [expr {min($last, $index + 1)}]
            set part [expr {$position - $index}]
            set value [expr {(1.0 - $part) * [lindex $values $index] + $part * [lindex $values $next]}]
            set level [expr {$swing - $linear + $linear * $value / $final}]
        }
        lappend samples [list $time $level]
    }
    dict create tau [sizer::network::fit $samples] samples $samples
}
