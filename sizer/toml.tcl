# Reader for the small part of TOML that our sign-off files use
#
# Top-level keys, [table] and [[array]] headers, and single-line values
# (strings, numbers, booleans, arrays, inline tables). A line that is none of
# these is an error with its file and line, never skipped.

namespace eval sizer::toml {
    variable bare {[A-Za-z0-9_-]+}
    variable number {^[+-]?(0|[1-9][0-9_]*)(\.[0-9_]+)?([eE][+-]?[0-9]+)?$}
}

# Returns a dict: plain keys hold values, [name] holds a dict and [[name]] a
# list of dicts
proc sizer::toml::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {parse $text} message]} {
        error "$path:$message"
    }
    return $message
}

proc sizer::toml::parse {text} {
    variable bare
    set document {}
    set arrays {}
    # path of the table that keys go into: {} is the top, {name} a [name]
    # table, {name index} the last entry of a [[name]] array
    set target {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set body [string trim [strip_comment $line $line_number]]
        if {$body eq ""} {
            continue
        }

        if {[regexp "^\\\[\\\[\\s*($bare)\\s*\\\]\\\]\$" $body -> name]} {
            if {[dict exists $document $name] && ![dict exists $arrays $name]} {
                error "$line_number: '$name' is already a key or table"
            }
            set entries [expr {[dict exists $document $name] ? [dict get $document $name] : {}}]
            lappend entries {}
            dict set document $name $entries
            dict set arrays $name 1
            set target [list $name [expr {[llength $entries] - 1}]]
            continue
        }
        if {[regexp "^\\\[\\s*($bare)\\s*\\\]\$" $body -> name]} {
            if {[dict exists $document $name]} {
                error "$line_number: table '$name' is defined twice"
            }
            dict set document $name {}
            set target [list $name]
            continue
        }
        if {![regexp "^($bare)\\s*=\\s*(.+)\$" $body -> key rest]} {
            error "$line_number: cannot read '$line'"
        }
        lassign [value $rest $line_number] item remainder
        if {[string trim $remainder] ne ""} {
            error "$line_number: unexpected '[string trim $remainder]' after the value of '$key'"
        }
        set document [assign $document $target $key $item $line_number]
    }
    return $document
}

proc sizer::toml::assign {document target key item line_number} {
    switch [llength $target] {
        0 {
            set table $document
        }
        1 {
            set table [dict get $document [lindex $target 0]]
        }
        2 {
            set table [lindex [dict get $document [lindex $target 0]] [lindex $target 1]]
        }
    }
    if {[dict exists $table $key]} {
        error "$line_number: key '$key' is given twice"
    }
    dict set table $key $item
    switch [llength $target] {
        0 {
            return $table
        }
        1 {
            dict set document [lindex $target 0] $table
        }
        2 {
            lassign $target name index
            dict set document $name [lreplace [dict get $document $name] $index $index $table]
        }
    }
    return $document
}

# A # outside a string starts a comment
proc sizer::toml::strip_comment {line line_number} {
    set quote ""
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quote ne ""} {
            if {$char eq "\\" && $quote eq "\""} {
                incr i
            } elseif {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {\" '}} {
            set quote $char
        } elseif {$char eq "#"} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    if {$quote ne ""} {
        error "$line_number: unterminated string in '$line'"
    }
    return $line
}

# Reads one value from the front of text; returns the value and the rest
proc sizer::toml::value {text line_number} {
    variable bare
    variable number
    set text [string trimleft $text]
    set first [string index $text 0]

    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> raw rest]} {
            error "$line_number: unterminated string '$text'"
        }
        if {[regexp {\\[^"\\nt]} $raw]} {
            error "$line_number: unknown escape in \"$raw\""
        }
        return [list [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $raw] $rest]
    }
    if {$first eq "'"} {
        if {![regexp {^'([^']*)'(.*)$} $text -> raw rest]} {
            error "$line_number: unterminated string '$text'"
        }
        return [list $raw $rest]
    }
    if {$first eq "\["} {
        set items {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\]"} {
            if {$text eq ""} {
                error "$line_number: array without its closing bracket"
            }
            lassign [value $text $line_number] item text
            lappend items $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\]"} {
                error "$line_number: expected ',' or '\]' in an array, got '$text'"
            }
        }
        return [list $items [string range $text 1 end]]
    }
    if {$first eq "\{"} {
        set table {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\}"} {
            if {![regexp "^($bare)\\s*=\\s*(.*)\$" $text -> key text]} {
                error "$line_number: expected 'key = value' in an inline table, got '$text'"
            }
            if {[dict exists $table $key]} {
                error "$line_number: key '$key' is given twice"
            }
            lassign [value $text $line_number] item text
            dict set table $key $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\}"} {
                error "$line_number: expected ',' or '\}' in an inline table, got '$text'"
            }
        }
        return [list $table [string range $text 1 end]]
    }

    # numbers and booleans end at a separator
    if {![regexp {^([^\s,\]\}]+)(.*)$} $text -> word rest]} {
        error "$line_number: missing value"
    }
    if {$word in {true false}} {
        return [list $word $rest]
    }
    if {[regexp $number $word] && ![regexp {_(_|$|[.eE])|[.eE]_} $word]} {
        return [list [string map {_ {}} $word] $rest]
    }
    error "$line_number: cannot read the value '$word'"
}
