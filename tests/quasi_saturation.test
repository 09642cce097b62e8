# Quasi-saturation study tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
load_compass
source [file join $root benches quasi_saturation.tcl]

set folder [file join $root build tests quasi_saturation]
file delete -force $folder

puts "quasi_saturation.test: the study at typ, 27 C, 1 and 8 mA"

test saturation-rows {1 mA is accepted, 8 mA stops at the C_mu check, and the tool's limit is restored} -body {
    lassign [capture_stdout {::saturation_study::main $folder corners typ temperatures 27 currents {1e-3 8e-3}}] \
        code rows printed
    lassign [lindex $rows 0] corner temp current first
    lassign [lindex $rows 1] corner temp current second
    puts "quasi_saturation.test: VBC at 1 mA [dict get $first vbc] V"
    list $code [llength $rows] [dict get $first accepted] [expr {[dict get $first vbc] < 0.0}] \
        [string match "extract: the summed C_mu is * more than 5 percent apart*" [dict get $second refused]] \
        $::drive_compass::extract::forward_bias_limit
} -result {0 2 1 1 1 0.4}

test saturation-row-refused {a point past the limit prints as refused, and a stopped one prints its message} -body {
    puts "quasi_saturation.test: two rows from made-up figures"
    list [::saturation_study::row typ 27 6e-3 {refused "" vbc 0.492 f_t 2.599e11 c_mu_error 0.0271 accepted 0}] \
        [::saturation_study::row typ 27 8e-3 {refused "extract: the summed C_mu is 13 fF, see x/ce.log"}]
} -result {{typ      27   6.00   +0.492    259.9    +2.71  refused} {typ      27   8.00  stopped: extract: the summed C_mu is 13 fF}}

test saturation-setting {an unknown setting of the study fails} -body {
    ::saturation_study::main $folder temperature 27
} -returnCodes error -result {unknown setting 'temperature'}

cleanupTests
