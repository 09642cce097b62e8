# Common-mode impedance study tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches vcb_common_mode.tcl]
set netlist [file join $root build netlist cascode_pair.spice]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]

# Run the study once in an empty folder and keep its result or its error
proc study_result {} {
    global root netlist study_run
    if {![info exists study_run]} {
        set folder [file join $root build tests vcb_common_mode]
        file delete -force $folder
        set study_run [capture_stdout {::vcb_study::main $netlist $folder}]
    }
    lassign $study_run code value
    if {$code} {
        error "vcb_common_mode study failed: $value"
    }
    return $value
}

# Hold a printed figure against its value within a relative tolerance
proc printed_matches {printed scale value tolerance} {
    expr {abs($printed * $scale / $value - 1.0) < $tolerance}
}

puts "vcb_common_mode.test: AC point against a transient"

# The transient is a second simulation of the AC point, so a factor of 2
# or a flipped sign in either reduction shows as a miss
test study-ac-against-transient {AC and transient agree at 1.4 GHz within 1 percent} -body {
    set result [study_result]
    set ac_r [dict get $result ac_r_ohm]
    set ac_x [dict get $result ac_x_ohm]
    set tran_r [dict get $result tran_r_ohm]
    set tran_x [dict get $result tran_x_ohm]
    list [expr {abs($tran_r / $ac_r - 1.0) < 0.01}] [expr {abs($tran_x / $ac_x - 1.0) < 0.01}]
} -result {1 1}

test study-band-order {the negative band starts below the point and ends above it} -body {
    set result [study_result]
    expr {[dict get $result f_negative_from_hz] < [dict get $result f_r_min_hz]
        && [dict get $result f_r_min_hz] < [dict get $result f_negative_to_hz]}
} -result 1

puts "vcb_common_mode.test: printout"

test report-fixed-case {the figures of a fixed result match line by line} -body {
    set result [dict create r_min_ohm -1005.2 f_r_min_hz 1.41e9 f_negative_from_hz 2.32e8 \
        f_negative_to_hz 7.65e10 ac_r_ohm -1005.4 ac_x_ohm -7566.1 tran_r_ohm -1008.2 tran_x_ohm -7559.3]
    line_differences [read_case vcb_common_mode_report.txt] [::vcb_study::report $result]
} -result {}

# %.3g rounds by at most 0.5 percent, so a wrong scale or a swapped figure misses
test report-run-ghz {the printed GHz figures of the run match its values in Hz} -body {
    set result [study_result]
    set text [::vcb_study::report $result]
    if {![regexp -line {^negative real part from (\S+) GHz to (\S+) GHz$} $text -> from to]
        || ![regexp -line {^least real part (\S+) ohm at (\S+) GHz$} $text -> least at]} {
        error "unparsed printout:\n$text"
    }
    list [printed_matches $from 1e9 [dict get $result f_negative_from_hz] 0.005] \
        [printed_matches $to 1e9 [dict get $result f_negative_to_hz] 0.005] \
        [printed_matches $at 1e9 [dict get $result f_r_min_hz] 0.005] \
        [expr {abs($least - [dict get $result r_min_ohm]) <= 0.5}]
} -result {1 1 1 1}

test report-run-printed {the run prints its progress and then its figures} -body {
    set result [study_result]
    set expected "vcb_common_mode: running ngspice in [file join $root build tests vcb_common_mode]\n"
    append expected [::vcb_study::report $result] \n
    line_differences $expected [lindex $::study_run 2]
} -result {}

puts "vcb_common_mode.test: refusals"

test command-garbled-netlist {the study run as a command fails on a garbled netlist with the first error line} -body {
    set folder [file join $root build tests vcb_common_mode_garbled]
    lassign [run_command tclsh [file join $root benches vcb_common_mode.tcl] [file join $cases garbled_netlist.spice] $folder] status output
    list $status [regexp -line {^vcb_common_mode: ngspice failed on .*vcb_common_mode\.sp: netlist line \d+: Undefined parameter \[l\], see .*vcb_common_mode\.log$} $output]
} -result {1 1}

test command-usage {the study run as a command without arguments prints its usage and fails} -body {
    run_command tclsh [file join $root benches vcb_common_mode.tcl]
} -result {2 {usage: tclsh benches/vcb_common_mode.tcl NETLIST RUN_FOLDER}}

cleanupTests
