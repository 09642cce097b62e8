# Cascode pair wiring table

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass
source [file join [file dirname [file normalize [info script]]] pair_sp.tcl]

namespace eval ::pair_table {
    namespace path ::drive_compass
}

# Read the capacitors of an extracted netlist as {net net farad}
# A piece of a net, NET__something, counts as the net.
proc ::pair_table::capacitors {netlist} {
    if {[catch {open $netlist} handle]} {
        error "pair_table: can't read $netlist"
    }
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        if {![ngspice::finite $value]} {
            error "pair_table: unparsed capacitor '$line' in $netlist"
        }
        lappend result [list [regsub {__.*$} $first {}] [regsub {__.*$} $second {}] $value]
    }
    return $result
}

# Sum the capacitance from a net to others, or to one other
proc ::pair_table::wiring {capacitors net {other ""}} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq $second} {
            continue
        }
        if {$first eq $net && ($other eq "" || $second eq $other)
                || $second eq $net && ($other eq "" || $first eq $other)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Take the figures of one pair_sp run folder
proc ::pair_table::column {folder} {
    set data [multiport::read_touchstone [file join $folder pair.s4p]]
    set rows [dict get $data rows]
    set reference [dict get $data reference]
    set column [pair_sp::figures $rows $reference]
    foreach frequency {1.5e9 2.4e9 3.5e9} {
        set s [lindex [multiport::row_at $rows $frequency] 1]
        dict set column sdd11_$frequency [expr {20.0 * log10([complex::abs [pair_sp::sdd11 $s]])}]
    }

    # Take each input's own capacitance, the other ports shorted
    set y [multiport::s_to_y [lindex [multiport::row_at $rows 3.5e9] 1] $reference]
    set w [expr {2.0 * acos(-1.0) * 3.5e9}]
    dict set column input_ff [expr {1e15 * [complex::im [multiport::entry $y 1 1]] / $w}]
    return $column
}

# Print the table of a schematic and an extracted run
proc ::pair_table::main {schematic extracted} {
    set columns [list [column $schematic] [column $extracted]]
    set capacitors [capacitors [file join $extracted cells.spice]]
    set lines [list "cascode_pair at tt, 27 C, between ideal 50 ohm terminations" \
        [format "%-40s %12s %12s" "" schematic extracted]]
    foreach {label key unit} {
        "input capacitance, own" input_ff fF
        "input capacitance, differential sense" pair_cin_ff fF
        "Sdd11 at 1.5 GHz" sdd11_1.5e9 dB
        "Sdd11 at 2.4 GHz" sdd11_2.4e9 dB
        "Sdd11 at 3.5 GHz" sdd11_3.5e9 dB
        "P to N transadmittance difference" pair_imbalance_pct %
        "differential gain at 2.4 GHz" pair_gain_db dB
    } {
        lappend lines [format "%-40s %12.2f %12.2f" "$label, $unit" \
            [dict get [lindex $columns 0] $key] [dict get [lindex $columns 1] $key]]
    }
    foreach {label net other} {
        "INP wiring, all nets" INP ""
        "INN wiring, all nets" INN ""
        "INP to INN wiring" INP INN
        "INP to EN wiring" INP EN
        "INN to EP wiring" INN EP
    } {
        lappend lines [format "%-40s %12s %12.2f" "$label, fF" - [expr {1e15 * [wiring $capacitors $net $other]}]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/pair_table.tcl SCHEMATIC_RUN EXTRACTED_RUN"
        exit 2
    }
    if {[catch {::pair_table::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
