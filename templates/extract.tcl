# Magic extraction of one standard cell, filled in by muvec/extract.py
crashbackups stop
drc off

if {[catch {
    load {@layout}
    # Magic opens a locked or read-only layout without an edit cell.
    set loaded [cellname list self]
    if {$loaded eq ""} {
        error "@cell opened read-only"
    }
    if {$loaded ne "@cell"} {
        error "loaded $loaded instead of @cell"
    }
    select top cell

    # Devices and capacitance, no resistance
    # Start from Magic's default options and turn off resistance only. Clearing
    # them with "extract no all" and enabling capacitance and coupling again gave
    # coupling capacitors over a hundred times larger in Magic 8.3 revision 629.
    extract do local
    extract no resistance
    extract no lumped
    extract all

    # ngspice netlist
    # The kit's magicrc sets "ext2spice scale off", so sizes come out in microns
    # and rely on the scale=1u option of the sky130 models.
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o {@netlist}
} problem]} {
    puts "extract.tcl failed: $problem"
} else {
    puts "extract.tcl finished"
}
quit -noprompt
