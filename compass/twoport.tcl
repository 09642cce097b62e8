# Two-port conversions

namespace eval ::drive_compass::twoport {
    namespace path ::drive_compass

    # Kinds, with the name of each in messages
    variable kinds {h H y Y z Z abcd ABCD s S}

    # Divisor, its name in messages, and the four numerators of each conversion
    variable formulas {
        z,h {p22 z22 {delta p12 -p21 one}}
        h,z {p22 h22 {delta p12 -p21 one}}
        y,h {p11 y11 {one -p12 p21 delta}}
        h,y {p11 h11 {one -p12 p21 delta}}
        z,abcd {p21 z21 {p11 delta one p22}}
        y,abcd {p21 y21 {-p22 -one -delta -p11}}
        h,abcd {p21 h21 {-delta -p11 -p22 -one}}
        abcd,z {p21 C {p11 delta one p22}}
        abcd,y {p12 B {p22 -delta -one p11}}
        abcd,h {p22 D {p12 delta -one p21}}
    }
}

# Check a kind
proc ::drive_compass::twoport::check_kind {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "twoport: unknown kind '$kind', expected one of [join [dict keys $kinds] {, }]"
    }
}

# Check a matrix of four finite complex entries
proc ::drive_compass::twoport::check_matrix {kind m} {
    if {![matrix::is_finite $m]} {
        error "twoport: the [name $kind]-parameters '$m' are not four finite complex numbers"
    }
}

# Check a reference impedance
proc ::drive_compass::twoport::check_reference {z0} {
    if {![string is double -strict $z0] || !($z0 > 0.0) || $z0 > 1e300} {
        error "twoport: the reference impedance '$z0' is not a positive real number of ohms"
    }
}

# Name a kind
proc ::drive_compass::twoport::name {kind} {
    variable kinds
    return [dict get $kinds $kind]
}

# Divide an entry, turning a zero divisor into a conversion error
proc ::drive_compass::twoport::quotient {numerator denominator divisor to} {
    if {[catch {complex::div $numerator $denominator} value]} {
        error "twoport: $divisor is zero, so the network has no [name $to]-parameters"
    }
    return $value
}

# Convert between the immittance and chain kinds
# Each conversion other than Z to Y and back divides four terms by one entry.
proc ::drive_compass::twoport::direct {from to m} {
    variable formulas
    if {"$from,$to" in {z,y y,z}} {
        if {[catch {matrix::inverse $m} inverse]} {
            error "twoport: the [name $from] matrix is singular, so the network has no [name $to]-parameters"
        }
        return $inverse
    }
    if {![dict exists $formulas $from,$to]} {
        error "twoport: no direct conversion from [name $from] to [name $to]"
    }
    lassign [dict get $formulas $from,$to] divisor divisor_name numerators

    # Name the terms, then divide each
    lassign $m p11 p12 p21 p22
    set terms [dict create one [complex::make 1.0] p11 $p11 p12 $p12 p21 $p21 p22 $p22 delta [matrix::det $m]]
    set result {}
    foreach numerator $numerators {
        set term [dict get $terms [string trimleft $numerator -]]
        if {[string match -* $numerator]} {
            set term [complex::neg $term]
        }
        lappend result [quotient $term [dict get $terms $divisor] $divisor_name $to]
    }
    return $result
}

# Convert Z or Y to S at a real reference impedance
proc ::drive_compass::twoport::to_s {from m z0} {
    set identity [matrix::identity]
    if {$from eq "z"} {
        set normal [matrix::scale $m [complex::make [expr {1.0 / $z0}]]]
        set numerator [matrix::sub $normal $identity]
        set denominator [matrix::add $normal $identity]
    } else {
        set normal [matrix::scale $m [complex::make $z0]]
        set numerator [matrix::sub $identity $normal]
        set denominator [matrix::add $identity $normal]
    }
    if {[catch {matrix::inverse $denominator} inverse]} {
        error "twoport: the network has no S-parameters at $z0 ohm"
    }
    return [matrix::mul $numerator $inverse]
}

