# Prints the simulated tau and hold noise of the sizer bench against the sizer's predictions
source [file join [file dirname [info script]] lib settle.tcl]
source [file join [file dirname [info script]] lib noise.tcl]

# the stage's gain, which refers the output noise to the input
set gain 4

# Rows of "corner tau_s noise_hold_v" as corner -> {tau noise}
proc predictions {path} {
    if {![file isfile $path]} {
        error "no predictions file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows [dict create]
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {[string match #* [string trim $line]] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3
                || ![regexp $wrdata::number [lindex $fields 1]]
                || ![regexp $wrdata::number [lindex $fields 2]]} {
            error "$path:$line_number: expected 'corner tau_s noise_hold_v', got '$line'"
        }
        lassign $fields corner tau noise
        set tau [scan $tau %g]
        set noise [scan $noise %g]
        if {!($tau > 0 && $tau < Inf && $noise > 0 && $noise < Inf)} {
            error "$path:$line_number: tau and noise must be above zero and finite, got '$line'"
        }
        if {[dict exists $rows $corner]} {
            error "$path:$line_number: corner $corner is given twice"
        }
        dict set rows $corner [list $tau $noise]
    }
    return $rows
}

proc error_pct {predicted simulated} {
    expr {100.0 * ($predicted - $simulated) / $simulated}
}

if {$argc == 1 && [info exists env(SIGNOFF_DIR)]} {
    set step [file join $env(SIGNOFF_DIR) step.txt]
    set spectrum [file join $env(SIGNOFF_DIR) noise.txt]
} elseif {$argc == 3} {
    lassign [lrange $argv 1 2] step spectrum
} else {
    puts stderr "usage: tclsh benches/sizer_fit.tcl PREDICTIONS.tsv ?step.txt noise.txt? (or set SIGNOFF_DIR), with SIGNOFF_CORNER set"
    exit 2
}

if {[catch {
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set corner $env(SIGNOFF_CORNER)
    set rows [predictions [lindex $argv 0]]
    if {![dict exists $rows $corner]} {
        error "[lindex $argv 0] has no prediction for corner $corner (corners: [join [dict keys $rows] {, }])"
    }
    lassign [dict get $rows $corner] predicted_tau predicted_noise

    set tau [settle::tau [settle::load $step]]
    set noise [expr {[noise::rms [noise::load $spectrum]] / $gain}]
} message]} {
    puts stderr "sizer_fit: $message"
    exit 1
}
puts [format "tau_ps = %.2f" [expr {$tau * 1e12}]]
puts [format "tau_error_pct = %.2f" [error_pct $predicted_tau $tau]]
puts [format "noise_hold_uv = %.2f" [expr {$noise * 1e6}]]
puts [format "noise_error_pct = %.2f" [error_pct $predicted_noise $noise]]
