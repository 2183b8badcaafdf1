# The hold-phase network of the sizer bench: decks and figures
source [file join [file dirname [info script]] settle.tcl]
source [file join [file dirname [info script]] noise.tcl]

namespace eval hold {
    # the largest residue a side, the stage's gain and the error allowed a side
    variable residue 0.28
    variable gain 4.0
    variable allowed 0.4e-3
    # the DC transfer's sweep of the differential output, a little past the
    # end segments' 0.56 V, in steps that move gain_error_pct by under 0.001
    # points against half of them (doc/ci_budget.rst, Steps of the benches)
    variable sweep 0.57
    variable sweep_step 0.01
    variable vcm 0.65
    # track until 10 ns, hold from 11 ns for a stretched 80 ns, so that a
    # slow tail still reaches 0.1% in the first half of the record, where the
    # settling fit looks for it
    variable hold_start 11e-9
    variable hold_end 91e-9
    # the operating point that .noise needs (design review R7), and the
    # most that a transient's outputs may start from VCM
    variable op_limit 10e-3
    variable start_limit 10e-3
    # the held CMFB must bring the outputs' common mode this close to VCM,
    # in at most this many secant steps
    variable servo_limit 0.1e-3
    variable secant_steps 5
    # print step of the transients, which also caps ngspice's own step
    # (doc/ci_budget.rst, Steps of the benches)
    variable step 20e-12
}

# What a hold-phase bench needs from signoff and the sizer: the corner's
# network, the run folder, the supply, the header and the netlist, which
# must hold the amplifier and its bias
proc hold::setup {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set; this bench runs under signoff"
        }
    }
    cells $env(SIGNOFF_NETLIST) {ota bias}
    dict create \
        network [network [file join $sizer::root build sizer predictions.tsv] $env(SIGNOFF_CORNER)] \
        folder $env(SIGNOFF_DIR) vdd $env(SIGNOFF_VDD) header $env(SIGNOFF_HEADER) \
        netlist $env(SIGNOFF_NETLIST)
}

# Fails unless the netlist defines each of the subcircuits
proc hold::cells {path names} {
    set defined {}
    foreach record [sizer::records $path netlist] {
        lassign [lindex $record 1] keyword name
        if {[string equal -nocase $keyword .subckt]} {
            lappend defined [string tolower $name]
        }
    }
    set missing {}
    foreach name $names {
        if {[string tolower $name] ni $defined} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "the netlist $path defines no [join $missing { and no }]; the bench's cells must be [join $names { and }]"
    }
}

