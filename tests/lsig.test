# Large-signal bench tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass
source [file join $root benches lsig.tcl]

set run_folder [file join $root build tests lsig]
set netlist [file join $root build netlist driver_2g4.spice]
file delete -force $run_folder
file mkdir $run_folder

# Make a table of steps whose gain falls by the given dB at each input
proc falling_table {falls} {
    set table {}
    set input -30
    foreach fall $falls {
        lappend table [list $input [expr {$input + 16.0 - $fall}]]
        incr input
    }
    return $table
}

# Write rows of a synthetic waveform: time, outp, outn, reference, supply
# Each part is a list of frequency, differential amplitude; the common
# mode follows the command prefix of time. The supply draws 20 mA.
proc write_wave {path stop parts {common {apply {{time} {return 1.7}}}}} {
    set step [dict get [lsig::timing] step]
    set omega [expr {2.0 * acos(-1.0)}]
    set handle [open $path w]
    puts $handle "time v(outp) v(outn) v(reference) vcc#branch"
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set differential 0.0
        foreach {frequency amplitude} $parts {
            set differential [expr {$differential + $amplitude * sin($omega * $frequency * $time)}]
        }
        set middle [{*}$common $time]
        set reference [expr {0.1 * sin($omega * 2.4e9 * $time)}]
        puts $handle [format "%.9e %.9e %.9e %.9e -0.02" $time [expr {$middle + $differential / 2.0}] \
            [expr {$middle - $differential / 2.0}] $reference]
    }
    close $handle
    return $path
}

# Give the differential amplitude into 100 ohm of a power in dBm
proc load_volt {dbm} {
    expr {sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}
}

puts "lsig.test: the compression point"

# The fall crosses 1 dB 0.01 dB of input past -15 dBm in the first table
# and 0.01 dB short of it in the second, so OP1dB is +0.01 and -0.01 dBm
test lsig-compression-just-past {a curve whose 1 dB point lies at +0.01 dBm out meets 0 dBm} -body {
    set result [lsig::compression [falling_table {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0.50 0.99 1.99}]]
    format %.4f [dict get $result op1db_dbm]
} -result 0.0100

test lsig-compression-just-short {a curve whose 1 dB point lies at -0.01 dBm out misses 0 dBm} -body {
    set result [lsig::compression [falling_table {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0.01 1.01 2.0}]]
    list [format %.4f [dict get $result op1db_dbm]] [format %.4f [dict get $result gain_db]]
} -result {-0.0100 16.0000}

test lsig-compression-never {a curve whose gain never falls 1 dB is an error, never its last step} -body {
    error_of {lsig::compression [falling_table {0 0.2 0.5 0.9 0.95}]}
} -result {lsig: the gain falls 0.95 dB at most up to -26.0 dBm of input, so the sweep holds no 1 dB compression}

test lsig-compression-garbled {a step that is not two powers, or a single step, fails} -body {
    list [error_of {lsig::compression {{-30 -14} {-29 x}}}] [error_of {lsig::compression {{-30 -14}}}]
} -result {{lsig: the step '-29 x' is not an input and an output power} {lsig: a compression curve needs two steps at least}}

puts "lsig.test: the DFT and the waveforms"

test lsig-side-volt {0 dBm available from 100 ohm differential is 0.4472 V of EMF a side, 2 a = 0.8944 V} -body {
    format %.4f [lsig::side_volt 0]
} -result 0.4472

test lsig-steps-synthetic {a waveform 16.0 dB above each step's input reads back 16.0 dB at every step} -setup {
    set saved $::lsig::powers_dbm
    set ::lsig::powers_dbm {-30 -20 -10}
} -body {
    set timing [lsig::timing]
    set parts {}
    set path [file join $run_folder linear.data]
    set handle [open $path w]
    puts $handle "time v(outp) v(outn) v(reference) vcc#branch"
    set step [dict get $timing step]
    set omega [expr {2.0 * acos(-1.0) * 2.4e9}]
    for {set index 0} {$index * $step <= [dict get $timing stop]} {incr index} {
        set time [expr {$index * $step}]
        set slot [expr {int(($time - [dict get $timing lead]) / [dict get $timing step_length])}]
        set slot [expr {max(0, min(2, $slot))}]
        set amplitude [load_volt [expr {[lindex $::lsig::powers_dbm $slot] + 16.0}]]
        set value [expr {$amplitude * sin($omega * $time + 0.3)}]
        puts $handle [format "%.9e %.9e %.9e %.9e -0.02" $time [expr {1.7 + $value / 2.0}] [expr {1.7 - $value / 2.0}] \
            [expr {0.1 * sin($omega * $time)}]]
    }
    close $handle
    lmap row [lsig::reduce_steps [lsig::read_wave $path]] {format %.4f [expr {[lindex $row 1] - [lindex $row 0]}]}
} -cleanup {
    set ::lsig::powers_dbm $saved
} -result {16.0000 16.0000 16.0000}

