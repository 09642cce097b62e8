# Common-mode kick bench tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass
source [file join $root benches cm_kick.tcl]

set work [file join $root build tests cm_kick]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1.0)}]
set real_netlist [file join $root build netlist driver_2g4.spice]

# Stand-in ringing: 1 GHz, kicked at 1 ns, 400 points a period
set standin_hz 1e9
set standin_kick 1e-9
set standin_points 400
set standin_stop [expr {$standin_kick + 20.0 / $standin_hz}]

# Give a damped sine of a Q at a time, zero before the kick
proc ringing {time amplitude quality} {
    set since [expr {$time - $::standin_kick}]
    if {$since < 0.0} {
        return 0.0
    }
    return [expr {$amplitude * exp(-$::pi * $::standin_hz * $since / $quality) * sin(2.0 * $::pi * $::standin_hz * $since)}]
}

# Write a stand-in waveform as the kick deck's wrdata writes it
# The output rings at one Q on a settled level, and the rail at another Q
# over an optional slow decay, so a swapped column shows.
proc write_standin {name output_q rail_q {settled 0.25} {drift 0.0}} {
    set path [file join $::work $name]
    set handle [open $path w]
    set count [expr {int(round($::standin_stop * $::standin_hz * $::standin_points))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index / ($::standin_hz * $::standin_points)}]
        set output [expr {$settled + [ringing $time 5e-3 $output_q]}]
        set rail [ringing $time 2e-4 $rail_q]
        if {$time >= $::standin_kick} {
            set rail [expr {$rail + $drift * exp(-($time - $::standin_kick) / 5e-9)}]
        }
        puts $handle [format "%.12e %.12e %.12e" $time $output $rail]
    }
    close $handle
    return $path
}

# Write a text file into the work folder
proc write_text {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Reduce a stand-in's output to its decay ratio
proc standin_ratio {path} {
    set wave [cm_kick::read_wave $path]
    return [cm_kick::decay_ratio [dict get $wave time] [dict get $wave output] $::standin_kick $::standin_stop \
        [expr {1.0 / $::standin_hz}]]
}

# Give the Q at which the last period holds a ratio of the peak
# Crests one period apart fall by exp(pi / Q), and the last period's
# largest crest lies 19 periods after the first.
proc quality_for {ratio} {
    return [expr {19.0 * $::pi / log(1.0 / $ratio)}]
}

# Make a sweep of curves in dB on the bench's grid
# Each peak is {frequency height width}, a bump in dB on a log axis over
# a flat floor.
proc synthetic_curve {peaks {floor -10.0} {slope 0.0}} {
    set frequencies {}
    set levels {}
    for {set index 0} {$index <= 348} {incr index} {
        set frequency [expr {1e7 * pow(10.0, $index / 100.0)}]
        set level [expr {$floor + $slope * log10($frequency / 1e7)}]
        foreach peak $peaks {
            lassign $peak centre height width
            set level [expr {$level + $height * exp(-0.5 * (log10($frequency / $centre) / $width) ** 2)}]
        }
        lappend frequencies $frequency
        lappend levels $level
    }
    return [list $frequencies $levels]
}

# Run the bench as signoff would, and return its exit status and output
proc run_bench {netlist name args} {
    set saved [array get ::env SIGNOFF_*]
    foreach variable [array names ::env SIGNOFF_*] {
        unset ::env($variable)
    }
    array set ::env [list SIGNOFF_HEADER [write_header [file join $::work header.spice] cm_kick.test] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $::work $name] SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27]
    set result [run_command [info nameofexecutable] [file join $::root benches cm_kick.tcl] {*}$args]
    foreach variable [array names ::env SIGNOFF_*] {
        unset ::env($variable)
    }
    array set ::env $saved
    return $result
}

# Take the values of the figure lines from a bench's output
proc figure_values {output} {
    return [lmap {line value} [regexp -all -inline -line {^cm_decay_ratio = (\S+)$} $output] {set value}]
}

