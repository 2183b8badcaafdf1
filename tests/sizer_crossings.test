package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
source [file join $root tests schematic_geometry.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests sizer_crossings]
file delete -force $work
file mkdir $work

set limits [file join $root signoff mdac4.limits.toml]
set crossings [file join $root sizer crossings.toml]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the crossings file
test crossings_file {the committed crossings: sf and fs at 1.3 V and -40 C} -body {
    lmap corner [sizer::tables::crossings $crossings $limits] {
        dict with corner {}
        list $name $process $vdd $temp
    }
} -result {{sf_cold sf 1.3 -40} {fs_cold fs 1.3 -40}}

test crossings_garbled {a crossings file with a line without '='} -body {
    sizer::tables::crossings [file join $cases tables crossings_garbled.toml] $limits
} -returnCodes error -match glob -result {*crossings_garbled.toml:11: cannot read 'process "fs"'}

test crossings_clash {a crossing with the name of a corner of the limits file} -body {
    sizer::tables::crossings [file join $cases tables crossings_clash.toml] $limits
} -returnCodes error -match glob -result {*crossings_clash.toml: crossing 'ss_cold' has the name of a corner of *signoff/mdac4.limits.toml}

test crossings_missing {a crossings file that is not there} -body {
    sizer::tables::crossings [file join $work none.toml] $limits
} -returnCodes error -match glob -result {no file */none.toml}

# a crossing at a process that the kit's library lacks stops sizer tables
# before any run
test crossings_nokit {a crossing whose process is no section of the model library} -body {
    set corners [concat [sizer::tables::corners $limits] \
        [sizer::tables::crossings [file join $cases tables crossings_nokit.toml] $limits]]
    sizer::tables::check_corners $corners [sizer::tables::model_library]
} -returnCodes error -match glob -result {corner 'sf_cold' names process 'nokit', which is no section of *sky130.lib.spice}

test crossing_or_corner {sizer tables -only finds a crossing and its grid} -body {
    list [lindex [sizer::tables::corner_or_crossing sf_cold $limits $crossings] 1] \
        [lindex [sizer::tables::corner_or_crossing ss_cold $limits $crossings] 1]
} -result {crossing full}

test crossing_or_corner_unknown {a name that is neither a corner nor a crossing} -body {
    sizer::tables::corner_or_crossing sf_hot $limits $crossings
} -returnCodes error -match glob -result {unknown corner 'sf_hot' (corners in *: tt, ss_hot, ff_cold, ss_cold; crossings in *: sf_cold, fs_cold)}

# The stage's crossings key, a path from the stage file's folder like
# corners. A variant of the synthetic stage is written into the work folder
# with its corners file named by its whole path.
proc stage_with {name lines} {
    global cases work
    set handle [open [file join $cases synthetic_stage.tcl] r]
    set text [read $handle]
    close $handle
    set text [string map [list "corners synthetic_corners.toml" \
        "corners [file join $cases synthetic_corners.toml]"] $text]
    write [file join $work stages $name.tcl] "$text\n$lines\n"
}

test stage_mdac4_crossings {the mdac4 stage reads the committed crossings with their process} -body {
    set stage [sizer::stage::read [file join $root sizer stages mdac4.tcl]]
    list [dict keys [dict get $stage crossings]] [dict get $stage crossings fs_cold] \
        [dict get $stage crossings sf_cold process] [dict keys [dict get $stage corners]]
} -result {{sf_cold fs_cold} {vdd 1.3 temp -40 cap typical process fs} sf {tt ss_hot ff_cold ss_cold}}

test stage_crossings_relative {a crossings path from the stage file's folder} -body {
    write [file join $work stages crossings.toml] "\[\[corner\]\]\nname = \"sf_cold\"\nprocess = \"sf\"\nvdd = 1.3\ntemp = -40\ncap = \"high\"\n"
    set stage [sizer::stage::read [stage_with relative "crossings crossings.toml"]]
    dict get $stage crossings
} -result {sf_cold {vdd 1.3 temp -40 cap high process sf}}

test stage_no_crossings {a stage without the key has no crossings} -body {
    dict exists [sizer::stage::read [stage_with none ""]] crossings
} -result 0

test stage_crossings_clash {a stage crossing with the name of one of its corners} -body {
    write [file join $work stages clash.toml] "\[\[corner\]\]\nname = \"ss_hot\"\nprocess = \"sf\"\nvdd = 1.3\ntemp = -40\n"
    sizer::stage::read [stage_with clash "crossings clash.toml"]
} -returnCodes error -match glob -result {*clash.tcl: crossing ss_hot has the name of a corner}

test stage_crossings_garbled {a stage whose crossings file is garbled} -body {
    sizer::stage::read [stage_with garbled "crossings [file join $cases tables crossings_garbled.toml]"]
} -returnCodes error -match glob -result {*crossings_garbled.toml:11: cannot read 'process "fs"'}

test stage_crossings_missing {a stage whose crossings file is not there} -body {
    sizer::stage::read [stage_with missing "crossings no_such_crossings.toml"]
} -returnCodes error -match glob -result {no file */no_such_crossings.toml}