# Convert S at a real reference impedance to Z or Y
proc ::drive_compass::twoport::from_s {to m z0} {
    set identity [matrix::identity]
    if {$to eq "z"} {
        set numerator [matrix::add $identity $m]
        set denominator [matrix::sub $identity $m]
        set factor $z0
    } else {
        set numerator [matrix::sub $identity $m]
        set denominator [matrix::add $identity $m]
        set factor [expr {1.0 / $z0}]
    }
    if {[catch {matrix::inverse $denominator} inverse]} {
        error "twoport: the network has no [name $to]-parameters"
    }
    return [matrix::scale [matrix::mul $numerator $inverse] [complex::make $factor]]
}

# Convert a two-port from one kind to another
# S needs the reference impedance, the same real value at both ports. S is
# reached through Z, or through Y or ABCD where Z does not exist.
proc ::drive_compass::twoport::convert {from to m {z0 ""}} {
    check_kind $from
    check_kind $to
    check_matrix $from $m
    if {"s" in [list $from $to]} {
        check_reference $z0
    }

    # Convert directly where no S is involved
    if {$from eq $to} {
        set result $m
    } elseif {"s" ni [list $from $to]} {
        set result [direct $from $to $m]
    } else {
        set result [through_s $from $to $m $z0]
    }

    # Refuse a result that overflowed
    if {![matrix::is_finite $result]} {
        error "twoport: the [name $from] to [name $to] conversion gave entries that are not finite"
    }
    return $result
}

# Convert ABCD to S at a real reference impedance
proc ::drive_compass::twoport::abcd_to_s {m z0} {
    lassign $m a b c d
    set series [complex::scale $b [expr {1.0 / $z0}]]
    set shunt [complex::scale $c $z0]
    set sum [complex::add $a $series $shunt $d]
    set two [complex::make 2.0]
    return [list \
        [quotient [complex::sub [complex::add $a $series] $shunt $d] $sum "A + B/Z0 + C Z0 + D" s] \
        [quotient [complex::scale [matrix::det $m] 2.0] $sum "A + B/Z0 + C Z0 + D" s] \
        [quotient $two $sum "A + B/Z0 + C Z0 + D" s] \
        [quotient [complex::add [complex::sub $series $a $shunt] $d] $sum "A + B/Z0 + C Z0 + D" s]]
}

# Convert S at a real reference impedance to ABCD
proc ::drive_compass::twoport::s_to_abcd {m z0} {
    lassign $m s11 s12 s21 s22
    set one [complex::make 1.0]
    set loop [complex::mul $s12 $s21]
    set twice [complex::scale $s21 2.0]
    set a [complex::add [complex::mul [complex::add $one $s11] [complex::sub $one $s22]] $loop]
    set b [complex::scale [complex::sub [complex::mul [complex::add $one $s11] [complex::add $one $s22]] $loop] $z0]
    set c [complex::scale [complex::sub [complex::mul [complex::sub $one $s11] [complex::sub $one $s22]] $loop] \
        [expr {1.0 / $z0}]]
    set d [complex::add [complex::mul [complex::sub $one $s11] [complex::add $one $s22]] $loop]
    return [lmap entry [list $a $b $c $d] {quotient $entry $twice S21 abcd}]
}

# Convert to or from S through Z, Y or ABCD, the first that exists
proc ::drive_compass::twoport::through_s {from to m z0} {
    set reasons {}
    foreach hub {z y abcd} {
        if {$from eq "s"} {
            set failed [catch {
                set middle [expr {$hub eq "abcd" ? [s_to_abcd $m $z0] : [from_s $hub $m $z0]}]
                expr {$to eq $hub ? $middle : [direct $hub $to $middle]}
            } result]
        } else {
            set failed [catch {
                set middle [expr {$from eq $hub ? $m : [direct $from $hub $m]}]
                expr {$hub eq "abcd" ? [abcd_to_s $middle $z0] : [to_s $hub $middle $z0]}
            } result]
        }
        if {!$failed} {
            return $result
        }
        lappend reasons [string map {"twoport: " ""} $result]
    }
    error "twoport: no [name $to]-parameters from these [name $from]-parameters, because [join $reasons {, and }]"
}
