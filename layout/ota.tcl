source [file join [file dirname [file normalize [info script]]] common.tcl]

guarded {
    lassign [start_layout ota] ports devices
    set mos [dict create]
    set caps [dict create]
    dict for {name device} $devices {
        if {[dict get $device kind] eq "c"} {
            dict set caps $name $device
        } else {
            dict set mos $name $device
        }
    }
    set splits {XMT 5 XMIP 2 XMIM 2 XMSP 8 XMSM 8 XMCP 4 XMCM 4 XMNP 3 XMNM 3}
    foreach booster {BP1 BP2 BN1 BN2} {
        foreach device {A B LA LB} {
            lappend splits XM$booster$device 2
        }
    }
    set pieces [make_pieces $mos $splits]

    # dummies at the ends of every row of the main branches, and of the
    # boosters' pairs and mirrors
    foreach {dummy like nf} {
        DT1 XMT.1 2       DT2 XMT.3 2
        DIN1 XMIP.1 2     DIN2 XMIP.2 2
        DN1 XMNP.1 2      DN2 XMNM.3 2
        DK1 XMKP 2        DK2 XMKM 2
        DS1 XMSP.1 2      DS2 XMSP.2 2
        DC1 XMCP.1 2      DC2 XMCP.2 2
        DC3 XMCP.3 2      DC4 XMCP.4 2
        DS3 XMSM.3 2      DS4 XMSM.4 2
        DS5 XMSP.5 2      DS6 XMSP.6 2
        DS7 XMSM.7 2      DS8 XMSM.8 2
        DBA1 XMBP1A.1 1   DBA2 XMBP2A.1 1
        DNA1 XMBN1A.1 1   DNA2 XMBN2A.1 1
        DBL1 XMBP1LA.1 1  DBL2 XMBP2LA.1 1
    } {
        dict set pieces $dummy [dummy_piece [dict get $pieces $like] $nf]
    }

    # Main NMOS: the tail in the outer rows faces the rails, the pair is
    # ABBA, and the cascodes and sinks sit above it.
    set main_n {
        {n top {DT1 XMT.1 XMT.2 XMT.3 DT2} 3}
        {n top {DIN1 XMIP.1 XMIM.1 XMIM.2 XMIP.2 DIN2} 3}
        {n bottom {DN1 XMNP.1 XMNM.1 XMNP.2 XMNM.2 XMNP.3 XMNM.3 DN2} 4}
        {n bottom {DK1 XMKP XMT.4 XMT.5 XMKM DK2} 3}
    }
    # Folding sources in the outer rows with the cascodes between them
    set main_p {
        {p top {DS1 XMSP.1 XMSM.1 XMSM.2 XMSP.2 DS2} 3}
        {p top {DC1 XMCP.1 XMCM.1 XMCM.2 XMCP.2 DC2} 3}
        {p bottom {DC3 XMCP.3 XMCM.3 XMCM.4 XMCP.4 DC4} 3}
        {p bottom {DS3 XMSM.3 XMSP.3 XMSP.4 XMSM.4 DS4} 3}
    }
    set more_p {
        {p top {DS5 XMSP.5 XMSM.5 XMSM.6 XMSP.6 DS6} 3}
        {p bottom {DS7 XMSM.7 XMSP.7 XMSP.8 XMSM.8 DS8} 3}
    }
    # Boosters, clamps, clock inverters and switches. Each booster's pair
    # and mirror is ABBA, the boosters of the two sides mirrored about the
    # axis.
    set boost_n {
        {n top {XMBP1T XMBN1T XMI1N XMI2N XMBN2T XMBP2T} 3}
        {n top {DBA1 XMBP1A.1 XMBP1B.1 XMBP1B.2 XMBP1A.2 XMBP1Q XMQP
                XMQM XMBP2Q XMBP2A.2 XMBP2B.2 XMBP2B.1 XMBP2A.1 DBA2} 7}
        {n bottom {DNA1 XMBN1A.1 XMBN1B.1 XMBN1B.2 XMBN1A.2
                XMBN2A.2 XMBN2B.2 XMBN2B.1 XMBN2A.1 DNA2} 5}
        {n bottom {XMQNP XMW1N XMW2N XMW3N XMW4N XMSON XMW5N XMW6N XMW7N XMW8N XMQNM} 5}
    }
    set boost_p {
        {p top {DBL1 XMBP1LA.1 XMBP1LB.1 XMBP1LB.2 XMBP1LA.2 XMBN1LA.1 XMBN1LB.1 XMBN1LB.2 XMBN1LA.2 XMI1P
                XMI2P XMBN2LA.2 XMBN2LB.2 XMBN2LB.1 XMBN2LA.1 XMBP2LA.2 XMBP2LB.2 XMBP2LB.1 XMBP2LA.1 DBL2} 10}
        {p bottom {XMW1P XMW2P XMW3P XMW4P XMSOP XMW5P XMW6P XMW7P XMW8P} 4}
    }

    set stack {}
    foreach {supply rows} [list VSS $main_n VDD $main_p VDD $more_p VSS $boost_n VDD $boost_p] {
        lappend stack $supply
        foreach row $rows {
            lappend stack {*}[place_rows $pieces [list $row]]
        }
        lappend stack $supply
    }

    set placed {}
    foreach entry $stack {
        if {[llength $entry] > 1} {
            lappend placed {*}[dict keys [dict get $entry layouts]]
        }
    }
    check_placed $mos $pieces $placed

    build_stack $stack $ports [dict create caps $caps pitch 700 \
            pairs {foldp foldm OUTP OUTM gcp gcm gnp gnm snp snm INP INM ap am bp bm}]

    finish_layout ota
}
exit 0
