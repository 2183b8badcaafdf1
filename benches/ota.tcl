# ota bench: DC gain over the swing, the supply current, the loop of the
# hold-phase network and a common-mode step at one corner
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require sizer
source [file join $here lib hold.tcl]
source [file join $here lib transfer.tcl]

if {[catch {
    set run [hold::setup]
    dict with run {}
    set figures {}

    set deck [file join $folder gain.spice]
    hold::write $deck [hold::gain_deck $network $vdd $header $netlist]
    set output [sizer::spice::run [file join $folder gain] $deck]
    hold::check $output $deck
    set gains [hold::gains $output]
    foreach name {gain_low gain_mid gain_high} value $gains {
        dict set figures $name [format %.0f $value]
    }
    dict set figures gain_ends [format %.0f [hold::gain_ends $gains]]
    set reduced [transfer::reduce [transfer::load [file join $folder gain transfer.txt] v-sweep vod vid] \
        [dict get $network G_tau]]
    foreach {figure name} {gain_error_pct gain_error_pct gain_error_low_pct error_low_pct
            gain_error_centre_pct error_centre_pct gain_error_high_pct error_high_pct} {
        dict set figures $figure [format %.4f [dict get $reduced $name]]
    }
    set worst [dict get $reduced segment]
    dict set figures current_ma [format %.4f [hold::printed $output current_ma]]
    dict set figures cm_offset_mv [format %.1f [hold::printed $output cm_offset_mv]]

    set deck [file join $folder loop.spice]
    hold::write $deck [hold::loop_deck $network $vdd $header $netlist]
    set output [sizer::spice::run [file join $folder loop] $deck]
    hold::check $output $deck
    set phase [hold::printed $output loop_phase]
    dict set figures crossing_mhz [format %.2f [expr {[hold::printed $output crossing_hz] / 1e6}]]
    dict set figures phase_margin_deg [format %.1f [hold::margin $phase]]
    dict set figures loop_gain_1k [format %.0f [hold::printed $output dc_loop_gain]]

    set body [hold::common_body $network $vdd $header $netlist]
    set cmfb [hold::steady $folder servo "ota bench: operating point of the common-mode step" $body]
    set deck [file join $folder common.spice]
    hold::write $deck [hold::common_deck $network $vdd $header $netlist $cmfb]
    set output [sizer::spice::run [file join $folder common] $deck]
    hold::check $output $deck
    set figures [dict merge $figures [hold::start $output]]
    set figures [dict merge $figures [hold::common_figures [file join $folder common common.txt]]]
} message]} {
    puts stderr "ota bench: $message"
    exit 1
}

# A segment whose slope reaches 1 has no effective gain, while its error
# still stands
if {[catch {transfer::effective_gain [dict get $reduced slope] [dict get $network G_tau]} effective]} {
    puts stderr "ota bench: no effective gain for the $worst segment: $effective"
} else {
    dict set figures gain_effective [format %.0f $effective]
}
dict for {name value} $figures {
    puts "$name = $value"
}
