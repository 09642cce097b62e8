# Cascode pair netlist and operating point tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design driver_2g4 sizes.tcl]
source [file join $root benches pair_op.tcl]
set netlist [file join $root build netlist cascode_pair.spice]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]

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

# Run the bench once in an empty folder and keep its result or its error
proc pair_result {} {
    global root netlist pair_run
    if {![info exists pair_run]} {
        set folder [file join $root build tests pair_op]
        file delete -force $folder
        set pair_run [capture_stdout {::pair_op::main $netlist $folder}]
    }
    lassign $pair_run code value
    if {$code} {
        error "pair_op bench failed: $value"
    }
    return $value
}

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

puts "pair.test: netlist against sizes.tcl"

test netlist-ce-units {each CE side has the units of sizes.tcl} -body {
    list [count_units $netlist "^XQCEP\\d+ midp INP EP VSS npn13G2 Nx=$::sizes::ce_nx\$"] \
        [count_units $netlist "^XQCEN\\d+ midn INN EN VSS npn13G2 Nx=$::sizes::ce_nx\$"]
} -result [list $::sizes::ce_units_per_side $::sizes::ce_units_per_side]

test netlist-cb-units {each CB side has the units of sizes.tcl} -body {
    list [count_units $netlist "^XQCBP\\d+ OUTP VCB midp VSS npn13G2 Nx=$::sizes::cb_nx\$"] \
        [count_units $netlist "^XQCBN\\d+ OUTN VCB midn VSS npn13G2 Nx=$::sizes::cb_nx\$"]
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

test op-runs {the bench reports every HBT of the netlist and the supply} -body {
    set result [pair_result]
    expr {[dict size $result] == [count_units $netlist {^XQ\w+ .* npn13G2 }] + 1 && [dict exists $result supply]}
} -result 1

# The CE collectors carry the tail less the base current, about 0.1 percent
test op-ce-current {CE collector currents add up to each tail} -body {
    set result [pair_result]
    set p [role_current $result QCEP]
    set n [role_current $result QCEN]
    list [expr {abs($p / 3.2e-3 - 1.0) < 0.005}] [expr {abs($n / 3.2e-3 - 1.0) < 0.005}]
} -result {1 1}

# Hand sum: VCC = VCE_CB + VCE_CE + load drop + emitter voltage,
# with the emitter at the 1.35 V input less a VBE of 0.75 to 0.85 V
test op-vce-stack {CE and CB VCE add up to the supply less the load drop and the emitter} -body {
    set result [pair_result]
    set load_drop [expr {190.0 * [role_current $result QCBP]}]
    set vce_ce [lindex [dict get $result QCEP1] 1]
    set vce_cb [lindex [dict get $result QCBP1] 1]
    set emitter [expr {3.3 - $load_drop - $vce_cb - $vce_ce}]
    expr {$emitter > 1.35 - 0.85 && $emitter < 1.35 - 0.75}
} -result 1

# Hand sum: VCE_CB = VCC - load drop - (2.35 V CB base less a VBE of 0.82 to 0.90 V).
# At 0.8 mA a unit's junction takes about 0.84 V, and its 28.5 ohm emitter resistance 23 mV more.
test op-cb-vce {each CB side's VCE follows from the supply, its load drop and the CB base} -body {
    set result [pair_result]
    set windows {}
    foreach side {P N} {
        set load_drop [expr {190.0 * [role_current $result QCB$side]}]
        set vce [lindex [dict get $result QCB${side}1] 1]
        set low [expr {3.3 - $load_drop - (2.35 - 0.82)}]
        set high [expr {3.3 - $load_drop - (2.35 - 0.90)}]
        lappend windows [expr {$vce > $low && $vce < $high}]
    }
    set windows
} -result {1 1}

test op-symmetry {each unit carries what its twin on the other side carries} -body {
    set result [pair_result]
    set misses {}
    dict for {name value} $result {
        if {![regexp {^Q(CE|CB)P(\d+)$} $name -> role index]} {
            continue
        }
        lassign $value current voltage
        lassign [dict get $result Q${role}N$index] twin_current twin_voltage
        if {abs($current / $twin_current - 1.0) > 1e-3 || abs($voltage - $twin_voltage) > 1e-3} {
            lappend misses "$name $value against Q${role}N$index [list $twin_current $twin_voltage]"
        }
    }
    set misses
} -result {}

test op-supply-sign {the supply current is positive and equals both CB collectors} -body {
    set result [pair_result]
    set cb [expr {[role_current $result QCBP] + [role_current $result QCBN]}]
    set supply [dict get $result supply]
    list [expr {$supply > 0}] [expr {abs($supply - $cb) < 1e-6}]
} -result {1 1}

test op-dummies-off {the dummies carry no current} -body {
    expr {abs([role_current [pair_result] QDUM]) < 1e-9}
} -result 1

puts "pair.test: printout"

test report-roles {each prefix names its role} -body {
    lmap name {QCEP3 QCEN7 QCBP2 QCBN4 QDUM9 QX1} {::pair_op::role $name}
} -result {{CE, side P} {CE, side N} {CB, side P} {CB, side N} dummy unknown}

test report-fixed-case {the table of a fixed result matches line by line} -body {
    set units {{QCEP1 midp EP} {QCEN1 midn EN} {QCBP1 OUTP midp} {QCBN1 OUTN midn} {QDUM1 VSS VSS}}
    set result [dict create QCEP1 {1.3321e-4 0.9351} QCEN1 {1.3302e-4 0.9338} QCBP1 {7.978e-4 1.2071} \
        QCBN1 {7.9812e-4 1.2063} QDUM1 {0.0 0.0} supply 6.3821e-3]
    line_differences [read_case pair_op_report.txt] [::pair_op::report $result $units]
} -result {}

test report-run-roles {the printout of the run names one CE and one CB unit by role} -body {
    set text [::pair_op::report [pair_result] [::pair_op::read_units $netlist]]
    list [regexp -line {^QCEN1 +CE, side N +\d} $text] [regexp -line {^QCBP1 +CB, side P +\d} $text]
} -result {1 1}

test report-run-printed {the run prints its progress and then its table} -body {
    set expected "pair_op: reading $netlist\npair_op: running ngspice on [file join $root build tests pair_op pair_op.sp]\n"
    append expected [::pair_op::report [pair_result] [::pair_op::read_units $netlist]] \n
    line_differences $expected [lindex $::pair_run 2]
} -result {}

puts "pair.test: refusals"

test parse-garbled {a garbled value is refused} -body {
    ::pair_op::parse "unit QCEP1 ic 1.3e-4x vce 0.9\nsupply 1e-3" {{QCEP1 midp EP}}
} -returnCodes error -result "pair_op: unparsed line 'unit QCEP1 ic 1.3e-4x vce 0.9'"

test parse-garbled-supply {a garbled supply current is refused} -body {
    ::pair_op::parse "unit QCEP1 ic 1e-4 vce 0.9\nsupply 6.4e-3A" {{QCEP1 midp EP}}
} -returnCodes error -result "pair_op: unparsed line 'supply 6.4e-3A'"

test parse-missing {a unit with no printed value is refused} -body {
    ::pair_op::parse "unit QCEP1 ic 1e-4 vce 0.9\nsupply 1e-3" {{QCEP1 midp EP} {QCEP2 midp EP}}
} -returnCodes error -result "pair_op: no value for QCEP2"

test parse-no-supply {a missing supply current is refused} -body {
    ::pair_op::parse "unit QCEP1 ic 1e-4 vce 0.9" {{QCEP1 midp EP}}
} -returnCodes error -result "pair_op: no supply current"

test netlist-missing {a netlist with no npn13G2 is refused} -body {
    ::pair_op::read_units [file join $cases empty_netlist.spice]
} -returnCodes error -match glob -result "pair_op: no npn13G2 instance in *"

test command-garbled-netlist {the bench run as a command fails on a garbled netlist with the first error line} -body {
    set folder [file join $root build tests pair_op_garbled]
    lassign [run_command tclsh [file join $root benches pair_op.tcl] [file join $cases garbled_netlist.spice] $folder] status output
    list $status [regexp -line {^ngspice failed on .*pair_op\.sp: netlist line \d+: Undefined parameter \[l\], see .*pair_op\.log$} $output]
} -result {1 1}

test command-usage {the bench run as a command without arguments prints its usage and fails} -body {
    run_command tclsh [file join $root benches pair_op.tcl]
} -result {2 {usage: tclsh benches/pair_op.tcl NETLIST RUN_FOLDER}}

cleanupTests
