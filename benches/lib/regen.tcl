# Latch regeneration time constant from resolution times
source [file join [file dirname [info script]] fit.tcl]

namespace eval regen {
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# Reads lines of "delta_v t_res_s" in volts and seconds; lines starting with # are comments
proc regen::load {path} {
    variable number
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set pairs {}
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {[string match #* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![regexp $number [lindex $fields 0]]
                || ![regexp $number [lindex $fields 1]]} {
            error "$path:$line_number: expected 'delta_v t_res_s', got '$line'"
        }
        lassign $fields delta time
        if {$delta <= 0 || $time <= 0} {
            error "$path:$line_number: input and resolution time must be positive, got '$line'"
        }
        lappend pairs [list $delta $time]
    }
    if {[llength $pairs] == 0} {
        error "$path holds no points"
    }
    return $pairs
}

# The points must span the decades with no gap wider than 1/per_decade of a decade,
# and the resolution time must rise at every step down in input
proc regen::check {pairs {decades 4} {per_decade 2}} {
    set needed [expr {$decades * $per_decade + 1}]
    if {[llength $pairs] < $needed} {
        error "[llength $pairs] points, at least $needed are needed"
    }

    set sorted [lsort -real -decreasing -index 0 $pairs]
    set largest [lindex $sorted 0 0]
    set smallest [lindex $sorted end 0]
    set span [expr {log10($largest / $smallest)}]
    # 1% of a decade allows for rounded inputs such as 4.64 and 2.15
    if {$span < $decades - 0.01} {
        error [format "inputs span %.2f decades (%g V to %g V), at least %d are needed" \
            $span $smallest $largest $decades]
    }

    set widest [expr {1.0 / $per_decade + 0.01}]
    set previous {}
    foreach pair $sorted {
        lassign $pair delta time
        if {$previous ne {}} {
            lassign $previous last_delta last_time
            if {$delta == $last_delta} {
                error "input $delta V is given twice"
            }
            if {log10($last_delta / $delta) > $widest} {
                error "no point between $delta V and $last_delta V"
            }
            if {$time <= $last_time} {
                error "resolution time $time s at $delta V does not rise above $last_time s at $last_delta V"
            }
        }
        set previous $pair
    }
}

# tau_L in seconds: minus the least-squares slope of t_res against ln(delta_v),
# over the points at or below limit volts
proc regen::tau {pairs limit} {
    check $pairs

    set xs {}
    set ys {}
    foreach pair $pairs {
        lassign $pair delta time
        if {$delta <= $limit} {
            lappend xs [expr {log($delta)}]
            lappend ys $time
        }
    }
    set count [llength $xs]
    if {$count < 3} {
        error "$count points at or below $limit V, at least 3 are needed"
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < log(10) - 0.01} {
        error "points at or below $limit V span less than a decade"
    }

    return [expr {-[fit::slope $xs $ys]}]
}
