# cascode_pair layout

# Run in Magic with the kit's ihp-sg13g2.magicrc, from an empty folder
# under build/, with PROJECT_ROOT and GDS_OUT set in the environment.
# Every npn13G2 is the kit's cell from sg13g2_pr.gds, placed unturned,
# because Magic loses an npn13G2 that is rotated.

source [file join $env(PROJECT_ROOT) design driver_2g4 sizes.tcl]

namespace eval ::pair {
    # Unit cell of the kit (origin at the emitter centre)
    variable pitch 6.7
    variable unit_bottom -3.33
    variable unit_top 3.78

    # Terminal strips, as x offsets from the unit centre
    variable collector_strip {-0.4 0.4}
    variable base_strip {0.1 0.9}
    variable emitter_strip {-0.9 -0.3}

    # Buses and straps
    variable bus_space 0.6
    variable channel_margin 0.8
    variable strap_space 0.6
    variable spine_place {0.25 1.65}
    variable via_inset 0.06

    # Guard ring
    variable ring_width 1.2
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

# Place one kit npn13G2 with its emitter centre at x, y
proc ::pair::place_unit {x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2 child 0 0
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

# Stack channels and rows from the bottom up
#
# A channel lists its buses from top to bottom as {net width} pairs. The
# buses of the row above come first and those of the row below last, so
# strips entering from above and from below never meet on Metal1.
proc ::pair::floorplan {} {
    variable unit_bottom
    variable unit_top
    variable bus_space
    variable channel_margin

    # Describe rows and channels
    set rows {}
    set channels {}
    set ce_per_row [expr {2 * $::sizes::ce_units_per_side / $::sizes::ce_rows}]
    set cb_per_row [expr {2 * $::sizes::cb_units_per_side / $::sizes::cb_rows}]

    # Refuse what the floorplan can't draw: more than one CB row, or a row
    # without whole ABBA groups
    if {$::sizes::cb_rows != 1} {
        error "cascode_pair: the floorplan draws one CB row, sizes.tcl asks for $::sizes::cb_rows"
    }
    foreach {kind units row_count} [list CE $::sizes::ce_units_per_side $::sizes::ce_rows CB $::sizes::cb_units_per_side $::sizes::cb_rows] {
        if {(2 * $units) % ($row_count * 4) != 0} {
            error "cascode_pair: $units $kind units a side in $row_count rows leave a row without whole ABBA groups"
        }
    }
    for {set row 0} {$row < $::sizes::ce_rows} {incr row} {
        lappend rows [list ce $row $ce_per_row]
        set buses {{EP 2.0} {EN 2.0} {INP 1.0} {INN 1.0}}
        if {$row > 0} {
            lappend buses {midp 1.0} {midn 1.0}
        }
        lappend channels $buses
    }
    for {set row 0} {$row < $::sizes::cb_rows} {incr row} {
        lappend rows [list cb $row $cb_per_row]
        lappend channels {{VCB 1.0} {midp 1.0} {midn 1.0}}
    }
    lappend channels {{OUTP 1.0} {OUTN 1.0}}

    # Assign heights: channel, row, channel, row, ..., channel
    set y 0.0
    set bus_places {}
    set row_places {}
    for {set index 0} {$index < [llength $channels]} {incr index} {
        set buses [lindex $channels $index]
        set y [expr {$y + $channel_margin}]
        set placed {}
        foreach bus [lreverse $buses] {
            lassign $bus net width
            lappend placed [list $net $y [expr {$y + $width}]]
            set y [expr {$y + $width + $bus_space}]
        }
        set y [expr {$y - $bus_space + $channel_margin}]
        lappend bus_places [lreverse $placed]
        if {$index < [llength $rows]} {
            set centre [expr {$y - $unit_bottom}]
            lappend row_places [concat [lindex $rows $index] $centre]
            set y [expr {$centre + $unit_top}]
        }
    }
    return [list $row_places $bus_places $y]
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

# Draw a unit's three strips to the buses of the channels below and above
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

# Run a Metal4 strap over the buses of a net, with via3 on each
proc ::pair::strap {bus_places net left right {channels {}}} {
    set low {}
    set high {}
    set index 0
    foreach channel $bus_places {
        set inside [expr {$channels eq "" || $index in $channels}]
        incr index
        if {!$inside || [catch {find_bus $channel $net} bus]} {
            continue
        }
        lassign $bus name bottom top
        paint_via via3 $left $bottom $right $top
        if {$low eq "" || $bottom < $low} {set low $bottom}
        if {$high eq "" || $top > $high} {set high $top}
    }
    if {$low eq ""} {
        error "cascode_pair: no bus $net under the strap at $left um"
    }
    paint_box metal4 $left $low $right $high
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

# Draw the cell
proc ::pair::draw {gds_out} {
    variable pitch
    variable strap_space
    variable spine_place

    # Load the kit's cells unchanged
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    load cascode_pair -silent
    snap internal

    lassign [floorplan] row_places bus_places top_y
    set dummies $::sizes::dummies_per_row_end
    set ce_per_row [expr {2 * $::sizes::ce_units_per_side / $::sizes::ce_rows}]
    set ce_channels {}
    for {set channel 0} {$channel < $::sizes::ce_rows} {incr channel} {
        lappend ce_channels $channel
    }

    # Span the widest row, dummies included
    set widest 0
    foreach row $row_places {
        set widest [expr {max($widest, [lindex $row 2] + 2 * $dummies)}]
    }
    set half_width [expr {$widest * $pitch / 2.0}]

    # Lay out the straps: nets that appear in more than one channel
    set strap_nets {}
    foreach net {EP EN INP INN midp midn} width {2.0 2.0 1.0 1.0 1.0 1.0} {
        set seen 0
        foreach channel $bus_places {
            if {![catch {find_bus $channel $net}]} {
                incr seen
            }
        }
        if {$seen > 1} {
            lappend strap_nets [list $net $width]
        }
    }
    set strap_x {}
    set x [expr {$half_width + $strap_space}]
    foreach strap $strap_nets {
        lassign $strap net width
        lappend strap_x [list $net $x [expr {$x + $width}]]
        set x [expr {$x + $width + $strap_space}]
    }
    set bus_reach $x

    # Place and wire every row
    set channel_index 0
    foreach row $row_places {
        lassign $row kind row_index count centre
        set below [lindex $bus_places $channel_index]
        set above [lindex $bus_places [expr {$channel_index + 1}]]
        incr channel_index

        # Offset the CB row by half a pitch so its strips miss the CE strips
        set offset [expr {$kind eq "cb" ? $pitch / 2.0 : 0.0}]
        set total [expr {$count + 2 * $dummies}]
        set first_x [expr {-($total - 1) * $pitch / 2.0 + $offset}]
        set sides [row_sides $count $row_index]

        for {set slot 0} {$slot < $total} {incr slot} {
            set x [expr {$first_x + $slot * $pitch}]
            place_unit $x $centre
            set active [expr {$slot - $dummies}]
            if {$active < 0 || $active >= $count} {
                set ring_x [expr {$x < 0 ? -$bus_reach : $bus_reach}]
                tie_dummy $x $centre $ring_x
                continue
            }
            set side [lindex $sides $active]
            set mid [expr {$side eq "P" ? "midp" : "midn"}]
            if {$kind eq "ce"} {
                wire_unit $x $centre $below $above IN$side E$side $mid
            } else {
                wire_unit $x $centre $below $above VCB $mid OUT$side
            }
        }
    }

    # Draw the buses across the array and out to the straps
    foreach channel $bus_places {
        foreach bus $channel {
            lassign $bus net bottom top
            set reach [expr {[lsearch -index 0 $strap_x $net] >= 0 ? $bus_reach : $half_width}]
            paint_box metal3 [expr {-$reach}] $bottom $reach $top
        }
    }

    # Join equal buses with Metal4 straps on both sides
    foreach strap $strap_x {
        lassign $strap net left right
        strap $bus_places $net $left $right
        strap $bus_places $net [expr {-$right}] [expr {-$left}]
    }

    # Mesh the CE emitter and base buses with spines between the units.
    # The centre gap and every second one carry EP and EN, the others INP
    # and INN, so the wiring of each side is the mirror of the other's.
    set ce_total [expr {$ce_per_row + 2 * $dummies}]
    set gaps [expr {$ce_total - 1}]
    for {set gap 0} {$gap < $gaps} {incr gap} {
        set centre [expr {($gap - ($gaps - 1) / 2.0) * $pitch}]
        set offset [expr {abs($gap - ($gaps - 1) / 2)}]
        set nets [expr {$offset % 2 == 0 ? "EP EN" : "INP INN"}]
        lassign $spine_place inner outer
        strap $bus_places [lindex $nets 0] [expr {$centre - $outer}] [expr {$centre - $inner}] $ce_channels
        strap $bus_places [lindex $nets 1] [expr {$centre + $inner}] [expr {$centre + $outer}] $ce_channels
    }

    # Surround the pair with the guard ring
    guard_ring [expr {-$bus_reach}] 0.0 $bus_reach $top_y

    # Label the ports in the schematic's order
    set index 1
    foreach net {INP INN EP EN} {
        lassign [find_bus [lindex $bus_places 0] $net] name bottom top
        port_label $net metal3 -0.5 $bottom 0.5 $top $index
        incr index
    }
    set cb_channel [lindex $bus_places end-1]
    lassign [find_bus $cb_channel VCB] name bottom top
    port_label VCB metal3 [expr {-$half_width}] $bottom [expr {-$half_width + 1.0}] $top $index
    incr index
    foreach net {OUTP OUTN} {
        lassign [find_bus [lindex $bus_places end] $net] name bottom top
        port_label $net metal3 [expr {-$half_width}] $bottom [expr {-$half_width + 1.0}] $top $index
        incr index
    }
    port_label VSS metal1 [expr {-$bus_reach}] [expr {-$::pair::ring_width}] [expr {-$bus_reach + 1.0}] 0.0 $index

    # Write the GDS
    select top cell
    gds write $gds_out
    puts "cascode_pair: wrote $gds_out"
}

::pair::draw $env(GDS_OUT)
quit -noprompt