# The common mode steps up halfway through the first step's window
test lsig-steps-drift {an output common mode that moves 1.2 mV between the halves of a step's window fails, and 0.9 mV passes} -setup {
    set saved $::lsig::powers_dbm
    set ::lsig::powers_dbm {-30 -20}
} -body {
    set timing [lsig::timing]
    dict with timing {}
    set middle [expr {$lead + ($::lsig::settle_periods + $::lsig::measure_periods / 2) * $period}]
    set outcomes {}
    foreach move {1.2e-3 0.9e-3} {
        set path [write_wave [file join $run_folder drift_$move.data] $stop [list 2.4e9 0.05] \
            [list apply {{middle move time} {expr {$time < $middle ? 1.7 : 1.7 + $move}}} $middle $move]]
        if {[catch {lsig::reduce_steps [lsig::read_wave $path]} message]} {
            lappend outcomes $message
        } else {
            lappend outcomes passed
        }
    }
    set outcomes
} -cleanup {
    set ::lsig::powers_dbm $saved
} -result {{lsig: at -30.0 dBm the output common mode moves 1.200 mV between the last two groups of 4 periods} passed}

# In a hand calculation, tones of 0.1 V across 100 ohm are 10 log(0.05) = -13.0103 dBm,
# products of 1 mV are -53.0103 dBm, and OIP3 = -13.0103 + 40 / 2 = 6.9897 dBm
test lsig-tones-hand {tones of 0.1 V and products of 1 mV and 0.5 mV give OIP3 of 6.9897 dBm, from the larger product} -body {
    set stop [expr {[dict get [lsig::timing] lead] + $::lsig::tone_window}]
    set path [write_wave [file join $run_folder tones.data] $stop {2.40e9 0.1 2.41e9 0.1 2.39e9 0.001 2.42e9 0.0005}]
    set result [lsig::reduce_tones [lsig::read_wave $path]]
    list [format %.4f [dict get $result tone_dbm]] [format %.4f [dict get $result product_dbm]] \
        [format %.4f [dict get $result oip3_dbm]]
} -result {-13.0103 -53.0103 6.9897}

test lsig-reference-off {a reference sine read 0.02 dB off fails the run} -body {
    set stop [expr {[dict get [lsig::timing] lead] + $::lsig::tone_window}]
    set path [write_wave [file join $run_folder reference.data] $stop {2.40e9 0.1}]
    set saved $::lsig::reference_volt
    set ::lsig::reference_volt [expr {0.1 * 10.0 ** (0.02 / 20.0)}]
    set message [error_of {lsig::reduce_tones [lsig::read_wave $path]}]
    set ::lsig::reference_volt $saved
    string match "lsig: the DFT reads the * V reference sine as 0.1 V, -0.0200 dB off" $message
} -result 1

test lsig-wave-broken {a missing, garbled, short-rowed or nan waveform fails} -body {
    set broken {}
    foreach {name text} {garbled "0 1.7 1.7 0 -0.02\n1e-12 1.7 1,7 0 -0.02\n" short "0 1.7 1.7 0 -0.02\n1e-12 1.7 1.7 0\n" \
            nan "0 1.7 1.7 0 -0.02\n1e-12 nan 1.7 0 -0.02\n" empty ""} {
        set path [file join $run_folder $name.data]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend broken [string map [list $run_folder/ {}] [error_of {lsig::read_wave $path}]]
    }
    lappend broken [string match "lsig: no waveform *" [error_of {lsig::read_wave [file join $run_folder no_such.data]}]]
    join $broken \n
} -result {lsig: garbled.data line 2 has '1,7', which is not a finite number
lsig: short.data line 2 has 4 numbers, and a row has 5
lsig: nan.data line 2 has 'nan', which is not a finite number
lsig: empty.data holds no waveform
1}

