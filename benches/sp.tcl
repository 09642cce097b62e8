# driver_2g4 S-parameter bench

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::sp {
    namespace path ::drive_compass

    # Block, its ports in the order of its subcircuit line, and the nets
    # of the testbench on them
    variable cell driver_2g4
    variable ports {VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3}
    variable nets {vcc 0 inp inn outp outn trim0 trim1 trim2 trim3}
    variable instance X1

    # Devices whose VCE is held, with their terminals c b e bn
    variable device npn13G2
    variable terminals 4

    # Ports and DC blocks
    # The 1 uF blocks are 1.6 mohm at 0.1 GHz, against 50 ohm ports.
    variable reference_ohm 50
    variable block_farad 1e-6

    # Sweep, 0.1 to 30 GHz in steps of 0.1 GHz
    variable start_hz 0.1e9
    variable stop_hz 30e9
    variable points 300

    # Frequencies of the figures
    variable band {1.5e9 3.5e9}
    variable gain_hz 2.4e9

    # Figures, in the order printed
    variable names {gain_db s11_max_db k_min mu_min cm_k_min cm_mu_min zout_real_min_ohm nf_db idd_ma vce_max_v vout_offset_mv trim_code trim_margin_codes}

    # Temperature of the source in the noise figure
    variable noise_kelvin 290.0
}

# Find every device of the block with its ngspice node names
proc ::sp::devices {netlist} {
    variable cell
    variable ports
    variable nets
    variable instance
    variable device
    variable terminals

    # Refuse a block whose ports differ from the testbench's
    set parsed [netlist::read $netlist]
    if {![dict exists $parsed subckts [string tolower $cell]]} {
        error "sp: $netlist has no subcircuit $cell"
    }
    set found [dict get $parsed subckts [string tolower $cell] ports]
    if {$found ne [string tolower $ports]} {
        error "sp: $cell in $netlist has the ports '$found', and the bench drives '[string tolower $ports]'"
    }
    return [netlist::devices $parsed $cell $device $terminals $instance $nets]
}

