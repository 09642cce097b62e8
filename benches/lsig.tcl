# driver_2g4 large-signal bench

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::lsig {
    namespace path ::drive_compass

    # Block and its ports in the order of its subcircuit line
    variable cell driver_2g4
    variable ports {vcc vss inp inn outp outn trim0 trim1 trim2 trim3}

    # Block's instance and the nets on its ports
    variable instance x1
    variable nets {vcc 0 inp inn outp outn trim0 trim1 trim2 trim3}

    # Source and load, 50 ohm a side and 100 ohm across the outputs
    # The load floats, so that no DC block of the bench has to settle. A
    # load that replaces these lines must still present load_ohm across
    # the outputs, since the output power reads into it.
    variable source_ohm 50
    variable load_ohm 100
    variable load_lines [list "Rload outp outn $load_ohm"]

    # Carrier and the two tones
    variable carrier_hz 2.4e9
    variable tones_hz {2.40e9 2.41e9}
    variable products_hz {2.39e9 2.42e9}

    # Samples per carrier period, which also fit the 100 ns of the tones
    # ngspice steps 1.5 times finer than the samples, because the samples
    # are interpolated linearly, which reads a sine 0.03 dB low at 32
    # steps a period and 0.008 dB low at 64.
    variable samples_per_period 64
    variable steps_per_period 96

    # Available input power of each step, in dBm
    # The steps are 1 dB apart where the gain compresses, and the first
    # step, 15 dB under the compression, gives the small-signal gain.
    variable powers_dbm {-30 -25 -21 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7}

    # Periods of each step, settling first, and the settle check
    # The last eight periods give the fundamental, and the mean of the
    # output common mode over their two halves must agree within 1 mV.
    variable settle_periods 24
    variable measure_periods 8
    variable settle_volt 1e-3

    # Periods before the first step and before the tones' window
    variable lead_periods 48

    # Largest mean current of a signal-path capacitor, against its peak
    # A mean current over whole periods means the capacitor is still
    # charging, so the run has not reached its steady state.
    variable capacitor_ratio 0.01

    # Kit capacitor of the block's signal path
    # The kit's cap_cmim holds R1 from PLUS to node 1 and the capacitance
    # in C1 from node 1 to MINUS, so its current reads from C1.
    variable kit_capacitor cap_cmim
    variable kit_element c1

    # Vectors of every waveform, before those of the probes
    # The supply column is the branch current of Vcc, negative while the
    # source delivers current.
    variable waveform_vectors {v(outp) v(outn) v(reference) vcc#branch}

    # Input power of each tone, and the tones' window
    variable tone_dbm -26
    variable tone_window 100e-9

    # Reference sine that checks the DFT, and its tolerance
    variable reference_volt 0.1
    variable reference_db 0.01
}

# Refuse a netlist whose block differs from the testbench's
proc ::lsig::check_ports {netlist} {
    netlist::check_block $netlist $::lsig::cell $::lsig::ports lsig
}

# Give the EMF amplitude of one side for an available power
# A differential EMF of 2 a behind 100 ohm makes (2 a)^2 / 800 W available.
proc ::lsig::side_volt {dbm} {
    return [expr {sqrt(200.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# List the available input powers of the steps
proc ::lsig::steps {} {
    variable powers_dbm
    return $powers_dbm
}

# Write the lines shared by every deck
proc ::lsig::testbench {title header netlist supply code} {
    variable cell
    return [list $title \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "" \
        "* supply and trim code $code" \
        "Vcc vcc 0 $supply" \
        {*}[trim::sources $code $supply] \
        "" \
        "* block under test" \
        "X1 [join $::lsig::nets] $cell" \
        {*}$::lsig::load_lines]
}

# List the capacitor elements of a deck's text, outside its control block
proc ::lsig::deck_capacitors {deck} {
    set found {}
    set control 0
    foreach line [lrange [split $deck \n] 1 end] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        switch -glob -- $word {
            .control {
                set control 1
            }
            .endc {
                set control 0
            }
            c* {
                if {!$control} {
                    lappend found $word
                }
            }
        }
    }
    return $found
}

# List the block's kit capacitors with a terminal on an output
# Each comes back as its instance path and its coupled node, the other
# terminal, which is empty where both terminals sit on the outputs or
# the other is ground.
proc ::lsig::block_capacitors {netlist} {
    variable cell
    variable nets
    variable instance
    variable kit_capacitor
    set parsed [netlist::read $netlist]
    if {![dict exists $parsed subckts $cell]} {
        error "lsig: $netlist has no subcircuit $cell"
    }

    # Place the block on the bench's nets
    set map [dict create]
    foreach port [dict get $parsed subckts $cell ports] net $nets {
        dict set map $port $net
    }

    # Keep the capacitors that touch an output
    # netlist::devices refuses a block without the device, and a block
    # without an output capacitor is a valid block here, so the walk is
    # called directly.
    set found {}
    foreach device [netlist::walk $parsed $cell $map $instance $kit_capacitor 2 {}] {
        lassign $device path nodes
        set others [lmap node $nodes {expr {$node in {outp outn} ? [continue] : $node}}]
        if {[llength $others] == [llength $nodes]} {
            continue
        }
        set node [lindex $others 0]
        lappend found [list $path [expr {$node eq "0" ? "" : $node}]]
    }
    return $found
}

# Give the probes of a deck: its signal-path capacitors and coupled nodes
# Each kind is a dict of names and the ngspice vectors that read them.
proc ::lsig::probes {netlist deck} {
    variable kit_element
    set capacitors [dict create]
    foreach name [deck_capacitors $deck] {
        dict set capacitors $name "@$name\[i\]"
    }
    set nodes [dict create]
    foreach found [block_capacitors $netlist] {
        lassign $found name node
        dict set capacitors $name "@c.$name.$kit_element\[i\]"
        if {$node ne ""} {
            dict set nodes $node "v($node)"
        }
    }
    return [dict create capacitors $capacitors nodes $nodes]
}

# Give the probes of a deck without any
proc ::lsig::no_probes {} {
    return [dict create capacitors {} nodes {}]
}

# List the vectors of a waveform with its probes, after the time
proc ::lsig::columns {probes} {
    variable waveform_vectors
    return [concat $waveform_vectors [dict values [dict get $probes capacitors]] [dict values [dict get $probes nodes]]]
}

# Give the column of a probe in a row, the time being column 0
proc ::lsig::column {probes kind name} {
    variable waveform_vectors
    set position [lsearch -exact [dict keys [dict get $probes $kind]] $name]
    if {$position < 0} {
        error "lsig: the probes hold no $name among their $kind"
    }
    set index [expr {1 + [llength $waveform_vectors] + $position}]
    if {$kind eq "nodes"} {
        incr index [dict size [dict get $probes capacitors]]
    }
    return $index
}

# Write the control block of a transient and its waveform
# A save list drops every vector it leaves out, so it names each one that
# wrdata writes.
proc ::lsig::control_lines {probes tran data} {
    set vectors [join [columns $probes]]
    return [list ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=9" "save $vectors" $tran \
        "linearize $vectors" "wrdata $data $vectors" ".endc" ".end"]
}

# Write the deck of the inputs' bias, with the inputs open as AC coupling leaves them
proc ::lsig::bias_deck {header netlist supply code} {
    set lines [testbench "driver_2g4 large-signal bias" $header $netlist $supply $code]
    lappend lines ".control" "set num_threads=1" "option numdgt=9" "op" \
        "let bias_p = v(inp)" "let bias_n = v(inn)" "print bias_p" "print bias_n" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Write the input sources, each at its pin's bias behind 50 ohm
# The drive is an envelope times a sine, so no source carries DC into a
# pin and no DC block needs to settle.
proc ::lsig::drive_lines {biases drive} {
    variable source_ohm
    lassign $biases bias_p bias_n
    return [list \
        "Bsourcep sourcep 0 V = $bias_p + $drive" \
        "Bsourcen sourcen 0 V = $bias_n - ($drive)" \
        "Rsourcep sourcep inp $source_ohm" \
        "Rsourcen sourcen inn $source_ohm"]
}

# Write the reference sine that the DFT must read back
proc ::lsig::reference_lines {} {
    variable reference_volt
    variable carrier_hz
    return [list "Vreference reference 0 sin(0 $reference_volt $carrier_hz)" "Rreference reference 0 1k"]
}

# Give the step time and the times of the stepped run
proc ::lsig::timing {} {
    variable carrier_hz
    variable samples_per_period
    variable settle_periods
    variable measure_periods
    variable lead_periods
    set period [expr {1.0 / $carrier_hz}]
    set step_length [expr {($settle_periods + $measure_periods) * $period}]
    set lead [expr {$lead_periods * $period}]
    return [dict create period $period step [expr {$period / $samples_per_period}] lead $lead \
        largest [expr {$period / $::lsig::steps_per_period}] \
        step_length $step_length stop [expr {$lead + [llength [steps]] * $step_length}]]
}

# Write the deck of the stepped carrier
# The envelope steps within a tenth of a period at each step's start.
proc ::lsig::steps_deck {header netlist supply code biases} {
    variable carrier_hz
    set timing [timing]
    dict with timing {}
    set points [list 0 0 [format %.6e $lead] 0]
    set start $lead
    foreach dbm [steps] {
        set volt [side_volt $dbm]
        lappend points [format %.6e [expr {$start + 0.1 * $period}]] [format %.6e $volt]
        set start [expr {$start + $step_length}]
        lappend points [format %.6e $start] [format %.6e $volt]
    }
    set lines [testbench "driver_2g4 large-signal steps" $header $netlist $supply $code]
    lappend lines "" "* envelope and drive" "Venvelope envelope 0 pwl([join $points { }])" \
        {*}[drive_lines $biases "v(envelope) * sin(2 * pi * $carrier_hz * time)"] {*}[reference_lines]
    set probes [probes $netlist [join $lines \n]]
    lappend lines {*}[control_lines $probes [format "tran %.6e %.6e 0 %.6e" $step $stop $largest] lsig_steps.data]
    return "[join $lines \n]\n"
}

# Write the deck of the two tones
proc ::lsig::tones_deck {header netlist supply code biases} {
    variable tones_hz
    variable tone_dbm
    variable tone_window
    set timing [timing]
    dict with timing {}
    set volt [format %.6e [side_volt $tone_dbm]]
    lassign $tones_hz first second
    set drive "$volt * (sin(2 * pi * $first * time) + sin(2 * pi * $second * time))"
    set lines [testbench "driver_2g4 two tones" $header $netlist $supply $code]
    lappend lines "" "* two tones" {*}[drive_lines $biases $drive] {*}[reference_lines]
    set probes [probes $netlist [join $lines \n]]
    lappend lines {*}[control_lines $probes [format "tran %.6e %.6e 0 %.6e" $step [expr {$lead + $tone_window}] $largest] \
        lsig_tones.data]
    return "[join $lines \n]\n"
}

# Read a waveform that wrdata wrote: the time and a value of each column a row
proc ::lsig::read_wave {path {probes ""}} {
    if {$probes eq ""} {
        set probes [no_probes]
    }
    if {![file isfile $path]} {
        error "lsig: no waveform $path, so ngspice wrote none"
    }
    set rows [dict values [ngspice::read_table $path [expr {1 + [llength [columns $probes]]}] lsig "a row" 1]]
    if {[llength $rows] < 2} {
        error "lsig: $path holds no waveform"
    }
    return $rows
}

# Take the amplitude of one frequency over rows from a start, a count of samples long
# The window holds whole periods of the frequency, so the sum is exact.
proc ::lsig::amplitude {rows column frequency first count} {
    set real 0.0
    set imaginary 0.0
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    for {set index $first} {$index < $first + $count} {incr index} {
        set row [lindex $rows $index]
        set time [lindex $row 0]
        set value [expr {$column eq "differential" ? [lindex $row 1] - [lindex $row 2] : [lindex $row $column]}]
        set real [expr {$real + $value * cos($omega * $time)}]
        set imaginary [expr {$imaginary + $value * sin($omega * $time)}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Find the sample nearest a time
proc ::lsig::index_at {rows time step} {
    set index [expr {int(round(($time - [lindex $rows 0 0]) / $step))}]
    if {$index < 0 || $index >= [llength $rows]} {
        error [format "lsig: the waveform ends before %.4g ns" [expr {$time * 1e9}]]
    }
    return $index
}

# Take the mean of the output common mode over samples
proc ::lsig::common_mean {rows first count} {
    set sum 0.0
    for {set index $first} {$index < $first + $count} {incr index} {
        set row [lindex $rows $index]
        set sum [expr {$sum + ([lindex $row 1] + [lindex $row 2]) / 2.0}]
    }
    return [expr {$sum / $count}]
}

# Take the samples of one column over a window, each a finite number
proc ::lsig::samples {rows column first count name} {
    if {$first < 0 || $first + $count > [llength $rows]} {
        error "lsig: the waveform ends before the window of $name"
    }
    set values {}
    foreach row [lrange $rows $first [expr {$first + $count - 1}]] {
        set time [format %.4f [expr {[lindex $row 0] * 1e9}]]
        if {$column >= [llength $row]} {
            error "lsig: the waveform holds no column for $name at $time ns"
        }
        set value [lindex $row $column]
        if {![ngspice::finite $value]} {
            error "lsig: $name reads '$value' at $time ns, which is not a finite number"
        }
        lappend values $value
    }
    return $values
}

# Take the mean of a list of numbers
proc ::lsig::mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Check that no signal-path capacitor carries a mean current over a window
# The window holds whole periods, where a settled capacitor carries no
# mean current. The worst capacitor by its ratio of mean to peak is
# named, and comes back as its name, mean and peak in A and the ratio.
proc ::lsig::check_capacitors {rows probes first count where} {
    variable capacitor_ratio
    set worst {}
    foreach name [dict keys [dict get $probes capacitors]] {
        set values [samples $rows [column $probes capacitors $name] $first $count "the current of $name"]
        set mean [mean $values]
        set peak [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
        set ratio [expr {$peak > 0.0 ? abs($mean) / $peak : 0.0}]
        if {$worst eq "" || $ratio > [lindex $worst 3]} {
            set worst [list $name $mean $peak $ratio]
        }
    }
    if {$worst eq ""} {
        return {}
    }
    lassign $worst name mean peak ratio
    if {!($ratio <= $capacitor_ratio)} {
        error [format "lsig: %s the capacitor %s carries a mean current of %.4f mA against a peak of %.4f mA,\
            a ratio of %.4f over the limit of %.4g, so it has not settled" \
            $where $name [expr {$mean * 1e3}] [expr {$peak * 1e3}] $ratio $capacitor_ratio]
    }
    return $worst
}

# Check that each coupled node has settled over a window
# The means over the window's two halves must agree within settle_volt,
# as the output common mode must.
proc ::lsig::check_nodes {rows probes first count where} {
    variable settle_volt
    variable measure_periods
    set half [expr {$count / 2}]
    foreach name [dict keys [dict get $probes nodes]] {
        set column [column $probes nodes $name]
        set earlier [mean [samples $rows $column $first $half "the coupled node $name"]]
        set later [mean [samples $rows $column [expr {$first + $half}] $half "the coupled node $name"]]
        set drift [expr {$later - $earlier}]
        if {!(abs($drift) <= $settle_volt)} {
            error [format "lsig: %s the coupled node %s moves %.3f mV between the last two groups of %d periods" \
                $where $name [expr {$drift * 1e3}] [expr {$measure_periods / 2}]]
        }
    }
}

# Take the supply current over a window in mA, positive into the block
proc ::lsig::supply_current {rows first count} {
    variable waveform_vectors
    set column [expr {1 + [lsearch -exact $waveform_vectors vcc#branch]}]
    return [expr {-1e3 * [mean [samples $rows $column $first $count "the supply current"]]}]
}

# Print the worst capacitor of a run
proc ::lsig::print_worst {worst where} {
    if {$worst eq ""} {
        return
    }
    lassign $worst name mean peak ratio
    puts [format "lsig: %s the worst capacitor is %s, %.4f mA mean against %.4f mA peak, a ratio of %.5f" \
        $where $name [expr {$mean * 1e3}] [expr {$peak * 1e3}] $ratio]
}

# Check the reference sine over a window
proc ::lsig::check_reference {rows first count frequency} {
    variable reference_volt
    variable reference_db
    set read [amplitude $rows 3 $frequency $first $count]
    set error_db [expr {20.0 * log10($read / $reference_volt)}]
    if {!(abs($error_db) <= $reference_db)} {
        error [format "lsig: the DFT reads the %.3g V reference sine as %.6g V, %.4f dB off" $reference_volt $read $error_db]
    }
    return $error_db
}

# Reduce the stepped run to the output power of each step
# Each step gives its available input power, its output power into the
# 100 ohm load, from the fundamental over its last periods, and the
# block's supply current in mA over the same periods.
proc ::lsig::reduce_steps {rows {probes ""}} {
    variable carrier_hz
    variable samples_per_period
    variable settle_periods
    variable measure_periods
    variable load_ohm
    variable settle_volt
    if {$probes eq ""} {
        set probes [no_probes]
    }
    set timing [timing]
    dict with timing {}
    set count [expr {$measure_periods * $samples_per_period}]
    set half [expr {$count / 2}]
    set start $lead
    set table {}
    set worst {}
    foreach dbm [steps] {
        set first [index_at $rows [expr {$start + $settle_periods * $period}] $step]
        index_at $rows [expr {$start + $settle_periods * $period + ($count - 1) * $step}] $step
        check_reference $rows $first $count $carrier_hz

        # Check the capacitors and coupled nodes
        set where [format "at %.1f dBm" $dbm]
        set found [check_capacitors $rows $probes $first $count $where]
        if {$found ne "" && ($worst eq "" || [lindex $found 3] > [lindex $worst 3])} {
            set worst [linsert $found end $where]
        }
        check_nodes $rows $probes $first $count $where

        # Check that the output common mode has settled
        set drift [expr {[common_mean $rows [expr {$first + $half}] $half] - [common_mean $rows $first $half]}]
        if {!(abs($drift) <= $settle_volt)} {
            error [format "lsig: at %.1f dBm the output common mode moves %.3f mV between the last two groups of %d periods" \
                $dbm [expr {$drift * 1e3}] [expr {$measure_periods / 2}]]
        }
        set volt [amplitude $rows differential $carrier_hz $first $count]
        if {!($volt > 0.0)} {
            error [format "lsig: at %.1f dBm the output has no fundamental" $dbm]
        }
        set output_dbm [expr {10.0 * log10($volt ** 2 / (2.0 * $load_ohm) / 1e-3)}]
        lappend table [list $dbm $output_dbm [supply_current $rows $first $count]]
        set start [expr {$start + $step_length}]
    }
    if {$worst ne ""} {
        print_worst [lrange $worst 0 3] "over the steps, [lindex $worst 4],"
    }
    return $table
}

# Find the output 1 dB compression point of a table of steps
# The small-signal gain is the first step's. The point lies where the
# gain first falls 1 dB below it, between two steps on a straight line.
proc ::lsig::compression {table} {
    if {[llength $table] < 2} {
        error "lsig: a compression curve needs two steps at least"
    }
    set small [expr {[lindex $table 0 1] - [lindex $table 0 0]}]
    set previous ""
    foreach row $table {
        lassign $row input output
        if {![string is double -strict $input] || ![string is double -strict $output]} {
            error "lsig: the step '$row' is not an input and an output power"
        }
        set fall [expr {$small - ($output - $input)}]
        if {$fall >= 1.0} {
            if {$previous eq ""} {
                error "lsig: the first step already lies 1 dB below itself"
            }
            lassign $previous last_input last_fall
            set point [expr {$last_input + ($input - $last_input) * (1.0 - $last_fall) / ($fall - $last_fall)}]
            return [dict create gain_db $small op1db_dbm [expr {$point + $small - 1.0}] ip1db_dbm $point]
        }
        set previous [list $input $fall]
    }
    set largest 0.0
    foreach row $table {
        set largest [expr {max($largest, $small - ([lindex $row 1] - [lindex $row 0]))}]
    }
    error [format "lsig: the gain falls %.2f dB at most up to %.1f dBm of input, so the sweep holds no 1 dB compression" \
        $largest [lindex $table end 0]]
}

# Interpolate the supply current of a table of steps at an input power
# The two steps around the power give a straight line, as they give the
# compression point.
proc ::lsig::supply_at {table input} {
    set previous ""
    foreach row $table {
        lassign $row power output supply
        if {![ngspice::finite $power] || ![ngspice::finite $supply]} {
            error "lsig: the step '$row' has no input power and supply current"
        }
        if {$previous ne ""} {
            lassign $previous last_power last_supply
            if {$last_power <= $input && $input <= $power} {
                return [expr {$last_supply + ($supply - $last_supply) * ($input - $last_power) / ($power - $last_power)}]
            }
        }
        set previous [list $power $supply]
    }
    error [format "lsig: no two steps lie around %.2f dBm of input" $input]
}

# Take the largest output power of a table of steps
proc ::lsig::saturation {table} {
    if {[llength $table] == 0} {
        error "lsig: a table without steps has no saturated power"
    }
    set outputs [lmap row $table {lindex $row 1}]
    foreach output $outputs {
        if {![ngspice::finite $output]} {
            error "lsig: the output power '$output' is not a finite number"
        }
    }
    return [tcl::mathfunc::max {*}$outputs]
}

# Reduce the two tones to the output intercept
# OIP3 takes the mean output of the tones and the larger of the two
# products, which gives the lower intercept.
# The tones' envelope beats through the window, so its halves differ by
# design and the coupled nodes' drift is checked on the steps alone.
proc ::lsig::reduce_tones {rows {probes ""}} {
    variable tones_hz
    variable products_hz
    variable tone_window
    variable load_ohm
    variable carrier_hz
    if {$probes eq ""} {
        set probes [no_probes]
    }
    set timing [timing]
    dict with timing {}
    set first [index_at $rows $lead $step]
    set count [expr {int(round($tone_window / $step))}]
    index_at $rows [expr {$lead + ($count - 1) * $step}] $step
    set reference [check_reference $rows $first $count $carrier_hz]
    print_worst [check_capacitors $rows $probes $first $count "in the tones' window"] "in the tones' window"
    set powers {}
    foreach frequency [concat $tones_hz $products_hz] {
        set volt [amplitude $rows differential $frequency $first $count]
        if {!($volt > 0.0)} {
            error [format "lsig: the output holds nothing at %.4g GHz" [expr {$frequency / 1e9}]]
        }
        lappend powers [expr {10.0 * log10($volt ** 2 / (2.0 * $load_ohm) / 1e-3)}]
    }
    lassign $powers tone_low tone_high product_low product_high
    set tone [expr {($tone_low + $tone_high) / 2.0}]
    set product [expr {max($product_low, $product_high)}]
    return [dict create tone_dbm $tone product_dbm $product oip3_dbm [expr {$tone + ($tone - $product) / 2.0}] \
        reference_db $reference]
}

# Print the capacitors and coupled nodes of a run, or that it has none
proc ::lsig::print_probes {probes} {
    set capacitors [dict keys [dict get $probes capacitors]]
    set nodes [dict keys [dict get $probes nodes]]
    if {[llength $capacitors] == 0} {
        puts "lsig: no capacitor in the signal path, so the mean-current check has nothing to read"
        return
    }
    puts [format "lsig: %d capacitors in the signal path (%s), %d coupled nodes%s" [llength $capacitors] \
        [join $capacitors {, }] [llength $nodes] [expr {[llength $nodes] > 0 ? " ([join $nodes {, }])" : ""}]]
}

# Run the bench in a folder
proc ::lsig::run {header netlist folder supply code} {
    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path]} {
            error "lsig: no $what file $path"
        }
    }
    check_ports $netlist
    set folder [file normalize $folder]

    # Find the inputs' bias
    set deck [ngspice::write_deck $folder lsig_bias.sp [bias_deck $header $netlist $supply $code]]
    set values [ngspice::values [ngspice::run $deck] {bias_p bias_n}]
    set biases [list [dict get $values bias_p] [dict get $values bias_n]]
    puts [format "lsig: inputs at %.4f and %.4f V" {*}$biases]

    # Name the capacitors and coupled nodes that the steady-state checks read
    set deck [steps_deck $header $netlist $supply $code $biases]
    set probes [probes $netlist $deck]
    print_probes $probes

    # Run the steps
    set timing [timing]
    puts [format "lsig: %d steps from %g to %g dBm, %.1f ns" [llength [steps]] [lindex [steps] 0] [lindex [steps] end] \
        [expr {[dict get $timing stop] * 1e9}]]
    set started [clock milliseconds]
    set data [file join $folder lsig_steps.data]
    file delete $data
    ngspice::run [ngspice::write_deck $folder lsig_steps.sp $deck]
    set table [reduce_steps [read_wave $data $probes] $probes]
    set point [compression $table]
    dict set point idd_p1db_ma [supply_at $table [dict get $point ip1db_dbm]]
    dict set point psat_dbm [saturation $table]
    puts [format "lsig: steps ran in %.1f s, small-signal gain %.3f dB, input P1dB %.2f dBm" \
        [expr {([clock milliseconds] - $started) / 1e3}] [dict get $point gain_db] [dict get $point ip1db_dbm]]

    # Run the tones
    set started [clock milliseconds]
    set data [file join $folder lsig_tones.data]
    file delete $data
    set deck [tones_deck $header $netlist $supply $code $biases]
    set probes [probes $netlist $deck]
    ngspice::run [ngspice::write_deck $folder lsig_tones.sp $deck]
    set tones [reduce_tones [read_wave $data $probes] $probes]
    puts [format "lsig: tones ran in %.1f s, %.2f dBm a tone out, products at %.2f dBm, reference sine read %+.4f dB off" \
        [expr {([clock milliseconds] - $started) / 1e3}] [dict get $tones tone_dbm] [dict get $tones product_dbm] \
        [dict get $tones reference_db]]
    return [dict merge $point $tones [dict create table $table code $code]]
}

# Print the steps and then each figure once
proc ::lsig::report {result} {
    set lines {}
    foreach row [dict get $result table] {
        lassign $row input output supply
        lappend lines [format "lsig: step %.1f dBm in, %.3f dBm out, gain %.3f dB, supply %.3f mA" \
            $input $output [expr {$output - $input}] $supply]
    }
    foreach name {op1db_dbm idd_p1db_ma psat_dbm oip3_dbm} {
        set value [dict get $result $name]
        if {![ngspice::finite $value]} {
            error "lsig: $name is '$value', not a finite number"
        }
        lappend lines [format "%s = %.4f" $name $value]
    }
    return [join $lines \n]
}

# Take the code asked for, else the calibration's
proc ::lsig::held_code {arguments} {
    return [calibrate::held $arguments "lsig: usage: tclsh benches/lsig.tcl ?--code N?" lsig]
}

# Run as signoff's command bench
proc ::lsig::main {arguments} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "lsig: $name is unset; run the bench through signoff run or signoff sim"
        }
    }
    lassign [held_code $arguments] code source
    puts "lsig: trim code $code from $source"
    puts [report [run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD) $code]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::lsig::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
