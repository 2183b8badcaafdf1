# Small linear networks of the hold-phase loop: AC, loop gain and margin, step and noise

# The step is fitted by the sizer bench's own fit
namespace eval :: {
    source [file join $sizer::root benches lib settle.tcl]
}

namespace eval sizer::network {
    # margin search: band, coarse points a decade, the narrowest interval it
    # splits to, and the phase step and log-magnitude slope that split one
    variable band {1.0 1e11}
    variable coarse 1
    variable finest [expr {log(10.0) / 32.0}]
    variable phase_step 30.0
    variable slope 1.0
    variable straddle [expr {log(10.0) / 4.0}]

    # the sizer bench's step: its edge, record and print step
    variable record {-edge 100e-12 -stop 80e-9 -step 20e-12}

    # noise: the noise bench's band, and points a decade
    variable noise_band {1e3 1e10}
    variable noise_points 20

    # a pivot this small against the largest entry leaves its node unsolved
    variable pivot_floor 1e-15

    variable pi [expr {acos(-1.0)}]
}

proc sizer::network::fail {message {code {SIZER INPUT}}} {
    return -code error -errorcode $code $message
}

# Builders

proc sizer::network::create {} {
    dict create nodes {} capacitors {} conductances {} transconductances {} driven {} noise {}
}

proc sizer::network::value {what text {signed 0}} {
    if {![sizer::finite $text]} {
        fail "$what is not a number: '$text'"
    }
    if {!$signed && $text < 0} {
        fail "$what must be at least zero, not $text"
    }
    expr {double($text)}
}

# Checks the network's variable and the node names, and adds new nodes
proc sizer::network::enter {variable name what args} {
    upvar 1 $variable net
    if {![info exists net] || [catch {dict get $net nodes}]} {
        fail "$what: '$name' holds no network (sizer::network::create makes one)"
    }
    foreach node $args {
        if {$node eq "" || [regexp {\s} $node]} {
            fail "$what: '$node' is not a node name"
        }
        if {$node ne "0" && $node ni [dict get $net nodes]} {
            dict lappend net nodes $node
        }
    }
}

proc sizer::network::two_terminal {variable name kind what a b amount} {
    upvar 1 $variable net
    set amount [value "the $what between $a and $b" $amount]
    if {$a eq $b} {
        fail "a $what from $a to itself"
    }
    enter net $name $what $a $b
    dict lappend net $kind [list $a $b $amount]
    return
}

proc sizer::network::capacitor {name a b farads} {
    upvar 1 $name net
    two_terminal net $name capacitors capacitor $a $b $farads
}

proc sizer::network::conductance {name a b siemens} {
    upvar 1 $name net
    two_terminal net $name conductances conductance $a $b $siemens
}

proc sizer::network::noise_source {name a b density} {
    upvar 1 $name net
    two_terminal net $name noise "noise source" $a $b $density
}

# A current GM (v(CTRL_P) - v(CTRL_N)) out of OUT_P, through the source and
# into OUT_N, as SPICE's G element
proc sizer::network::transconductance {name plus minus control_plus control_minus gm {group ""}} {
    upvar 1 $name net
    set gm [value "the transconductance from $plus to $minus" $gm 1]
    if {$plus eq $minus} {
        fail "a transconductance from $plus to itself"
    }
    if {$control_plus eq $control_minus} {
        fail "a transconductance controlled by $control_plus against itself"
    }
    if {[regexp {\s} $group]} {
        fail "'$group' is not a group name"
    }
    enter net $name transconductance $plus $minus $control_plus $control_minus
    dict lappend net transconductances [list $plus $minus $control_plus $control_minus $gm $group]
    return
}

proc sizer::network::drive {name node} {
    upvar 1 $name net
    if {$node eq "0"} {
        fail "ground cannot be driven"
    }
    enter net $name drive $node
    if {$node ni [dict get $net driven]} {
        dict lappend net driven $node
    }
    return
}

# Setup

