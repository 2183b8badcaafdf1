# Table look-up: loads build/tables/CORNER/DEVICE.tsv once and interpolates

namespace eval sizer::tables {
    # path -> loaded table
    variable loaded {}
    # limits path -> {mtime names}, and {crossings path, limits path} ->
    # {mtimes names}
    variable corner_cache {}
    variable tolerance 1e-9
    # columns already scanned, and each block's gm/ID branch, by table
    # path, block and name; emptied when it holds more than scan_limit
    variable scanned {}
    variable scan_limit 20000
}

# Quantity at L (um), VDS and VSB (V) where gm/ID or VGS has the given value.
# Every axis is interpolated linearly between the grid points around it.
proc sizer::lookup {corner device quantity length vds vsb by value} {
    variable tables::quantities
    variable tables::junction_terms
    set table [tables::load $corner $device]
    set known [concat $quantities $junction_terms vgs]
    if {$quantity ni $known} {
        error "unknown quantity '$quantity' (known: [join $known {, }])"
    }
    if {$by ni {gm_id vgs}} {
        error "look-up by '$by' is not possible, only by gm_id or vgs"
    }
    foreach {name number} [list L $length VDS $vds VSB $vsb $by $value] {
        if {![string is double -strict $number]} {
            error "$name = '$number' is not a number"
        }
    }

    set axes [dict get $table axes]
    if {$quantity in $junction_terms} {
        return [tables::junction_term $table $quantity $length $vds $vsb]
    }
    set note [dict get $table note]
    set result 0.0
    foreach {il wl} [tables::bracket [dict get $axes l] $length L um $note] {
        foreach {ids wds} [tables::bracket [dict get $axes vds] $vds VDS V $note] {
            foreach {isb wsb} [tables::bracket [dict get $axes vsb] $vsb VSB V $note] {
                set where [format "L = %g um, VDS = %g V, VSB = %g V" \
                    [lindex [dict get $axes l] $il] [lindex [dict get $axes vds] $ids] \
                    [lindex [dict get $axes vsb] $isb]]
                set part [tables::along $table $il,$ids,$isb $quantity $by $value $where]
                set result [expr {$result + $wl * $wds * $wsb * $part}]
            }
        }
    }
    return $result
}

# A junction term at L, VDS and VSB, which depends on the junction's voltage
# alone: the drain's interpolated at VDB = VDS + VSB, the source's at VSB.
# L, VDS and VSB must still lie in the table.
proc sizer::tables::junction_term {table quantity length vds vsb} {
    set axes [dict get $table axes]
    set note [dict get $table note]
    bracket [dict get $axes l] $length L um $note
    bracket [dict get $axes vds] $vds VDS V $note
    set pairs [bracket [dict get $axes vsb] $vsb VSB V $note]
    set values [dict get $table junction $quantity]
    if {[string match cjd_* $quantity]} {
        set pairs [bracket [dict get $axes vdb] [expr {$vds + $vsb}] VDB V $note]
    }
    set result 0.0
    foreach {index weight} $pairs {
        set result [expr {$result + $weight * [lindex $values $index]}]
    }
    return $result
}

# Grid points around x with their weights: {index weight ...}. A point on
# the grid gives one index, so the last grid point needs no neighbour. The
# note ends the error of a point outside the grid.
proc sizer::tables::bracket {axis x name unit {note ""}} {
    variable tolerance
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        error "$name = $x $unit is outside the table ($first to $last $unit)$note"
    }
    set count [llength $axis]
    for {set i 0} {$i < $count} {incr i} {
        if {abs($x - [lindex $axis $i]) <= $tolerance} {
            return [list $i 1.0]
        }
        if {$x < [lindex $axis [expr {$i + 1}]]} {
            set low [lindex $axis $i]
            set high [lindex $axis [expr {$i + 1}]]
            set fraction [expr {($x - $low) / ($high - $low)}]
            return [list $i [expr {1.0 - $fraction}] [expr {$i + 1}] $fraction]
        }
    }
}

