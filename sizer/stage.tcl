# Stage descriptions and the corners they are sized over
namespace eval sizer::stage {
    variable numbers {
        mim_side cj_units feedback_cj sampling_cj ck load load_cj vcm swing headroom hold dead_time
        track track_error reference settle_to pole_ratio
        tau_limit noise_limit margin current_limit gain_limit gain_error_limit phase_margin next_stage_noise gamma
        unit_current fold finger_width cmfb_load
    }
    variable zero_allowed {ck load load_cj headroom margin next_stage_noise cmfb_load}
    variable device_keys {gm_id length vds}

    # Gain boosters of the cascodes (doc/sizer.rst, Boosters). A symmetrical
    # booster is a pair on 1:1 mirrors of the other polarity and a mirror of
    # the pair's polarity that turns one side to the output; a simple one is
    # a pair on a mirror load. Both sense a node against a reference at its
    # level and sit on a tail of the pair's polarity. Each part takes a
    # device, gm_id and length, and its polarity against the pair's.
    variable booster_kinds {
        symmetrical {pair same mirror other turn same tail same}
        simple {pair same mirror other tail same}
    }
    variable booster_numbers {placement cc}
    variable part_keys {gm_id length}

    # Roles of each topology with their polarity. The folding device carries
    # the pair's current and the branch's, and its cascode sits on the folding
    # node. Only the devices on a rail take a V_DS, because the others' follow
    # from it, VCM and VDD.
    variable topologies {
        pmos_input {
            polarity {input p tail p sink n ncas n pcas p psrc p}
            folding sink cascode ncas
        }
        nmos_input {
            polarity {input n tail n psrc p pcas p ncas n sink n}
            folding psrc cascode pcas
        }
    }
    variable rails {tail sink psrc}
    variable types {nfet_01v8_lvt n pfet_01v8_lvt p nfet_03v3_nvt n}
    variable capacitor_corners {typical high low}
}

proc sizer::stage::fail {message} {
    return -code error -errorcode {SIZER INPUT} $message
}

proc sizer::stage::number {name value {allow_zero 0}} {
    if {![sizer::finite $value]} {
        fail "$name is not a number: '$value'"
    }
    if {$value < 0 || ($value == 0 && !$allow_zero)} {
        fail "$name must be above zero, not $value"
    }
    return $value
}

# Corners of a limits file as name -> {vdd temp cap}, read with the tables' reader
proc sizer::stage::corners {path} {
    if {[catch {sizer::tables::corners $path} found]} {
        fail $found
    }
    set result {}
    foreach corner $found {
        set cap typical
        if {[dict exists $corner cap]} {
            set cap [dict get $corner cap]
        }
        dict set result [dict get $corner name] [dict create \
            vdd [number "[dict get $corner name]: vdd" [dict get $corner vdd]] \
            temp [dict get $corner temp] cap $cap]
    }
    return $result
}

# Crossings outside sign-off, in the shape of the corners with their process
proc sizer::stage::crossings {path} {
    set result [corners $path]
    foreach corner [sizer::tables::corners $path] {
        dict set result [dict get $corner name] process [dict get $corner process]
    }
    return $result
}

# Reads a stage file in a safe interpreter, so it can hold comments and plain Tcl
proc sizer::stage::read {path} {
    variable entries
    variable files
    set entries {}
    set files {}
    set reader [interp create -safe]
    foreach name [keys] {
        interp alias $reader $name {} sizer::stage::entry $name
    }
    interp alias $reader include {} sizer::stage::include $reader
    interp alias $reader unknown {} sizer::stage::unknown_key
    set status [catch {evaluate $reader $path} message options]
    interp delete $reader
    if {$status} {
        return -options $options $message
    }
    build $path $entries
}

# Runs one file in the reader, one command at a time, so that an error names
# the line its command starts on
proc sizer::stage::evaluate {reader path} {
    variable files
    if {![file readable $path]} {
        fail "stage file $path cannot be read"
    }
    set fh [open $path]
    set script [::read $fh]
    close $fh

    lappend files $path
    set command ""
    set start 1
    set number 0
    foreach line [split $script \n] {
        incr number
        if {$command eq ""} {
            set start $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {$reader eval $command} message]} {
            fail "$path:$start: $message"
        }
        set command ""
    }
    if {[string trim $command] ne ""} {
        fail "$path:$start: the command that starts here never ends (a missing close-brace, bracket or quote)"
    }
    set files [lrange $files 0 end-1]
}

