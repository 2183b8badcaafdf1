package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer
set cases [file join $root tests cases tables]
set work [file join $root build tests sizer_tables]
file delete -force $work
file mkdir $work

set sizer::tables::limits [file join $cases limits.toml]
set sizer::tables::crossings [file join $cases crossings.toml]
set sizer::tables::directory $cases

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# runs the sizer front end and returns its exit status and output
proc sizer {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# The hand table with one edit, as corner 'garbled'; returns the look-up's error
proc garbled {edit} {
    global cases work
    set handle [open [file join $cases hand nfet_01v8_lvt.tsv] r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [lreplace $lines 1 1 "# corner\tgarbled"]
    set lines [apply [list lines $edit] $lines]
    write [file join $work tables garbled nfet_01v8_lvt.tsv] [join $lines \n]\n

    set sizer::tables::directory [file join $work tables]
    set sizer::tables::loaded {}
    try {
        catch {sizer::lookup garbled nfet_01v8_lvt cgg_w 0.5 0.2 0 vgs 0.41} message
    } finally {
        set sizer::tables::directory $cases
    }
    return $message
}

# Hand calculation on the table in tests/cases/tables/hand. Its block at grid
# indices (il, ids, isb) holds gm/ID {18 20 15 10} + o and Cgg/W
# {1.0 1.2 1.4 1.6} fF/um + c, with o = il + ids/2 + isb/4 and
# c = (10 il + 2 ids + isb)/100 fF/um.
# At L = 0.6, VDS = 0.25 and VSB = 0.05 the weights of the upper grid points
# are 0.2, 0.25 and 0.25, so the weighted o is 0.3875 and c is 0.0275.
# gm/ID = 13 falls between the third and fourth VGS at a fraction of
# (2 + o)/5 in every block, so Cgg/W = 1.4 + 0.2 (2 + 0.3875)/5 + 0.0275
# = 1.523 fF/um and VGS = 0.42 + 0.01 (2.3875/5) = 0.424775 V.
test hand_by_gm_id {Cgg/W at gm/ID = 13 between grid points} -body {
    near [sizer::lookup hand nfet_01v8_lvt cgg_w 0.6 0.25 0.05 gm_id 13] 1.523e-15
} -result 1

test hand_vgs_by_gm_id {VGS at gm/ID = 13 between grid points} -body {
    near [sizer::lookup hand nfet_01v8_lvt vgs 0.6 0.25 0.05 gm_id 13] 0.424775
} -result 1

# halfway between the second and third VGS, 1.3 fF/um + c
test hand_by_vgs {Cgg/W at VGS = 0.415 V between grid points} -body {
    near [sizer::lookup hand nfet_01v8_lvt cgg_w 0.6 0.25 0.05 vgs 0.415] 1.3275e-15
} -result 1

# The junction terms of the header depend on VDB = VDS + VSB (the drain's)
# and VSB (the source's) alone. At VDS = 0.25 and VSB = 0.05, VDB is 0.3,
# halfway between 0.2 and 0.4, so the drain's area term is 0.95 fF/um2 and
# its gate term 0.065 fF/um, and the source's area term is 1.1 - 0.25 x 0.1
# = 1.075 fF/um2. At VDS = 0.4 and VSB = 0.2 they are the last values.
test hand_junction {junction terms between grid points} -body {
    list [near [sizer::lookup hand nfet_01v8_lvt cjd_area 0.6 0.25 0.05 gm_id 13] 0.95e-15] \
        [near [sizer::lookup hand nfet_01v8_lvt cjd_gate 0.6 0.25 0.05 gm_id 13] 6.5e-17] \
        [near [sizer::lookup hand nfet_01v8_lvt cjs_area 0.6 0.25 0.05 gm_id 13] 1.075e-15] \
        [near [sizer::lookup hand nfet_01v8_lvt cjd_area 1 0.4 0.2 vgs 0.43] 0.8e-15] \
        [near [sizer::lookup hand nfet_01v8_lvt cjs_gate 1 0.4 0.2 vgs 0.43] 1e-16]
} -result {1 1 1 1 1}

test hand_junction_outside {a junction term outside the grid} -body {
    sizer::lookup hand nfet_01v8_lvt cjd_area 0.6 0.5 0.05 gm_id 13
} -returnCodes error -result {VDS = 0.5 V is outside the table (0.2 to 0.4 V)}

test hand_last_point {the last grid point needs no neighbour} -body {
    near [sizer::lookup hand nfet_01v8_lvt cgg_w 1 0.4 0.2 vgs 0.43] 1.73e-15
} -result 1

# gm/ID = 19 is crossed twice in the first block, rising from 18 to 20 and
# falling from 20 to 15; only the falling branch counts
test hand_branch {gm/ID is searched above its peak only} -body {
    near [sizer::lookup hand nfet_01v8_lvt vgs 0.5 0.2 0 gm_id 19] 0.412
} -result 1

test hand_grid_value {a gm/ID on a grid point gives that row} -body {
    near [sizer::lookup hand nfet_01v8_lvt id_w 0.5 0.2 0 gm_id 15] 4e-7
} -result 1

# points outside the grid
foreach {name arguments message} {
    l_low {cgg_w 0.4 0.2 0 vgs 0.41} {L = 0.4 um is outside the table (0.5 to 1 um)}
    l_high {cgg_w 1.2 0.2 0 vgs 0.41} {L = 1.2 um is outside the table (0.5 to 1 um)}
    vds_low {cgg_w 0.5 0.1 0 vgs 0.41} {VDS = 0.1 V is outside the table (0.2 to 0.4 V)}
    vds_high {cgg_w 0.5 0.5 0 vgs 0.41} {VDS = 0.5 V is outside the table (0.2 to 0.4 V)}
    vsb_low {cgg_w 0.5 0.2 -0.1 vgs 0.41} {VSB = -0.1 V is outside the table (0 to 0.2 V)}
    vsb_high {cgg_w 0.5 0.2 0.3 vgs 0.41} {VSB = 0.3 V is outside the table (0 to 0.2 V)}
    vgs_low {cgg_w 0.5 0.2 0 vgs 0.39} {VGS = 0.39 V is outside the table (0.4 to 0.43 V)}
    vgs_high {cgg_w 0.5 0.2 0 vgs 0.44} {VGS = 0.44 V is outside the table (0.4 to 0.43 V)}
    gm_id_high {cgg_w 0.5 0.2 0 gm_id 20.5} {gm/ID = 20.5 1/V is above the largest in the table, 20 1/V at L = 0.5 um, VDS = 0.2 V, VSB = 0 V}
    gm_id_low {cgg_w 0.5 0.2 0 gm_id 9} {gm/ID = 9 1/V is below the least in the table, 10 1/V at L = 0.5 um, VDS = 0.2 V, VSB = 0 V}
} {
    test outside_$name "a point outside the grid: $name" -body {
        sizer::lookup hand nfet_01v8_lvt {*}$arguments
    } -returnCodes error -result $message
}

# requests that name nothing in the tables
test unknown_device {a device that the kit does not have} -body {
    sizer::lookup hand nokit cgg_w 0.5 0.2 0 vgs 0.41
} -returnCodes error -result {unknown device 'nokit' (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt)}

test unknown_corner {a corner that neither the limits file nor the crossings have} -body {
    sizer::lookup ss_cold nfet_01v8_lvt cgg_w 0.5 0.2 0 vgs 0.41
} -returnCodes error -match glob -result {unknown corner 'ss_cold' (corners in */limits.toml: hand, garbled, missing; crossings in */crossings.toml: hand_crossing, bare_crossing)}

test missing_table {a corner whose table was never built} -body {
    sizer::lookup missing nfet_01v8_lvt cgg_w 0.5 0.2 0 vgs 0.41
} -returnCodes error -match glob -result {no table of nfet_01v8_lvt at corner missing (*/missing/nfet_01v8_lvt.tsv), 'sizer tables' builds it}

test unknown_quantity {a quantity that the tables do not hold} -body {
    sizer::lookup hand nfet_01v8_lvt cox 0.5 0.2 0 vgs 0.41
} -returnCodes error -match glob -result {unknown quantity 'cox' (known: id_w, gm_id, *, vgs)}

test unknown_by {a look-up by something other than gm/ID or VGS} -body {
    sizer::lookup hand nfet_01v8_lvt cgg_w 0.5 0.2 0 id_w 1e-6
} -returnCodes error -result {look-up by 'id_w' is not possible, only by gm_id or vgs}

test not_a_number {an argument that is not a number} -body {
    sizer::lookup hand nfet_01v8_lvt cgg_w 0.5 0.2V 0 vgs 0.41
} -returnCodes error -result {VDS = '0.2V' is not a number}

# garbled tables, each made from the hand table by one edit
test garbled_letter {a value that is not a number} -body {
    garbled {lreplace $lines 19 19 [string map {1.4e-15 1.4e-l5} [lindex $lines 19]]}
} -match glob -result {*nfet_01v8_lvt.tsv:20: cgg_w is '1.4e-l5', not a finite number}

test garbled_infinite {a value that is infinite} -body {
    garbled {lreplace $lines 20 20 [string map {3e+09 Inf} [lindex $lines 20]]}
} -match glob -result {*nfet_01v8_lvt.tsv:21: ft is 'Inf', not a finite number}

test garbled_column {a column missing from the header and from every row} -body {
    garbled {lmap line $lines {expr {[string match #* $line] ? $line : [regsub {\t[^\t]+$} $line {}]}}}
} -match glob -result {*nfet_01v8_lvt.tsv:17: the columns are wrong (missing csb_w; expected in the order l vds *)}

test garbled_field {a row with one field fewer} -body {
    garbled {lreplace $lines 22 22 [regsub {\t[^\t]+$} [lindex $lines 22] {}]}
} -match glob -result {*nfet_01v8_lvt.tsv:23: 16 fields, expected 17}

test garbled_short {the last row missing} -body {
    garbled {lrange $lines 0 end-1}
} -match glob -result {*nfet_01v8_lvt.tsv: 31 rows, the grid needs 32}

test garbled_order {two rows swapped} -body {
    garbled {lreplace $lines 18 19 [lindex $lines 19] [lindex $lines 18]}
} -match glob -result {*nfet_01v8_lvt.tsv:19: expected the row at L = 0.5, VDS = 0.2, VSB = 0, VGS = 0.41}

test garbled_device {a header naming another device} -body {
    garbled {lreplace $lines 2 2 "# device\tpfet_01v8_lvt"}
} -match glob -result {*nfet_01v8_lvt.tsv:3: the header is for pfet_01v8_lvt at corner garbled, not nfet_01v8_lvt at corner garbled}

test garbled_axis {an axis that does not rise} -body {
    garbled {lreplace $lines 7 7 "# vgs\t0.4 0.42 0.41 0.43"}
} -match glob -result {*nfet_01v8_lvt.tsv:8: the vgs axis '0.4 0.42 0.41 0.43' is not a rising list of finite numbers}

# string is double takes nan and inf, and nan compares false with everything
test garbled_axis_nan {an axis that ends in nan} -body {
    garbled {lreplace $lines 7 7 "# vgs\t0.4 0.41 0.42 nan"}
} -match glob -result {*nfet_01v8_lvt.tsv:8: the vgs axis '0.4 0.41 0.42 nan' is not a rising list of finite numbers}

test garbled_axis_inf {an axis that ends in inf} -body {
    garbled {lreplace $lines 5 5 "# vds\t0.2 inf"}
} -match glob -result {*nfet_01v8_lvt.tsv:6: the vds axis '0.2 inf' is not a rising list of finite numbers}

test garbled_header {a header without its vsb line} -body {
    garbled {lreplace $lines 6 6}
} -match glob -result {*nfet_01v8_lvt.tsv:15: the header ends without a 'vsb' line}

# the second l line would take over and the rows would fail against it
test garbled_key_twice {a header key given twice} -body {
    garbled {linsert $lines 8 "# l\t0.5 2"}
} -match glob -result {*nfet_01v8_lvt.tsv:9: the header gives 'l' again, after line 5}

test garbled_no_polarity {a header without its polarity line} -body {
    garbled {lreplace $lines 3 3}
} -match glob -result {*nfet_01v8_lvt.tsv:15: the header ends without a 'polarity' line}

test garbled_polarity {an nfet table that says pfet} -body {
    garbled {lreplace $lines 3 3 "# polarity\tpfet, every voltage and current is a magnitude"}
} -match glob -result {*nfet_01v8_lvt.tsv:4: the polarity is 'pfet, every voltage and current is a magnitude', but nfet_01v8_lvt wants nfet}

test garbled_polarity_word {a polarity that is neither nfet nor pfet} -body {
    garbled {lreplace $lines 3 3 "# polarity\tnmos"}
} -match glob -result {*nfet_01v8_lvt.tsv:4: the polarity is 'nmos', but nfet_01v8_lvt wants nfet}

test garbled_junction_missing {a header without the source's gate term} -body {
    garbled {lreplace $lines 14 14}
} -match glob -result {*nfet_01v8_lvt.tsv:15: the header ends without a 'cjs_gate' line}

test garbled_junction_count {a drain term with one value fewer than the vdb axis} -body {
    garbled {lreplace $lines 10 10 "# cjd_perimeter\t3e-17 3e-17"}
} -match glob -result {*nfet_01v8_lvt.tsv:11: cjd_perimeter has 2 values, the vdb axis 3}

test garbled_junction_value {a source term that is not a number} -body {
    garbled {lreplace $lines 12 12 "# cjs_area\t1.1e-15 1e-l5"}
} -match glob -result {*nfet_01v8_lvt.tsv:13: cjs_area holds '1e-l5', not a finite positive number}

test garbled_junction_negative {an area term below zero} -body {
    garbled {lreplace $lines 9 9 "# cjd_area\t1e-15 -9e-16 8e-16"}
} -match glob -result {*nfet_01v8_lvt.tsv:10: cjd_area holds '-9e-16', not a finite positive number}

test garbled_junction_axis {a vdb axis that stops short of VDS + VSB} -body {
    garbled {lreplace $lines 8 8 "# vdb\t0.2 0.4 0.5"}
} -match glob -result {*nfet_01v8_lvt.tsv:9: the vdb axis does not reach from the least VDS to the greatest VDS + VSB (0.6 V)}

test garbled_header_line {a header line that is not a key and a value} -body {
    garbled {linsert $lines 1 "# made on a good day"}
} -match glob -result {*nfet_01v8_lvt.tsv:2: cannot read the header line '# made on a good day'}

test garbled_crossing_grid {a corner's table that holds a crossing's grid} -body {
    garbled {linsert $lines 4 "# grid\tcrossing, reduced"}
} -match glob -result {*nfet_01v8_lvt.tsv:5: the table has the crossing grid, but garbled wants the full grid}

# The hand table at a crossing of tests/cases/tables/crossings.toml, with its
# grid line after the polarity and one edit; returns the look-up
proc at_crossing {corner edit arguments} {
    global cases work
    set handle [open [file join $cases hand nfet_01v8_lvt.tsv] r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [lreplace $lines 1 1 "# corner\t$corner"]
    set lines [linsert $lines 4 "# grid\tcrossing, reduced to L from 0.5 to 1 um and VSB from 0 to 0.2 V"]
    set lines [apply [list lines $edit] $lines]
    write [file join $work tables $corner nfet_01v8_lvt.tsv] [join $lines \n]\n

    set sizer::tables::directory [file join $work tables]
    set sizer::tables::loaded {}
    try {
        sizer::lookup $corner nfet_01v8_lvt {*}$arguments
    } finally {
        set sizer::tables::directory $cases
    }
}

test crossing_inside {a crossing's table gives what the corner's gives inside its grid} -body {
    near [at_crossing hand_crossing {set lines} {cgg_w 0.6 0.25 0.05 gm_id 13}] 1.523e-15
} -result 1

foreach {name arguments message} {
    l {cgg_w 1.2 0.2 0 vgs 0.41} {L = 1.2 um is outside the table (0.5 to 1 um), which holds the reduced grid of a crossing}
    vsb {cgg_w 0.5 0.2 0.3 vgs 0.41} {VSB = 0.3 V is outside the table (0 to 0.2 V), which holds the reduced grid of a crossing}
    junction {cjs_area 0.5 0.2 0.3 vgs 0.41} {VSB = 0.3 V is outside the table (0 to 0.2 V), which holds the reduced grid of a crossing}
} {
    test crossing_outside_$name "a point outside a crossing's reduced grid: $name" -body {
        at_crossing hand_crossing {set lines} $arguments
    } -returnCodes error -result $message
}

test crossing_no_grid {a crossing's table without its grid line} -body {
    at_crossing bare_crossing {lreplace $lines 4 4} {cgg_w 0.5 0.2 0 vgs 0.41}
} -returnCodes error -match glob -result {*bare_crossing/nfet_01v8_lvt.tsv:16: the table has the full grid, but bare_crossing wants the crossing grid}

test crossing_grid_garbled {a grid line that is neither full nor crossing} -body {
    at_crossing hand_crossing {lreplace $lines 4 4 "# grid\treduced"} {cgg_w 0.5 0.2 0 vgs 0.41}
} -returnCodes error -match glob -result {*hand_crossing/nfet_01v8_lvt.tsv:5: the grid is 'reduced', neither full nor crossing}

test crossing_takes_corner_name {a crossing with the name of a corner stops every look-up} -body {
    write [file join $work clash.toml] "\[\[corner\]\]\nname = \"hand\"\nprocess = \"tt\"\nvdd = 1.3\ntemp = -40\n"
    set sizer::tables::crossings [file join $work clash.toml]
    try {
        sizer::lookup hand nfet_01v8_lvt cgg_w 0.5 0.2 0 vgs 0.41
    } finally {
        set sizer::tables::crossings [file join $cases crossings.toml]
    }
} -returnCodes error -match glob -result {*clash.toml: crossing 'hand' has the name of a corner of */limits.toml}

test crossings_file_missing {a crossings file that is not there} -body {
    set sizer::tables::crossings [file join $work none.toml]
    try {
        sizer::lookup hand nfet_01v8_lvt cgg_w 0.5 0.2 0 vgs 0.41
    } finally {
        set sizer::tables::crossings [file join $cases crossings.toml]
    }
} -returnCodes error -match glob -result {no crossings file */none.toml}

# picking the greatest and the least, with unequal values in both orders
foreach {name values which expected} {
    greatest_middle {1 3 2} greatest 1
    greatest_middle_reversed {2 3 1} greatest 1
    greatest_last {1 2 3} greatest 2
    greatest_first {3 2 1} greatest 0
    least_middle {3 1 2} least 1
    least_middle_reversed {2 1 3} least 1
    least_last {3 2 1} least 2
    least_first {1 2 3} least 0
    greatest_equal {1 3 3} greatest 1
} {
    test extreme_$name "the $which of $values" -body {
        sizer::tables::extreme $values $which
    } -result $expected
}

test extreme_unknown {neither greatest nor least} -body {
    sizer::tables::extreme {1 2} largest
} -returnCodes error -result {extreme wants greatest or least, not 'largest'}

# the limits file
test limits_corners {the corners of the locked limits file} -body {
    lmap corner [sizer::tables::corners [file join $root signoff mdac4.limits.toml]] {
        dict with corner {}
        list $name $process $vdd $temp
    }
} -result {{tt tt 1.4 27} {ss_hot ss 1.3 85} {ff_cold ff 1.5 -40} {ss_cold ss 1.3 -40}}

test limits_garbled {a line without '=' stops the reader} -body {
    sizer::tables::corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:12: cannot read 'vdd 1.3'}

foreach {name text message} {
    no_process "\[\[corner\]\]\nname = \"tt\"\nvdd = 1.4\ntemp = 27\n"
        {*: a corner has no 'process' (name tt vdd 1.4 temp 27)}
    twice "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.4\ntemp = 27\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"ss\"\nvdd = 1.3\ntemp = 85\n"
        {*: corner 'tt' is given twice}
    path_name "\[\[corner\]\]\nname = \"tt/x\"\nprocess = \"tt\"\nvdd = 1.4\ntemp = 27\n"
        {*: corner name 'tt/x' is not a plain word}
    text_temp "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.4\ntemp = \"hot\"\n"
        {*: corner 'tt' has temp = 'hot', not a number}
    nan_temp "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.4\ntemp = \"nan\"\n"
        {*: corner 'tt' has temp = 'nan', not a number}
    inf_vdd "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"inf\"\ntemp = 27\n"
        {*: corner 'tt' has vdd = 'inf', not a number}
    no_corner "kind = \"analog\"\n"
        {* has no \[\[corner\]\] table}
    key_twice "\[\[corner\]\]\nname = \"tt\"\nname = \"ss\"\n"
        {*:3: key 'name' is given twice}
    open_string "\[\[corner\]\]\nname = \"tt\n"
        {*:2: unterminated string in 'name = "tt'}
    bad_number "\[\[corner\]\]\nvdd = 1.4.1\n"
        {*:2: cannot read the value '1.4.1'}
    trailing "\[\[corner\]\]\nvdd = 1.4 V\n"
        {*:2: unexpected 'V' after the value of 'vdd'}
    open_table "\[\[corner\]\]\nat = \{vdd = 1.3\n"
        {*:2: expected ',' or '\}' in an inline table, got ''}
} {
    test limits_$name "a limits file that fails: $name" -body {
        write [file join $work $name.toml] $text
        sizer::tables::corners [file join $work $name.toml]
    } -returnCodes error -match glob -result $message
}

test toml_values {strings, numbers, booleans, arrays and inline tables} -body {
    sizer::toml::parse "a = \"x # y\" # note\nb = -40\nc = \[1, 2.5e3\]\nd = {e = true, f = 'g'}\n\[t\]\nh = 0\n"
} -result {a {x # y} b -40 c {1 2.5e3} d {e true f g} t {h 0}}

# the finger width of the stage file
test finger_width_mdac4 {the tables are swept at the mdac4 stage's finger width} -body {
    sizer::tables::finger_width
} -result 5

test finger_width_other_stage {the finger width follows the stage file} -body {
    set saved $sizer::tables::stage
    set sizer::tables::stage [file join $root tests cases synthetic_stage.tcl]
    try {
        sizer::tables::finger_width
    } finally {
        set sizer::tables::stage $saved
    }
} -result 4

test finger_width_no_stage {a stage file that is not there} -body {
    set saved $sizer::tables::stage
    set sizer::tables::stage [file join $work none.tcl]
    try {
        sizer::tables::finger_width
    } finally {
        set sizer::tables::stage $saved
    }
} -returnCodes error -match glob -result {cannot read the finger width: stage file */none.tcl cannot be read}

# the decks: a new corner needs no code. At a 4 um finger the junctions are
# 4 x 0.29 = 1.16 um2 and 2 (4 + 0.29) = 8.58 um, nrd and nrs 0.29/4 squares.
test deck_fourth_corner {the fourth corner of the timing file gets its own section and temperature} -body {
    set corner [sizer::tables::corner sf_cold [file join $cases four_corners.toml]]
    set deck [sizer::tables::deck $corner nfet_01v8_lvt [sizer::tables::model_library] 4]
    list \
        [regexp {\n\.include "[^"]*/continuous/parameters_fet_sf\.spice"\n} $deck] \
        [regexp {corners/} $deck] \
        [regexp {\n\.temp -40\n} $deck] \
        [regexp -all -line {^x\d+ d g 0 b sky130_fd_pr__nfet_01v8_lvt l=[0-9.]+ w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725$} $deck] \
        [regexp {\ndc VG -0.2 1.5 0.01 VD 0.05 1.5 0.05\n} $deck] \
        [regexp -all -line {^alter VB dc=-?[0-9.]+$} $deck]
} -result {1 0 1 17 1 6}

test deck_pfet {the pfet is swept from a gate 0.4 V above its source, with a negative drain and a positive bulk} -body {
    set deck [sizer::tables::deck [sizer::tables::corner tt [file join $cases four_corners.toml]] \
        pfet_01v8_lvt [sizer::tables::model_library] 5]
    list [regexp {\ndc VG 0.4 -1.5 -0.01 VD -0.05 -1.5 -0.05\n} $deck] [regexp {\nalter VB dc=0.8\n} $deck]
} -result {1 1}

test deck_native {the native is swept from a negative VGS up to L = 0.9 um} -body {
    set deck [sizer::tables::deck [sizer::tables::corner tt [file join $cases four_corners.toml]] \
        nfet_03v3_nvt [sizer::tables::model_library] 5]
    list [regexp {\ndc VG -0.8 1.5 0.01 } $deck] [regexp -all -line {^x\d+ .* l=0.9 } $deck] \
        [regexp -all {l=1 } $deck]
} -result {1 1 0}

# A crossing's deck sweeps the crossing grid: 13 lengths of nfet_01v8_lvt
# up to 1 um and VSB at 0, 0.2 and 0.4 V, with VGS and VDS as at a corner.
# Its junction fingers stay at the device's longest L.
test deck_crossing {a crossing's decks sweep its reduced grid} -body {
    set corner [lindex [sizer::tables::crossings [file join $root sizer crossings.toml] \
        [file join $root signoff mdac4.limits.toml]] 1]
    set library [sizer::tables::model_library]
    set deck [sizer::tables::deck $corner nfet_01v8_lvt $library 5 crossing]
    set junctions [sizer::tables::junction_deck $corner nfet_01v8_lvt $library 5 crossing]
    list [dict get $corner name] \
        [regexp {\n\.include "[^"]*/continuous/parameters_fet_fs\.spice"\n} $deck] \
        [regexp {\n\.temp -40\n} $deck] \
        [lmap {- length} [regexp -all -inline -line {^x\d+ d g 0 b \S+ l=(\S+) } $deck] {set length}] \
        [regexp {\ndc VG -0.2 1.5 0.01 VD 0.05 1.5 0.05\n} $deck] \
        [regexp -all -inline -line {^alter VB dc=\S+$} $deck] \
        [regexp -all -line {^xjunction\d .* l=4 } $junctions] [regexp -all -line {^alter VB } $junctions]
} -result {fs_cold 1 1 {0.25 0.28 0.35 0.4 0.5 0.6 0.8 1} 1 {{alter VB dc=0} {alter VB dc=-0.2} {alter VB dc=-0.4} {alter VB dc=-0.6} {alter VB dc=-0.8}} 3 5}

# Each crossing length list is a run of the full one and its VSB a start
# of the full axis, so a look-up inside them interpolates between the same
# points as at a corner
foreach device [sizer::tables::device_names] {
    test crossing_grid_$device "the crossing grid of $device is a run of the full grid" -body {
        set full [sizer::tables::grid $device]
        set crossing [sizer::tables::grid $device crossing]
        set result {}
        foreach axis {l vsb vds vgs} {
            set first [lsearch -exact [dict get $full $axis] [lindex [dict get $crossing $axis] 0]]
            set run [lrange [dict get $full $axis] $first [expr {$first + [llength [dict get $crossing $axis]] - 1}]]
            lappend result [expr {$first >= 0 && $run eq [dict get $crossing $axis]}]
        }
        lappend result [expr {[llength [dict get $crossing l]] < [llength [dict get $full l]]
            || [llength [dict get $crossing vsb]] < [llength [dict get $full vsb]]}]
    } -result {1 1 1 1 1}
}

test grid_unknown {a grid that is neither full nor crossing} -body {
    sizer::tables::grid nfet_01v8_lvt reduced
} -returnCodes error -result {unknown grid 'reduced', neither full nor crossing}

# The junction fingers at a 4 um finger: the swept finger's junctions, the
# same without the area and without the area at twice the perimeter, at
# the longest L with the gate 0.5 V below the source, in a deck of their
# own that sweeps VDS at every VSB and saves capbd and capbs
test junction_deck_fingers {three junction fingers at the longest L, turned off} -body {
    set deck [sizer::tables::junction_deck [sizer::tables::corner tt [file join $cases four_corners.toml]] \
        nfet_01v8_lvt [sizer::tables::model_library] 4]
    list [regexp -line {^VJ j 0 -0.5$} $deck] [regexp -all -inline -line {^xjunction\d .*$} $deck] \
        [regexp -all {@m\.xjunction\d\.msky130_fd_pr__nfet_01v8_lvt\[capb[ds]\]} [lindex [regexp -inline -line {^save .*$} $deck] 0]] \
        [regexp -all -line {^dc VD 0.05 1.5 0.05$} $deck] [regexp -all -line {^write junction\d.raw } $deck]
} -result {1 {{xjunction1 d j 0 b sky130_fd_pr__nfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725} {xjunction2 d j 0 b sky130_fd_pr__nfet_01v8_lvt l=4 w=4 nf=1 ad=0 as=0 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725} {xjunction3 d j 0 b sky130_fd_pr__nfet_01v8_lvt l=4 w=4 nf=1 ad=0 as=0 pd=17.16 ps=17.16 nrd=0.0725 nrs=0.0725}} 6 6 6}

test junction_deck_pfet {the pfet's junction fingers: gate above the source, negative drain, positive bulk} -body {
    set deck [sizer::tables::junction_deck [sizer::tables::corner tt [file join $cases four_corners.toml]] \
        pfet_01v8_lvt [sizer::tables::model_library] 5]
    list [regexp -line {^VJ j 0 0.5$} $deck] [regexp -line {^dc VD -0.05 -1.5 -0.05$} $deck] \
        [regexp -line {^alter VB dc=1$} $deck]
} -result {1 1 1}

# Junction terms from the three fingers, on a made-up junction raw file of
# two points at a 5 um finger, VDS 0.2 and 0.4 V and VSB 0.2 V. A junction
# of cj_area 1 fF/um2, cj_perimeter 0.03 fF/um and cj_gate 0.07 fF/um gives
# 1.45 + 0.3174 + 0.35 = 2.1174 fF on the swept finger, 0.6674 fF without
# the area and 0.9848 fF at twice the perimeter. That is the drain at
# VDB 0.4 V, and the drain at 0.6 V has twice those terms. The source has
# 1.1, 0.03 and 0.12 at both points, so 2.5124 fF, 0.9174 fF and 1.2348 fF.
proc junction_raw {values} {
    set index [dict create v(d) 0 v(b) 1]
    set position 2
    foreach finger {1 2 3} {
        foreach reading {capbd capbs} {
            dict set index "@m.xjunction$finger.msky130_fd_pr__nfet_01v8_lvt\[$reading\]" $position
            incr position
        }
    }
    dict create points 2 count 8 index $index values $values
}
set junction_grid {l {0.5} vds {0.2 0.4} vsb {0 0.2} vgs {0.4}}
set junction_values {
    0.2 -0.2 2.1174e-15 2.5124e-15 0.6674e-15 0.9174e-15 0.9848e-15 1.2348e-15
    0.4 -0.2 4.2348e-15 2.5124e-15 1.3348e-15 0.9174e-15 1.9696e-15 1.2348e-15
}

proc rounded {terms} {
    lmap value $terms {format %.6g $value}
}

proc junction_terms {values} {
    global junction_grid
    sizer::tables::junctions [junction_raw $values] $junction_grid 1 sky130_fd_pr__nfet_01v8_lvt 5 0.2 hand.raw
}

test junction_terms_hand {area, perimeter and gate-edge terms of drain and source} -body {
    set terms [junction_terms $junction_values]
    list [dict keys [dict get $terms drain]] [rounded [dict get $terms drain 0.4]] [rounded [dict get $terms drain 0.6]] \
        [rounded [dict get $terms source]] [format %.6g [sizer::tables::finger_junction [dict get $terms drain 0.4] 5]]
} -result {{0.4 0.6} {1e-15 3e-17 7e-17} {2e-15 6e-17 1.4e-16} {1.1e-15 3e-17 1.2e-16} 2.1174e-15}

# the second point's source must be the first point's, as the source
# junction sits at the same VSB
test junction_terms_source_moves {a source junction that changes at one VSB} -body {
    junction_terms [lreplace $junction_values 11 11 2.6e-15]
} -returnCodes error -result {hand.raw: the source junction at VDS = 0.4, VSB = 0.2 has the terms 1.16041e-15 3e-17 1.2e-16, against 1.1e-15 3e-17 1.2e-16 at the same junction voltage}

# the swept finger's source below the one without its area
test junction_terms_not_positive {a junction whose area term is not positive} -body {
    junction_terms [lreplace $junction_values 3 3 0.9e-15]
} -returnCodes error -result {hand.raw: the source junction at VDS = 0.2, VSB = 0.2 is 9e-16 F with -1.2e-17 F/um2 and 3e-17 F/um, not all positive}

test junction_terms_missing {a raw file without the third junction finger} -body {
    set raw [junction_raw $junction_values]
    dict unset raw index "@m.xjunction3.msky130_fd_pr__nfet_01v8_lvt\[capbs\]"
    sizer::tables::junctions $raw $junction_grid 1 sky130_fd_pr__nfet_01v8_lvt 5 0.2 hand.raw
} -returnCodes error -result {hand.raw has no @m.xjunction3.msky130_fd_pr__nfet_01v8_lvt[capbs]}

test junction_terms_bias {a junction raw file whose bulk is not at the VSB asked for} -body {
    junction_terms [lreplace $junction_values 9 9 -0.4]
} -returnCodes error -result {hand.raw: point 1 is at VD = 0.4, VB = -0.4, the grid wants VDS = 0.4, VSB = 0.2}

test junction_terms_short {a junction raw file with a point fewer than the VDS axis} -body {
    set raw [junction_raw [lrange $junction_values 0 7]]
    dict set raw points 1
    sizer::tables::junctions $raw $junction_grid 1 sky130_fd_pr__nfet_01v8_lvt 5 0.2 hand.raw
} -returnCodes error -result {hand.raw has 1 points, the VDS axis needs 2}

# the header of every device names its polarity, the finger and the mode,
# and holds the junction terms on the vdb and vsb axes, here made up as
# the voltage and the voltage and its index times 1e-17
proc made_up_junction {device} {
    set grid [sizer::tables::grid $device]
    set junction [dict create drain {} source {}]
    foreach vsb [dict get $grid vsb] {
        dict set junction source $vsb [list $vsb 1e-17 [expr {[lsearch [dict get $grid vsb] $vsb] * 1e-17}]]
        foreach vds [dict get $grid vds] {
            set vdb [format %.6g [expr {$vds + $vsb}]]
            dict set junction drain $vdb [list $vdb 1e-17 0]
        }
    }
    return $junction
}

test header_junction {the vdb axis and the junction terms in the header} -body {
    set corner [sizer::tables::corner tt [file join $cases four_corners.toml]]
    set header [sizer::tables::header $corner nfet_01v8_lvt [sizer::tables::model_library] 5 \
        [made_up_junction nfet_01v8_lvt]]
    list [regexp -line {^# vdb\t0.05 0.1 0.15 .* 2.45 2.5$} $header] \
        [llength [lindex [regexp -inline -line {^# vdb\t(.*)$} $header] 1]] \
        [lindex [regexp -inline -line {^# cjd_area\t(\S+ \S+) } $header] 1] \
        [lindex [regexp -inline -line {^# cjs_gate\t(.*)$} $header] 1]
} -result {1 50 {0.05 0.1} {0 1e-17 2e-17 3e-17 4e-17 5e-17}}

test header_lines {polarity, width, nrd and hsa in the header of every device} -body {
    set corner [sizer::tables::corner tt [file join $cases four_corners.toml]]
    lmap device [sizer::tables::device_names] {
        set header [sizer::tables::header $corner $device [sizer::tables::model_library] 5 \
            [made_up_junction $device]]
        list [lindex [regexp -inline -line {^# polarity\t(\w+)} $header] 1] \
            [regexp -line {^# instance\tw=5 nf=1 .* nrd=0.058 nrs=0.058 } $header] \
            [regexp -line {^# width\t5 um,} $header] \
            [regexp -line {^# spiceinit\t.*set ngbehavior=hsa} $header] \
            [regexp -line {^# junction\t.* ad=0 as=0 pd=21.16 ps=21.16 } $header]
    }
} -result {{nfet 1 1 1 1} {pfet 1 1 1 1} {nfet 1 1 1 1}}

test header_crossing {a crossing's header states its reduced grid} -body {
    set corner [sizer::tables::corner tt [file join $cases four_corners.toml]]
    set header [sizer::tables::header $corner pfet_01v8_lvt [sizer::tables::model_library] 5 \
        [made_up_junction pfet_01v8_lvt] crossing]
    list [regexp -inline -line {^# grid\t.*$} $header] [regexp -inline -line {^# vsb\t.*$} $header] \
        [regexp -line {^# grid\t} [sizer::tables::header $corner pfet_01v8_lvt [sizer::tables::model_library] 5 \
            [made_up_junction pfet_01v8_lvt]]]
} -result [list [list "# grid\tcrossing, reduced to L from 0.35 to 1 um and VSB from 0 to 0.8 V for the boosters' check, and a look-up outside them fails"] [list "# vsb\t0 0.2 0.4 0.6 0.8"] 0]

# the mode that ngspice reports for a sweep
foreach {name output result} {
    hsa "Note: Compatibility modes selected: hs a\n\nCircuit: * sweep\n" {0 {}}
    hs "Note: Compatibility modes selected: hs\n" {1 {ngspice ran sweep.spice in compatibility mode 'hs', not hsa}}
    ps "Note: Compatibility modes selected: ps\n" {1 {ngspice ran sweep.spice in compatibility mode 'ps', not hsa}}
    none "Circuit: * sweep\n" {1 {ngspice reported no compatibility mode for sweep.spice, which must run under hsa}}
} {
    test mode_$name "a sweep whose output names the mode: $name" -body {
        list [catch {sizer::tables::check_mode $output sweep.spice} message] $message
    } -result $result
}

test model_section_unknown {a section that the library does not have} -body {
    sizer::tables::model_lines [sizer::tables::model_library] nokit
} -returnCodes error -match glob -result {*sky130.lib.spice has no section 'nokit'}

test model_section_odd_line {a section line that the sweep cannot follow} -body {
    write [file join $work odd.lib.spice] ".lib tt\n.param a=1\n.option scale=1u\n.include continuous/models_fet.spice\n.endl tt\n"
    sizer::tables::model_lines [file join $work odd.lib.spice] tt
} -returnCodes error -match glob -result {section 'tt' of */odd.lib.spice has the line '.option scale=1u', which the sweep cannot follow}

test model_section_no_fet {a section without the FET models} -body {
    write [file join $work nofet.lib.spice] ".lib tt\n.include continuous/models_bjt.spice\n.endl tt\n"
    sizer::tables::model_lines [file join $work nofet.lib.spice] tt
} -returnCodes error -match glob -result {section 'tt' of */nofet.lib.spice includes no continuous/models_fet.spice}

# the command
test command_nokit_process {a corner whose process is no model section} -body {
    sizer tables -limits [file join $cases nokit.toml] -out [file join $work out]
} -match glob -result {1 {sizer tables: corner 'tt' names process 'nokit', which is no section of *sky130.lib.spice}}

test command_garbled_limits {a garbled limits file} -body {
    sizer tables -limits [file join $cases garbled.toml] -out [file join $work out]
} -match glob -result {1 {sizer tables: *garbled.toml:12: cannot read 'vdd 1.3'}}

test command_missing_limits {a limits file that is not there} -body {
    sizer tables -limits [file join $work none.toml] -out [file join $work out]
} -match glob -result {1 {sizer tables: no file */none.toml}}

test command_nokit_crossing {a crossing whose process is no model section} -body {
    sizer tables -crossings [file join $cases crossings_nokit.toml] -out [file join $work out]
} -match glob -result {1 {sizer tables: corner 'sf_cold' names process 'nokit', which is no section of *sky130.lib.spice}}

test command_garbled_crossings {a garbled crossings file} -body {
    sizer tables -crossings [file join $cases crossings_garbled.toml] -out [file join $work out]
} -match glob -result {1 {sizer tables: *crossings_garbled.toml:11: cannot read 'process "fs"'}}

test command_crossing_clash {a crossing with the name of a corner of the limits file} -body {
    sizer tables -crossings [file join $cases crossings_clash.toml] -out [file join $work out]
} -match glob -result {1 {sizer tables: *crossings_clash.toml: crossing 'ss_cold' has the name of a corner of *signoff/mdac4.limits.toml}}

test command_missing_crossings {a crossings file that is not there} -body {
    sizer tables -crossings [file join $work none.toml] -out [file join $work out]
} -match glob -result {1 {sizer tables: no file */none.toml}}

test command_unknown_device {one table of a device that the kit does not have} -body {
    sizer tables -only tt/nokit -out [file join $work out]
} -match glob -result {1 {sizer tables: unknown device 'nokit' *}}

test command_no_pdk {PDK_ROOT unset} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        sizer tables -out [file join $work out]
    } finally {
        set env(PDK_ROOT) $saved
    }
} -result {1 {sizer tables: PDK_ROOT is not set}}

foreach {name arguments} {
    jobs_zero {-jobs 0}
    jobs_text {-jobs two}
    option {-corner tt}
    odd {-jobs}
    only_form {-only tt}
} {
    test command_usage_$name "bad arguments give usage and status 2: $arguments" -body {
        lassign [sizer tables {*}$arguments -out [file join $work out]] status output
        list $status [string match "*usage: sizer tables*" $output]
    } -result {2 1}
}

test pool_failures {every failed run is reported, none stops the others} -body {
    lsort [sizer::tables::run_pool {nope/nfet_01v8_lvt tt/nokit} 2 [file join $cases four_corners.toml] \
        [file join $cases crossings.toml] [file join $work out]]
} -match glob -result {{nope/nfet_01v8_lvt: sizer tables: unknown corner 'nope' *} {tt/nokit: sizer tables: unknown device 'nokit' *}}

cleanupTests
