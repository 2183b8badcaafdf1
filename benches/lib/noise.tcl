# Rms of an output noise spectral density
source [file join [file dirname [info script]] wrdata.tcl]

namespace eval noise {}

# ngspice's noise analysis writes onoise_spectrum in V/sqrt(Hz), or in V^2/Hz
# only under set sqrnoise, which our decks never set
proc noise::load {path {column onoise_spectrum}} {
    wrdata::column $path frequency $column
}

# rms in volts of {frequency density} points, density in V/sqrt(Hz), from the
# trapezoid rule on the power over the points as given
proc noise::rms {points} {
    if {[llength $points] < 2} {
        error "[llength $points] points, at least 2 are needed"
    }
    set power 0.0
    set previous {}
    foreach point $points {
        lassign $point frequency density
        if {![regexp $wrdata::number $density] || $density < 0} {
            error "density $density V/sqrt(Hz) at $frequency Hz is not a number of zero or more"
        }
        if {$previous ne {}} {
            lassign $previous last_frequency last_density
            if {$frequency <= $last_frequency} {
                error "frequency $frequency Hz does not rise above $last_frequency Hz"
            }
            set power [expr {$power + ($frequency - $last_frequency) * ($density ** 2 + $last_density ** 2) / 2.0}]
        }
        set previous $point
    }
    return [expr {sqrt($power)}]
}
