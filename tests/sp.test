# driver_2g4 sp bench tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass
source [file join $root benches sp.tcl]

set folder [file join $cases sp]
set work [file join $root build tests sp]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1.0)}]
set real_netlist [file join $root build netlist driver_2g4.spice]

# Make a 2x2 matrix of rows from four numbers, real or complex
proc two_port {s11 s12 s21 s22} {
    set entries [lmap value [list $s11 $s12 $s21 $s22] {
        expr {[llength $value] == 2 ? $value : [complex::make $value]}
    }]
    return [list [lrange $entries 0 1] [lrange $entries 2 3]]
}

# Build single-ended S from a differential-mode and a common-mode two-port
# With no mode conversion, S_pp = S_nn = (Sdd + Scc) / 2 and
# S_pn = S_np = (Scc - Sdd) / 2 for each pair of port pairs.
proc mixed_s {sdd scc} {
    set s {}
    foreach row {0 0 1 1} row_side {p n p n} {
        set entries {}
        foreach column {0 0 1 1} column_side {p n p n} {
            set d [lindex $sdd $row $column]
            set c [lindex $scc $row $column]
            if {$row_side eq $column_side} {
                lappend entries [complex::scale [complex::add $c $d] 0.5]
            } else {
                lappend entries [complex::scale [complex::sub $c $d] 0.5]
            }
        }
        lappend s $entries
    }
    return $s
}

# Give the two-ports of a well-behaved block
# Sdd: -26 dB match, 16 dB gain, -60 dB reverse. Scc: -20 dB match,
# -6 dB gain, -60 dB reverse.
proc good_sdd {} {
    return [two_port 0.05 0.001 [expr {pow(10.0, 16.0 / 20.0)}] 0.05]
}

proc good_scc {} {
    return [two_port 0.1 0.001 0.5 0.1]
}

# Give a two-port with a chosen Rollett k
# With s11 = s22 = r and s12 s21 = p, both real,
# k = (1 - 2 r^2 + (r^2 - p)^2) / (2 p), so r^2 = p + 1 - sqrt(2 p (1 + k)).
proc with_k {s21 p k} {
    set r [expr {sqrt($p + 1.0 - sqrt(2.0 * $p * (1.0 + $k)))}]
    return [two_port $r [expr {$p / $s21}] $s21 $r]
}

# Give a two-port with a chosen Edwards-Sinsky mu
# With s11 = s22 = a and s12 s21 = p, both real,
# mu = (1 - a^2) / (a (1 - a^2 + p) + p), so p = (1 - a) (1 - mu a) / mu.
proc with_mu {s21 a mu} {
    set p [expr {(1.0 - $a) * (1.0 - $mu * $a) / $mu}]
    return [two_port $a [expr {$p / $s21}] $s21 $a]
}

# Give a two-port with a chosen Sdd11 in dB and the good gain
proc with_s11 {db} {
    set r [expr {pow(10.0, $db / 20.0)}]
    return [two_port $r 0.001 [expr {pow(10.0, 16.0 / 20.0)}] 0.05]
}

# Give a two-port with a chosen gain in dB and the good match
proc with_gain {db} {
    return [two_port 0.05 0.001 [expr {pow(10.0, $db / 20.0)}] 0.05]
}

# Build a sweep from 0.1 to 30 GHz on a coarse grid
# Each change is {GHz mode two-port}, mode dd or cc.
set grid_ghz {0.1 1.0 1.4 1.5 2.0 2.4 3.0 3.5 3.6 5.0 10.0 20.0 30.0}
proc synthetic_sweep {{changes {}} {grid ""}} {
    if {$grid eq ""} {
        set grid $::grid_ghz
    }
    set rows {}
    foreach ghz $grid {
        set sdd [good_sdd]
        set scc [good_scc]
        foreach {at mode matrix} $changes {
            if {abs($at - $ghz) < 1e-9} {
                set s$mode $matrix
            }
        }
        lappend rows [list [expr {$ghz * 1e9}] [mixed_s $sdd $scc]]
    }
    return $rows
}

# Format the figures of a synthetic sweep
proc figure_of {name changes} {
    format %.4f [dict get [sp::figures [synthetic_sweep $changes]] $name]
}

# Build an operating point of devices with collector, base and emitter volts
proc point {supply args} {
    set devices {}
    set index 0
    foreach voltages $args {
        incr index
        lappend devices [list x1.xq$index [list x1.c$index x1.b$index x1.e$index 0] {*}$voltages]
    }
    return [dict create supply $supply offset 0.00123 devices $devices]
}

# Run the bench on the block's netlist at tt, 27 C once for the file
proc real_run {} {
    if {![info exists ::real_result]} {
        if {![file isfile $::real_netlist]} {
            error "no netlist $::real_netlist; run make netlist"
        }
        set header [write_header [file join $::work header.spice] sp.test]
        set code [trim::sized [file join $::root design driver_2g4 sizes.tcl]]
        set ::real_result [sp::run $header $::real_netlist [file join $::work schematic] 3.3 $code]
    }
    return $::real_result
}

# Run a script with only the given SIGNOFF_ variables set
proc with_signoff {settings script} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    set code [catch {uplevel 1 $script} result]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -code $code $result
}

