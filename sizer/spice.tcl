# ngspice runs of our own, in a folder of their own
namespace eval sizer::spice {
    # The kit's models read nf, ad and as as sign-off runs them only under
    # hsa: an nf=2 device draws 12% more current there than without it.
    variable init {
        "set ngbehavior=hsa"
        "set num_threads=1"
    }
}

# Start-up file of a run folder. ngspice reads the .spiceinit beside the deck
# before the one in SPICE_USERINIT_DIR, HOME or the working folder, so every
# deck is run from a copy in this folder.
proc sizer::spice::prepare {folder} {
    variable init
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $init \n]
    close $handle
}

# Runs a deck in batch mode inside folder and returns what ngspice printed.
# A non-zero exit is an error that carries the last lines of the log.
proc sizer::spice::run {folder deck} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    prepare $folder
    set copy [file join [file normalize $folder] [file tail $deck]]
    if {[file normalize $deck] ne $copy} {
        file copy -force $deck $copy
    }
    set deck $copy
    set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? [list $env(SPICE_USERINIT_DIR)] : {}}]
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $here
        if {[llength $saved]} {
            set env(SPICE_USERINIT_DIR) [lindex $saved 0]
        } else {
            unset env(SPICE_USERINIT_DIR)
        }
    }
    set handle [open [file join $folder [file rootname [file tail $deck]].log] w]
    puts $handle $output
    close $handle
    if {$status} {
        set tail [lrange [split [string trimright $output] \n] end-9 end]
        error "ngspice failed on $deck in $folder:\n[join $tail \n]"
    }
    return $output
}
