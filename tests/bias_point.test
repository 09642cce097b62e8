# Bias point and breakdown rule tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

set elements {gm 0.0386 r_pi 13e3 c_pi 20e-15 c_mu 1.8e-15 rb 100 rex 28.5 rc 60 ro 680e3}

# Write an element set into a file of the run folder
proc element_file {name text} {
    set folder [file join $::root build tests bias_point]
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Take the unit element set with one line replaced or removed
proc edited_set {pattern replacement} {
    set text [read_case elements_unit.txt]
    regsub -line $pattern $text $replacement text
    return $text
}

puts "bias_point.test: the 1.5 V rule on CE, CB and follower devices"

foreach role {ce cb follower} {
    test bias-point-$role-at-limit "a $role device at VCE 1.500 V is accepted" -body {
        set point [bias_point::create Q$role $role 1.500 1e-3 $elements]
        puts "bias_point: Q$role ($role) at 1.500 V accepted as $point"
        dict get [bias_point::get $point] vce
    } -result 1.5

    test bias-point-$role-past-limit "a $role device at VCE 1.501 V is refused, naming it and its VCE" -body {
        set message [error_of {bias_point::create Q$role $role 1.501 1e-3 $elements}]
        puts $message
        set message
    } -result "bias_point: Q$role ($role) has a VCE of 1.501 V, above the 1.5 V limit of the breakdown rule"
}

test bias-point-refused-cannot-evaluate {a refused point leaves nothing that a model can evaluate} -body {
    set before [dict size $::drive_compass::bias_point::points]
    catch {bias_point::create Qhigh ce 1.55 1.18e-3 $elements}
    list [expr {[dict size $::drive_compass::bias_point::points] - $before}] \
        [error_of {hbt_model::ce_h [list Qhigh ce 1.55 1.18e-3 $elements] 1e9}] \
        [error_of {hbt_model::ce_h bias_point999 1e9}]
} -result [list 0 \
    "bias_point: 'Qhigh ce 1.55 1.18e-3 {$elements}' is not a bias point made by bias_point::create" \
    "bias_point: 'bias_point999' is not a bias point made by bias_point::create"]

test bias-point-role-of-model {a CB point can't be evaluated as CE} -body {
    set point [bias_point::create Q1 cb 1.2 1e-3 $elements]
    error_of {hbt_model::ce_h $point 1e9}
} -result "bias_point: Q1 is a cb device, not ce"

test bias-point-file {the unit element set of the cases reads whole} -body {
    set point [bias_point::read_file [file join $cases elements_unit.txt] ce]
    set values [bias_point::get $point]
    puts [format "bias_point: Q1 beta %.1f, alpha %.6f, r_e %.3f ohm" \
        [dict get $values beta] [dict get $values alpha] [dict get $values re]]
    list [dict get $values device] [dict get $values vce] [format %.2f [dict get $values beta]]
} -result {Q1 1.2 501.80}

test bias-point-file-past-limit {an element set at VCE 1.501 V is refused} -body {
    error_of {bias_point::from_text [edited_set {^vce .*$} {vce 1.501}] follower case}
} -result "bias_point: Q1 (follower) has a VCE of 1.501 V, above the 1.5 V limit of the breakdown rule"

test bias-point-missing-element {an element set without c_mu is refused} -body {
    error_of {bias_point::from_text [edited_set {^c_mu .*\n} {}] ce case}
} -result "bias_point: Q1 has no c_mu"

test bias-point-negative-resistance {a negative rex is refused} -body {
    error_of {bias_point::from_text [edited_set {^rex .*$} {rex -2.5}] ce case}
} -result "bias_point: Q1 has a negative rex of -2.5 ohm"

test bias-point-garbled-number {a garbled number is refused with its line} -body {
    list [error_of {bias_point::from_text [edited_set {^rb .*$} {rb 1OO}] ce case}] \
        [error_of {bias_point::from_text [edited_set {^rb .*$} {rb 100 ohm}] ce case}]
} -result [list "bias_point: Q1 has rb = '1OO', which is not a number" \
    "bias_point: case line 9 is not a name and a value: 'rb 100 ohm'"]

test bias-point-unknown-and-repeated {an unknown name and a repeated name are refused} -body {
    list [error_of {bias_point::from_text "[read_case elements_unit.txt]\ncje 2e-15" ce case}] \
        [error_of {bias_point::from_text "[read_case elements_unit.txt]\nrb 50" ce case}]
} -result [list "bias_point: case line 13 has the unknown name 'cje'" \
    "bias_point: case line 13 gives rb a second time"]

test bias-point-missing-file {a missing element set is refused} -body {
    error_of {bias_point::read_file [file join $cases no_such_elements.txt] ce}
} -result "bias_point: can't read the element set [file join $cases no_such_elements.txt]"

test bias-point-written-file {an element set written to a file reads the same as its text} -body {
    set path [element_file unit_copy.txt [read_case elements_unit.txt]]
    dict get [bias_point::get [bias_point::read_file $path cb]] role
} -result cb

test bias-point-bad-role-and-current {an unknown role and a current that is not positive are refused} -body {
    list [error_of {bias_point::create Q1 cc 1.2 1e-3 $elements}] \
        [error_of {bias_point::create Q1 ce 1.2 0 $elements}]
} -result [list "bias_point: Q1 has the role 'cc', expected one of ce, cb, follower" \
    "bias_point: Q1 (ce) has a collector current of 0.0 A, which must be positive"]

puts "bias_point.test: devices in parallel"

# An element written as a whole number must not divide as one
test bias-point-parallel {three devices in parallel triple the conductances and capacitances and divide the resistances by three} -body {
    set scaled [bias_point::parallel [dict merge $elements {g_mu 4e-8 c_cs 1e-15 r_sub 400 c_sub 2e-14}] 3]
    lmap name {gm g_mu c_pi c_mu c_cs c_sub r_pi rb rex rc ro r_sub} {format %.6g [dict get $scaled $name]}
} -result {0.1158 1.2e-07 6e-14 5.4e-15 3e-15 6e-14 4333.33 33.3333 9.5 20 226667 133.333}

test bias-point-parallel-refused {a count of zero, a negative count and a garbled count are refused} -body {
    lmap count {0 -2 two} {error_of {bias_point::parallel $elements $count}}
} -result {{bias_point: the count of parallel devices '0' is not a positive number} {bias_point: the count of parallel devices '-2' is not a positive number} {bias_point: the count of parallel devices 'two' is not a positive number}}

puts "bias_point.test: the thermal branch"

set thermal {r_th 10000 c_th 1e-12 dib_dt 1e-7 dic_dt 1e-5 dp_dvbe 0.02 dp_dvce 0.003}

test bias-point-thermal-parallel {three devices in parallel divide r_th and multiply c_th and every thermal derivative by three} -body {
    set scaled [bias_point::parallel [dict merge $elements $thermal {dp_dt 2e-5}] 3]
    lmap name {r_th c_th dib_dt dic_dt dp_dvbe dp_dvce dp_dt} {format %.6g [dict get $scaled $name]}
} -result {3333.33 3e-12 3e-07 3e-05 0.06 0.009 6e-05}

# The loop gain r_th dp_dt is 0.9999 just under the limit and 1.0001 just past it
test bias-point-thermal-runaway {a thermal loop gain just past 1 is refused and one just under it is accepted} -body {
    list [dict get [bias_point::get [bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements $thermal {dp_dt 0.9999e-4}]]] dp_dt] \
        [error_of {bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements $thermal {dp_dt 1.0001e-4}]}]
} -result {9.999e-5 {bias_point: Q1 has a thermal loop gain r_th dp_dt of 1, so it runs away}}

test bias-point-thermal-refused {a negative r_th or c_th and an unknown thermal mode are refused} -body {
    set point [bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements $thermal]]
    list [error_of {bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements $thermal {r_th -1}]}] \
        [error_of {bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements $thermal {c_th -1e-12}]}] \
        [error_of {bias_point::with_thermal $point isothermal}]
} -result {{bias_point: Q1 has a negative r_th of -1.0} {bias_point: Q1 has a negative c_th of -1e-12} {bias_point: unknown thermal mode 'isothermal', expected one of device, simulator, off}}

test bias-point-thermal-modes {a point starts in mode device, and a copy in another mode leaves it so} -body {
    set point [bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements $thermal]]
    set copy [bias_point::with_thermal $point simulator]
    list [bias_point::thermal_sign $point] [bias_point::thermal_sign $copy] \
        [bias_point::thermal_sign [bias_point::with_thermal $point off]] [bias_point::has_thermal $point] \
        [bias_point::has_thermal [bias_point::create Q1 ce 1.2 1e-3 $elements]]
} -result {1 -1 0 1 0}

cleanupTests
