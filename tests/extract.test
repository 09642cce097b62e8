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
    dict create temp 27 rise 13.641936 gm 2.8326172e-02 go $go gpi 5.6798460e-05 gmu 4.1642137e-08 gx 1.9721321e-02 \
        cbe 8.7693472e-15 cbc 3.6916383e-16 cbcx 1.1273257e-34 cbep 8.5213710e-16 cbcp 1.1335769e-15 \
        cbco 5.9e-16 cbeo 2.0705298e-16 re 28.52 rbx 25.863675 rbi 82.106903 rcx 52.0 rci 51.6 \
        xre -0.42 xrbx 0.9 xrbi 0.0 xrcx 0.245 xrci 0.0 tnom 27.0 rsub 400.0 csub 2.15e-14 cbcp_stacked 9.9504534e-16 \
        rth 11351.98 cth 1e-12
}

# Join two nodes that an inductor shorts at DC
proc join_nodes {parents_name first second} {
    upvar $parents_name parents
    set first [node_root parents $first]
    set second [node_root parents $second]
    if {$first ne $second} {
        dict set parents $first $second
    }
}

# Find the node that stands for a group of shorted nodes
proc node_root {parents_name node} {
    upvar $parents_name parents
    while {[dict exists $parents $node]} {
        set node [dict get $parents $node]
    }
    return $node
}

# Find the DC collector-emitter voltage of every npn13G2 in a deck
# Only what the tool's decks hold is read: DC voltage sources, inductors as
# shorts, capacitors and resistors as parts that fix no voltage, ports and
# the npn13G2 instances. Anything
# else, a node that no source fixes, and a source that the control script
# alters on a collector or emitter leave the voltage undecided, which is an
# error, never a pass.
proc deck_vce {path} {
    set handle [open $path]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set parents {}
    set sources {}
    set devices {}
    set altered {}
    set control 0
    set number 1
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set where "[file tail $path] line $number"

        # Read the control script for alter lines only
        if {[lindex $words 0] eq ".control"} {
            set control 1
            continue
        }
        if {[lindex $words 0] eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            if {[lindex $words 0] eq "alter"} {
                lappend altered [lindex $words 1]
            }
            continue
        }
        if {[llength $words] == 0 || [string match {[*.]*} [lindex $words 0]]} {
            continue
        }

        # Read one element
        switch -glob -- [lindex $words 0] {
            v* {
                lassign $words name positive negative
                set value [lindex $words 3]
                if {$value eq "dc"} {
                    set value [lindex $words 4]
                }
                if {![string is double -strict $value]} {
                    error "$where: the source $name has no DC value that can be read"
                }
                lappend sources [list $name $positive $negative $value]
            }
            l* {
                join_nodes parents [lindex $words 1] [lindex $words 2]
            }
            c* - r* {}
            x* {
                set model [lsearch -exact $words npn13g2]
                if {$model < 4} {
                    error "$where: an instance that is not an npn13G2 with its nodes"
                }
                lappend devices [list [lindex $words 0] [lindex $words 1] [lindex $words 3]]
            }
            default {
                error "$where: '[string trim $line]' is no element that the reader knows"
            }
        }
    }

    # Solve the node voltages from the sources
    set voltages [dict create [node_root parents 0] 0.0]
    set changed 1
    while {$changed} {
        set changed 0
        foreach source $sources {
            lassign $source name positive negative value
            set positive [node_root parents $positive]
            set negative [node_root parents $negative]
            if {[dict exists $voltages $negative] && ![dict exists $voltages $positive]} {
                dict set voltages $positive [expr {[dict get $voltages $negative] + $value}]
                set changed 1
            } elseif {[dict exists $voltages $positive] && ![dict exists $voltages $negative]} {
                dict set voltages $negative [expr {[dict get $voltages $positive] - $value}]
                set changed 1
            }
        }
    }

    # Take each device's VCE
    set found {}
    foreach device $devices {
        lassign $device name collector emitter
        foreach node [list $collector $emitter] {
            set root [node_root parents $node]
            if {![dict exists $voltages $root]} {
                error "[file tail $path]: no source fixes node $node of $name"
            }
            foreach source $sources {
                lassign $source source_name positive negative
                set ends [list [node_root parents $positive] [node_root parents $negative]]
                if {$source_name in $altered && $root ne [node_root parents 0] && $root in $ends} {
                    error "[file tail $path]: the control script alters $source_name, which drives node $node of $name"
                }
            }
        }
        lappend found $name [expr {[dict get $voltages [node_root parents $collector]] - [dict get $voltages [node_root parents $emitter]]}]
    }
    if {[llength $found] == 0} {
        error "[file tail $path]: no npn13G2 in the deck"
    }
    return $found
}

