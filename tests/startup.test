# Power-on bench tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass
source [file join $root benches startup.tcl]

set folder [file join $cases startup]
set work [file join $root build tests startup]
file delete -force $work
file mkdir $work

# Read a case log of the startup folder
proc case_log {name} {
    return [read_case [file join startup $name]]
}

# Read an expected deck without its first line, which says what it is
proc expected_deck {name} {
    return [join [lrange [split [read_case [file join startup $name]] \n] 1 end] \n]
}

# Run the bench as signoff would, and return its exit status and output
proc run_bench {netlist name args} {
    return [run_bench_with {} $netlist $name {*}$args]
}

# Run the bench as signoff would with more SIGNOFF_ variables set
proc run_bench_with {settings netlist name args} {
    set saved [array get ::env SIGNOFF_*]
    foreach variable [array names ::env SIGNOFF_*] {
        unset ::env($variable)
    }
    array set ::env [list SIGNOFF_HEADER [write_header [file join $::work header.spice] startup.test] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $::work $name] SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27]
    array set ::env $settings
    set result [run_command [info nameofexecutable] [file join $::root benches startup.tcl] {*}$args]
    foreach variable [array names ::env SIGNOFF_*] {
        unset ::env($variable)
    }
    array set ::env $saved
    return $result
}

# Take the values of the figure lines from a bench's output
proc figure_values {output} {
    return [regexp -all -inline -line {^startup_idd_error_pct = (\S+)$} $output]
}

# Print a bench's progress lines and figure as this file's own
proc show_progress {output} {
    foreach line [split $output \n] {
        if {[string match "startup: *" $line]} {
            puts "startup.test: [string range $line [string length "startup: "] end]"
        } elseif {[string match "startup_*" $line]} {
            puts "startup.test: $line"
        }
    }
}

puts "startup.test: the largest error against the working point"

test startup-error-just-past {a slow ramp 5.005 percent above the working point reads just past the 5 percent row} -body {
    set result [startup::largest_error 10e-3 [dict create fast_ramp 10e-3 slow_ramp 10.5005e-3 zero_start 10e-3]]
    list [format %.4f [dict get $result error_pct]] [expr {[dict get $result error_pct] > 5.0}] [dict get $result run]
} -result {5.0050 1 slow_ramp}

test startup-error-just-inside {a slow ramp 4.995 percent below the working point stays inside the row} -body {
    set result [startup::largest_error 10e-3 [dict create fast_ramp 10e-3 slow_ramp 9.5005e-3 zero_start 10e-3]]
    list [format %.4f [dict get $result error_pct]] [expr {[dict get $result error_pct] > 5.0}] [dict get $result run]
} -result {4.9950 0 slow_ramp}

test startup-error-largest-first {7 percent above on the fast ramp wins over 4 percent below on the slow ramp} -body {
    set result [startup::largest_error 10e-3 [dict create fast_ramp 10.7e-3 slow_ramp 9.6e-3 zero_start 10e-3]]
    list [format %.4f [dict get $result error_pct]] [dict get $result run]
} -result {7.0000 fast_ramp}

test startup-error-largest-last {7 percent above on the zero-current start wins over 4 percent below on the fast ramp} -body {
    set result [startup::largest_error 10e-3 [dict create fast_ramp 9.6e-3 slow_ramp 10e-3 zero_start 10.7e-3]]
    list [format %.4f [dict get $result error_pct]] [dict get $result run]
} -result {7.0000 zero_start}

test startup-error-largest-below {7 percent below on the slow ramp wins over 4 percent above on the fast ramp} -body {
    set result [startup::largest_error 10e-3 [dict create fast_ramp 10.4e-3 slow_ramp 9.3e-3 zero_start 10e-3]]
    list [format %.4f [dict get $result error_pct]] [dict get $result run]
} -result {7.0000 slow_ramp}

test startup-error-block-off {a ramp that leaves the block off reads a large error, never zero} -body {
    set result [startup::largest_error 9.0829e-3 [dict create fast_ramp 0.194e-3 slow_ramp 0.194e-3 zero_start 9.0829e-3]]
    list [format %.2f [dict get $result error_pct]] [dict get $result run]
} -result {97.86 fast_ramp}