proc sizer::network::node {net node what} {
    if {$node eq "0" || $node ni [dict get $net nodes]} {
        fail "$what: no node '$node' in the network"
    }
    return $node
}

proc sizer::network::band {arguments defaults} {
    if {[llength $arguments] == 0} {
        return $defaults
    }
    if {[llength $arguments] != 2} {
        fail "a band is given as FMIN FMAX"
    }
    lassign $arguments low high
    set low [value FMIN $low]
    set high [value FMAX $high]
    if {$low <= 0 || $high <= $low} {
        fail [format "the band needs 0 < FMIN < FMAX, not %g to %g Hz" $low $high]
    }
    list $low $high
}

# Every node that is not driven must reach ground or a driven node through
# capacitors or conductances, or no frequency solves it
proc sizer::network::check_paths {net} {
    set group [dict create 0 0]
    foreach node [dict get $net nodes] {
        dict set group $node $node
    }
    foreach node [dict get $net driven] {
        dict set group $node 0
    }
    foreach element [concat [dict get $net capacitors] [dict get $net conductances]] {
        lassign $element a b amount
        if {$amount == 0} {
            continue
        }
        set a [root $group $a]
        set b [root $group $b]
        if {$a ne $b} {
            if {$b eq "0"} {
                dict set group $a $b
            } else {
                dict set group $b $a
            }
        }
    }
    set floating {}
    foreach node [dict get $net nodes] {
        if {[root $group $node] ne "0"} {
            lappend floating $node
        }
    }
    if {[llength $floating]} {
        fail "no path of capacitance or conductance from [join $floating {, }] to ground or a driven node" \
            {SIZER RANGE}
    }
}

proc sizer::network::root {group node} {
    while {[dict get $group $node] ne $node} {
        set node [dict get $group $node]
    }
    return $node
}

# The unknowns in solving order. The fewest-connected go first to keep the
# fill low, and the nodes in last go at the end, so that a solve that needs
# only them back-substitutes only their rows.
proc sizer::network::order {net {last {}}} {
    check_paths $net
    set count [dict create]
    foreach kind {capacitors conductances transconductances} {
        foreach element [dict get $net $kind] {
            foreach node [lrange $element 0 [expr {$kind eq "transconductances" ? 3 : 1}]] {
                dict incr count $node
            }
        }
    }
    set first {}
    foreach node [dict get $net nodes] {
        if {$node ni [dict get $net driven] && $node ni $last} {
            lappend first [list $node [dict get $count $node]]
        }
    }
    set unknowns [lmap pair [lsort -integer -index 1 $first] {lindex $pair 0}]
    foreach node $last {
        if {$node ni $unknowns && $node ne "0" && $node ni [dict get $net driven]} {
            lappend unknowns $node
        }
    }
    return $unknowns
}

# G and C over the unknowns, and the columns of the driven nodes summed
# into gd and cd, all held by one input. The transconductances of group
# skip are left out.
proc sizer::network::stamp {net unknowns {skip ""}} {
    set where [dict create 0 ground]
    foreach node [dict get $net driven] {
        dict set where $node driven
    }
    set i 0
    foreach node $unknowns {
        dict set where $node $i
        incr i
    }
    set size [llength $unknowns]
    set zero [lrepeat $size 0.0]
    set G [lrepeat $size $zero]
    set C $G
    set gd $zero
    set cd $zero

    foreach {kind matrix drive} {capacitors C cd conductances G gd} {
        foreach element [dict get $net $kind] {
            lassign $element a b amount
            set a [dict get $where $a]
            set b [dict get $where $b]
            add $matrix $drive $a $a $amount
            add $matrix $drive $b $b $amount
            add $matrix $drive $a $b [expr {-$amount}]
            add $matrix $drive $b $a [expr {-$amount}]
        }
    }
    foreach element [dict get $net transconductances] {
        lassign $element plus minus control_plus control_minus gm group
        if {$group ne "" && $group eq $skip} {
            continue
        }
        set plus [dict get $where $plus]
        set minus [dict get $where $minus]
        set control_plus [dict get $where $control_plus]
        set control_minus [dict get $where $control_minus]
        add G gd $plus $control_plus $gm
        add G gd $plus $control_minus [expr {-$gm}]
        add G gd $minus $control_plus [expr {-$gm}]
        add G gd $minus $control_minus $gm
    }
    dict create G $G C $C gd $gd cd $cd where $where size $size
}

