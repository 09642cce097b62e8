# Gain and stability invariants

namespace eval ::drive_compass::invariants {
    namespace path ::drive_compass

    # Reference impedance of delta and mu unless one is given
    variable reference_ohm 50.0
}

# Take an immittance or hybrid form of any two-port
# k, MSG, U and G_MA come out the same from Y, Z or H, so S and ABCD go
# through Y, or Z or H where Y does not exist. The reference impedance of S
# only scales Y by a real number, which none of them sees.
proc ::drive_compass::invariants::immittance {kind m} {
    variable reference_ohm
    twoport::check_kind $kind
    if {$kind in {y z h}} {
        twoport::check_matrix $kind $m
        return [list $kind $m]
    }
    set reasons {}
    foreach target {y z h} {
        if {![catch {twoport::convert $kind $target $m $reference_ohm} result]} {
            return [list $target $result]
        }
        lappend reasons $result
    }
    error "invariants: no Y, Z or H form of these [twoport::name $kind]-parameters: [join $reasons {; }]"
}

# Take the reverse-forward product, refusing a unilateral two-port
proc ::drive_compass::invariants::loop_product {m what} {
    lassign $m p11 p12 p21 p22
    set product [complex::mul $p12 $p21]
    if {[complex::abs $product] == 0.0} {
        error "invariants: the two-port is unilateral or has no forward gain, so $what is undefined"
    }
    return $product
}

# MSG = |p21/p12|, "On the Operation Configuration of SiGe HBTs Based on
# Power Gain Analysis", equation 9
proc ::drive_compass::invariants::msg {kind m} {
    lassign [immittance $kind $m] form m
    lassign $m p11 p12 p21 p22
    loop_product $m "MSG"
    return [expr {[complex::abs $p21] / [complex::abs $p12]}]
}

# Rollett's k, "Modeling Advanced Avalanche Effects for Bipolar Transistor
# Circuit Design", equation 4
proc ::drive_compass::invariants::rollett_k {kind m} {
    lassign [immittance $kind $m] form m
    lassign $m p11 p12 p21 p22
    set product [loop_product $m "k"]
    set numerator [expr {2.0 * [complex::re $p11] * [complex::re $p22] - [complex::re $product]}]
    return [expr {$numerator / [complex::abs $product]}]
}

# Stable gain of equation 16 of the power gain paper, equal to MSG / (2k)
# It is the large-k limit of G_MA and is printed beside it, never used for it.
proc ::drive_compass::invariants::stable_gain_eq16 {kind m} {
    variable reference_ohm
    lassign [twoport::convert $kind h $m $reference_ohm] h11 h12 h21 h22
    set denominator [expr {4.0 * [complex::re $h11] * [complex::re $h22] \
        - 2.0 * [complex::re [complex::mul $h21 $h12]]}]
    if {!($denominator > 0.0)} {
        error "invariants: the denominator of equation 16 is $denominator, so its stable gain is undefined"
    }
    return [expr {[complex::abs $h21] ** 2 / $denominator}]
}

# S-parameter determinant at the reference impedance
proc ::drive_compass::invariants::delta {kind m {z0 ""}} {
    variable reference_ohm
    if {$z0 eq ""} {
        set z0 $reference_ohm
    }
    return [matrix::det [twoport::convert $kind s $m $z0]]
}

# Edwards-Sinsky mu at the reference impedance
proc ::drive_compass::invariants::mu {kind m {z0 ""}} {
    variable reference_ohm
    if {$z0 eq ""} {
        set z0 $reference_ohm
    }
    set s [twoport::convert $kind s $m $z0]
    lassign $s s11 s12 s21 s22
    set determinant [matrix::det $s]
    set denominator [expr {[complex::abs [complex::sub $s22 [complex::mul $determinant [complex::conj $s11]]]] \
        + [complex::abs [complex::mul $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "invariants: the denominator of mu is zero"
    }
    return [expr {(1.0 - [complex::abs $s11] ** 2) / $denominator}]
}

# Mason's U, equation 3 of the avalanche paper
# Equation 3 holds as written for Y and Z but not for H, where it gives a
# different number. The H form takes |h21 + h12| over Re h11 Re h22 +
# Im h12 Im h21, which agrees with Y and Z on every network of the tests.
proc ::drive_compass::invariants::mason_u {kind m} {
    lassign [immittance $kind $m] form m
    lassign $m p11 p12 p21 p22
    if {$form eq "h"} {
        set numerator [expr {[complex::abs [complex::add $p21 $p12]] ** 2}]
        set denominator [expr {4.0 * ([complex::re $p11] * [complex::re $p22] \
            + [complex::im $p12] * [complex::im $p21])}]
    } else {
        set numerator [expr {[complex::abs [complex::sub $p21 $p12]] ** 2}]
        set denominator [expr {4.0 * ([complex::re $p11] * [complex::re $p22] \
            - [complex::re $p12] * [complex::re $p21])}]
    }
    if {$denominator == 0.0} {
        error "invariants: the denominator of U is zero"
    }
    return [expr {$numerator / $denominator}]
}

# G_MA = MSG (k - sqrt(k^2 - 1)), equation 5 of the avalanche paper
# It is the exact available gain only where k >= 1 and |delta| < 1, so
# anywhere else asking for it is an error.
proc ::drive_compass::invariants::gma {kind m {z0 ""}} {
    set k [rollett_k $kind $m]
    set size [complex::abs [delta $kind $m $z0]]
    if {!($k >= 1.0) || !($size < 1.0)} {
        error [format "invariants: G_MA needs k >= 1 and |delta| < 1, and here k = %.6g and |delta| = %.6g" $k $size]
    }
    return [expr {[msg $kind $m] * ($k - sqrt($k * $k - 1.0))}]
}

# Highest gain figure: MSG where k < 1, G_MA where the two-port is stable
proc ::drive_compass::invariants::best_gain {kind m {z0 ""}} {
    set k [rollett_k $kind $m]
    set size [complex::abs [delta $kind $m $z0]]
    if {$k < 1.0} {
        return [dict create figure MSG gain [msg $kind $m] k $k delta $size]
    }
    return [dict create figure G_MA gain [gma $kind $m $z0] k $k delta $size]
}

# Convert a power ratio to decibels
proc ::drive_compass::invariants::db {ratio} {
    if {![string is double -strict $ratio] || !($ratio > 0.0)} {
        error "invariants: a power ratio of '$ratio' has no value in dB"
    }
    return [expr {10.0 * log10($ratio)}]
}