test startup-error-reference-refused {a reference of zero, below zero, nan or garbled fails} -body {
    set currents [dict create fast_ramp 10e-3 slow_ramp 10e-3 zero_start 10e-3]
    lmap reference {0.0 -1e-3 nan 9.1e-3x} {
        error_of {startup::largest_error $reference $currents}
    }
} -result {{startup: the working point draws '0.0' A, and the reference must be above zero} {startup: the working point draws '-1e-3' A, and the reference must be above zero} {startup: the working point draws 'nan' A, and the reference must be above zero} {startup: the working point draws '9.1e-3x' A, and the reference must be above zero}}

test startup-error-current-refused {a missing run, a nan and a garbled current each fail} -body {
    list [error_of {startup::largest_error 10e-3 [dict create fast_ramp 10e-3 zero_start 10e-3]}] \
        [error_of {startup::largest_error 10e-3 [dict create fast_ramp 10e-3 slow_ramp nan zero_start 10e-3]}] \
        [error_of {startup::largest_error 10e-3 [dict create fast_ramp 10e-3 slow_ramp 10e-3 zero_start 1O.0e-3]}]
} -result {{startup: no supply current for the slow_ramp run} {startup: the slow_ramp run draws 'nan' A, which is not a finite number} {startup: the zero_start run draws '1O.0e-3' A, which is not a finite number}}

puts "startup.test: reading the logs"

test startup-read-op {the working point log gives the supply current and every loop net} -body {
    set result [startup::read_op [case_log working_point.log] "working point"]
    list [dict get $result current] [dict get $result nets]
} -result {9.0828809e-03 {ptat_gate 2.1173926e+00 ptat_base 7.7174984e-01 ctat_gate 2.2727784e+00 tail_gate 1.2952695e+00 follower_gate 1.1821672e+00}}

test startup-read-op-refused {a missing, garbled or nan current line, a missing net and a dropped nodeset each fail} -body {
    lmap name {no_current.log garbled_current.log nan_current.log no_net.log missing_net.log} {
        error_of {startup::read_op [case_log $name] "working point"}
    }
} -result {{startup: the working point gives no supply current: no value for supply_current} {startup: the working point gives no supply current: unparsed value in 'supply_current = 9.08288O9e-03'} {startup: the working point gives no supply current: a value that is not finite in 'supply_current = nan'} {startup: the working point gives no loop net voltages: no value for tail_gate} {startup: the working point has no net x1.ptat_gate, so its nodeset was dropped}}

test startup-read-ramp {the ramp log gives the supply current and the steps} -body {
    startup::read_ramp [case_log ramp.log] "fast ramp" 20.1e-6
} -result {current 9.0828770e-03 steps 1026}

test startup-read-ramp-refused {a ramp stopped at the step limit, one that ended early, and a missing or garbled line each fail, never a zero} -body {
    list [error_of {startup::read_ramp [case_log stopped_ramp.log] "slow ramp" 120e-6}] \
        [error_of {startup::read_ramp [case_log short_ramp.log] "fast ramp" 20.1e-6}] \
        [error_of {startup::read_ramp [case_log no_steps_ramp.log] "fast ramp" 20.1e-6}] \
        [error_of {startup::read_ramp [case_log garbled_ramp.log] "fast ramp" 20.1e-6}]
} -result {{startup: the slow ramp stopped at 6.43752e-05 s after 20000 steps, at the step limit, short of its end at 0.00012 s} {startup: the fast ramp stopped at 5.13843e-08 s after 19 steps, short of its end at 2.01e-05 s} {startup: the fast ramp gives no step count: no value for steps} {startup: the fast ramp gives no supply current: unparsed value in 'supply_current = 9.0828770e-03A'}}