proc sizer::network::add {matrix drive row column amount} {
    upvar 1 $matrix m $drive d
    if {![string is integer -strict $row] || $amount == 0} {
        return
    }
    if {$column eq "driven"} {
        lset d $row [expr {[lindex $d $row] + $amount}]
    } elseif {$column ne "ground"} {
        lset m $row $column [expr {[lindex $m $row $column] + $amount}]
    }
}

proc sizer::network::largest {matrix} {
    set most 0.0
    foreach row $matrix {
        foreach entry $row {
            if {abs($entry) > $most} {
                set most [expr {abs($entry)}]
            }
        }
    }
    return $most
}

# The nonzero entries of G and C by row, as {column g c ...}
proc sizer::network::pattern {G C} {
    lmap g_row $G c_row $C {
        set row {}
        set j 0
        foreach g $g_row c $c_row {
            if {$g != 0 || $c != 0} {
                lappend row $j $g $c
            }
            incr j
        }
        set row
    }
}

# The rows that hold each column
proc sizer::network::holders {pattern} {
    set holders [lrepeat [llength $pattern] {}]
    set i 0
    foreach row $pattern {
        foreach {j g c} $row {
            lset holders $j [concat [lindex $holders $j] $i]
        }
        incr i
    }
    return $holders
}

# The rows of G + j omega C as dicts of column -> {re im}
proc sizer::network::rows {pattern omega} {
    lmap row $pattern {
        set entries [dict create]
        foreach {j g c} $row {
            dict set entries $j [list $g [expr {$omega * $c}]]
        }
        set entries
    }
}

# Complex solve by Gaussian elimination with partial pivoting, kept sparse:
# each row is a dict of its nonzero entries, and holders lists the rows
# that hold each column, fill included. Rows are not swapped; the pivot of
# column k is the largest of the rows not used yet. Only the last keep
# unknowns are back-substituted and returned, as {re im} pairs.
proc sizer::network::solve {rows holders rhs keep names scale where} {
    variable pivot_floor
    set size [llength $rows]
    set floor [expr {$pivot_floor * $scale}]
    set used [lrepeat $size 0]
    set pivots {}
    for {set k 0} {$k < $size} {incr k} {
        set best -1.0
        foreach i [lindex $holders $k] {
            if {[lindex $used $i]} {
                continue
            }
            lassign [dict get [lindex $rows $i] $k] ar ai
            set magnitude [expr {abs($ar) + abs($ai)}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $i
            }
        }
        if {$best <= $floor} {
            fail "the network is singular $where, at node [singular $rows $used $k $floor $names]" {SIZER RANGE}
        }
        lset used $pivot 1
        lappend pivots $pivot
        set top [lindex $rows $pivot]
        lassign [dict get $top $k] pr pi
        set d [expr {$pr * $pr + $pi * $pi}]
        set ir [expr {$pr / $d}]
        set ii [expr {-$pi / $d}]
        lassign [lindex $rhs $pivot] br bi

        foreach i [lindex $holders $k] {
            if {[lindex $used $i]} {
                continue
            }
            # the row is taken out of the list so that it is edited in place
            set row [lindex $rows $i]
            lset rows $i {}
            lassign [dict get $row $k] ar ai
            dict unset row $k
            set fr [expr {$ar * $ir - $ai * $ii}]
            set fi [expr {$ar * $ii + $ai * $ir}]
            dict for {j entry} $top {
                if {$j == $k} {
                    continue
                }
                lassign $entry ur ui
                if {[dict exists $row $j]} {
                    lassign [dict get $row $j] xr xi
                    dict set row $j [list [expr {$xr - ($fr * $ur - $fi * $ui)}] [expr {$xi - ($fr * $ui + $fi * $ur)}]]
                } else {
                    dict set row $j [list [expr {-($fr * $ur - $fi * $ui)}] [expr {-($fr * $ui + $fi * $ur)}]]
                    lset holders $j [concat [lindex $holders $j] $i]
                }
            }
            lset rows $i $row
            if {$br != 0.0 || $bi != 0.0} {
                lassign [lindex $rhs $i] xr xi
                lset rhs $i [list [expr {$xr - ($fr * $br - $fi * $bi)}] [expr {$xi - ($fr * $bi + $fi * $br)}]]
            }
        }
    }

    # back substitution of the last keep unknowns
    set x [lrepeat $size {0.0 0.0}]
    for {set k [expr {$size - 1}]} {$k >= $size - $keep} {incr k -1} {
        set pivot [lindex $pivots $k]
        lassign [lindex $rhs $pivot] sr si
        dict for {j entry} [lindex $rows $pivot] {
            lassign $entry ar ai
            if {$j == $k} {
                set pr $ar
                set pi $ai
                continue
            }
            lassign [lindex $x $j] vr vi
            set sr [expr {$sr - ($ar * $vr - $ai * $vi)}]
            set si [expr {$si - ($ar * $vi + $ai * $vr)}]
        }
        set d [expr {$pr * $pr + $pi * $pi}]
        lset x $k [list [expr {($sr * $pr + $si * $pi) / $d}] [expr {($si * $pr - $sr * $pi) / $d}]]
    }
    lrange $x [expr {$size - $keep}] end
}

