# cascode_pair layout

# Run in Magic with the kit's ihp-sg13g2.magicrc, from an empty folder
# under build/, with PROJECT_ROOT, HBT_CELLS (the GDS and geometry that
# hbt_cells.py writes, without extension) and GDS_OUT set. Every HBT is
# placed unturned, because Magic loses an npn13G2 that is rotated.

source [file join $env(PROJECT_ROOT) design driver_2g4 sizes.tcl]
source $env(HBT_CELLS).tcl

namespace eval ::pair {
    # Kit cell of one stripe (origin at the emitter centre)
    variable pitch 6.7
    variable unit_bottom -3.33
    variable unit_top 3.78

    # Terminal strips of the kit cell, as x offsets from the unit centre
    variable collector_strip {-0.4 0.4}
    variable base_strip {0.1 0.9}
    variable emitter_strip {-0.9 -0.3}

    # CE columns: gaps beside each column, and the two lanes over it
    variable centre_gap 3.0
    variable inner_gap 2.0
    variable trunk_width 1.6
    variable trunk_space 1.0
    variable base_neck 0.5
    variable base_strap 1.2
    variable lane_inner 1.0
    variable lane_outer 5.0
    variable exit_width 1.0

    # Heights, from the inner edge of the guard ring up
    variable exit_bottom 0.3
    variable shield {1.5 4.3}
    variable input_bus {1.9 3.9}
    variable row_space 2.0
    variable stack {0.3 1.1}
    variable bus_space 0.6
    variable channel_margin 0.8
    variable via_inset 0.06

    # Guard ring
    variable ring_width 1.2
    variable ring_space 1.0
}

# Paint one layer on a box in microns
proc ::pair::paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a contact inside an overlap, inset so cuts keep their enclosure
proc ::pair::paint_via {layer x1 y1 x2 y2} {
    variable via_inset
    paint_box $layer [expr {$x1 + $via_inset}] [expr {$y1 + $via_inset}] \
        [expr {$x2 - $via_inset}] [expr {$y2 - $via_inset}]
}

# Stack Metal1 to Metal4 on a box
proc ::pair::paint_stack {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3 metal4} {
        paint_box $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via1 via2 via3} {
        paint_via $layer $x1 $y1 $x2 $y2
    }
}