# Take the fitted Q of the rail from a bench's output, empty when none
proc fitted_quality {output} {
    if {[regexp -line {^cm_kick: the rail voltage rings at \S+ GHz with a Q of (\S+),} $output -> quality]} {
        return $quality
    }
    return ""
}

# Take the slowest mode in GHz from a bench's output
proc slowest_ghz {output} {
    if {[regexp -line {^cm_kick: slowest mode at (\S+) GHz} $output -> frequency]} {
        return $frequency
    }
    return ""
}

# Print a bench's progress lines and figure as this file's own
proc show_progress {label output} {
    foreach line [split $output \n] {
        if {[string match "cm_kick: *" $line]} {
            puts "cm_kick.test: $label: [string range $line [string length "cm_kick: "] end]"
        } elseif {[string match "cm_decay_ratio *" $line]} {
            puts "cm_kick.test: $label: $line"
        }
    }
}

# Copy the block with its supply decoupling as a plain cmim
# XRDD goes, and XCDP1 to XCDP12 move from its far end to VCC, so the same
# total capacitance sits directly across the rails.
proc plain_copy {source target} {
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set dropped 0
    set moved 0
    set kept {}
    foreach line $lines {
        if {[regexp {^XRDD VCC decouple VSS rppd } $line]} {
            incr dropped
            continue
        }
        if {[regsub {^(XCDP\d+) decouple VSS cap_cmim } $line {\1 VCC VSS cap_cmim } line]} {
            incr moved
        }
        lappend kept $line
    }
    if {$dropped != 1 || $moved != 12 || [lsearch -regexp $kept {\mdecouple\M}] >= 0} {
        error "the netlist $source has $dropped XRDD and $moved XCDP on net decouple, where the plain copy expects 1 and 12 and no other use of the net"
    }
    set handle [open $target w]
    puts -nonewline $handle [join $kept \n]
    close $handle
    return $target
}

puts "cm_kick.test: the decay ratio of a stand-in damped sine"

test cm-kick-ratio-at-limit {a stand-in of Q 25.92 reads 0.1 within 1e-4, with the settled level taken out} -body {
    set result [standin_ratio [write_standin at_limit.data [quality_for 0.1] 8.0]]
    puts [format "cm_kick.test: Q %.4f reads %.7f, peak %.6f mV, settled %.6f V" [quality_for 0.1] \
        [dict get $result ratio] [expr {[dict get $result peak] * 1e3}] [dict get $result settled]]
    list [expr {abs([dict get $result ratio] / 0.1 - 1.0) < 1e-4}] [format %.6f [dict get $result settled]]
} -result {1 0.250000}

test cm-kick-ratio-just-past {a stand-in whose last period holds 0.1005 of its peak reads past the 0.1 row} -body {
    set result [standin_ratio [write_standin just_past.data [quality_for 0.1005] 8.0]]
    puts [format "cm_kick.test: just past reads %.7f" [dict get $result ratio]]
    list [format %.6f [dict get $result ratio]] [expr {[dict get $result ratio] > 0.1}]
} -result {0.100500 1}

test cm-kick-ratio-just-inside {a stand-in whose last period holds 0.0995 of its peak stays inside the row} -body {
    set result [standin_ratio [write_standin just_inside.data [quality_for 0.0995] 8.0]]
    puts [format "cm_kick.test: just inside reads %.7f" [dict get $result ratio]]
    list [format %.6f [dict get $result ratio]] [expr {[dict get $result ratio] > 0.1}]
} -result {0.099500 0}