# Write a deck beside the kit's set-up and run it
proc run_deck {name lines} {
    set deck [ngspice::write_deck [file join $::work $name] $name.sp "[join $lines \n]\n"]
    return [ngspice::run $deck]
}

# Give the testbench lines of the block at a trim code, without ports
proc block_lines {title code} {
    set lines [list $title ".include [file join $::work header.spice]" ".include $::real_netlist" "Vcc vcc 0 3.3"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "Vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? 3.3 : 0}]"
    }
    lappend lines "X1 vcc 0 inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4"
    return $lines
}

puts "sp.test: the common-mode reduction"

test multiport-common-hand {Scc and Sdd of a cross-coupled pair with a capacitor across its inputs match the hand formulas} -body {
    # 50 ohm a side, 100 fF across, 40 mS to its own output and 10 mS to
    # the other, 190 ohm at each output. The capacitor carries no
    # common-mode current, so Scc11 = 0, and
    # Scc21 = -50 (gm + gx) / (1 + 50 go),
    # Sdd21 = -100 (gm - gx) / ((2 + j 100 w C) (1 + 50 go)).
    set w [expr {2.0 * $pi * 2.4e9}]
    set across [complex::make 0.0 [expr {$w * 100e-15}]]
    set side [complex::add [complex::make 0.02] $across]
    set zero [complex::make 0.0]
    set output [complex::make [expr {1.0 / 190.0}]]
    set own [complex::make 0.04]
    set other [complex::make 0.01]
    set y [list [list $side [complex::neg $across] $zero $zero] [list [complex::neg $across] $side $zero $zero] \
        [list $own $other $output $zero] [list $other $own $zero $output]]
    set s [multiport::y_to_s $y 50.0]
    set scc [multiport::common $s {{1 2} {3 4}}]
    set sdd [multiport::differential $s {{1 2} {3 4}}]
    set load [expr {1.0 + 50.0 / 190.0}]
    set cc21 [complex::make [expr {-50.0 * 0.05 / $load}]]
    set dd21 [complex::div [complex::make [expr {-100.0 * 0.03}]] \
        [complex::scale [complex::make 2.0 [expr {100.0 * $w * 100e-15}]] $load]]
    list [expr {[complex::abs [multiport::entry $scc 1 1]] < 1e-12}] \
        [expr {[complex::abs [multiport::entry $sdd 1 1]] > 0.01}] \
        [expr {[complex::abs [complex::sub [multiport::entry $scc 2 1] $cc21]] < 1e-12}] \
        [expr {[complex::abs [complex::sub [multiport::entry $sdd 2 1] $dd21]] < 1e-12}]
} -result {1 1 1 1}

test multiport-common-inverse {the two modes of a network built from Sdd and Scc come back unchanged} -body {
    set sdd [two_port {0.1 0.02} {0.003 -0.001} {-5.0 1.5} {0.2 -0.1}]
    set scc [two_port {0.3 -0.05} {0.01 0.0} {0.4 0.2} {-0.1 0.05}]
    set s [mixed_s $sdd $scc]
    list [expr {[matrix_error [join $sdd] [join [multiport::differential $s {{1 2} {3 4}}]]] < 1e-12}] \
        [expr {[matrix_error [join $scc] [join [multiport::common $s {{1 2} {3 4}}]]] < 1e-12}]
} -result {1 1}

test multiport-common-pairs {a port outside the network and a pair of one port are refused in the common mode} -body {
    set s [mixed_s [good_sdd] [good_scc]]
    list [error_of {multiport::common $s {{1 5} {3 4}}}] [error_of {multiport::common $s {{1 2} {3 3}}}]
} -result {{multiport: port '5' of pair {1 5} is not one of the 4 ports} {multiport: '{3 3}' is not a pair of two ports}}

puts "sp.test: the trim code"

test sp-code-usage {the bench chooses its code through the shared trim module and keeps its own usage message} -body {
    set settings [list SIGNOFF_HEADER header.spice SIGNOFF_NETLIST driver.spice SIGNOFF_DIR [file join $work usage] \
        SIGNOFF_VDD 3.3]
    list [with_signoff $settings {error_of {sp::main {--codes 5}}}] \
        [with_signoff [concat $settings SIGNOFF_CODE 16] {error_of {sp::main {}}}]
} -result {{sp: usage: tclsh benches/sp.tcl ?--code N?} {trim: the code '16' from SIGNOFF_CODE is not an integer from 0 to 15}}

puts "sp.test: the testbench"

test sp-deck-ideal {the deck holds only the supply, the trim sources, DC blocks, ports and the block} -body {
    set devices [sp::devices [file join $folder standin_driver.spice]]
    set text [sp::deck /tmp/header.spice /tmp/netlist.spice 3.3 5 $devices]
    set elements {}
    set body [string range $text 0 [string first .control $text]-1]
    foreach line [lrange [split $body \n] 1 end] {
        if {$line eq "" || [string match {[*.]*} $line]} {
            continue
        }
        lappend elements $line
    }
    join $elements \n
} -result {Vcc vcc 0 3.3
Vtrim0 trim0 0 3.3
Vtrim1 trim1 0 0
Vtrim2 trim2 0 3.3
Vtrim3 trim3 0 0
Cblock1 inp port1 1e-6
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock2 inn port2 1e-6
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
Cblock3 outp port3 1e-6
Vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
Cblock4 outn port4 1e-6
Vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
X1 vcc 0 inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4}