# include FILE reads another stage file in place, its path taken from the
# folder of the file that includes it
proc sizer::stage::include {reader args} {
    variable files
    if {[llength $args] != 1} {
        fail "include takes 1 value, not [llength $args]"
    }
    set file [lindex $args 0]
    if {[file pathtype $file] eq "relative"} {
        set file [file join [file dirname [lindex $files end]] $file]
    }
    if {[llength $files] >= 8} {
        fail "includes nest deeper than 8 files, which a file that includes itself would do"
    }
    evaluate $reader $file
    return
}

proc sizer::stage::keys {} {
    variable numbers
    concat {corners crossings design_corner devices topology reset_switch grid gm_id_range mim synthetic synthetic_corner device booster vary} $numbers
}

# A command that the reader does not know is a misspelt or unknown key
proc sizer::stage::unknown_key {name args} {
    fail "unknown key '$name' (keys are [join [lsort [concat [keys] include]] {, }])"
}

# One line of a stage file, kept in order
proc sizer::stage::entry {name args} {
    variable entries
    variable files
    lappend entries [list $name $args [lindex $files end]]
    return
}

proc sizer::stage::build {path entries} {
    variable numbers
    variable zero_allowed
    variable device_keys
    variable topologies
    variable rails
    variable types
    variable capacitor_corners
    variable booster_kinds
    set stage [dict create devices {} boosters {} mim {} vary {}]
    set laws [dict create devices {} corners {}]
    set seen {}
    foreach entry $entries {
        lassign $entry name arguments origin
        set label "$origin: $name"
        switch -- $name {
            mim - synthetic - synthetic_corner - device - booster - vary {}
            default {
                if {$name in $seen} {
                    fail "$label is given twice"
                }
                lappend seen $name
            }
        }
        switch -- $name {
            corners - crossings {
                # a file of corners or of crossings, read by its own reader,
                # its path taken from the folder of the file that names it
                expect $label $arguments 1
                set file [lindex $arguments 0]
                if {[file pathtype $file] eq "relative"} {
                    set file [file join [file dirname $origin] $file]
                }
                dict set stage $name [$name $file]
            }
            design_corner {
                expect $label $arguments 1
                dict set stage design_corner [lindex $arguments 0]
            }
            devices {
                expect $label $arguments 1
                set kind [lindex $arguments 0]
                if {$kind ni {lookup synthetic}} {
                    fail "$label must be lookup or synthetic, not '$kind'"
                }
                dict set stage device_source $kind
            }
            topology {
                expect $label $arguments 1
                set kind [lindex $arguments 0]
                if {![dict exists $topologies $kind]} {
                    fail "$label must be one of [join [dict keys $topologies] {, }], not '$kind'"
                }
                dict set stage topology $kind
            }
            reset_switch {
                expect $label $arguments 2
                lassign $arguments type length
                if {![dict exists $types $type]} {
                    fail "$label: unknown device '$type'"
                }
                if {[dict get $types $type] ne "n"} {
                    fail "$label: the summing-node switch is an NMOS with a boosted gate, not $type"
                }
                dict set stage reset_switch [dict create device $type length [number "$label length" $length]]
            }
            grid {
                expect $label $arguments 3
                lassign $arguments minimum maximum steps
                dict set stage grid [list [number "$label minimum" $minimum] \
                    [number "$label maximum" $maximum] [number "$label steps" $steps]]
            }
            gm_id_range {
                expect $label $arguments 2
                lassign $arguments low high
                if {[number "$label low" $low] >= [number "$label high" $high]} {
                    fail "$label needs low below high"
                }
                dict set stage gm_id_range $arguments
            }
            mim {
                expect $label $arguments 3
                lassign $arguments kind area perimeter
                if {$kind ni $capacitor_corners} {
                    fail "$label: capacitor corner must be one of $capacitor_corners, not '$kind'"
                }
                dict set stage mim $kind [list [number "$label area" $area] [number "$label perimeter" $perimeter 1]]
            }
            synthetic {
                expect $label $arguments 2
                lassign $arguments type law
                if {[catch {dict size $law}]} {
                    fail "$label $type: the law is not a list of names and values"
                }
                dict set laws devices $type $law
            }
            synthetic_corner {
                expect $label $arguments 2
                lassign $arguments corner scales
                if {[catch {dict size $scales}]} {
                    fail "$label $corner: the scales are not a list of names and values"
                }
                dict set laws corners $corner $scales
            }
            device {
                if {[llength $arguments] < 2 || [llength $arguments] % 2} {
                    fail "$label needs ROLE TYPE and then names with values"
                }
                if {![dict exists $stage topology]} {
                    fail "$label comes before the topology that gives its roles"
                }
                set polarity [dict get $topologies [dict get $stage topology] polarity]
                set arguments [lassign $arguments role type]
                if {![dict exists $polarity $role]} {
                    fail "$label: unknown role '$role' (roles are [dict keys $polarity])"
                }
                if {[dict exists $stage devices $role]} {
                    fail "$label $role is given twice"
                }
                if {![dict exists $types $type]} {
                    fail "$label $role: unknown device '$type'"
                }
                if {[dict get $types $type] ne [dict get $polarity $role]} {
                    fail "$label $role: $type has the wrong polarity for this role in the [dict get $stage topology] topology"
                }
                set spec [dict create device $type]
                foreach {key value} $arguments {
                    if {$key ni $device_keys} {
                        fail "$label $role: unknown key '$key'"
                    }
                    if {$key eq "vds" && $role ni $rails} {
                        fail "$label $role: its V_DS follows from the rail devices, VCM and VDD, so it takes no vds"
                    }
                    dict set spec $key [number "$label $role $key" $value]
                }
                set needed {gm_id length}
                if {$role in $rails} {
                    lappend needed vds
                }
                foreach key $needed {
                    if {![dict exists $spec $key]} {
                        fail "$label $role has no $key"
                    }
                }
                dict set stage devices $role $spec
            }
            booster {
                if {![dict exists $stage topology]} {
                    fail "$label comes before the topology that gives its roles"
                }
                dict set stage boosters {*}[booster $label $arguments [dict get $stage boosters]]
            }
            vary {
                expect $label $arguments 2
                lassign $arguments paths values
                if {[llength $values] == 0} {
                    fail "$label $paths has no values"
                }
                foreach varied $paths {
                    if {[dict exists $stage vary $varied]} {
                        fail "$label $varied is given twice"
                    }
                }
                foreach value $values {
                    number "$label $paths" $value [expr {[lindex [split [lindex $paths 0] .] end] eq "cc"
                        || [lindex $paths 0] in $zero_allowed}]
                }
                dict set stage vary $paths $values
            }
            default {
                expect $label $arguments 1
                dict set stage $name [number $label [lindex $arguments 0] [expr {$name in $zero_allowed}]]
            }
        }
    }

    # everything present
    foreach name [concat $numbers {corners design_corner device_source topology reset_switch grid gm_id_range}] {
        if {![dict exists $stage $name]} {
            fail "$path: $name is not given"
        }
    }
    foreach role [dict keys [dict get $topologies [dict get $stage topology] polarity]] {
        if {![dict exists $stage devices $role]} {
            fail "$path: device $role is not given"
        }
    }
    if {![dict exists $stage corners [dict get $stage design_corner]]} {
        fail "$path: design corner [dict get $stage design_corner] is not among the corners"
    }
    dict for {role spec} [dict get $stage boosters] {
        if {![dict exists $stage devices $role] || $role ni {ncas pcas}} {
            fail "$path: a booster is for a cascode, ncas or pcas, not '$role'"
        }
    }
    dict for {name corner} [dict get $stage corners] {
        if {![dict exists $stage mim [dict get $corner cap]]} {
            fail "$path: no mim line for the [dict get $corner cap] capacitors of corner $name"
        }
    }
    if {[dict exists $stage crossings]} {
        dict for {name corner} [dict get $stage crossings] {
            if {[dict exists $stage corners $name]} {
                fail "$path: crossing $name has the name of a corner"
            }
            if {![dict exists $stage mim [dict get $corner cap]]} {
                fail "$path: no mim line for the [dict get $corner cap] capacitors of crossing $name"
            }
        }
    }

    # the varied names must exist already, so a typo cannot add a new one
    dict for {paths values} [dict get $stage vary] {
        foreach varied $paths {
            set keys [keys_of $varied]
            if {![dict exists $stage {*}$keys] || ![varied_number $keys]} {
                fail "$path: vary names '$varied', which is not a number of this stage"
            }
        }
    }

    switch -- [dict get $stage device_source] {
        lookup {
            if {[dict size [dict get $laws devices]]} {
                fail "$path: synthetic laws are given but the devices come from the look-up"
            }
            if {[info commands ::sizer::lookup] eq ""} {
                fail "$path: the devices come from the look-up, which this sizer does not have"
            }
            dict set stage source sizer::lookup
        }
        synthetic {
            if {[catch {sizer::synthetic::check $laws} message]} {
                fail "$path: $message"
            }
            set specs [concat [dict values [dict get $stage devices]] [list [dict get $stage reset_switch]]]
            dict for {role booster} [dict get $stage boosters] {
                foreach part [dict keys [dict get $booster_kinds [dict get $booster kind]]] {
                    lappend specs [dict get $booster $part]
                }
            }
            foreach spec $specs {
                if {![dict exists $laws devices [dict get $spec device]]} {
                    fail "$path: no synthetic law for [dict get $spec device]"
                }
            }
            dict set stage source [list sizer::synthetic::device $laws]
        }
    }
    dict set stage folding [dict get $topologies [dict get $stage topology] folding]
    dict set stage cascode [dict get $topologies [dict get $stage topology] cascode]
    dict set stage path $path
    return $stage
}