test lsig-wave-ends-early {a waveform that ends before a step's window fails} -body {
    set path [write_wave [file join $run_folder early.data] 50e-9 {2.4e9 0.1}]
    error_of {lsig::reduce_steps [lsig::read_wave $path]}
} -result {lsig: the waveform ends before 56.67 ns}

puts "lsig.test: the capacitor and coupled-node checks"

# Samples of one step's measured periods
set window [expr {$::lsig::measure_periods * $::lsig::samples_per_period}]

# Make one step's rows whose probe columns follow command prefixes of time
proc probe_rows {columns} {
    set step [dict get [lsig::timing] step]
    set rows {}
    for {set index 0} {$index < $::window} {incr index} {
        set time [expr {$index * $step}]
        set row [list $time 1.7 1.7 0.0 -0.02]
        foreach column $columns {
            lappend row [{*}$column $time]
        }
        lappend rows $row
    }
    return $rows
}

# Give a capacitor current of a mean in A whose peak is 1 mA
# The sine peaks on a sample, and sums to nothing over whole periods.
proc current {mean} {
    list apply {{mean time} {expr {$mean + (1e-3 - $mean) * sin(2.0 * acos(-1.0) * 2.4e9 * $time)}}} $mean
}

# Give a node voltage that moves by a step halfway through the rows
# The edge sits half a sample before the middle, clear of rounding.
proc level {move} {
    set middle [expr {($::lsig::measure_periods / 2 - 0.5 / $::lsig::samples_per_period) / 2.4e9}]
    list apply {{middle move time} {expr {$time < $middle ? 0.9 : 0.9 + $move}}} $middle $move
}

# Load of 1 uF DC blocks into 50 ohm a side, 100 ohm across as the floating load
set dc_block_lines {"Cblockp outp loadp 1u" "Rloadp loadp 0 50" "Cblockn outn loadn 1u" "Rloadn loadn 0 50"}

# Same load with each 50 ohm ahead of its capacitor, which then goes to ground
set grounded_block_lines {"Rloadp outp loadp 50" "Cblockp loadp 0 1u" "Rloadn outn loadn 50" "Cblockn loadn 0 1u"}

test lsig-capacitor-just-past {a capacitor whose mean current is 1.01 percent of its peak fails, naming it, the step, the currents and the ratio} -body {
    set probes [dict create capacitors {cblockp @cblockp[i]} nodes {}]
    error_of {lsig::check_capacitors [probe_rows [list [current 10.1e-6]]] $probes 0 $window "at -7.0 dBm"}
} -result {lsig: at -7.0 dBm the capacitor cblockp carries a mean current of 0.0101 mA against a peak of 1.0000 mA, a ratio of 0.0101 over the limit of 0.01, so it has not settled}

test lsig-capacitor-just-inside {a capacitor whose mean current is 0.99 percent of its peak passes} -body {
    set probes [dict create capacitors {cblockp @cblockp[i]} nodes {}]
    lassign [lsig::check_capacitors [probe_rows [list [current 9.9e-6]]] $probes 0 $window "at -7.0 dBm"] name mean peak ratio
    list $name [format %.4f [expr {$mean * 1e3}]] [format %.4f [expr {$peak * 1e3}]] [format %.4f $ratio]
} -result {cblockp 0.0099 1.0000 0.0099}

test lsig-capacitor-worst {of two capacitors past the limit, the one with the larger ratio is named in either order} -body {
    set probes [dict create capacitors {cblockp @cblockp[i] x1.xcpdp @c.x1.xcpdp.c1[i]} nodes {}]
    set named {}
    foreach order {{20e-6 50e-6} {50e-6 20e-6}} {
        set message [error_of {lsig::check_capacitors [probe_rows [lmap mean $order {current $mean}]] $probes 0 $window "at -7.0 dBm"}]
        regexp {capacitor (\S+) .* ratio of (\S+)} $message -> name ratio
        lappend named $name $ratio
    }
    set named
} -result {x1.xcpdp 0.0500 cblockp 0.0500}

