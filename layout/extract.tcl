# ============================================================================
# extract.tcl              merged capacitance extraction of one drawn cell
# ============================================================================
# Run by Magic from build/pex (make layout) with CELL set to the cell's name.
# The GDS keeps every generated finger in a subcell of its own, and Magic
# merges parallel devices only within one cell, so the cell is flattened
# before extraction.

crashbackups stop
drc off

set cell $env(CELL)

if {[catch {
    gds read ../gds/$cell.gds
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $cell.gds" }
    load $cell

    # one flat cell, ports kept
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    expand

    # capacitance only
    extract do local
    extract no resistance
    extract do aliases
    extract all

    # parallel fingers of equal length as one device with M
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o ${cell}.magic.spice
} problem]} {
    puts "Error: $problem"
} else {
    puts "EXTRACTED $cell"
}
quit -noprompt
