package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests runner]

# A copy of the runner in a folder of its own, with one test file whose two
# cases fail and pass as asked, and the given list of misses
proc run_with {misses {failing {one}}} {
    global root work
    file delete -force $work
    file mkdir [file join $work tests]
    file copy [file join $root tests all.tcl] [file join $work tests all.tcl]
    set body "package require tcltest 2.5\nnamespace import tcltest::*\n"
    foreach name {one two} {
        set result [expr {$name in $failing ? "no" : "yes"}]
        append body "test $name {case $name} -body {set x yes} -result $result\n"
    }
    append body "cleanupTests\n"
    set fh [open [file join $work tests sample.test] w]
    puts $fh $body
    close $fh
    if {$misses ne "none"} {
        set fh [open [file join $work tests misses] w]
        puts $fh $misses
        close $fh
    }
    set status [catch {exec [info nameofexecutable] [file join $work tests all.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

test miss_listed {a failing case on the list is printed and does not fail the run} -body {
    run_with "sample.test one it fails on purpose"
} -result {0 {1 passed, 0 failed, 1 listed misses, 0 skipped}}

test miss_unlisted {a failing case off the list fails the run} -body {
    run_with "# nothing listed"
} -result {1 {1 passed, 1 failed, 0 listed misses, 0 skipped}}

test miss_passes {a listed case that passes fails the run} -body {
    run_with "sample.test one it failed once" {}
} -result {1 {2 passed, 1 failed, 0 listed misses, 0 skipped}}

test miss_other_file {a case listed for another file does not cover this one} -body {
    run_with "other.test one it fails elsewhere"
} -result {1 {1 passed, 1 failed, 0 listed misses, 0 skipped}}

test misses_garbled {a line without its reason stops the run and names the line} -body {
    lassign [run_with "# a comment\nsample.test one"] status last
    list $status $last
} -result {1 {tests/misses:2: cannot read 'sample.test one' (FILE TEST REASON)}}

test misses_missing {no list of misses stops the run} -body {
    lindex [run_with none] 0
} -result 1

file delete -force $work
cleanupTests