test cm-kick-ratio-window-edges {a window of 19 periods in place of 20 moves the figure by one crest of Q 25.92, so a shifted edge shows} -body {
    set wave [cm_kick::read_wave [file join $work at_limit.data]]
    set period [expr {1.0 / $standin_hz}]
    set ratios {}
    foreach periods {19 20} {
        set stop [expr {$standin_kick + $periods * $period}]
        lappend ratios [dict get [cm_kick::decay_ratio [dict get $wave time] [dict get $wave output] $standin_kick $stop $period] ratio]
    }
    puts [format "cm_kick.test: 19 periods read %.6f, 20 periods %.6f" {*}$ratios]
    list [format %.4f [expr {[lindex $ratios 0] / [lindex $ratios 1]}]] [format %.4f [expr {exp($pi / [quality_for 0.1])}]]
} -result {1.1288 1.1288}

test cm-kick-ratio-slow-tail {a slow tail of 2 percent of the peak left in the last period reads 0.02 by itself} -body {
    set path [file join $work tail.data]
    set handle [open $path w]
    set count [expr {int(round($standin_stop * $standin_hz * $standin_points))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index / ($standin_hz * $standin_points)}]
        set value [expr {$time < $standin_kick ? 0.0 : -5e-3 * exp(-($time - $standin_kick) / (19e-9 / log(50.0)))}]
        puts $handle [format "%.12e %.12e 0" $time $value]
    }
    close $handle
    set result [standin_ratio $path]
    puts [format "cm_kick.test: a tail alone reads %.6f" [dict get $result ratio]]
    format %.4f [dict get $result ratio]
} -result {0.0200}

puts "cm_kick.test: the Q fit of a stand-in"

test cm-kick-quality-standin {the rail of Q 8 fits 8.00 at 1.000 GHz, and the output's column is not taken} -body {
    set wave [cm_kick::read_wave [file join $work at_limit.data]]
    set fit [cm_kick::fit_quality [dict get $wave time] [dict get $wave rail] [expr {$standin_kick + 0.3e-9}]]
    puts [format "cm_kick.test: the rail of Q 8 fits %.4f at %.4f GHz over %d swings" [dict get $fit quality] \
        [expr {[dict get $fit frequency] / 1e9}] [dict get $fit swings]]
    list [format %.2f [dict get $fit quality]] [format %.3f [expr {[dict get $fit frequency] / 1e9}]] [expr {[dict get $fit swings] > 10}]
} -result {8.00 1.000 1}

test cm-kick-quality-drift {a slow decay as large as the ringing under it leaves the fitted Q of 8 within 2 percent} -body {
    set wave [cm_kick::read_wave [write_standin drift.data 25.0 8.0 0.25 2e-4]]
    set fit [cm_kick::fit_quality [dict get $wave time] [dict get $wave rail] [expr {$standin_kick + 0.3e-9}]]
    puts [format "cm_kick.test: Q 8 over a slow decay fits %.4f over %d swings" [dict get $fit quality] [dict get $fit swings]]
    expr {abs([dict get $fit quality] / 8.0 - 1.0) < 0.02}
} -result 1

test cm-kick-quality-successive-peaks {the fit agrees with pi over the log of successive crests of the stand-in} -body {
    set wave [cm_kick::read_wave [file join $work at_limit.data]]
    set found [cm_kick::extrema [dict get $wave time] [dict get $wave rail] [expr {$standin_kick + 0.3e-9}] 1e-9]
    set crests [lmap extremum $found {expr {[lindex $extremum 1] > 0.0 ? [lindex $extremum 1] : [continue]}}]
    set by_hand [expr {$pi / log([lindex $crests 0] / [lindex $crests 1])}]
    puts [format "cm_kick.test: successive crests give Q %.4f" $by_hand]
    format %.2f $by_hand
} -result 8.00