# The keys of a varied name in the stage dict: a stage number, ROLE.KEY of
# a device, or booster.ROLE.KEY and booster.ROLE.PART.KEY of a booster
proc sizer::stage::keys_of {varied} {
    set keys [split $varied .]
    if {[lindex $keys 0] eq "booster"} {
        return [lreplace $keys 0 0 boosters]
    }
    if {[llength $keys] == 2} {
        return [linsert $keys 0 devices]
    }
    return $keys
}

proc sizer::stage::varied_number {keys} {
    variable numbers
    variable device_keys
    variable booster_numbers
    variable part_keys
    switch -- [llength $keys] {
        1 {return [expr {[lindex $keys 0] in $numbers}]}
        3 {
            if {[lindex $keys 0] eq "boosters"} {
                return [expr {[lindex $keys 2] in $booster_numbers}]
            }
            return [expr {[lindex $keys 2] in $device_keys}]
        }
        4 {return [expr {[lindex $keys 0] eq "boosters" && [lindex $keys 3] in $part_keys}]}
    }
    return 0
}

# booster ROLE KIND placement P cc C PART {TYPE gm_id G length L} ...: the
# role and its spec, refused when a part is missing, unknown or of the
# wrong polarity
proc sizer::stage::booster {label arguments given} {
    variable booster_kinds
    variable booster_numbers
    variable part_keys
    variable types
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        fail "$label needs ROLE KIND and then names with values"
    }
    set arguments [lassign $arguments role kind]
    if {[dict exists $given $role]} {
        fail "$label $role is given twice"
    }
    if {![dict exists $booster_kinds $kind]} {
        fail "$label $role: the kind must be one of [join [dict keys $booster_kinds] {, }], not '$kind'"
    }
    set parts [dict get $booster_kinds $kind]
    set spec [dict create kind $kind]
    foreach {key value} $arguments {
        if {$key in $booster_numbers} {
            dict set spec $key [number "$label $role $key" $value [expr {$key eq "cc"}]]
        } elseif {[dict exists $parts $key]} {
            set rest [lassign $value type]
            if {![dict exists $types $type]} {
                fail "$label $role $key: unknown device '$type'"
            }
            if {[llength $rest] % 2} {
                fail "$label $role $key: expected TYPE gm_id G length L"
            }
            set part [dict create device $type]
            foreach {name number} $rest {
                if {$name ni $part_keys} {
                    fail "$label $role $key: unknown key '$name'"
                }
                dict set part $name [number "$label $role $key $name" $number]
            }
            foreach name $part_keys {
                if {![dict exists $part $name]} {
                    fail "$label $role $key has no $name"
                }
            }
            dict set spec $key $part
        } else {
            fail "$label $role: unknown key '$key' (keys are [join [concat $booster_numbers [dict keys $parts]] {, }])"
        }
    }
    foreach key [concat $booster_numbers [dict keys $parts]] {
        if {![dict exists $spec $key]} {
            fail "$label $role has no $key"
        }
    }
    set polarity [dict get $types [dict get $spec pair device]]
    dict for {key relation} $parts {
        set type [dict get $spec $key device]
        if {($relation eq "same") != ([dict get $types $type] eq $polarity)} {
            fail "$label $role $key: $type has the wrong polarity, the $kind booster's $key is of the [expr {$relation eq "same" ? "pair's" : "other"}] polarity"
        }
    }
    dict set spec polarity $polarity
    list $role $spec
}

proc sizer::stage::expect {label arguments count} {
    if {[llength $arguments] != $count} {
        fail "$label takes $count value[expr {$count == 1 ? {} : {s}}], not [llength $arguments]"
    }
}

# Every combination of the varied values, the first vary line outermost
proc sizer::stage::candidates {stage} {
    set combinations {{}}
    dict for {paths values} [dict get $stage vary] {
        set next {}
        foreach combination $combinations {
            foreach value $values {
                lappend next [concat $combination [list $paths $value]]
            }
        }
        set combinations $next
    }
    set result {}
    foreach combination $combinations {
        set candidate $stage
        foreach {paths value} $combination {
            foreach path $paths {
                dict set candidate {*}[keys_of $path] $value
            }
        }
        dict set candidate choice $combination
        lappend result $candidate
    }
    return $result
}
