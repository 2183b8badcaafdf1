# Device sizes written into the instance attributes of an xschem schematic
namespace eval sizer::schematic {
    variable records {v G K V S E L B A P T N C [ ]}
    variable keys {W L nf m}
}

proc sizer::schematic::fail {message} {
    return -code error -errorcode {SIZER INPUT} $message
}

proc sizer::schematic::line_of {text offset} {
    expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}
}

# Offset just past the brace that closes the one at start
proc sizer::schematic::closing {text start} {
    set depth 0
    set length [string length $text]
    for {set i $start} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\\" {incr i}
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [expr {$i + 1}]
                }
            }
        }
    }
    return -1
}

# Every record as {type fields}, each field {first last} offsets of its text
proc sizer::schematic::records {text path} {
    variable records
    set length [string length $text]
    if {![string match "v \{xschem version=*" $text]} {
        fail "$path is not an xschem file (no version line)"
    }
    set result {}
    set i 0
    while {$i < $length} {
        set type [string index $text $i]
        if {$type eq "\n" || $type eq "\r"} {
            incr i
            continue
        }
        if {$type ni $records} {
            fail "$path:[line_of $text $i]: garbled line, no record starts with '$type'"
        }
        set fields {}
        incr i
        while {1} {
            while {$i < $length && [string index $text $i] in {" " "\t"}} {
                incr i
            }
            if {$i >= $length || [string index $text $i] in {"\n" "\r"}} {
                break
            }
            if {[string index $text $i] eq "\{"} {
                set end [closing $text $i]
                if {$end < 0} {
                    fail "$path:[line_of $text $i]: garbled file, a brace is never closed"
                }
                lappend fields [list [expr {$i + 1}] [expr {$end - 2}]]
                set i $end
            } else {
                set start $i
                while {$i < $length && ![string is space [string index $text $i]]} {
                    if {[string index $text $i] in {"\{" "\}"}} {
                        fail "$path:[line_of $text $i]: garbled line, a brace inside a bare field"
                    }
                    incr i
                }
                lappend fields [list $start [expr {$i - 1}]]
            }
        }
        lappend result [list $type $fields]
    }
    return $result
}

# Attributes of one instance as key -> {first last} offsets of the value
proc sizer::schematic::attributes {text first last path} {
    set result {}
    set i $first
    while {$i <= $last} {
        if {[string is space [string index $text $i]]} {
            incr i
            continue
        }
        set start $i
        while {$i <= $last && [string index $text $i] ne "=" && ![string is space [string index $text $i]]} {
            incr i
        }
        if {$i > $last || [string index $text $i] ne "="} {
            fail "$path:[line_of $text $start]: garbled attribute '[string range $text $start [expr {$i - 1}]]'"
        }
        set key [string range $text $start [expr {$i - 1}]]
        incr i
        set value $i
        if {[string index $text $i] eq "\""} {
            incr i
            while {$i <= $last && [string index $text $i] ne "\""} {
                if {[string index $text $i] eq "\\"} {
                    incr i
                }
                incr i
            }
            if {$i > $last} {
                fail "$path:[line_of $text $value]: garbled attribute $key, a quote is never closed"
            }
            incr i
        } else {
            while {$i <= $last && ![string is space [string index $text $i]]} {
                incr i
            }
        }
        dict set result $key [list $value [expr {$i - 1}]]
    }
    return $result
}

