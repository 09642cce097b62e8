# driver_2g4 power-on bench

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::startup {
    namespace path ::drive_compass

    # Loop nets of the bias, with the rail each sits at when no current
    # flows and its working voltage from that rail. The working voltages are
    # round estimates, within 0.07 V of what the schematic solves at tt,
    # 27 C.
    variable loop_nets {
        ptat_gate      vcc  -1.2
        ptat_base      vss   0.8
        ctat_gate      vcc  -1.2
        tail_gate      vss   1.0
        follower_gate  vss   1.0
    }

    # Supply ramps from 0 V, the settling after each and the averaging window
    variable ramp_seconds [dict create fast_ramp 100e-9 slow_ramp 100e-6]
    variable settle_seconds 20e-6
    variable window_seconds 1e-6

    # Time points of a ramp, and the limit on them
    # The print step is also ngspice's largest step. The limit counts
    # accepted time points, so a run that rings or stalls ends at the same
    # place on any machine.
    variable points 3000
    variable step_limit 20000

    # Runs held against the working point, in the order printed
    variable runs {fast_ramp slow_ramp zero_start}
    variable titles [dict create working_point "working point" fast_ramp "fast ramp" \
        slow_ramp "slow ramp" zero_start "zero-current start"]
}

# Give the voltage of a loop net in a state
proc ::startup::net_voltage {rail offset supply state} {
    set base [expr {$rail eq "vcc" ? $supply : 0.0}]
    if {$state eq "off"} {
        return $base
    }
    return [expr {$base + $offset}]
}

# Write the .nodeset line of a state
proc ::startup::nodeset {supply state} {
    variable loop_nets
    set pairs {}
    foreach {net rail offset} $loop_nets {
        lappend pairs "v(x1.$net)=[format %.6g [net_voltage $rail $offset $supply $state]]"
    }
    return ".nodeset [join $pairs]"
}

# Write the testbench lines shared by every deck
# The TRIM pins of the bits that are on follow the supply, as they would
# when tied high on a board.
proc ::startup::testbench {title header netlist supply code} {
    set lines [list "driver_2g4 power-on bench, $title" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "" \
        "* supply and trim code $code" \
        "Vcc VCC 0 $supply" {*}[trim::sources $code $supply TRIM]]
    lappend lines "" \
        "* block under test, inputs and outputs open at DC" \
        "X1 VCC 0 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 driver_2g4" \
        ""
    return $lines
}

