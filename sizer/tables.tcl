# sizer tables: device sweeps at every corner of the limits file and at the crossings

namespace eval sizer::tables {
    variable limits [file join $sizer::root signoff mdac4.limits.toml]
    variable crossings [file join $sizer::root sizer crossings.toml]
    variable directory [file join $sizer::root build tables]

    # the stage whose layouts set the finger width
    variable stage [file join $sizer::root sizer stages mdac4.tcl]

    # Every device is swept as one finger of the stage's finger_width, with
    # the junctions, nrd and nrs of xschem's sky130 symbols for nf = 1
    # (ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nrd = nrs = 0.29/W).
    variable junction_length 0.29

    # The extra lengths below 0.35 um keep linear interpolation in L within
    # about 2% at tt, where ID/W and gm/gds bend most. Each sweep starts
    # where gm/ID has flattened in weak inversion, because the models'
    # gm/ID only rises as VGS falls and has no peak of its own. The native
    # device has no model bin beyond L = 0.908 um.
    variable devices {
        nfet_01v8_lvt {
            type n
            lengths {0.15 0.165 0.18 0.2 0.225 0.25 0.28 0.35 0.4 0.5 0.6 0.8 1 1.5 2 3 4}
            vgs {-0.2 1.5}
        }
        pfet_01v8_lvt {
            type p
            lengths {0.35 0.4 0.5 0.6 0.8 1 1.5 2 3 4}
            vgs {-0.4 1.5}
        }
        nfet_03v3_nvt {
            type n
            lengths {0.5 0.6 0.7 0.8 0.9}
            vgs {-0.8 1.5}
        }
    }
    variable vgs_step 0.01
    variable vds {0.05 1.5 0.05}
    variable vsb {0 1.0 0.2}

    # The crossings serve the boosters' saturation check only: the cascodes
    # at V_SB 0.2 V and the boosters' parts, whose pair sits near 0.6 V
    # over its rail. Their tables keep the lengths that cascodes and
    # boosters take (nfet_01v8_lvt from 0.25 um) and VSB up to 0.8 V, so
    # that make tables stays inside its three minutes (doc/ci_budget.rst).
    # Each length list is a run of the full one, so a look-up inside it
    # interpolates as the full table does.
    variable crossing_grid {
        nfet_01v8_lvt {
            lengths {0.25 0.28 0.35 0.4 0.5 0.6 0.8 1}
            vsb {0 0.8 0.2}
        }
        pfet_01v8_lvt {
            lengths {0.35 0.4 0.5 0.6 0.8 1}
            vsb {0 0.8 0.2}
        }
        nfet_03v3_nvt {
            lengths {0.5 0.6 0.7 0.8 0.9}
            vsb {0 0.4 0.2}
        }
    }

    variable quantities {id_w gm_id gm_gds gmb_gm vth vdsat ft cgg_w cgs_w cgd_w cdd_w cdb_w csb_w}
    variable columns [list l vds vsb vgs {*}$quantities]

    # Junction terms in the header: the drain's at every VDB of the grid and
    # the source's at every VSB, per um2 of diffusion, per um of perimeter
    # and per um of W
    variable junction_terms {cjd_area cjd_perimeter cjd_gate cjs_area cjs_perimeter cjs_gate}

    # device parameters read from ngspice at every point, and from the
    # junction fingers
    variable readings {id gm gds gmbs vth vdsat vgs vds cgg cgs cgd cdd cdb csb cgso cgdo cgbo}
    variable junction_readings {capbd capbs}
}

proc sizer::tables::device_names {} {
    variable devices
    dict keys $devices
}

proc sizer::tables::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name' (known: [join [device_names] {, }])"
    }
    dict get $devices $name
}

proc sizer::tables::model_library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library $library"
    }
    return $library
}

# Names of the .lib sections of the model library
proc sizer::tables::model_sections {library} {
    set handle [open $library r]
    set text [read $handle]
    close $handle
    lmap {line name} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} $text] {set name}
}