test stage_crossings_no_mim {a crossing whose capacitors have no mim line} -body {
    write [file join $work stages odd.toml] "\[\[corner\]\]\nname = \"sf_cold\"\nprocess = \"sf\"\nvdd = 1.3\ntemp = -40\ncap = \"odd\"\n"
    sizer::stage::read [stage_with odd "crossings odd.toml"]
} -returnCodes error -match glob -result {*odd.tcl: no mim line for the odd capacitors of crossing sf_cold}

test stage_crossings_twice {the key given twice} -body {
    sizer::stage::read [stage_with twice "crossings [file join $root sizer crossings.toml]\ncrossings [file join $root sizer crossings.toml]"]
} -returnCodes error -match glob -result {*crossings is given twice}

# Look-ups in the tables that make built. An nfet_01v8_lvt at L = 0.5 um,
# VDS = 0.6 V and VSB = 0.2 V needs about 0.69 V of V_GS for gm/ID = 12 at
# tt, and 0.72 V to 0.77 V at the cold corners.
proc vgs {corner device} {
    set length [expr {$device eq "nfet_03v3_nvt" ? 0.6 : 0.5}]
    sizer::lookup $corner $device vgs $length 0.6 0.2 gm_id 12
}

foreach corner {sf_cold fs_cold} {
    test vgs_$corner "nfet_01v8_lvt at $corner: a plausible V_GS for gm/ID = 12" -body {
        set value [vgs $corner nfet_01v8_lvt]
        puts [format "%-8s nfet_01v8_lvt V_GS %.4f V at gm/ID 12" $corner $value]
        expr {$value > 0.6 && $value < 0.85}
    } -result 1
}

# The order that fs as fast NMOS and slow PMOS would give. The kit's fs
# section is the other way round (tests/misses), so the kit's own order is
# held below as well.
test order_nfet_fs_ss {nfet_01v8_lvt V_GS at fs_cold below ss_cold's} -body {
    puts [format "nfet_01v8_lvt V_GS fs_cold %.4f V, ss_cold %.4f V" [vgs fs_cold nfet_01v8_lvt] [vgs ss_cold nfet_01v8_lvt]]
    expr {[vgs fs_cold nfet_01v8_lvt] < [vgs ss_cold nfet_01v8_lvt]}
} -result 1

test order_pfet_fs_ff {pfet_01v8_lvt |V_GS| at fs_cold above ff_cold's} -body {
    puts [format "pfet_01v8_lvt |V_GS| fs_cold %.4f V, ff_cold %.4f V" [vgs fs_cold pfet_01v8_lvt] [vgs ff_cold pfet_01v8_lvt]]
    expr {[vgs fs_cold pfet_01v8_lvt] > [vgs ff_cold pfet_01v8_lvt]}
} -result 1

# The kit's fs section gives nfet_01v8_lvt 27 mV more threshold and
# pfet_01v8_lvt a threshold 155 mV nearer zero, so fs is the slow NMOS and
# fast PMOS crossing and sf the other
test order_kit_nfet {nfet_01v8_lvt V_GS: sf_cold below ss_cold, fs_cold above sf_cold} -body {
    list [expr {[vgs sf_cold nfet_01v8_lvt] < [vgs ss_cold nfet_01v8_lvt]}] \
        [expr {[vgs fs_cold nfet_01v8_lvt] > [vgs sf_cold nfet_01v8_lvt]}]
} -result {1 1}

test order_kit_pfet {pfet_01v8_lvt |V_GS|: sf_cold above ff_cold, fs_cold below sf_cold} -body {
    puts [format "pfet_01v8_lvt |V_GS| sf_cold %.4f V, fs_cold %.4f V" [vgs sf_cold pfet_01v8_lvt] [vgs fs_cold pfet_01v8_lvt]]
    list [expr {[vgs sf_cold pfet_01v8_lvt] > [vgs ff_cold pfet_01v8_lvt]}] \
        [expr {[vgs fs_cold pfet_01v8_lvt] < [vgs sf_cold pfet_01v8_lvt]}]
} -result {1 1}

# outside the reduced grid, where the same look-up at a corner is inside
foreach {name arguments message} {
    vsb {0.5 0.6 0.9} {VSB = 0.9 V is outside the table (0 to 0.8 V), which holds the reduced grid of a crossing}
    long {2 0.6 0.2} {L = 2 um is outside the table (0.25 to 1 um), which holds the reduced grid of a crossing}
    short {0.15 0.6 0.2} {L = 0.15 um is outside the table (0.25 to 1 um), which holds the reduced grid of a crossing}
} {
    test outside_$name "a look-up at sf_cold outside its reduced grid: $name" -body {
        list [catch {sizer::lookup ss_cold nfet_01v8_lvt vgs {*}$arguments gm_id 12}] \
            [catch {sizer::lookup sf_cold nfet_01v8_lvt vgs {*}$arguments gm_id 12} message] $message
    } -result [list 0 1 $message]
}

