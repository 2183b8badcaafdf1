source [file join [file dirname [file normalize [info script]]] common.tcl]

guarded {
    lassign [start_layout latch] ports devices
    # The clock inverter sits on the axis. Two fingers put its clkb drain in
    # the middle, because one finger leaves clkb nearer op than om.
    set pieces [make_pieces $devices {XM3 2 XM4 2 XM5 2} {XM1 2 XM2 2}]

    # The core sits under the logic, both mirrored about x = 0. The input pair
    # is interdigitated ABAB with the tail switch in the middle, so the mirror
    # turns every XM4 piece into an XM5 piece. xp and xm then overlap, and they
    # swap tracks at the axis to keep their wiring mirrored too. The
    # cross-coupled NMOS sit over the middle and the PMOS over them. The logic
    # keeps the clock inverter on the axis.
    set pair {{n top {XM4.1 XM5.1 XM3.1 XM3.2 XM4.2 XM5.2} 3}}
    set cross {{n top {XM6 1200 XM7} 2}}
    set loads {{p bottom {XM12 XM10 XM8 XM9 XM11 XM13} 3}}
    set logic {
        {n top {XM23 XM22 XM14 XM1 XM16 XM18 XM19} 4}
        {p bottom {XM25 XM24 XM15 XM2 XM17 XM20 XM21} 4}
    }
    set stack {VSS}
    foreach group [list $pair $cross $loads] {
        lappend stack {*}[place_rows $pieces $group]
    }
    lappend stack VDD VSS {*}[place_rows $pieces $logic] VDD

    set layouts [dict create]
    foreach entry $stack {
        if {[llength $entry] > 1} {
            set layouts [dict merge $layouts [dict get $entry layouts]]
        }
    }
    check_placed $devices $pieces [dict keys $layouts]

    # Nets of the two halves are paired so that they get mirrored tracks.
    # The xp and xm spines are wished two pitches out from om and op, which
    # would otherwise draw them next to their own and load om and op. clkb
    # goes between the crossing om and op, so that it couples to both alike.
    # xp and xm, and INP and INM over them, swap tracks at the axis. The
    # first of a pair jogs on m2 under the other's m3 bridge. The bridge
    # picks up about 0.01 fF more from clkb, and with it on xm the offset is
    # 0.05 mV against 0.14 mV the other way round.
    set pitch 630
    build_stack $stack $ports [dict create pitch $pitch \
            pairs {xp xm om op s r Q QB qm qbm INP INM} \
            balanced {xp xm om op} order {op clkb om} crossing {xp xm INP INM} \
            wishes [list xp [expr {-4 * $pitch}] xm [expr {4 * $pitch}]]]

    finish_layout latch
}
exit 0
