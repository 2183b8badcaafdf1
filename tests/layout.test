package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set netlists [file join $root build netlist]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build tests layout]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a cell's netlist with one edit, a regsub on the whole text
proc edited {name pattern replacement {cell ota}} {
    global netlists work
    set netlist [file join $netlists $cell.spice]
    set text [read_text $netlist]
    if {[regsub -line $pattern $text $replacement text] == 0} {
        error "the edit $name matches nothing in $netlist"
    }
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# runs a cell's generator in a folder of its own and returns its exit status,
# its last line on stderr and whether it wrote a GDS
proc generate {name {path ""} {cell ota}} {
    global root magicrc work env
    set folder [file join $work $name]
    file mkdir $folder
    if {$path ne ""} {
        set env(NETLIST) $path
    } else {
        unset -nocomplain env(NETLIST)
    }
    set env(GDS) [file join $folder $cell.gds]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $magicrc \
                [file join $root layout $cell.tcl] < /dev/null 2> stderr.txt > magic.log}]
    } finally {
        cd $here
        unset -nocomplain env(NETLIST) env(GDS)
    }
    set lines [split [string trim [read_text [file join $folder stderr.txt]]] \n]
    set errors [lsearch -all -inline $lines {layout: *}]
    list $status [lindex $errors end] [file exists [file join $folder $cell.gds]]
}


test no_netlist_variable {NETLIST is not set} -body {
    generate no_variable
} -result {1 {layout: NETLIST is not set} 0}

test missing_netlist {the netlist is not there} -body {
    generate missing [file join $work nothing.spice]
} -match glob -result {1 {layout: netlist */nothing.spice is missing} 0}

test garbled_line {a device line without its model} -body {
    generate garbled [edited garbled {^(XMQP VDD VDD foldp VSS) sky130_fd_pr__nfet_01v8_lvt } {\1 }]
} -match glob -result {1 {layout: garbled device line: XMQP VDD VDD foldp VSS L=0.5 W=1 nf=1 *} 0}

test unknown_model {a device whose model has no generator} -body {
    generate unknown [edited unknown {^(XMQP VDD VDD foldp VSS) sky130_fd_pr__nfet_01v8_lvt } {\1 sky130_fd_pr__nfet_g5v0d10v5 }]
} -result {1 {layout: XMQP has model sky130_fd_pr__nfet_g5v0d10v5, which has no generator here} 0}

test missing_width {a transistor without W} -body {
    generate no_width [edited no_width {^(XMQM VDD VDD foldm VSS sky130_fd_pr__nfet_01v8_lvt L=0.5) W=1 } {\1 }]
} -result {1 {layout: XMQM has no W} 0}

test fractional_fingers {a transistor with nf=2.5} -body {
    generate fractional [edited fractional {^(XMSON .* W=4) nf=1 } {\1 nf=2.5 }]
} -result {1 {layout: XMSON has a fractional NF} 0}

test uneven_split {a tail whose fingers do not split into five groups} -body {
    generate uneven [edited uneven {^(XMT .*) nf=125 } {\1 nf=124 }]
} -result {1 {layout: XMT has nf=124, which does not split into 5 equal groups} 0}

test device_removed {a placed device missing from the netlist} -body {
    generate removed [edited removed {^XMQNM .*\n\+.*\n} {}]
} -result {1 {layout: XMQNM is missing from the netlist} 0}

test device_added {a device in the netlist that has no place} -body {
    generate added [edited added {^(XMQNM .*\n\+.*\n)} "\\1XMQX VDD VRP gnm VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=1\n"]
} -result {1 {layout: XMQX is in the netlist but has no place in the layout} 0}

test body_on_signal {an NMOS with its body off VSS} -body {
    generate body [edited body {^(XMQP VDD VDD foldp) VSS } {\1 tail }]
} -result {1 {layout: XMQP has its body on tail, not VSS} 0}

test capacitor_alone {a capacitor plate on a net that no device reaches} -body {
    generate capacitor [edited capacitor {^XCSP ap bp } {XCSP ap floating }]
} -result {1 {layout: XCSP has floating on its bottom plate, which no device reaches} 0}

test capacitor_no_length {a capacitor without L} -body {
    generate capacitor_length [edited capacitor_length {^(XCCP OUTP CMFB sky130_fd_pr__cap_mim_m3_1 W=7) L=7 } {\1 }]
} -result {1 {layout: XCCP has no L} 0}

# the bias cell's resistors
test resistor_on_supplies {a pull-up with both ends on supplies} -body {
    generate both_supplies [edited both_supplies {^XR3 rp VDD VSS } {XR3 VSS VDD VSS } bias] bias
} -result {1 {layout: XR3 has both ends on supplies} 0}

test resistor_no_length {a resistor without L} -body {
    generate resistor_length [edited resistor_length {^(XR4 VSS rn VSS sky130_fd_pr__res_xhigh_po_0p35) L=2.6 } {\1 } bias] bias
} -result {1 {layout: XR4 has no L} 0}

test bias_device_removed {a placed mirror device missing from the netlist} -body {
    generate bias_removed [edited bias_removed {^XMM4 .*\n(\+.*\n)?} {} bias] bias
} -result {1 {layout: XMM4 is missing from the netlist} 0}

cleanupTests
