# npn13G2 extraction tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests extract]
source [file join $root tests helpers.tcl]
load_compass

# Boltzmann constant over the electron charge, and the nf of the npn13G2 model card
set volt_per_kelvin 8.617333262e-5
set emission_coefficient 1.018
set pi [expr {acos(-1.0)}]

# Extract in an empty run folder of the test's own
proc extraction {folder args} {
    set path [file join $::runs $folder]
    file delete -force $path
    return [extract::run {*}$args folder $path]
}

# Print and judge a figure against its reference
proc within {label reference figure tolerance} {
    set error [relative_error $reference $figure]
    puts [format "extract.test: %s, %.5g against %.5g, off by %.1f percent, tolerance %.0f percent" \
        $label $figure $reference [expr {100.0 * $error}] [expr {100.0 * $tolerance}]]
    expr {$error <= $tolerance}
}

# Read the first row of a Touchstone file of S data in RI form
proc first_s_row {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set option ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match !* $line]} {
            continue
        }
        if {[string match #* $line]} {
            set option [string toupper [join [lrange $line 1 end]]]
            continue
        }
        if {$option ne "HZ S RI R 50"} {
            error "$path has the option line '$option', expected '# Hz S RI R 50'"
        }
        if {[llength $line] != 9 || [lsearch -not -exact [lmap value $line {string is double -strict $value}] 1] >= 0} {
            error "unparsed Touchstone row in $path: '$line'"
        }
        return $line
    }
    error "no data row in $path"
}

# Multiply two complex numbers given as real and imaginary parts
proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Find -Im(Y12)/w of the first row, with Y12 = -2 S12 / (z0 ((1 + S11)(1 + S22) - S12 S21))
proc c_mu_of_first_row {path} {
    lassign [first_s_row $path] frequency s11r s11i s21r s21i s12r s12i s22r s22i
    lassign [times [list [expr {1.0 + $s11r}] $s11i] [list [expr {1.0 + $s22r}] $s22i]] product_r product_i
    lassign [times [list $s12r $s12i] [list $s21r $s21i]] feedback_r feedback_i
    set delta_r [expr {50.0 * ($product_r - $feedback_r)}]
    set delta_i [expr {50.0 * ($product_i - $feedback_i)}]
    set size [expr {$delta_r ** 2 + $delta_i ** 2}]
    set y12_i [expr {-2.0 * ($s12i * $delta_r - $s12r * $delta_i) / $size}]
    return [list $frequency [expr {-$y12_i / (2.0 * $::pi * $frequency)}]]
}

# Keep PDK_ROOT as the caller set it
proc save_pdk_root {} {
    set ::saved_pdk_root [array get ::env PDK_ROOT]
}

# Put PDK_ROOT back as it was
proc restore_pdk_root {} {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $::saved_pdk_root
}

# Write a VBIC operating point as the CE deck of a 1 mA typ run prints it
proc vbic_op {go} {
    dict create temp 27 rise 13.641936 gm 2.8326172e-02 go $go gpi 5.6798460e-05 gx 1.9721321e-02 \
        cbe 8.7693472e-15 cbc 3.6916383e-16 cbcx 1.1273257e-34 cbep 8.5213710e-16 cbcp 1.1335769e-15 \
        cbco 5.9e-16 re 28.52 rbx 25.863675 rbi 82.106903 rcx 52.0 rci 51.6 \
        xre -0.42 xrbx 0.9 xrbi 0.0 xrcx 0.245 xrci 0.0 tnom 27.0
}

puts "extract.test: C_mu against the .sp data"

test extract-cmu-y12 {the summed C_mu at 1 mA is within 5 percent of -Im(Y12)/w of the CE data} -body {
    set result [extraction extract-cmu-y12 corner typ temp 27 nx 1 ic 1e-3 vce 1.2]
    set parts [dict get $result c_mu_parts]
    set summed [expr {[dict get $parts cbc] + [dict get $parts cbcx] + [dict get $parts cbep] + [dict get $parts cbco]}]
    lassign [c_mu_of_first_row [dict get $result ce_touchstone]] frequency measured
    puts "extract.test: C_mu parts $parts"
    list [expr {$frequency == 1e9}] [within "summed C_mu against -Im(Y12)/w at 1 GHz" $measured $summed 0.05] \
        [expr {[relative_error $summed [dict get $result elements c_mu]] < 1e-9}] \
        [expr {[relative_error $measured [dict get $result c_mu_y12]] < 1e-6}]
} -result {1 1 1 1}

puts "extract.test: output conductance and equation 21"

test extract-go-sign {a VBIC go of the wrong sign is refused, and the right sign is mapped} -body {
    puts "extract.test: go of +2.458568e-6 S and of zero against -2.458568e-6 S"
    set ro [dict get [extract::elements [vbic_op -2.458568e-06]] ro]
    list [error_of {extract::elements [vbic_op 2.458568e-06]}] [error_of {extract::elements [vbic_op 0.0]}] \
        [expr {[relative_error [expr {1.0 / 2.458568e-06}] $ro] < 1e-9}]
} -result [list "extract: VBIC gives go = 2.459e-06 S, so the output conductance -go is not positive" \
    "extract: VBIC gives go = 0 S, so the output conductance -go is not positive" 1]

