# driver_2g4 common-mode kick bench

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::cm_kick {
    namespace path ::drive_compass

    # Block and its ports in the order of its subcircuit line
    variable cell driver_2g4
    variable ports {vcc vss inp inn outp outn trim0 trim1 trim2 trim3}

    # Bond wire in each of VCC and VSS
    variable wire_henry 1e-9
    variable wire_ohm 0.1

    # Ports and DC blocks of the sp bench
    variable reference_ohm 50
    variable block_farad 1e-6

    # Sweep of the modes, 10 MHz to 30 GHz
    variable points_per_decade 100
    variable start_hz 1e7
    variable stop_hz 30e9

    # Least prominence of a mode
    # A pole pair of Q 1 stands 1.25 dB above its flat part, and the ripple
    # between sweep points is a few hundredths of a dB, so 0.5 dB keeps
    # every mode of Q above about 0.9 and drops the ripple.
    variable prominence_db 0.5

    # Kick into each input
    # A pulse of 300 uA for 200 ps with 50 ps edges moves the common-mode
    # output by 6.7 mV at tt, 27 C, and a kick of 1 mA gives 3.31 times as
    # much, so 300 uA is small signal.
    variable kick_ampere 300e-6
    variable kick_delay 1e-9
    variable kick_edge 50e-12
    variable kick_width 200e-12

    # Window and time step, in periods of the slowest mode
    variable periods 20
    variable steps_per_period 100

    # Least response to the kick, and the largest drift before it, in V
    variable least_response 1e-6
    variable drift_share 1e-3

    # Swings of the Q fit, down to a share of the largest
    # Two swings give one ratio, the least that a Q can come from.
    variable least_swings 2
    variable swing_share 1e-2
}

# Take the code asked for, else the calibration's
proc ::cm_kick::held_code {arguments} {
    return [calibrate::held $arguments "cm_kick: usage: tclsh benches/cm_kick.tcl ?--code N?" cm_kick]
}

# Refuse a netlist whose block differs from the testbench's
proc ::cm_kick::check_ports {netlist} {
    netlist::check_block $netlist $::cm_kick::cell $::cm_kick::ports cm_kick
}

# Write the testbench lines shared by both decks
# The block's VSS sits behind its own bond wire, so the TRIM sources are
# tied to it and not to the testbench ground.
proc ::cm_kick::testbench {title header netlist supply code} {
    variable wire_henry
    variable wire_ohm
    set lines [list "driver_2g4 common-mode kick bench, $title" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "" \
        "* supply through a bond wire in each rail" \
        "Vsupply supply 0 $supply" \
        "Lvcc supply vcc_wire $wire_henry" \
        "Rvcc vcc_wire vcc_chip $wire_ohm" \
        "Lvss vss_chip vss_wire $wire_henry" \
        "Rvss vss_wire 0 $wire_ohm" \
        "" \
        "* trim code $code" {*}[trim::sources $code $supply trim vss_chip]]
    lappend lines "" "* block under test" \
        "X1 vcc_chip vss_chip inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4" ""
    return $lines
}

