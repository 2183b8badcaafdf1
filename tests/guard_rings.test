package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root checks guard_rings.py]
set generator [file join $root tests cases guard_ring_cases.py]
set latch [file join $root build gds latch.gds]
set bias [file join $root build gds bias.gds]
set work [file join $root build tests guard_rings]
file delete -force $work
file mkdir $work

# PYTHON_EXE has the klayout module on our machines
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# runs a program and returns its exit status and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# the check on a generated case
proc check {name args} {
    global python script work
    run $python $script [file join $work $name.gds] {*}$args
}

# exit status, kinds of device failure and the verdict line
proc verdict {result} {
    lassign $result status output
    set kinds [lsort -unique [regexp -all -inline {(?:NMOS |PMOS |)device at} $output]]
    list $status $kinds [lindex [split $output \n] end]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test cases_written {the generator writes every case} -body {
    run $python $generator $work $latch
} -result {0 {}}

# layers and spacing from the kit
test layers_from_kit {the check uses the kit's GDS layers, and the generator takes the check's} -body {
    set deck [read_text [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]]
    set sources [list [read_text $script]]
    set wrong {}
    if {![regexp {\nfrom guard_rings import [A-Z_, ]+} [read_text $generator]]} {
        lappend wrong "the generator draws on layers of its own"
    }
    foreach {name pattern} {
        NWELL {nwell_wildcard = "(\d+)/(\d+)"}
        DEEP_NWELL {dnwell = polygons\((\d+), (\d+)\)}
        DIFF {diff = input\((\d+), (\d+)\)}
        TAP {tap = polygons\((\d+), (\d+)\)}
        POLY {poly = polygons\((\d+), (\d+)\)}
        NSDM {nsdm_wildcard = "(\d+)/(\d+)"}
        PSDM {psdm_wildcard = "(\d+)/(\d+)"}
    } {
        if {![regexp $pattern $deck -> layer datatype]} {
            lappend wrong "$name not in the kit's deck"
            continue
        }
        foreach source $sources {
            if {![regexp "\n$name = \\(($layer), ($datatype)\\)" $source]} {
                lappend wrong "$name is not $layer/$datatype"
            }
        }
    }
    set wrong
} -result {}

test tap_space_from_kit {the gap cases start from the kit's least tap spacing (difftap.3)} -body {
    set deck [read_text [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]]
    regexp {difftap\.space\(([0-9.]+), euclidian\)\.output\("difftap\.3"} $deck -> space
    regexp {\nTAP_SPACE = (\d+)} [read_text $generator] -> cases
    list $space $cases
} -result {0.27 270}

# the latch from make layouts, as drawn and with a ring broken
test latch_passes {the latch's four rings enclose every device} -body {
    run $python $script $latch
} -match regexp -result {^0 \{latch: devices [1-9]\d* NMOS and [1-9]\d* PMOS, closed rings 2 p\+ and 2 n\+
guard rings: PASS\}$}

test bias_passes {the bias cell's two rings enclose every device} -body {
    run $python $script $bias bias
} -match regexp -result {^0 \{bias: devices [1-9]\d* NMOS and [1-9]\d* PMOS, closed rings 1 p\+ and 1 n\+
guard rings: PASS\}$}

test latch_gap {a gap of 275 nm in the lowest p+ ring} -body {
    verdict [check latch_gap]
} -match glob -result {1 {{NMOS device at}} {guard rings: FAIL, * failures}}

test latch_no_nring {the n+ rings removed} -body {
    verdict [check latch_no_nring]
} -match glob -result {1 {{PMOS device at}} {guard rings: FAIL, * failures}}

test ota_passes {the amplifier's five rings enclose every device} -body {
    run $python $script [file join $root build gds ota.gds] ota
} -match regexp -result {^0 \{ota: devices [1-9]\d* NMOS and [1-9]\d* PMOS, closed rings 2 p\+ and 3 n\+
guard rings: PASS\}$}

# NMOS in a p+ ring
test nmos_closed {closed ring} -body {
    check nmos_closed
} -result {0 {nmos_closed: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
guard rings: PASS}}

test nmos_abutted {two pieces of one side that just touch} -body {
    check nmos_abutted
} -result {0 {nmos_abutted: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
guard rings: PASS}}

test nmos_gap_grid {a gap of one grid step} -body {
    check nmos_gap_grid
} -result {1 {nmos_gap_grid: devices 1 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
nmos_gap_grid: NMOS device at (0.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test nmos_gap_space {a gap of 275 nm, one grid step over the least tap spacing} -body {
    check nmos_gap_space
} -result {1 {nmos_gap_space: devices 1 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
nmos_gap_space: NMOS device at (0.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test nmos_no_ring {ring removed} -body {
    check nmos_no_ring
} -result {1 {nmos_no_ring: devices 1 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
nmos_no_ring: NMOS device at (0.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test nmos_implant_gap {closed tap with a gap in its p+ implant} -body {
    check nmos_implant_gap
} -result {1 {nmos_implant_gap: devices 1 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
nmos_implant_gap: NMOS device at (0.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test nmos_ring_nsdm {an n+ ring around an NMOS} -body {
    check nmos_ring_nsdm
} -result {1 {nmos_ring_nsdm: devices 1 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
nmos_ring_nsdm: NMOS device at (0.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test nmos_gate_on_edge {gate touching the ring's inner edge} -body {
    check nmos_gate_on_edge
} -result {0 {nmos_gate_on_edge: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
guard rings: PASS}}

test nmos_gate_over_ring {gate one grid step over the ring's inner edge} -body {
    check nmos_gate_over_ring
} -result {1 {nmos_gate_over_ring: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
nmos_gate_over_ring: NMOS device at (0.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test nmos_left_ringed {two devices, the ring around the left one} -body {
    check nmos_left_ringed
} -result {1 {nmos_left_ringed: devices 2 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
nmos_left_ringed: NMOS device at (3.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test nmos_right_ringed {two devices, the ring around the right one} -body {
    check nmos_right_ringed
} -result {1 {nmos_right_ringed: devices 2 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
nmos_right_ringed: NMOS device at (-3.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

# PMOS in an n+ ring in the n-well
test pmos_closed {closed ring in the well} -body {
    check pmos_closed
} -result {0 {pmos_closed: devices 0 NMOS and 1 PMOS, closed rings 0 p+ and 1 n+
guard rings: PASS}}

test pmos_no_ring {ring removed} -body {
    check pmos_no_ring
} -result {1 {pmos_no_ring: devices 0 NMOS and 1 PMOS, closed rings 0 p+ and 0 n+
pmos_no_ring: PMOS device at (0.000, 0.000) um is not inside a closed n+ tap ring in its n-well
guard rings: FAIL, 1 failures}}

test pmos_ring_outside_well {the well covers the device only} -body {
    check pmos_ring_outside_well
} -result {1 {pmos_ring_outside_well: devices 0 NMOS and 1 PMOS, closed rings 0 p+ and 0 n+
pmos_ring_outside_well: PMOS device at (0.000, 0.000) um is not inside a closed n+ tap ring in its n-well
guard rings: FAIL, 1 failures}}

test pmos_well_sliver {the well covers one grid step of the ring's left side} -body {
    check pmos_well_sliver
} -result {0 {pmos_well_sliver: devices 0 NMOS and 1 PMOS, closed rings 0 p+ and 1 n+
guard rings: PASS}}

test pmos_well_short {the well ends at the ring's inner edge} -body {
    check pmos_well_short
} -result {1 {pmos_well_short: devices 0 NMOS and 1 PMOS, closed rings 0 p+ and 0 n+
pmos_well_short: PMOS device at (0.000, 0.000) um is not inside a closed n+ tap ring in its n-well
guard rings: FAIL, 1 failures}}

test pmos_wells_touch {the ring's well touches the device's well} -body {
    check pmos_wells_touch
} -result {0 {pmos_wells_touch: devices 0 NMOS and 1 PMOS, closed rings 0 p+ and 1 n+
guard rings: PASS}}

test pmos_wells_apart {the ring's well one grid step from the device's well} -body {
    check pmos_wells_apart
} -result {1 {pmos_wells_apart: devices 0 NMOS and 1 PMOS, closed rings 0 p+ and 1 n+
pmos_wells_apart: PMOS device at (0.000, 0.000) um is not inside a closed n+ tap ring in its n-well
guard rings: FAIL, 1 failures}}

# cells and hierarchy
test hierarchy {device and ring in cells of their own, placed rotated} -body {
    check hierarchy
} -result {0 {hierarchy: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
guard rings: PASS}}

test hierarchy_device_cell {the device's cell alone} -body {
    check hierarchy nmos
} -result {1 {nmos: devices 1 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
nmos: NMOS device at (0.000, 0.000) um is not inside a closed p+ tap ring
guard rings: FAIL, 1 failures}}

test two_tops {every top cell, one without its ring} -body {
    check two_tops
} -result {1 {bad: devices 1 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
bad: NMOS device at (20.000, 0.000) um is not inside a closed p+ tap ring
good: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
guard rings: FAIL, 1 failures}}

test two_tops_good {the top cell with its ring, named} -body {
    check two_tops good
} -result {0 {good: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
guard rings: PASS}}

test unknown_cell {a cell name not in the GDS} -body {
    check nmos_closed nokit
} -match glob -result {2 {guard rings: no cell nokit in */nmos_closed.gds}}

# nothing to judge, or cannot judge
test no_device {a ring and no device} -body {
    check no_device
} -result {1 {no_device: devices 0 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
no_device: no device (poly over diff) to check
guard rings: FAIL, 1 failures}}

test no_cell {a GDS without a cell} -body {
    check no_cell
} -match glob -result {2 {guard rings: */no_cell.gds holds no cell}}

test straddle {a gate across the n-well's edge} -body {
    check straddle
} -result {1 {straddle: devices 0 NMOS and 0 PMOS, closed rings 0 p+ and 0 n+
straddle: device at (0.000, 0.000) um straddles an n-well edge
guard rings: FAIL, 1 failures}}

test deep_nwell {a closed ring beside a deep n-well} -body {
    check deep_nwell
} -result {1 {deep_nwell: devices 1 NMOS and 0 PMOS, closed rings 1 p+ and 0 n+
deep_nwell: deep n-well is drawn, which this check does not handle
guard rings: FAIL, 1 failures}}

# missing and garbled input
test missing_file {no file at the path} -body {
    check missing
} -match glob -result {2 {guard rings: no GDS file */missing.gds}}

test text_file {a text file} -body {
    check text
} -match glob -result {2 {guard rings: */text.gds is not a GDS file (no GDS header record)}}

test truncated_file {the first half of a GDS} -body {
    check truncated
} -match glob -result {2 {guard rings: cannot read */truncated.gds: Unexpected end-of-file*}}

test no_arguments {no GDS named} -body {
    run $python $script
} -result {2 {usage: guard_rings.py GDS [CELL]}}

cleanupTests
