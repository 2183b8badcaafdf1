# Transients of a sign-off run again at their own step and at half of it (doc/ci_budget.rst, Steps of the benches)
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require sizer
source [file join $here lib hold.tcl]
source [file join $here lib transfer.tcl]
source [file join $here lib regen.tcl]

if {$argc < 2} {
    puts stderr "usage: tclsh benches/steps_study.tcl RUN_FOLDER CORNER ?CORNER ...?\n(RUN_FOLDER is a spec folder of signoff run, such as build/signoff/mdac4/spec)"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set corners [lrange $argv 1 end]
set study [file join $sizer::root build steps]

# A deck of the run with one line changed, run in a folder of the study, and
# its wall time
proc rerun {deck from to name} {
    global study
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "$deck has no '$from'"
    }
    set folder [file join $study $name]
    file mkdir $folder
    # a deck that includes its cells by a relative path takes them along
    if {[file exists [file join [file dirname $deck] cells.spice]]} {
        file copy -force [file join [file dirname $deck] cells.spice] $folder
    }
    set copy [file join $folder [file tail $deck]]
    set handle [open $copy w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    set start [clock milliseconds]
    set output [sizer::spice::run $folder $copy]
    hold::check $output $copy
    list $folder $output [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc show {what corner step seconds figures} {
    puts [format "%-8s %-8s %-8s %7.1f s  %s" $what $corner $step $seconds $figures]
}

set predictions [file join $sizer::root build sizer predictions.tsv]
if {[catch {
    foreach corner $corners {
        set network [hold::network $predictions $corner]

        # the largest residue step, 20 ps and 10 ps
        foreach {step to} {20ps 20e-12 10ps 10e-12} {
            lassign [rerun [file join $run sizer $corner step.spice] "tran 20e-12 " "tran $to " sizer_${corner}_$step] \
                folder output seconds
            set figures [hold::step_figures [file join $folder step.txt] $network $output]
            show sizer $corner $step $seconds [dict filter $figures key settle_ns tau_ps]
        }

        # the common-mode kick, 20 ps and 10 ps
        foreach {step to} {20ps 20e-12 10ps 10e-12} {
            lassign [rerun [file join $run ota $corner common.spice] "tran 20e-12 " "tran $to " common_${corner}_$step] \
                folder output seconds
            show common $corner $step $seconds [hold::common_figures [file join $folder common.txt]]
        }

        # the DC transfer, 10 mV and 5 mV
        foreach {step to} {10mV 0.01 5mV 0.005} {
            lassign [rerun [file join $run ota $corner gain.spice] "dc VTG -0.57 0.57 0.01" "dc VTG -0.57 0.57 $to" \
                transfer_${corner}_$step] folder output seconds
            set reduced [transfer::reduce [transfer::load [file join $folder transfer.txt] v-sweep vod vid] \
                [dict get $network G_tau]]
            show transfer $corner $step $seconds [format "gain_error_pct %.4f" [dict get $reduced gain_error_pct]]
        }

        # the latch's decisions, 2 ps and 1 ps
        foreach {step to} {2ps 2p 1ps 1p} {
            lassign [rerun [file join $run latch $corner run.sp] "tran 2p " "tran $to " latch_${corner}_$step] \
                folder output seconds
            set tau [regen::tau [regen::load [file join $folder regen.txt]] 100e-6]
            show latch $corner $step $seconds [format "tau_l_ps %.2f %s" [expr {$tau * 1e12}] \
                [join [regexp -all -inline -line {^(?:offset_mv|delay_10mv_ps) = \S+} $output] { }]]
        }
    }
} message]} {
    puts stderr "steps_study: $message"
    exit 1
}