test lsig-capacitor-broken {a missing current column, in the rows or in the file, and a garbled or nan current each fail} -body {
    set probes [dict create capacitors {cblockp @cblockp[i] x1.xcpdp @c.x1.xcpdp.c1[i]} nodes {}]
    set messages [list [error_of {lsig::check_capacitors [probe_rows [list [current 0.0]]] $probes 0 $window "at -7.0 dBm"}]]
    set rows [probe_rows [list [current 0.0] [current 0.0]]]
    foreach value {1,3e-4 nan} {
        lset rows 100 6 $value
        lappend messages [error_of {lsig::check_capacitors $rows $probes 0 $window "at -7.0 dBm"}]
    }
    set path [file join $run_folder one_current.data]
    set handle [open $path w]
    puts $handle "0 1.7 1.7 0 -0.02 0\n1e-12 1.7 1.7 0 -0.02 0"
    close $handle
    lappend messages [string map [list $run_folder/ {}] [error_of {lsig::read_wave $path $probes}]]
    join $messages \n
} -result {lsig: the waveform holds no column for the current of x1.xcpdp at 0.0000 ns
lsig: the current of x1.xcpdp reads '1,3e-4' at 0.6510 ns, which is not a finite number
lsig: the current of x1.xcpdp reads 'nan' at 0.6510 ns, which is not a finite number
lsig: one_current.data line 1 has 6 numbers, and a row has 7}

test lsig-node-just-past {a coupled node whose mean moves 1.01 mV between the halves of a step's window fails, naming it} -body {
    set probes [dict create capacitors {} nodes {x1.pd_gate_p v(x1.pd_gate_p) x1.pd_gate_n v(x1.pd_gate_n)}]
    error_of {lsig::check_nodes [probe_rows [list [level 0.0] [level -1.01e-3]]] $probes 0 $window "at -7.0 dBm"}
} -result {lsig: at -7.0 dBm the coupled node x1.pd_gate_n moves -1.010 mV between the last two groups of 4 periods}

test lsig-node-just-inside {coupled nodes whose means move 0.99 mV either way between the halves pass} -body {
    set probes [dict create capacitors {} nodes {x1.pd_gate_p v(x1.pd_gate_p) x1.pd_gate_n v(x1.pd_gate_n)}]
    lsig::check_nodes [probe_rows [list [level 0.99e-3] [level -0.99e-3]]] $probes 0 $window "at -7.0 dBm"
    string cat passed
} -result passed

test lsig-node-broken {a missing or garbled coupled-node column fails} -body {
    set probes [dict create capacitors {} nodes {x1.pd_gate_p v(x1.pd_gate_p) x1.pd_gate_n v(x1.pd_gate_n)}]
    set messages [list [error_of {lsig::check_nodes [probe_rows [list [level 0.0]]] $probes 0 $window "at -7.0 dBm"}]]
    set rows [probe_rows [list [level 0.0] [level 0.0]]]
    lset rows 300 6 0,9
    lappend messages [error_of {lsig::check_nodes $rows $probes 0 $window "at -7.0 dBm"}]
    join $messages \n
} -result {lsig: the waveform holds no column for the coupled node x1.pd_gate_n at 0.0000 ns
lsig: the coupled node x1.pd_gate_n reads '0,9' at 1.9531 ns, which is not a finite number}

test lsig-scan-cmim {the scan finds the two cmims on the outputs, flat and through a nested cell, and leaves out the cmim from VCC to VSS} -body {
    join [list [lsig::block_capacitors [file join $cases lsig flat.spice]] \
        [lsig::block_capacitors [file join $cases lsig nested.spice]]] \n
} -result {{x1.xcpdp x1.pd_gate_p} {x1.xcpdn x1.pd_gate_n}
{x1.xstage.xcpdp x1.xstage.gate_p} {x1.xstage.xcpdn x1.xstage.gate_n}}