test sp-deck-sweep {the sweep has 300 points of 0.1 GHz from 0.1 to 30 GHz, with 1.5, 2.4 and 3.5 GHz on the grid} -body {
    set devices [sp::devices [file join $folder standin_driver.spice]]
    set text [sp::deck /tmp/header.spice /tmp/netlist.spice 3.3 5 $devices]
    regexp -line {^sp lin (\S+) (\S+) (\S+) 0$} $text -> points start stop
    set step [expr {($stop - $start) / ($points - 1)}]
    set on_grid [lmap ghz {1.5 2.4 3.5} {
        set index [expr {($ghz * 1e9 - $start) / $step}]
        expr {abs($index - round($index)) < 1e-9}
    }]
    list $points [format %.4g $step] {*}$on_grid [regexp -line {^wrdata driver_sp.data S_1_1 .* S_4_4$} $text]
} -result {300 1e+08 1 1 1 1}

puts "sp.test: the netlist hierarchy"

test netlist-two-level {a hand-written two-level netlist gives every npn13G2 with its nodes as ngspice names them} -body {
    set parsed [netlist::read [file join $folder two_level.spice]]
    join [netlist::devices $parsed top_cell npn13G2 4 X1 {vcc 0 in out}] \n
} -result {x1.xqtop {x1.mid in 0 0}
x1.xchild.xq1 {out x1.mid x1.xchild.inner 0}
x1.xchild.xq2 {x1.xchild.inner vbus 0 0}}

test netlist-refusals {a missing file, a garbled instance, a wrong node count, an open subcircuit, an element outside, an include, a loop, no device and no top cell each fail} -body {
    set messages {}
    foreach name {no_such.spice bare_instance.spice three_nodes.spice child_ports.spice no_ends.spice outside.spice include.spice recursive.spice no_device.spice} {
        lappend messages [string map [list $folder/ ""] [error_of {
            netlist::devices [netlist::read [file join $folder $name]] top_cell npn13G2 4 X1 {vcc 0 in out}
        }]]
    }
    lappend messages [string map [list $folder/ ""] [error_of {
        netlist::devices [netlist::read [file join $folder two_level.spice]] driver_2g4 npn13G2 4 X1 {vcc 0 in out}
    }]]
    lappend messages [error_of {
        netlist::devices [netlist::read [file join $folder two_level.spice]] top_cell npn13G2 4 X1 {vcc 0 in}
    }]
    join $messages \n
} -result {netlist: can't read no_such.spice
netlist: bare_instance.spice line 3 is an instance without nodes or a subcircuit: 'xq1'
netlist: three_nodes.spice line 3 gives npn13g2 xq1 3 nodes, and it has 4
netlist: child_ports.spice line 3 gives child_cell xchild 2 nodes, and it has 3 ports
netlist: no_ends.spice opens subcircuit top_cell on line 2 and never ends it
netlist: outside.spice line 5 places xq2 outside every subcircuit
netlist: include.spice line 2 includes another file, which the parse does not follow
netlist: top_cell holds itself through top_cell -> top_cell
netlist: no_device.spice holds no npn13g2 under top_cell
netlist: two_level.spice has no subcircuit driver_2g4
netlist: top_cell has 4 ports (vcc vss in out) and the bench gives it 3 nets}

test netlist-cascode-pair {the built cascode_pair netlist gives its 22 devices, the CE collectors on the inner net and the dummies on ground} -body {
    set parsed [netlist::read [file join $root build netlist cascode_pair.spice]]
    set devices [netlist::devices $parsed cascode_pair npn13G2 4 X1 {inp inn ep en vcb outp outn 0}]
    list [llength $devices] [lindex $devices 0] [lindex $devices 8] [lsort -unique [lmap entry [lrange $devices 16 end] {lindex $entry 1}]]
} -result {22 {x1.xqcep1 {x1.midp inp ep 0}} {x1.xqcbp1 {outp vcb x1.midp 0}} {{0 0 0 0}}}

test sp-ports-refused {a driver_2g4 whose ports differ from the testbench's fails} -body {
    string map [list $folder/ ""] [error_of {sp::devices [file join $folder wrong_ports.spice]}]
} -result {sp: driver_2g4 in wrong_ports.spice has the ports 'vcc vss inp inn outn outp trim0 trim1 trim2 trim3', and the bench drives 'vcc vss inp inn outp outn trim0 trim1 trim2 trim3'}

test netlist-driver-against-ngspice {runs ngspice: every npn13G2 of the block's netlist and its collector, base and emitter match ngspice's own expansion} -body {
    set devices [sp::devices $real_netlist]
    write_header [file join $work header.spice] sp.test
    set log [run_deck listing [concat [block_lines "driver_2g4 expansion" 8] [list .control "set num_threads=1" "listing e" op .endc .end]]]
    set expanded {}
    foreach line [split $log \n] {
        if {[regexp {^\s*\d+ : q\.(\S+)\.qnpn13g2 (\S+) (\S+) (\S+) } $line -> name collector base emitter]} {
            lappend expanded [list $name [list $collector $base $emitter]]
        }
    }
    set parsed [lmap entry $devices {list [lindex $entry 0] [lrange [lindex $entry 1] 0 2]}]
    puts "sp.test: [llength $parsed] devices from the parse, [llength $expanded] from ngspice"
    list [expr {[llength $parsed] > 0}] [expr {[lsort $parsed] eq [lsort $expanded]}] \
        [expr {[lsearch -exact -index 0 $parsed x1.xpair.xqcep1] >= 0}]
} -result {1 1 1}

