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

    # Input terminations, 50 ohm each, to the input bias node
    variable termination_w 10e-6
    variable termination_l 1.655e-6

    # Input bias divider, 1.38 V unloaded, and its decoupling
    variable input_bias_top_w 1e-6
    variable input_bias_top_l 36.9e-6
    variable input_bias_bottom_w 1e-6
    variable input_bias_bottom_l 26.4e-6
    variable input_bias_cap_side 36.5e-6

    # Degeneration RE between EP and EN, 29.5 ohm
    variable degeneration_w 20e-6
    variable degeneration_l 2e-6

    # Loads RL, 180 ohm
    variable load_w 4e-6
    variable load_l 2.5e-6

    # CB base divider, 2.42 V unloaded, its damping resistor and decoupling
    variable cascode_top_w 1e-6
    variable cascode_top_l 16.75e-6
    variable cascode_bottom_w 1e-6
    variable cascode_bottom_l 46.5e-6
    variable cascode_damping_w 2e-6
    variable cascode_damping_l 3.59e-6
    variable cascode_cap_side 36.5e-6

    # Emitter followers and their collector drop resistors, 70 ohm
    variable follower_nx 4
    variable drop_w 4e-6
    variable drop_l 0.81e-6

    # Tail sinks: a fixed part and four binary-weighted bits of one unit
    # nmos each, switched at the drain
    variable tail_unit_w 16e-6
    variable tail_l 1e-6
    variable tail_fixed_units 24
    variable switch_unit_w 5e-6
    variable switch_l 0.45e-6

    # Follower sinks in units of the tail's nmos
    variable follower_sink_units 13

    # Output pull-downs, an hv nmos a side whose gate is coupled through
    # cmim from the opposite output and biased through rppd from a
    # diode-connected replica
    variable pulldown_w 200e-6
    variable pulldown_l 0.45e-6
    variable pulldown_fingers 20
    variable pulldown_replica_w 36e-6
    variable pulldown_coupling_side 22e-6
    variable pulldown_bias_w 2e-6
    variable pulldown_bias_l 2e-6

    # Replica feed in units of the follower sink's current, from pmos
    # pairs like those of the follower sinks
    variable pulldown_feed_units 4

    # Trim code nearest 16.0 dB at tt, 27 C
    variable trim_code 8

    # PTAT core: delta-Vbe of 8 units against 1 over an rppd
    variable ptat_units 8
    variable ptat_w 1e-6
    variable ptat_l 1.88e-6
    variable ptat_collector_w 1e-6
    variable ptat_collector_l 26.8e-6

    # Mirror pmos of the bias
    variable mirror_pmos_w 40e-6
    variable mirror_pmos_l 2e-6
    variable follower_ptat_w 16e-6
    variable follower_ctat_w 24e-6

    # Vbe-over-rppd loop of the follower current
    variable ctat_w 1e-6
    variable ctat_l 30e-6
    variable ctat_collector_w 1e-6
    variable ctat_collector_l 26.8e-6
    variable ctat_follower_w 20e-6
    variable ctat_follower_l 1e-6
    variable ctat_compensation_side 26e-6

    # Start-up: a pull-up resistor, its sense nmos and the start nmos
    variable start_w 0.5e-6
    variable start_l 96e-6
    variable start_sense_w 10e-6
    variable start_sense_l 0.5e-6
    variable start_switch_w 2e-6
    variable start_switch_l 0.5e-6

    # Supply decoupling: cmim units of one side, direct and through a
    # series rppd that damps the bond-wire resonance
    variable decoupling_side 50e-6
    variable decoupling_direct_units 3
    variable decoupling_damped_units 12
    variable decoupling_damping_w 40e-6
    variable decoupling_damping_l 1.58e-6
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

# Give the width of a count of unit devices
proc ::sizes::units_w {unit count} {
    return [format %.6g [expr {$unit * $count}]]
}
