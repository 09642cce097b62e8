# Cascode pair netlist and operating point tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design driver_2g4 sizes.tcl]
source [file join $root benches pair_op.tcl]
set netlist [file join $root build netlist cascode_pair.spice]
set cases [file join $root tests cases]

# Count netlist instances by prefix and connection
proc count_units {netlist pattern} {
    set count 0
    set handle [open $netlist]
    foreach line [split [read $handle] \n] {
        if {[regexp $pattern $line]} {
            incr count
        }
    }
    close $handle
    return $count
}

puts "pair.test: netlist against sizes.tcl"

test netlist-ce-units {each CE side has the units of sizes.tcl} -body {
    list [count_units $netlist {^XQCEP\d+ midp INP EP VSS npn13G2 Nx=1$}] \
        [count_units $netlist {^XQCEN\d+ midn INN EN VSS npn13G2 Nx=1$}]
} -result [list $::sizes::ce_units_per_side $::sizes::ce_units_per_side]

test netlist-cb-units {each CB side has the units of sizes.tcl} -body {
    list [count_units $netlist {^XQCBP\d+ OUTP VCB midp VSS npn13G2 Nx=1$}] \
        [count_units $netlist {^XQCBN\d+ OUTN VCB midn VSS npn13G2 Nx=1$}]
} -result [list $::sizes::cb_units_per_side $::sizes::cb_units_per_side]

test netlist-dummies {every dummy is shorted to VSS} -body {
    count_units $netlist {^XQDUM\d+ VSS VSS VSS VSS npn13G2 Nx=1$}
} -result [::sizes::pair_dummies]

test netlist-no-multiplier {no instance carries m=} -body {
    count_units $netlist {^X.*\mm=}
} -result 0

test netlist-no-length {no instance sets le or we} -body {
    count_units $netlist {\m(le|we)=}
} -result 0

puts "pair.test: operating point against a hand calculation"

set folder [file join $root build tests pair_op]
set result [::pair_op::main $netlist $folder]

# Sum the collector currents of one role
proc role_current {result prefix} {
    set sum 0.0
    dict for {name value} $result {
        if {[string match $prefix* $name]} {
            set sum [expr {$sum + [lindex $value 0]}]
        }
    }
    return $sum
}

# The CE collectors carry the tail less the base current, about 0.1 percent
test op-ce-current {CE collector currents add up to each tail} -body {
    set p [role_current $result QCEP]
    set n [role_current $result QCEN]
    list [expr {abs($p / 3.2e-3 - 1.0) < 0.005}] [expr {abs($n / 3.2e-3 - 1.0) < 0.005}]
} -result {1 1}

# Hand sum: VCC = VCE_CB + VCE_CE + load drop + emitter voltage,
# with the emitter at the 1.35 V input less a VBE of 0.75 to 0.85 V
test op-vce-stack {CE and CB VCE add up to the supply less the load drop and the emitter} -body {
    set load_drop [expr {190.0 * [role_current $result QCBP]}]
    set vce_ce [lindex [dict get $result QCEP1] 1]
    set vce_cb [lindex [dict get $result QCBP1] 1]
    set emitter [expr {3.3 - $load_drop - $vce_cb - $vce_ce}]
    expr {$emitter > 1.35 - 0.85 && $emitter < 1.35 - 0.75}
} -result 1

test op-supply-sign {the supply current is positive and equals both CB collectors} -body {
    set cb [expr {[role_current $result QCBP] + [role_current $result QCBN]}]
    set supply [dict get $result supply]
    list [expr {$supply > 0}] [expr {abs($supply - $cb) < 1e-6}]
} -result {1 1}

test op-dummies-off {the dummies carry no current} -body {
    expr {abs([role_current $result QDUM]) < 1e-9}
} -result 1

puts "pair.test: refusals"

test parse-garbled {a garbled value is refused} -body {
    ::pair_op::parse "unit QCEP1 ic 1.3e-4x vce 0.9\nsupply 1e-3" {{QCEP1 midp EP}}
} -returnCodes error -result "pair_op: unparsed line 'unit QCEP1 ic 1.3e-4x vce 0.9'"

test parse-missing {a unit with no printed value is refused} -body {
    ::pair_op::parse "unit QCEP1 ic 1e-4 vce 0.9\nsupply 1e-3" {{QCEP1 midp EP} {QCEP2 midp EP}}
} -returnCodes error -result "pair_op: no value for QCEP2"

test parse-no-supply {a missing supply current is refused} -body {
    ::pair_op::parse "unit QCEP1 ic 1e-4 vce 0.9" {{QCEP1 midp EP}}
} -returnCodes error -result "pair_op: no supply current"

test netlist-missing {a netlist with no npn13G2 is refused} -body {
    ::pair_op::read_units [file join $cases empty_netlist.spice]
} -returnCodes error -match glob -result "pair_op: no npn13G2 instance in *"

cleanupTests
