# sizer bench: the amplifier and its bias in the hold-phase network of the
# sizer's capacitors at one corner, the largest residue step and .noise
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require sizer
source [file join $here lib settle.tcl]
source [file join $here lib noise.tcl]
source [file join $here lib hold.tcl]

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set; this bench runs under signoff"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set network [hold::network [file join $sizer::root build sizer predictions.tsv] $corner]
    set folder $env(SIGNOFF_DIR)
    set bias [file join $sizer::root build netlist bias.spice]

    # the largest residue step, then .noise in hold with the bench's DC paths
    set step [file join $folder step.spice]
    hold::write $step [hold::step_deck $network $env(SIGNOFF_VDD) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $bias]
    set output [sizer::spice::run [file join $folder step] $step]
    hold::check $output $step
    set figures [hold::step_figures [file join $folder step step.txt] $network $output]

    set noise [file join $folder noise.spice]
    hold::write $noise [hold::noise_deck $network $env(SIGNOFF_VDD) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $bias]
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
