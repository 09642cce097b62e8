# Invariants of one two-port for a test

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass
namespace path ::drive_compass

# Refuse a usage the script can't serve
if {[llength $argv] != 10} {
    puts stderr "usage: tclsh tests/print_invariants.tcl KIND Z0 RE11 IM11 RE12 IM12 RE21 IM21 RE22 IM22"
    exit 2
}
set parts [lassign $argv kind z0]
set network [lmap {real imaginary} $parts {complex::make $real $imaginary}]

# Print each figure, or the reason it has none
foreach {name script} {
    k {invariants::rollett_k $kind $network}
    msg {invariants::msg $kind $network}
    u {invariants::mason_u $kind $network}
    mu {invariants::mu $kind $network $z0}
    delta {complex::abs [invariants::delta $kind $network $z0]}
    gma {invariants::gma $kind $network $z0}
    eq16 {invariants::stable_gain_eq16 $kind $network}
} {
    if {[catch $script value]} {
        puts "$name error: $value"
    } else {
        puts "$name [format %.17g $value]"
    }
}

# Print every kind, S at the reference impedance
foreach target {h y z abcd s} {
    set matrix [twoport::convert $kind $target $network $z0]
    puts "$target [join [lmap entry $matrix {format {%.17g %.17g} {*}$entry}] { }]"
}