# Instance name -> attribute offsets, for every component record
proc sizer::schematic::instances {text path} {
    set result {}
    foreach record [records $text $path] {
        lassign $record type fields
        if {$type ne "C"} {
            continue
        }
        set where [line_of $text [lindex $fields 0 0]]
        if {[llength $fields] != 6} {
            fail "$path:$where: garbled instance, [llength $fields] fields instead of 6"
        }
        foreach field [lrange $fields 1 4] {
            if {![string is double -strict [string range $text {*}$field]]} {
                fail "$path:$where: garbled instance, '[string range $text {*}$field]' is not a coordinate"
            }
        }
        set found [attributes $text {*}[lindex $fields 5] $path]
        if {![dict exists $found name]} {
            continue
        }
        set name [string trim [string range $text {*}[dict get $found name]] \"]
        if {[dict exists $result $name]} {
            fail "$path:$where: instance $name appears twice"
        }
        dict set result $name $found
    }
    return $result
}

# Sizes file: one instance a line, followed by KEY=VALUE for W, L, nf and m
proc sizer::schematic::read_sizes {path} {
    variable keys
    if {[catch {sizer::records $path "sizes file"} records]} {
        fail $records
    }
    set sizes {}
    foreach record $records {
        lassign $record number words
        set name [lindex $words 0]
        if {[llength $words] < 2 || [string first = $name] >= 0} {
            fail "$path:$number: unparsed line, expected INSTANCE KEY=VALUE ..."
        }
        if {[dict exists $sizes $name]} {
            fail "$path:$number: $name is given twice"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                fail "$path:$number: unparsed '$word', expected KEY=VALUE"
            }
            dict set sizes $name $key $value
        }
    }
    if {[dict size $sizes] == 0} {
        fail "$path holds no sizes"
    }
    check_sizes $sizes
    return $sizes
}

proc sizer::schematic::check_sizes {sizes} {
    variable keys
    dict for {name values} $sizes {
        dict for {key value} $values {
            if {$key ni $keys} {
                fail "$name: only [join $keys {, }] can be written, not $key"
            }
            if {$key in {nf m}} {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "$name: $key must be a whole number from 1 up, not '$value'"
                }
            } elseif {![sizer::finite $value] || $value <= 0} {
                fail "$name: $key must be a number above zero, not '$value'"
            }
        }
    }
}

# Writes sizes (instance -> {KEY value}) into the schematic, through a temporary
# file that replaces it only when every instance and attribute was found
proc sizer::schematic::write {path sizes} {
    check_sizes $sizes
    if {![file readable $path]} {
        fail "schematic $path cannot be read"
    }
    set fh [open $path rb]
    set text [read $fh]
    close $fh

    set found [instances $text $path]
    set edits {}
    dict for {name values} $sizes {
        if {![dict exists $found $name]} {
            fail "$path has no instance $name"
        }
        set attributes [dict get $found $name]
        dict for {key value} $values {
            set attribute $key
            if {$key eq "m"} {
                set attribute [expr {[dict exists $attributes mult] ? "mult" : "m"}]
            }
            if {![dict exists $attributes $attribute]} {
                fail "$path: instance $name has no $attribute attribute"
            }
            lassign [dict get $attributes $attribute] first last
            if {$last < $first} {
                fail "$path:[line_of $text $first]: instance $name has an empty $attribute attribute"
            }
            lappend edits [list $first $last $value]
        }
    }

    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last value
        set text [string replace $text $first $last $value]
    }

    set temporary [file join [file dirname $path] .[file tail $path].[pid].tmp]
    if {[catch {
        set fh [open $temporary wb]
        puts -nonewline $fh $text
        close $fh
        if {$::tcl_platform(platform) eq "unix"} {
            file attributes $temporary -permissions [file attributes $path -permissions]
        }
        file rename -force $temporary $path
    } message options]} {
        catch {close $fh}
        file delete -force $temporary
        return -options $options $message
    }
    return [llength $edits]
}

proc sizer::schematic::run {args} {
    if {[llength $args] != 2} {
        return -code error -errorcode {SIZER USAGE} "give a schematic and a sizes file"
    }
    lassign $args schematic sizes_file
    set sizes [read_sizes $sizes_file]
    set count [write $schematic $sizes]
    puts "wrote $count attributes of [dict size $sizes] instances into $schematic"
}

sizer::command write sizer::schematic::run "SCHEMATIC SIZES" "write W, L, nf and m from a sizes file into an xschem schematic"
