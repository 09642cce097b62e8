# drive_compass package

package require Tcl 8.6
package provide drive_compass 0.1

namespace eval ::drive_compass {
    variable home [file dirname [file normalize [info script]]]
}

# Load the parts in order of use
foreach part {complex twoport multiport invariants bias_point hbt_model compare ngspice netlist touchstone extract size trim calibrate} {
    source [file join $::drive_compass::home $part.tcl]
}
unset part