# The node to blame for a singular column k: one whose row is empty, where
# there is one (a node held only by capacitors at 0 Hz), else column k's
proc sizer::network::singular {rows used k floor names} {
    set i 0
    foreach row $rows used_row $used {
        if {!$used_row} {
            set most 0.0
            dict for {j entry} $row {
                lassign $entry re im
                set most [expr {max($most, abs($re) + abs($im))}]
            }
            if {$most <= $floor} {
                return [lindex $names $i]
            }
        }
        incr i
    }
    lindex $names $k
}

proc sizer::network::at {omega} {
    variable pi
    format "at %.4g Hz" [expr {$omega / (2.0 * $pi)}]
}

# AC

# Node voltages for u = 1 at angular frequency omega
proc sizer::network::ac {net omega} {
    set omega [value OMEGA $omega]
    set unknowns [order $net]
    set system [stamp $net $unknowns]
    dict with system {}
    set rhs [lmap g $gd c $cd {list [expr {-$g}] [expr {-$omega * $c}]}]
    set scale [expr {[largest $G] + $omega * [largest $C]}]
    set pattern [pattern $G $C]
    set values [solve [rows $pattern $omega] [holders $pattern] $rhs $size $unknowns $scale [at $omega]]
    set result [dict create]
    foreach node [dict get $net nodes] {
        if {$node in [dict get $net driven]} {
            dict set result $node {1.0 0.0}
        } else {
            dict set result $node [lindex $values [lsearch -exact $unknowns $node]]
        }
    }
    return $result
}

# Loop gain