puts "sp.test: figures of synthetic sweeps"

test sp-figures-good {a well-behaved sweep gives its gain, match and stable modes} -body {
    set result [sp::figures [synthetic_sweep]]
    list [format %.4f [dict get $result gain_db]] [format %.4f [dict get $result s11_max_db]] \
        [expr {[dict get $result k_min] > 1}] [expr {[dict get $result mu_min] > 1}] \
        [expr {[dict get $result cm_k_min] > 1}] [expr {[dict get $result cm_mu_min] > 1}]
} -result {16.0000 -26.0206 1 1 1 1}

test sp-figures-gain-past {a gain of 14.99 dB at 2.4 GHz reads just past the 15 dB row} -body {
    set value [figure_of gain_db [list 2.4 dd [with_gain 14.99]]]
    list $value [expr {$value < 15.0}]
} -result {14.9900 1}

test sp-figures-s11-past {Sdd11 of -9.99 dB at 3.0 GHz reads just past the -10 dB row} -body {
    set value [figure_of s11_max_db [list 3.0 dd [with_s11 -9.99]]]
    list $value [expr {$value > -10.0}]
} -result {-9.9900 1}

test sp-figures-k-past {a differential k of 0.999 at 10 GHz reads just past the row of 1} -body {
    set value [figure_of k_min [list 10.0 dd [with_k 6.31 0.0631 0.999]]]
    list $value [expr {$value < 1.0}]
} -result {0.9990 1}

test sp-figures-mu-past {a differential mu of 0.999 at 20 GHz reads just past the row of 1} -body {
    set value [figure_of mu_min [list 20.0 dd [with_mu 6.31 0.05 0.999]]]
    list $value [expr {$value < 1.0}]
} -result {0.9990 1}

test sp-figures-cm-k-past {a common-mode k of 0.999 at 10 GHz reads just past 1} -body {
    set value [figure_of cm_k_min [list 10.0 cc [with_k 0.5 0.0631 0.999]]]
    list $value [expr {$value < 1.0}]
} -result {0.9990 1}

test sp-figures-cm-mu-past {a common-mode mu of 0.999 at 20 GHz reads just past the row of 1} -body {
    set value [figure_of cm_mu_min [list 20.0 cc [with_mu 0.5 0.05 0.999]]]
    list $value [expr {$value < 1.0}]
} -result {0.9990 1}

test sp-figures-least-k {the least differential k wins whether it lies below or above the other} -body {
    list [figure_of k_min [list 5.0 dd [with_k 6.31 0.0631 1.2] 20.0 dd [with_k 6.31 0.0631 1.5]]] \
        [figure_of k_min [list 5.0 dd [with_k 6.31 0.0631 1.5] 20.0 dd [with_k 6.31 0.0631 1.2]]]
} -result {1.2000 1.2000}

test sp-figures-least-mu {the least differential mu wins in both orders} -body {
    list [figure_of mu_min [list 5.0 dd [with_mu 6.31 0.05 1.2] 20.0 dd [with_mu 6.31 0.05 1.5]]] \
        [figure_of mu_min [list 5.0 dd [with_mu 6.31 0.05 1.5] 20.0 dd [with_mu 6.31 0.05 1.2]]]
} -result {1.2000 1.2000}

test sp-figures-least-cm-k {the least common-mode k wins in both orders} -body {
    list [figure_of cm_k_min [list 0.1 cc [with_k 0.5 0.0631 1.2] 30.0 cc [with_k 0.5 0.0631 1.5]]] \
        [figure_of cm_k_min [list 0.1 cc [with_k 0.5 0.0631 1.5] 30.0 cc [with_k 0.5 0.0631 1.2]]]
} -result {1.2000 1.2000}

test sp-figures-least-cm-mu {the least common-mode mu wins in both orders, at either end of the sweep} -body {
    list [figure_of cm_mu_min [list 0.1 cc [with_mu 0.5 0.05 1.2] 30.0 cc [with_mu 0.5 0.05 1.5]]] \
        [figure_of cm_mu_min [list 0.1 cc [with_mu 0.5 0.05 1.5] 30.0 cc [with_mu 0.5 0.05 1.2]]]
} -result {1.2000 1.2000}

test sp-figures-zout-hand {an Sdd22 of -1/3 reads 50 ohm of real output impedance by hand, and 0.05 reads 110.5263 ohm} -body {
    list [figure_of zout_real_min_ohm [list 2.4 dd [two_port 0.05 0.001 6.31 [expr {-1.0 / 3.0}]]]] \
        [figure_of zout_real_min_ohm {}]
} -result {50.0000 110.5263}

test sp-figures-least-zout {the least real output impedance wins in both orders} -body {
    list [figure_of zout_real_min_ohm [list 5.0 dd [two_port 0.05 0.001 6.31 -0.2] 20.0 dd [two_port 0.05 0.001 6.31 -0.5]]] \
        [figure_of zout_real_min_ohm [list 5.0 dd [two_port 0.05 0.001 6.31 -0.5] 20.0 dd [two_port 0.05 0.001 6.31 -0.2]]]
} -result {33.3333 33.3333}