# Write a node voltage as an ngspice expression
proc ::sp::voltage {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# Write the deck text
#
# Every port sits behind an ideal DC block, because the block terminates
# its inputs to its own bias and its followers carry DC at the outputs.
# The TRIM sources are separate from VCC, so idd is the block's current.
proc ::sp::deck {header netlist supply code devices} {
    variable nets
    variable instance
    variable cell
    variable reference_ohm
    variable block_farad
    variable start_hz
    variable stop_hz
    variable points

    set lines [list "driver_2g4 S-parameter bench" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        ".csparam Rbase=$reference_ohm" \
        "" \
        "* supply" \
        "Vcc vcc 0 $supply" \
        "" \
        "* trim code $code" {*}[trim::sources $code $supply]]
    lappend lines "" "* ports behind DC blocks: 1 INP, 2 INN, 3 OUTP, 4 OUTN"
    foreach port {1 2 3 4} net {inp inn outp outn} {
        lappend lines "Cblock$port $net port$port $block_farad"
        lappend lines "Vport$port port$port 0 dc 0 ac 1 portnum $port z0 $reference_ohm"
    }
    lappend lines "" "* block under test" "$instance [join $nets] $cell" ""

    # Print the supply current and every device's terminal voltages
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=9" "op" \
        "let supply_current = -i(vcc)" "echo \"supply \$&supply_current\"" \
        "let output_offset = v(outp) - v(outn)" "echo \"offset \$&output_offset\""
    set index 0
    foreach entry $devices {
        incr index
        lassign [lindex $entry 1] collector base emitter
        lappend lines "let collector_$index = [voltage $collector]" \
            "let base_$index = [voltage $base]" \
            "let emitter_$index = [voltage $emitter]" \
            "echo \"device $index \$&collector_$index \$&base_$index \$&emitter_$index\""
    }
    lappend lines "sp lin $points $start_hz $stop_hz 0" \
        "wrdata driver_sp.data [join [multiport::sweep_vectors 4]]" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read the operating point from the log
# The supply current comes back in A, drawn from VCC, and each device's
# terminal voltages in the order of the device list.
proc ::sp::operating_point {text devices} {
    set supply ""
    set offset ""
    set voltages [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            supply {
                if {[llength $words] != 2 || ![ngspice::finite [lindex $words 1]]} {
                    error "sp: unparsed supply line '[string trim $line]'"
                }
                if {$supply ne ""} {
                    error "sp: the supply current is printed twice"
                }
                set supply [lindex $words 1]
            }
            offset {
                if {[llength $words] != 2 || ![ngspice::finite [lindex $words 1]]} {
                    error "sp: unparsed offset line '[string trim $line]'"
                }
                if {$offset ne ""} {
                    error "sp: the output offset is printed twice"
                }
                set offset [lindex $words 1]
            }
            device {
                if {[llength $words] != 5 || ![string is integer -strict [lindex $words 1]]} {
                    error "sp: unparsed device line '[string trim $line]'"
                }
                foreach word [lrange $words 2 end] {
                    if {![ngspice::finite $word]} {
                        error "sp: device line '[string trim $line]' has '$word', which is not a finite number"
                    }
                }
                set index [lindex $words 1]
                if {$index < 1 || $index > [llength $devices] || [dict exists $voltages $index]} {
                    error "sp: device line '[string trim $line]' names no device, or one printed before"
                }
                dict set voltages $index [lrange $words 2 end]
            }
        }
    }
    if {$supply eq ""} {
        error "sp: the log holds no supply current"
    }
    if {$offset eq ""} {
        error "sp: the log holds no output offset"
    }
    set result {}
    set index 0
    foreach entry $devices {
        incr index
        if {![dict exists $voltages $index]} {
            error "sp: the log holds no voltages of [lindex $entry 0]"
        }
        lappend result [list [lindex $entry 0] [lindex $entry 1] {*}[dict get $voltages $index]]
    }
    return [dict create supply $supply offset $offset devices $result]
}

# Turn the operating point into idd_ma and vce_max_v
# idd_ma is the current drawn from VCC, so a block that draws none or
# feeds the supply is refused rather than passed on a negative number.
proc ::sp::dc_figures {point} {
    set supply [dict get $point supply]
    if {!($supply > 0.0)} {
        error [format "sp: the block draws %.6g mA from VCC, which is not a positive current" [expr {$supply * 1e3}]]
    }
    set largest ""
    foreach entry [dict get $point devices] {
        lassign $entry name nodes collector base emitter
        set vce [expr {$collector - $emitter}]
        if {$largest eq "" || $vce > [lindex $largest 0]} {
            set largest [list $vce $name $nodes $collector $base $emitter]
        }
    }
    if {$largest eq ""} {
        error "sp: the operating point holds no device"
    }
    return [dict create idd_ma [expr {$supply * 1e3}] vce_max_v [lindex $largest 0] vce_device [lrange $largest 1 end] \
        vout_offset_mv [expr {[dict get $point offset] * 1e3}]]
}

# Convert a magnitude to dB
proc ::sp::db {z} {
    return [invariants::db [expr {[complex::abs $z] ** 2}]]
}

# Take the least or the greatest of a value over the rows of a sweep
# The command gets one row's S matrix and returns the value.
proc ::sp::extreme {rows which command} {
    set best ""
    foreach row $rows {
        lassign $row frequency s
        set value [{*}$command $s]
        if {![ngspice::finite $value]} {
            error "sp: [lindex $command 0] at [format %.4g [expr {$frequency / 1e9}]] GHz is '$value', not a finite number"
        }
        if {$best eq "" || ($which eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $frequency]
        }
    }
    if {$best eq ""} {
        error "sp: no point to take the $which [lindex $command 0] of"
    }
    return $best
}

# Take the mixed-mode two-ports of a 4-port S matrix
proc ::sp::sdd {s} {
    return [join [multiport::differential $s {{1 2} {3 4}}]]
}

proc ::sp::scc {s} {
    return [join [multiport::common $s {{1 2} {3 4}}]]
}

# Give Sdd11 in dB of one S matrix
proc ::sp::sdd11_db {s} {
    return [db [lindex [sdd $s] 0]]
}

# Give k and mu of one mode of one S matrix
proc ::sp::k {mode s} {
    return [invariants::rollett_k s [$mode $s]]
}

proc ::sp::mu {mode s} {
    return [invariants::mu s [$mode $s]]
}

# Give the real part of the differential output impedance of one S matrix
# The differential reference is twice the port's.
proc ::sp::zout_real {s} {
    variable reference_ohm
    set s22 [lindex [sdd $s] 3]
    set z [complex::div [complex::add [complex::make 1.0] $s22] [complex::sub [complex::make 1.0] $s22] "1 - Sdd22"]
    return [expr {2.0 * $reference_ohm * [complex::re $z]}]
}

# Reduce the sweep to the bench's S-parameter figures
proc ::sp::figures {rows} {
    variable start_hz
    variable stop_hz
    variable band
    variable gain_hz

    # Refuse a sweep that misses either end of the range
    foreach {end frequency} [list first $start_hz last $stop_hz] {
        set found [lindex $rows [expr {$end eq "first" ? 0 : "end"}] 0]
        if {$found eq "" || abs($found - $frequency) > 1e-6 * $frequency} {
            error [format "sp: the sweep's %s point is at %s GHz, not %.4g GHz" $end \
                [expr {$found eq "" ? "no" : [format %.4g [expr {$found / 1e9}]]}] [expr {$frequency / 1e9}]]
        }
    }

    # Take the gain at 2.4 GHz
    set gain [db [lindex [sdd [lindex [multiport::row_at $rows $gain_hz] 1]] 2]]

    # Take the largest Sdd11 in the band, which holds 2.4 GHz
    lassign $band low high
    set inside {}
    foreach row $rows {
        if {[lindex $row 0] >= $low * (1.0 - 1e-6) && [lindex $row 0] <= $high * (1.0 + 1e-6)} {
            lappend inside $row
        }
    }
    set result [dict create gain_db $gain]
    lassign [extreme $inside greatest sdd11_db] value frequency
    dict set result s11_max_db $value
    dict set result s11_max_hz $frequency

    # Take the least k and mu of each mode over the whole sweep
    foreach {name command} {k_min {k sdd} mu_min {mu sdd} cm_k_min {k scc} cm_mu_min {mu scc} zout_real_min_ohm zout_real} {
        lassign [extreme $rows least $command] value frequency
        dict set result $name $value
        dict set result [string map {_min_ohm _hz _min _hz} $name] $frequency
    }
    return $result
}

# Print the progress lines and then each figure once
# Only the figures take the form "name = number", since signoff judges
# every line of that form (finding R10).
proc ::sp::report {result {names ""}} {
    if {$names eq ""} {
        set names $::sp::names
    }
    lassign [dict get $result vce_device] device nodes collector base emitter
    set lines {}
    lappend lines [format "sp: largest VCE %.4f V in %s, collector %s at %.4f V, base %s at %.4f V, emitter %s at %.4f V" \
        [dict get $result vce_max_v] $device [lindex $nodes 0] $collector [lindex $nodes 1] $base [lindex $nodes 2] $emitter]
    lappend lines [format "sp: largest Sdd11 at %.1f GHz" [expr {[dict get $result s11_max_hz] / 1e9}]]
    foreach {name label} {k_hz "least k" mu_hz "least mu" cm_k_hz "least common-mode k" cm_mu_hz "least common-mode mu"
            zout_real_hz "least real part of the differential output impedance"} {
        lappend lines [format "sp: %s at %.1f GHz" $label [expr {[dict get $result $name] / 1e9}]]
    }
    foreach name $names {
        set value [dict get $result $name]
        if {$name in {trim_code trim_margin_codes}} {
            lappend lines "$name = $value"
            continue
        }
        if {![ngspice::finite $value]} {
            error "sp: $name is '$value', not a finite number"
        }
        lappend lines [format "%s = %.4f" $name $value]
    }
    return [join $lines \n]
}

# Reduce a run to the figures, keeping the sweep as Touchstone
proc ::sp::reduce {log data touchstone devices code} {
    variable reference_ohm
    set result [dc_figures [operating_point $log $devices]]
    set rows [multiport::read_sweep $data 4]
    multiport::write_touchstone $touchstone $reference_ohm $rows \
        "Written by benches/sp.tcl at trim code $code: ports 1 INP, 2 INN, 3 OUTP, 4 OUTN"
    set result [dict merge $result [figures $rows]]
    dict set result trim_code $code
    dict set result trim_margin_codes [calibrate::margin $code]
    return $result
}

# Run the bench in a folder on a header and a netlist
proc ::sp::run {header netlist folder supply code {noise 1}} {
    variable device
    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path]} {
            error "sp: no $what file $path"
        }
    }
    set code [trim::check $code "the caller"]
    set devices [devices $netlist]
    puts "sp: found [llength $devices] $device devices in $netlist"

    # Run the operating point and the sweep
    puts "sp: running ngspice in $folder at trim code $code"
    set deck [ngspice::write_deck $folder driver_sp.sp [deck $header $netlist $supply $code $devices]]
    set data [file join $folder driver_sp.data]
    file delete $data
    set log [ngspice::run $deck]
    set result [reduce $log $data [file join $folder driver.s4p] $devices $code]
    if {!$noise} {
        return $result
    }

    # Run the noise at 2.4 GHz
    set deck [ngspice::write_deck $folder driver_noise.sp [noise_deck $header $netlist $supply $code]]
    set values [ngspice::values [ngspice::run $deck] {total source_p source_n load_p load_n}]
    set figure [noise_figure $values [header_kelvin $header]]
    puts [format "sp: output noise %.4g nV/rtHz, %.1f percent of its power from the source" \
        [expr {[dict get $values total] * 1e9}] [expr {100.0 * [dict get $figure source_share]}]]
    dict set result nf_db [dict get $figure nf_db]
    return $result
}

