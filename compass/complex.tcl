# Complex numbers and 2x2 complex matrices

package require math::complexnumbers

namespace eval ::drive_compass::complex {
    namespace path ::drive_compass

    # Relative size below which a difference of two products counts as zero
    variable cancellation 1e-12
}

namespace eval ::drive_compass::matrix {
    namespace path ::drive_compass
}

# Make a complex number
proc ::drive_compass::complex::make {real {imaginary 0.0}} {
    return [::math::complexnumbers::complex [expr {double($real)}] [expr {double($imaginary)}]]
}

# Take the parts
proc ::drive_compass::complex::re {z} {
    return [::math::complexnumbers::real $z]
}

proc ::drive_compass::complex::im {z} {
    return [::math::complexnumbers::imag $z]
}

# Add, subtract and multiply any number of terms
proc ::drive_compass::complex::add {z args} {
    foreach term $args {
        set z [::math::complexnumbers::+ $z $term]
    }
    return $z
}

proc ::drive_compass::complex::sub {z args} {
    foreach term $args {
        set z [::math::complexnumbers::- $z $term]
    }
    return $z
}

proc ::drive_compass::complex::mul {z args} {
    foreach factor $args {
        set z [::math::complexnumbers::* $z $factor]
    }
    return $z
}

# Divide, naming the divisor when it is zero
proc ::drive_compass::complex::div {numerator denominator {name divisor}} {
    if {[re $denominator] == 0.0 && [im $denominator] == 0.0} {
        error "$name is zero"
    }
    return [::math::complexnumbers::/ $numerator $denominator]
}

# Invert, naming the value when it is zero
proc ::drive_compass::complex::inverse {z {name value}} {
    return [div [make 1.0] $z $name]
}

# Scale by a real number
proc ::drive_compass::complex::scale {z factor} {
    return [make [expr {[re $z] * $factor}] [expr {[im $z] * $factor}]]
}

# Negate and conjugate
proc ::drive_compass::complex::neg {z} {
    return [make [expr {-[re $z]}] [expr {-[im $z]}]]
}

proc ::drive_compass::complex::conj {z} {
    return [::math::complexnumbers::conj $z]
}

# Take the magnitude, the angle in degrees and the square root
proc ::drive_compass::complex::abs {z} {
    return [expr {hypot([re $z], [im $z])}]
}

proc ::drive_compass::complex::angle_deg {z} {
    return [expr {atan2([im $z], [re $z]) * 180.0 / acos(-1.0)}]
}

proc ::drive_compass::complex::sqrt {z} {
    return [::math::complexnumbers::sqrt $z]
}

# Make j times a real number
proc ::drive_compass::complex::j {value} {
    return [make 0.0 $value]
}

# Take a difference of two products, refusing one lost to rounding
# A determinant that cancels to within rounding is zero in all but name, and
# dividing by it would return numbers of no meaning.
proc ::drive_compass::complex::product_difference {a b c d {name difference}} {
    variable cancellation
    set first [mul $a $b]
    set second [mul $c $d]
    set difference [sub $first $second]
    set size [expr {max([abs $first], [abs $second])}]
    if {[abs $difference] <= $cancellation * $size} {
        return [make 0.0]
    }
    return $difference
}

# Check that a value is a finite complex number
proc ::drive_compass::complex::is_finite {z} {
    if {[llength $z] != 2} {
        return 0
    }
    foreach part $z {
        if {![string is double -strict $part] || $part != $part || abs($part) > 1e308} {
            return 0
        }
    }
    return 1
}

# Print a value
proc ::drive_compass::complex::format {z {digits 6}} {
    return [::format "%.${digits}g%+.${digits}gj" [re $z] [im $z]]
}

# Make a 2x2 matrix from its entries by rows
proc ::drive_compass::matrix::make {m11 m12 m21 m22} {
    return [list $m11 $m12 $m21 $m22]
}

# Take one entry, rows and columns counted from 1
proc ::drive_compass::matrix::entry {m row column} {
    return [lindex $m [expr {2 * ($row - 1) + $column - 1}]]
}

# Make the identity
proc ::drive_compass::matrix::identity {} {
    return [make [complex::make 1.0] [complex::make 0.0] [complex::make 0.0] [complex::make 1.0]]
}

# Add, subtract and scale entry by entry
proc ::drive_compass::matrix::add {m n} {
    return [lmap a $m b $n {complex::add $a $b}]
}

proc ::drive_compass::matrix::sub {m n} {
    return [lmap a $m b $n {complex::sub $a $b}]
}

proc ::drive_compass::matrix::scale {m factor} {
    return [lmap a $m {complex::mul $a $factor}]
}

# Multiply two matrices
proc ::drive_compass::matrix::mul {m n} {
    lassign $m a b c d
    lassign $n e f g h
    return [make [complex::add [complex::mul $a $e] [complex::mul $b $g]] \
        [complex::add [complex::mul $a $f] [complex::mul $b $h]] \
        [complex::add [complex::mul $c $e] [complex::mul $d $g]] \
        [complex::add [complex::mul $c $f] [complex::mul $d $h]]]
}

# Take the determinant
proc ::drive_compass::matrix::det {m} {
    lassign $m a b c d
    return [complex::product_difference $a $d $b $c]
}

# Invert, naming the matrix when it is singular
proc ::drive_compass::matrix::inverse {m {name matrix}} {
    lassign $m a b c d
    set determinant [det $m]
    set reciprocal [complex::inverse $determinant "the determinant of $name"]
    return [make [complex::mul $d $reciprocal] [complex::neg [complex::mul $b $reciprocal]] \
        [complex::neg [complex::mul $c $reciprocal]] [complex::mul $a $reciprocal]]
}

# Check that every entry is finite
proc ::drive_compass::matrix::is_finite {m} {
    if {[llength $m] != 4} {
        return 0
    }
    foreach z $m {
        if {![complex::is_finite $z]} {
            return 0
        }
    }
    return 1
}
