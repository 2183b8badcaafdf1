package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests reference.tcl]

# The amplifier's settling on our merged netlist, from sign-off's last run,
# against the same bench on sign-off's per-finger extraction at ss_hot, which
# this test runs in a scratch project. The two must agree within 1%.
set corner ss_hot
set allowed 1.0

# The value of a row at a corner from the values.csv that signoff leaves
proc row_value {path row corner} {
    if {![file isfile $path]} {
        error "no $path: run signoff first"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields name where value
        if {$name eq $row && $where eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] values of $row at $corner, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "$path: $row at $corner is '$value', not a number"
    }
    return $value
}

# A figure from the summary line that signoff sim prints for a bench's run
proc summary_value {output bench corner name} {
    if {![regexp -line "^$bench $corner: (.*)\$" $output -> summary]} {
        error "signoff sim printed no summary of $bench at $corner"
    }
    foreach pair [split $summary ,] {
        if {[regexp {^\s*(\w+)=(\S+)$} $pair -> key value] && $key eq $name} {
            if {![string is double -strict $value]} {
                error "$name of $bench at $corner is '$value', not a number"
            }
            return $value
        }
    }
    error "the summary of $bench at $corner has no $name"
}

proc per_finger {} {
    global root corner
    set folder [reference_project $root [file join $root build tests settling]]
    set here [pwd]
    cd $folder
    # a row that misses its limit makes signoff sim exit non-zero, so the
    # summary is read whatever its status
    catch {exec signoff sim signoff/reference.toml sizer --corner $corner 2>@1} output
    cd $here
    puts $output
    summary_value $output sizer $corner settle_ns
}

set csv [file join $root tests cases values.csv]

test row_value_read {one value of a row at a corner} -body {
    set path [makeFile "row,where,value,unit,netlist\nota_settling,tt,19.37,ns,layout\nota_settling,ss_hot,24.55,ns,layout\n" \
        $csv]
    row_value $path ota_settling ss_hot
} -cleanup {removeFile $csv} -result 24.55

test row_value_missing {no value at the corner, a garbled line, a missing file} -body {
    set path [makeFile "row,where,value,unit,netlist\nota_settling,tt,19.37,ns,layout\n" $csv]
    set missing [catch {row_value $path ota_settling ss_hot} first]
    makeFile "row,where,value,unit,netlist\nota_settling;ss_hot;24.55\n" $csv
    set garbled [catch {row_value $path ota_settling ss_hot} second]
    list $missing $first $garbled [string match {*cannot read*} $second] \
        [catch {row_value [file join $root tests cases no_values.csv] ota_settling ss_hot}]
} -cleanup {removeFile $csv} -match glob -result {1 {*has 0 values of ota_settling at ss_hot, not one} 1 1 1}

test summary_read {a figure from the summary, and a missing summary, figure or number} -body {
    set output "sizer ss_hot: tau_ps=6178.5, settle_ns=24.55, noise_hold_uv=72.04\nrow tau_prediction, missed"
    list [summary_value $output sizer ss_hot settle_ns] \
        [catch {summary_value $output sizer tt settle_ns}] \
        [catch {summary_value $output sizer ss_hot fold_min_v}] \
        [catch {summary_value "sizer ss_hot: settle_ns=none" sizer ss_hot settle_ns}]
} -result {24.55 1 1 1}

test settling_merged_per_finger "the settling time at $corner on the merged netlist is within $allowed% of the per-finger one" -body {
    set merged [row_value [file join $root build signoff mdac4 spec values.csv] ota_settling $corner]
    set fingers [per_finger]
    set difference [expr {100.0 * ($merged - $fingers) / $fingers}]
    puts [format "settle_ns at %s: merged %.3f, per finger %.3f, %+.2f%%" $corner $merged $fingers $difference]
    expr {abs($difference) <= $allowed}
} -result 1

cleanupTests