test startup-solver-notes {gmin stepping and a NaN in an HBT temperature are named, and a clean log has no note} -body {
    list [startup::solver_notes [case_log zero_start.log]] [startup::solver_notes [case_log working_point.log]]
} -result {{{met a NaN in an HBT temperature on the way, which ngspice recovered from} {was found through dynamic gmin stepping, not from its nodeset}} {}}

puts "startup.test: the working point check"

test startup-working-just-inside {ptat_base at 0.401 V and ptat_gate 0.601 V below the supply pass} -body {
    startup::check_working_point [dict create ptat_gate 2.699 ptat_base 0.401 ctat_gate 2.1 tail_gate 1.0 follower_gate 1.0] 3.3
} -result {}

test startup-working-just-past {ptat_base at 0.399 V, or ptat_gate 0.599 V below the supply, fails} -body {
    list [error_of {startup::check_working_point [dict create ptat_gate 2.1 ptat_base 0.399 ctat_gate 2.1 tail_gate 1.0 follower_gate 1.0] 3.3}] \
        [error_of {startup::check_working_point [dict create ptat_gate 2.701 ptat_base 0.8 ctat_gate 2.1 tail_gate 1.0 follower_gate 1.0] 3.3}]
} -result {{startup: the working point is off: ptat_base sits 0.399 V from VSS, less than half of the estimated 0.800 V} {startup: the working point is off: ptat_gate sits 0.599 V from VCC, less than half of the estimated 1.200 V}}

test startup-working-missing {a working point without follower_gate fails} -body {
    startup::check_working_point [dict create ptat_gate 2.1 ptat_base 0.8 ctat_gate 2.1 tail_gate 1.0] 3.3
} -returnCodes error -result {startup: the working point gives no voltage for follower_gate}

puts "startup.test: the trim code"

