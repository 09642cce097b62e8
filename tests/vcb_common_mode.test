# Common-mode impedance study tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches vcb_common_mode.tcl]
set netlist [file join $root build netlist cascode_pair.spice]
set cases [file join $root tests cases]

puts "vcb_common_mode.test: AC point against a transient"

set result [::vcb_study::main $netlist [file join $root build tests vcb_common_mode]]

# The transient is a second simulation of the AC point, so a factor of 2
# or a flipped sign in either reduction shows as a miss
test study-ac-against-transient {AC and transient agree at 1.4 GHz within 1 percent} -body {
    set ac_r [dict get $result ac_r_ohm]
    set ac_x [dict get $result ac_x_ohm]
    set tran_r [dict get $result tran_r_ohm]
    set tran_x [dict get $result tran_x_ohm]
    list [expr {abs($tran_r / $ac_r - 1.0) < 0.01}] [expr {abs($tran_x / $ac_x - 1.0) < 0.01}]
} -result {1 1}

test study-band-order {the negative band starts below the point and ends above it} -body {
    expr {[dict get $result f_negative_from_hz] < [dict get $result f_r_min_hz]
        && [dict get $result f_r_min_hz] < [dict get $result f_negative_to_hz]}
} -result 1

puts "vcb_common_mode.test: refusals"

test values-garbled {a garbled value is refused} -body {
    ::bench::values "ac_r_ohm = -1.0e3ohm\nac_x_ohm = 2" {ac_r_ohm ac_x_ohm}
} -returnCodes error -result "unparsed value in 'ac_r_ohm = -1.0e3ohm'"

test values-missing {a missing value is refused} -body {
    ::bench::values "ac_r_ohm = -1.0e3" {ac_r_ohm ac_x_ohm}
} -returnCodes error -result "no value for ac_x_ohm"

test values-read {values are read by name, whatever their order} -body {
    set found [::bench::values "b_ohm = 2\n a_ohm = 1 at= 5" {a_ohm b_ohm}]
    list [dict get $found a_ohm] [dict get $found b_ohm]
} -result {1 2}

test ngspice-error {an ngspice error fails the run} -setup {
    set folder [file join $root build tests broken_deck]
    file mkdir $folder
    file copy -force [file join $cases broken_deck.sp] $folder
} -body {
    ::bench::run_ngspice [file join $folder broken_deck.sp]
} -returnCodes error -match glob -result "ngspice *"

cleanupTests