# The sizer's figures at a corner from the predictions that sizer size -out wrote
proc hold::network {path corner} {
    if {![file isfile $path]} {
        error "no predictions file $path (make build/sizer/predictions.tsv)"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set header {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach name {corner tau_s noise_hold_v settle_time_s G_tau C_s_F C_f_F C_k_F C_L_F vsum_V} {
                if {$name ni $header} {
                    error "$path:$number: the header has no column $name"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields under a header of [llength $header]"
        }
        set row {}
        foreach name $header value $fields {
            if {$name ne "corner" && ![sizer::finite $value]} {
                error "$path:$number: $name is not a number: '$value'"
            }
            dict set row $name $value
        }
        if {[dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "$path has no prediction for corner $corner"
}

proc hold::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Sources, bias, network and the amplifier, shared by both decks
proc hold::circuit {network vdd header netlist} {
    variable vcm
    dict with network {}
    return [join [list \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VDD vdd 0 $vdd" "IB vdd ibias 10u" "VCM vcm 0 $vcm" \
        "XB ibias vbt vbp vbnc vsum vrn vrp vbb vdd 0 bias" \
        "CSP bp sp $C_s_F" "CSM bm sm $C_s_F" "CFP sp outp $C_f_F" "CFM sm outm $C_f_F" \
        "CKP sp 0 $C_k_F" "CKM sm 0 $C_k_F" "CLP outp 0 $C_L_F" "CLM outm 0 $C_L_F" \
        "X1 sm sp vcm ph1 ph2 vbnc vbt vbp vrn vrp vbb outp outm cmfb vdd 0 ota"] \n]
}

# The bottom plates of C_s step by the residue over the gain, so each output
# moves by the largest residue. Bench switches hold the summing nodes at
# VSUM in track.
proc hold::step_body {network vdd header netlist} {
    variable residue
    variable gain
    variable vcm
    variable hold_start
    set step [expr {$residue / $gain}]
    set track_end [expr {$hold_start - 1e-9}]
    set edge [expr {$hold_start + 100e-12}]
    join [list \
        [circuit $network $vdd $header $netlist] \
        "VP1 ph1 0 pwl(0 $vdd $track_end $vdd [expr {$track_end + 100e-12}] 0)" \
        "VP2 ph2 0 pwl(0 0 $hold_start 0 $edge $vdd)" \
        "VSP bp 0 pwl(0 $vcm $hold_start $vcm $edge [expr {$vcm - $step}])" \
        "VSM bm 0 pwl(0 $vcm $hold_start $vcm $edge [expr {$vcm + $step}])" \
        "SRP sp vsum ph1 0 reset" "SRM sm vsum ph1 0 reset" \
        ".model reset sw vt=[expr {$vdd / 2}] vh=0.01 ron=100 roff=1e12"] \n
}

# The step from the steady state: CMFB is held where the servo found it and
# let go in the gap between track and hold
proc hold::step_deck {network vdd header netlist cmfb} {
    variable hold_start
    variable hold_end
    variable step
    return [join [list \
        "* sizer bench: the largest residue step in the hold-phase network" \
        [step_body $network $vdd $header $netlist] \
        {*}[held $cmfb [expr {$hold_start - 0.5e-9}]] \
        .control \
        "set wr_singlescale" "set wr_vecnames" \
        "tran $step $hold_end $hold_start" \
        "let vout = v(outp) - v(outm)" \
        "wrdata step.txt vout" \
        "meas tran outp_start find v(outp) at=$hold_start" \
        "meas tran outm_start find v(outm) at=$hold_start" \
        "meas tran outp_end find v(outp) at=$hold_end" \
        "meas tran outm_end find v(outm) at=$hold_end" \
        "meas tran fold_min_v min v(x1.foldp)" \
        "meas tran fold_max_v max v(x1.foldp)" \
        "meas tran gcp_min_v min v(x1.gcp)" \
        "meas tran gcp_max_v max v(x1.gcp)" \
        "meas tran gnp_min_v min v(x1.gnp)" \
        "meas tran gnp_max_v max v(x1.gnp)" \
        .endc .end] \n]
}

# Steady state

# The servo of a DC run on the common-mode feedback node, of a given gain:
# it moves CMFB until the outputs' common mode sits near VCM.
proc hold::servo {gain} {
    list "ECS cmfb 0 vol='v(vbnc) + $gain * ((v(outp) + v(outm)) / 2 - v(vcm))'"
}

# A bench switch that holds CMFB at a value and opens at release
proc hold::held {value release} {
    list "VHOLD cmhold 0 $value" "SCM cmfb cmhold release 0 dcpath" \
        "VREL release 0 pwl(0 1 $release 1 [expr {$release + 100e-12}] 0)" \
        ".model dcpath sw vt=0.5 vh=0.01 ron=1k roff=1e15"
}

# A transient's own circuit at time zero, with CMFB set by lines, in a DC run
proc hold::dc_deck {title body lines} {
    join [list "* $title" $body {*}$lines \
        .control "set numdgt=12" op "print v(cmfb) v(outp) v(outm) v(vcm)" .endc .end] \n
}

# CMFB and the outputs' common mode less VCM from what a DC run printed
proc hold::dc_point {output} {
    list [printed $output {v\(cmfb\)}] [expr {([printed $output {v\(outp\)}] + [printed $output {v\(outm\)}]) / 2.0
        - [printed $output {v\(vcm\)}]}]
}

# The next CMFB of the secant through two DC points toward a common mode at VCM
proc hold::secant {first second} {
    lassign $first c1 e1
    lassign $second c2 e2
    if {$e1 == $e2} {
        error "two DC runs at CMFB $c1 V and $c2 V gave the same common mode, so the secant has no slope"
    }
    expr {$c2 - $e2 * ($c2 - $c1) / ($e2 - $e1)}
}

# CMFB for the steady state of a transient's body. The amplifier's
# common-mode gain is several hundred, so a held value must be found to a
# few microvolts (design review U2 and U5). A servo of gain 100 did not
# converge at ff_cold, so servos of gain 1 and 10, which do, give two points,
# and the secant through them and through each later point is held by the
# bench switch in a DC run of the transient's own circuit at time zero,
# until the outputs' common mode is within 0.1 mV of VCM.
proc hold::steady {folder name title body} {
    variable servo_limit
    variable secant_steps
    set points {}
    foreach gain {1 10} {
        lappend points [dc_run $folder ${name}_$gain $title $body [servo $gain]]
    }
    # a held point is taken at the held source's value, not at the node
    # behind the switch's 1 kohm
    for {set step 1} {$step <= $secant_steps} {incr step} {
        set value [secant [lindex $points end-1] [lindex $points end]]
        lassign [dc_run $folder ${name}_held$step $title $body [held $value 1]] - common
        lappend points [list $value $common]
        if {abs($common) <= $servo_limit} {
            return $value
        }
    }
    error [format "%s: after %d held values the outputs' common mode is still %.3f mV from VCM" \
        [file join $folder $name] $secant_steps [expr {$common * 1e3}]]
}

proc hold::dc_run {folder name title body lines} {
    set deck [file join $folder $name.spice]
    write $deck [dc_deck $title $body $lines]
    set output [sizer::spice::run [file join $folder $name] $deck]
    check $output $deck
    if {[catch {dc_point $output} point]} {
        error "$deck: $point"
    }
    return $point
}

# The outputs' common mode less VCM at the start and the end of a step, from
# what the step deck measured. A step that starts more than 10 mV off is void.
proc hold::start {output} {
    variable vcm
    variable start_limit
    foreach end {start end} {
        set $end [expr {([printed $output outp_$end] + [printed $output outm_$end]) / 2.0 - $vcm}]
    }
    if {abs($start) > $start_limit} {
        error [format "the step is void: the outputs' common mode starts %.1f mV from VCM, more than %.0f mV" \
            [expr {$start * 1e3}] [expr {$start_limit * 1e3}]]
    }
    dict create cm_start_mv [format %.2f [expr {$start * 1e3}]] cm_end_mv [format %.2f [expr {$end * 1e3}]]
}

# .noise in hold. The summing nodes reach DC through 100 Gohm to VSUM. The
# common-mode feedback node's off switches leak nanoamperes, which no
# 100 Gohm path can hold, so a 1 GH inductor ties it at DC to VBNC plus the
# output common mode less VCM, where its capacitors would hold it without the
# clocks' coupling. Above 1 kHz that path is open and adds no noise.
proc hold::noise_deck {network vdd header netlist} {
    variable vcm
    return [join [list \
        "* sizer bench: hold-phase noise at the output" \
        [circuit $network $vdd $header $netlist] \
        "VP1 ph1 0 0" "VP2 ph2 0 $vdd" "VSP bp 0 $vcm ac 1" "VSM bm 0 $vcm" \
        "RSP sp vsum 100g" "RSM sm vsum 100g" \
        "ECM cmref 0 vol='v(vbnc) + (v(outp) + v(outm)) / 2 - v(vcm)'" \
        "LCM cmfb cmref 1g" \
        .control \
        "set wr_singlescale" "set wr_vecnames" \
        op \
        "print v(outp) v(outm) v(sp) v(sm) v(vsum)" \
        "noise v(outp,outm) VSP dec 20 1k 10g" \
        "setplot noise1" \
        "wrdata noise.txt onoise_spectrum" \
        .endc .end] \n]
}

# ngspice prints errors and failed measures without always failing
proc hold::check {output deck} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|failed!\s*$|no such vector} $line]} {
            error "$deck: ngspice reported '$line'"
        }
    }
}

proc hold::printed {output name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value] || ![sizer::finite $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# tau, the settling time to the error allowed and the extremes of the
# folding node and the cascode gates
proc hold::step_figures {path network output} {
    variable allowed
    variable hold_start
    set samples [settle::load $path]
    set tau [settle::tau $samples]
    set final [lindex $samples end 1]
    set settled $hold_start
    foreach sample $samples {
        lassign $sample time value
        if {abs($value - $final) > 2.0 * $allowed} {
            set settled $time
        }
    }
    set figures [dict create \
        tau_ps [format %.2f [expr {$tau * 1e12}]] \
        tau_error_pct [format %.2f [expr {100.0 * ([dict get $network tau_s] - $tau) / $tau}]] \
        settle_ns [format %.3f [expr {($settled - $hold_start) * 1e9}]] \
        settle_predicted_ns [format %.3f [expr {[dict get $network settle_time_s] * 1e9}]]]
    foreach name {fold_min_v fold_max_v gcp_min_v gcp_max_v gnp_min_v gnp_max_v} {
        dict set figures $name [format %.4f [printed $output $name]]
    }
    return $figures
}

# The output noise referred to the input by the stage's gain, against the
# sizer's hold-phase noise, once the operating point holds
proc hold::noise_figures {path network output} {
    variable gain
    variable op_limit
    variable vcm
    set vsum [printed $output {v\(vsum\)}]
    foreach node {outp outm} {
        set offset [expr {[printed $output "v\\($node\\)"] - $vcm}]
        if {abs($offset) > $op_limit} {
            error [format "the operating point is void: %s sits %.1f mV from VCM" $node [expr {$offset * 1e3}]]
        }
    }
    foreach node {sp sm} {
        set offset [expr {[printed $output "v\\($node\\)"] - $vsum}]
        if {abs($offset) > $op_limit} {
            error [format "the operating point is void: %s sits %.1f mV from VSUM" $node [expr {$offset * 1e3}]]
        }
    }
    set noise [expr {[noise::rms [noise::load $path]] / $gain}]
    dict create \
        noise_hold_uv [format %.2f [expr {$noise * 1e6}]] \
        noise_error_pct [format %.2f [expr {100.0 * ([dict get $network noise_hold_v] - $noise) / $noise}]]
}

# The bare amplifier and its bias with the bench's DC paths, for the ota
# bench. The feedback node's path is the 1 GH inductor to where its
# capacitors would hold it without the clocks' coupling, or for a transient
# none, where the deck adds the servo or the hold.
proc hold::bare {network vdd header netlist {path inductor}} {
    variable vcm
    set lines {}
    if {$path eq "inductor"} {
        set lines [list "ECM cmref 0 vol='v(vbnc) + (v(outp) + v(outm)) / 2 - v(vcm)'" "LCM cmfb cmref 1g"]
    }
    join [list \
        ".include \"$header\"" ".include \"$netlist\"" \
        "VDD vdd 0 $vdd" "IB vdd ibias 10u" "VCM vcm 0 $vcm" \
        "XB ibias vbt vbp vbnc vsum vrn vrp vbb vdd 0 bias" \
        "VP1 ph1 0 0" "VP2 ph2 0 $vdd" \
        {*}$lines \
        "CLP outp 0 [dict get $network C_L_F]" "CLM outm 0 [dict get $network C_L_F]" \
        "X1 inp inm vcm ph1 ph2 vbnc vbt vbp vrn vrp vbb outp outm cmfb vdd 0 ota"] \n
}

# DC transfer and gain at VCM and at both ends of the swing. A servo through
# 1 GH sets the differential input that holds the output at each point. A DC
# sweep of its target gives the transfer that the effective gain is fitted
# to, and an AC run at 10 Hz, where the servo is open, gives the incremental
# gain at three points. The supply current of the amplifier and its bias is
# read at VCM.
proc hold::gain_deck {network vdd header netlist} {
    variable residue
    variable sweep
    variable sweep_step
    set end [expr {2 * $residue}]
    return [join [list \
        "* ota bench: DC transfer and gain over the swing" \
        [bare $network $vdd $header $netlist] \
        "VTG target 0 0" \
        "ESV servo 0 vol='10 * (v(target) - v(outp) + v(outm))'" \
        "LSV servo servof 1g" "CSV servof 0 1" \
        "VAC acin 0 dc 0 ac 1" \
        "EIP inp 0 vol='v(vsum) + (v(servof) + v(acin)) / 2'" \
        "EIM inm 0 vol='v(vsum) - (v(servof) + v(acin)) / 2'" \
        .control \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        "op" \
        "let current_ma = -1000 * i(vdd)" \
        "let cm_offset_mv = 1000 * ((v(outp) + v(outm)) / 2 - v(vcm))" \
        "print current_ma cm_offset_mv" \
        "dc VTG [expr {-$sweep}] $sweep $sweep_step" \
        "let vod = v(outp) - v(outm)" \
        "let vid = v(servof)" \
        "wrdata transfer.txt vod vid" \
        "foreach point [expr {-$end}] 0 $end" \
        "  alter VTG dc = \$point" \
        "  ac lin 1 10 10" \
        "  let gain = abs(v(outp) - v(outm))" \
        "  print gain" \
        "end" \
        .endc .end] \n]
}

# Loop gain of the hold-phase network, broken at the amplifier's inputs: the
# summing nodes keep their capacitors and DC paths, a test source drives the
# inputs, and the loop gain is what comes back to the summing nodes.
proc hold::loop_deck {network vdd header netlist} {
    dict with network {}
    return [join [list \
        "* ota bench: loop gain of the hold-phase network" \
        [bare [dict merge $network {C_L_F 1e-18}] $vdd $header $netlist] \
        "CSP vcm sp $C_s_F" "CSM vcm sm $C_s_F" "CFP sp outp $C_f_F" "CFM sm outm $C_f_F" \
        "CKP sp 0 $C_k_F" "CKM sm 0 $C_k_F" "CLP2 outp 0 $C_L_F" "CLM2 outm 0 $C_L_F" \
        "RSP sp vsum 100g" "RSM sm vsum 100g" \
        "VAC acin 0 dc 0 ac 1" \
        "EIP inp 0 vol='v(vsum) + v(acin) / 2'" \
        "EIM inm 0 vol='v(vsum) - v(acin) / 2'" \
        .control \
        "ac dec 50 1k 10g" \
        "let loop = (v(sm) - v(sp)) / v(acin)" \
        "let loopmag = mag(loop)" \
        "let phase = 180 * cph(loop) / pi" \
        "meas ac crossing_hz when loopmag=1 fall=1" \
        "meas ac loop_phase find phase when loopmag=1 fall=1" \
        "meas ac dc_loop_gain find loopmag at=1k" \
        .endc .end] \n]
}


# The loop gain is minus the signal that returns, so the phase margin is the
# returned signal's phase at the crossing, brought into 0 to 360 degrees
proc hold::margin {phase} {
    expr {$phase - 360.0 * floor($phase / 360.0)}
}

# The three gains that the gain deck prints, in order
proc hold::gains {output} {
    set values [lmap {- value} [regexp -all -inline -line {^gain = (\S+)$} $output] {set value}]
    if {[llength $values] != 3} {
        error "ngspice printed [llength $values] gains, not 3"
    }
    foreach value $values {
        if {![sizer::finite $value]} {
            error "ngspice printed a gain of '$value'"
        }
    }
    return $values
}

# The lesser of the gains at the two ends of the swing, from the three that
# the gain deck prints in order (low end, VCM, high end)
proc hold::gain_ends {gains} {
    if {[llength $gains] != 3} {
        error "three gains are needed, not [llength $gains]"
    }
    expr {min([lindex $gains 0], [lindex $gains 2])}
}

# A common-mode step of about 100 mV in hold: a 0.3 V step at 1 ns through
# 1 pF onto each output
proc hold::common_body {network vdd header netlist} {
    join [list \
        [bare $network $vdd $header $netlist none] \
        "EIP inp 0 vol='v(vsum)'" "EIM inm 0 vol='v(vsum)'" \
        "VK kick 0 pwl(0 0 1n 0 1.1n 0.3)" \
        "CKP kick outp 1p" "CKM kick outm 1p"] \n
}

# The kick from the steady state: CMFB is held where the servo found it
# until 0.5 ns
proc hold::common_deck {network vdd header netlist cmfb} {
    variable step
    join [list \
        "* ota bench: common-mode step in hold" \
        [common_body $network $vdd $header $netlist] \
        {*}[held $cmfb 0.5e-9] \
        .control \
        "set wr_singlescale" "set wr_vecnames" \
        "tran $step 41n" \
        "let common = (v(outp) + v(outm)) / 2" \
        "wrdata common.txt common" \
        "meas tran outp_start find v(outp) at=1n" \
        "meas tran outm_start find v(outm) at=1n" \
        "meas tran outp_end find v(outp) at=41n" \
        "meas tran outm_end find v(outm) at=41n" \
        .endc .end] \n
}

# The common mode's largest move from where it stood before the kick, and the
# time from the kick until it stays within 1 mV of that level
proc hold::common_figures {path} {
    set samples [wrdata::column $path time common]
    set before {}
    foreach sample $samples {
        if {[lindex $sample 0] < 1e-9} {
            set before [lindex $sample 1]
        }
    }
    if {$before eq ""} {
        error "$path holds no sample before the kick at 1 ns"
    }
    set step 0.0
    set settled 1e-9
    foreach sample $samples {
        lassign $sample time value
        if {$time < 1e-9} {
            continue
        }
        set step [expr {max($step, abs($value - $before))}]
        if {abs($value - $before) > 1e-3} {
            set settled $time
        }
    }
    if {$settled >= [lindex $samples end 0]} {
        error "the common mode is still more than 1 mV from where it stood when the record ends"
    }
    dict create common_step_mv [format %.1f [expr {$step * 1e3}]] \
        common_settle_ns [format %.3f [expr {($settled - 1e-9) * 1e9}]]
}
