# Sign-off's own per-finger extraction, for tests that compare our merged
# netlists with it. signoff extract and signoff sim copy the project's netlist
# where the configuration names one, so they run in a scratch project that
# has our layouts, schematics and benches and the configuration less our
# extracted netlist.
proc reference_project {root folder} {
    file delete -force $folder
    file mkdir [file join $folder signoff] [file join $folder build]
    foreach item {build/gds build/netlist benches sizer} {
        file link -symbolic [file join $folder $item] [file join $root $item]
    }
    file copy [file join $root signoff mdac4.limits.toml] [file join $folder signoff]
    set handle [open [file join $root signoff cells.toml]]
    set configuration [read $handle]
    close $handle
    if {[regsub -all -line {^extracted\s*=.*$} $configuration {} configuration] == 0} {
        error "signoff/cells.toml names no extracted netlist"
    }
    set handle [open [file join $folder signoff cells.toml] w]
    puts -nonewline $handle $configuration
    close $handle
    set handle [open [file join $folder signoff reference.toml] w]
    puts $handle "include = \[\"signoff/mdac4.limits.toml\", \"signoff/cells.toml\"\]"
    close $handle
    return $folder
}
