# Cascode pair operating point

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::pair_op {
    # Testbench bias at tt, 27 C
    variable supply 3.3
    variable load_ohm 190
    variable tail_amp 3.2e-3
    variable input_volt 1.35
    variable cascode_volt 2.35
}

# Read the HBT instances of the netlist
proc ::pair_op::read_units {netlist} {
    set units {}
    set handle [open $netlist]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^X(Q\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\M} $line -> name collector base emitter substrate]} {
            lappend units [list $name $collector $emitter]
        }
    }
    close $handle
    if {[llength $units] == 0} {
        error "pair_op: no npn13G2 instance in $netlist"
    }
    return $units
}

# Write the deck
proc ::pair_op::write_deck {netlist folder units} {
    variable supply
    variable load_ohm
    variable tail_amp
    variable input_volt
    variable cascode_volt

    set lines [list "cascode_pair operating point" \
        ".lib cornerHBT.lib hbt_typ" \
        ".include [file normalize $netlist]" \
        "X1 INP INN EP EN VCB OUTP OUTN 0 cascode_pair" \
        "Vcc vcc 0 $supply" \
        "Rloadp vcc OUTP $load_ohm" \
        "Rloadn vcc OUTN $load_ohm" \
        "Vcb VCB 0 $cascode_volt" \
        "Vinp INP 0 $input_volt" \
        "Vinn INN 0 $input_volt" \
        "Itailp EP 0 $tail_amp" \
        "Itailn EN 0 $tail_amp" \
        ".control" \
        "set num_threads=1" \
        "option numdgt=7" \
        "op"]

    # Print every unit's current and terminal voltages
    foreach unit $units {
        lassign $unit name collector emitter
        set device [string tolower "q.x1.x$name.qnpn13g2"]
        lappend lines "let ic_$name = @$device\[ic\]"
        lappend lines "let vce_$name = [voltage $collector] - [voltage $emitter]"
        lappend lines "echo \"unit $name ic \$&ic_$name vce \$&vce_$name\""
    }
    lappend lines "let supply_current = -i(vcc)" "echo \"supply \$&supply_current\"" ".endc" ".end"

    set deck [file join $folder pair_op.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    return $deck
}

# Write the voltage of a subcircuit net seen from the testbench
proc ::pair_op::voltage {net} {
    if {$net eq "VSS"} {
        return 0
    }
    if {$net in {INP INN EP EN VCB OUTP OUTN}} {
        return "v($net)"
    }
    return "v(x1.$net)"
}

# Parse the printed lines into a dictionary
proc ::pair_op::parse {text units} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^unit (\w+) ic (\S+) vce (\S+)$} $line -> name current voltage]} {
            if {![string is double -strict $current] || ![string is double -strict $voltage]} {
                error "pair_op: unparsed line '$line'"
            }
            dict set result $name [list $current $voltage]
        } elseif {[regexp {^supply (\S+)$} $line -> current]} {
            if {![string is double -strict $current]} {
                error "pair_op: unparsed line '$line'"
            }
            dict set result supply $current
        }
    }
    foreach unit $units {
        if {![dict exists $result [lindex $unit 0]]} {
            error "pair_op: no value for [lindex $unit 0]"
        }
    }
    if {![dict exists $result supply]} {
        error "pair_op: no supply current"
    }
    return $result
}

# Name the role of a unit from its prefix
proc ::pair_op::role {name} {
    switch -regexp -- $name {
        {^QCEP} {return "CE, side P"}
        {^QCEN} {return "CE, side N"}
        {^QCBP} {return "CB, side P"}
        {^QCBN} {return "CB, side N"}
        {^QDUM} {return "dummy"}
    }
    return "unknown"
}

# Format the table of a result
proc ::pair_op::report {result units} {
    variable supply
    variable tail_amp
    variable load_ohm
    variable input_volt
    variable cascode_volt

    set lines [list "" "cascode_pair operating point at tt, 27 C"]
    lappend lines "VCC $supply V, tails [expr {$tail_amp * 1e3}] mA, loads $load_ohm ohm, inputs $input_volt V, CB bases $cascode_volt V"
    lappend lines ""
    lappend lines [format "%-8s %-11s %10s %9s" unit role "Ic (mA)" "VCE (V)"]
    foreach unit $units {
        set name [lindex $unit 0]
        lassign [dict get $result $name] current voltage
        lappend lines [format "%-8s %-11s %10.4f %9.3f" $name [role $name] [expr {$current * 1e3}] $voltage]
    }
    lappend lines ""
    lappend lines [format "supply current from VCC: %.3f mA" [expr {[dict get $result supply] * 1e3}]]
    return [join $lines \n]
}

# Run the bench and print the table
proc ::pair_op::main {netlist folder} {
    file mkdir $folder
    puts "pair_op: reading $netlist"
    set units [read_units $netlist]
    set deck [write_deck $netlist $folder $units]
    puts "pair_op: running ngspice on $deck"
    set result [parse [::drive_compass::ngspice::run $deck] $units]
    puts [report $result $units]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/pair_op.tcl NETLIST RUN_FOLDER"
        exit 2
    }
    if {[catch {::pair_op::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
