# Lines of a SPICE netlist with continuation lines joined, each as {number line} with the number of its first line
proc spice_lines {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}
