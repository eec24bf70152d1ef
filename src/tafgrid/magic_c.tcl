# Magic's "c" extraction of one cell, for cells that signoff extract can't serve (the kit's ESD
# cells, which Magic does not see as devices). Run from the output folder:
#   CELL=rf_pad GDS=../gds/rf_pad.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic_c.tcl
# writes CELL.spice: the flattened cell's nets and wiring capacitance, no resistance. STYLE, where
# set, names a style variant of the kit's extraction rules, e.g. ngspice(hrhc), the high-end one.
crashbackups stop
if {[catch {
    set cell $env(CELL)
    drc off
    # keep the GDS's layers as drawn
    gds readonly true
    gds read $env(GDS)
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $env(GDS)" }
    # flatten into a new cell that takes the drawn cell's name, so that the netlist's subcircuit
    # carries it; the drawn cell is read-only (gds readonly) and takes no new name itself
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    load $cell
    select top cell
    # extract, capacitance only
    if {[info exists env(STYLE)] && $env(STYLE) ne ""} {
        extract style $env(STYLE)
        puts "magic_c: extract style $env(STYLE)"
    }
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice
} problem]} {
    puts "magic_c: error: $problem"
    exit 1
}
puts "magic_c: wrote $cell.spice"
quit -noprompt
