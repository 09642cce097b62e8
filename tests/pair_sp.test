# Mixed-mode reduction and pair_sp bench tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass
source [file join $root benches pair_sp.tcl]

set folder [file join $cases pair_sp]
set work [file join $root build tests pair_sp]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1.0)}]

# Build the S matrix of an ideal pair
#
# Each input is a 50 ohm termination with a capacitance across it, each
# input drives its own output through a transadmittance, and each output
# has 190 ohm to ground. Ports 1 INP, 2 INN, 3 OUTP, 4 OUTN.
proc ideal_pair {frequency capacitance {plus 0.04} {minus 0.04}} {
    set zero [complex::make 0.0]
    set input [complex::make 0.02 [expr {2.0 * $::pi * $frequency * $capacitance}]]
    set output [complex::make [expr {1.0 / 190.0}]]
    set y [list [list $input $zero $zero $zero] [list $zero $input $zero $zero] \
        [list [complex::make $plus] $zero $output $zero] [list $zero [complex::make $minus] $zero $output]]
    return [multiport::y_to_s $y 50.0]
}

# Sweep an ideal pair from 0.5 to 4 GHz with a capacitance for each point
proc ideal_sweep {capacitance_of {plus 0.04} {minus 0.04}} {
    set rows {}
    for {set index 0} {$index < 36} {incr index} {
        set frequency [expr {(5 + $index) * 1e8}]
        lappend rows [list $frequency [ideal_pair $frequency [{*}$capacitance_of $frequency] $plus $minus]]
    }
    return $rows
}

# Take the largest absolute difference of two lists of complex numbers
proc largest_difference {expected actual} {
    set largest 0.0
    foreach want $expected got $actual {
        set largest [expr {max($largest, [complex::abs [complex::sub $got $want]])}]
    }
    return $largest
}

# Find the index of a frequency in a sweep
proc index_of {rows frequency} {
    set index 0
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) < 1e3} {
            return $index
        }
        incr index
    }
    error "no point at $frequency Hz"
}

# Find the capacitance that gives a reflection in dB at a frequency
# This inverts the hand formula |Sdd11| = wC / |0.04 + jwC|.
proc capacitance_for {db frequency} {
    set magnitude [expr {pow(10.0, $db / 20.0)}]
    return [expr {0.04 * $magnitude / sqrt(1.0 - $magnitude * $magnitude) / (2.0 * $::pi * $frequency)}]
}

# Give a fixed capacitance at every frequency
proc constant {value frequency} {
    return $value
}

# Give one capacitance at a chosen frequency and another elsewhere
proc peak_at {peak_hz peak_db other_db frequency} {
    set db [expr {abs($frequency - $peak_hz) < 1e3 ? $peak_db : $other_db}]
    return [capacitance_for $db $frequency]
}

puts "pair_sp.test: matrix algebra"

test multiport-inverse {a 4x4 complex matrix times its inverse is the identity} -body {
    set m {}
    foreach row {{4 1 0 2} {1 5 1 0} {0 2 6 1} {1 0 1 3}} shift {0.5 -0.3 0.2 0.1} {
        lappend m [lmap value $row {complex::make $value $shift}]
    }
    set product [multiport::mul $m [multiport::inverse $m]]
    expr {[largest_difference [join [multiport::identity 4]] [join $product]] < 1e-12}
} -result 1

test multiport-singular {a singular matrix has no inverse} -body {
    set row [lmap value {1 2 3} {complex::make $value}]
    error_of {multiport::inverse [list $row $row [lmap value {0 1 0} {complex::make $value}]]}
} -result {multiport: the matrix is singular}

test multiport-garbled {a ragged matrix and a matrix with nan are refused} -body {
    list [error_of {multiport::size [list [list [complex::make 1] [complex::make 2]] [list [complex::make 1]]]}] \
        [error_of {multiport::size [list [list {nan 0.0}]]}]
} -result {{multiport: the matrix has a row of 1 entries and 2 rows} {multiport: the matrix has an entry 'nan 0.0' that is not a finite complex number}}

test multiport-y-round-trip {Y to S and back returns Y} -body {
    set y [ideal_pair 2.4e9 150e-15 0.04 0.041]
    set back [multiport::y_to_s [multiport::s_to_y $y 50.0] 50.0]
    expr {[largest_difference [join $y] [join $back]] < 1e-12}
} -result 1

test multiport-differential-hand {Sdd11 of 50 ohm with 183 fF across each side is -20.0 dB at 3.5 GHz, by hand} -body {
    set s [ideal_pair 3.5e9 183e-15]
    format %.2f [expr {20.0 * log10([complex::abs [pair_sp::sdd11 $s]])}]
} -result -19.99