# Write the deck of the modes
# It runs .op, a 4-port .sp and an ac sweep of the supply impedance. The
# sp analysis ignores the test current, and the ac analysis must see
# it alone, so the ports' AC sources are turned off before it runs.
proc ::cm_kick::modes_deck {header netlist supply code} {
    variable reference_ohm
    variable block_farad
    variable points_per_decade
    variable start_hz
    variable stop_hz

    set lines [testbench modes $header $netlist $supply $code]
    lappend lines "* ports behind DC blocks: 1 INP, 2 INN, 3 OUTP, 4 OUTN"
    foreach port {1 2 3 4} net {inp inn outp outn} {
        lappend lines "Cblock$port $net port$port $block_farad" \
            "Vport$port port$port 0 dc 0 ac 1 portnum $port z0 $reference_ohm"
    }
    lappend lines "" "* test current across the block's rails" "Itest vss_chip vcc_chip dc 0 ac 0" ""

    # Print the pins' bias, then sweep
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=12" "op"
    foreach net {inp inn outp outn} {
        lappend lines "let bias_$net = v($net)" "print bias_$net"
    }
    set sweep [format "dec %d %.6g %.6g" $points_per_decade $start_hz $stop_hz]
    lappend lines "sp $sweep 0" \
        "wrdata cm_kick_sp.data [join [multiport::sweep_vectors 4]]" \
        "alter @itest\[acmag\]=1"
    foreach port {1 2 3 4} {
        lappend lines "alter @vport$port\[acmag\]=0"
    }
    lappend lines "ac $sweep" \
        "let supply_ohm = mag(v(vcc_chip) - v(vss_chip))" \
        "wrdata cm_kick_supply.data supply_ohm" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Write the deck of the kick
# With the sp bench's 1 uF DC blocks, ngspice stops the transient in its
# first femtoseconds with a time step too small, and a 1 nF block, which
# runs, puts a pole of about 50 ns into the window. Each pin is therefore
# terminated by 50 ohm to a source at its own bias from the modes deck,
# which draws no DC and has no pole. The transient starts from its own .op,
# without uic.
proc ::cm_kick::kick_deck {header netlist supply code biases window step} {
    variable reference_ohm
    variable kick_ampere
    variable kick_delay
    variable kick_edge
    variable kick_width

    set lines [testbench kick $header $netlist $supply $code]
    lappend lines "* pins terminated at their own bias"
    foreach net {inp inn outp outn} {
        lappend lines "Rterm_$net $net term_$net $reference_ohm" \
            [format "Vterm_%s term_%s 0 %.12g" $net $net [dict get $biases bias_$net]]
    }
    set pulse [format "pulse(0 %.6g %.6g %.6g %.6g %.6g 1)" $kick_ampere $kick_delay $kick_edge $kick_edge $kick_width]
    lappend lines "" "* common-mode kick into both inputs" "Ikickp 0 inp $pulse" "Ikickn 0 inn $pulse" ""

    # Write the common-mode output and the rail voltage as moves from t = 0
    # wrdata keeps 10 digits, too few for a microvolt on 1.8 V.
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=12" \
        [format "tran %.12g %.12g 0 %.12g" $step $window $step]
    foreach net {inp inn outp outn} {
        lappend lines "let leak_$net = (v($net)\[0\] - v(term_$net)\[0\]) / $reference_ohm" "print leak_$net"
    }
    lappend lines "let output = (v(outp) + v(outn)) / 2" \
        "let cm = output - output\[0\]" \
        "let chip = v(vcc_chip) - v(vss_chip)" \
        "let rail = chip - chip\[0\]" \
        "wrdata cm_kick.data cm rail" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read the pins' bias from the modes log
proc ::cm_kick::read_biases {text} {
    set names [lmap net {inp inn outp outn} {string cat bias_ $net}]
    if {[catch {ngspice::values $text $names} biases]} {
        error "cm_kick: the modes deck gives no pin bias: $biases"
    }
    return $biases
}

# Check that the terminations draw no DC
# A leak of 1 uA is 50 uV off the pin's bias.
proc ::cm_kick::check_leaks {text} {
    set names [lmap net {inp inn outp outn} {string cat leak_ $net}]
    if {[catch {ngspice::values $text $names} leaks]} {
        error "cm_kick: the kick deck gives no termination current: $leaks"
    }
    dict for {name current} $leaks {
        if {abs($current) > 1e-6} {
            error [format "cm_kick: the termination of %s draws %.3g A at the start, so the bias moved between the decks" \
                [string range $name 5 end] $current]
        }
    }
}

# Read a two-column sweep that wrdata wrote
proc ::cm_kick::read_pairs {path what} {
    if {![file isfile $path]} {
        error "cm_kick: can't read the $what $path"
    }
    set frequencies {}
    set values {}
    foreach {number words} [ngspice::read_table $path 2 cm_kick "a frequency with its value"] {
        lappend frequencies [lindex $words 0]
        lappend values [lindex $words 1]
    }
    if {[llength $frequencies] < 3} {
        error "cm_kick: the $what $path holds [llength $frequencies] points, too few to find a peak"
    }
    return [list $frequencies $values]
}

# Convert a magnitude to dB, refusing zero
proc ::cm_kick::db {magnitude what frequency} {
    if {!($magnitude > 0.0)} {
        error [format "cm_kick: %s is zero at %.4g GHz, so it has no level in dB" $what [expr {$frequency / 1e9}]]
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Read the three curves of the modes in dB
proc ::cm_kick::read_modes {sweep supply} {
    set rows [multiport::read_sweep $sweep 4]
    set frequencies {}
    set forward {}
    set reflection {}
    foreach row $rows {
        lassign $row frequency s
        set common [multiport::common $s {{1 2} {3 4}}]
        lappend frequencies $frequency
        lappend forward [db [complex::abs [lindex $common 1 0]] |Scc21| $frequency]
        lappend reflection [db [complex::abs [lindex $common 0 0]] |Scc11| $frequency]
    }
    lassign [read_pairs $supply "supply impedance"] supply_frequencies ohms
    set impedance [lmap frequency $supply_frequencies ohm $ohms {db $ohm "the supply impedance" $frequency}]
    return [list |Scc21| [list $frequencies $forward] |Scc11| [list $frequencies $reflection] \
        "the supply impedance" [list $supply_frequencies $impedance]]
}

# List the interior peaks of a curve with their prominence
# The prominence is the height above the higher of the two lowest points
# between the peak and a higher point, or the sweep's end, on each side.
# The frequency is refined by a parabola through the peak and its
# neighbours on a log axis.
proc ::cm_kick::peaks {frequencies levels} {
    set count [llength $levels]
    set found {}
    for {set index 1} {$index < $count - 1} {incr index} {
        set level [lindex $levels $index]
        if {!($level > [lindex $levels [expr {$index - 1}]] && $level >= [lindex $levels [expr {$index + 1}]])} {
            continue
        }

        # Find the ground on each side
        set grounds {}
        foreach step {-1 1} {
            set ground $level
            for {set other [expr {$index + $step}]} {$other >= 0 && $other < $count} {incr other $step} {
                set value [lindex $levels $other]
                if {$value > $level} {
                    break
                }
                set ground [expr {min($ground, $value)}]
            }
            lappend grounds $ground
        }
        set prominence [expr {$level - max([lindex $grounds 0], [lindex $grounds 1])}]

        # Refine the frequency
        set low [lindex $levels [expr {$index - 1}]]
        set high [lindex $levels [expr {$index + 1}]]
        set curvature [expr {$low - 2.0 * $level + $high}]
        set shift [expr {$curvature < 0.0 ? 0.5 * ($low - $high) / $curvature : 0.0}]
        set left [expr {log([lindex $frequencies $index] / [lindex $frequencies [expr {$index - 1}]])}]
        set right [expr {log([lindex $frequencies [expr {$index + 1}]] / [lindex $frequencies $index])}]
        set frequency [expr {[lindex $frequencies $index] * exp($shift * ($shift < 0.0 ? $left : $right))}]
        lappend found [list $frequency $level $prominence]
    }
    return $found
}

# Find the slowest mode of the curves
# The slowest mode is the lowest-frequency peak of |Scc21|, |Scc11| or the
# supply impedance that stands at least prominence_db above its ground.
# The kick enters at the inputs, the figure is read at the outputs and the
# bond wires close the supply loop, so a mode that rings after the kick
# peaks on one of these curves. A sweep without such a peak fails.
proc ::cm_kick::slowest_mode {curves} {
    variable prominence_db
    set slowest ""
    set firsts [dict create]
    dict for {name curve} $curves {
        lassign $curve frequencies levels
        foreach peak [peaks $frequencies $levels] {
            lassign $peak frequency level prominence
            if {$prominence < $prominence_db} {
                continue
            }
            dict set firsts $name $frequency
            if {$slowest eq "" || $frequency < [dict get $slowest frequency]} {
                set slowest [dict create frequency $frequency curve $name level $level prominence $prominence]
            }
            break
        }
    }
    if {$slowest eq ""} {
        error [format "cm_kick: no peak of |Scc21|, |Scc11| or the supply impedance stands %.2g dB above its ground, so no mode sets the window" \
            $prominence_db]
    }
    dict set slowest firsts $firsts
    return $slowest
}

# Read the waveform of the kick: time, common-mode output and rail voltage
proc ::cm_kick::read_wave {path} {
    if {![file isfile $path]} {
        error "cm_kick: no waveform $path"
    }
    set times {}
    set outputs {}
    set rails {}
    foreach {number words} [ngspice::read_table $path 3 cm_kick "a point"] {
        lassign $words time output rail
        if {[llength $times] > 0 && !($time > [lindex $times end])} {
            error "cm_kick: $path line $number does not rise in time"
        }
        lappend times $time
        lappend outputs $output
        lappend rails $rail
    }
    if {[llength $times] == 0} {
        error "cm_kick: $path holds no waveform"
    }
    return [dict create time $times output $outputs rail $rails]
}

# Reduce a waveform to the decay ratio
# The settled value is the mean before the kick, which must be flat. The
# peak is the largest move from the kick to the end, and the envelope the
# largest move over the last period.
proc ::cm_kick::decay_ratio {times values kick stop period} {
    variable least_response
    variable drift_share

    # Refuse a waveform that misses the window
    set last_time [lindex $times end]
    if {$last_time < $stop * (1.0 - 1e-9)} {
        error [format "cm_kick: the waveform ends at %.6g s, short of the window's end at %.6g s" $last_time $stop]
    }
    set before [lmap time $times value $values {expr {$time < $kick ? $value : [continue]}}]
    if {[llength $before] < 10} {
        error "cm_kick: the waveform holds [llength $before] points before the kick, too few to settle on"
    }
    set settled [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]

    # Take the peak and the envelope of the last period
    set peak 0.0
    set peak_time ""
    set envelope 0.0
    set points 0
    foreach time $times value $values {
        set move [expr {abs($value - $settled)}]
        if {$time < $kick || $time > $stop * (1.0 + 1e-9)} {
            continue
        }
        if {$move > $peak} {
            set peak $move
            set peak_time $time
        }
        if {$time >= $stop - $period * (1.0 + 1e-9)} {
            set envelope [expr {max($envelope, $move)}]
            incr points
        }
    }
    if {$points < 10} {
        error "cm_kick: the waveform holds $points points in the last period, too few for its envelope"
    }
    if {!($peak > $least_response)} {
        error [format "cm_kick: the kick moves the output by %.3g V at most, below %.3g V, so the run holds no response to judge" \
            $peak $least_response]
    }

    # Refuse a drift before the kick
    set drift [tcl::mathfunc::max {*}[lmap value $before {expr {abs($value - $settled)}}]]
    if {$drift > $drift_share * $peak} {
        error [format "cm_kick: the output drifts by %.3g V before the kick, more than %.2g of its %.3g V peak, so the bias had not settled" \
            $drift $drift_share $peak]
    }
    return [dict create ratio [expr {$envelope / $peak}] peak $peak peak_time $peak_time envelope $envelope settled $settled]
}

# List the alternating extrema of a waveform from a time on
# An extremum counts once the waveform has turned back from it by more
# than the hysteresis, so ripple smaller than that makes none. The first
# point is where the waveform is cut, not a turn, so it never counts.
proc ::cm_kick::extrema {times values from hysteresis} {
    set found {}
    set heading ""
    set high ""
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {$high eq ""} {
            lassign [list $value $time $value $time $time] high high_time low low_time first_time
            continue
        }
        if {$value > $high} {
            lassign [list $value $time] high high_time
        }
        if {$value < $low} {
            lassign [list $value $time] low low_time
        }

        # Confirm a maximum or a minimum that the waveform has left
        if {$heading ne "down" && $high - $value > $hysteresis} {
            if {$high_time != $first_time} {
                lappend found [list $high_time $high]
            }
            lassign [list down $value $time] heading low low_time
        } elseif {$heading ne "up" && $value - $low > $hysteresis} {
            if {$low_time != $first_time} {
                lappend found [list $low_time $low]
            }
            lassign [list up $value $time] heading high high_time
        }
    }
    return $found
}

# Fit the Q of the ringing from a time on
# The waveform is a move from its settled value. Each swing is an extremum's distance from the mean of its neighbours,
# which takes out a slow drift under the ringing. Successive swings lie
# half a period apart, so a fit of their logarithm against their count has
# the slope -pi / (2 Q).
proc ::cm_kick::fit_quality {times values from} {
    variable least_swings
    variable swing_share

    set moves [lmap time $times value $values {expr {$time >= $from ? abs($value) : [continue]}}]
    if {[llength $moves] == 0} {
        error "cm_kick: the waveform holds no point after [format %.6g $from] s to fit a Q to"
    }
    set found [extrema $times $values $from [expr {1e-3 * [tcl::mathfunc::max {*}$moves]}]]

    # Measure the swings down to a share of the largest
    set swings {}
    for {set index 1} {$index < [llength $found] - 1} {incr index} {
        lassign [lindex $found $index] time value
        set neighbours [expr {([lindex $found $index-1 1] + [lindex $found $index+1 1]) / 2.0}]
        lappend swings [list $time [expr {abs($value - $neighbours)}]]
    }
    set largest [tcl::mathfunc::max 0.0 {*}[lmap swing $swings {lindex $swing 1}]]
    set kept {}
    foreach swing $swings {
        if {[lindex $swing 1] < $swing_share * $largest} {
            break
        }
        lappend kept $swing
    }
    if {[llength $kept] < $least_swings} {
        error "cm_kick: the waveform has [llength $kept] swings after the kick, fewer than $least_swings, so it shows no ringing to fit a Q to"
    }

    # Fit the logarithm of the swings against their count
    set count [llength $kept]
    set sum_index 0.0
    set sum_level 0.0
    set sum_square 0.0
    set sum_product 0.0
    set index 0
    foreach swing $kept {
        set level [expr {log([lindex $swing 1])}]
        set sum_index [expr {$sum_index + $index}]
        set sum_level [expr {$sum_level + $level}]
        set sum_square [expr {$sum_square + $index * $index}]
        set sum_product [expr {$sum_product + $index * $level}]
        incr index
    }
    set slope [expr {($count * $sum_product - $sum_index * $sum_level) / ($count * $sum_square - $sum_index * $sum_index)}]
    if {!($slope < 0.0)} {
        error "cm_kick: the swings after the kick do not decay, so the ringing has no Q"
    }
    set span [expr {[lindex $kept end 0] - [lindex $kept 0 0]}]
    return [dict create quality [expr {-acos(-1.0) / (2.0 * $slope)}] swings $count \
        frequency [expr {($count - 1) / (2.0 * $span)}]]
}

# Run one deck and time it
proc ::cm_kick::run_deck {folder name text what} {
    set deck [ngspice::write_deck $folder $name $text]
    set start [clock milliseconds]
    if {[catch {ngspice::run $deck} log]} {
        error "cm_kick: the $what deck failed: $log"
    }
    return [list $log [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Run the two decks and return the figure
proc ::cm_kick::run {header netlist folder supply code} {
    variable periods
    variable steps_per_period
    variable kick_delay
    variable kick_edge
    variable kick_width

    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path]} {
            error "cm_kick: no $what file $path"
        }
    }
    if {![ngspice::finite $supply] || $supply <= 0.0} {
        error "cm_kick: the supply '$supply' is not a voltage above zero"
    }
    set code [trim::check $code "the caller"]
    check_ports $netlist
    puts "cm_kick: running ngspice in $folder"

    # Find the slowest mode
    set sweep [file join $folder cm_kick_sp.data]
    set impedance [file join $folder cm_kick_supply.data]
    file delete $sweep $impedance
    lassign [run_deck $folder cm_kick_modes.sp [modes_deck $header $netlist $supply $code] modes] log seconds
    set biases [read_biases $log]
    set mode [slowest_mode [read_modes $sweep $impedance]]
    puts [format "cm_kick: the modes deck ran in %.2f s" $seconds]
    dict for {name frequency} [dict get $mode firsts] {
        puts [format "cm_kick: %s peaks first at %.4f GHz" $name [expr {$frequency / 1e9}]]
    }
    set frequency [dict get $mode frequency]
    set period [expr {1.0 / $frequency}]
    puts [format "cm_kick: slowest mode at %.4f GHz, a peak of %s standing %.2f dB above its ground" \
        [expr {$frequency / 1e9}] [dict get $mode curve] [dict get $mode prominence]]

    # Kick the block and let it ring
    set stop [expr {$kick_delay + $periods * $period}]
    set step [expr {$period / $steps_per_period}]
    puts [format "cm_kick: window of %d periods, %.3f ns after the kick, in steps of %.2f ps" \
        $periods [expr {$periods * $period * 1e9}] [expr {$step * 1e12}]]
    set wave [file join $folder cm_kick.data]
    file delete $wave
    lassign [run_deck $folder cm_kick.sp [kick_deck $header $netlist $supply $code $biases $stop $step] kick] log seconds
    check_leaks $log
    set data [read_wave $wave]
    puts [format "cm_kick: the kick deck ran in %.2f s over %d points" $seconds [llength [dict get $data time]]]

    # Reduce the common-mode output and fit the rail's ringing
    set result [decay_ratio [dict get $data time] [dict get $data output] $kick_delay $stop $period]
    puts [format "cm_kick: the common-mode output moves %.4f mV at its peak, %.3f ns after the kick starts" \
        [expr {[dict get $result peak] * 1e3}] [expr {([dict get $result peak_time] - $kick_delay) * 1e9}]]
    puts [format "cm_kick: its envelope over the last period is %.4g mV" [expr {[dict get $result envelope] * 1e3}]]
    set from [expr {$kick_delay + 2.0 * $kick_edge + $kick_width}]
    if {[catch {fit_quality [dict get $data time] [dict get $data rail] $from} fit]} {
        puts "cm_kick: no Q of the rail voltage, [regsub {^cm_kick: } $fit {}]"
        dict set result quality ""
    } else {
        puts [format "cm_kick: the rail voltage rings at %.4f GHz with a Q of %.2f, fitted over %d swings" \
            [expr {[dict get $fit frequency] / 1e9}] [dict get $fit quality] [dict get $fit swings]]
        dict set result quality [dict get $fit quality]
    }
    dict set result mode_hz $frequency
    return $result
}

# Run as signoff's command bench
proc ::cm_kick::main {arguments} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "cm_kick: $name is unset; run the bench through signoff run or signoff sim"
        }
    }
    lassign [held_code $arguments] code source
    set temperature [expr {[info exists ::env(SIGNOFF_TEMP)] ? "$::env(SIGNOFF_TEMP) C" : "the header's temperature"}]
    puts "cm_kick: trim code $code from $source, $::env(SIGNOFF_VDD) V, $temperature"
    set result [run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD) $code]
    puts [format "cm_decay_ratio = %.6f" [dict get $result ratio]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cm_kick::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
