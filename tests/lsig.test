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

# Write rows of a synthetic waveform: time, outp, outn, reference
# Each part is a list of frequency, differential amplitude; the common
# mode follows the command prefix of time.
proc write_wave {path stop parts {common {apply {{time} {return 1.7}}}}} {
    set step [dict get [lsig::timing] step]
    set omega [expr {2.0 * acos(-1.0)}]
    set handle [open $path w]
    puts $handle "time v(outp) v(outn) v(reference)"
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set differential 0.0
        foreach {frequency amplitude} $parts {
            set differential [expr {$differential + $amplitude * sin($omega * $frequency * $time)}]
        }
        set middle [{*}$common $time]
        set reference [expr {0.1 * sin($omega * 2.4e9 * $time)}]
        puts $handle [format "%.9e %.9e %.9e %.9e" $time [expr {$middle + $differential / 2.0}] \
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
    puts $handle "time v(outp) v(outn) v(reference)"
    set step [dict get $timing step]
    set omega [expr {2.0 * acos(-1.0) * 2.4e9}]
    for {set index 0} {$index * $step <= [dict get $timing stop]} {incr index} {
        set time [expr {$index * $step}]
        set slot [expr {int(($time - [dict get $timing lead]) / [dict get $timing step_length])}]
        set slot [expr {max(0, min(2, $slot))}]
        set amplitude [load_volt [expr {[lindex $::lsig::powers_dbm $slot] + 16.0}]]
        set value [expr {$amplitude * sin($omega * $time + 0.3)}]
        puts $handle [format "%.9e %.9e %.9e %.9e" $time [expr {1.7 + $value / 2.0}] [expr {1.7 - $value / 2.0}] \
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
    foreach {name text} {garbled "0 1.7 1.7 0\n1e-12 1.7 1,7 0\n" short "0 1.7 1.7 0\n1e-12 1.7 1.7\n" \
            nan "0 1.7 1.7 0\n1e-12 nan 1.7 0\n" empty ""} {
        set path [file join $run_folder $name.data]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend broken [string map [list $run_folder/ {}] [error_of {lsig::read_wave $path}]]
    }
    lappend broken [string match "lsig: no waveform *" [error_of {lsig::read_wave [file join $run_folder no_such.data]}]]
    join $broken \n
} -result {lsig: garbled.data line 2 has '1,7', which is not a finite number
lsig: short.data line 2 has 3 numbers, and a row has 4
lsig: nan.data line 2 has 'nan', which is not a finite number
lsig: empty.data holds no waveform
1}

test lsig-wave-ends-early {a waveform that ends before a step's window fails} -body {
    set path [write_wave [file join $run_folder early.data] 50e-9 {2.4e9 0.1}]
    error_of {lsig::reduce_steps [lsig::read_wave $path]}
} -result {lsig: the waveform ends before 56.67 ns}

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
    ngspice::run [ngspice::write_deck $folder lsig_steps.sp [lsig::steps_deck $header $netlist 3.3 8 $biases]]
    set table [lsig::reduce_steps [lsig::read_wave [file join $folder lsig_steps.data]]]
    set large [expr {[lindex $table 0 1] - [lindex $table 0 0]}]
    calibrate::load_bench
    set small [dict get [::sp::run $header $netlist [file join $run_folder sp] 3.3 8] gain_db]
    puts [format "lsig.test: lowest step %.4f dB, sp bench %.4f dB" $large $small]
    expr {abs($large - $small) <= 0.2}
} -cleanup {
    set ::lsig::powers_dbm $saved
} -result 1

cleanupTests
