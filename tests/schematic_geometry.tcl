# Device parameters as xschem writes them from the kit's sky130 symbols

# Instance parameters of a device of W um and nf fingers, with the junction
# and resistance expressions copied unchanged from the symbol's template, so
# that ngspice evaluates them as it does in a schematic netlist
proc schematic_geometry {device width fingers} {
    global env
    set symbol [file join $env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr $device.sym]
    if {![file isfile $symbol]} {
        error "no xschem symbol $symbol"
    }
    set handle [open $symbol r]
    set text [read $handle]
    close $handle

    set result "W=$width nf=$fingers"
    foreach name {ad as pd ps nrd nrs} {
        if {![regexp [string cat {\m} $name {=\\\\"'([^']+)'}] $text -> expression]} {
            error "$symbol has no expression for $name"
        }
        append result " $name='$expression'"
    }
    return $result
}
