# Resistance extraction of one flattened cell, every net (eucrest.rcx reads the files it writes)
# Run in the output folder: magic -dnull -noconsole -rcfile KIT.magicrc rc.tcl
# with RCX_GDS (a flat GDS, port labels only) and RCX_CELL in the environment.

crashbackups stop
drc off

if {[catch {
    set cell $env(RCX_CELL)
    gds read $env(RCX_GDS)
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $env(RCX_GDS)" }
    load $cell
    select top cell
    port makeall

    # first extraction: devices and the capacitance of every net
    extract do local
    extract all

    # resistance of every net; simplify off keeps the whole network for our own reduction
    extresist simplify off
    extresist tolerance 1e-6
    extresist threshold 0
    extresist all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cell.spice
} message]} {
    puts "rc.tcl: error: $message"
} else {
    puts "rc.tcl: done"
}
quit -noprompt
