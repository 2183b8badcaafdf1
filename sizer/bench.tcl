# sizer bench: one sign-off bench on the schematics or the extracted cells, its figures as printed
namespace eval sizer::bench {
    variable config signoff/mdac4.toml
}

proc sizer::bench::usage {message} {
    return -code error -errorcode {SIZER USAGE} $message
}

proc sizer::bench::arguments {arguments} {
    if {[llength $arguments] == 0} {
        usage "no bench named"
    }
    set options [lassign $arguments name]
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $name]} {
        usage "'$name' is not a bench name"
    }
    if {[llength $options] % 2} {
        usage "option '[lindex $options end]' needs a value"
    }
    set options [sizer::options [dict create -corner tt -netlist schematic] $options]
    set netlist [dict get $options -netlist]
    if {$netlist ni {schematic extracted}} {
        usage "-netlist is schematic or extracted, not '$netlist'"
    }
    return [list $name [dict get $options -corner] $netlist]
}

# Figures of the lines "BENCH LABEL: name=value, ..." that signoff sim prints,
# as label -> {name value ...}. A name that the run printed more than once
# comes as LEAST..GREATEST and a failed measure as none, as signoff gives them.
proc sizer::bench::figures {name output} {
    set groups [dict create]
    foreach line [split $output \n] {
        set colon [string first ": " $line]
        if {[string first "$name " $line] != 0 || $colon < 0} {
            continue
        }
        set label [string range $line [string length "$name "] [expr {$colon - 1}]]
        set pairs {}
        foreach word [split [string range $line [expr {$colon + 2}] end] ,] {
            if {[regexp {^\s*([A-Za-z_]\w*)=(\S.*)$} $word -> figure value]} {
                lappend pairs $figure [string trim $value]
            }
        }
        dict set groups $label $pairs
    }
    return $groups
}

# A value that holds a number, alone or as a range
proc sizer::bench::numeric {value} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?(\.\.[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)?(\(sigma [^)]*\))?$} $value
}

proc sizer::bench::run {args} {
    variable config
    lassign [arguments $args] name corner netlist

    set limits [file join $sizer::root signoff mdac4.limits.toml]
    set known [lmap entry [sizer::tables::corners $limits] {dict get $entry name}]
    if {$corner ni $known} {
        error "unknown corner '$corner' (corners in signoff/mdac4.limits.toml: [join $known {, }])"
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }

    set command [list signoff sim $config $name --corner $corner]
    if {$netlist eq "schematic"} {
        set command [linsert $command 4 --schematic]
    }
    set here [pwd]
    cd $sizer::root
    try {
        set status [catch {exec {*}$command 2>@1} output options]
    } finally {
        cd $here
    }
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "exited with status [lindex $code end]"
        } else {
            set reason "could not run: [lrange $code 0 1]"
        }
        set tail [lrange [split [string trimright $output] \n] end-9 end]
        error "'[join $command]' $reason:\n[join $tail \n]"
    }

    # each group under its label when the run gave more than one
    set groups [figures $name $output]
    set count 0
    set left_out {}
    dict for {label pairs} $groups {
        if {[dict size $groups] > 1} {
            puts "# $name $label"
        }
        foreach {figure value} $pairs {
            if {[regexp {^(.*\S) and ([0-9]+) more$} $value -> value more]} {
                lappend left_out "$more after $figure"
            }
            puts "$figure = $value"
            if {[numeric $value]} {
                incr count
            }
        }
    }
    if {[llength $left_out]} {
        error "signoff sim listed only some figures and left out [join $left_out {, }]"
    }
    if {$count == 0} {
        set tail [lrange [split [string trimright $output] \n] end-9 end]
        error "'[join $command]' printed no figure:\n[join $tail \n]"
    }
}

sizer::command bench sizer::bench::run "NAME ?-corner CORNER? ?-netlist schematic|extracted?" \
    "run a sign-off bench at one corner and print its figures"
