# sizer plot: gm/ID figures of the tables, drawn by gnuplot

namespace eval sizer::tables {
    variable plot_vds 0.6
    variable plot_vsb 0
    variable colors {#1b9e77 #d95f02 #7570b3 #e7298a #66a61e #e6ab02 #a6761d #666666 #1f78b4 #e31a1c}
}

# One PNG a device: gm/ID against ID/W, and gm/gds against gm/ID, for
# every L of the table at one VDS and VSB
proc sizer::tables::plot {corner out} {
    variable plot_vds
    variable plot_vsb
    variable colors
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    set work [file join $sizer::root build figures $corner]
    file mkdir $work $out
    set made {}
    foreach device [device_names] {
        set table [load $corner $device]
        set axes [dict get $table axes]
        set ids [lsearch -real -exact [dict get $axes vds] $plot_vds]
        set isb [lsearch -real -exact [dict get $axes vsb] $plot_vsb]
        if {$ids < 0 || $isb < 0} {
            error "the $device table at $corner has no VDS = $plot_vds V and VSB = $plot_vsb V"
        }

        set data {}
        set curves {}
        set il 0
        foreach length [dict get $axes l] {
            set block [dict get $table blocks $il,$ids,$isb]
            foreach id_w [column $table $block id_w] gm_id [column $table $block gm_id] \
                    gm_gds [column $table $block gm_gds] {
                lappend data "$id_w\t$gm_id\t$gm_gds"
            }
            lappend data "" ""
            lappend curves $length
            incr il
        }
        set data_file [file join $work $device.dat]
        set handle [open $data_file w]
        puts $handle [join $data \n]
        close $handle

        set png [file join $out tables_${device}_$corner.png]
        # past the last color the colors come again, dashed
        set left {}
        set right {}
        set index 0
        foreach length $curves {
            set color [lindex $colors [expr {$index % [llength $colors]}]]
            set dash [expr {$index / [llength $colors] + 1}]
            lappend left "'$data_file' index $index using 1:2 with lines lw 1.5 dt $dash lc rgb '$color' title '$length'"
            lappend right "'$data_file' index $index using 2:3 with lines lw 1.5 dt $dash lc rgb '$color' title '$length'"
            incr index
        }
        set script [join [list \
            "set terminal pngcairo size 880,360 font 'sans,9'" \
            "set output '$png'" \
            "set multiplot layout 1,2 title '$device at $corner, VDS = $plot_vds V, VSB = $plot_vsb V' noenhanced" \
            "set grid" \
            "set key bottom left title 'L (um)' maxrows 9" \
            "set logscale x" \
            "set format x '10^{%L}'" \
            "set xlabel 'I_D/W (A/um)'" \
            "set ylabel 'g_m/I_D (1/V)'" \
            "plot [join $left {, }]" \
            "unset logscale x" \
            "set format x '%g'" \
            "set logscale y" \
            "set xlabel 'g_m/I_D (1/V)'" \
            "set ylabel 'g_m/g_{ds}'" \
            "unset key" \
            "plot [join $right {, }]" \
            "unset multiplot"] \n]
        set script_file [file join $work $device.gp]
        set handle [open $script_file w]
        puts $handle $script
        close $handle
        file delete $png
        if {[catch {exec gnuplot $script_file 2>@1} message]} {
            error "gnuplot failed on $script_file: $message"
        }
        if {![file isfile $png] || [file size $png] == 0} {
            error "gnuplot wrote no $png"
        }
        lappend made $png
    }
    return $made
}

proc sizer::tables::plot_command {args} {
    set options [sizer::options [dict create -corner tt -out [file join $sizer::root doc figures]] $args]
    foreach png [plot [dict get $options -corner] [file normalize [dict get $options -out]]] {
        puts $png
    }
}

sizer::command plot sizer::tables::plot_command {?-corner NAME? ?-out DIR?} \
    "PNG figures of the tables: gm/ID against ID/W, gm/gds against gm/ID"