test lsig-deck-probes {a steps deck with DC blocks in its load saves and writes their currents, the nested cmims' currents and the coupled nodes} -setup {
    set saved $::lsig::load_lines
    set ::lsig::load_lines $dc_block_lines
} -body {
    set deck [lsig::steps_deck header.spice [file join $cases lsig nested.spice] 3.3 8 {1.3 1.3}]
    set saves [regexp -all -inline -line {^save .*$} $deck]
    set writes [regexp -all -inline -line {^wrdata .*$} $deck]
    list [expr {[regsub {^wrdata \S+ } [lindex $writes 0] {save }] eq [lindex $saves 0]}] [lindex $writes 0]
} -cleanup {
    set ::lsig::load_lines $saved
} -result {1 {wrdata lsig_steps.data v(outp) v(outn) v(reference) vcc#branch @cblockp[i] @cblockn[i] @c.x1.xstage.xcpdp.c1[i] @c.x1.xstage.xcpdn.c1[i] v(x1.xstage.gate_p) v(x1.xstage.gate_n)}}

test lsig-no-capacitor {a block without an output cmim behind the floating load leaves the check nothing to read, which it says once} -body {
    set deck [lsig::steps_deck header.spice [file join $cases lsig class_a.spice] 3.3 8 {1.3 1.3}]
    set probes [lsig::probes [file join $cases lsig class_a.spice] $deck]
    lassign [capture_stdout {lsig::print_probes $probes}] code value printed
    list $code [string trim $printed] [lsig::check_capacitors [probe_rows {}] $probes 0 $window "at -7.0 dBm"]
} -result {0 {lsig: no capacitor in the signal path, so the mean-current check has nothing to read} {}}

puts "lsig.test: the supply current at P1dB and the saturated power"

# In a hand calculation the gain falls 0.6 dB at -16 dBm and 1.2 dB at -15 dBm,
# so the point lies 2/3 of the way, at -15.3333 dBm, where the supply reads
# 22 + 4 * 2/3 = 24.6667 mA; the largest output is -0.2 dBm, a step short of the last
test lsig-supply-hand {the supply current at P1dB interpolates between the two steps around the point, and psat is the largest output} -body {
    set table {{-18 -2.0 20.0} {-17 -1.2 21.0} {-16 -0.6 22.0} {-15 -0.2 26.0} {-14 -0.3 27.0}}
    set point [lsig::compression $table]
    list [format %.4f [dict get $point ip1db_dbm]] [format %.4f [lsig::supply_at $table [dict get $point ip1db_dbm]]] \
        [format %.4f [lsig::saturation $table]]
} -result {-15.3333 24.6667 -0.2000}

test lsig-supply-broken {a step without a supply current, or a point outside the steps, fails} -body {
    list [error_of {lsig::supply_at {{-18 -2.0} {-17 -1.2}} -17.5}] \
        [error_of {lsig::supply_at {{-18 -2.0 20.0} {-17 -1.2 x}} -17.5}] \
        [error_of {lsig::supply_at {{-18 -2.0 20.0} {-17 -1.2 21.0}} -16.5}]
} -result {{lsig: the step '-18 -2.0' has no input power and supply current} {lsig: the step '-17 -1.2 x' has no input power and supply current} {lsig: no two steps lie around -16.50 dBm of input}}

test lsig-steps-supply {the stepped run reads a supply branch current of -20 mA as 20 mA into the block at each step} -setup {
    set saved $::lsig::powers_dbm
    set ::lsig::powers_dbm {-30 -20}
} -body {
    set path [write_wave [file join $run_folder supply.data] [dict get [lsig::timing] stop] {2.4e9 0.05}]
    lmap row [lsig::reduce_steps [lsig::read_wave $path]] {format %.4f [lindex $row 2]}
} -cleanup {
    set ::lsig::powers_dbm $saved
} -result {20.0000 20.0000}

test lsig-report-figures {the report prints idd_p1db_ma and psat_dbm once each beside op1db_dbm and oip3_dbm} -body {
    set result [dict create table {{-30 -14.0 20.0}} op1db_dbm 3.5 idd_p1db_ma 24.66666 psat_dbm 5.08 oip3_dbm 15.7]
    lsearch -all -inline -regexp [split [lsig::report $result] \n] { = }
} -result {{op1db_dbm = 3.5000} {idd_p1db_ma = 24.6667} {psat_dbm = 5.0800} {oip3_dbm = 15.7000}}

puts "lsig.test: the bench on the schematic at tt, 27 C"

# Run two steps only, since the small-signal gain needs the lowest
test lsig-second-gain {runs ngspice: the gain of the lowest step lies within 0.2 dB of the sp bench's gain_db at the same code} -setup {
    set saved $::lsig::powers_dbm
    set ::lsig::powers_dbm {-30 -25}
} -body {
    if {![file isfile $netlist]} {
        error "no netlist $netlist; run make netlist"
    }
    set header [write_header [file join $run_folder header.spice] lsig.test]
    set folder [file join $run_folder schematic]
    set deck [ngspice::write_deck $folder lsig_bias.sp [lsig::bias_deck $header $netlist 3.3 8]]
    set values [ngspice::values [ngspice::run $deck] {bias_p bias_n}]
    set biases [list [dict get $values bias_p] [dict get $values bias_n]]
    set deck [lsig::steps_deck $header $netlist 3.3 8 $biases]
    set probes [lsig::probes $netlist $deck]
    ngspice::run [ngspice::write_deck $folder lsig_steps.sp $deck]
    set table [lsig::reduce_steps [lsig::read_wave [file join $folder lsig_steps.data] $probes] $probes]
    set large [expr {[lindex $table 0 1] - [lindex $table 0 0]}]
    calibrate::load_bench
    set small [dict get [::sp::run $header $netlist [file join $run_folder sp] 3.3 8] gain_db]
    puts [format "lsig.test: lowest step %.4f dB, sp bench %.4f dB" $large $small]
    expr {abs($large - $small) <= 0.2}
} -cleanup {
    set ::lsig::powers_dbm $saved
} -result 1

# Run the bench with a load's lines at one step of 0.2 V of EMF a side
proc dc_block_message {lines folder {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::netlist
    }
    set saved [list $::lsig::powers_dbm $::lsig::load_lines]
    set ::lsig::powers_dbm [list [expr {10.0 * log10(0.2 ** 2 / (200.0 * 1e-3))}]]
    set ::lsig::load_lines $lines
    set failed [catch {
        if {![file isfile $netlist]} {
            error "no netlist $netlist; run make netlist"
        }
        set header [write_header [file join $::run_folder header.spice] lsig.test]
        error_of {lsig::run $header $netlist [file join $::run_folder $folder] 3.3 8}
    } message]
    lassign $saved ::lsig::powers_dbm ::lsig::load_lines
    if {$failed} {
        error $message
    }
    puts "lsig.test: the DC-blocked run reads: $message"
    return $message
}

test lsig-dc-block-fails {runs ngspice: 1 uF DC blocks into 50 ohm a side in place of the floating load fail the capacitor check, which names a DC block} -body {
    regexp {^lsig: at -7\.0 dBm the capacitor cblock[pn] carries a mean current of } [dc_block_message $dc_block_lines dc_block]
} -result 1

test lsig-dc-block-grounded-fails {runs ngspice: the same DC blocks behind their 50 ohm, to ground, fail the capacitor check, which names a DC block} -body {
    regexp {^lsig: at -7\.0 dBm the capacitor cblock[pn] carries a mean current of } \
        [dc_block_message $grounded_block_lines dc_block_grounded]
} -result 1

test lsig-dc-block-class-a {runs ngspice: the class-A block of finding R29, its pull-downs left out as make study-output leaves them, fails the capacitor check behind grounded DC blocks, with a mean current over a tenth of its peak} -body {
    source [file join $root benches output_study.tcl]
    set handle [open $netlist]
    set text [output_study::variant [read $handle] [dict get $output_study::stages class_a]]
    close $handle
    set class_a [file join $run_folder class_a.spice]
    set handle [open $class_a w]
    puts $handle $text
    close $handle
    set message [dc_block_message $grounded_block_lines dc_block_class_a $class_a]
    list [regexp {^lsig: at -7\.0 dBm the capacitor cblock[pn] carries a mean current of (\S+) mA against a peak of (\S+) mA} \
        $message -> mean peak] [expr {abs($mean) / $peak > 0.1}]
} -result {1 1}

cleanupTests
