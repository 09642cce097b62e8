# Sizing with an emitter-follower output

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

set tool [file join $root bin drive-compass]
set tclsh [info nameofexecutable]
set run_folder [file join $root build tests size_follower]
file delete -force $run_folder
file mkdir $run_folder
set pi [expr {acos(-1.0)}]

# Read an element set of the cases as a dict
proc read_elements {name} {
    set values {}
    foreach line [split [read_case $name] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line ne ""} {
            dict set values {*}$line
        }
    }
    return $values
}

# Make a square complex matrix of zeros
proc zeros {count} {
    set zero [complex::make 0.0]
    return [lrepeat $count [lrepeat $count $zero]]
}

# Add an admittance between two nodes, "" being the ground
proc stamp {matrix_name first second admittance} {
    upvar $matrix_name matrix
    foreach {row column sign} [list $first $first 1.0 $second $second 1.0 $first $second -1.0 $second $first -1.0] {
        if {$row ne "" && $column ne ""} {
            lset matrix $row $column [complex::add [lindex $matrix $row $column] [complex::scale $admittance $sign]]
        }
    }
}

# Add a current gm (v_positive - v_negative) from node source to node sink
proc transconductance {matrix_name source sink positive negative gm} {
    upvar $matrix_name matrix
    foreach {node sign} [list $source $gm $sink [expr {-$gm}]] {
        foreach {column factor} [list $positive 1.0 $negative -1.0] {
            lset matrix $node $column [complex::add [lindex $matrix $node $column] [complex::make [expr {$sign * $factor}]]]
        }
    }
}

# Solve Fig. 1(a) with the collector at ground, base and emitter the ports
# Nodes 0 and 1 are the base and emitter terminals, 2 to 4 the inner base,
# emitter and collector. ro joins the collector and emitter terminals, as
# equation 4 places it.
proc common_collector_nodal {elements frequency} {
    set omega [expr {2.0 * $::pi * $frequency}]
    dict with elements {}
    set outer [expr {[dict exists $elements c_mu_outer] ? $c_mu_outer : 0.0}]
    lassign {0 1 2 3 4} base emitter inner_base inner_emitter inner_collector
    set y [zeros 5]
    stamp y $base $inner_base [complex::make [expr {1.0 / $rb}]]
    stamp y $inner_base $inner_emitter [complex::make [expr {1.0 / $r_pi}] [expr {$omega * $c_pi}]]
    stamp y $inner_emitter $emitter [complex::make [expr {1.0 / $rex}]]
    stamp y $inner_base $inner_collector [complex::j [expr {$omega * ($c_mu - $outer)}]]
    stamp y $inner_collector "" [complex::make [expr {1.0 / $rc}]]
    stamp y $base "" [complex::j [expr {$omega * $outer}]]
    stamp y $emitter "" [complex::make [expr {1.0 / $ro}]]
    transconductance y $inner_collector $inner_emitter $inner_base $inner_emitter $gm

    # Fold the inner nodes into the two ports
    set ports {}
    set across {}
    set back {}
    set inner {}
    foreach row {0 1 2 3 4} {
        set entries [lindex $y $row]
        if {$row < 2} {
            lappend ports [lrange $entries 0 1]
            lappend across [lrange $entries 2 4]
        } else {
            lappend back [lrange $entries 0 1]
            lappend inner [lrange $entries 2 4]
        }
    }
    set solved [inner_solve [multiport::inverse $inner "inner admittance"] $back]
    set folded {}
    foreach row {0 1} {
        foreach column {0 1} {
            set sum [lindex $ports $row $column]
            foreach index {0 1 2} {
                set sum [complex::sub $sum [complex::mul [lindex $across $row $index] [lindex $solved $index $column]]]
            }
            lappend folded $sum
        }
    }
    return $folded
}

# Multiply a 3x3 inverse by a 3x2 matrix
proc inner_solve {inverse back} {
    set result {}
    foreach row {0 1 2} {
        set entries {}
        foreach column {0 1} {
            set sum [complex::make 0.0]
            foreach index {0 1 2} {
                set sum [complex::add $sum [complex::mul [lindex $inverse $row $index] [lindex $back $index $column]]]
            }
            lappend entries $sum
        }
        lappend result $entries
    }
    return $result
}