test cm-kick-quality-no-ringing {a rail that decays without a swing, or stays flat, fits no Q} -body {
    set path [file join $work overdamped.data]
    set handle [open $path w]
    set count [expr {int(round($standin_stop * $standin_hz * $standin_points))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index / ($standin_hz * $standin_points)}]
        set rail [expr {$time < $standin_kick ? 0.0 : 2e-4 * ($time - $standin_kick) / 1e-9 * exp(-($time - $standin_kick) / 1e-9)}]
        puts $handle [format "%.12e %.12e %.12e" $time [expr {0.25 + $rail}] $rail]
    }
    close $handle
    set wave [cm_kick::read_wave $path]
    set flat [lmap value [dict get $wave rail] {expr {0.0}}]
    list [error_of {cm_kick::fit_quality [dict get $wave time] [dict get $wave rail] $standin_kick}] \
        [error_of {cm_kick::fit_quality [dict get $wave time] $flat $standin_kick}]
} -result {{cm_kick: the waveform has 0 swings after the kick, fewer than 2, so it shows no ringing to fit a Q to} {cm_kick: the waveform has 0 swings after the kick, fewer than 2, so it shows no ringing to fit a Q to}}

puts "cm_kick.test: waveforms that must fail"

test cm-kick-wave-missing {a missing waveform file fails} -body {
    cm_kick::read_wave [file join $work no_such.data]
} -returnCodes error -result "cm_kick: no waveform [file join $work no_such.data]"

test cm-kick-wave-garbled {a letter in a number, a short line, a time that falls and an empty file each fail} -body {
    set good [format "%.12e %.12e %.12e\n" 0.0 0.25 0.0]
    set messages {}
    foreach {name text} [list letter.data "${good}1.0e-12 0.25O 0.0\n" \
            short.data "${good}1.0e-12 0.25\n" \
            falling.data "${good}1.0e-12 0.25 0.0\n0.5e-12 0.25 0.0\n" \
            empty.data ""] {
        lappend messages [string map [list $work/ {}] [error_of {cm_kick::read_wave [write_text $name $text]}]]
    }
    set messages
} -result {{cm_kick: letter.data line 2 has '0.25O', which is not a finite number} {cm_kick: short.data line 2 has 2 numbers, and a point has 3} {cm_kick: falling.data line 3 does not rise in time} {cm_kick: empty.data holds no waveform}}

test cm-kick-wave-nan {a nan in the rail fails} -body {
    string map [list $work/ {}] [error_of {cm_kick::read_wave [write_text nan.data "0.0 0.25 0.0\n1e-12 0.25 nan\n"]}]
} -result {cm_kick: nan.data line 2 has 'nan', which is not a finite number}

test cm-kick-wave-short {a waveform that ends a period before the window's end fails} -body {
    set wave [cm_kick::read_wave [file join $work at_limit.data]]
    cm_kick::decay_ratio [dict get $wave time] [dict get $wave output] $standin_kick [expr {$standin_stop + 1e-9}] 1e-9
} -returnCodes error -result {cm_kick: the waveform ends at 2.1e-08 s, short of the window's end at 2.2e-08 s}

test cm-kick-wave-no-response {an output that the kick leaves flat fails, never reads zero} -body {
    set path [file join $work flat.data]
    set handle [open $path w]
    for {set index 0} {$index <= 8400} {incr index} {
        puts $handle [format "%.12e %.12e 0" [expr {$index * 2.5e-12}] 1.8]
    }
    close $handle
    set wave [cm_kick::read_wave $path]
    set message [error_of {cm_kick::decay_ratio [dict get $wave time] [dict get $wave output] $standin_kick $standin_stop 1e-9}]
    string match {cm_kick: the kick moves the output by * V at most, below 1e-06 V, so the run holds no response to judge} $message
} -result 1

test cm-kick-wave-drift {an output that drifts before the kick fails} -body {
    set path [file join $work drift_before.data]
    set handle [open $path w]
    set count [expr {int(round($standin_stop * $standin_hz * $standin_points))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index / ($standin_hz * $standin_points)}]
        set output [expr {0.25 + [ringing $time 5e-3 [quality_for 0.1]] + ($time < $standin_kick ? 1e-4 * $time / $standin_kick : 1e-4)}]
        puts $handle [format "%.12e %.12e 0" $time $output]
    }
    close $handle
    set message [error_of {standin_ratio $path}]
    string match {cm_kick: the output drifts by * V before the kick, more than 0.001 of its * V peak, so the bias had not settled} $message
} -result 1

