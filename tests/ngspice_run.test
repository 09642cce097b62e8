# ngspice runner tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice_run.tcl]
set cases [file join $root tests cases]

puts "ngspice_run.test: values"

test values-garbled {a garbled value is refused} -body {
    ::bench::values "ac_r_ohm = -1.0e3ohm\nac_x_ohm = 2" {ac_r_ohm ac_x_ohm}
} -returnCodes error -result "unparsed value in 'ac_r_ohm = -1.0e3ohm'"

test values-missing {a missing value is refused} -body {
    ::bench::values "ac_r_ohm = -1.0e3" {ac_r_ohm ac_x_ohm}
} -returnCodes error -result "no value for ac_x_ohm"

test values-none {a log with no value at all is refused} -body {
    ::bench::values "\nCircuit: a deck\n" {ac_r_ohm}
} -returnCodes error -result "no value for ac_r_ohm"

test values-other-names {a line of another name is left alone, even when it holds no number} -body {
    ::bench::values "note = text\nac_r_ohm = -1.0e3" {ac_r_ohm}
} -result {ac_r_ohm -1.0e3}

test values-read {values are read by name, whatever their order} -body {
    set found [::bench::values "b_ohm = 2\n a_ohm = 1 at= 5" {a_ohm b_ohm}]
    list [dict get $found a_ohm] [dict get $found b_ohm]
} -result {1 2}

puts "ngspice_run.test: runs"

test ngspice-no-deck {a deck that does not exist is refused} -body {
    ::bench::run_ngspice [file join $root build tests no_such_folder no_such_deck.sp]
} -returnCodes error -match glob -result "ngspice: no deck *no_such_deck.sp"

test ngspice-error {an ngspice error fails the run and names the missing file} -setup {
    set folder [file join $root build tests broken_deck]
    file mkdir $folder
    file copy -force [file join $cases broken_deck.sp] $folder
} -body {
    ::bench::run_ngspice [file join $folder broken_deck.sp]
} -returnCodes error -match glob -result "ngspice failed on *broken_deck.sp: Error: Could not find include file no_such_netlist.spice, see *broken_deck.log"

# ngspice exits 0 on an error in the control script, so only the log shows it
test ngspice-control-error {an error line in the log of a finished run fails the run} -setup {
    set folder [file join $root build tests control_error_deck]
    file mkdir $folder
    file copy -force [file join $cases control_error_deck.sp] $folder
} -body {
    ::bench::run_ngspice [file join $folder control_error_deck.sp]
} -returnCodes error -match glob -result "ngspice reported 'Error: no such function as no_such_function,', see *control_error_deck.log"

puts "ngspice_run.test: first error line"

test first-error-netlist-line {the first error line carries the netlist line above it} -body {
    ::bench::first_error "\nNote: No compatibility mode selected!\nNetlist line no. 2:\nUndefined parameter \[one\]\nNetlist line no. 2:\n Formula() error.\n"
} -result {netlist line 2: Undefined parameter [one]}

test first-error-plain {the first error line stands alone without a netlist line above it} -body {
    ::bench::first_error "Too many parameters for subcircuit type \"cascode_pair\"\n    Simulation interrupted due to error!\n"
} -result {Too many parameters for subcircuit type "cascode_pair"}

test first-error-indented {the first error line is given without its indent} -body {
    ::bench::first_error "\nCircuit: a deck\n    Simulation interrupted due to error!\n"
} -result {Simulation interrupted due to error!}

test first-error-none {a log with no error line says so} -body {
    ::bench::first_error "\nCircuit: a deck\nDoing analysis at TEMP = 27\n"
} -result {no error line in the log}

cleanupTests