# Write the deck of the noise figure
# A source at INP and its inverse at INN drive the block through 50 ohm
# each, and 50 ohm a side load the outputs, as the sp bench's ports do.
proc ::sp::noise_deck {header netlist supply code} {
    variable nets
    variable instance
    variable cell
    variable reference_ohm
    variable block_farad
    variable gain_hz
    set lines [list "driver_2g4 noise bench" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "" "* supply" "Vcc vcc 0 $supply" "" "* trim code $code" {*}[trim::sources $code $supply] \
        "" "* differential source and loads behind DC blocks" \
        "Vsource sourcep 0 dc 0 ac 1" "Esource sourcen 0 sourcep 0 -1" \
        "Rsourcep sourcep blockp $reference_ohm" "Rsourcen sourcen blockn $reference_ohm" \
        "Cinp blockp inp $block_farad" "Cinn blockn inn $block_farad" \
        "Coutp outp loadp $block_farad" "Coutn outn loadn $block_farad" \
        "Rloadp loadp 0 $reference_ohm" "Rloadn loadn 0 $reference_ohm" \
        "" "* block under test" "$instance [join $nets] $cell" "" \
        ".control" "set num_threads=1" "option numdgt=9" \
        "noise v(loadp,loadn) vsource lin 1 $gain_hz $gain_hz 1" "setplot noise1" \
        "let total = onoise_spectrum" "let source_p = onoise_rsourcep" "let source_n = onoise_rsourcen" \
        "let load_p = onoise_rloadp" "let load_n = onoise_rloadn"]
    foreach name {total source_p source_n load_p load_n} {
        lappend lines "print $name"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read the temperature of a model header in kelvin
proc ::sp::header_kelvin {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line {^\s*\.temp\s+(\S+)\s*$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "sp: the model header $header holds no single .temp line with a number"
    }
    return [expr {[lindex $found 1] + 273.15}]
}

# Turn output noise densities into the noise figure
# The loads' own noise is no part of the figure, and the source's noise is
# taken at 290 K from its value at the circuit's temperature.
proc ::sp::noise_figure {values kelvin} {
    variable noise_kelvin
    foreach name {total source_p source_n load_p load_n} {
        if {![dict exists $values $name] || ![ngspice::finite [dict get $values $name]] || [dict get $values $name] < 0.0} {
            error "sp: the noise run gives no density $name that is a number from 0"
        }
        set $name [expr {[dict get $values $name] ** 2}]
    }
    if {!($kelvin > 0.0)} {
        error "sp: the temperature of $kelvin K is not above zero"
    }
    set source [expr {$source_p + $source_n}]
    set added [expr {$total - $source - $load_p - $load_n}]
    if {!($source > 0.0) || $added < 0.0} {
        error "sp: the noise run gives a source share of $source V^2/Hz and an added noise of $added V^2/Hz"
    }
    set reference [expr {$source * $noise_kelvin / $kelvin}]
    return [dict create nf_db [expr {10.0 * log10(($added + $reference) / $reference)}] \
        source_share [expr {$source / $total}]]
}

# Run as signoff's command bench
proc ::sp::main {arguments} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "sp: $name is unset; run the bench through signoff run or signoff sim"
        }
    }
    lassign [held_code $arguments] code source
    puts "sp: trim code $code from $source"
    set result [run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD) $code]
    puts [report $result]
}

# Take the code asked for, else the calibration's
proc ::sp::held_code {arguments} {
    return [calibrate::held $arguments "sp: usage: tclsh benches/sp.tcl ?--code N?" sp]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sp::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
