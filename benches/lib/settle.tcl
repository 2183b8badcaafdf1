# Settling time constant of a step response
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] fit.tcl]

namespace eval settle {
    # the fit's window, as error in parts of the step
    variable upper 0.1
    variable lower 0.001
    variable least_samples 5
    # the final value is the mean over this last part of the record
    variable tail 0.02
}

proc settle::load {path {column vout}} {
    wrdata::column $path time $column
}

# tau in seconds from {time value} samples: minus the inverse of the
# least-squares slope of ln|final - v(t)| over the samples whose error lies
# between upper and lower parts of the step
proc settle::tau {samples} {
    variable upper
    variable lower
    variable least_samples
    variable tail

    lassign [lindex $samples 0] start initial
    set stop [lindex $samples end 0]

    # final value and step
    set edge [expr {$stop - $tail * ($stop - $start)}]
    set sum 0.0
    set count 0
    foreach sample $samples {
        lassign $sample time value
        if {$time >= $edge} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set step [expr {abs($final - $initial)}]
    if {$step == 0} {
        error "the step is zero: the final value equals the first sample, $initial"
    }

    # The final value is read from the end of the record, so the error must
    # reach the window's lower end by the middle. A record cut short reads a
    # final value that is still moving, and its error falls to the lower end
    # only in the last few samples.
    set middle [expr {($start + $stop) / 2.0}]
    set settled ""
    foreach sample $samples {
        lassign $sample time value
        if {abs($final - $value) <= $lower * $step} {
            set settled $time
            break
        }
    }
    if {$settled eq ""} {
        error [format "not settled: the error never falls to %g%% of the step" [expr {100 * $lower}]]
    }
    if {$settled > $middle} {
        error [format "not settled: the error reaches %g%% of the step at %g s, after the middle of the record at %g s" \
            [expr {100 * $lower}] $settled $middle]
    }

    # window
    set xs {}
    set ys {}
    foreach sample $samples {
        lassign $sample time value
        set residual [expr {abs($final - $value)}]
        if {$residual <= $upper * $step && $residual >= $lower * $step} {
            lappend xs $time
            lappend ys [expr {log($residual)}]
        }
    }
    set count [llength $xs]
    if {$count < $least_samples} {
        error [format "%d samples with the error between %g%% and %g%% of the step, at least %d are needed" \
            $count [expr {100 * $upper}] [expr {100 * $lower}] $least_samples]
    }

    set slope [fit::slope $xs $ys]
    if {$slope >= 0} {
        error [format "the error does not fall between %g%% and %g%% of the step" \
            [expr {100 * $upper}] [expr {100 * $lower}]]
    }
    return [expr {-1.0 / $slope}]
}