# The loop of a group opened at its control pair: the network without the
# group's transconductances, the currents that a test voltage of 1 in place
# of their control drives, and where v(CTRL_P) - v(CTRL_N) is read. A member
# controlled by the pair reversed counts with its sign turned.
proc sizer::network::loop {net group} {
    if {$group eq ""} {
        fail "no group named"
    }
    set members {}
    foreach element [dict get $net transconductances] {
        if {[lindex $element 5] eq $group} {
            lappend members $element
        }
    }
    if {[llength $members] == 0} {
        fail "no transconductance of group '$group' in the network"
    }
    lassign [lindex $members 0] - - control_plus control_minus
    set controls [list $control_plus $control_minus]
    set reversed [list $control_minus $control_plus]
    set sources {}
    foreach element $members {
        lassign $element plus minus this_plus this_minus gm
        set pair [list $this_plus $this_minus]
        if {$pair eq $reversed} {
            set gm [expr {-$gm}]
        } elseif {$pair ne $controls} {
            fail "group '$group' has transconductances controlled by $control_plus, $control_minus and by\
                $this_plus, $this_minus; a group is opened at one control pair"
        }
        lappend sources [list $plus $minus $gm]
    }

    set unknowns [order $net $controls]
    set system [stamp $net $unknowns $group]
    set size [dict get $system size]
    set where [dict get $system where]
    set current [lrepeat $size 0.0]
    foreach source $sources {
        lassign $source plus minus gm
        foreach node [list $plus $minus] sign {-1.0 1.0} {
            set row [dict get $where $node]
            if {[string is integer -strict $row]} {
                lset current $row [expr {[lindex $current $row] + $sign * $gm}]
            }
        }
    }

    # the control nodes that are unknowns, each read with its sign
    set read {}
    foreach node $controls sign {1.0 -1.0} {
        set row [dict get $where $node]
        if {[string is integer -strict $row]} {
            lappend read [list $row $sign]
        }
    }
    set keep 0
    foreach pair $read {
        set keep [expr {max($keep, $size - [lindex $pair 0])}]
    }
    set pattern [pattern [dict get $system G] [dict get $system C]]
    dict create pattern $pattern holders [holders $pattern] \
        current [lmap entry $current {list $entry 0.0}] read $read keep $keep size $size unknowns $unknowns \
        scale_G [largest [dict get $system G]] scale_C [largest [dict get $system C]]
}

proc sizer::network::opened {loop omega} {
    dict with loop {}
    set values [solve [rows $pattern $omega] $holders $current $keep $unknowns \
        [expr {$scale_G + $omega * $scale_C}] [at $omega]]
    set first [expr {$size - $keep}]
    set re 0.0
    set im 0.0
    foreach pair $read {
        lassign $pair row sign
        lassign [lindex $values [expr {$row - $first}]] vr vi
        set re [expr {$re - $sign * $vr}]
        set im [expr {$im - $sign * $vi}]
    }
    list $re $im
}

# T(j omega) = -(v(CTRL_P) - v(CTRL_N)), positive at DC for negative feedback
proc sizer::network::loop_gain {net group omega} {
    set omega [value OMEGA $omega]
    opened [loop $net $group] $omega
}