# Find the largest VCE over every deck of a folder
proc largest_vce {folder} {
    set decks [lsort [glob -nocomplain -directory $folder *.sp]]
    if {[llength $decks] == 0} {
        error "no deck in $folder"
    }
    set largest ""
    foreach deck $decks {
        foreach {name vce} [deck_vce $deck] {
            puts [format "extract.test: %s %s has a VCE of %.4f V" [file tail $deck] $name $vce]
            if {$largest eq "" || $vce > [lindex $largest 2]} {
                set largest [list [file tail $deck] $name $vce]
            }
        }
    }
    return $largest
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

# Record the output conductance of a hot device three ways
# ngspice's DC and transient solutions agree, and its .ac linearizes the
# self-heating with the opposite sign (finding R21). The test fails, and
# says so, once a later ngspice makes .ac agree with its own DC.
# The transient runs with tight tolerances, because the step moves Ic by
# about a thousandth and the default reltol is as large.
test extract-thermal-three-ways {at 3 mA the DC and transient output conductances agree within 1 percent and the .ac one at 1 kHz has the opposite sign} -body {
    set bias [extraction extract-thermal-three-ways corner typ temp 27 nx 1 ic 3e-3 vce 1.2]
    set vbe [dict get $bias vbe]
    set lines [list "npn13G2 output conductance from DC, a transient step and .ac" \
        ".lib cornerHBT.lib hbt_typ" \
        ".temp 27"]
    foreach {name collector} {low "1.195" high "1.2" step "pwl(0 1.195 10n 1.195 11n 1.2)" ac "1.2 ac 1"} {
        lappend lines "V$name c_$name 0 $collector" "Vbase_$name b_$name 0 $vbe" "X$name c_$name b_$name 0 0 npn13G2 Nx=1"
    }
    lappend lines \
        ".options reltol=1e-7 abstol=1e-15 vntol=1e-10" \
        ".control" \
        "set num_threads=1" \
        "option numdgt=12" \
        "op" \
        "let dc_slope = (i(vlow) - i(vhigh)) / 0.005" \
        "print dc_slope" \
        "tran 0.1n 400n 0 0.2n" \
        "let last = length(time) - 1" \
        "let transient_slope = (i(vstep)\[0\] - i(vstep)\[last\]) / 0.005" \
        "print transient_slope" \
        "ac lin 1 1e3 1e3" \
        "let ac_conductance = real(-i(vac))" \
        "print ac_conductance" \
        ".endc" ".end" ""
    set folder [file join $::runs extract-thermal-three-ways deck]
    set text [ngspice::run [ngspice::write_deck $folder thermal.sp [join $lines \n]]]
    set values [ngspice::values $text {dc_slope transient_slope ac_conductance}]
    dict with values {}
    puts [format "extract.test: output conductance with self-heating, DC step %+.5g uS, 5 mV transient step %+.5g uS, .ac at 1 kHz %+.5g uS" \
        [expr {$dc_slope * 1e6}] [expr {$transient_slope * 1e6}] [expr {$ac_conductance * 1e6}]]
    set sign [expr {$ac_conductance < 0.0 ? "opposite" : "ngspice's .ac now has the sign of its DC slope, so finding R21 no longer holds"}]
    list [expr {$dc_slope > 0.0}] [expr {abs($transient_slope / $dc_slope - 1.0) <= 0.01}] $sign
} -result {1 1 opposite}

puts "extract.test: the electrothermal branch"

# Hold the branch at 1 kHz against the DC slope at fixed VBE
# Well below the thermal pole the branch's Re(y22) is the output
# conductance of the hot device, +752 uS at this bias (finding R21).
test extract-thermal-hand-check {at 3 mA Re(y22) of the thermal branch at 1 kHz is within 2 percent of the DC slope at fixed VBE with self-heating} -body {
    set result [extraction extract-thermal-hand-check corner typ temp 27 nx 1 ic 3e-3 vce 1.2]
    set branch [extract::low_frequency_conductance [dict get $result point]]
    within "Re(y22) of the branch at 1 kHz against the DC slope" [dict get $result hot_conductance] $branch 0.02
} -result 1

# Hold the simulator's sign against ngspice's own .ac at 1 kHz
test extract-thermal-simulator-sign {at 3 mA the branch with the simulator's sign gives Re(y22) at 1 kHz within 1 percent of ngspice's .ac} -body {
    set result [extraction extract-thermal-simulator-sign corner typ temp 27 nx 1 ic 3e-3 vce 1.2]
    set lines [list "npn13G2 output conductance from .ac" ".lib cornerHBT.lib hbt_typ" ".temp 27" \
        "Vcollector c 0 1.2 ac 1" "Vbase b 0 [dict get $result vbe]" "X1 c b 0 0 npn13G2 Nx=1" \
        ".control" "set num_threads=1" "option numdgt=12" "ac lin 1 1e3 1e3" \
        "let ac_conductance = real(-i(vcollector))" "print ac_conductance" ".endc" ".end" ""]
    set folder [file join $::runs extract-thermal-simulator-sign deck]
    set text [ngspice::run [ngspice::write_deck $folder ac.sp [join $lines \n]]]
    set measured [dict get [ngspice::values $text ac_conductance] ac_conductance]
    set point [bias_point::with_thermal [dict get $result point] simulator]
    within "Re(y22) of the branch with the simulator's sign at 1 kHz against .ac" $measured \
        [extract::low_frequency_conductance $point] 0.01
} -result 1

# Hold the power derivatives against the isothermal model at 1 kHz
# P = IB VBE + IC VCE, so dP/dVBE = IB + VBE y11 + VCE y21 and
# dP/dVCE = IC + VBE y12 + VCE y22 at fixed temperature.
test extract-thermal-power-derivatives {at 3 mA the finite-difference dP/dVBE and dP/dVCE are within 2 percent of the isothermal model's Y at 1 kHz} -body {
    set result [extraction extract-thermal-power-derivatives corner typ temp 27 nx 1 ic 3e-3 vce 1.2]
    set y [twoport::convert h y [hbt_model::h_parameters ce [bias_point::with_thermal [dict get $result point] off] 1e3]]
    lassign [lmap entry $y {complex::re $entry}] y11 y12 y21 y22
    set vbe [dict get $result isothermal_vbe]
    set vce [dict get $result vce]
    set ic [dict get $result ic]
    set ib [expr {$ic / [dict get $result beta]}]
    set elements [dict get $result elements]
    list [within "dP/dVBE against IB + VBE y11 + VCE y21" [expr {$ib + $vbe * $y11 + $vce * $y21}] \
            [dict get $elements dp_dvbe] 0.02] \
        [within "dP/dVCE against IC + VBE y12 + VCE y22" [expr {$ic + $vbe * $y12 + $vce * $y22}] \
            [dict get $elements dp_dvce] 0.02] \
        [within "dP/dT against VBE dIB/dT + VCE dIC/dT" \
            [expr {$vbe * [dict get $elements dib_dt] + $vce * [dict get $elements dic_dt]}] [dict get $elements dp_dt] 0.01]
} -result {1 1 1}

puts "extract.test: decks that mix isothermal and self-heated devices"

# An isothermal npn13G2 ahead of a self-heated one in a deck heats anyway
# (finding R24), so no deck of a run folder may hold both kinds.
test extract-deck-kinds {an extraction's run folder passes, and a deck that mixes the two kinds fails in either order} -body {
    set result [extraction extract-deck-kinds corner typ temp 27 nx 1 ic 1e-3 vce 1.2]
    set empty [file join $::runs extract-deck-kinds empty]
    file mkdir $empty
    set folder [file join $::cases deck_kinds]
    puts "extract.test: deck kind cases in $folder"
    list [extract::check_deck_kinds [dict get $result folder]] \
        [extract::check_deck_kinds [file join $folder separate_decks]] \
        [regsub {^.*/} [error_of {extract::check_deck_kinds [file join $folder isothermal_first]}] {}] \
        [regsub {^.*/} [error_of {extract::check_deck_kinds [file join $folder heated_first]}] {}] \
        [regsub {^.*/} [error_of {extract::check_deck_kinds $empty}] {}]
} -result {{} {} {mixed.sp holds 1 isothermal and 1 self-heated npn13G2 devices, and an isothermal device ahead of a self-heated one heats anyway} {mixed.sp holds 1 isothermal and 1 self-heated npn13G2 devices, and an isothermal device ahead of a self-heated one heats anyway} {empty holds no deck}}

puts "extract.test: temperatures away from 27 C"

# Away from tnom the isothermal device carries a little more current than
# the self-heated one at the same VBE, so its decks find their own VBE.
test extract-temperatures {at 0, 60 and 85 C the extraction writes its element set and prediction, with the isothermal VBE within 1 mV} -body {
    set outcome {}
    foreach temp {0 60 85} {
        set result [extraction [file join extract-temperatures $temp] corner typ temp $temp nx 1 ic 1e-3 vce 1.2]
        set shift [expr {1e3 * ([dict get $result isothermal_vbe] - [dict get $result vbe])}]
        puts [format "extract.test: %s C, VBE %.5f V, isothermal VBE %.5f V, %+.3f mV apart" \
            $temp [dict get $result vbe] [dict get $result isothermal_vbe] $shift]
        set folder [dict get $result folder]
        lappend outcome [expr {abs($shift) <= 1.0 && [file isfile [file join $folder elements.txt]]
            && [file isfile [file join $folder prediction.txt]]}]
    }
    set outcome
} -result {1 1 1}

puts "extract.test: the breakdown rule in every deck"

test extract-decks-vce-1.5 {no deck of an extraction at VCE 1.5 V puts an HBT above 1.5 V} -body {
    set result [extraction extract-decks-vce-1.5 corner typ temp 27 nx 1 ic 1e-3 vce 1.5]
    lassign [largest_vce [dict get $result folder]] deck name vce
    puts [format "extract.test: the largest VCE is %.4f V, of %s in %s" $vce $name $deck]
    list [llength [glob -directory [dict get $result folder] *.sp]] [expr {$vce <= 1.5}] [expr {$vce >= 1.5 - 1e-12}]
} -result {6 1 1}

test extract-decks-reader {the deck reader finds 1.505 V and 1.51 V, the larger of two decks in both orders, and fails where it can't decide} -body {
    set folder [file join $cases vce_decks]
    puts "extract.test: deck reader cases in $folder"
    list [deck_vce [file join $folder step_upward.sp]] [deck_vce [file join $folder emitter_lifted.sp]] \
        [largest_vce [file join $folder order_a]] [largest_vce [file join $folder order_b]] \
        [error_of {deck_vce [file join $folder through_resistor.sp]}] \
        [error_of {deck_vce [file join $folder altered_collector.sp]}] \
        [error_of {deck_vce [file join $folder continued_line.sp]}] \
        [regsub {^.*/} [error_of {largest_vce [file join $folder no_such_folder]}] {}]
} -result {{x_low 1.495 x_high 1.505} {x1 1.51} {b.sp xhigh 1.45} {a.sp xhigh 1.45} {through_resistor.sp: no source fixes node c of x1} {altered_collector.sp: the control script alters vcollector, which drives node c of x1} {continued_line.sp line 6: an instance that is not an npn13G2 with its nodes} no_such_folder}

puts "extract.test: quasi-saturation and the C_mu rule"

test extract-quasi-saturation {11 mA at Nx=1 is refused as quasi-saturation, 1 mA at Nx=1 and 9 mA at Nx=10 pass} -body {
    set message [error_of {extraction extract-quasi-saturation/refused corner typ temp 27 nx 1 ic 0.011 vce 1.2}]
    puts "extract.test: $message"
    set passed {}
    foreach {nx ic} {1 1e-3 10 9e-3} {
        set result [extraction extract-quasi-saturation/nx$nx corner typ temp 27 nx $nx ic $ic vce 1.2]
        puts [format "extract.test: Nx=%d at %.3g mA, intrinsic VBC %+.4f V, summed C_mu %.4g fF against %.4g fF" \
            $nx [expr {$ic * 1e3}] [dict get $result vbc] [expr {[dict get $result elements c_mu] * 1e15}] \
            [expr {[dict get $result c_mu_y12] * 1e15}]]
        lappend passed [expr {[dict get $result vbc] < 0.0}]
    }
    list [string match "extract: the intrinsic base-collector junction is forward-biased by 0.8* V, above the 0.4 V that the tool accepts, so the device is in quasi-saturation, see *ce.log" $message] \
        [dict get $::errorCode] {*}$passed
} -result {1 {DRIVE_COMPASS QUASI_SATURATION} 1 1}

test extract-junction-limit {the intrinsic VBC is accepted at 0.4 V and refused just past it} -body {
    puts "extract.test: VBC 0.4 V and 0.401 V"
    list [extract::check_junction 0.4 ce.log] [error_of {extract::check_junction 0.401 ce.log}] \
        [catch {extract::check_junction nan ce.log}]
} -result {{} {extract: the intrinsic base-collector junction is forward-biased by 0.401 V, above the 0.4 V that the tool accepts, so the device is in quasi-saturation, see ce.log} 1}

test extract-c-mu-rule {a summed C_mu 4.9 percent off passes and 5.1 percent off fails, above and below} -body {
    puts "extract.test: summed C_mu of 1.949, 2.051, 2.102 and 1.898 fF against 2 fF"
    list [extract::check_c_mu 2.098e-15 2e-15 ce.log] [extract::check_c_mu 1.902e-15 2e-15 ce.log] \
        [error_of {extract::check_c_mu 2.102e-15 2e-15 ce.log}] [error_of {extract::check_c_mu 1.898e-15 2e-15 ce.log}]
} -result {{} {} {extract: the summed C_mu is 2.102 fF and -Im(Y12)/w of the CE data 2 fF, more than 5 percent apart, see ce.log} {extract: the summed C_mu is 1.898 fF and -Im(Y12)/w of the CE data 2 fF, more than 5 percent apart, see ce.log}}

puts "extract.test: the bias search and its settings"

test extract-gx-refused {a VBIC gx of zero or below is refused} -body {
    puts "extract.test: gx of 0 and -1e-3 S"
    list [error_of {extract::elements [dict replace [vbic_op -2.458568e-06] gx 0.0]}] \
        [error_of {extract::elements [dict replace [vbic_op -2.458568e-06] gx -1e-3]}]
} -result {{extract: VBIC gives gx = 0.0 S, so the intrinsic base resistance is unknown} {extract: VBIC gives gx = -1e-3 S, so the intrinsic base resistance is unknown}}

test extract-current-range {a collector current of zero, below zero, just over 1 A or garbled is refused, and 1 A passes the settings} -body {
    puts "extract.test: --ic 0, -1e-3, 1.01, 1e-3x and 1"
    set messages [lmap ic {0 -1e-3 1.01 1e-3x} {
        error_of {extract::settings [list ic $ic folder unused]}
    }]
    lappend messages [dict get [extract::settings {ic 1 folder unused}] ic]
} -result {{extract: the collector current '0' is not a positive number of A} {extract: the collector current '-1e-3' is not a positive number of A} {extract: the collector current '1.01' is not a positive number of A} {extract: the collector current '1e-3x' is not a positive number of A} 1}

test extract-search-unconverged {a bias search that runs out of steps stops the extraction} -setup {
    set saved $::drive_compass::extract::search_steps
    set ::drive_compass::extract::search_steps 1
} -body {
    puts "extract.test: a search of one step"
    set message [error_of {extraction extract-search-unconverged corner typ temp 27 nx 1 ic 1e-3 vce 1.2}]
    string match "extract: the bias search ended * in ln(Ic) from 1e-3 A, see *ce.log" $message
} -cleanup {
    set ::drive_compass::extract::search_steps $saved
} -result 1

test extract-search-nan {a search whose miss is not a number fails} -body {
    puts "extract.test: a miss of nan"
    error_of {extract::check_search nan 1e-3 ce.log}
} -result {extract: the bias search ended nan in ln(Ic) from 1e-3 A, see ce.log}

puts "extract.test: the command"

test extract-default-folder {the default run folder names the current or the VBE that was given} -body {
    set tool [file join $root bin drive-compass]
    set folders {}
    foreach option {{--ic 1e-3} {--vbe 0.87}} {
        lassign [run_command [info nameofexecutable] $tool extract {*}$option] status output
        puts "extract.test: drive-compass extract $option exited $status"
        regexp -line {^files: (.*)$} $output -> folder
        lappend folders $status [file tail $folder]
    }
    set folders
} -result {0 typ_27C_nx1_vce1.2_ic1e-3 0 typ_27C_nx1_vce1.2_vbe0.87}

# Hold the printout line by line, with the run folder left out
test extract-printout {the printout of one extraction at typ, 27 C and 1 mA is held line by line} -body {
    set result [extraction extract-printout corner typ temp 27 nx 1 ic 1e-3 vce 1.2]
    lassign [capture_stdout {extract::report $result}] code value printed
    set printed [string map [list [dict get $result folder] FOLDER] [string trimright $printed \n]]
    set expected [join [lsearch -all -inline -not [split [read_case extract_printout.txt] \n] "#*"] \n]
    set differences [line_differences $expected $printed]
    foreach difference $differences {
        puts "extract.test: $difference"
    }
    list $code [llength [split $printed \n]] $differences
} -result {0 35 {}}

cleanupTests
