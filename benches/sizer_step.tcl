# sizer bench: the amplifier and its bias in the hold-phase network of the
# sizer's capacitors at one corner, the largest residue step and .noise
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require sizer
source [file join $here lib hold.tcl]

if {[catch {
    set run [hold::setup]
    dict with run {}

    # the largest residue step from the steady state, then .noise in hold
    # with the bench's DC paths
    set body [hold::step_body $network $vdd $header $netlist]
    set cmfb [hold::steady $folder servo "sizer bench: operating point of the step" $body]
    set step [file join $folder step.spice]
    hold::write $step [hold::step_deck $network $vdd $header $netlist $cmfb]
    set output [sizer::spice::run [file join $folder step] $step]
    hold::check $output $step
    set figures [hold::start $output]
    set figures [dict merge $figures [hold::step_figures [file join $folder step step.txt] $network $output]]

    set noise [file join $folder noise.spice]
    hold::write $noise [hold::noise_deck $network $vdd $header $netlist]
    set output [sizer::spice::run [file join $folder noise] $noise]
    hold::check $output $noise
} message]} {
    puts stderr "sizer bench: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}

# A void operating point leaves the noise figures out, so their rows fail
# with the reason in the log, while the step's figures stand
if {[catch {hold::noise_figures [file join $folder noise noise.txt] $network $output} noise_figures]} {
    puts stderr "sizer bench: no noise figures: $noise_figures"
    exit 0
}
dict for {name value} $noise_figures {
    puts "$name = $value"
}
