# Runs every tests/*.test file, or those named, in its own interpreter and prints the totals
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# optional name patterns pick some files, for example sizer_model
set files {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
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
    incr passed $p
    incr skipped $s
    incr failed $f
    if {$f > 0 || $s > 0} {
        puts $output
    } else {
        puts "[file tail $file]: $p passed"
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
# a skipped test could not run, so it fails the run too
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