test sp-figures-zout-negative {a negative real output impedance reads below zero, never clipped} -body {
    set value [figure_of zout_real_min_ohm [list 10.0 dd [two_port 0.05 0.001 6.31 1.01]]]
    list $value [expr {$value < 0.0}]
} -result {-20100.0000 1}

test sp-figures-greatest-s11 {the greater Sdd11 wins whether at 1.5 or at 3.5 GHz} -body {
    set first [sp::figures [synthetic_sweep [list 1.5 dd [with_s11 -12.0] 3.5 dd [with_s11 -15.0]]]]
    set second [sp::figures [synthetic_sweep [list 1.5 dd [with_s11 -15.0] 3.5 dd [with_s11 -12.0]]]]
    list [format %.4f [dict get $first s11_max_db]] [format %.1f [expr {[dict get $first s11_max_hz] / 1e9}]] \
        [format %.4f [dict get $second s11_max_db]] [format %.1f [expr {[dict get $second s11_max_hz] / 1e9}]]
} -result {-12.0000 1.5 -12.0000 3.5}

test sp-figures-s11-band {a larger Sdd11 at 1.4 and 3.6 GHz lies outside the band and is left out} -body {
    figure_of s11_max_db [list 1.4 dd [with_s11 -3.0] 3.6 dd [with_s11 -3.0] 2.0 dd [with_s11 -20.0]]
} -result -20.0000

test sp-figures-refusals {a sweep without 2.4 GHz, one that stops short of 30 GHz or starts above 0.1 GHz, no gain, no reverse path and an empty sweep each fail} -body {
    set messages {}
    lappend messages [error_of {sp::figures [synthetic_sweep {} {0.1 1.5 2.0 3.5 30.0}]}]
    lappend messages [error_of {sp::figures [synthetic_sweep {} {0.1 1.5 2.4 3.5 20.0}]}]
    lappend messages [error_of {sp::figures [synthetic_sweep {} {0.2 1.5 2.4 3.5 30.0}]}]
    lappend messages [error_of {sp::figures [synthetic_sweep [list 2.4 dd [two_port 0.05 0.001 0.0 0.05]]]}]
    lappend messages [error_of {sp::figures [synthetic_sweep [list 10.0 cc [two_port 0.1 0.0 0.5 0.1]]]}]
    lappend messages [error_of {sp::figures {}}]
    join $messages \n
} -result {multiport: the sweep has no point at 2.4 GHz
sp: the sweep's last point is at 20 GHz, not 30 GHz
sp: the sweep's first point is at 0.2 GHz, not 0.1 GHz
invariants: a power ratio of '0.0' has no value in dB
invariants: the two-port is unilateral or has no forward gain, so k is undefined
sp: the sweep's first point is at no GHz, not 0.1 GHz}

puts "sp.test: the operating point"

test sp-dc-past {a supply current of 22.01 mA and a VCE of 1.501 V read just past their rows} -body {
    set result [sp::dc_figures [point 0.02201 {1.701 0.9 0.2} {1.0 0.8 0.0}]]
    list [format %.4f [dict get $result idd_ma]] [expr {[dict get $result idd_ma] > 22.0}] \
        [format %.4f [dict get $result vce_max_v]] [expr {[dict get $result vce_max_v] > 1.5}] \
        [lindex [dict get $result vce_device] 0]
} -result {22.0100 1 1.5010 1 x1.xq1}

test sp-dc-greatest-vce {the greater VCE wins whether its device comes first or last, taken from the terminal voltages} -body {
    set first [sp::dc_figures [point 0.016 {2.6 2.3 1.3} {1.5 1.3 0.1}]]
    set second [sp::dc_figures [point 0.016 {1.5 1.3 0.1} {2.6 2.3 1.3}]]
    list [format %.4f [dict get $first vce_max_v]] [lindex [dict get $first vce_device] 0] \
        [format %.4f [dict get $second vce_max_v]] [lindex [dict get $second vce_device] 0]
} -result {1.4000 x1.xq2 1.4000 x1.xq1}

test sp-dc-supply-sign {a block that draws no current or feeds VCC is refused, not passed on a negative idd_ma (finding R5)} -body {
    list [error_of {sp::dc_figures [point -0.0164 {1.5 1.3 0.1}]}] [error_of {sp::dc_figures [point 0.0 {1.5 1.3 0.1}]}] \
        [error_of {sp::dc_figures [point 0.0164]}]
} -result {{sp: the block draws -16.4 mA from VCC, which is not a positive current} {sp: the block draws 0 mA from VCC, which is not a positive current} {sp: the operating point holds no device}}

test sp-op-log {the operating point lines of a log read back, and a missing, garbled or doubled line fails} -body {
    set devices {{x1.xpair.xqcep1 {x1.xpair.midp inp x1.ep 0}} {x1.xpair.xqcbp1 {colp x1.vcb x1.xpair.midp 0}}}
    set good [sp::operating_point [read_case sp/op_good.log] $devices]
    set messages [list [dict get $good supply] [lindex [dict get $good devices] 1]]
    foreach name {op_missing_device.log op_not_finite.log op_garbled.log op_no_supply.log op_supply_twice.log op_garbled_supply.log op_no_offset.log op_garbled_offset.log} {
        lappend messages [error_of {sp::operating_point [read_case sp/$name] $devices}]
    }
    lappend messages [error_of {sp::operating_point [read_case sp/op_good.log] [lrange $devices 0 0]}]
    join $messages \n
} -result {0.0164504
x1.xpair.xqcbp1 {colp x1.vcb x1.xpair.midp 0} 2.68405 2.38266 1.51837
sp: the log holds no voltages of x1.xpair.xqcbp1
sp: device line 'device 2 nan 2.38266 1.51837' has 'nan', which is not a finite number
sp: unparsed device line 'device 2 2.68405 2.38266'
sp: the log holds no supply current
sp: the supply current is printed twice
sp: unparsed supply line 'supply 0.01645x4'
sp: the log holds no output offset
sp: unparsed offset line 'offset none'
sp: device line 'device 2 2.68405 2.38266 1.51837' names no device, or one printed before}

test sp-data-files {a missing, garbled, not finite, short, falling or empty sweep fails the reduction} -body {
    set log [read_case sp/op_good.log]
    set devices {{x1.xq1 {x1.c inp x1.e 0}} {x1.xq2 {x1.c2 x1.b2 x1.c 0}}}
    set messages [lmap name {no_such.data garbled.data not_finite.data short_row.data falling.data empty.data} {
        regsub {^.*/} [error_of {sp::reduce $log [file join $folder $name] [file join $work garbled.s4p] $devices 8}] {}
    }]
    join $messages \n
} -result {no_such.data
garbled.data line 3 has '0.3q', which is not a finite number
not_finite.data line 3 has 'nan', which is not a finite number
short_row.data line 3 has 32 numbers, and a row of 16 S-parameters has 33
falling.data line 3 does not rise in frequency
empty.data holds no sweep}

puts "sp.test: the printed figures"

test sp-report-once {each figure is printed once as name = number, in order, and no progress line takes that form (finding R10)} -body {
    set result [dict merge [sp::figures [synthetic_sweep]] [sp::dc_figures [point 0.0164 {2.6 2.3 1.3}]]]
    dict set result trim_code 8
    dict set result trim_margin_codes 7
    dict set result nf_db 6.65
    set figures {}
    set others 0
    foreach line [split [sp::report $result] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name
        } elseif {[string first = $line] < 0 && [string match "sp: *" $line]} {
            incr others
        } else {
            lappend figures "unexpected: $line"
        }
    }
    list $figures [expr {$others >= 2}]
} -result {{gain_db s11_max_db k_min mu_min cm_k_min cm_mu_min zout_real_min_ohm nf_db idd_ma vce_max_v vout_offset_mv trim_code trim_margin_codes} 1}