# Margin. We read T on a coarse log grid over the band and halve an interval
# while its ends differ in phase by more than phase_step, while they lie on
# either side of |T| = 1 and it is wider than straddle, or while either end
# lies nearer |T| = 1 in ln |T| than slope times its width in ln f, down to
# finest. Each crossing is then narrowed by false position on ln |T| against
# ln f (the Illinois rule, which keeps the bracket as bisection does). The
# phase is followed from FMIN through every point, each step of it under
# phase_step, and the worst margin of all crossings is reported.
proc sizer::network::margin {net group args} {
    variable band
    variable coarse
    variable finest
    variable phase_step
    variable slope
    variable straddle
    variable pi
    lassign [sizer::network::band $args $band] low high
    set loop [loop $net $group]

    set decades [expr {log10($high / $low)}]
    set count [expr {max(2, int(ceil($decades * $coarse)))}]
    set start [expr {log($low)}]
    set width [expr {(log($high) - $start) / $count}]
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$start + $k * $width}]
        lappend points [point $loop $x]
    }

    # split until no interval asks for it
    set split 1
    while {$split} {
        set split 0
        set next [list [lindex $points 0]]
        foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
            lassign $left xa ma pa
            lassign $right xb mb pb
            set span [expr {$xb - $xa}]
            if {$span > $finest
                    && (abs([turn $pa $pb]) > $phase_step
                        || (($ma >= 0) != ($mb >= 0) && $span > $straddle)
                        || (($ma >= 0) == ($mb >= 0) && min(abs($ma), abs($mb)) < $slope * $span))} {
                lappend next [point $loop [expr {0.5 * ($xa + $xb)}]]
                set split 1
            }
            lappend next $right
        }
        set points $next
    }

    # A loop lags at low frequencies, so the phase at FMIN is taken between
    # -270 and 90 degrees. A positive-feedback loop then reads -180 there.
    lassign [lindex $points 0] - magnitude phase
    set dc_gain [expr {exp($magnitude)}]
    if {$magnitude < 0} {
        fail [format "the loop gain of group '%s' is %.4g at %.4g Hz, below 1, so it has no crossing" \
            $group $dc_gain $low] {SIZER RANGE}
    }
    if {$phase > 90.0} {
        set phase [expr {$phase - 360.0}]
    }
    set unwrapped [list $phase]
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        set phase [expr {$phase + [turn [lindex $left 2] [lindex $right 2]]}]
        lappend unwrapped $phase
    }

    set margins {}
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] phase [lrange $unwrapped 0 end-1] {
        if {([lindex $left 1] >= 0) == ([lindex $right 1] >= 0)} {
            continue
        }
        lassign [crossing $loop $left $right] x crossing_phase
        set degrees [expr {180.0 + $phase + [turn [lindex $left 2] $crossing_phase]}]
        lappend margins [list [expr {exp($x)}] $degrees]
    }
    if {[llength $margins] == 0} {
        lassign [lindex $points end] - magnitude
        fail [format "the loop gain of group '%s' stays above 1 from %.4g Hz to %.4g Hz (%.4g there): no crossing" \
            $group $low $high [expr {exp($magnitude)}]] {SIZER RANGE}
    }
    set worst 0
    for {set i 1} {$i < [llength $margins]} {incr i} {
        if {[lindex $margins $i 1] < [lindex $margins $worst 1]} {
            set worst $i
        }
    }
    lassign [lindex $margins $worst] hertz degrees
    dict create crossing_hz $hertz phase_margin_deg $degrees dc_gain $dc_gain \
        crossings [llength $margins] margins $margins
}

# {ln f, ln |T|, phase in degrees} at ln f = x
proc sizer::network::point {loop x} {
    variable pi
    lassign [opened $loop [expr {2.0 * $pi * exp($x)}]] re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        set magnitude 1e-300
    }
    list $x [expr {log($magnitude)}] [expr {atan2($im, $re) * 180.0 / $pi}]
}

# From one phase to another the short way round, in degrees
proc sizer::network::turn {from to} {
    set change [expr {fmod($to - $from, 360.0)}]
    if {$change > 180.0} {
        set change [expr {$change - 360.0}]
    } elseif {$change <= -180.0} {
        set change [expr {$change + 360.0}]
    }
    return $change
}

# ln f and the phase where ln |T| = 0 between two points on either side
proc sizer::network::crossing {loop left right} {
    lassign $left xa ma
    lassign $right xb mb
    set side 0
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {($xa * $mb - $xb * $ma) / ($mb - $ma)}]
        lassign [point $loop $x] x m p
        if {abs($m) < 1e-8 || $xb - $xa < 1e-10} {
            break
        }
        if {($m >= 0) == ($ma >= 0)} {
            set xa $x
            set ma $m
            if {$side == -1} {
                set mb [expr {0.5 * $mb}]
            }
            set side -1
        } else {
            set xb $x
            set mb $m
            if {$side == 1} {
                set ma [expr {0.5 * $ma}]
            }
            set side 1
        }
    }
    list $x $p
}

# Step