puts "cm_kick.test: the slowest mode"

test cm-kick-mode-lowest {the lowest prominent peak of three curves sets the mode, refined to its centre} -body {
    set curves [list |Scc21| [synthetic_curve {{3.8e9 1.0 0.05}}] |Scc11| [synthetic_curve {{13.6e9 6.0 0.1}}] \
        "the supply impedance" [synthetic_curve {{0.82e9 20.0 0.2}} -14.0]]
    set mode [cm_kick::slowest_mode $curves]
    puts [format "cm_kick.test: the mode is at %.5f GHz on %s, %.2f dB above its ground" [expr {[dict get $mode frequency] / 1e9}] \
        [dict get $mode curve] [dict get $mode prominence]]
    list [dict get $mode curve] [expr {abs([dict get $mode frequency] / 0.82e9 - 1.0) < 1e-3}] \
        [lmap {name frequency} [dict get $mode firsts] {format "%s %.3f" $name [expr {$frequency / 1e9}]}]
} -result {{the supply impedance} 1 {{|Scc21| 3.800} {|Scc11| 13.600} {the supply impedance 0.820}}}

test cm-kick-mode-small-bump {a bump of 0.3 dB below a real peak is ripple, and the real peak sets the mode} -body {
    set curves [list |Scc21| [synthetic_curve {{0.1e9 0.3 0.03} {2.0e9 3.0 0.1}}]]
    set mode [cm_kick::slowest_mode $curves]
    format %.3f [expr {[dict get $mode frequency] / 1e9}]
} -result 2.000

test cm-kick-mode-on-a-slope {a peak on a rising curve counts by its drop to the next point up, not by the sweep's start} -body {
    set curves [list |Scc21| [synthetic_curve {{0.5e9 2.0 0.05}} -20.0 2.0]]
    set mode [cm_kick::slowest_mode $curves]
    list [format %.2f [expr {[dict get $mode frequency] / 1e9}]] [expr {[dict get $mode prominence] < 2.0}]
} -result {0.50 1}

test cm-kick-mode-none {flat curves, a falling curve and ripple alone find no mode and fail} -body {
    set curves [list |Scc21| [synthetic_curve {} -10.0 -1.0] |Scc11| [synthetic_curve {{1e9 0.3 0.05}}] \
        "the supply impedance" [synthetic_curve {}]]
    cm_kick::slowest_mode $curves
} -returnCodes error -result {cm_kick: no peak of |Scc21|, |Scc11| or the supply impedance stands 0.5 dB above its ground, so no mode sets the window}

test cm-kick-mode-files {a missing sweep, a garbled impedance line and a zero impedance each fail} -body {
    set sweep [file join $work sweep.data]
    set handle [open $sweep w]
    foreach frequency {1e9 2e9 3e9} {
        puts $handle "$frequency [lrepeat 32 0.1]"
    }
    close $handle
    list [error_of {cm_kick::read_modes [file join $work no_sweep.data] [file join $work no_supply.data]}] \
        [string map [list $work/ {}] [error_of {cm_kick::read_modes $sweep [write_text garbled_supply.data "1e9 1.0\n2e9 l.0\n3e9 1.0\n"]}]] \
        [error_of {cm_kick::read_modes $sweep [write_text zero_supply.data "1e9 1.0\n2e9 0.0\n3e9 1.0\n"]}]
} -result [list "multiport: can't read the sweep [file join $work no_sweep.data]" \
    {cm_kick: garbled_supply.data line 2 has 'l.0', which is not a finite number} \
    {cm_kick: the supply impedance is zero at 2 GHz, so it has no level in dB}]

puts "cm_kick.test: the decks"