# Index of the greatest (or least) value of a list; the first of equal ones
proc sizer::tables::extreme {values which} {
    if {$which ni {greatest least}} {
        error "extreme wants greatest or least, not '$which'"
    }
    set best 0
    set index 0
    foreach value $values {
        if {($which eq "greatest" && $value > [lindex $values $best])
                || ($which eq "least" && $value < [lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

proc sizer::tables::column {table block name} {
    binary scan [dict get $block $name] d* values
    return $values
}

# A column of the block at key, scanned once
proc sizer::tables::scanned_column {table key name} {
    variable scanned
    variable scan_limit
    set id [list [dict get $table path] $key $name]
    if {![dict exists $scanned $id]} {
        if {[dict size $scanned] >= $scan_limit} {
            set scanned {}
        }
        dict set scanned $id [column $table [dict get $table blocks $key] $name]
    }
    dict get $scanned $id
}

# The block's gm/ID from its peak on, with the peak's index, the greatest
# and the least gm/ID of that branch, found once
proc sizer::tables::branch {table key} {
    variable scanned
    set id [list [dict get $table path] $key branch]
    if {![dict exists $scanned $id]} {
        set gm_id [scanned_column $table $key gm_id]
        set peak [extreme $gm_id greatest]
        set branch [lrange $gm_id $peak end]
        dict set scanned $id [list $gm_id $peak [lindex $gm_id $peak] [lindex $branch [extreme $branch least]]]
    }
    dict get $scanned $id
}

# Quantity along the VGS axis of the block at key, at a VGS or at a gm/ID
proc sizer::tables::along {table key quantity by value where} {
    set values [scanned_column $table $key $quantity]

    if {$by eq "vgs"} {
        set pairs [bracket [dict get $table axes vgs] $value VGS V]
        if {[llength $pairs] == 2} {
            return [lindex $values [lindex $pairs 0]]
        }
        lassign $pairs low low_weight high high_weight
        return [expr {$low_weight * [lindex $values $low] + $high_weight * [lindex $values $high]}]
    }

    # gm/ID falls with VGS above its peak in weak inversion, so only that
    # branch is searched
    lassign [branch $table $key] gm_id peak greatest least
    if {$value > $greatest} {
        error [format "gm/ID = %g 1/V is above the largest in the table, %g 1/V at %s" $value $greatest $where]
    }
    if {$value < $least} {
        error [format "gm/ID = %g 1/V is below the least in the table, %g 1/V at %s" $value $least $where]
    }
    set count [llength $gm_id]
    for {set i $peak} {$i < $count} {incr i} {
        set here [lindex $gm_id $i]
        if {$here == $value} {
            return [lindex $values $i]
        }
        if {$i + 1 == $count} {
            break
        }
        set next [lindex $gm_id [expr {$i + 1}]]
        if {$here > $value && $value >= $next} {
            set fraction [expr {($here - $value) / ($here - $next)}]
            return [expr {(1.0 - $fraction) * [lindex $values $i] + $fraction * [lindex $values [expr {$i + 1}]]}]
        }
    }
    error [format "gm/ID = %g 1/V is not crossed above the peak at %s" $value $where]
}

# Names of the corners in the limits file, read again when the file changes
proc sizer::tables::corner_names {} {
    variable limits
    variable corner_cache
    if {![file isfile $limits]} {
        error "no limits file $limits"
    }
    set mtime [file mtime $limits]
    if {![dict exists $corner_cache $limits] || [lindex [dict get $corner_cache $limits] 0] != $mtime} {
        set names [lmap corner [corners $limits] {dict get $corner name}]
        dict set corner_cache $limits [list $mtime $names]
    }
    lindex [dict get $corner_cache $limits] 1
}

# Names of the crossings, read again when their file or the limits file
# changes, because a crossing may not take a corner's name
proc sizer::tables::crossing_names {} {
    variable limits
    variable crossings
    variable corner_cache
    if {![file isfile $crossings]} {
        error "no crossings file $crossings"
    }
    set key [list $crossings $limits]
    set mtimes [list [file mtime $crossings] [file mtime $limits]]
    if {![dict exists $corner_cache $key] || [lindex [dict get $corner_cache $key] 0] ne $mtimes} {
        set names [lmap corner [crossings $crossings $limits] {dict get $corner name}]
        dict set corner_cache $key [list $mtimes $names]
    }
    lindex [dict get $corner_cache $key] 1
}

proc sizer::tables::load {corner device} {
    variable directory
    variable loaded
    variable limits
    variable crossings
    device $device
    set names [corner_names]
    set crossed [crossing_names]
    if {$corner in $names} {
        set kind full
    } elseif {$corner in $crossed} {
        set kind crossing
    } else {
        error "unknown corner '$corner' (corners in $limits: [join $names {, }]; crossings in $crossings: [join $crossed {, }])"
    }
    set path [file join $directory $corner $device.tsv]
    if {![file isfile $path]} {
        error "no table of $device at corner $corner ($path), 'sizer tables' builds it"
    }
    set mtime [file mtime $path]
    if {[dict exists $loaded $path] && [dict get $loaded $path mtime] == $mtime} {
        return [dict get $loaded $path]
    }
    set table [read_table $path $corner $device $kind]
    dict set table mtime $mtime
    dict set loaded $path $table
    return $table
}

# Reads and checks a whole table. Each block of rows at one L, VDS and VSB
# is kept as one binary string a column, which is small and quick to scan.
proc sizer::tables::read_table {path corner device {kind full}} {
    variable columns
    variable quantities
    variable junction_terms
    variable tolerance
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle

    # header, with the line of every key
    set header {}
    set at {}
    set number 0
    foreach line $lines {
        if {![string match "#*" $line]} {
            break
        }
        incr number
        if {![regexp {^# (\w+)\t(.*)$} $line -> key text]} {
            error "$path:$number: cannot read the header line '$line'"
        }
        if {[dict exists $at $key]} {
            error "$path:$number: the header gives '$key' again, after line [dict get $at $key]"
        }
        dict set header $key $text
        dict set at $key $number
    }
    foreach key [list corner device polarity l vds vsb vgs vdb {*}$junction_terms] {
        if {![dict exists $header $key]} {
            error "$path:[expr {max($number, 1)}]: the header ends without a '$key' line"
        }
    }
    foreach {key wanted} [list device $device corner $corner] {
        if {[dict get $header $key] ne $wanted} {
            error "$path:[dict get $at $key]: the header is for [dict get $header device] at corner [dict get $header corner], not $device at corner $corner"
        }
    }
    # A crossing's table holds a reduced grid and says so. The full tables
    # of the corners have no grid line.
    set grid full
    if {[dict exists $header grid] && ![regexp {^(full|crossing)\M} [dict get $header grid] -> grid]} {
        error "$path:[dict get $at grid]: the grid is '[dict get $header grid]', neither full nor crossing"
    }
    if {$grid ne $kind} {
        set line [expr {[dict exists $at grid] ? [dict get $at grid] : max($number, 1)}]
        error "$path:$line: the table has the $grid grid, but $corner wants the $kind grid"
    }
    set note [expr {$kind eq "crossing" ? ", which holds the reduced grid of a crossing" : ""}]

    set polarity [expr {[dict get [device $device] type] eq "p" ? "pfet" : "nfet"}]
    if {![regexp {^(nfet|pfet)\M} [dict get $header polarity] -> given] || $given ne $polarity} {
        error "$path:[dict get $at polarity]: the polarity is '[dict get $header polarity]', but $device wants $polarity"
    }
    set axes {}
    foreach key {l vds vsb vgs vdb} {
        set axis [dict get $header $key]
        set previous ""
        foreach value $axis {
            if {![sizer::finite $value] || ($previous ne "" && $value <= $previous)} {
                error "$path:[dict get $at $key]: the $key axis '$axis' is not a rising list of finite numbers"
            }
            set previous $value
        }
        if {[llength $axis] < 2} {
            error "$path:[dict get $at $key]: the $key axis has fewer than two points"
        }
        dict set axes $key $axis
    }

    # junction terms, the drain's on the vdb axis and the source's on vsb.
    # VDS + VSB must stay on the vdb axis.
    set last_vdb [expr {[lindex [dict get $axes vds] end] + [lindex [dict get $axes vsb] end]}]
    if {[lindex [dict get $axes vdb] 0] > [lindex [dict get $axes vds] 0] + $tolerance
            || [lindex [dict get $axes vdb] end] < $last_vdb - $tolerance} {
        error "$path:[dict get $at vdb]: the vdb axis does not reach from the least VDS to the greatest VDS + VSB ([format %g $last_vdb] V)"
    }
    set junction {}
    foreach key $junction_terms {
        set values [dict get $header $key]
        set axis [expr {[string match cjd_* $key] ? "vdb" : "vsb"}]
        if {[llength $values] != [llength [dict get $axes $axis]]} {
            error "$path:[dict get $at $key]: $key has [llength $values] values, the $axis axis [llength [dict get $axes $axis]]"
        }
        foreach value $values {
            if {![sizer::finite $value] || ($value <= 0 && ![string match *_gate $key])} {
                error "$path:[dict get $at $key]: $key holds '$value', not a finite[expr {[string match *_gate $key] ? {} : { positive}}] number"
            }
        }
        dict set junction $key $values
    }

    # column names
    incr number
    set names [split [lindex $lines $number-1] \t]
    if {$names ne $columns} {
        set problems {}
        set missing [lmap name $columns {expr {$name in $names ? [continue] : $name}}]
        set extra [lmap name $names {expr {$name in $columns ? [continue] : $name}}]
        if {[llength $missing] > 0} {
            lappend problems "missing [join $missing {, }]"
        }
        if {[llength $extra] > 0} {
            lappend problems "unknown [join $extra {, }]"
        }
        lappend problems "expected in the order [join $columns { }]"
        error "$path:$number: the columns are wrong ([join $problems {; }])"
    }
    set width [llength $columns]

    # rows: vgs fastest, then vds, l and vsb
    set vgs_axis [dict get $axes vgs]
    set vgs_count [llength $vgs_axis]
    set expected [expr {$vgs_count * [llength [dict get $axes vds]] \
        * [llength [dict get $axes l]] * [llength [dict get $axes vsb]]}]
    set rows [lrange $lines $number end]
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] rows, the grid needs $expected"
    }
    set stored [concat vgs $quantities]
    # the loop below names the columns itself, so that Tcl compiles it
    if {$columns ne {l vds vsb vgs id_w gm_id gm_gds gmb_gm vth vdsat ft cgg_w cgs_w cgd_w cdd_w cdb_w csb_w}} {
        error "the table reader does not know the columns $columns"
    }
    set blocks {}
    set index 0
    set isb 0
    foreach vsb [dict get $axes vsb] {
        set il 0
        foreach length [dict get $axes l] {
            set ids 0
            foreach vds [dict get $axes vds] {
                set block [lrange $rows $index [expr {$index + $vgs_count - 1}]]
                set fields [split [join $block \t] \t]
                if {[llength $fields] != $vgs_count * $width} {
                    bad_row $path $number $index $block $width
                }
                foreach name $stored {
                    set list_$name {}
                }
                set row 0
                set status [catch {
                    foreach {l_row vds_row vsb_row vgs id_w gm_id gm_gds gmb_gm vth vdsat ft
                            cgg_w cgs_w cgd_w cdd_w cdb_w csb_w} $fields {
                        if {abs($l_row - $length) > $tolerance || abs($vds_row - $vds) > $tolerance
                                || abs($vsb_row - $vsb) > $tolerance
                                || abs($vgs - [lindex $vgs_axis $row]) > $tolerance} {
                            error "$path:[expr {$number + $index + $row + 1}]: expected the row at L = $length, VDS = $vds, VSB = $vsb, VGS = [lindex $vgs_axis $row]"
                        }
                        lappend list_vgs $vgs
                        lappend list_id_w $id_w
                        lappend list_gm_id $gm_id
                        lappend list_gm_gds $gm_gds
                        lappend list_gmb_gm $gmb_gm
                        lappend list_vth $vth
                        lappend list_vdsat $vdsat
                        lappend list_ft $ft
                        lappend list_cgg_w $cgg_w
                        lappend list_cgs_w $cgs_w
                        lappend list_cgd_w $cgd_w
                        lappend list_cdd_w $cdd_w
                        lappend list_cdb_w $cdb_w
                        lappend list_csb_w $csb_w
                        incr row
                    }
                } message]
                if {$status} {
                    if {[string match "$path:*" $message]} {
                        error $message
                    }
                    bad_value $path $number $index $block
                }
                set packed {}
                foreach name $stored {
                    if {[catch {binary format d* [set list_$name]} binary]
                            || [regexp -nocase {inf|nan} [set list_$name]]} {
                        bad_value $path $number $index $block
                    }
                    dict set packed $name $binary
                }
                dict set blocks $il,$ids,$isb $packed
                incr index $vgs_count
                incr ids
            }
            incr il
        }
        incr isb
    }
    dict create path $path axes $axes blocks $blocks junction $junction note $note
}

proc sizer::tables::bad_row {path number index block width} {
    set row 0
    foreach line $block {
        incr row
        set count [llength [split $line \t]]
        if {$count != $width} {
            error "$path:[expr {$number + $index + $row}]: $count fields, expected $width"
        }
    }
    error "$path: a block of rows has the wrong number of fields"
}

# Names the first field of a block that is not a finite number
proc sizer::tables::bad_value {path number index block} {
    variable columns
    set row 0
    foreach line $block {
        incr row
        foreach name $columns value [split $line \t] {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "$path:[expr {$number + $index + $row}]: $name is '$value', not a finite number"
            }
        }
    }
    error "$path: a value near line [expr {$number + $index + 1}] is not a finite number"
}
