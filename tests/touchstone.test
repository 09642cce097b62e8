# Touchstone reader tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

set folder [file join $cases touchstone]

puts "touchstone.test: reading"

test touchstone-read {a wrs2p file gives its reference and each row's S matrix} -body {
    set data [touchstone::read [file join $folder good.s2p]]
    lassign [lindex [dict get $data rows] 1] frequency s
    list [dict get $data reference] [llength [dict get $data rows]] $frequency \
        [complex::format [matrix::entry $s 2 1] 3] [complex::format [matrix::entry $s 1 2] 3]
} -result {50 2 2.000000e+09 1.8-0.9j 0.02+0.03j}

puts "touchstone.test: refusals"

test touchstone-missing {a missing file fails} -body {
    error_of {touchstone::read [file join $folder no_such_file.s2p]}
} -match glob -result {touchstone: can't read *no_such_file.s2p}

test touchstone-garbled {a garbled number, a nan, another format, a short row, no option line, a falling frequency and no data each fail} -body {
    lmap name {garbled_number not_finite other_format short_row no_option falling no_data} {
        regsub {^.*/} [error_of {touchstone::read [file join $folder $name.s2p]}] {}
    }
} -result {{garbled_number.s2p line 3 has '-0.5x', which is not a finite number} {not_finite.s2p line 4 has 'nan', which is not a finite number} {other_format.s2p line 2 is '# GHz S MA R 50', and only '# Hz S RI R <ohm>' is read} {short_row.s2p line 3 has 7 numbers, and a two-port row has 9} {no_option.s2p line 2 comes before the option line} {falling.s2p line 4 does not rise in frequency} {no_data.s2p holds no data}}

puts "touchstone.test: the outer part of C_mu"

test bias-point-outer-range {c_mu_outer must lie from 0 to below c_mu} -body {
    set elements {gm 0.0386 r_pi 13e3 c_pi 20e-15 c_mu 1.8e-15 rb 100 rex 28.5 rc 60 ro 680e3}
    list [error_of {bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements {c_mu_outer 1.8e-15}]}] \
        [error_of {bias_point::create Q1 ce 1.2 1e-3 [dict merge $elements {c_mu_outer -1e-16}]}] \
        [dict get [bias_point::get [bias_point::create Q1 ce 1.2 1e-3 $elements]] c_mu_outer]
} -result {{bias_point: Q1 has c_mu_outer = 1.8e-15 F, which must be from 0 to below c_mu = 1.8e-15 F} {bias_point: Q1 has c_mu_outer = -1e-16 F, which must be from 0 to below c_mu = 1.8e-15 F} 0.0}

cleanupTests