test cm-kick-deck-kick {the kick deck has a bond wire in each rail, TRIM on the chip's VSS, terminations at the pins' bias and no uic} -body {
    set biases [dict create bias_inp 1.346230172723 bias_inn 1.346230172723 bias_outp 1.803889188948 bias_outn 1.803889188948]
    set lines [split [cm_kick::kick_deck /models/header.spice /netlist/driver_2g4.spice 3.3 9 $biases 25e-9 12.5e-12] \n]
    set wanted {}
    foreach pattern {{^Lvcc supply vcc_wire 1e-9$} {^Rvcc vcc_wire vcc_chip 0.1$} {^Lvss vss_chip vss_wire 1e-9$}
            {^Rvss vss_wire 0 0.1$} {^Vtrim0 trim0 vss_chip 3.3$} {^Vtrim3 trim3 vss_chip 3.3$} {^Vtrim1 trim1 vss_chip 0$}
            {^Rterm_inp inp term_inp 50$} {^Vterm_inn term_inn 0 1.34623017272$} {^Vterm_outp term_outp 0 1.80388918895$}
            {^Ikickp 0 inp pulse\(0 0.0003 1e-09 5e-11 5e-11 2e-10 1\)$} {^Ikickn 0 inn pulse\(0 0.0003 1e-09 5e-11 5e-11 2e-10 1\)$}
            {^X1 vcc_chip vss_chip inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4$}
            {^set num_threads=1$} {^tran 1.25e-11 2.5e-08 0 1.25e-11$}} {
        lappend wanted [llength [lsearch -all -regexp $lines $pattern]]
    }
    list $wanted [llength [lsearch -all -regexp $lines {uic|Cblock}]]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} 0}

test cm-kick-deck-modes {the modes deck has the ports behind DC blocks, a log sweep and the test current alone in its ac run} -body {
    set lines [split [cm_kick::modes_deck /models/header.spice /netlist/driver_2g4.spice 3.3 8] \n]
    set wanted {}
    foreach pattern {{^Lvss vss_chip vss_wire 1e-9$} {^Vtrim3 trim3 vss_chip 3.3$} {^Cblock4 outn port4 1e-6$}
            {^Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50$} {^Itest vss_chip vcc_chip dc 0 ac 0$}
            {^sp dec 100 1e\+07 3e\+10 0$} {^alter @itest\[acmag\]=1$} {^alter @vport4\[acmag\]=0$} {^ac dec 100 1e\+07 3e\+10$}} {
        lappend wanted [llength [lsearch -all -regexp $lines $pattern]]
    }
    list $wanted [expr {[lsearch -regexp $lines {^alter @vport4}] < [lsearch -regexp $lines {^ac dec}]}]
} -result {{1 1 1 1 1 1 1 1 1} 1}

puts "cm_kick.test: the trim code"