# Place a cell with its origin at x, y
proc ::pair::place_cell {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# Shift a box of a cell to where the cell is placed
proc ::pair::moved {box x y} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Name the side of each unit in a row: ABBA groups, mirrored on odd rows
proc ::pair::row_sides {count row} {
    set sides {}
    for {set index 0} {$index < $count} {incr index} {
        set inner [expr {$index % 4 == 1 || $index % 4 == 2}]
        if {$row % 2 == 1} {
            set inner [expr {!$inner}]
        }
        lappend sides [expr {$inner ? "N" : "P"}]
    }
    return $sides
}

# Stack buses upward from a height, given from top to bottom as {net width}
proc ::pair::channel {buses bottom} {
    variable bus_space
    set y $bottom
    set placed {}
    foreach bus [lreverse $buses] {
        lassign $bus net width
        lappend placed [list $net $y [expr {$y + $width}]]
        set y [expr {$y + $width + $bus_space}]
    }
    return [list [lreverse $placed] [expr {$y - $bus_space}]]
}

# Find the bus of a net in a channel
proc ::pair::find_bus {channel net} {
    foreach bus $channel {
        if {[lindex $bus 0] eq $net} {
            return $bus
        }
    }
    error "cascode_pair: no bus $net in channel {$channel}"
}

# Draw a CB unit's three strips to the buses below and above
proc ::pair::wire_unit {x y below above base_net emitter_net collector_net} {
    variable collector_strip
    variable base_strip
    variable emitter_strip

    # Collector: Metal1 up, via1 and via2 onto the bus
    lassign [find_bus $above $collector_net] net bottom top
    lassign $collector_strip left right
    set x1 [expr {$x + $left}]
    set x2 [expr {$x + $right}]
    paint_box metal1 $x1 [expr {$y + 1.1}] $x2 $top
    paint_box metal2 $x1 $bottom $x2 $top
    paint_via via1 $x1 $bottom $x2 $top
    paint_via via2 $x1 $bottom $x2 $top

    # Base: Metal1 down, via1 and via2 onto the bus
    lassign [find_bus $below $base_net] net bottom top
    lassign $base_strip left right
    set x1 [expr {$x + $left}]
    set x2 [expr {$x + $right}]
    paint_box metal1 $x1 $bottom $x2 [expr {$y - 1.1}]
    paint_box metal2 $x1 $bottom $x2 $top
    paint_via via1 $x1 $bottom $x2 $top
    paint_via via2 $x1 $bottom $x2 $top

    # Emitter: Metal2 down from the kit's emitter Metal2, via2 onto the bus
    lassign [find_bus $below $emitter_net] net bottom top
    lassign $emitter_strip left right
    set x1 [expr {$x + $left}]
    set x2 [expr {$x + $right}]
    paint_box metal2 $x1 $bottom $x2 $y
    paint_via via2 $x1 $bottom $x2 $top
}

# Short a dummy's collector, base and emitter and run Metal1 to the ring
proc ::pair::tie_dummy {x y ring_x} {
    paint_box metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
    paint_box metal1 [expr {min($x, $ring_x)}] [expr {$y - 0.3}] [expr {max($x, $ring_x)}] [expr {$y + 0.3}]
}

# Draw a closed ptap ring on VSS around a box
proc ::pair::guard_ring {x1 y1 x2 y2} {
    variable ring_width
    set w $ring_width
    set inset [expr {($w - 0.6) / 2.0}]
    foreach side [list \
        [list $x1 [expr {$y1 - $w}] $x2 $y1] \
        [list $x1 $y2 $x2 [expr {$y2 + $w}]] \
        [list [expr {$x1 - $w}] [expr {$y1 - $w}] $x1 [expr {$y2 + $w}]] \
        [list $x2 [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]]] {
        lassign $side a b c d
        paint_box psubdiff $a $b $c $d
        paint_box metal1 $a $b $c $d
        if {$c - $a > $d - $b} {
            paint_box psc $a [expr {$b + $inset}] $c [expr {$d - $inset}]
        } else {
            paint_box psc [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
}

# Label a port on a metal box
proc ::pair::port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Give the CE columns: side, centre, and the emitter and collector lanes
#
# The columns run P N N P, so each side's devices share one centroid. The
# lanes of the left half are the mirror of those of the right half, with
# the emitter lane towards the centre line.
proc ::pair::ce_columns {width} {
    variable centre_gap
    variable inner_gap
    variable lane_inner
    variable lane_outer

    set inner [expr {$centre_gap / 2.0 + $width / 2.0}]
    set outer [expr {$inner + $width + $inner_gap}]
    set columns {}
    foreach side {P N N P} centre [list [expr {-$outer}] [expr {-$inner}] $inner $outer] {
        set toward [expr {$centre < 0 ? 1.0 : -1.0}]
        set emitter [lsort -real [list [expr {$centre + $toward * $lane_inner}] [expr {$centre + $toward * $lane_outer}]]]
        set collector [lsort -real [list [expr {$centre - $toward * $lane_inner}] [expr {$centre - $toward * $lane_outer}]]]
        lappend columns [list $side $centre $emitter $collector]
    }
    return $columns
}

# Draw the cell
proc ::pair::draw {gds_out} {
    variable pitch
    variable unit_bottom
    variable unit_top
    variable trunk_width
    variable trunk_space
    variable base_neck
    variable base_strap
    variable exit_width
    variable exit_bottom
    variable shield
    variable input_bus
    variable row_space
    variable stack
    variable channel_margin
    variable ring_space
    variable ring_width

    # Refuse what the floorplan can't draw
    if {$::sizes::ce_units_per_side != 2 * $::sizes::ce_rows} {
        error "cascode_pair: the CE columns P N N P hold 2 devices a side in each row, so ce_units_per_side must be 2 * ce_rows"
    }
    if {$::sizes::cb_rows != 1 || (2 * $::sizes::cb_units_per_side) % 4 != 0} {
        error "cascode_pair: the floorplan draws one CB row of whole ABBA groups"
    }
    if {$::sizes::dummies_per_row_end != 1} {
        error "cascode_pair: the floorplan draws one dummy at each end of a row, sizes.tcl asks for $::sizes::dummies_per_row_end"
    }
    if {$::sizes::cb_nx != 1} {
        error "cascode_pair: the CB row uses the kit's cell of one stripe, sizes.tcl asks for cb_nx = $::sizes::cb_nx"
    }
    set device npn13G2_nx$::sizes::ce_nx
    if {![info exists ::hbt_cell::geometry($device)]} {
        error "cascode_pair: $::env(HBT_CELLS).tcl has no cell $device"
    }
    set geometry $::hbt_cell::geometry($device)

    # Load the kit's cell and the PCell devices unchanged
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    gds read $::env(HBT_CELLS).gds
    load cascode_pair -silent
    snap internal

    # Size the CE device from its outline
    lassign [dict get $geometry bbox] box_left box_bottom box_right box_top
    set width [expr {$box_right - $box_left}]
    set centre_offset [expr {($box_left + $box_right) / 2.0}]
    set columns [ce_columns $width]

    # Place the trunks: INN on the centre line, INP outside the P columns
    set outer_edge [expr {[lindex $columns end 1] + $width / 2.0}]
    set input_inner [expr {$outer_edge + $trunk_space}]
    set input_outer [expr {$input_inner + $trunk_width}]
    set dummy_x [expr {$input_outer + $trunk_space + $pitch / 2.0}]

    # Stack the CE rows above the input channel
    set row_y {}
    set y [expr {[lindex $shield 1] + 1.0 - $box_bottom}]
    for {set row 0} {$row < $::sizes::ce_rows} {incr row} {
        lappend row_y $y
        set y [expr {$y + $box_top + $row_space - $box_bottom}]
    }
    set ce_top [expr {[lindex $row_y end] + $box_top}]

    # Lay out the channel above the CE rows and the CB row
    set upper_buses {{VCB 1.0} {midp 1.0} {midn 1.0} {EP 2.0}}
    lassign [channel $upper_buses [expr {$ce_top + [lindex $stack 1] + 0.7}]] upper top
    set cb_y [expr {$top + $channel_margin - $unit_bottom}]
    lassign [channel {{OUTP 1.0} {OUTN 1.0}} [expr {$cb_y + $unit_top + $channel_margin}]] output top
    set top_y [expr {$top + $channel_margin}]

    # Span the ring over the widest row
    set cb_slots [expr {2 * $::sizes::cb_units_per_side + 2 * $::sizes::dummies_per_row_end}]
    set cb_half [expr {$cb_slots * $pitch / 2.0}]
    set ce_half [expr {$dummy_x + $pitch / 2.0}]
    set half_width [expr {max($cb_half, $ce_half) + $ring_space}]

    # Place and wire the CE devices
    foreach y $row_y {
        foreach column $columns {
            lassign $column side centre emitter collector
            set x [expr {$centre - $centre_offset}]
            place_cell $device $x $y
            set base_box [moved [dict get $geometry base] $x $y]
            set emitter_box [moved [dict get $geometry emitter] $x $y]
            set collector_box [moved [dict get $geometry collector] $x $y]

            # Run the base bar out to its side's trunk
            lassign $base_box bx1 by1 bx2 by2
            if {$side eq "P"} {
                set trunk [expr {$centre < 0 ? [list [expr {-$input_outer}] [expr {-$input_inner}]] : [list $input_inner $input_outer]}]
            } else {
                set trunk [list [expr {-$trunk_width / 2.0}] [expr {$trunk_width / 2.0}]]
            }
            lassign $trunk tx1 tx2
            paint_box metal1 [expr {min($bx1, $tx1)}] $by1 [expr {max($bx2, $tx2)}] $by2

            # Widen the run once it clears the device's own Metal1, since
            # the bar's height alone would add ohms to the base
            set strap_bottom [expr {($by1 + $by2 - $base_strap) / 2.0}]
            set strap_top [expr {$strap_bottom + $base_strap}]
            if {$tx1 < $bx1} {
                paint_box metal1 $tx1 $strap_bottom [expr {$bx1 - $base_neck}] $strap_top
            } else {
                paint_box metal1 [expr {$bx2 + $base_neck}] $strap_bottom $tx2 $strap_top
            }
            paint_box metal2 $tx1 $strap_bottom $tx2 $strap_top
            paint_via via1 $tx1 $strap_bottom $tx2 $strap_top

            # Join the emitter plate to its lane
            lassign $emitter ex1 ex2
            lassign $emitter_box -> ey1 -> ey2
            paint_box metal3 $ex1 $ey1 $ex2 $ey2
            paint_via via2 $ex1 $ey1 $ex2 $ey2

            # Raise the collector bar through a stack above the device
            lassign $collector cx1 cx2
            lassign $collector_box -> cy1 -> cy2
            set stack_bottom [expr {$y + $box_top + [lindex $stack 0]}]
            set stack_top [expr {$y + $box_top + [lindex $stack 1]}]
            paint_box metal1 $cx1 $cy1 $cx2 $stack_top
            paint_stack $cx1 $stack_bottom $cx2 $stack_top
        }

        # Tie the end dummies to the ring
        foreach x [list [expr {-$dummy_x}] $dummy_x] {
            place_cell npn13G2 $x $y
            tie_dummy $x $y [expr {$x < 0 ? -$half_width : $half_width}]
        }
    }

    # Draw the lanes and exits of every column
    set first_row [lindex $row_y 0]
    set last_row [lindex $row_y end]
    lassign [dict get $geometry emitter] -> emitter_bottom -> emitter_top
    lassign [find_bus $upper EP] -> ep_bottom ep_top
    foreach column $columns {
        lassign $column side centre emitter collector
        lassign $emitter ex1 ex2
        lassign $collector cx1 cx2

        # Emitter lane over the rows, on to the EP bus for the P side
        set lane_top [expr {$side eq "P" ? $ep_top : $last_row + $emitter_top}]
        paint_box metal3 $ex1 [expr {$first_row + $emitter_bottom}] $ex2 $lane_top

        # Emitter exit down to the cell's edge
        set middle [expr {($ex1 + $ex2) / 2.0}]
        paint_box metal2 [expr {$middle - $exit_width / 2.0}] $exit_bottom [expr {$middle + $exit_width / 2.0}] \
            [expr {$first_row + $emitter_top}]

        # Collector lane up to its bus
        set net [expr {$side eq "P" ? "midp" : "midn"}]
        lassign [find_bus $upper $net] -> bus_bottom bus_top
        paint_box metal4 $cx1 [expr {$first_row + $box_top + [lindex $stack 0]}] $cx2 $bus_top
        paint_via via3 $cx1 $bus_bottom $cx2 $bus_top
    }

    # Join the N emitters across the centre line, between the rows
    set en_left [lindex $columns 1 2 0]
    set en_right [lindex $columns 2 2 1]
    set join_bottom [expr {$first_row + $box_top + [lindex $stack 0]}]
    paint_box metal3 $en_left $join_bottom $en_right [expr {$join_bottom + 1.0}]

    # Draw the INN trunk on the centre line and the INP trunks outside, and
    # double the INP bus on Metal5, which halves its run from the label
    set trunk_top [expr {$last_row + ([lindex [dict get $geometry base] 1] + [lindex [dict get $geometry base] 3] + $base_strap) / 2.0}]
    paint_box metal2 [expr {-$trunk_width / 2.0}] $exit_bottom [expr {$trunk_width / 2.0}] $trunk_top
    lassign $input_bus bus_bottom bus_top
    foreach x1 [list [expr {-$input_outer}] $input_inner] {
        set x2 [expr {$x1 + $trunk_width}]
        paint_box metal2 $x1 $bus_bottom $x2 $trunk_top
        paint_box metal3 $x1 $bus_bottom $x2 $bus_top
        paint_via via2 $x1 $bus_bottom $x2 $bus_top
        paint_via via3 $x1 $bus_bottom $x2 $bus_top
    }
    paint_box metal4 [expr {-$input_outer}] $bus_bottom $input_outer $bus_top
    paint_box metal5 [expr {-$input_outer}] $bus_bottom $input_outer $bus_top
    paint_via via4 [expr {-$input_outer}] $bus_bottom $input_outer $bus_top

    # Shield the INP bus from the N exits below it with a VSS plate, tied
    # down to the ring between the exits
    set shield_half [expr {$input_inner - 0.6}]
    paint_box metal3 [expr {-$shield_half}] [lindex $shield 0] $shield_half [lindex $shield 1]
    set tie_x [expr {([lindex $columns 0 2 1] + [lindex $columns 1 2 0]) / 2.0}]
    foreach x [list $tie_x [expr {-$tie_x}]] {
        set x1 [expr {$x - 0.5}]
        set x2 [expr {$x + 0.5}]
        paint_box metal3 $x1 [expr {-$ring_width + 0.2}] $x2 [lindex $shield 0]
        paint_box metal2 $x1 [expr {-$ring_width + 0.2}] $x2 -0.2
        paint_via via1 $x1 [expr {-$ring_width + 0.2}] $x2 -0.2
        paint_via via2 $x1 [expr {-$ring_width + 0.2}] $x2 -0.2
    }

    # Draw the buses of the upper channel
    set ep_reach [expr {max(abs([lindex $columns 0 2 0]), abs([lindex $columns 3 2 1]))}]
    set reach [expr {max($cb_half, abs([lindex $columns 0 3 0]))}]
    foreach bus $upper {
        lassign $bus net bottom top
        set span [expr {$net eq "EP" ? $ep_reach : $reach}]
        paint_box metal3 [expr {-$span}] $bottom $span $top
    }
    foreach bus $output {
        lassign $bus net bottom top
        paint_box metal3 [expr {-$cb_half}] $bottom $cb_half $top
    }

    # Place and wire the CB row
    set cb_count [expr {2 * $::sizes::cb_units_per_side}]
    set dummies $::sizes::dummies_per_row_end
    set sides [row_sides $cb_count 0]
    for {set slot 0} {$slot < $cb_slots} {incr slot} {
        set x [expr {-($cb_slots - 1) * $pitch / 2.0 + $slot * $pitch}]
        place_cell npn13G2 $x $cb_y
        set active [expr {$slot - $dummies}]
        if {$active < 0 || $active >= $cb_count} {
            tie_dummy $x $cb_y [expr {$x < 0 ? -$half_width : $half_width}]
            continue
        }
        set side [lindex $sides $active]
        wire_unit $x $cb_y $upper $output VCB [expr {$side eq "P" ? "midp" : "midn"}] OUT$side
    }

    # Surround the pair with the guard ring
    guard_ring [expr {-$half_width}] 0.0 $half_width $top_y

    # Label the ports in the schematic's order
    set label_top [expr {$exit_bottom + 1.0}]
    set ep_middle [expr {([lindex $columns 0 2 0] + [lindex $columns 0 2 1]) / 2.0}]
    set en_middle [expr {([lindex $columns 1 2 0] + [lindex $columns 1 2 1]) / 2.0}]
    set half_exit [expr {$exit_width / 2.0}]
    port_label INP metal4 -0.5 $bus_bottom 0.5 $bus_top 1
    port_label INN metal2 [expr {-$trunk_width / 2.0}] $exit_bottom [expr {$trunk_width / 2.0}] $label_top 2
    port_label EP metal2 [expr {$ep_middle - $half_exit}] $exit_bottom [expr {$ep_middle + $half_exit}] $label_top 3
    port_label EN metal2 [expr {$en_middle - $half_exit}] $exit_bottom [expr {$en_middle + $half_exit}] $label_top 4
    set index 5
    foreach net {VCB} channel [list $upper] {
        lassign [find_bus $channel $net] name bottom top
        port_label $net metal3 [expr {-$reach}] $bottom [expr {-$reach + 1.0}] $top $index
        incr index
    }
    foreach net {OUTP OUTN} {
        lassign [find_bus $output $net] name bottom top
        port_label $net metal3 [expr {-$cb_half}] $bottom [expr {-$cb_half + 1.0}] $top $index
        incr index
    }
    port_label VSS metal1 [expr {-$half_width}] [expr {-$ring_width}] [expr {-$half_width + 1.0}] 0.0 $index

    # Write the GDS
    select top cell
    gds write $gds_out
    puts "cascode_pair: wrote $gds_out"
}

::pair::draw $env(GDS_OUT)
quit -noprompt
