# Columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames

namespace eval wrdata {
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# Pairs of the scale and one named column, with the scale rising. The first
# line names the columns, the scale first, and each further line is a point.
proc wrdata::column {path scale name} {
    variable number
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trimright $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "$path:1: expected a header of column names starting with $scale, got '[lindex $lines 0]'"
    }
    set index [lsearch -exact $names $name]
    if {$index < 1} {
        error "$path has no column $name (columns: [join $names {, }])"
    }

    set pairs {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$line_number: [llength $fields] values for [llength $names] columns"
        }
        # string is double takes nan and inf, which a failed run can write
        foreach field $fields {
            if {![regexp $number $field] || [scan $field %g] in {Inf -Inf}} {
                error "$path:$line_number: '$field' is not a finite number"
            }
        }
        set x [scan [lindex $fields 0] %g]
        set y [scan [lindex $fields $index] %g]
        if {[llength $pairs] && $x <= [lindex $pairs end 0]} {
            error "$path:$line_number: $scale [lindex $fields 0] does not rise above [lindex $pairs end 0]"
        }
        lappend pairs [list $x $y]
    }
    if {[llength $pairs] < 2} {
        error "$path holds [llength $pairs] points, at least 2 are needed"
    }
    return $pairs
}
