source [file join [file dirname [file normalize [info script]]] common.tcl]

guarded {
    lassign [start_layout bias] ports devices

    # Each mirror device is cut in two halves, one in each row of its ring.
    # The NMOS are first folded into two narrower fingers to allow that.
    set halves {}
    set folds {}
    foreach name {XMM0 XMM1 XMM2 XMM3 XMM4} {
        lappend halves $name 2
        lappend folds $name 2
    }
    foreach name {XMP0 XMP1 XMP2 XMP4 XMP5 XMP6 XMP7} {
        lappend halves $name 2
    }
    set pieces [make_pieces $devices $halves $folds]

    # dummies at both ends of each mirror, in each row
    foreach {dummies like} {{DMN1 DMN2 DMN3 DMN4} XMM0.1 {DMP1 DMP2 DMP3 DMP4} XMP0.1} {
        foreach dummy $dummies {
            dict set pieces $dummy [dummy_piece [dict get $pieces $like] 1]
        }
    }

    # Both mirrors are common-centroid. Each row of a ring holds one half of
    # every mirror device, the second row in the reverse order of the first,
    # with the diode in the middle. Columns right of the diode are mirrored,
    # so every device but the diode has a half of each orientation. The
    # resistors stand in the upper NMOS row, the pull-ups at its right end.
    # Their VDD ends lie inside the substrate ring, so VDD takes a track
    # there and a spine to its nearest rail.
    set nmos {
        {n top {XMB0 XMNC XMI0 DMN1 XMM3.1 XMM2.1 XMM0.1 XMM1.1 XMM4.1 DMN2 XMC2 XMK1 - -} 7}
        {n bottom {XMT0 XMC3 XR1 DMN3 XMM4.2 XMM1.2 XMM0.2 XMM2.2 XMM3.2 DMN4 XR4 XR0 XR3 XR2} 7}
    }
    set pmos {
        {p top {XMPC DMP1 XMP5.1 XMP4.1 XMP7.1 XMP0.1 XMP2.1 XMP6.1 XMP1.1 DMP2 -} 6}
        {p bottom {XMS0 DMP3 XMP1.2 XMP6.2 XMP2.2 XMP0.2 XMP7.2 XMP4.2 XMP5.2 DMP4 XMC0} 6}
    }
    set placed {}
    foreach row [concat $nmos $pmos] {
        lappend placed {*}[lindex $row 2]
    }
    check_placed $devices $pieces $placed
    set stack [list VSS {*}[place_rows $pieces $nmos] VSS VDD {*}[place_rows $pieces $pmos] VDD]

    build_stack $stack $ports {}

    finish_layout bias
}
exit 0
