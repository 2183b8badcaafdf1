# Trip-point shift of the latch for a 10 mV gate offset on each cross-coupled device (after make netlists)

set root [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root build netlist latch.spice]
set folder [file join $root build offset]
file mkdir $folder

# pfet_01v8_lvt pair, A_VT in mV um and W, L in um
set avt_pfet 10.9
set width_pfet 1.5
set length_pfet 0.35

if {![info exists env(PDK_ROOT)]} {
    puts stderr "latch_offset: PDK_ROOT is not set"
    exit 1
}
if {![file exists $source]} {
    puts stderr "latch_offset: no $source, run make netlists first"
    exit 1
}

set handle [open [file join $folder models.spice] w]
puts $handle "* models for benches/latch_offset.sp"
puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
close $handle

# copy of the netlist with a voltage source between op or om and the gate of each pair device
set handle [open $source r]
set lines [split [read $handle] \n]
close $handle
set expected {XM6 {om op} XM7 {op om} XM8 {om op} XM9 {op om}}
set found {}
set output {}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    set device [lindex $fields 0]
    if {[dict exists $expected $device]} {
        lassign [dict get $expected $device] drain gate
        if {[lindex $fields 1] ne $drain || [lindex $fields 2] ne $gate} {
            puts stderr "latch_offset: $device is not drain $drain, gate $gate: $line"
            exit 1
        }
        set number [string range [string tolower $device] 1 end]
        lset fields 2 gate_$number
        set line [join $fields]
        lappend found $device
    }
    if {[string match -nocase .ends* $line]} {
        foreach device $found {
            set number [string range [string tolower $device] 1 end]
            set gate [lindex [dict get $expected $device] 1]
            lappend output "Vshift_$number gate_$number $gate {shift_$number}"
        }
    }
    lappend output $line
}
if {[llength $found] != 4} {
    puts stderr "latch_offset: found only $found of XM6 XM7 XM8 XM9 in $source"
    exit 1
}
set handle [open [file join $folder latch.spice] w]
puts $handle [join $output \n]
close $handle

set here [pwd]
cd $folder
set status [catch {exec ngspice -b [file join $root benches latch_offset.sp] 2>@1} log]
cd $here
set handle [open [file join $folder run.log] w]
puts $handle $log
close $handle
if {$status} {
    puts stderr "latch_offset: ngspice failed, see [file join $folder run.log]"
    exit 1
}

set figures {}
foreach line [split $log \n] {
    if {[regexp {^(offset_mv|shift_m[6-9]_mv) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
        puts [format "%-12s = %.4g" $name $value]
    }
}
if {[dict size $figures] != 5} {
    puts stderr "latch_offset: ngspice printed only [dict keys $figures], see [file join $folder run.log]"
    exit 1
}

# 1-sigma pair mismatch of the pfet pair, referred to the input through M8's shift
set sigma [expr {$avt_pfet / sqrt($width_pfet * $length_pfet)}]
set share [expr {abs([dict get $figures shift_m8_mv]) * $sigma / 10.0}]
puts [format "pfet pair 1-sigma dVT = %.2f mV, input-referred %.3g mV" $sigma $share]