# Form the tool's common-collector matrix of an element set
proc tool_common_collector {name frequency} {
    set point [bias_point::from_text [read_case $name] ce $name]
    return [size::common_collector_y [twoport::convert h y [hbt_model::h_parameters ce $point $frequency]]]
}

puts "size_follower.test: the common-collector two-port"

test size-follower-nodal {the common-collector matrix equals a nodal solution of Fig. 1(a) with the collector grounded} -body {
    set errors {}
    foreach name {elements_unit.txt elements_outer.txt} {
        set nodal [common_collector_nodal [read_elements $name] 2.4e9]
        set error [matrix_error $nodal [tool_common_collector $name 2.4e9]]
        puts "size_follower.test: $name at 2.4 GHz, largest relative difference [format %.2g $error]"
        lappend errors [expr {$error < 1e-9}]
    }
    set errors
} -result {1 1}

test size-follower-hand {at 100 kHz the follower's voltage gain and input resistance into 50 ohm match the hybrid-pi by hand} -body {
    set elements [read_elements elements_unit.txt]
    dict with elements {}
    set beta [expr {$gm * $r_pi}]
    set load [expr {1.0 / (1.0 / 50.0 + 1.0 / $ro)}]
    set input [expr {$rb + $r_pi + ($beta + 1.0) * ($rex + $load)}]
    set gain [expr {($beta + 1.0) * $load / $input}]
    set found [size::follower_load [tool_common_collector elements_unit.txt 1e5] 50.0]
    puts [format "size_follower.test: gain %.5f by hand, %.5f by the tool; input %.1f ohm by hand, %.1f ohm by the tool" \
        $gain [dict get $found voltage_gain] $input [dict get $found input_resistance]]
    list [format %.4f [dict get $found voltage_gain]] \
        [expr {[relative_error $gain [dict get $found voltage_gain]] < 1e-3}] \
        [expr {[relative_error $input [dict get $found input_resistance]] < 1e-3}]
} -result {0.4782 1 1}

