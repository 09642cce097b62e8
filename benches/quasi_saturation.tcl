# Quasi-saturation study of one npn13G2

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::saturation_study {
    # Grid of the study, Nx = 1 at VCE 1.2 V
    variable corners {typ bcs wcs}
    variable temperatures {0 27 85}
    variable currents {1e-3 2e-3 2.5e-3 3e-3 4e-3 5e-3 6e-3 7e-3 8e-3}

    # Forward bias up to which the study extracts
    variable study_limit 1.0
}

# Extract one point with the forward-bias refusal lifted
# The refusal is lifted so that the study also sees the points past the
# tool's limit, up to where the C_mu check stops the extraction.
proc ::saturation_study::point {corner temp current folder} {
    variable study_limit
    set limit $::drive_compass::extract::forward_bias_limit
    set ::drive_compass::extract::forward_bias_limit $study_limit
    try {
        set result [::drive_compass::extract::run corner $corner temp $temp nx 1 ic $current vce 1.2 folder $folder]
    } on error {message} {
        return [dict create refused $message]
    } finally {
        set ::drive_compass::extract::forward_bias_limit $limit
    }
    set elements [dict get $result elements]
    return [dict create refused "" vbc [dict get $result vbc] f_t [dict get $result f_t] \
        c_mu_error [expr {[dict get $elements c_mu] / [dict get $result c_mu_y12] - 1.0}] \
        accepted [expr {[dict get $result vbc] <= $limit}]]
}

# Format one row of the table
proc ::saturation_study::row {corner temp current found} {
    set head [format "%-6s %4s %6.2f" $corner $temp [expr {$current * 1e3}]]
    if {[dict get $found refused] ne ""} {
        regsub {, see .*$} [dict get $found refused] {} message
        return "$head  stopped: $message"
    }
    return [format "%s %+8.3f %8.1f %+8.2f  %s" $head [dict get $found vbc] [expr {[dict get $found f_t] / 1e9}] \
        [expr {100.0 * [dict get $found c_mu_error]}] [expr {[dict get $found accepted] ? "accepted" : "refused"}]]
}

# Run the study and return its rows
proc ::saturation_study::main {folder args} {
    variable corners
    variable temperatures
    variable currents
    foreach {name value} $args {
        switch -- $name {
            corners - temperatures - currents {
                set $name $value
            }
            default {
                error "unknown setting '$name'"
            }
        }
    }

    puts "quasi_saturation: npn13G2 Nx=1 at VCE 1.2 V, run folders in $folder"
    puts [format "%-6s %4s %6s %8s %8s %8s  %s" corner "T C" "Ic mA" "VBC V" "f_T GHz" "C_mu %" "rule"]
    set rows {}
    foreach corner $corners {
        foreach temp $temperatures {
            foreach current $currents {
                set name [format "%s_%sC_%gmA" $corner $temp [expr {$current * 1e3}]]
                set found [point $corner $temp $current [file join $folder $name]]
                puts [row $corner $temp $current $found]
                lappend rows [list $corner $temp $current $found]
            }
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/quasi_saturation.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {::saturation_study::main [lindex $argv 0]} message]} {
        puts stderr "quasi_saturation: $message"
        exit 1
    }
}
