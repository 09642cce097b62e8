# driver_2g4 size table

# The xschem schematics (through the project's xschemrc) and the Magic
# layout scripts both source this file, so a size changed here reaches
# the netlist and the layout together.

namespace eval ::sizes {
    # Cascode pair, npn13G2 units of Nx = 1 (emitter 0.07 x 0.90 um)
    variable hbt_nx 1
    variable ce_units_per_side 24
    variable ce_rows 4
    variable cb_units_per_side 4
    variable cb_rows 1
    variable dummies_per_row_end 1
}

# List instance names as an xschem comma list
proc ::sizes::unit_names {prefix count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names $prefix$index
    }
    return [join $names ,]
}

# Count the dummy units of the pair
proc ::sizes::pair_dummies {} {
    variable ce_rows
    variable cb_rows
    variable dummies_per_row_end
    return [expr {2 * $dummies_per_row_end * ($ce_rows + $cb_rows)}]
}
