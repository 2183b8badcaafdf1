# Effective gain over a segment from the amplifier's DC transfer
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] fit.tcl]

namespace eval transfer {
    # V_od at each segment's ends
    variable segments {low {-0.56 0.36} centre {-0.36 0.36} high {-0.36 0.56}}
    variable least_points 5
    # a point this close to a segment's end counts as inside it
    variable edge 1e-6
    # A servo holds its target only to about V_id over its own gain, so the
    # sweep may stop this far inside +-0.56 V. The fit loses a millivolt of
    # the 920 mV of an end segment.
    variable reach 1e-3
}

# {V_od V_id} points from a wrdata file. V_od may be the scale itself.
proc transfer::load {path scale vod vid} {
    set inputs [wrdata::column $path $scale $vid]
    if {$vod eq $scale} {
        return $inputs
    }
    lmap output [wrdata::column $path $scale $vod] input $inputs {
        list [lindex $output 1] [lindex $input 1]
    }
}

proc transfer::finite {value} {
    expr {[regexp $wrdata::number $value] && [scan $value %g] ni {Inf -Inf}}
}

# Slope error of each segment in % and the worst by magnitude, with its
# slope: {gain_error_pct E segment NAME slope S error_low_pct E ...}
proc transfer::reduce {points gtau} {
    variable segments
    variable least_points
    variable edge
    variable reach

    if {![finite $gtau] || $gtau <= 1} {
        error "G_tau '$gtau' is not a number above 1"
    }
    set previous ""
    foreach point $points {
        if {[llength $point] != 2 || ![finite [lindex $point 0]] || ![finite [lindex $point 1]]} {
            error "the point '$point' is not a pair of finite numbers {V_od V_id}"
        }
        set output [lindex $point 0]
        if {$previous ne "" && $output <= $previous} {
            error "V_od $output does not rise above $previous"
        }
        set previous $output
    }
    if {[llength $points] == 0} {
        error "the transfer holds no points"
    }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$first > -0.56 + $reach || $last < 0.56 - $reach} {
        error [format "the transfer spans V_od from %.6g to %.6g V, not -0.56 to 0.56 V" $first $last]
    }

    set result {gain_error_pct {} segment {} slope {}}
    dict for {name ends} $segments {
        lassign $ends low high
        set ideals {}
        set outputs {}
        foreach point $points {
            lassign $point output input
            if {$output >= $low - $edge && $output <= $high + $edge} {
                lappend ideals [expr {$output + $gtau * $input}]
                lappend outputs $output
            }
        }
        if {[llength $outputs] < $least_points} {
            error "[llength $outputs] points in the $name segment ($low to $high V), at least $least_points are needed"
        }
        set slope [fit::slope $ideals $outputs]
        set error [expr {100.0 * ($slope - 1.0)}]
        dict set result error_${name}_pct $error
        if {[dict get $result segment] eq "" || abs($error) > abs([dict get $result gain_error_pct])} {
            dict set result gain_error_pct $error
            dict set result segment $name
            dict set result slope $slope
        }
    }
    return $result
}

# The gain A_eff that gives the slope in V_o = V_ideal / (1 + G_tau/A_eff)
proc transfer::effective_gain {slope gtau} {
    if {$slope >= 1} {
        error [format "a slope of %.6f is at or above 1, gain at or above ideal, so the effective gain is undefined" $slope]
    }
    if {$slope <= 0} {
        error [format "a slope of %.6f is at or below 0, so the effective gain is undefined" $slope]
    }
    expr {$gtau * $slope / (1.0 - $slope)}
}