# Deck lines that load one section of the model library without its legacy
# discrete models. Those models (RF, vpp capacitors, SONOS, SRAM) define
# none of our devices and take 9 s of the 9.5 s that ngspice spends loading
# the whole section, which is most of a sweep.
proc sizer::tables::model_lines {library section} {
    set handle [open $library r]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -regexp $lines "^\\.lib\\s+[string map {. \\.} $section]\\s*\$"]
    if {$start < 0} {
        error "$library has no section '$section'"
    }
    set folder [file dirname $library]
    set result {}
    set fet 0
    foreach line [lrange $lines $start+1 end] {
        set line [string trim $line]
        if {[regexp {^\.endl\M} $line]} {
            if {!$fet} {
                error "section '$section' of $library includes no continuous/models_fet.spice"
            }
            return $result
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.param\s} $line]} {
            lappend result $line
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> file]} {
            if {[string match continuous/* $file]} {
                lappend result ".include \"[file join $folder $file]\""
                if {$file eq "continuous/models_fet.spice"} {
                    set fet 1
                }
            } elseif {![string match corners/* $file] && ![string match rescap/* $file]} {
                error "section '$section' of $library includes $file, which is neither a continuous nor a legacy model"
            }
        } else {
            error "section '$section' of $library has the line '$line', which the sweep cannot follow"
        }
    }
    error "section '$section' of $library has no .endl"
}

# Corners of a limits file, each a dict with name, process, vdd, temp and,
# where given, res and cap
proc sizer::tables::corners {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set document [sizer::toml::read_file $path]
    if {![dict exists $document corner] || [llength [dict get $document corner]] == 0} {
        error "$path has no \[\[corner\]\] table"
    }

    set result {}
    set names {}
    foreach corner [dict get $document corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no '$key' ($corner)"
            }
        }
        set name [dict get $corner name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path: corner name '$name' is not a plain word"
        }
        if {$name in $names} {
            error "$path: corner '$name' is given twice"
        }
        foreach key {vdd temp} {
            if {![sizer::finite [dict get $corner $key]]} {
                error "$path: corner '$name' has $key = '[dict get $corner $key]', not a number"
            }
        }
        lappend names $name
        lappend result $corner
    }
    return $result
}

proc sizer::tables::corner {name {path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set known {}
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
        lappend known [dict get $corner name]
    }
    error "unknown corner '$name' (corners in $path: [join $known {, }])"
}

# Crossings of a crossings file, which has the limits file's format. A
# crossing must not take the name of a corner of the limits file, because
# its table would take that corner's folder.
proc sizer::tables::crossings {{path ""} {limits_path ""}} {
    variable crossings
    variable limits
    if {$path eq ""} {
        set path $crossings
    }
    if {$limits_path eq ""} {
        set limits_path $limits
    }
    set taken [lmap corner [corners $limits_path] {dict get $corner name}]
    set result [corners $path]
    foreach corner $result {
        if {[dict get $corner name] in $taken} {
            error "$path: crossing '[dict get $corner name]' has the name of a corner of $limits_path"
        }
    }
    return $result
}

# A corner of the limits file or a crossing, with the grid of its tables:
# {corner full} or {corner crossing}
proc sizer::tables::corner_or_crossing {name limits_path crossings_path} {
    set known {}
    foreach corner [corners $limits_path] {
        if {[dict get $corner name] eq $name} {
            return [list $corner full]
        }
        lappend known [dict get $corner name]
    }
    set crossed {}
    foreach corner [crossings $crossings_path $limits_path] {
        if {[dict get $corner name] eq $name} {
            return [list $corner crossing]
        }
        lappend crossed [dict get $corner name]
    }
    error "unknown corner '$name' (corners in $limits_path: [join $known {, }]; crossings in $crossings_path: [join $crossed {, }])"
}

# Axis values from start, stop and step, rounded to 1 uV so that they print
# as typed
proc sizer::tables::axis {start stop step} {
    set count [expr {round(($stop - $start) / $step) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [format %.6g [expr {round(($start + $i * $step) * 1e6) / 1e6}]]
    }
    return $values
}

# The axes of a device's tables, full at the corners of the limits file and
# reduced at the crossings
proc sizer::tables::grid {name {kind full}} {
    variable vgs_step
    variable vds
    variable vsb
    variable crossing_grid
    set device [device $name]
    lassign [dict get $device vgs] first last
    switch -- $kind {
        full {
            set lengths [dict get $device lengths]
            set vsb_range $vsb
        }
        crossing {
            set lengths [dict get $crossing_grid $name lengths]
            set vsb_range [dict get $crossing_grid $name vsb]
        }
        default {
            error "unknown grid '$kind', neither full nor crossing"
        }
    }
    dict create \
        l $lengths \
        vds [axis {*}$vds] \
        vsb [axis {*}$vsb_range] \
        vgs [axis $first $last $vgs_step]
}

# Finger width of the stage's layouts in um. Under hsa ngspice picks a
# model bin by W/nf, with wmin <= W/nf < wmax. 5 um is the lower edge of the
# [5, 7) um bin of both low-threshold devices and lands in it (nlowvt_model.13
# and plowvt_model.13 at L = 0.5 um, as does an nf=8 device of 40 um), and it
# lies inside the native's [4, 101) um bin. The models are continuous across
# that edge: ID at 4.999 um and at 5 um differs by less than 0.15% at tt.
proc sizer::tables::finger_width {} {
    variable stage
    if {[catch {sizer::stage::read $stage} description]} {
        error "cannot read the finger width: $description"
    }
    format %.6g [dict get $description finger_width]
}

proc sizer::tables::instance_geometry {width {area_scale 1} {perimeter_scale 1}} {
    variable junction_length
    set area [format %.6g [expr {$area_scale * $width * $junction_length}]]
    set perimeter [format %.6g [expr {$perimeter_scale * 2 * ($width + $junction_length)}]]
    set squares [format %.6g [expr {$junction_length / $width}]]
    return "w=$width nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter nrd=$squares nrs=$squares"
}

# The junction fingers: the swept finger, the same without its area and the
# same without its area at twice its perimeter, each as {area_scale
# perimeter_scale}. Under BSIM4's permod = 1 a junction is ad C_j + (pd - W)
# C_jsw + W C_jswg, so the three give the area, perimeter and gate-edge
# terms of any drawn drain or source.
proc sizer::tables::junction_fingers {} {
    return {{1 1} {0 1} {0 2}}
}

# The ngspice deck of one corner and device. Every length is an instance of
# its own on the same nodes, so one DC sweep covers the whole L axis.
# Voltages of the pfet are applied with their real signs, and the table
# keeps magnitudes.
proc sizer::tables::deck {corner name library width {kind full}} {
    variable vgs_step
    variable vds
    variable readings
    set device [device $name]
    set grid [grid $name $kind]
    set sign [expr {[dict get $device type] eq "p" ? -1 : 1}]
    set model sky130_fd_pr__$name
    lassign [dict get $device vgs] vgs_first vgs_last

    set lines [list \
        "* sizer tables: $name at corner [dict get $corner name]" \
        {*}[model_lines $library [dict get $corner process]] \
        ".temp [dict get $corner temp]" \
        "VG g 0 0" \
        "VD d 0 0" \
        "VB b 0 0"]
    set saves {v(g) v(d) v(b)}
    set index 0
    foreach length [dict get $grid l] {
        incr index
        lappend lines "x$index d g 0 b $model l=$length [instance_geometry $width]"
        foreach reading $readings {
            lappend saves "@m.x$index.m$model\[$reading\]"
        }
    }

    lappend lines .control "set filetype=binary" "save [join $saves]"
    lassign $vds vds_first vds_last vds_step
    set sweep [format "dc VG %.6g %.6g %.6g VD %.6g %.6g %.6g" \
        [expr {$sign * $vgs_first}] [expr {$sign * $vgs_last}] [expr {$sign * $vgs_step}] \
        [expr {$sign * $vds_first}] [expr {$sign * $vds_last}] [expr {$sign * $vds_step}]]
    return [at_every_vsb $lines $sign $sweep vsb $saves [dict get $grid vsb]]
}

# The control lines that run a sweep at every VSB of the grid, each into a
# raw file of its own, and the end of the deck
proc sizer::tables::at_every_vsb {lines sign sweep prefix saves vsb_axis} {
    set index 0
    foreach value $vsb_axis {
        lappend lines \
            [format "alter VB dc=%.6g" [expr {-$sign * $value}]] \
            $sweep \
            "write $prefix$index.raw [join $saves]"
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The deck of the junction fingers of one corner and device, in a run of
# their own because the junctions do not depend on VGS. The fingers sit at
# the longest L with the gate 0.5 V below the source (above it for the
# pfet), so that they carry no current and their junctions see the
# terminal voltages. With the gate on the source the native conducts, and
# its source junction moves with VDS. The crossings' fingers sit at the
# same L, because a junction does not depend on it.
proc sizer::tables::junction_deck {corner name library width {kind full}} {
    variable vds
    variable junction_readings
    set device [device $name]
    set sign [expr {[dict get $device type] eq "p" ? -1 : 1}]
    set model sky130_fd_pr__$name
    set lines [list \
        "* sizer tables: junctions of $name at corner [dict get $corner name]" \
        {*}[model_lines $library [dict get $corner process]] \
        ".temp [dict get $corner temp]" \
        "VJ j 0 [expr {-$sign * 0.5}]" \
        "VD d 0 0" \
        "VB b 0 0"]
    set saves {v(d) v(b)}
    set index 0
    foreach scales [junction_fingers] {
        incr index
        lappend lines "xjunction$index d j 0 b $model l=[lindex [dict get $device lengths] end] [instance_geometry $width {*}$scales]"
        foreach reading $junction_readings {
            lappend saves "@m.xjunction$index.m$model\[$reading\]"
        }
    }
    lappend lines .control "set filetype=binary" "save [join $saves]"
    lassign $vds vds_first vds_last vds_step
    set sweep [format "dc VD %.6g %.6g %.6g" \
        [expr {$sign * $vds_first}] [expr {$sign * $vds_last}] [expr {$sign * $vds_step}]]
    return [at_every_vsb $lines $sign $sweep junction $saves [dict get [grid $name $kind] vsb]]
}

# Reads an ngspice binary raw file into a dict: points, count (variables a
# point), index (name -> position in a point) and values (point after point)
proc sizer::tables::read_raw {path} {
    if {![file isfile $path]} {
        error "ngspice wrote no $path"
    }
    # The header is read line by line and the data as bytes. Searching the
    # whole file as a string converts it to text and back, which took 0.6 s
    # of each 12 MB file of nfet_01v8_lvt.
    set handle [open $path rb]
    set header ""
    set binary 0
    while {[gets $handle line] >= 0 && [string length $header] < 1000000} {
        if {$line eq "Binary:"} {
            set binary 1
            break
        }
        append header $line \n
    }
    if {!$binary} {
        close $handle
        error "$path is not a binary raw file"
    }
    set data [read $handle]
    close $handle
    if {![regexp -line {^Flags: real$} $header]
            || ![regexp -line {^No\. Variables: (\d+)$} $header -> count]
            || ![regexp -line {^No\. Points: (\d+)$} $header -> points]} {
        error "$path has no real data with its variable and point counts"
    }
    set index {}
    foreach {- position name} [regexp -all -inline -line {^\t(\d+)\t(\S+)\t\S+$} $header] {
        # ngspice wraps some device readings in i() or v()
        regexp {^[iv]\((@.*)\)$} $name -> name
        dict set index $name $position
    }
    if {[dict size $index] != $count} {
        error "$path lists [dict size $index] variables, its header says $count"
    }

    binary scan $data d* values
    if {[llength $values] != $count * $points} {
        error "$path holds [llength $values] values, $count variables by $points points need [expr {$count * $points}]"
    }
    dict create points $points count $count index $index values $values
}

proc sizer::tables::position {raw name path} {
    if {![dict exists $raw index $name]} {
        error "$path has no $name"
    }
    dict get $raw index $name
}

# Bias vectors of a raw file must follow the grid: VGS fastest, then VDS
proc sizer::tables::check_bias {raw grid sign vsb path} {
    set vgs_count [llength [dict get $grid vgs]]
    set expected [expr {$vgs_count * [llength [dict get $grid vds]]}]
    if {[dict get $raw points] != $expected} {
        error "$path has [dict get $raw points] points, the grid needs $expected"
    }
    set count [dict get $raw count]
    set values [dict get $raw values]
    set gate [position $raw v(g) $path]
    set drain [position $raw v(d) $path]
    set bulk [position $raw v(b) $path]
    for {set point 0} {$point < $expected} {incr point} {
        set base [expr {$point * $count}]
        set vgs [lindex [dict get $grid vgs] [expr {$point % $vgs_count}]]
        set vds [lindex [dict get $grid vds] [expr {$point / $vgs_count}]]
        set vg [lindex $values [expr {$base + $gate}]]
        set vd [lindex $values [expr {$base + $drain}]]
        set vb [lindex $values [expr {$base + $bulk}]]
        if {abs($sign * $vg - $vgs) > 1e-6 || abs($sign * $vd - $vds) > 1e-6
                || abs(-$sign * $vb - $vsb) > 1e-6} {
            error "$path: point $point is at VG = $vg, VD = $vd, VB = $vb, the grid wants VGS = $vgs, VDS = $vds, VSB = $vsb"
        }
    }
}

# Position of the first reading of an instance in a point. The readings
# of one instance must lie side by side.
proc sizer::tables::first_reading {raw model number path} {
    variable readings
    set first [position $raw "@m.x$number.m$model\[[lindex $readings 0]\]" $path]
    set offset 0
    foreach reading $readings {
        if {[position $raw "@m.x$number.m$model\[$reading\]" $path] != $first + $offset} {
            error "$path: the readings of x$number are not side by side"
        }
        incr offset
    }
    return $first
}

# The kit's devices have source and drain diffusion resistors outside the
# BSIM4 core, and ngspice reports gm, gds and gmbs of the core alone (gm is
# 1.3% high for nfet_01v8_lvt at 5 um and 50 uA). The resistors are found
# at the point of largest current, from the terminal voltages against the
# core's own vgs and vds.
proc sizer::tables::series_resistance {raw grid model number path} {
    variable readings
    set first [first_reading $raw $model $number $path]
    set point [expr {[dict get $raw points] - 1}]
    set base [expr {$point * [dict get $raw count] + $first}]
    lassign [lrange [dict get $raw values] $base [expr {$base + [llength $readings] - 1}]] {*}$readings
    set source [expr {([lindex [dict get $grid vgs] end] - $vgs) / $id}]
    set drain [expr {([lindex [dict get $grid vds] end] - $vds) / $id - $source}]
    if {$source < 0 || $drain < 0} {
        error "$path: x$number has source and drain resistances of $source and $drain ohm"
    }
    list $source $drain
}

# Junction terms of a junction raw file at one VSB, a point for every VDS:
# {drain {VDB {area perimeter gate} ..} source {area perimeter gate}}. A
# side of a drawn device is ad cj_area + pd cj_perimeter + W cj_gate, with
# ad in um2 and pd and W in um. The source sits at VSB at every point, so
# every point must give it the same terms.
proc sizer::tables::junctions {raw grid sign model width vsb path} {
    variable junction_length
    variable junction_readings
    set vds_axis [dict get $grid vds]
    if {[dict get $raw points] != [llength $vds_axis]} {
        error "$path has [dict get $raw points] points, the VDS axis needs [llength $vds_axis]"
    }
    set positions {}
    foreach index {1 2 3} {
        foreach reading $junction_readings {
            lappend positions [position $raw "@m.xjunction$index.m$model\[$reading\]" $path]
        }
    }
    lassign $positions drain1 source1 drain2 source2 drain3 source3
    set drain_voltage [position $raw v(d) $path]
    set bulk_voltage [position $raw v(b) $path]
    set area [expr {$width * $junction_length}]
    set perimeter [expr {2 * ($width + $junction_length)}]
    set count [dict get $raw count]
    set values [dict get $raw values]
    set result [dict create drain {}]
    set point 0
    foreach vds $vds_axis {
        set base [expr {$point * $count}]
        set vd [lindex $values [expr {$base + $drain_voltage}]]
        set vb [lindex $values [expr {$base + $bulk_voltage}]]
        if {abs($sign * $vd - $vds) > 1e-6 || abs(-$sign * $vb - $vsb) > 1e-6} {
            error "$path: point $point is at VD = $vd, VB = $vb, the grid wants VDS = $vds, VSB = $vsb"
        }
        foreach side {drain source} {
            set whole [lindex $values [expr {$base + [set ${side}1]}]]
            set edges [lindex $values [expr {$base + [set ${side}2]}]]
            set twice [lindex $values [expr {$base + [set ${side}3]}]]
            set per_area [expr {($whole - $edges) / $area}]
            set per_perimeter [expr {($twice - $edges) / $perimeter}]
            if {$whole <= 0 || $per_area <= 0 || $per_perimeter <= 0} {
                error [format "%s: the %s junction at VDS = %s, VSB = %s is %g F with %g F/um2 and %g F/um, not all positive" \
                    $path $side $vds $vsb $whole $per_area $per_perimeter]
            }
            set terms [list $per_area $per_perimeter [expr {(2 * $edges - $twice) / $width}]]
            if {$side eq "drain"} {
                dict set result drain [format %.6g [expr {$vds + $vsb}]] $terms
            } elseif {[dict exists $result source]} {
                same_junction [dict get $result source] $terms "$path: the source junction at VDS = $vds, VSB = $vsb"
            } else {
                dict set result source $terms
            }
        }
        incr point
    }
    return $result
}

# The junction of the swept finger, one side, from its terms
proc sizer::tables::finger_junction {terms width} {
    variable junction_length
    lassign $terms per_area per_perimeter per_gate
    expr {$width * $junction_length * $per_area + 2 * ($width + $junction_length) * $per_perimeter
        + $width * $per_gate}
}

# Two sets of junction terms that must agree within 1e-6
proc sizer::tables::same_junction {first second where} {
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6 * abs($a)} {
            error "$where has the terms [lmap value $second {format %.6g $value}], against [lmap value $first {format %.6g $value}] at the same junction voltage"
        }
    }
}

# Table rows of one length at one VSB, from the readings of instance number.
# junction holds the swept finger's drain junction at every VDS and its
# source junction, for the checks.
proc sizer::tables::rows {raw grid model number vsb length series width junction path} {
    variable readings
    # the loop below names the readings itself, so that Tcl compiles it
    if {$readings ne {id gm gds gmbs vth vdsat vgs vds cgg cgs cgd cdd cdb csb cgso cgdo cgbo}} {
        error "the table writer does not know the readings $readings"
    }
    set first [first_reading $raw $model $number $path]
    set count [dict get $raw count]
    set values [dict get $raw values]
    set vgs_axis [dict get $grid vgs]
    set vds_axis [dict get $grid vds]
    if {[dict get $raw points] != [llength $vgs_axis] * [llength $vds_axis]} {
        error "$path has [dict get $raw points] points, the grid needs [expr {[llength $vgs_axis] * [llength $vds_axis]}]"
    }
    lassign $series source drain
    lassign $junction drain_junctions source_junction
    set pi2 [expr {2 * acos(-1)}]
    set rows {}
    set base $first
    foreach vds_grid $vds_axis capbd $drain_junctions {
        set prefix "$length\t$vds_grid\t$vsb\t"
        foreach vgs_grid $vgs_axis {
            lassign [lrange $values $base [expr {$base + 16}]] \
                id gm gds gmbs vth vdsat vgs vds cgg cgs cgd cdd cdb csb cgso cgdo cgbo
            incr base $count

            # BSIM4 reports a pfet in the nfet's sense, so ID, vth and vdsat
            # are already magnitudes there
            if {$id <= 0 || $gds <= 0 || $gm <= 0} {
                error "$path: L = $length, VDS = $vds_grid, VSB = $vsb, VGS = $vgs_grid has ID = $id, gm = $gm, gds = $gds"
            }
            # gm, gds and gmbs at the terminals share one divisor
            set divisor [expr {1.0 + ($gm + $gmbs) * $source + $gds * ($source + $drain)}]
            set gm [expr {$gm / $divisor}]

            # ngspice's BSIM4 capacitances are intrinsic, with cXY = dQX/dVY,
            # so the off-diagonal ones are negative. The overlap and junction
            # capacitances are read on their own and added here.
            set cgg_total [expr {$cgg + $cgso + $cgdo + $cgbo}]
            set cgs_total [expr {-$cgs + $cgso}]
            set cgd_total [expr {-$cgd + $cgdo}]
            # The drain and source columns leave the junctions out, which
            # depend on how the device is drawn. Checked with the swept
            # finger's own junctions, they must be positive too.
            set cdd_channel [expr {$cdd + $cgdo}]
            if {$cgg_total <= 0 || $cgs_total <= 0 || $cgd_total <= 0 || $cdd_channel + $capbd <= 0
                    || $capbd - $cdb <= 0 || $source_junction - $csb <= 0} {
                error "$path: L = $length, VDS = $vds_grid, VSB = $vsb, VGS = $vgs_grid has a capacitance that is not positive"
            }
            lappend rows $prefix$vgs_grid\t[format "%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                [expr {$id / $width}] [expr {$gm / $id}] [expr {$gm * $divisor / $gds}] \
                [expr {$gmbs / ($gm * $divisor)}] $vth $vdsat \
                [expr {$gm / ($pi2 * $cgg_total)}] \
                [expr {$cgg_total / $width}] [expr {$cgs_total / $width}] [expr {$cgd_total / $width}] \
                [expr {$cdd_channel / $width}] [expr {-$cdb / $width}] [expr {-$csb / $width}]]
        }
    }
    return $rows
}

proc sizer::tables::header {corner name library width junction {kind full}} {
    variable quantities
    variable columns
    variable stage
    set device [device $name]
    set grid [grid $name $kind]
    if {[dict get $device type] eq "p"} {
        set polarity "pfet, every voltage and current is a magnitude, vth > 0 for enhancement"
    } else {
        set polarity nfet
    }
    set lines [list \
        "# generator\tsizer tables (sizer/tables.tcl) from ngspice sweeps, not to be edited" \
        "# corner\t[dict get $corner name]" \
        "# device\t$name" \
        "# polarity\t$polarity" \
        "# model\t$library section [dict get $corner process], without its legacy discrete models" \
        "# temp\t[dict get $corner temp] C" \
        "# vdd\t[dict get $corner vdd] V, which the sweep does not use"]
    set passives {}
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            lappend passives "$key [dict get $corner $key]"
        }
    }
    if {[llength $passives] == 0} {
        set passives nominal
    }
    lappend lines \
        "# passives\t[join $passives { and }], which the FET tables do not depend on" \
        "# instance\t[instance_geometry $width] (um), xschem's junctions, nrd and nrs for one finger" \
        "# junction\tcdd_w, cdb_w and csb_w without junctions; cj_area (F/um2), cj_perimeter and cj_gate (F/um) of the drain at every vdb and of the source at every vsb, from three fingers turned off at L = [lindex [dict get $device lengths] end] um: [join [lmap scales [junction_fingers] {instance_geometry $width {*}$scales}] {, }]" \
        "# width\t$width um, the finger_width of [string map [list $sizer::root/ {}] $stage], and every _w column is per um of W" \
        "# spiceinit\t[join $sizer::spice::init {, }]" \
        "# gm\tat the terminals, through the kit's source and drain resistors"
    if {$kind eq "crossing"} {
        lappend lines [format "# grid\tcrossing, reduced to L from %s to %s um and VSB from %s to %s V for the boosters' check, and a look-up outside them fails" \
            [lindex [dict get $grid l] 0] [lindex [dict get $grid l] end] \
            [lindex [dict get $grid vsb] 0] [lindex [dict get $grid vsb] end]]
    }
    foreach axis {l vds vsb vgs} {
        lappend lines "# $axis\t[dict get $grid $axis]"
    }
    set voltages [lsort -real [dict keys [dict get $junction drain]]]
    lappend lines "# vdb\t$voltages"
    foreach side {d s} {
        foreach term {area perimeter gate} index {0 1 2} {
            if {$side eq "d"} {
                set values [lmap voltage $voltages {lindex [dict get $junction drain $voltage] $index}]
            } else {
                set values [lmap value [dict get $grid vsb] {lindex [dict get $junction source $value] $index}]
            }
            lappend lines "# cj${side}_$term\t[lmap value $values {format %.6g $value}]"
        }
    }
    lappend lines \
        "# order\tvgs fastest, then vds, then l, then vsb" \
        "# units\tum V V V A/um 1/V 1 1 V V Hz F/um F/um F/um F/um F/um F/um" \
        [join $columns \t]
    return [join $lines \n]
}

# One table: the sweep in its own run folder, then the table written
# whole under a temporary name so that a failed run leaves none behind
proc sizer::tables::build_one {corner name library out {kind full}} {
    set width [finger_width]
    set folder [file join $out run [dict get $corner name] $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} [list \
            sweep.spice [deck $corner $name $library $width $kind] \
            junction.spice [junction_deck $corner $name $library $width $kind]] {
        set deck [file join $folder $file]
        set handle [open $deck w]
        puts -nonewline $handle $text
        close $handle
        check_mode [sizer::spice::run $folder $deck] $deck
    }

    set device [device $name]
    set sign [expr {[dict get $device type] eq "p" ? -1 : 1}]
    set grid [grid $name $kind]
    set table [file join $out [dict get $corner name] $name.tsv]
    file mkdir [file dirname $table]
    set model sky130_fd_pr__$name

    # junction terms first, for the header and the checks of every row
    set junction [dict create drain {} source {}]
    set index 0
    foreach vsb [dict get $grid vsb] {
        set path [file join $folder junction$index.raw]
        set terms [junctions [read_raw $path] $grid $sign $model $width $vsb $path]
        dict set junction source $vsb [dict get $terms source]
        dict for {voltage values} [dict get $terms drain] {
            if {[dict exists $junction drain $voltage]} {
                same_junction [dict get $junction drain $voltage] $values \
                    "$path: the drain junction at VDB = $voltage V"
            } else {
                dict set junction drain $voltage $values
            }
        }
        file delete $path
        incr index
    }

    set handle [open $table.part w]
    try {
        puts $handle [header $corner $name $library $width $junction $kind]
        set series {}
        set index 0
        foreach vsb [dict get $grid vsb] {
            set path [file join $folder vsb$index.raw]
            set raw [read_raw $path]
            check_bias $raw $grid $sign $vsb $path
            set finger [list \
                [lmap vds [dict get $grid vds] {
                    finger_junction [dict get $junction drain [format %.6g [expr {$vds + $vsb}]]] $width
                }] \
                [finger_junction [dict get $junction source $vsb] $width]]
            set number 0
            foreach length [dict get $grid l] {
                incr number
                if {$index == 0} {
                    dict set series $number [series_resistance $raw $grid $model $number $path]
                }
                puts $handle [join [rows $raw $grid $model $number $vsb $length \
                    [dict get $series $number] $width $finger $path] \n]
            }
            file delete $path
            incr index
        }
    } on error {message options} {
        close $handle
        file delete $table.part
        return -options $options $message
    }
    close $handle
    file rename -force $table.part $table
    return $table
}

# ngspice prints the compatibility modes it read from .spiceinit. A sweep
# outside hsa would read nf, ad and as differently from sign-off, so it
# stops the build.
proc sizer::tables::check_mode {output deck} {
    if {![regexp -line {^Note: Compatibility modes selected: (.*)$} $output -> modes]} {
        error "ngspice reported no compatibility mode for $deck, which must run under hsa"
    }
    set modes [string trim $modes]
    if {"hs" ni $modes || "a" ni $modes} {
        error "ngspice ran $deck in compatibility mode '$modes', not hsa"
    }
}

# Checks that can fail before any run: the library, its sections, ngspice
proc sizer::tables::check_corners {corners library} {
    set sections [model_sections $library]
    foreach corner $corners {
        if {[dict get $corner process] ni $sections} {
            error "corner '[dict get $corner name]' names process '[dict get $corner process]', which is no section of $library"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
}

proc sizer::tables::core_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot count the cores (nproc said '$count'), give -jobs N"
    }
    return $count
}

# Runs each table as a child 'sizer tables -only' process, at most jobs at a time
proc sizer::tables::run_pool {runs jobs limits crossings out} {
    variable pool
    variable output
    set sizer [file join $sizer::root sizer bin sizer]
    set pool [dict create running 0 failures {}]
    array unset output
    while {1} {
        while {[dict get $pool running] < $jobs && [llength $runs] > 0} {
            set runs [lassign $runs run]
            set channel [open |[list [info nameofexecutable] $sizer tables \
                -limits $limits -crossings $crossings -out $out -only $run 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sizer::tables::collect $channel $run]
            set output($channel) ""
            dict incr pool running
        }
        if {[dict get $pool running] == 0} {
            break
        }
        vwait sizer::tables::pool
    }
    return [dict get $pool failures]
}

proc sizer::tables::collect {channel run} {
    variable pool
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set text [string trim $output($channel)]
    unset output($channel)
    if {[catch {close $channel} message]} {
        dict lappend pool failures "$run: [expr {$text ne "" ? $text : $message}]"
    }
    dict incr pool running -1
}

proc sizer::tables::command {args} {
    variable limits
    variable crossings
    variable directory
    set options [sizer::options [dict create -jobs "" -limits $limits -crossings $crossings \
        -out $directory -only ""] $args]
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [core_count]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error -errorcode {SIZER USAGE} "-jobs wants a positive whole number, not '$jobs'"
    }
    set path [file normalize [dict get $options -limits]]
    set crossings_path [file normalize [dict get $options -crossings]]
    set out [file normalize [dict get $options -out]]

    set library [model_library]
    set corners [corners $path]
    set crossed [crossings $crossings_path $path]
    check_corners [concat $corners $crossed] $library
    finger_width

    set only [dict get $options -only]
    if {$only ne ""} {
        if {![regexp {^([^/]+)/([^/]+)$} $only -> corner_name name]} {
            return -code error -errorcode {SIZER USAGE} "-only wants CORNER/DEVICE, not '$only'"
        }
        device $name
        lassign [corner_or_crossing $corner_name $path $crossings_path] corner kind
        build_one $corner $name $library $out $kind
        return
    }

    # The largest grids go first and the crossings' small ones fill the tail
    set runs {}
    foreach name [device_names] {
        foreach kind {full crossing} list [list $corners $crossed] {
            set grid [grid $name $kind]
            set size [expr {[llength [dict get $grid l]] * [llength [dict get $grid vsb]] * [llength [dict get $grid vgs]]}]
            foreach corner $list {
                lappend runs [list [dict get $corner name]/$name $size]
            }
        }
    }
    set runs [lmap run [lsort -integer -decreasing -index 1 $runs] {lindex $run 0}]
    set start [clock milliseconds]
    set failures [run_pool $runs [expr {min($jobs, [llength $runs])}] $path $crossings_path $out]
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $runs] tables failed\n[join $failures \n]"
    }
    puts [format "sizer tables: %d tables (%d corners, %d crossings, %d devices) in %.1f s with %d jobs" \
        [llength $runs] [llength $corners] [llength $crossed] [llength [device_names]] \
        [expr {([clock milliseconds] - $start) / 1000.0}] $jobs]
}

sizer::command tables sizer::tables::command \
    {?-jobs N? ?-limits FILE? ?-crossings FILE? ?-out DIR? ?-only CORNER/DEVICE?} \
    "gm/ID and capacitance tables of every device at every corner and crossing"
