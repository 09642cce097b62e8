# Two-port conversion tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
load_compass

# Network with four unequal complex entries, as H-parameters
set network [complex_matrix 120 -35 0.02 0.07 80 -60 3e-4 2e-3]
set kinds {h y z abcd s}

puts "twoport.test: conversions of a network with four unequal complex entries"

test twoport-round-trip {every kind to every other and back agrees within 1e-12} -body {
    set worst 0.0
    foreach z0 {50 75} {
        foreach from $kinds {
            set start [twoport::convert h $from $network $z0]
            foreach to $kinds {
                set back [twoport::convert $to $from [twoport::convert $from $to $start $z0] $z0]
                set error [matrix_error $start $back]
                set worst [expr {max($worst, $error)}]
            }
        }
    }
    puts "twoport: largest round-trip error over 50 conversions at 50 and 75 ohm is [format %.2g $worst]"
    expr {$worst < 1e-12}
} -result 1

test twoport-paths-agree {every conversion agrees with each path through a third kind} -body {
    set worst 0.0
    foreach from $kinds {
        set start [twoport::convert h $from $network 50]
        foreach to $kinds {
            set direct [twoport::convert $from $to $start 50]
            foreach middle $kinds {
                set path [twoport::convert $middle $to [twoport::convert $from $middle $start 50] 50]
                set worst [expr {max($worst, [matrix_error $direct $path])}]
            }
        }
    }
    puts "twoport: largest difference between direct conversions and paths through a third kind is [format %.2g $worst]"
    expr {$worst < 1e-12}
} -result 1

test twoport-entries-differ {the network's entries are unequal in every kind} -body {
    set same {}
    foreach kind $kinds {
        set entries [twoport::convert h $kind $network 50]
        if {[llength [lsort -unique $entries]] != 4} {
            lappend same $kind
        }
    }
    set same
} -result {}

test twoport-s-hand {S of a series 25 + j50 ohm at 75 ohm matches a hand calculation} -body {
    # Series impedance Z: A = 1, B = Z, C = 0, D = 1, so S11 = Z / (Z + 150)
    # and S21 = 150 / (Z + 150). Written out, Z + 150 = 175 + j50, |.|^2 = 33125,
    # S11 = (6875 + j7500) / 33125 and S21 = (26250 - j7500) / 33125.
    set chain [complex_matrix 1 0 25 50 0 0 1 0]
    set s [twoport::convert abcd s $chain 75]
    set hand [complex_matrix [expr {6875.0 / 33125}] [expr {7500.0 / 33125}] \
        [expr {26250.0 / 33125}] [expr {-7500.0 / 33125}] \
        [expr {26250.0 / 33125}] [expr {-7500.0 / 33125}] \
        [expr {6875.0 / 33125}] [expr {7500.0 / 33125}]]
    set error [matrix_error $hand $s]
    puts "twoport: S11 [complex::format [lindex $s 0]], S21 [complex::format [lindex $s 2]], error [format %.2g $error]"
    expr {$error < 1e-12}
} -result 1

test twoport-s-hand-swapped {the same series impedance at 50 ohm does not give the 75 ohm values} -body {
    set chain [complex_matrix 1 0 25 50 0 0 1 0]
    set s [twoport::convert abcd s $chain 50]
    format %.6f [complex::re [lindex $s 0]]
} -result [format %.6f [expr {(25.0 * 125 + 50 * 50) / (125.0 ** 2 + 50 ** 2)}]]

test twoport-singular-h-to-z {H with h12 and h22 both zero has no Z-parameters} -body {
    set open_output [complex_matrix 10 0 0 0 5 0 0 0]
    error_of {twoport::convert h z $open_output}
} -result "twoport: h22 is zero, so the network has no Z-parameters"

test twoport-singular-y-to-z {a singular Y matrix has no Z-parameters} -body {
    set series [complex_matrix 0.01 0 -0.01 0 -0.01 0 0.01 0]
    error_of {twoport::convert y z $series}
} -result "twoport: the Y matrix is singular, so the network has no Z-parameters"

test twoport-s-through-y {S of a network without Z goes through Y} -body {
    set open_output [complex_matrix 10 0 0 0 5 0 0 0]
    set s [twoport::convert h s $open_output 50]
    lmap entry $s {format %.6f [complex::re $entry]}
} -result {-0.666667 0.000000 -8.333333 1.000000}

test twoport-through-line {a through line, with neither Z nor Y, goes to S through ABCD and back} -body {
    set through [complex_matrix 0 0 1 0 -1 0 0 0]
    set s [twoport::convert h s $through 50]
    list [lmap entry $s {format %.6f [complex::re $entry]}] \
        [matrix_error $through [twoport::convert s h $s 50]]
} -result {{0.000000 1.000000 1.000000 0.000000} 0.0}

test twoport-abcd-route-agrees {the ABCD route to S and back agrees with the route through Z} -body {
    set chain [twoport::convert h abcd $network]
    set through_z [twoport::convert abcd s $chain 75]
    set through_chain [twoport::abcd_to_s $chain 75]
    set back [twoport::s_to_abcd $through_z 75]
    set errors [list [matrix_error $through_z $through_chain] [matrix_error $chain $back]]
    puts "twoport: ABCD route against the Z route, errors [lmap e $errors {format %.2g $e}]"
    expr {[tcl::mathfunc::max {*}$errors] < 1e-12}
} -result 1

test twoport-no-route-to-s {a network with no Z, Y or ABCD has no route to S} -body {
    set none [complex_matrix 0 0 1 0 0 0 0 0]
    error_of {twoport::convert h s $none 50}
} -result "twoport: no S-parameters from these H-parameters, because h22 is zero, so the network has no Z-parameters, and h11 is zero, so the network has no Y-parameters, and h21 is zero, so the network has no ABCD-parameters"

test twoport-bad-reference {a reference impedance of zero, below zero or not a number is refused} -body {
    lmap z0 {0 -50 fifty ""} {error_of {twoport::convert h s $network $z0}}
} -result [list \
    "twoport: the reference impedance '0' is not a positive real number of ohms" \
    "twoport: the reference impedance '-50' is not a positive real number of ohms" \
    "twoport: the reference impedance 'fifty' is not a positive real number of ohms" \
    "twoport: the reference impedance '' is not a positive real number of ohms"]

test twoport-bad-kind {an unknown kind is refused} -body {
    error_of {twoport::convert h t $network}
} -result "twoport: unknown kind 't', expected one of h, y, z, abcd, s"

test twoport-garbled-matrix {three entries or a garbled number are refused} -body {
    list [error_of {twoport::convert h y [lrange $network 0 2]}] \
        [string match "twoport: the H-parameters * are not four finite complex numbers" \
            [error_of {twoport::convert h y [lreplace $network 1 1 {0.02 O.07}]}]]
} -result [list "twoport: the H-parameters '[lrange $network 0 2]' are not four finite complex numbers" 1]

test complex-divide-by-zero {a division by zero names the divisor} -body {
    error_of {complex::div [complex::make 1] [complex::make 0] h21}
} -result "h21 is zero"

test matrix-inverse-cancels {a determinant lost to rounding counts as zero} -body {
    set nearly [complex_matrix 0.1 0 0.3 0 0.2 0 0.6000000000000001 0]
    error_of {matrix::inverse $nearly Y}
} -result "the determinant of Y is zero"

cleanupTests