# Trapezoidal rule at a fixed step h: the LU of C/h + G/2 is factored once,
# and each step solves it for (C/h - G/2) v plus the drive's terms. A node
# whose own C_ii/G_ii is under h (a node without capacitance among them)
# takes backward Euler instead, C/h + G against C/h, because under the
# trapezoidal rule its error would alternate from step to step, nearly
# undamped. Its own lag is then about C_ii/G_ii, which is small against
# any time constant the fit sees.
proc sizer::network::step {net output args} {
    variable record
    if {[llength $args] % 2} {
        fail "step options come in pairs"
    }
    set options $record
    foreach {option text} $args {
        if {![dict exists $record $option]} {
            fail "unknown step option '$option' (-edge, -stop or -step)"
        }
        dict set options $option [value $option $text]
    }
    set edge [dict get $options -edge]
    set stop [dict get $options -stop]
    set h [dict get $options -step]
    if {$h <= 0 || $stop < 2 * $h} {
        fail "the step must be above zero and the stop at least two steps, not -step $h -stop $stop"
    }
    node $net $output OUTPUT
    set driven [expr {$output in [dict get $net driven]}]

    set unknowns [order $net]
    set system [stamp $net $unknowns]
    dict with system {}
    set A {}
    set B {}
    set now {}
    set before {}
    set i 0
    foreach g $G c $C g_drive $gd c_drive $cd {
        set half 0.5
        if {[lindex $c $i] < $h * abs([lindex $g $i])} {
            set half 1.0
        }
        lappend A [lmap gij $g cij $c {expr {$cij / $h + $half * $gij}}]
        set row {}
        set j 0
        foreach gij $g cij $c {
            set entry [expr {$cij / $h - (1.0 - $half) * $gij}]
            if {$entry != 0} {
                lappend row $j $entry
            }
            incr j
        }
        lappend B $row
        lappend now [expr {-($c_drive / $h + $half * $g_drive)}]
        lappend before [expr {$c_drive / $h - (1.0 - $half) * $g_drive}]
        incr i
    }
    lassign [factor $A $unknowns] sequence lower upper inverse
    set B [lmap i $sequence {lindex $B $i}]
    set now [lmap i $sequence {lindex $now $i}]
    set before [lmap i $sequence {lindex $before $i}]
    set upper [lreverse $upper]
    set inverse [lreverse $inverse]
    set index [lsearch -exact $unknowns $output]

    set count [expr {int(floor($stop / $h + 1e-9))}]
    set v [lrepeat $size 0.0]
    set u 0.0
    set samples [list [list 0.0 0.0]]
    for {set k 1} {$k <= $count} {incr k} {
        set time [expr {$k * $h}]
        set last $u
        set u [expr {$time >= $edge ? 1.0 : $time / $edge}]

        # forward substitution as the right-hand side is formed
        set y {}
        foreach row $B low $lower n $now b $before {
            set sum [expr {$n * $u + $b * $last}]
            foreach {j entry} $row {
                set sum [expr {$sum + $entry * [lindex $v $j]}]
            }
            foreach {j entry} $low {
                set sum [expr {$sum - $entry * [lindex $y $j]}]
            }
            lappend y $sum
        }

        set i $size
        foreach sum [lreverse $y] high $upper scale $inverse {
            incr i -1
            foreach {j entry} $high {
                set sum [expr {$sum - $entry * [lindex $v $j]}]
            }
            lset v $i [expr {$sum * $scale}]
        }
        lappend samples [list $time [expr {$driven ? $u : [lindex $v $index]}]]
    }
    return $samples
}

