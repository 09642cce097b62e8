# Common-mode impedance study of the CB base node

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::vcb_study {
    variable here [file dirname [file normalize [info script]]]
    variable names {r_min_ohm f_r_min_hz f_negative_from_hz f_negative_to_hz
        ac_r_ohm ac_x_ohm tran_r_ohm tran_x_ohm}
}

# Run the study and return its values
proc ::vcb_study::main {netlist folder} {
    variable names
    variable here

    # Copy the deck and the netlist into the run folder
    file mkdir $folder
    file copy -force [file join $here vcb_common_mode.sp] $folder
    file copy -force $netlist [file join $folder cascode_pair.spice]

    puts "vcb_common_mode: running ngspice in $folder"
    set result [::drive_compass::ngspice::values [::drive_compass::ngspice::run [file join $folder vcb_common_mode.sp]] $names]
    puts [report $result]
    return $result
}

# Format the figures of a result
proc ::vcb_study::report {result} {
    set lines [list "" "Common-mode impedance into VCB, cascode_pair at tt, 27 C, ideal tails"]
    lappend lines [format "negative real part from %.3g GHz to %.3g GHz" \
        [expr {[dict get $result f_negative_from_hz] / 1e9}] [expr {[dict get $result f_negative_to_hz] / 1e9}]]
    lappend lines [format "least real part %.0f ohm at %.3g GHz" \
        [dict get $result r_min_ohm] [expr {[dict get $result f_r_min_hz] / 1e9}]]
    lappend lines [format "at 1.4 GHz, AC:        %.0f %+.0fj ohm" [dict get $result ac_r_ohm] [dict get $result ac_x_ohm]]
    lappend lines [format "at 1.4 GHz, transient: %.0f %+.0fj ohm" [dict get $result tran_r_ohm] [dict get $result tran_x_ohm]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/vcb_common_mode.tcl NETLIST RUN_FOLDER"
        exit 2
    }
    if {[catch {::vcb_study::main {*}$argv} message]} {
        puts stderr "vcb_common_mode: $message"
        exit 1
    }
}