test multiport-differential-coupling {a capacitance from INP to INN counts twice in the differential mode} -body {
    # 50 fF to ground and 25 fF across must read as 100 fF a side
    set frequency 3.5e9
    set w [expr {2.0 * $pi * $frequency}]
    set zero [complex::make 0.0]
    set across [complex::make 0.0 [expr {-$w * 25e-15}]]
    set side [complex::make 0.02 [expr {$w * 75e-15}]]
    set gain [complex::make 0.04]
    set output [complex::make [expr {1.0 / 190.0}]]
    set y [list [list $side $across $zero $zero] [list $across $side $zero $zero] \
        [list $gain $zero $output $zero] [list $zero $gain $zero $output]]
    set s [multiport::y_to_s $y 50.0]
    format %.3f [expr {1e15 * [pair_sp::side_capacitance [pair_sp::sdd11 $s] $frequency 50.0]}]
} -result 100.000

test multiport-differential-pairs {a port outside the network and a pair of one port are refused} -body {
    set s [ideal_pair 1e9 100e-15]
    list [error_of {multiport::differential $s {{1 5} {3 4}}}] [error_of {multiport::differential $s {{1 1} {3 4}}}]
} -result {{multiport: port '5' of pair {1 5} is not one of the 4 ports} {multiport: '{1 1}' is not a pair of two ports}}

puts "pair_sp.test: Touchstone files of four ports"

test touchstone-four-port-round-trip {a written .s4p reads back entry by entry} -body {
    set rows [ideal_sweep {constant 150e-15} 0.04 0.0405]
    multiport::write_touchstone [file join $work round_trip.s4p] 50 $rows "round trip"
    set data [multiport::read_touchstone [file join $work round_trip.s4p]]
    set largest 0.0
    foreach want $rows got [dict get $data rows] {
        set largest [expr {max($largest, [matrix_error [join [lindex $want 1]] [join [lindex $got 1]]])}]
    }
    list [dict get $data ports] [dict get $data reference] [llength [dict get $data rows]] [expr {$largest < 1e-8}]
} -result {4 50 36 1}

