# Runs every tests/*.test file, or those named, in its own interpreter and prints the totals
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set missed 0

# Cases that fail for a reason on record stay in and are printed, without
# failing the run: FILE TEST REASON a line. A listed case that passes fails
# the run, so that the list is kept to what still fails.
set misses {}
set fh [open [file join $here misses]]
set number 0
foreach line [split [read $fh] \n] {
    incr number
    if {[string trim $line] eq "" || [string match #* $line]} {
        continue
    }
    if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> listed_file test reason]} {
        puts "tests/misses:$number: cannot read '$line' (FILE TEST REASON)"
        exit 1
    }
    dict set misses $listed_file $test $reason
}
close $fh

# -after runs the tests in tests/after, which read sign-off's report and so
# run after signoff run. Optional name patterns pick some files, for example
# sizer_model.
set folder $here
if {[lindex $argv 0] eq "-after"} {
    set folder [file join $here after]
    set argv [lrange $argv 1 end]
}
set files {}
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file rootname [file tail $file]]
    if {[llength $argv] == 0 || [lsearch -exact [lmap pattern $argv {string match $pattern $name}] 1] >= 0} {
        lappend files $file
    }
}
if {[llength $files] == 0} {
    puts "no test file matches [join $argv {, }]"
}

foreach file $files {
    set log [file join $here .. build tests [file rootname [file tail $file]].out]
    file mkdir [file dirname $log]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set fh [open $log w]
    puts $fh $output
    close $fh
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        # a file that dies before tcltest's summary counts as one failure
        puts "[file tail $file]: no tcltest summary (exit status $status)"
        puts $output
        incr failed
        continue
    }
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set failing [lsort -unique [lmap {- name} $names {set name}]]
    set listed {}
    if {[dict exists $misses [file tail $file]]} {
        set listed [dict get $misses [file tail $file]]
    }
    set unlisted 0
    foreach name $failing {
        if {[dict exists $listed $name]} {
            puts "[file tail $file]: listed miss $name ([dict get $listed $name])"
            incr missed
        } else {
            incr unlisted
        }
    }
    foreach name [dict keys $listed] {
        if {$name ni $failing} {
            puts "[file tail $file]: listed miss $name passes or did not run, so it must leave tests/misses"
            incr unlisted
        }
    }
    if {[llength $failing] != $f} {
        puts "[file tail $file]: tcltest counts $f failures and names [llength $failing]"
        incr unlisted
    }
    incr passed $p
    incr skipped $s
    incr failed $unlisted
    if {$unlisted > 0 || $s > 0} {
        puts $output
    } else {
        puts "[file tail $file]: $p passed"
    }
}

puts "$passed passed, $failed failed, $missed listed misses, $skipped skipped"
# a skipped test could not run, so it fails the run too
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