test cm-kick-code-usage {the bench chooses its code through the shared trim module and keeps its own usage message} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env [list SIGNOFF_HEADER header.spice SIGNOFF_NETLIST driver.spice SIGNOFF_DIR [file join $work usage] \
        SIGNOFF_VDD 3.3]
} -body {
    set messages [list [error_of {cm_kick::main {--cod 5}}]]
    set ::env(SIGNOFF_CODE) 16
    lappend messages [error_of {cm_kick::main {}}]
    set ::env(SIGNOFF_CODE) 11
    lappend messages [cm_kick::held_code {--code 4}]
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -result {{cm_kick: usage: tclsh benches/cm_kick.tcl ?--code N?} {trim: the code '16' from SIGNOFF_CODE is not an integer from 0 to 15} {11 SIGNOFF_CODE}}

test cm-kick-bench-unset {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set message [error_of {cm_kick::main {}}]
    array set ::env $saved
    set message
} -result {cm_kick: SIGNOFF_HEADER is unset; run the bench through signoff run or signoff sim}

puts "cm_kick.test: the bench on the schematic at tt, 27 C"

test cm-kick-bench-failures {a missing netlist, a netlist without the block, a garbled block and a garbled code each exit non-zero and print no figure} -body {
    set outcomes {}
    foreach {netlist name arguments} [list [file join $work no_such.spice] missing {--code 8} \
            [file join $cases garbled_netlist.spice] no_block {--code 8} \
            [file join $cases startup driver_2g4_garbled.spice] garbled {--code 8} \
            $real_netlist garbled_code {--code 8x}] {
        lassign [run_bench $netlist $name {*}$arguments] status output
        puts "cm_kick.test: $name: [lindex [split $output \n] end]"
        lappend outcomes [expr {$status != 0}] [llength [figure_values $output]]
    }
    set outcomes
} -result {1 0 1 0 1 0 1 0}

# Run the bench on the block as drawn and on its plain-cmim copy
# A missing netlist fails by result, naming what to run.
set block_output ""
set plain_output ""
if {[file isfile $real_netlist]} {
    puts "cm_kick.test: the block as drawn"
    lassign [run_bench $real_netlist block] block_status block_output
    show_progress block $block_output
    puts "cm_kick.test: the plain-cmim copy"
    if {[catch {plain_copy $real_netlist [file join $work driver_2g4_plain_cmim.spice]} plain_netlist]} {
        set plain_status 1
        set plain_output "cm_kick.test: no plain-cmim copy, since $plain_netlist"
        puts $plain_output
    } else {
        lassign [run_bench $plain_netlist plain] plain_status plain_output
        show_progress plain $plain_output
    }
}

test cm-kick-bench-block {the block as drawn prints exactly one cm_decay_ratio, inside 0.1, from decks beside the kit's .spiceinit} -body {
    if {$block_output eq ""} {
        return "no netlist build/netlist/driver_2g4.spice, run make netlist"
    }
    set values [figure_values $block_output]
    list $block_status [llength $values] [expr {[llength $values] == 1 && [lindex $values 0] < 0.1}] \
        [file isfile [file join $work block .spiceinit]] [file isfile [file join $work block cm_kick.sp]]
} -result {0 1 1 1 1}

test cm-kick-bench-plain {the plain-cmim copy prints one figure, a slower mode than the block's and a fitted Q above the block's} -body {
    if {$plain_output eq ""} {
        return "no netlist build/netlist/driver_2g4.spice, run make netlist"
    }

    # Take the block's Q as 0.6 when its rail shows no second swing
    # A mode of Q above about 0.6 swings back by more than 1 percent of
    # its first swing, which the fit keeps.
    set block_q [fitted_quality $block_output]
    if {$block_q eq ""} {
        set block_q 0.6
        puts "cm_kick.test: the block's rail shows no ringing, so its Q counts as 0.6"
    }
    set plain_q [fitted_quality $plain_output]
    puts "cm_kick.test: fitted Q of the rail, plain cmim $plain_q against the block's $block_q"
    puts "cm_kick.test: slowest mode, plain cmim [slowest_ghz $plain_output] GHz against the block's [slowest_ghz $block_output] GHz"
    list $plain_status [llength [figure_values $plain_output]] \
        [expr {[slowest_ghz $plain_output] < [slowest_ghz $block_output]}] \
        [expr {$plain_q ne "" && $plain_q > $block_q}]
} -result {0 1 1 1}

test cm-kick-bench-ranks-plain {the plain-cmim copy, which rings longer, reads a larger cm_decay_ratio than the block} -body {
    if {$plain_output eq ""} {
        return "no netlist build/netlist/driver_2g4.spice, run make netlist"
    }
    set block_ratio [lindex [figure_values $block_output] 0]
    set plain_ratio [lindex [figure_values $plain_output] 0]
    puts "cm_kick.test: cm_decay_ratio, plain cmim $plain_ratio against the block's $block_ratio"
    expr {$plain_ratio > $block_ratio}
} -result 1

cleanupTests