# LU with partial pivoting of a real matrix: the rows in pivot order, the
# nonzero entries of L and U by row as {column entry ...}, and 1/U_ii
proc sizer::network::factor {matrix names} {
    variable pivot_floor
    set size [llength $matrix]
    set floor [expr {$pivot_floor * [largest $matrix]}]
    set sequence {}
    for {set i 0} {$i < $size} {incr i} {
        lappend sequence $i
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        set top [lindex $matrix $pivot $k]
        if {abs($top) <= $floor} {
            fail "the step's matrix is singular at node [lindex $names $k]" {SIZER RANGE}
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set row [lindex $sequence $k]
            lset sequence $k [lindex $sequence $pivot]
            lset sequence $pivot $row
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set entry [lindex $matrix $i $k]
            if {$entry == 0} {
                continue
            }
            set ratio [expr {$entry / $top}]
            for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $ratio * [lindex $matrix $k $j]}]
            }
            lset matrix $i $k $ratio
        }
    }
    set lower {}
    set upper {}
    set inverse {}
    for {set i 0} {$i < $size} {incr i} {
        set low {}
        set high {}
        for {set j 0} {$j < $size} {incr j} {
            set entry [lindex $matrix $i $j]
            if {$j < $i && $entry != 0} {
                lappend low $j $entry
            } elseif {$j > $i && $entry != 0} {
                lappend high $j $entry
            }
        }
        lappend lower $low
        lappend upper $high
        lappend inverse [expr {1.0 / [lindex $matrix $i $i]}]
    }
    list $sequence $lower $upper $inverse
}

# The settling time constant of {time value} samples, by the sizer bench's fit
proc sizer::network::fit {samples} {
    if {[llength $samples] < 2} {
        fail "a step needs at least two samples, not [llength $samples]"
    }
    foreach sample $samples {
        if {[llength $sample] != 2 || [catch {expr {abs([lindex $sample 0]) + abs([lindex $sample 1]) < Inf}} finite]
                || !$finite} {
            fail "a sample is a time and a value, not '$sample'"
        }
    }
    if {[catch {settle::tau $samples} tau]} {
        fail "the step cannot be fitted: $tau" {SIZER RANGE}
    }
    return $tau
}

# Noise

# Output noise power in V^2 over the band. One adjoint solve a frequency,
# Y^T z = e_out, gives the transimpedance z_a - z_b of every source at once,
# and the density is summed by the trapezoidal rule in ln f.
proc sizer::network::noise {net output args} {
    variable noise_band
    variable noise_points
    variable pi
    lassign [band $args $noise_band] low high
    node $net $output OUTPUT
    if {$output in [dict get $net driven]} {
        fail "OUTPUT $output is driven, so it carries no noise"
    }
    if {[llength [dict get $net noise]] == 0} {
        fail "the network has no noise source"
    }
    set unknowns [order $net]
    set system [stamp $net $unknowns]
    dict with system {}
    set transposed [pattern [transpose $G] [transpose $C]]
    set holders [holders $transposed]
    set unit [lrepeat $size {0.0 0.0}]
    lset unit [dict get $where $output] {1.0 0.0}
    set scale_G [largest $G]
    set scale_C [largest $C]
    set sources {}
    foreach element [dict get $net noise] {
        lassign $element a b density
        lappend sources [list [dict get $where $a] [dict get $where $b] $density]
    }

    set count [expr {max(2, int(ceil(log10($high / $low) * $noise_points)))}]
    set step [expr {log($high / $low) / $count}]
    set total 0.0
    for {set k 0} {$k <= $count} {incr k} {
        set hertz [expr {$low * exp($k * $step)}]
        set omega [expr {2.0 * $pi * $hertz}]
        set z [solve [rows $transposed $omega] $holders $unit $size $unknowns \
            [expr {$scale_G + $omega * $scale_C}] [at $omega]]
        set density 0.0
        foreach source $sources {
            lassign $source a b amount
            set re 0.0
            set im 0.0
            if {[string is integer -strict $a]} {
                lassign [lindex $z $a] re im
            }
            if {[string is integer -strict $b]} {
                lassign [lindex $z $b] br bi
                set re [expr {$re - $br}]
                set im [expr {$im - $bi}]
            }
            set density [expr {$density + $amount * ($re * $re + $im * $im)}]
        }
        set weight [expr {($k == 0 || $k == $count) ? 0.5 : 1.0}]
        set total [expr {$total + $weight * $step * $hertz * $density}]
    }
    return $total
}

proc sizer::network::transpose {matrix} {
    set result {}
    set size [llength $matrix]
    for {set j 0} {$j < $size} {incr j} {
        lappend result [lmap row $matrix {lindex $row $j}]
    }
    return $result
}
