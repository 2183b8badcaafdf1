package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer

# The sizer bench's step as it stood at commit ee2e859, with .ic v(cmfb)=0.55
# (tests/faults/step_ic.patch on a copy of the bench library), on the
# schematics of the amplifier and its bias at ss_cold. Its outputs start
# about 0.1 V above VCM, so the step must be void. Sign-off never runs this
# deck, and the servo's deck is left to sign-off.
set work [file join $root build tests steady]
file delete -force $work
file mkdir $work

proc patched_library {} {
    global root work
    set copy [file join $work copy]
    file mkdir [file join $copy benches]
    file copy [file join $root benches lib] [file join $copy benches lib]
    exec patch -p1 -d $copy -i [file join $root tests faults step_ic.patch]
    return [file join $copy benches lib hold.tcl]
}

proc cells {} {
    global root work
    set path [file join $work cells.spice]
    set handle [open $path w]
    foreach cell {ota bias} {
        set source [file join $root build netlist $cell.spice]
        if {![file isfile $source]} {
            error "no netlist $source (make netlists)"
        }
        set in [open $source]
        puts $handle [read $in]
        close $in
    }
    close $handle
    return $path
}

proc header {} {
    global env work
    set path [file join $work header.spice]
    set handle [open $path w]
    puts $handle [join [list "* ss at -40 C" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" ".temp -40"] \n]
    close $handle
    return $path
}

test old_deck_void {the step from .ic v(cmfb)=0.55 starts far from VCM and is void} -body {
    set library [patched_library]
    set child [interp create]
    $child eval [list lappend auto_path $root]
    $child eval {package require sizer}
    $child eval [list source $library]
    set network [$child eval [list hold::network [file join $root build sizer predictions.tsv] ss_cold]]
    set deck [file join $work step.spice]
    $child eval [list hold::write $deck [$child eval [list hold::step_deck $network 1.3 [header] [cells] 0]]]
    set output [sizer::spice::run [file join $work step] $deck]
    set status [catch {$child eval [list hold::start $output]} message]
    interp delete $child
    puts "old deck: $message"
    list $status [regexp {^the step is void: the outputs' common mode starts (\d+\.\d) mV from VCM} $message -> start] \
        [expr {[info exists start] && $start > 50}]
} -result {1 1 1}

cleanupTests