test startup-code-usage {the bench chooses its code through the shared trim module and keeps its own usage message} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env [list SIGNOFF_HEADER header.spice SIGNOFF_NETLIST driver.spice SIGNOFF_DIR [file join $work usage] \
        SIGNOFF_VDD 3.3]
} -body {
    set messages [list [error_of {startup::main {--cod 5}}]]
    set ::env(SIGNOFF_CODE) 16
    lappend messages [error_of {startup::main {}}]
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -result {{startup: usage: tclsh benches/startup.tcl ?--code N?} {trim: the code '16' from SIGNOFF_CODE is not an integer from 0 to 15}}

puts "startup.test: the decks"

test startup-deck-slow-ramp {the slow ramp deck at code 5 matches line by line} -body {
    line_differences [expected_deck slow_ramp_code5.sp] \
        [string trimright [startup::ramp_deck slow_ramp /models/header.spice /netlist/driver_2g4.spice 3.3 5] \n]
} -result {}

test startup-deck-zero-start {the zero-current start deck at code 5 matches line by line} -body {
    line_differences [expected_deck zero_start_code5.sp] \
        [string trimright [startup::op_deck zero_start /models/header.spice /netlist/driver_2g4.spice 3.3 5 off] \n]
} -result {}

test startup-deck-working-nodeset {the working point's nodeset holds the estimates at 3.3 V} -body {
    startup::nodeset 3.3 on
} -result {.nodeset v(x1.ptat_gate)=2.1 v(x1.ptat_base)=0.8 v(x1.ctat_gate)=2.1 v(x1.tail_gate)=1 v(x1.follower_gate)=1}

puts "startup.test: the bench on the stand-ins in ngspice"

test startup-bench-standin {the stand-in with its start-up circuit prints one figure, inside 5 percent} -body {
    lassign [run_bench [file join $folder driver_2g4_standin.spice] standin --code 8] status output
    show_progress $output
    set values [figure_values $output]
    list $status [expr {[llength $values] / 2}] [expr {[lindex $values 1] < 5.0}]
} -result {0 1 1}

test startup-code-signoff {SIGNOFF_CODE 10 reaches the TRIM sources of the working point and of a ramp, where they follow the supply} -body {
    lassign [run_bench_with {SIGNOFF_CODE 10} [file join $folder driver_2g4_standin.spice] signoff_code] status output
    show_progress $output
    set sources {}
    foreach deck {working_point.sp fast_ramp.sp} {
        set handle [open [file join $work signoff_code $deck]]
        lappend sources [regexp -all -inline -line {^Vtrim\d .*$} [read $handle]]
        close $handle
    }
    list $status [regexp -all -line {^startup: trim code 10 from SIGNOFF_CODE, } $output] {*}$sources
} -result {0 1 {{Vtrim0 TRIM0 0 0} {Vtrim1 TRIM1 0 3.3} {Vtrim2 TRIM2 0 0} {Vtrim3 TRIM3 0 3.3}} {{Vtrim0 TRIM0 0 0} {Vtrim1 TRIM1 0 pwl(0 0 1e-07 3.3)} {Vtrim2 TRIM2 0 0} {Vtrim3 TRIM3 0 pwl(0 0 1e-07 3.3)}}}

test startup-bench-no-startup {the stand-in without its start-up circuit stays off on a ramp and reads above 50 percent} -body {
    lassign [run_bench [file join $folder driver_2g4_no_startup.spice] no_startup --code 8] status output
    show_progress $output
    set values [figure_values $output]
    list $status [expr {[llength $values] / 2}] [expr {[lindex $values 1] > 50.0}]
} -result {0 1 1}

test startup-bench-failures {a missing netlist, a garbled netlist and a garbled code each exit non-zero and print no figure} -body {
    set outcomes {}
    foreach {netlist name arguments} [list [file join $folder no_such.spice] missing {--code 8} \
            [file join $folder driver_2g4_garbled.spice] garbled {--code 8} \
            [file join $folder driver_2g4_standin.spice] garbled_code {--code 8x}] {
        lassign [run_bench $netlist $name {*}$arguments] status output
        puts "startup.test: $name: [lindex [split $output \n] end]"
        lappend outcomes [expr {$status != 0}] [llength [figure_values $output]]
    }
    set outcomes
} -result {1 0 1 0 1 0}

test startup-bench-unset {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set message [error_of {startup::main {}}]
    array set ::env $saved
    set message
} -result {startup: SIGNOFF_HEADER is unset; run the bench through signoff run or signoff sim}

puts "startup.test: the bench on the schematic at tt, 27 C"

# Run signoff's startup bench, or the bench directly while signoff has none
# signoff sim prints the figures it judged, and keeps what the bench printed
# in the run folder's command.log. The result names what is missing, so that
# a missing netlist fails by result and not by an error.
test startup-bench-schematic {the bench on the driver_2g4 schematic at tt, 27 C prints exactly one startup_idd_error_pct} -body {
    set netlist [file join $root build netlist driver_2g4.spice]
    if {![file isfile $netlist]} {
        return "no netlist build/netlist/driver_2g4.spice, run make netlist"
    }
    set handle [open [file join $root signoff driver_2g4.toml]]
    set configuration [read $handle]
    close $handle
    if {[regexp {\[\[bench\]\]\s*\nname\s*=\s*"startup"} $configuration]} {
        puts "startup.test: signoff sim signoff/driver_2g4.toml startup --corner tt --at temp=27 --schematic"
        set here [pwd]
        cd $root
        lassign [run_command signoff sim signoff/driver_2g4.toml startup --corner tt --at temp=27 --schematic] status summary
        cd $here
        puts "startup.test: signoff sim exits with $status: [join [split $summary \n] {; }]"
        set logs [glob -nocomplain [file join $root build signoff driver_2g4.sim.startup spec startup tt_temp_27* command.log]]
        if {[llength $logs] != 1} {
            return "signoff sim left [llength $logs] command logs of the startup bench at tt, 27 C"
        }
        set handle [open [lindex $logs 0]]
        set output [read $handle]
        close $handle
    } else {
        puts "startup.test: signoff has no startup bench, so the bench runs directly"
        lassign [run_bench $netlist schematic] status output
    }
    show_progress $output
    set values [figure_values $output]
    list [expr {[llength $values] / 2}] [ngspice::finite [lindex $values 1]]
} -result {1 1}

cleanupTests
