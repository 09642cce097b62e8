# Supply impedance study tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches supply_impedance.tcl]
set netlist [file join $root build netlist driver_2g4.spice]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]

# Sweep a parallel RLC on a log grid
proc rlc_rows {resistance henry farad {from 1e8} {to 1e11} {per_decade 400}} {
    set rows {}
    set count [expr {int(round(log10($to / $from) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$from * 10.0 ** (double($index) / $per_decade)}]
        set omega [expr {2.0 * acos(-1.0) * $frequency}]
        set susceptance [expr {$omega * $farad - 1.0 / ($omega * $henry)}]
        set magnitude [expr {1.0 / sqrt(1.0 / ($resistance * $resistance) + $susceptance * $susceptance)}]
        lappend rows [list $frequency $magnitude]
    }
    return $rows
}

# Add two sweeps point by point, as two resonances in series
proc summed_rows {first second} {
    lmap a $first b $second {list [lindex $a 0] [expr {[lindex $a 1] + [lindex $b 1]}]}
}

puts "supply_impedance.test: resonance of a parallel RLC against its formulas"

# A parallel RLC has Q = R sqrt(C / L) and its peak R at 1 / (2 pi sqrt(LC))
test supply-rlc-by-hand {peak, frequency and Q of a parallel RLC} -body {
    set result [::supply_study::resonance [rlc_rows 10.0 1e-9 10e-12]]
    set quality [expr {10.0 * sqrt(10e-12 / 1e-9)}]
    set frequency [expr {1.0 / (2.0 * acos(-1.0) * sqrt(1e-9 * 10e-12))}]
    list [expr {abs([dict get $result quality] / $quality - 1.0) < 0.005}] \
        [expr {abs([dict get $result f_peak_hz] / $frequency - 1.0) < 0.003}] \
        [expr {abs([dict get $result z_peak_ohm] / 10.0 - 1.0) < 0.001}]
} -result {1 1 1}

test supply-rlc-factor-of-two {a Q twice as high is read as twice as high} -body {
    set low [dict get [::supply_study::resonance [rlc_rows 10.0 1e-9 10e-12]] quality]
    set high [dict get [::supply_study::resonance [rlc_rows 20.0 1e-9 10e-12]] quality]
    expr {abs($high / $low - 2.0) < 0.01}
} -result 1

puts "supply_impedance.test: the greater of two peaks, in both orders"

test supply-greater-peak-above {a greater peak at the higher frequency wins} -body {
    set rows [summed_rows [rlc_rows 5.0 1e-9 100e-12] [rlc_rows 20.0 1e-9 1e-12]]
    expr {[dict get [::supply_study::resonance $rows] f_peak_hz] > 3e9}
} -result 1

test supply-greater-peak-below {a greater peak at the lower frequency wins} -body {
    set rows [summed_rows [rlc_rows 20.0 1e-9 100e-12] [rlc_rows 5.0 1e-9 1e-12]]
    expr {[dict get [::supply_study::resonance $rows] f_peak_hz] < 1e9}
} -result 1

puts "supply_impedance.test: a sweep that cuts the peak off"

test supply-band-cut-low {a sweep that starts inside the band fails} -body {
    ::supply_study::resonance [rlc_rows 10.0 1e-9 10e-12 1.5e9 1e11]
} -returnCodes error -match glob -result "*before the low half-power edge*"

test supply-band-cut-high {a sweep that ends inside the band fails} -body {
    ::supply_study::resonance [rlc_rows 10.0 1e-9 10e-12 1e8 1.7e9]
} -returnCodes error -match glob -result "*before the high half-power edge*"

test supply-missing-netlist {a missing netlist fails} -body {
    ::supply_study::main [file join $root build tests no_such_netlist.spice] [file join $root build tests supply_missing]
} -returnCodes error -match glob -result "no netlist*"

cleanupTests