# Write an operating-point deck from the nodeset of a state
proc ::startup::op_deck {run header netlist supply code state} {
    variable loop_nets
    variable titles
    set lines [testbench [dict get $titles $run] $header $netlist $supply $code]
    lappend lines [nodeset $supply $state] "" \
        ".control" \
        "set num_threads=1" \
        "option numdgt=7" \
        "op" \
        "let supply_current = -i(vcc)" \
        "print supply_current"

    # Print each loop net on a line of its own
    # A print of a missing vector prints nothing, so one missing net must
    # not take the others with it.
    foreach {net rail offset} $loop_nets {
        lappend lines "let $net = v(x1.$net)" "print $net"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Write a deck that ramps the supply from 0 V with every node discharged
proc ::startup::ramp_deck {run header netlist supply code} {
    variable ramp_seconds
    variable settle_seconds
    variable window_seconds
    variable points
    variable step_limit
    variable titles

    set ramp [dict get $ramp_seconds $run]
    set stop [expr {$ramp + $settle_seconds}]
    set source [format "pwl(0 0 %.6g %s)" $ramp $supply]
    set lines [testbench [dict get $titles $run] $header $netlist $source $code]

    # Integrate with Gear
    # ngspice stops some ramps with a time step too small at an HBT of the
    # bias. On the schematic at every corner and temperature, Gear at 3000
    # points ended all 18 ramps, where the trapezoidal rule or 1000 points
    # failed some.
    lappend lines ".control" \
        "set num_threads=1" \
        "option numdgt=7 method=gear" \
        "stop after $step_limit" \
        [format "tran %.6g %.6g uic" [expr {$stop / $points}] $stop] \
        "let steps = length(time)" \
        "let end_time = time\[steps - 1\]" \
        "print steps end_time" \
        [format "meas tran supply_average avg i(vcc) from=%.6g to=%.6g" [expr {$stop - $window_seconds}] $stop] \
        "let supply_current = -supply_average" \
        "print supply_current" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read the supply current of a log
proc ::startup::read_current {text title} {
    if {[catch {ngspice::values $text {supply_current}} values]} {
        error "startup: the $title gives no supply current: $values"
    }
    return [dict get $values supply_current]
}

# Read an operating point: the supply current and the loop nets
proc ::startup::read_op {text title} {
    variable loop_nets

    # Refuse a nodeset that ngspice dropped
    foreach line [split $text \n] {
        if {[regexp {Nodeset on non-existent node - ([^\s,]+)} $line -> node]} {
            error "startup: the $title has no net $node, so its nodeset was dropped"
        }
    }

    set current [read_current $text $title]
    set names {}
    foreach {net rail offset} $loop_nets {
        lappend names $net
    }
    if {[catch {ngspice::values $text $names} nets]} {
        error "startup: the $title gives no loop net voltages: $nets"
    }
    return [dict create current $current nets $nets]
}

# Read a ramp: the supply current and the steps it took
proc ::startup::read_ramp {text title stop} {
    variable step_limit
    if {[catch {ngspice::values $text {steps end_time}} values]} {
        error "startup: the $title gives no step count: $values"
    }
    set steps [expr {int([dict get $values steps])}]
    set end [dict get $values end_time]
    if {$end < $stop * (1.0 - 1e-9)} {
        set reason [expr {$steps >= $step_limit ? ", at the step limit" : ""}]
        error [format "startup: the %s stopped at %.6g s after %d steps%s, short of its end at %.6g s" \
            $title $end $steps $reason $stop]
    }
    return [dict create current [read_current $text $title] steps $steps]
}

# Name the ways the solver left its starting point
# ngspice falls back to gmin or source stepping when Newton fails from
# the nodeset, and the point it then finds owes little to the nodeset.
proc ::startup::solver_notes {text} {
    set notes {}
    foreach line [split $text \n] {
        if {[regexp {Starting (.*stepping)} $line -> how]} {
            set note "was found through [string tolower $how], not from its nodeset"
        } elseif {[regexp {temperature limiting function received NaN} $line]} {
            set note "met a NaN in an HBT temperature on the way, which ngspice recovered from"
        } else {
            continue
        }
        if {$note ni $notes} {
            lappend notes $note
        }
    }
    return $notes
}

# Check that the reference reached the working point
# Each loop net must stand at least half its estimated working voltage away
# from its rail, so a reference that settled in the zero-current state fails.
proc ::startup::check_working_point {nets supply} {
    variable loop_nets
    foreach {net rail offset} $loop_nets {
        if {![dict exists $nets $net]} {
            error "startup: the working point gives no voltage for $net"
        }
        set voltage [dict get $nets $net]
        set distance [expr {abs($voltage - [net_voltage $rail $offset $supply off])}]
        if {!($distance >= 0.5 * abs($offset))} {
            error [format "startup: the working point is off: %s sits %.3f V from %s, less than half of the estimated %.3f V" \
                $net $distance [string toupper $rail] [expr {abs($offset)}]]
        }
    }
}

# Reduce the currents to the largest error against the reference
proc ::startup::largest_error {reference currents} {
    variable runs
    if {![ngspice::finite $reference] || $reference <= 0.0} {
        error "startup: the working point draws '$reference' A, and the reference must be above zero"
    }
    set largest ""
    foreach run $runs {
        if {![dict exists $currents $run]} {
            error "startup: no supply current for the $run run"
        }
        set current [dict get $currents $run]
        if {![ngspice::finite $current]} {
            error "startup: the $run run draws '$current' A, which is not a finite number"
        }
        set error_pct [expr {100.0 * abs($current - $reference) / $reference}]
        if {$largest eq "" || $error_pct > $largest} {
            set largest $error_pct
            set worst $run
        }
    }
    return [dict create error_pct $largest run $worst]
}

# Run one deck and time it
proc ::startup::run_deck {folder run text} {
    variable titles
    set deck [ngspice::write_deck $folder $run.sp $text]
    set start [clock milliseconds]
    if {[catch {ngspice::run $deck} log]} {
        error "startup: the [dict get $titles $run] failed: $log"
    }
    return [list $log [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Run the four decks and return the figure
proc ::startup::run {header netlist folder supply code} {
    variable runs
    variable titles
    variable loop_nets
    variable ramp_seconds
    variable settle_seconds

    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path]} {
            error "startup: no $what file $path"
        }
    }
    if {![ngspice::finite $supply] || $supply <= 0.0} {
        error "startup: the supply '$supply' is not a voltage above zero"
    }
    puts "startup: running ngspice in $folder"

    # Solve the reference from the working point
    lassign [run_deck $folder working_point [op_deck working_point $header $netlist $supply $code on]] log seconds
    set reference [read_op $log [dict get $titles working_point]]
    puts [format "startup: working point draws %.4f mA, solved in %.2f s" [expr {1e3 * [dict get $reference current]}] $seconds]
    foreach {net rail offset} $loop_nets {
        puts [format "startup: working point puts %s at %.3f V, estimated %.3f V" $net \
            [dict get $reference nets $net] [net_voltage $rail $offset $supply on]]
    }
    foreach note [solver_notes $log] {
        puts "startup: the working point $note"
    }
    check_working_point [dict get $reference nets] $supply

    # Run the two ramps and the zero-current start
    set currents [dict create]
    foreach run $runs {
        set title [dict get $titles $run]
        if {$run eq "zero_start"} {
            lassign [run_deck $folder $run [op_deck $run $header $netlist $supply $code off]] log seconds
            set result [read_op $log $title]
            set steps ""
        } else {
            lassign [run_deck $folder $run [ramp_deck $run $header $netlist $supply $code]] log seconds
            set result [read_ramp $log $title [expr {[dict get $ramp_seconds $run] + $settle_seconds}]]
            set steps " after [dict get $result steps] steps"
        }
        dict set currents $run [dict get $result current]
        puts [format "startup: %s draws %.4f mA%s, in %.2f s" $title [expr {1e3 * [dict get $result current]}] $steps $seconds]
        foreach note [solver_notes $log] {
            puts "startup: the $title $note"
        }
    }

    set result [largest_error [dict get $reference current] $currents]
    puts "startup: the [dict get $titles [dict get $result run]] lies furthest from the working point"
    return $result
}

# Take the code asked for, else the calibration's
proc ::startup::held_code {arguments} {
    return [calibrate::held $arguments "startup: usage: tclsh benches/startup.tcl ?--code N?" startup]
}

# Run as signoff's command bench
proc ::startup::main {arguments} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "startup: $name is unset; run the bench through signoff run or signoff sim"
        }
    }
    lassign [held_code $arguments] trim source
    set temperature [expr {[info exists ::env(SIGNOFF_TEMP)] ? "$::env(SIGNOFF_TEMP) C" : "the header's temperature"}]
    puts "startup: trim code $trim from $source, $::env(SIGNOFF_VDD) V, $temperature"
    set result [run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD) $trim]
    puts [format "startup_idd_error_pct = %.4f" [dict get $result error_pct]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::startup::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