# Equation 21 takes beta as gm r_pi of Fig. 1. The DC beta Ic/Ib of the
# result is about a fifth larger at 1 mA and would raise G_e,l by more
# than a third.
test extract-eq21 {equation 21 on the extracted point at 1 mA matches a hand calculation within 1 percent} -body {
    set result [extraction extract-eq21 corner typ temp 27 nx 1 ic 1e-3 vce 1.2]
    dict with result elements {}
    set beta [expr {$gm * $r_pi}]
    set hand [expr {$ro * $beta * $beta / (4.0 * ($rb + $r_pi + $beta * $rex))}]
    within "G_e,l of equation 21 against the hand calculation" $hand \
        [hbt_model::gain_ce_low_eq21 [dict get $result point]] 0.01
} -result 1

# The emitter degeneration takes the small-signal beta gm r_pi, as above
test extract-output-conductance {the terminal output conductance at 1 mA is positive and within 15 percent of -go degenerated by the emitter} -body {
    set result [extraction extract-output-conductance corner typ temp 27 nx 1 ic 1e-3 vce 1.2]
    set terminal [dict get $result terminal_conductance]
    set go [expr {-[dict get $result go]}]
    dict with result elements {}
    set beta [expr {$gm * $r_pi}]
    set degenerated [expr {$go / (1.0 + $beta * $rex / ($r_pi + $rb + $rex) + $go * ($rc + $rex))}]
    list [expr {$terminal > 0.0}] \
        [within "degenerated -go in S against the VCE step at the terminals" $terminal $degenerated 0.15]
} -result {1 1}

puts "extract.test: gm and f_T at 0.1 mA"

# nf comes from the typ model card, and VT is taken at the heated junction
test extract-gm {gm at 0.1 mA is within 5 percent of Ic / (nf VT)} -body {
    set result [extraction extract-gm corner typ temp 27 nx 1 ic 1e-4 vce 1.2]
    set kelvin [expr {27.0 + [dict get $result rise] + 273.15}]
    set ideal [expr {[dict get $result ic] / ($emission_coefficient * $volt_per_kelvin * $kelvin)}]
    within [format "gm against Ic / (nf VT) at %.2f K" $kelvin] $ideal [dict get $result elements gm] 0.05
} -result 1

test extract-ft {f_T of the .sp data at 0.1 mA is within 5 percent of gm / (2 pi (C_pi + C_mu))} -body {
    set result [extraction extract-ft corner typ temp 27 nx 1 ic 1e-4 vce 1.2]
    dict with result elements {}
    set formula [expr {$gm / (2.0 * $pi * ($c_pi + $c_mu))}]
    within "f_T in Hz, f |h21| at 20 GHz against gm / (2 pi (C_pi + C_mu))" $formula [dict get $result f_t] 0.05
} -result 1

puts "extract.test: corners"

test extract-corners-rex {rex at 1 mA is larger at wcs and smaller at bcs than at typ} -body {
    set rex {}
    foreach corner {typ wcs bcs} {
        set result [extraction [file join extract-corners-rex $corner] corner $corner temp 27 nx 1 ic 1e-3 vce 1.2]
        dict set rex $corner [dict get $result elements rex]
    }
    puts [format "extract.test: rex %.3f ohm at bcs, %.3f ohm at typ, %.3f ohm at wcs" \
        [dict get $rex bcs] [dict get $rex typ] [dict get $rex wcs]]
    list [expr {[dict get $rex wcs] > [dict get $rex typ]}] [expr {[dict get $rex bcs] < [dict get $rex typ]}]
} -result {1 1}

test extract-corner-alias {tt is the typ section} -body {
    puts "extract.test: corner names tt and typ"
    list [extract::corner tt] [extract::corner typ]
} -result {typ typ}

puts "extract.test: ngspice output"

test extract-read-garbled {a garbled number in a log is refused with the log named} -body {
    puts "extract.test: a log with a garbled ic"
    set log [file join $runs extract-read-garbled ce.log]
    extract::read_values "vbase = 8.7469952e-01\nic = 1.00000x0e-03\nib = 1.6355947e-06\n" {vbase ic ib} $log
} -returnCodes error -result "extract: unparsed value in 'ic = 1.00000x0e-03', see [file join $runs extract-read-garbled ce.log]"

test extract-read-missing {a log without a value is refused with the log named} -body {
    puts "extract.test: a log without go"
    set log [file join $runs extract-read-missing ce.log]
    extract::read_values "@q.x1.qnpn13g2\[gm\] = 2.8326172e-02\n@q.x1.qnpn13g2\[gpi\] = 5.6798460e-05\n" \
        {@q.x1.qnpn13g2[gm] @q.x1.qnpn13g2[go] @q.x1.qnpn13g2[gpi]} $log
} -returnCodes error -result "extract: no value for @q.x1.qnpn13g2\[go\], see [file join $runs extract-read-missing ce.log]"

puts "extract.test: refusals"

