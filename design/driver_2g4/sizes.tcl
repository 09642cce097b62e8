# driver_2g4 size table

# The xschem schematics (through the project's xschemrc), the Magic
# layout scripts and the HBT cell generator all read this file, so a size
# changed here reaches the netlist and the layout together.

namespace eval ::sizes {
    # CE pair: devices of ce_nx emitter stripes (each 0.07 x 0.90 um),
    # in two rows of columns P N N P
    variable ce_nx 6
    variable ce_units_per_side 4
    variable ce_rows 2

    # CB pair: the kit's npn13G2 cell of one stripe
    variable cb_nx 1
    variable cb_units_per_side 4
    variable cb_rows 1

    # Dummies of one stripe, tied to VSS, at both ends of every row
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
