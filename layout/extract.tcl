# Magic: extracts build/gds/CELL.gds with sign-off's settings into merged.spice and fingers.spice here

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

foreach variable {GDS CELL} {
    if {![info exists ::env($variable)]} {
        fail "$variable is not set"
    }
}
set cell $::env(CELL)
if {![file readable $::env(GDS)]} {
    fail "layout $::env(GDS) is missing"
}

# Magic goes on after an error in a script and exits with 0, so every step
# runs under catch
if {[catch {
    crashbackups stop
    drc off
    gds read $::env(GDS)
    if {[cellname list exists $cell] eq 0} {
        error "$::env(GDS) has no cell $cell"
    }

    # flat copy
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    # sign-off's settings
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all

    # one extraction, written twice
    ext2spice merge conservative
    ext2spice -o merged.spice
    ext2spice merge none
    ext2spice -o fingers.spice
} message]} {
    fail $message
}
foreach file {merged.spice fingers.spice} {
    if {![file exists $file] || [file size $file] == 0} {
        fail "Magic wrote no $file"
    }
}
quit -noprompt
