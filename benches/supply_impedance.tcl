# Supply impedance study of driver_2g4

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::supply_study {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Bond wire in each of VCC and VSS
    variable wire_henry 1e-9
    variable wire_ohm 0.1

    # Sweep, 10 MHz to 10 GHz
    variable points_per_decade 400
    variable start_hz 1e7
    variable stop_hz 1e10
}

# Write the deck at tt, 27 C and the trim code of sizes.tcl
# The block's inner VSS sits behind its own bond wire, so the TRIM
# sources are tied to it and not to the testbench ground.
proc ::supply_study::deck {netlist code} {
    variable wire_henry
    variable wire_ohm
    variable points_per_decade
    variable start_hz
    variable stop_hz

    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "driver_2g4 supply impedance" \
        ".lib $models/cornerMOShv.lib mos_tt" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".temp 27" \
        ".include [file normalize $netlist]" \
        "" \
        "* supply through a bond wire in each rail" \
        "Vsupply supply 0 3.3" \
        "Lvcc supply vcc_wire $wire_henry" \
        "Rvcc vcc_wire vcc_chip $wire_ohm" \
        "Lvss vss_chip vss_wire $wire_henry" \
        "Rvss vss_wire 0 $wire_ohm"]

    # Drive the trim bits from the chip's VSS
    lappend lines "" "* trim code $code" {*}[::drive_compass::trim::sources $code 3.3 trim vss_chip]

    lappend lines "" "* block, with its inputs and outputs open as a user's AC coupling leaves them" \
        "X1 vcc_chip vss_chip inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4" \
        "Itest vss_chip vcc_chip dc 0 ac 1" \
        "" \
        ".control" \
        "set num_threads=1" \
        "ac dec $points_per_decade $start_hz $stop_hz" \
        "let impedance = mag(v(vcc_chip) - v(vss_chip))" \
        "print frequency impedance" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Find the peak and its half-power band on the sweep
# The band edges are interpolated linearly in |Z|^2 between sweep points.
proc ::supply_study::resonance {rows} {
    set peak ""
    set index 0
    foreach row $rows {
        lassign $row frequency impedance
        if {$peak eq "" || $impedance > [lindex $peak 1]} {
            set peak [list $frequency $impedance $index]
        }
        incr index
    }
    lassign $peak peak_hz peak_ohm peak_index
    set half [expr {$peak_ohm * $peak_ohm / 2.0}]

    # Walk down from the peak on both sides
    foreach {side step} {low -1 high 1} {
        set edge ""
        for {set index [expr {$peak_index + $step}]} {$index >= 0 && $index < [llength $rows]} {incr index $step} {
            lassign [lindex $rows $index] frequency impedance
            if {$impedance * $impedance <= $half} {
                lassign [lindex $rows [expr {$index - $step}]] inner_hz inner_ohm
                set fraction [expr {($inner_ohm * $inner_ohm - $half) / ($inner_ohm * $inner_ohm - $impedance * $impedance)}]
                set edge [expr {$inner_hz + $fraction * ($frequency - $inner_hz)}]
                break
            }
        }
        if {$edge eq ""} {
            error "the sweep ends before the $side half-power edge of the peak at [format %.3g [expr {$peak_hz / 1e9}]] GHz"
        }
        set $side $edge
    }
    return [dict create z_peak_ohm $peak_ohm f_peak_hz $peak_hz f_low_hz $low f_high_hz $high \
        quality [expr {$peak_hz / ($high - $low)}]]
}

# Run the study and print peak, frequency and Q
proc ::supply_study::main {netlist folder} {
    variable root
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set code [::drive_compass::trim::sized [file join $root design driver_2g4 sizes.tcl]]

    puts "supply_impedance: running ngspice in $folder"
    set deck [::drive_compass::ngspice::write_deck $folder supply_impedance.sp [deck $netlist $code]]
    set columns [::drive_compass::ngspice::table [::drive_compass::ngspice::run $deck] {frequency impedance}]
    set rows [lmap frequency [dict get $columns frequency] impedance [dict get $columns impedance] {
        list $frequency $impedance
    }]
    set result [resonance $rows]
    dict with result {}
    puts ""
    puts "Supply impedance of driver_2g4 behind 1 nH and 0.1 ohm in each rail, tt, 27 C, code $code"
    puts [format "peak %.2f ohm at %.3f GHz" $z_peak_ohm [expr {$f_peak_hz / 1e9}]]
    puts [format "half-power band %.3f to %.3f GHz, Q %.2f" [expr {$f_low_hz / 1e9}] [expr {$f_high_hz / 1e9}] $quality]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/supply_impedance.tcl NETLIST RUN_FOLDER"
        exit 2
    }
    if {[catch {::supply_study::main {*}$argv} message]} {
        puts stderr "supply_impedance: $message"
        exit 1
    }
}