test sp-report-not-finite {a figure that is nan is refused, never printed} -body {
    set result [dict merge [sp::figures [synthetic_sweep]] [sp::dc_figures [point 0.0164 {2.6 2.3 1.3}]]]
    dict set result trim_code 8
    dict set result mu_min nan
    error_of {sp::report $result}
} -result {sp: mu_min is 'nan', not a finite number}

test sp-bench-unset {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set message [error_of {sp::main {}}]
    array set ::env $saved
    set message
} -result {sp: SIGNOFF_HEADER is unset; run the bench through signoff run or signoff sim}

puts "sp.test: the bench in ngspice on a stand-in of ideal elements"

test sp-bench-standin-hand {runs ngspice: the bench on a stand-in block matches its hand Y matrix, the hand sum of the supply current and the deeper device's VCE} -body {
    write_header [file join $work header.spice] sp.test
    set result [sp::run [file join $work header.spice] [file join $folder standin_driver.spice] [file join $work standin] 3.3 5]

    # Build the stand-in's admittances from their formulas
    set zero 0.0
    set input [expr {1.0 / 60 + 1.0 / 2000 + 1.0 / 400}]
    set output [expr {1.0 / 80 + 1.0 / 2000}]
    set forward [expr {0.2 - 1.0 / 2000}]
    set rows {{input -400 -2000 0} {-400 input 0 -2000} {forward 0 output 0} {0 forward 0 output}}
    set y [lmap row $rows {
        lmap value $row {
            complex::make [switch -- $value {
                input {set input}
                output {set output}
                forward {set forward}
                0 {expr {0.0}}
                default {expr {1.0 / $value}}
            }]
        }
    }]
    set hand [sp::figures [list [list 0.1e9 [multiport::y_to_s $y 50.0]] [list 2.4e9 [multiport::y_to_s $y 50.0]] \
        [list 30e9 [multiport::y_to_s $y 50.0]]]]
    set differences {}
    foreach name {gain_db s11_max_db k_min mu_min cm_k_min cm_mu_min} {
        if {abs([dict get $result $name] - [dict get $hand $name]) > 1e-4 * max(1.0, abs([dict get $hand $name]))} {
            lappend differences "$name [dict get $result $name] against [dict get $hand $name]"
        }
    }
    list $differences [format %.4f [dict get $result idd_ma]] [format %.4f [dict get $result vce_max_v]] \
        [lindex [dict get $result vce_device] 0] [dict get $result trim_code]
} -result {{} 4.9500 1.4500 x1.xstage.xq1 5}

