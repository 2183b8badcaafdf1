package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require sizer

proc fails {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

# W, L and nf of the named instances of a schematic, as written in it
proc drawn {schematic names} {
    set fh [open $schematic]
    set text [read $fh]
    close $fh
    set instances [sizer::schematic::instances $text $schematic]
    set result {}
    foreach name $names {
        foreach key {W L nf} {
            dict set result $name $key [string range $text {*}[dict get $instances $name $key]]
        }
    }
    return $result
}

# The committed schematic against the sizes that make's sizer size wrote
test ota_schematic_sizes {every sized instance of ota.sch holds the W, L and nf that sizer size prints} -body {
    set sizes [sizer::schematic::read_sizes [file join $root build sizer ota.sizes]]
    set schematic [drawn [file join $root xschem ota.sch] [dict keys $sizes]]
    set differ {}
    dict for {name values} $sizes {
        dict for {key value} $values {
            if {[dict get $schematic $name $key] != $value} {
                lappend differ "$name $key [dict get $schematic $name $key] against $value"
            }
        }
    }
    list [dict size $sizes] $differ
} -result {11 {}}

# Roles: a fraction of a role's width at N units. The synthetic stage's unit at
# gm/ID 20 has an input 8.3333 um wide; at N = 40 with fraction 0.5 that is
# 166.667 um, 42 fingers of 4 um at most, 3.97 um each after rounding, 166.74 um.
# The whole role is 333.333 um in 84 fingers of 3.968 um, rounded to 3.97 um:
# 333.48 um.
test instance_sizes_hand {a half of the input role at N = 40 against the hand figures} -body {
    set stage [sizer::stage::read [file join $cases synthetic_stage.tcl]]
    dict set stage devices input gm_id 20
    set result [dict create stage $stage N 40 units [dict create tt [sizer::model::unit $stage tt]]]
    sizer::size::instance_sizes $result {MX {input 0.5} MY {input 1}}
} -result {{MX W=166.74 L=0.5 nf=42} {MY W=333.48 L=0.5 nf=84}}

# sizer size -out writes the predictions that the hold-phase benches read:
# one row a corner under a header, which benches/lib/hold.tcl reads back.
# tau_s is the step model's fitted tau, and the note's tau stands beside it.
test write_out_predictions {the predictions of the synthetic stage read back by the benches' reader} -body {
    source [file join $root benches lib hold.tcl]
    set stage [sizer::stage::read [file join $cases synthetic_stage.tcl]]
    dict set stage vary {}
    set result [sizer::size::evaluate $stage]
    dict set result stage $stage
    set folder [file join $root build tests sizer_ota out]
    file delete -force $folder
    sizer::size::write_out $result $folder
    set hot [hold::network [file join $folder predictions.tsv] ss_hot]
    set step [dict get [sizer::size::step_taus $result] ss_hot]
    list [expr {abs([dict get $hot tau_s] / $step - 1) < 1e-5}] \
        [expr {abs([dict get $hot tau_note_s] / [dict get $result corners ss_hot tau] - 1) < 1e-5}] \
        [expr {abs([dict get $hot C_L_F] - 0.5e-12) < 1e-18}] [file exists [file join $folder ota.sizes]]
} -result {1 1 1 1}

proc sizer_run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status $output
}

test size_out_usage {-out without its folder, an unknown option and -out on predict are usage errors} -body {
    set stage [file join $cases synthetic_stage.tcl]
    list [lindex [sizer_run size $stage -out] 0] [lindex [sizer_run size -out] 0] \
        [lindex [sizer_run size -bogus 1 $stage] 0] [lindex [sizer_run predict -out build $stage] 0]
} -result {2 2 2 2}

proc roles_file {name text} {
    global cases
    makeFile $text $name $cases
}

test roles_read {a roles file with a comment and two instances} -body {
    set path [roles_file good.roles "# two\nMA input 1\nMB sink 0.5\n"]
    sizer::size::roles $path
} -cleanup {removeFile good.roles $cases} -result {MA {input 1} MB {sink 0.5}}

test roles_missing {a roles file that is not there} -body {
    lrange [fails {sizer::size::roles [file join $cases no_such.roles]}] 0 1
} -result {1 {SIZER INPUT}}

test roles_garbled {a line without its fraction names the line} -body {
    set path [roles_file garbled.roles "MA input 1\nMB sink\n"]
    lindex [fails {sizer::size::roles $path}] 2
} -cleanup {removeFile garbled.roles $cases} -match glob -result {*garbled.roles:2: expected INSTANCE ROLE FRACTION}

test roles_unknown_role {a role the unit does not have} -body {
    set path [roles_file role.roles "MA booster 1\n"]
    lindex [fails {sizer::size::roles $path}] 2
} -cleanup {removeFile role.roles $cases} -match glob -result {*unknown role 'booster'*}

test roles_zero_fraction {a fraction just below zero and zero are refused, a small one is taken} -body {
    set results {}
    foreach fraction {-0.001 0 0.001} {
        set path [roles_file fraction.roles "MA input $fraction\n"]
        lappend results [catch {sizer::size::roles $path}]
        removeFile fraction.roles $cases
    }
    set results
} -result {1 1 0}

test roles_brace {an unmatched brace is a garbled line, not a Tcl error} -body {
    set path [roles_file brace.roles "MA input \{1\n"]
    lrange [fails {sizer::size::roles $path}] 0 1
} -cleanup {removeFile brace.roles $cases} -result {1 {SIZER INPUT}}

test roles_twice {an instance given twice} -body {
    set path [roles_file twice.roles "MA input 1\nMA sink 1\n"]
    lindex [fails {sizer::size::roles $path}] 2
} -cleanup {removeFile twice.roles $cases} -match glob -result {*MA is given twice}

cleanupTests