test extract-pdk-root-empty {a PDK_ROOT that holds no kit stops the extraction} -setup {
    save_pdk_root
    set empty [file join $runs empty_pdk_root]
    file delete -force $empty
    file mkdir $empty
    set ::env(PDK_ROOT) $empty
} -body {
    puts "extract.test: PDK_ROOT at an empty folder"
    set message [error_of {extraction extract-pdk-root-empty corner typ ic 1e-3}]
    expr {$message eq "ngspice: PDK_ROOT=$empty holds no kit ihp-sg13g2" ? 1 : $message}
} -cleanup {
    restore_pdk_root
} -result 1

test extract-unknown-corner {an unknown corner is refused} -body {
    puts "extract.test: corner ff"
    extraction extract-unknown-corner corner ff ic 1e-3
} -returnCodes error -result "extract: unknown corner 'ff', expected one of typ, bcs, wcs"

test extract-unknown-kit {a kit that is not under PDK_ROOT is refused} -body {
    puts "extract.test: kit nokit"
    set message [error_of {extraction extract-unknown-kit corner typ ic 1e-3 kit nokit}]
    expr {$message eq "ngspice: PDK_ROOT=$::env(PDK_ROOT) holds no kit nokit" ? 1 : $message}
} -result 1

test extract-vce-breakdown {a VCE of 1.6 V is refused by the breakdown rule before any run} -body {
    puts "extract.test: VCE 1.6 V"
    set folder [file join $runs extract-vce-breakdown]
    list [error_of {extraction extract-vce-breakdown corner typ ic 1e-3 vce 1.6}] [file exists $folder]
} -result {{bias_point: Q1 (ce) has a VCE of 1.6 V, above the 1.5 V limit of the breakdown rule} 0}

puts "extract.test: bias search"

test extract-bias-search-0.3ma {the extracted ic at 0.3 mA equals the request within 1e-6} -body {
    set result [extraction extract-bias-search-0.3ma corner typ temp 27 nx 1 ic 3e-4 vce 1.2]
    puts [format "extract.test: ic %.8g A for 3e-4 A at VBE %.6f V" [dict get $result ic] [dict get $result vbe]]
    expr {[relative_error 3e-4 [dict get $result ic]] <= 1e-6}
} -result 1

test extract-bias-search-3ma {the extracted ic at 3 mA equals the request within 1e-6} -body {
    set result [extraction extract-bias-search-3ma corner typ temp 27 nx 1 ic 3e-3 vce 1.2]
    puts [format "extract.test: ic %.8g A for 3e-3 A at VBE %.6f V" [dict get $result ic] [dict get $result vbe]]
    expr {[relative_error 3e-3 [dict get $result ic]] <= 1e-6}
} -result 1

puts "extract.test: the kit's thermal loop in ngspice"

# Record the sign of ngspice's small-signal self-heating against its DC
# The tool's model has no thermal loop while these two disagree, so this
# test fails once ngspice's .ac agrees with its own DC slope, and the
# thermal loop must then be weighed again.
test extract-thermal-ac-sign {at 3 mA the .ac output conductance at 100 kHz has the opposite sign to the DC slope with self-heating} -body {
    set bias [extraction extract-thermal-ac-sign corner typ temp 27 nx 1 ic 3e-3 vce 1.2]
    set vbe [dict get $bias vbe]
    set deck [join [list "npn13G2 self-heating at DC and at 100 kHz" \
        ".lib cornerHBT.lib hbt_typ" \
        ".temp 27" \
        "Vlow c_low 0 1.195" \
        "Blow_base b_low 0 V=$vbe" \
        "Xlow c_low b_low 0 0 npn13G2 Nx=1" \
        "Vhigh c_high 0 1.205" \
        "Bhigh_base b_high 0 V=$vbe" \
        "Xhigh c_high b_high 0 0 npn13G2 Nx=1" \
        "Vac c_ac 0 1.2 ac 1" \
        "Bac_base b_ac 0 V=$vbe" \
        "Xac c_ac b_ac 0 0 npn13G2 Nx=1" \
        ".control" \
        "set num_threads=1" \
        "option numdgt=9" \
        "let dc_slope = 0" \
        "let ac_conductance = 0" \
        "op" \
        "let dc_slope = (i(vlow) - i(vhigh)) / 0.01" \
        "ac lin 1 1e5 1e5" \
        "let ac_conductance = real(-i(vac))" \
        "print dc_slope" \
        "print ac_conductance" \
        ".endc" ".end" ""] \n]
    set folder [file join $::runs extract-thermal-ac-sign deck]
    set text [ngspice::run [ngspice::write_deck $folder thermal.sp $deck]]
    set values [ngspice::values $text {dc_slope ac_conductance}]
    set slope [dict get $values dc_slope]
    set conductance [dict get $values ac_conductance]
    puts [format "extract.test: output conductance with self-heating, DC slope %+.4g uS, .ac at 100 kHz %+.4g uS" \
        [expr {$slope * 1e6}] [expr {$conductance * 1e6}]]
    list [expr {$slope > 0.0}] [expr {$conductance < 0.0}]
} -result {1 1}

cleanupTests