test sp-code-signoff {runs ngspice: SIGNOFF_CODE 10 reaches the deck's TRIM sources and the printed trim_code} -body {
    set header [write_header [file join $work header.spice] sp.test]
    set run [file join $work signoff_code]
    set settings [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $folder standin_driver.spice] \
        SIGNOFF_DIR $run SIGNOFF_VDD 3.3 SIGNOFF_CODE 10]
    lassign [with_signoff $settings {capture_stdout {sp::main {}}}] code value printed
    if {$code != 0} {
        error $value
    }
    set handle [open [file join $run driver_sp.sp]]
    set deck [read $handle]
    close $handle
    foreach line [split $printed \n] {
        if {[string match "sp: trim code *" $line] || [string match "trim_code = *" $line]} {
            puts "sp.test: $line"
        }
    }
    list [regexp -all -inline -line {^Vtrim\d .*$} $deck] [regexp -all -line {^sp: trim code 10 from SIGNOFF_CODE$} $printed] \
        [regexp -all -line {^trim_code = 10$} $printed]
} -result {{{Vtrim0 trim0 0 0} {Vtrim1 trim1 0 3.3} {Vtrim2 trim2 0 0} {Vtrim3 trim3 0 3.3}} 1 1}

test sp-bench-dc-block {runs ngspice: with 1 uF DC blocks in place of 100 uF, the block's gain, match, k and mu at 0.1 GHz stay put} -body {
    set header [write_header [file join $work header.spice] sp.test]
    real_run
    set saved $sp::block_farad
    set sp::block_farad 1e-4
    set failed [catch {sp::run $header $real_netlist [file join $work large_blocks] 3.3 8} message]
    set sp::block_farad $saved
    if {$failed} {
        error $message
    }

    # Compare both modes at 0.1 GHz
    set small [lindex [dict get [multiport::read_touchstone [file join $work schematic driver.s4p]] rows] 0]
    set large [lindex [dict get [multiport::read_touchstone [file join $work large_blocks driver.s4p]] rows] 0]
    set gain 0.0
    set match 0.0
    set stability 0.0
    foreach mode {sdd scc} {
        set one [sp::$mode [lindex $small 1]]
        set other [sp::$mode [lindex $large 1]]
        set gain [expr {max($gain, abs([sp::db [lindex $one 2]] - [sp::db [lindex $other 2]]))}]
        set match [expr {max($match, abs([complex::abs [lindex $one 0]] - [complex::abs [lindex $other 0]]))}]
        foreach figure {rollett_k mu} {
            set value [invariants::$figure s $one]
            set stability [expr {max($stability, [relative_error [invariants::$figure s $other] $value])}]
        }
    }
    puts [format "sp.test: at 0.1 GHz the gain moves %.1e dB, the input match %.1e, k and mu %.1e of their value" \
        $gain $match $stability]
    list [format %.1f [expr {[lindex $small 0] / 1e9}]] [expr {$gain < 1e-3}] [expr {$match < 1e-4}] [expr {$stability < 1e-4}]
} -result {0.1 1 1 1}

puts "sp.test: second checks on the block's schematic"

test sp-second-gain-ac {runs ngspice: gain_db at tt, 27 C agrees within 0.1 dB with a differential .ac between ideal antiphase sources and the same terminations} -body {
    set result [real_run]
    set code [dict get $result trim_code]
    set lines [block_lines "driver_2g4 differential gain by .ac" $code]
    lappend lines "Vsourcep sourcep 0 dc 0 ac 1" "Vsourcen sourcen 0 dc 0 ac 1 180" \
        "Rsourcep sourcep blockp 50" "Rsourcen sourcen blockn 50" "Cinp blockp inp 1u" "Cinn blockn inn 1u" \
        "Coutp outp loadp 1u" "Coutn outn loadn 1u" "Rloadp loadp 0 50" "Rloadn loadn 0 50" \
        .control "set num_threads=1" "ac lin 1 2.4e9 2.4e9" "let gain = db(v(loadp) - v(loadn))" "print gain" .endc .end
    # Between 50 ohm a side, a differential source of 2 V gives Sdd21 as
    # the differential load voltage itself
    set gain [dict get [ngspice::values [run_deck gain_ac $lines] gain] gain]
    puts [format "sp.test: gain_db %.4f dB from the bench, %.4f dB from .ac" [dict get $result gain_db] $gain]
    expr {abs($gain - [dict get $result gain_db]) <= 0.1}
} -result 1

# In a hand calculation, referred to the amplifier's input the source gives 4kT 100/4,
# the terminations 4kT 100/4 and the degeneration 4kT 25.4, all at
# 300.15 K, and the source counts at 290 K, so
# F = 1 + 50.4 / (25 x 290 / 300.15) = 3.0866, 4.8946 dB.
test sp-second-noise-hand {runs ngspice: a stand-in of terminations, degeneration and a noiseless amplifier gives the hand's 4.8946 dB} -body {
    set folder [file join $work noise_hand]
    file mkdir $folder
    set header [write_header [file join $folder header.spice] sp.test]
    set deck [ngspice::write_deck $folder driver_noise.sp \
        [sp::noise_deck $header [file join $cases sp noise_standin.spice] 3.3 8]]
    set values [ngspice::values [ngspice::run $deck] {total source_p source_n load_p load_n}]
    set figure [sp::noise_figure $values [sp::header_kelvin $header]]
    puts [format "sp.test: nf_db %.4f dB from the bench's reduction, 4.8946 dB from the hand calculation" [dict get $figure nf_db]]
    expr {abs([dict get $figure nf_db] - 4.8946) < 0.01}
} -result 1

