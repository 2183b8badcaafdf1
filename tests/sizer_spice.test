package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set work [file join $root build tests sizer_spice]
file delete -force $work
file mkdir $work

proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# An nf=2 device reads the same as two nf=1 devices of half the width only
# under hsa, so the pair below tells which mode ran
proc deck {} {
    global env work
    write [file join $work fingers.sp] [join [list \
        "* two fingers against two single devices" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        "VG g 0 0.7" "VD d 0 0.7" "VE e 0 0.7" \
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029" \
        "X2 e g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058" \
        ".control" "op" "print i(vd)/(2*i(ve))" ".endc" ".end"] \n]
}

test init_file {the run folder gets the start-up file with hsa and one thread} -body {
    sizer::spice::prepare [file join $work init]
    set handle [open [file join $work init .spiceinit]]
    set text [read $handle]
    close $handle
    list [regexp -line {^set ngbehavior=hsa$} $text] [regexp -line {^set num_threads=1$} $text]
} -result {1 1}

test hsa_mode {an nf=2 device carries twice one finger's current within 1%} -body {
    set output [sizer::spice::run [file join $work hsa] [deck]]
    regexp {= (\S+)} [lindex [regexp -inline -line {^i\(vd\)/.*$} $output] 0] -> ratio
    expr {abs($ratio - 1.0) < 0.01}
} -result 1

test other_init_ignored {a .spiceinit beside the deck or in the caller's folder is not read} -body {
    set here [pwd]
    write [file join $work .spiceinit] "set ngbehavior=ps"
    cd $work
    try {
        set output [sizer::spice::run [file join $work ignored] [deck]]
    } finally {
        cd $here
        file delete [file join $work .spiceinit]
    }
    regexp {= (\S+)} [lindex [regexp -inline -line {^i\(vd\)/.*$} $output] 0] -> ratio
    expr {abs($ratio - 1.0) < 0.01}
} -result 1

test missing_deck {a deck that is not there fails} -body {
    list [catch {sizer::spice::run [file join $work missing] [file join $work none.sp]} message] \
        [string match {no deck *none.sp} $message]
} -result {1 1}

test garbled_deck {a deck with a broken card fails} -body {
    set path [write [file join $work garbled.sp] "* garbled\nR1 a 0\n.control\nop\nquit 1\n.endc\n.end"]
    catch {sizer::spice::run [file join $work garbled] $path}
} -result 1

cleanupTests
