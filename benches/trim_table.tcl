# Untrimmed gain and held-code drift of driver_2g4

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::trim_table {
    namespace path ::drive_compass

    # Codes of the untrimmed table, the rails and the middle
    variable codes {0 7 8 15}
    variable temperatures {0 27 85}
    variable corners {tt slow fast}
}

# Run the sp bench and keep its gain
proc ::trim_table::gain {netlist folder corner temperature code} {
    set header [calibrate::write_header [file join $folder header.spice] $corner "" $temperature 3.3]
    return [dict get [::sp::run $header $netlist $folder 3.3 $code] gain_db]
}

# Tabulate the untrimmed gain, the trim span and step, and the drift at the held code
proc ::trim_table::main {netlist folder} {
    variable codes
    variable temperatures
    variable corners
    if {![file isfile $netlist]} {
        error "trim_table: no netlist $netlist; run make netlist"
    }
    calibrate::load_bench
    set rows {}
    foreach corner $corners {

        # Find the held code at 27 C
        set header [calibrate::write_header [file join $folder $corner calibration header.spice] $corner "" 27 3.3]
        set held [dict get [calibrate::run $header $netlist [file join $folder $corner calibration] 3.3] code]

        # Run the table's codes and the held code at each temperature
        foreach temperature $temperatures {
            set gains {}
            foreach code [lsort -integer -unique [concat $codes $held]] {
                dict set gains $code [gain $netlist [file join $folder $corner ${temperature}C code_$code] \
                    $corner $temperature $code]
            }
            lappend rows [list $corner $temperature $held $gains]
        }
    }

    # Print the untrimmed gain with the span and the mean step
    puts ""
    puts [format "%-6s %6s %8s %8s %8s %8s %10s %10s" corner temp_c code_0 code_7 code_8 code_15 span_db step_db]
    foreach row $rows {
        lassign $row corner temperature held gains
        set low [dict get $gains 0]
        set high [dict get $gains 15]
        puts [format "%-6s %6d %8.3f %8.3f %8.3f %8.3f %10.3f %10.3f" $corner $temperature $low [dict get $gains 7] \
            [dict get $gains 8] $high [expr {$high - $low}] [expr {($high - $low) / 15.0}]]
    }

    # Print the gain at the held code and its drift from 27 C
    puts ""
    puts [format "%-6s %9s %9s %9s %9s %10s %10s" corner held_code gain_0c gain_27c gain_85c drift_0c drift_85c]
    foreach corner $corners {
        set held ""
        set at {}
        foreach row $rows {
            lassign $row name temperature code gains
            if {$name eq $corner} {
                set held $code
                dict set at $temperature [dict get $gains $code]
            }
        }
        puts [format "%-6s %9d %9.3f %9.3f %9.3f %+10.3f %+10.3f" $corner $held [dict get $at 0] [dict get $at 27] \
            [dict get $at 85] [expr {[dict get $at 0] - [dict get $at 27]}] [expr {[dict get $at 85] - [dict get $at 27]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/trim_table.tcl NETLIST FOLDER"
        exit 2
    }
    if {[catch {::trim_table::main {*}$argv} message]} {
        puts stderr "trim_table: $message"
        exit 1
    }
}
