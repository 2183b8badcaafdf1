# Square-law devices that stand in for the tables in tests and figures
namespace eval sizer::synthetic {
    variable keys {kp cg cd cov intrinsic gmb vth}
}

# laws: {devices {TYPE {kp .. cg .. cd .. cov .. intrinsic .. gmb .. vth ..}} corners {CORNER {kp F ..}}}
#   id_w = kp / (L gm_id^2), cgg_w = cg L, gm_gds = intrinsic L, vdsat = 2 / gm_id,
#   vgs = vth + 2 / gm_id. The devices have no junctions, so cd is the whole
#   drain. By VGS only ID/W (triode below V_DS = V_GS - vth) and the
#   capacitances are given.
proc sizer::synthetic::device {laws corner device quantity length vds vsb by value} {
    variable keys
    if {![dict exists $laws devices $device]} {
        return -code error -errorcode {SIZER INPUT} "synthetic devices have no $device"
    }
    if {$by ni {gm_id vgs}} {
        return -code error -errorcode {SIZER INPUT} "synthetic devices are looked up by gm_id or vgs, not $by"
    }
    if {($by eq "gm_id" && $value <= 0) || $length <= 0} {
        return -code error -errorcode {SIZER INPUT} "synthetic $device needs gm_id and L above zero"
    }
    set law [dict get $laws devices $device]
    foreach key $keys {
        set $key [dict get $law $key]
        if {[dict exists $laws corners $corner $key]} {
            set $key [expr {[set $key] * [dict get $laws corners $corner $key]}]
        }
    }
    if {$by eq "vgs"} {
        set overdrive [expr {max(0.0, $value - $vth)}]
        switch -- $quantity {
            id_w {
                if {$vds >= $overdrive} {
                    return [expr {$kp * $overdrive * $overdrive / (4.0 * $length)}]
                }
                return [expr {$kp / (2.0 * $length) * ($overdrive * $vds - $vds * $vds / 2.0)}]
            }
            cgg_w {return [expr {$cg * $length}]}
            cdd_w {return $cd}
            cdb_w - csb_w {return [expr {$cd - $cov}]}
            cjd_area - cjd_perimeter - cjd_gate - cjs_area - cjs_perimeter - cjs_gate {return 0.0}
        }
        return -code error -errorcode {SIZER INPUT} "synthetic devices give no '$quantity' by vgs"
    }
    set id_w [expr {$kp / ($length * $value * $value)}]
    set cgg_w [expr {$cg * $length}]
    switch -- $quantity {
        id_w    {return $id_w}
        gm_id   {return $value}
        gm_gds  {return [expr {$intrinsic * $length}]}
        gmb_gm  {return $gmb}
        vth     {return $vth}
        vdsat   {return [expr {2.0 / $value}]}
        vgs     {return [expr {$vth + 2.0 / $value}]}
        ft      {return [expr {$value * $id_w / (2.0 * acos(-1) * $cgg_w)}]}
        cgg_w   {return $cgg_w}
        cgs_w   {return [expr {$cgg_w * 2.0 / 3.0}]}
        cgd_w   {return $cov}
        cdd_w   {return $cd}
        cdb_w - csb_w {return [expr {$cd - $cov}]}
        cjd_area - cjd_perimeter - cjd_gate - cjs_area - cjs_perimeter - cjs_gate {return 0.0}
    }
    return -code error -errorcode {SIZER INPUT} "synthetic devices have no quantity '$quantity'"
}

# Checks a set of laws before any look-up
proc sizer::synthetic::check {laws} {
    variable keys
    if {![dict exists $laws devices] || [dict size [dict get $laws devices]] == 0} {
        return -code error -errorcode {SIZER INPUT} "synthetic devices are not described"
    }
    dict for {device law} [dict get $laws devices] {
        foreach key $keys {
            if {![dict exists $law $key]} {
                return -code error -errorcode {SIZER INPUT} "synthetic $device needs a number for $key"
            }
            if {![sizer::finite [dict get $law $key]]} {
                return -code error -errorcode {SIZER INPUT} \
                    "synthetic $device: $key is '[dict get $law $key]', not a finite number"
            }
        }
        foreach key [dict keys $law] {
            if {$key ni $keys} {
                return -code error -errorcode {SIZER INPUT} "synthetic $device has an unknown key '$key'"
            }
        }
    }
    if {[dict exists $laws corners]} {
        dict for {corner scales} [dict get $laws corners] {
            dict for {key factor} $scales {
                if {$key ni $keys || ![sizer::finite $factor] || $factor <= 0} {
                    return -code error -errorcode {SIZER INPUT} "synthetic corner $corner: bad scale '$key $factor'"
                }
            }
        }
    }
}
