# Cascode pair S-parameter bench

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass
source [file join [file dirname [file normalize [info script]]] pair_op.tcl]

namespace eval ::pair_sp {
    namespace path ::drive_compass

    # Testbench bias of the operating-point bench, with the degeneration
    # and the input terminations added
    variable load_ohm $::pair_op::load_ohm
    variable tail_amp $::pair_op::tail_amp
    variable input_volt $::pair_op::input_volt
    variable cascode_volt $::pair_op::cascode_volt
    variable degeneration_ohm 20
    variable termination_ohm 50

    # Ports and sweep, 0.5 to 4 GHz in steps of 0.1 GHz
    variable reference_ohm 50
    variable start_hz 0.5e9
    variable stop_hz 4e9
    variable points 36

    # Frequencies of the figures
    variable band {1.5e9 3.5e9}
    variable capacitance_hz 3.5e9
    variable imbalance_hz 2.4e9
    variable gain_hz 2.4e9

    # Figures, in the order printed
    variable names {pair_s11_db pair_cin_ff pair_imbalance_pct pair_gain_db}
}

# Write the deck text
#
# The ports on INP and INN carry the input bias, so no DC flows in them.
# The output ports sit behind ideal DC blocks of 1 uF, which are shorts
# from 0.5 GHz up.
proc ::pair_sp::deck {header netlist supply} {
    variable load_ohm
    variable tail_amp
    variable degeneration_ohm
    variable termination_ohm
    variable input_volt
    variable cascode_volt
    variable reference_ohm
    variable start_hz
    variable stop_hz
    variable points

    set vectors [multiport::sweep_vectors 4]
    set lines [list "cascode_pair S-parameter bench" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "" \
        "* supply, loads and CB bias" \
        "Vcc vcc 0 $supply" \
        "Rloadp vcc OUTP $load_ohm" \
        "Rloadn vcc OUTN $load_ohm" \
        "Vcb VCB 0 $cascode_volt" \
        "" \
        "* input terminations from the input bias" \
        "Vbias inbias 0 $input_volt" \
        "Rtermp INP inbias $termination_ohm" \
        "Rtermn INN inbias $termination_ohm" \
        "" \
        "* tails and degeneration" \
        "Itailp EP 0 $tail_amp" \
        "Itailn EN 0 $tail_amp" \
        "Rdegeneration EP EN $degeneration_ohm" \
        "" \
        "* ports: 1 INP, 2 INN, 3 OUTP, 4 OUTN" \
        "Vport1 INP 0 dc $input_volt ac 1 portnum 1 z0 $reference_ohm" \
        "Vport2 INN 0 dc $input_volt ac 1 portnum 2 z0 $reference_ohm" \
        "Cblockp OUTP port3 1u" \
        "Cblockn OUTN port4 1u" \
        "Vport3 port3 0 dc 0 ac 1 portnum 3 z0 $reference_ohm" \
        "Vport4 port4 0 dc 0 ac 1 portnum 4 z0 $reference_ohm" \
        "" \
        "* cell under test" \
        "X1 INP INN EP EN VCB OUTP OUTN 0 cascode_pair" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "option numdgt=9" \
        "sp lin $points $start_hz $stop_hz 0" \
        "wrdata pair_sp.data [join $vectors]" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Take the differential-mode input reflection of one S matrix
proc ::pair_sp::sdd11 {s} {
    return [multiport::entry [multiport::differential $s {{1 2} {3 4}}] 1 1]
}

# Turn a differential-mode reflection into the shunt capacitance of a side
# The differential impedance is referred to twice the port reference, and a
# side carries half of it, so its admittance is 2 / Zdd.
proc ::pair_sp::side_capacitance {sdd11 frequency reference} {
    set one [complex::make 1.0]
    set zdd [complex::scale [complex::div [complex::add $one $sdd11] [complex::sub $one $sdd11] "1 - Sdd11"] [expr {2.0 * $reference}]]
    set side [complex::div [complex::make 2.0] $zdd "the differential impedance"]
    return [expr {[complex::im $side] / (2.0 * acos(-1.0) * $frequency)}]
}

# Give Sdd11 in dB of a termination with a capacitance across each side
proc ::pair_sp::reflection_db {capacitance frequency termination reference} {
    set side [complex::make [expr {1.0 / $termination}] [expr {2.0 * acos(-1.0) * $frequency * $capacitance}]]
    set port [complex::make [expr {1.0 / $reference}]]
    return [expr {20.0 * log10([complex::abs [complex::div [complex::sub $port $side] [complex::add $port $side]]])}]
}

# Reduce the sweep to the bench's figures
proc ::pair_sp::figures {rows reference} {
    variable band
    variable capacitance_hz
    variable imbalance_hz
    variable gain_hz

    # Take the largest Sdd11 in the band
    lassign $band low high
    set largest ""
    foreach row $rows {
        lassign $row frequency s
        if {$frequency < $low * (1.0 - 1e-6) || $frequency > $high * (1.0 + 1e-6)} {
            continue
        }
        set db [expr {20.0 * log10([complex::abs [sdd11 $s]])}]
        if {$largest eq "" || $db > $largest} {
            set largest $db
            set largest_hz $frequency
        }
    }
    if {$largest eq ""} {
        error "pair_sp: the sweep has no point from [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }

    # Take the capacitance of a side at the band's top
    set s [lindex [multiport::row_at $rows $capacitance_hz] 1]
    set capacitance [side_capacitance [sdd11 $s] $capacitance_hz $reference]

    # Compare the P and N transadmittance, input to own output
    set y [multiport::s_to_y [lindex [multiport::row_at $rows $imbalance_hz] 1] $reference]
    set plus [multiport::entry $y 3 1]
    set minus [multiport::entry $y 4 2]
    set mean [complex::abs [complex::scale [complex::add $plus $minus] 0.5]]
    if {$mean == 0.0} {
        error "pair_sp: the transadmittance at [expr {$imbalance_hz / 1e9}] GHz is zero"
    }
    set imbalance [expr {100.0 * [complex::abs [complex::sub $plus $minus]] / $mean}]

    # Take the differential gain
    set sdd [multiport::differential [lindex [multiport::row_at $rows $gain_hz] 1] {{1 2} {3 4}}]
    set gain [expr {20.0 * log10([complex::abs [multiport::entry $sdd 2 1]])}]

    return [dict create pair_s11_db $largest pair_s11_hz $largest_hz pair_cin_ff [expr {$capacitance * 1e15}] \
        pair_imbalance_pct $imbalance pair_gain_db $gain]
}

# Print the figures once each
proc ::pair_sp::report {result} {
    variable names
    set lines [list [format "pair_sp: largest Sdd11 at %.2f GHz" [expr {[dict get $result pair_s11_hz] / 1e9}]]]
    foreach name $names {
        lappend lines [format "%s = %.4f" $name [dict get $result $name]]
    }
    return [join $lines \n]
}

# Run the bench in a folder on a header and a netlist
proc ::pair_sp::run {header netlist folder supply} {
    variable reference_ohm
    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path]} {
            error "pair_sp: no $what file $path"
        }
    }
    puts "pair_sp: running ngspice in $folder"
    set deck [ngspice::write_deck $folder pair_sp.sp [deck $header $netlist $supply]]
    file delete [file join $folder pair_sp.data]
    ngspice::run $deck
    set rows [multiport::read_sweep [file join $folder pair_sp.data] 4]
    multiport::write_touchstone [file join $folder pair.s4p] $reference_ohm $rows \
        "Written by benches/pair_sp.tcl: ports 1 INP, 2 INN, 3 OUTP, 4 OUTN"
    return [figures $rows $reference_ohm]
}

# Run as signoff's command bench
proc ::pair_sp::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "pair_sp: $name is unset; run the bench through signoff run or signoff sim"
        }
    }
    set result [run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]
    puts [report $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::pair_sp::main} message]} {
        puts stderr $message
        exit 1
    }
}