test sp-noise-figure-broken {a missing, negative or garbled density, or a noise below the source's, fails} -body {
    set good {total 8e-9 source_p 2.8e-9 source_n 2.8e-9 load_p 1e-9 load_n 1e-9}
    list [error_of {sp::noise_figure [dict remove $good load_n] 300.15}] \
        [error_of {sp::noise_figure [dict replace $good total -1e-9] 300.15}] \
        [error_of {sp::noise_figure [dict replace $good source_p nan] 300.15}] \
        [string match "sp: the noise run gives a source share of * and an added noise of -*" \
            [error_of {sp::noise_figure [dict replace $good total 3e-9] 300.15}]]
} -result {{sp: the noise run gives no density load_n that is a number from 0} {sp: the noise run gives no density total that is a number from 0} {sp: the noise run gives no density source_p that is a number from 0} 1}

# Run on mismatch sample 1, so that the offset is not zero and its sense counts
test sp-second-offset-op {runs ngspice: vout_offset_mv of mismatch sample 1 equals v(outp) - v(outn) of a separate .op deck with the ports open at DC} -body {
    set header [calibrate::write_header [file join $work sample_1 header.spice] tt 1 27 3.3]
    set result [sp::run $header $real_netlist [file join $work sample_1] 3.3 8]
    set lines [list "driver_2g4 output offset" ".include $header" ".include $real_netlist" "Vcc vcc 0 3.3" \
        {*}[trim::sources 8 3.3] "X1 vcc 0 inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4" \
        .control "set num_threads=1" "option numdgt=9" op "let offset = v(outp) - v(outn)" "print offset" .endc .end]
    set offset [dict get [ngspice::values [run_deck offset_op $lines] offset] offset]
    puts [format "sp.test: vout_offset_mv %.6f mV from the bench, %.6f mV from the .op deck" \
        [dict get $result vout_offset_mv] [expr {$offset * 1e3}]]
    list [expr {abs([dict get $result vout_offset_mv]) > 0.01}] \
        [expr {abs($offset * 1e3 - [dict get $result vout_offset_mv]) < 1e-3}]
} -result {1 1}

test sp-second-vce-op {runs ngspice: vce_max_v equals the node voltages of the device it names, printed by a separate .op deck that takes the nodes from ngspice's own expansion} -body {
    set result [real_run]
    lassign [dict get $result vce_device] device nodes collector base emitter
    set lines [block_lines "driver_2g4 operating point" [dict get $result trim_code]]
    lappend lines .control "set num_threads=1" "listing e" op
    foreach node [lrange $nodes 0 2] {
        if {$node ne "0"} {
            lappend lines "print v($node)"
        }
    }
    set log [run_deck vce_op [concat $lines [list .endc .end]]]

    # Find the device's terminals in ngspice's expansion
    set found ""
    set escaped [string map {. {\.}} $device]
    foreach line [split $log \n] {
        if {[regexp "^\\s*\\d+ : q\\.${escaped}\\.qnpn13g2 (\\S+) (\\S+) (\\S+) " $line -> c b e]} {
            set found [list $c $b $e]
        }
    }
    if {$found eq ""} {
        error "ngspice's expansion has no device $device"
    }

    # Read the printed voltages of its collector and emitter
    set named [lmap node [lrange $nodes 0 2] {expr {$node eq "0" ? "" : "v($node)"}}]
    set values [ngspice::values $log [lsearch -all -inline -not -exact $named ""]]
    set volts [lmap name $named {expr {$name eq "" ? 0.0 : [dict get $values $name]}}]
    set vce [expr {[lindex $volts 0] - [lindex $volts 2]}]
    puts [format "sp.test: %s VCE %.5f V from the bench, %.5f V from the .op deck" $device [dict get $result vce_max_v] $vce]
    list [expr {$found eq [lrange $nodes 0 2]}] [expr {abs($vce - [dict get $result vce_max_v]) < 1e-4}] \
        [expr {abs([lindex $volts 0] - $collector) < 1e-4}] [expr {abs([lindex $volts 2] - $emitter) < 1e-4}]
} -result {1 1 1 1}

test sp-second-signoff-once {runs signoff: signoff sim of the sp bench on the schematic at tt, 27 C shows exactly one gain_db (finding R10)} -body {
    lassign [run_command signoff sim [file join $root signoff driver_2g4.toml] sp --corner tt --schematic --at temp=27 --samples 0] status output
    set runs [regexp -all -line {^sp tt [^:]*: .*\mgain_db=} $output]
    set mentions [regexp -all {\mgain_db=} $output]
    set logs [glob -nocomplain [file join $root build signoff driver_2g4.sim.sp spec sp tt_temp_27* command.log]]
    set printed -1
    if {[llength $logs] == 1} {
        set handle [open [lindex $logs 0]]
        set printed [regexp -all -line {^gain_db\s*=} [read $handle]]
        close $handle
    }
    puts "sp.test: signoff sim exited with $status; run lines with gain_db: $runs"
    list $runs $mentions [llength $logs] $printed
} -result {1 1 1 1}

cleanupTests