test touchstone-four-port-refusals {a missing file, garbled numbers, a short line, a cut-off frequency, a falling frequency, another format and a two-port name each fail} -body {
    lmap name {no_such_file.s4p garbled.s4p not_finite.s4p short_line.s4p cut_off.s4p falling.s4p other_format.s4p no_option.s4p two_port.s2p} {
        string map [list $folder/ ""] [error_of {multiport::read_touchstone [file join $folder $name]}]
    }
} -result {{touchstone: can't read no_such_file.s4p} {touchstone: garbled.s4p line 4 has '0.1x', which is not a finite number} {touchstone: not_finite.s4p line 5 has 'nan', which is not a finite number} {touchstone: short_line.s4p line 4 has 6 numbers where a 4-port file has 8} {touchstone: cut_off.s4p ends inside the frequency that starts on line 7} {touchstone: falling.s4p line 7 does not rise in frequency} {touchstone: other_format.s4p line 2 is '# GHz S MA R 50', and only '# Hz S RI R <ohm>' is read} {touchstone: no_option.s4p line 2 comes before the option line} {touchstone: two_port.s2p is not named .sNp with N of 3 or more}}

puts "pair_sp.test: figures of ideal pairs"

test pair-figures-just-past-s11 {Sdd11 of -17.95 dB at 3.5 GHz is reported as such, past the -18 dB row} -body {
    set rows [ideal_sweep [list constant [capacitance_for -17.95 3.5e9]]]
    set result [pair_sp::figures $rows 50.0]
    list [format %.3f [dict get $result pair_s11_db]] [expr {[dict get $result pair_s11_db] > -18.0}] \
        [format %.2f [expr {[dict get $result pair_s11_hz] / 1e9}]]
} -result {-17.950 1 3.50}

test pair-figures-just-inside-s11 {Sdd11 of -18.05 dB at 3.5 GHz stays inside the row} -body {
    set rows [ideal_sweep [list constant [capacitance_for -18.05 3.5e9]]]
    set result [pair_sp::figures $rows 50.0]
    list [format %.3f [dict get $result pair_s11_db]] [expr {[dict get $result pair_s11_db] > -18.0}]
} -result {-18.050 0}

test pair-figures-largest-first {the larger Sdd11 at 1.5 GHz wins over a smaller one at 3.5 GHz} -body {
    set rows [ideal_sweep {peak_at 1.5e9 -19.0 -25.0}]
    lset rows end 1 [ideal_pair 3.5e9 [capacitance_for -21.0 3.5e9]]
    set result [pair_sp::figures $rows 50.0]
    list [format %.3f [dict get $result pair_s11_db]] [format %.2f [expr {[dict get $result pair_s11_hz] / 1e9}]]
} -result {-19.000 1.50}

test pair-figures-largest-last {the larger Sdd11 at 3.5 GHz wins over a smaller one at 1.5 GHz} -body {
    set rows [ideal_sweep {peak_at 3.5e9 -19.0 -25.0}]
    set index [index_of $rows 1.5e9]
    lset rows $index 1 [ideal_pair 1.5e9 [capacitance_for -21.0 1.5e9]]
    set result [pair_sp::figures $rows 50.0]
    list [format %.3f [dict get $result pair_s11_db]] [format %.2f [expr {[dict get $result pair_s11_hz] / 1e9}]]
} -result {-19.000 3.50}

test pair-figures-outside-band {a larger Sdd11 at 1.4 and 3.6 GHz lies outside the band and is left out} -body {
    set rows [ideal_sweep {peak_at 2.0e9 -22.0 -30.0}]
    foreach frequency {1.4e9 3.6e9} {
        set index [index_of $rows $frequency]
        lset rows $index 1 [ideal_pair $frequency [capacitance_for -10.0 $frequency]]
    }
    format %.3f [dict get [pair_sp::figures $rows 50.0] pair_s11_db]
} -result -22.000

test pair-figures-capacitance {the capacitance of a side comes back from Sdd11} -body {
    set rows [ideal_sweep {constant 183e-15}]
    format %.2f [dict get [pair_sp::figures $rows 50.0] pair_cin_ff]
} -result 183.00

test pair-figures-imbalance-just-past {a 1.01 percent larger N transadmittance reads just past the 1 percent row} -body {
    set result [pair_sp::figures [ideal_sweep {constant 150e-15} 0.04 0.0404040] 50.0]
    format %.4f [dict get $result pair_imbalance_pct]
} -result 1.0049

test pair-figures-imbalance-just-inside {a 0.99 percent larger P transadmittance stays inside} -body {
    set result [pair_sp::figures [ideal_sweep {constant 150e-15} 0.0403960 0.04] 50.0]
    format %.4f [dict get $result pair_imbalance_pct]
} -result 0.9851

test pair-figures-imbalance-both-orders {the imbalance is the same whichever side is larger} -body {
    set first [dict get [pair_sp::figures [ideal_sweep {constant 150e-15} 0.04 0.041] 50.0] pair_imbalance_pct]
    set second [dict get [pair_sp::figures [ideal_sweep {constant 150e-15} 0.041 0.04] 50.0] pair_imbalance_pct]
    list [format %.4f $first] [format %.4f $second]
} -result {2.4691 2.4691}

test pair-figures-refusals {no transadmittance, and a sweep without the 3.5 GHz point, each fail} -body {
    set rows [ideal_sweep {constant 150e-15} 0.0 0.0]
    set short [lrange [ideal_sweep {constant 150e-15}] 0 end-6]
    list [error_of {pair_sp::figures $rows 50.0}] [error_of {pair_sp::figures $short 50.0}]
} -result {{pair_sp: the transadmittance at 2.4 GHz is zero} {multiport: the sweep has no point at 3.5 GHz}}

puts "pair_sp.test: the sweep that wrdata writes"

test pair-read-data {a sweep of two points reads back, and a missing, garbled or short sweep fails} -body {
    set rows [multiport::read_sweep [file join $folder two_points.data] 4]
    list [llength $rows] [lindex $rows 1 0] [complex::format [multiport::entry [lindex $rows 1 1] 4 2] 3] \
        {*}[lmap name {no_such.data garbled.data short_row.data empty.data} {
            regsub {^.*/} [error_of {multiport::read_sweep [file join $folder $name] 4}] {}
        }]
} -result {2 6.000000000e+08 0.31-0.32j no_such.data {garbled.data line 3 has '0.5y', which is not a finite number} {short_row.data line 4 has 31 numbers, and a row of 16 S-parameters has 33} {empty.data holds no sweep}}

puts "pair_sp.test: the bench in ngspice"

test pair-bench-capacitor-hand {the bench on 183 fF across each side gives -20.0 dB and 183 fF at 3.5 GHz, against the hand formula} -body {
    set header [write_header [file join $work header.spice] pair_sp.test]
    set result [pair_sp::run $header [file join $folder capacitor_pair.spice] [file join $work capacitor] 3.3]
    list [format %.1f [dict get $result pair_s11_db]] [format %.1f [dict get $result pair_cin_ff]] \
        [format %.4f [dict get $result pair_imbalance_pct]]
} -result {-20.0 183.0 0.0000}

test pair-bench-schematic-recompute {on the pair's schematic, Sdd11 recomputed from pair_cin_ff agrees with pair_s11_db within 0.3 dB} -body {
    set header [write_header [file join $work header.spice] pair_sp.test]
    set netlist [file join $root build netlist cascode_pair.spice]
    set result [pair_sp::run $header $netlist [file join $work schematic] 3.3]
    set recomputed [pair_sp::reflection_db [expr {[dict get $result pair_cin_ff] * 1e-15}] 3.5e9 50.0 50.0]
    set difference [expr {abs($recomputed - [dict get $result pair_s11_db])}]
    puts "pair_sp.test: pair_s11_db [format %.3f [dict get $result pair_s11_db]] dB, from pair_cin_ff [format %.3f $recomputed] dB"
    expr {$difference <= 0.3}
} -result 1

test pair-bench-unset {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set message [error_of {pair_sp::main}]
    array set ::env $saved
    set message
} -result {pair_sp: SIGNOFF_HEADER is unset; run the bench through signoff run or signoff sim}

cleanupTests
