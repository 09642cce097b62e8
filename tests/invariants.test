# Gain and stability invariant tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
load_compass

# Make a Y network whose Rollett k is the one asked for
# The real part of y11 is solved from k = (2 Re y11 Re y22 - Re(y12 y21)) / |y12 y21|.
proc network_with_k {k} {
    set y12 [complex::make -1e-4 -5e-4]
    set y21 [complex::make 3e-2 -1e-2]
    set y22 [complex::make 1e-3 2e-3]
    set product [complex::mul $y12 $y21]
    set real [expr {($k * [complex::abs $product] + [complex::re $product]) / (2.0 * [complex::re $y22])}]
    return [list [complex::make $real 1e-2] $y12 $y21 $y22]
}

# Evaluate the invariants of a network given in one kind
proc invariants_of {kind network} {
    set values [dict create k [invariants::rollett_k $kind $network] msg [invariants::msg $kind $network] \
        u [invariants::mason_u $kind $network] mu [invariants::mu $kind $network]]
    if {![catch {invariants::gma $kind $network} gain]} {
        dict set values gma $gain
        dict set values eq16 [invariants::stable_gain_eq16 $kind $network]
    }
    return $values
}

# Compare the invariants of a Y network across every kind
proc invariance_error {y} {
    set reference [invariants_of y $y]
    set worst 0.0
    foreach kind {h z s abcd} {
        set values [invariants_of $kind [twoport::convert y $kind $y 50]]
        if {[dict keys $values] ne [dict keys $reference]} {
            error "the $kind form gives [dict keys $values] where Y gives [dict keys $reference]"
        }
        dict for {name value} $reference {
            set worst [expr {max($worst, [relative_error $value [dict get $values $name]])}]
        }
    }
    return [list $worst [dict keys $reference]]
}

set stable [network_with_k 2.5]
set potentially_unstable [complex_matrix 2e-3 4e-3 -1e-5 -6e-5 3.5e-2 -8e-3 1e-4 3e-4]

puts "invariants.test: k, MSG, U, mu and G_MA in H, Y, Z, S and ABCD"

test invariants-stable-network {k, MSG, U, mu, G_MA and equation 16 agree in every kind at k = 2.5} -body {
    lassign [invariance_error $stable] worst names
    puts "invariants: [join $names {, }] agree across H, Y, Z, S and ABCD within [format %.2g $worst]"
    list $names [expr {$worst < 1e-9}]
} -result {{k msg u mu gma eq16} 1}

test invariants-unstable-network {k, MSG, U and mu agree in every kind at k below 1} -body {
    lassign [invariance_error $potentially_unstable] worst names
    puts "invariants: [join $names {, }] agree within [format %.2g $worst], k = [format %.4f [invariants::rollett_k y $potentially_unstable]]"
    list $names [expr {$worst < 1e-9}]
} -result {{k msg u mu} 1}

test invariants-u-equation-3-in-h {equation 3 taken literally in H gives another U than in Y} -body {
    lassign [twoport::convert y h $potentially_unstable] h11 h12 h21 h22
    set literal [expr {[complex::abs [complex::sub $h21 $h12]] ** 2 / (4.0 * ([complex::re $h11] * [complex::re $h22] \
        - [complex::re $h12] * [complex::re $h21]))}]
    set u [invariants::mason_u y $potentially_unstable]
    puts [format "invariants: U is %.2f from Y and H, equation 3 taken literally in H gives %.2f" $u $literal]
    expr {[relative_error $u $literal] > 0.1}
} -result 1

test invariants-eq16-is-msg-over-2k {equation 16 equals MSG / (2k)} -body {
    set ratio [expr {[invariants::stable_gain_eq16 y $stable] * 2.0 * [invariants::rollett_k y $stable] \
        / [invariants::msg y $stable]}]
    format %.12f $ratio
} -result 1.000000000000

test invariants-k-1p1 {at k = 1.1 equation 16 lies 1.50 dB below G_MA} -body {
    set network [network_with_k 1.1]
    set gap [expr {[invariants::db [invariants::gma y $network]] - [invariants::db [invariants::stable_gain_eq16 y $network]]}]
    puts [format "invariants: k = %.4f, G_MA over equation 16 is %.3f dB" [invariants::rollett_k y $network] $gap]
    format %.2f $gap
} -result 1.50

test invariants-k-1-step {at k = 1 G_MA equals MSG and equation 16 is 3.01 dB lower} -body {
    set network [network_with_k 1.0]
    set msg [invariants::db [invariants::msg y $network]]
    list [format %.6f [expr {[invariants::db [invariants::gma y $network]] - $msg}]] \
        [format %.2f [expr {$msg - [invariants::db [invariants::stable_gain_eq16 y $network]]}]]
} -result {0.000000 3.01}

test invariants-gma-below-k-1 {G_MA just below k = 1 is an error} -body {
    error_of {invariants::gma y [network_with_k 0.999]}
} -match glob -result "invariants: G_MA needs k >= 1 and |delta| < 1, and here k = 0.999 and |delta| = *"

test invariants-gma-unstable-delta {G_MA with k above 1 and |delta| above 1 is an error} -body {
    set s [complex_matrix 2 0 0.1 0 0.1 0 2 0]
    error_of {invariants::gma s $s}
} -result "invariants: G_MA needs k >= 1 and |delta| < 1, and here k = 446.005 and |delta| = 3.99"

test invariants-best-gain-either-side {the figure is MSG just below k = 1 and G_MA just above} -body {
    list [dict get [invariants::best_gain y [network_with_k 0.999]] figure] \
        [dict get [invariants::best_gain y [network_with_k 1.001]] figure]
} -result {MSG G_MA}

test invariants-mu-either-side {mu is above 1 for the stable network and below 1 for the other} -body {
    list [expr {[invariants::mu y $stable] > 1.0}] [expr {[invariants::mu y $potentially_unstable] < 1.0}]
} -result {1 1}

test invariants-unilateral {a unilateral two-port has no MSG and no k} -body {
    set unilateral [complex_matrix 1e-3 0 0 0 4e-2 0 1e-3 0]
    list [error_of {invariants::msg y $unilateral}] [error_of {invariants::rollett_k y $unilateral}]
} -result [list "invariants: the two-port is unilateral or has no forward gain, so MSG is undefined" \
    "invariants: the two-port is unilateral or has no forward gain, so k is undefined"]

test invariants-db-refuses {a ratio of zero, below zero or not a number has no value in dB} -body {
    lmap ratio {0 -1 gain} {error_of {invariants::db $ratio}}
} -result [list "invariants: a power ratio of '0' has no value in dB" \
    "invariants: a power ratio of '-1' has no value in dB" \
    "invariants: a power ratio of 'gain' has no value in dB"]

cleanupTests