test outside_pfet_length {a pfet look-up at fs_cold above the reduced lengths} -body {
    sizer::lookup fs_cold pfet_01v8_lvt vgs 1.5 0.6 0 gm_id 12
} -returnCodes error -result {L = 1.5 um is outside the table (0.35 to 1 um), which holds the reduced grid of a crossing}

test outside_junction {a junction term at fs_cold outside its reduced grid} -body {
    sizer::lookup fs_cold nfet_03v3_nvt cjs_area 0.6 0.6 0.8 gm_id 12
} -returnCodes error -result {VSB = 0.8 V is outside the table (0 to 0.4 V), which holds the reduced grid of a crossing}

test unknown_corner {a crossing that the crossings file does not have} -body {
    sizer::lookup sf_hot nfet_01v8_lvt vgs 0.5 0.6 0.2 gm_id 12
} -returnCodes error -match glob -result {unknown corner 'sf_hot' (corners in *: tt, ss_hot, ff_cold, ss_cold; crossings in *: sf_cold, fs_cold)}

# A second simulation at fs_cold, in a deck of its own that loads the whole
# fs section, with each device drawn as one finger by the xschem symbol's
# expressions and biased from a source at 0.3 V (nfet) or 1.2 V (pfet). ID
# comes from the .op and gm from VGS moved by 1 mV either way. ID/W and gm/ID
# must agree with the table within 2%.
set second {
    nfet_01v8_lvt {length 0.5 vds 0.6 vsb 0.2}
    pfet_01v8_lvt {length 0.5 vds 0.6 vsb 0.2}
    nfet_03v3_nvt {length 0.6 vds 0.6 vsb 0.2}
}
set simulated {}

proc simulate {corner} {
    global second work
    set finger [sizer::tables::finger_width]
    set corner [lindex [sizer::tables::corner_or_crossing $corner $sizer::tables::limits $sizer::tables::crossings] 0]
    set name [dict get $corner name]
    set lines [list "* crossing $name against its tables" \
        ".lib \"[sizer::tables::model_library]\" [dict get $corner process]" ".temp [dict get $corner temp]"]
    set control [list .control op]
    set number 0
    dict for {device point} $second {
        incr number
        dict with point {}
        if {[dict get [sizer::tables::device $device] type] eq "n"} {
            lassign {0.3 1} source sign
        } else {
            lassign {1.2 -1} source sign
        }
        set gate [expr {$source + $sign * [sizer::lookup $name $device vgs $length $vds $vsb gm_id 12]}]
        lappend lines \
            "VG$number g$number 0 $gate" \
            "VD$number d$number 0 [expr {$source + $sign * $vds}]" \
            "VS$number s$number 0 $source" \
            "VB$number b$number 0 [expr {$source - $sign * $vsb}]" \
            "x$number d$number g$number s$number b$number sky130_fd_pr__$device L=$length [schematic_geometry $device $finger 1]"
        lappend control "print i(vd$number) >> printed.txt"
        foreach {step label} {0.001 up -0.001 down} {
            lappend control "alter VG$number dc=[expr {$gate + $sign * $step}]" op \
                "let d${number}_$label = i(vd$number)" "print d${number}_$label >> printed.txt"
        }
        lappend control "alter VG$number dc=$gate"
    }
    lappend lines {*}$control .endc .end

    set folder [file join $work second $name]
    set deck [write [file join $work second $name.spice] [join $lines \n]\n]
    sizer::tables::check_mode [sizer::spice::run $folder $deck] $deck
    set path [file join $folder printed.txt]
    if {![file isfile $path]} {
        error "ngspice wrote no $path"
    }
    set handle [open $path r]
    set printed {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set printed $key $value
        }
    }
    close $handle

    set results {}
    set number 0
    dict for {device point} $second {
        incr number
        foreach key [list i(vd$number) d${number}_up d${number}_down] {
            if {![dict exists $printed $key] || ![sizer::finite [dict get $printed $key]]} {
                error "ngspice printed no $key for $device"
            }
        }
        set current [expr {abs([dict get $printed i(vd$number)])}]
        set gm [expr {abs([dict get $printed d${number}_up] - [dict get $printed d${number}_down]) / 0.002}]
        dict set results $device [dict create id_w [expr {$current / $finger}] gm_id [expr {$gm / $current}]]
    }
    return $results
}

proc agrees {corner device quantity} {
    global second simulated
    if {![dict exists $simulated $corner]} {
        dict set simulated $corner [simulate $corner]
    }
    set expected [dict get $simulated $corner $device $quantity]
    dict with second $device {}
    set value [sizer::lookup $corner $device $quantity $length $vds $vsb gm_id 12]
    set error [expr {$value / $expected - 1.0}]
    puts [format "%-8s %-14s %-6s table %-11.5g simulation %-11.5g %+.2f%%" \
        $corner $device $quantity $value $expected [expr {100 * $error}]]
    expr {abs($error) <= 0.02}
}

foreach device [dict keys $second] {
    foreach quantity {id_w gm_id} {
        test second_fs_cold_${device}_$quantity "$device at fs_cold: $quantity within 2% of a deck of its own" -body {
            agrees fs_cold $device $quantity
        } -result 1
    }
}

cleanupTests
