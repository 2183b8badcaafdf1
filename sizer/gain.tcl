# Effective gain over a segment from the unit's DC transfer (architecture,
# Budgets: Gain error), reduced by the same procedure as the ota bench's
source [file join $sizer::root benches lib transfer.tcl]

namespace eval sizer::gain {
    # each output's shift from VCM at which the output resistance is found,
    # a little past the end segments' 0.28 V a side, and the differential
    # output at which the transfer is integrated, as the ota bench sweeps it
    variable step 0.02
    variable reach 0.285
    variable sweep_step 0.01
}

# Output shifts a side at which the resistance is taken, rising, with 0
proc sizer::gain::shifts {} {
    variable step
    variable reach
    set result {}
    set count [expr {int(ceil($reach / $step - 1e-9))}]
    for {set k -$count} {$k <= $count} {incr k} {
        lappend result [expr {max(-$reach, min($reach, $k * $step))}]
    }
    return $result
}

# Output resistance of one side of a unit at each shift: the cascodes again
# at the shifted bias, at their own densities, with their boosters' gain
proc sizer::gain::resistances {stage corner unit} {
    set devices [dict get $unit devices]
    set source [dict get $stage source]
    set range [dict get $stage gm_id_range]
    set result {}
    foreach shift [shifts] {
        set moved $devices
        set bias [sizer::model::bias $stage $corner $shift]
        foreach role {ncas pcas} {
            set point [dict get $devices $role]
            lassign [dict get $bias $role] vds vsb
            set again [sizer::model::guarded "$role at $corner, outputs at VCM [format %+.3f $shift] V" \
                {sizer::model::operate $source $corner [dict get $point device] [dict get $point length] $vds $vsb \
                    [expr {[dict get $point current] / [dict get $point width]}] $range}]
            dict set moved $role [sizer::model::derive [dict merge $point $again]]
        }
        lappend result $shift [sizer::model::output_resistance $stage $moved]
    }
    return $result
}

# ln R at a shift, linear between the shifts where it was found
proc sizer::gain::interpolate {pairs shift} {
    set previous ""
    foreach {at r} $pairs {
        if {$previous ne "" && $shift <= $at + 1e-12} {
            lassign $previous low low_r
            set t [expr {($shift - $low) / ($at - $low)}]
            return [expr {exp((1.0 - $t) * log($low_r) + $t * log($r))}]
        }
        set previous [list $at $r]
        if {abs($shift - $at) <= 1e-12} {
            return $r
        }
    }
    return -code error -errorcode {SIZER RANGE} "an output shift of $shift V lies beyond the resistances found"
}

# {V_od V_id} points of the unit's DC transfer: the differential gain at
# V_od is g_m times the mean of both sides' resistances, at VCM + V_od/2 and
# VCM - V_od/2, and V_id is its inverse integrated from V_od = 0
proc sizer::gain::transfer {g_m pairs} {
    variable sweep_step
    variable reach
    if {![sizer::finite $g_m] || $g_m <= 0} {
        return -code error -errorcode {SIZER INPUT} "g_m must be a number above zero, not '$g_m'"
    }
    set count [expr {int(floor(2.0 * $reach / $sweep_step + 1e-9))}]
    set inverse {}
    for {set k -$count} {$k <= $count} {incr k} {
        set vod [expr {$k * $sweep_step}]
        set r [expr {0.5 * ([interpolate $pairs [expr {$vod / 2.0}]] + [interpolate $pairs [expr {-$vod / 2.0}]])}]
        dict set inverse $k [expr {1.0 / ($g_m * $r)}]
    }
    set points [list [list 0.0 0.0]]
    set vid 0.0
    for {set k 1} {$k <= $count} {incr k} {
        set vid [expr {$vid + 0.5 * $sweep_step * ([dict get $inverse [expr {$k - 1}]] + [dict get $inverse $k])}]
        lappend points [list [expr {$k * $sweep_step}] $vid]
    }
    set vid 0.0
    for {set k -1} {$k >= -$count} {incr k -1} {
        set vid [expr {$vid - 0.5 * $sweep_step * ([dict get $inverse [expr {$k + 1}]] + [dict get $inverse $k])}]
        set points [linsert $points 0 [list [expr {$k * $sweep_step}] $vid]]
    }
    return $points
}

# The worst segment's slope error in %, the segment, the effective gain and
# each segment's error, for a unit at a corner with its own G_tau
proc sizer::gain::effective {stage corner unit G_tau} {
    set pairs [resistances $stage $corner $unit]
    set points [transfer [dict get $unit g_m] $pairs]
    if {[catch {transfer::reduce $points $G_tau} reduced]} {
        return -code error -errorcode {SIZER RANGE} "the transfer at $corner: $reduced"
    }
    set result [dict create \
        error_pct [dict get $reduced gain_error_pct] segment [dict get $reduced segment] \
        effective_gain [transfer::effective_gain [dict get $reduced slope] $G_tau]]
    foreach name {low centre high} {
        dict set result error_${name}_pct [dict get $reduced error_${name}_pct]
    }
    return $result
}