test size-follower-negative-input {a follower input that gives power back is refused} -body {
    set y [complex_matrix -1e-3 0.0 0.0 0.0 -0.05 0.0 0.05 0.0]
    error_of {size::follower_load $y 50.0}
} -result {size: the follower's input conductance is -0.001 S into 50 ohm, which is not positive}

puts "size_follower.test: the chain and its terminated figures"

test size-follower-chain {a 0.1 S transconductor into 200 ohm and a 50 ohm series resistor into 50 ohm gives 16.478 dB} -body {
    set zero [complex::make 0.0]
    set stage [matrix::make $zero $zero [complex::make -0.1] $zero]
    set follower [complex_matrix 0.02 0.0 -0.02 0.0 -0.02 0.0 0.02 0.0]
    set chain [size::follower_chain $stage 200.0 $follower]
    set hand [expr {10.0 * log10(4.0 * (0.1 * (200.0 * 100.0 / 300.0) / 2.0) ** 2)}]
    list [format %.3f [invariants::db [size::transducer_gain $chain 50.0 50.0]]] [format %.3f $hand]
} -result {16.478 16.478}

test size-terminated-figures {a 50 ohm series resistor reflects against each port's own resistance, in both orders} -body {
    set y [complex_matrix 0.02 0.0 -0.02 0.0 -0.02 0.0 0.02 0.0]
    lmap {source load} {50.0 200.0 200.0 50.0} {
        set figures [size::terminated_figures $y $source $load]
        list [format %.4f [complex::re [dict get $figures s11]]] [format %.4f [complex::re [dict get $figures s22]]] \
            [format %.4f [dict get $figures k]]
    }
} -result {{0.6667 -0.3333 1.0000} {-0.3333 0.6667 1.0000}}

puts "size_follower.test: follower current, settings and the half-circuit"

test size-follower-current {the follower takes the peak load current, and a power just past 5 mA peak takes a third stripe} -body {
    lmap power {-2.1 -2.0} {
        set current [dict get [size::swing $power 50.0] peak_current]
        set arrangement [size::follower_arrangement $current 2.5e-3]
        list [format %.4f [expr {$current * 1e3}]] [dict get $arrangement stripes] [dict get $arrangement nx] \
            [dict get $arrangement count]
    }
} -result {{4.9663 2 2 1} {5.0238 3 3 1}}

test size-follower-refuse-settings {a follower without RL, a garbled or non-positive RL, RL on a collector output and an unknown output fail} -body {
    set common {gain 16 freq 2.4e9 config cascode folder x}
    list [error_of {size::run {*}$common output follower}] \
        [error_of {size::run {*}$common output follower collector_load 190R}] \
        [error_of {size::run {*}$common output follower collector_load 0}] \
        [error_of {size::run {*}$common collector_load 190}] \
        [error_of {size::run {*}$common output emitter collector_load 190}] \
        [error_of {size::run {*}$common output follower collector_load 190 differential maybe}]
} -result [list \
    "size: a follower output needs --collector-load, the gain stage's collector resistor" \
    "size: --collector-load '190R' is not a number of ohm" \
    "size: --collector-load must be above zero" \
    "size: --collector-load applies to a follower output only, and a collector output drives the load itself" \
    "size: the output 'emitter' is not one of collector, follower" \
    "size: the differential setting 'maybe' is not a boolean"]

test size-follower-refuse-command {the command refuses a follower without RL, an RL with no value and a garbled RL} -body {
    set common [list $tclsh $tool size --gain 16 --freq 2.4e9 --config cascode --folder [file join $run_folder refused]]
    set results {}
    foreach extra {{--output follower} {--output follower --collector-load} {--output follower --collector-load 190R}} {
        lassign [run_command {*}$common {*}$extra] code output
        lappend results [list $code [lindex [split $output \n] 0]]
    }
    set results
} -result [list \
    {1 {drive-compass: size: a follower output needs --collector-load, the gain stage's collector resistor}} \
    {2 {drive-compass: --collector-load needs a value}} \
    {1 {drive-compass: size: --collector-load '190R' is not a number of ohm}}]

test size-differential-half {a differential driver is sized as a half-circuit of half the resistances and half the power} -body {
    set results {}
    foreach {source load} {100 200 200 100} {
        set half [size::half_circuit [dict create differential 1 source $source load $load power 3]]
        lappend results [list [dict get $half source] [dict get $half load] [format %.4f [dict get $half power]] \
            [dict get $half whole]]
    }
    set single [size::half_circuit [dict create differential 0 source 100 load 200 power 3]]
    lappend results [list [dict get $single source] [dict get $single load] [dict get $single power] \
        [dict exists $single whole]]
} -result {{50.0 100.0 -0.0103 {source 100 load 200 power 3}} {100.0 50.0 -0.0103 {source 200 load 100 power 3}} {100 200 3 0}}

puts "size_follower.test: sizing runs at tt"

# Read the value of a row of the printout, refusing a row printed other than once
proc printed_value {printed label} {
    set found [regexp -all -line -inline "^[string map {( \\( ) \\) . \\.} $label]\\s{2,}(\\S+)" $printed]
    if {[llength $found] != 2} {
        error "the printout holds '$label' [expr {[llength $found] / 2}] times"
    }
    return [lindex $found 1]
}

test size-follower-driver {the driver's own inputs give 4.472 mA per follower, the gain at 16 dB and every row once} -body {
    set result [run_command $tclsh $tool size --gain 16 --freq 2.4e9 --config cascode --differential --source 100 \
        --load 100 --power 0 --output follower --collector-load 190 --folder [file join $run_folder driver]]
    lassign $result code printed
    if {$code != 0} {
        error $printed
    }
    set labels {"gain stage Nx (stripes per device)" "gain stage devices" "gain stage collector current"
        "emitter degeneration" "RL, the collector load" "follower Nx (stripes per device)" "follower devices"
        "follower current, the peak load current" "transducer gain G_T" "Rollett's k" "mu, at the source and load"
        "S11 against the source" "S22 against the load"}
    set values [lmap label $labels {printed_value $printed $label}]
    puts "size_follower.test: [join [lmap label $labels value $values {list $label $value}] {, }]"
    list [regexp -line {^drive-compass size: cascode with an emitter-follower output, 16 dB at 2.4 GHz, source 50 ohm, load 50 ohm, -3.01 dBm out, corner typ, 27 C$} $printed] \
        [regexp -line {^differential: one half-circuit of a driver with 100 ohm of source, 100 ohm of load and 0 dBm out in all$} $printed] \
        [regexp -line {^quantity, one side\s+value$} $printed] \
        [lindex $values 4] [lindex $values 7] [lindex $values 8]
} -result {1 1 1 190 4.472 16.00}

test size-follower-rules {the sized chain holds the follower, swing, class-A and rex rules and meets the gain} -body {
    set folder [file join $run_folder rules]
    lassign [capture_stdout {size::run gain 16 freq 2.4e9 config cascode differential 1 source 100 load 100 power 0 \
        output follower collector_load 190 folder $folder}] code sized printed
    if {$code != 0} {
        error $sized
    }
    dict with sized {}
    set swing_current [dict get $swing peak_current]
    set node [expr {1.0 / (1.0 / 190.0 + 1.0 / [dict get $follower input_resistance])}]
    set start [expr {1.25 * [dict get $swing peak_volt] / [dict get $follower voltage_gain] / $node}]
    set density_stripes [expr {int(ceil($swing_current / [dict get $peak density] - 1e-9))}]
    set stripes [expr {$nx * $count}]
    set re [expr {$::drive_compass::extract::volt_per_kelvin * (27 + 273.15) / $current}]
    set rex_per_stripe [dict get $peak rex_per_stripe]
    set share [expr {($rex_per_stripe / $stripes) / ($degeneration + $re + $rex_per_stripe / $stripes)}]
    set steps [expr {log($current / $start) / log(1.25)}]
    puts [format "size_follower.test: follower %.4g mA in %d stripe(s), gain stage from %.4g mA to %.4g mA, rex share %.3f" \
        [expr {[dict get $follower current] * 1e3}] [dict get $follower stripes] [expr {$start * 1e3}] \
        [expr {$current * 1e3}] $share]
    list [expr {[dict get $follower current] == $swing_current}] \
        [expr {[dict get $follower stripes] == $density_stripes}] \
        [expr {[relative_error $start $start_current] < 1e-12}] \
        [expr {abs($steps - round($steps)) < 1e-9}] \
        [expr {abs($gain_db - 16.0) < 0.01}] [expr {$share <= 0.1}] [expr {$vce >= 0.4 + [dict get $follower collector_volt]}]
} -result {1 1 1 1 1 1 1}

test size-follower-vce-raised {a collector swing past 0.8 V raises the VCE above 1.2 V and leaves 0.4 V under it} -body {
    set folder [file join $run_folder raised]
    lassign [capture_stdout {size::run gain 16 freq 2.4e9 config cascode load 50 power 8 output follower \
        collector_load 190 folder $folder}] code sized printed
    if {$code != 0} {
        error $sized
    }
    set collector_volt [dict get $sized follower collector_volt]
    set vce [dict get $sized vce]
    puts [format "size_follower.test: collector swing %.4f V, VCE %.4g V" $collector_volt $vce]
    list [expr {$collector_volt > 0.8}] [expr {$vce > 1.2}] [expr {$vce >= 0.4 + $collector_volt}] \
        [expr {$vce - 0.4 - $collector_volt < 2e-3}]
} -result {1 1 1 1}

test size-follower-vce-unsettled {a VCE that still needs raising after the last round is an error} -setup {
    set saved $::drive_compass::size::rounds
    set ::drive_compass::size::rounds 1
} -body {
    error_of {size::run gain 16 freq 2.4e9 config cascode load 50 power 8 output follower \
        collector_load 190 folder [file join $run_folder unsettled]}
} -cleanup {
    set ::drive_compass::size::rounds $saved
} -result {size: the VCE of the collector swing did not settle in 1 rounds}

test size-follower-vce-refused {a collector swing that needs more than 1.5 V of VCE is refused on the gain stage} -body {
    set message [error_of {size::run gain 16 freq 2.4e9 config cascode load 50 power 10 output follower \
        collector_load 190 folder [file join $run_folder refused_vce]}]
    regexp {^bias_point: Q1 \(cb\) has a VCE of ([0-9.]+) V, above the 1.5 V limit of the breakdown rule$} $message -> vce
    list [info exists vce] [expr {[info exists vce] && $vce > 1.5}]
} -result {1 1}

cleanupTests
