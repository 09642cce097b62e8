# HBT model and closed form tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

# Make the CE and CB points of a case
proc case_points {name} {
    set path [file join $::cases $name]
    return [list [bias_point::read_file $path ce] [bias_point::read_file $path cb]]
}

# Take the exact gain figure of a configuration
proc exact_gain {configuration point frequency} {
    set h [hbt_model::h_parameters $configuration $point $frequency]
    return [dict get [invariants::best_gain h $h] gain]
}

# Take Rollett's k of a configuration
proc exact_k {configuration point frequency} {
    invariants::rollett_k h [hbt_model::h_parameters $configuration $point $frequency]
}

# Find where the exact k of a configuration reaches 1
proc k_one_frequency {configuration point} {
    set command [list apply {{configuration point frequency} {
        expr {[exact_k $configuration $point $frequency] - 1.0}
    }} $configuration $point]
    dict get [compare::bisect $command 1e9 1e12] frequency
}

# Find the crossing below which one configuration is higher
proc crossing_below {found higher} {
    foreach result $found {
        if {[dict get $result kind] eq "crossing" && [dict get $result below] eq $higher} {
            return [dict get $result frequency]
        }
    }
    error "no crossing with $higher higher below it"
}

# Print and judge a closed form against the exact model
proc within {label closed exact tolerance} {
    set error [relative_error $exact $closed]
    puts [format "hbt_model: %s, closed form %.5g, exact %.5g, off by %.1f percent, tolerance %.0f percent" \
        $label $closed $exact [expr {100.0 * $error}] [expr {100.0 * $tolerance}]]
    expr {$error <= $tolerance}
}

lassign [case_points elements_unit.txt] unit_ce unit_cb
lassign [case_points elements_rb_larger.txt] rb_ce rb_cb
lassign [case_points elements_rex_larger.txt] rex_ce rex_cb

puts "hbt_model.test: equations 1 to 8 and the closed forms on npn13G2-sized element sets"

test hbt-model-hre-sign {Re(h_re) of the CE model at 5 GHz and 1 mA is positive} -body {
    set h12 [lindex [hbt_model::ce_h $unit_ce 5e9] 1]
    puts "hbt_model: h_re at 5 GHz is [complex::format $h12]"
    format %.3f [complex::re $h12]
} -result 0.134

test hbt-model-low-frequency-limits {at 1 kHz h_re is near zero and h_fe is near beta, equations 18 and 19} -body {
    lassign [hbt_model::ce_h $unit_ce 1e3] h11 h12 h21 h22
    set beta [dict get [bias_point::get $unit_ce] beta]
    list [expr {[complex::abs $h12] < 1e-3}] [expr {[relative_error $beta [complex::re $h21]] < 1e-3}]
} -result {1 1}

test hbt-model-cb-low-frequency-limit {at 1 kHz h_fb is near -alpha, equation 24} -body {
    set h21 [lindex [hbt_model::cb_h $unit_cb 1e3] 2]
    set alpha [dict get [bias_point::get $unit_cb] alpha]
    expr {[relative_error [expr {-$alpha}] [complex::re $h21]] < 1e-3}
} -result 1

test hbt-model-bad-frequency {a frequency of zero or not a number is refused} -body {
    list [error_of {hbt_model::ce_h $unit_ce 0}] [error_of {hbt_model::cb_h $unit_cb 2.4GHz}]
} -result [list "hbt_model: the frequency '0' is not a positive number of Hz" \
    "hbt_model: the frequency '2.4GHz' is not a positive number of Hz"]

test hbt-model-zero-divisor {a closed form that divides by a zero rb or rex is refused} -body {
    set elements {gm 0.0386 r_pi 13e3 c_pi 20e-15 c_mu 1.8e-15 rb 0 rex 0 rc 60 ro 680e3}
    set point [bias_point::create Qzero ce 1.2 1e-3 $elements]
    list [error_of {hbt_model::msg_cb_eq14 $point 5e9}] [error_of {hbt_model::k_slope_ce_eq31 $point}]
} -result {{hbt_model: equation 14 needs rb above zero} {hbt_model: equation 31 needs rex above zero}}

test hbt-model-eq11 {equation 11 gives MSG_e at 5 GHz within 1 percent} -body {
    within "MSG_e at 5 GHz (equation 11)" [hbt_model::msg_ce_eq11 $unit_ce 5e9] [exact_gain ce $unit_ce 5e9] 0.01
} -result 1

test hbt-model-eq14 {equation 14 gives MSG_b at 5 GHz within 1 percent} -body {
    within "MSG_b at 5 GHz (equation 14)" [hbt_model::msg_cb_eq14 $unit_cb 5e9] [exact_gain cb $unit_cb 5e9] 0.01
} -result 1

foreach {order ce cb higher} [list rb_larger $rb_ce $rb_cb CE rex_larger $rex_ce $rex_cb CB] {
    test hbt-model-eq15-$order "with $order, MSG_b/MSG_e at 5 GHz is within 2 percent of equation 15 and $higher is higher" -body {
        set ratio [expr {[exact_gain cb $cb 5e9] / [exact_gain ce $ce 5e9]}]
        list [within "MSG_b/MSG_e at 5 GHz, $order (equation 15)" [hbt_model::msg_ratio_eq15 $ce] $ratio 0.02] \
            [expr {$ratio > 1.0 ? "CB" : "CE"}]
    } -result [list 1 $higher]

    test hbt-model-eq27-$order "with $order, CE has the higher gain at 10 kHz (equation 27)" -body {
        set ratio [expr {[exact_gain ce $ce 1e4] / [exact_gain cb $cb 1e4]}]
        puts [format "hbt_model: G_e/G_b at 10 kHz, %s, is %.1f from G_MA" $order $ratio]
        expr {$ratio > 1.0}
    } -result 1

    test hbt-model-eq27-eq16-$order "with $order, equation 27 is within 1 percent of the ratio of equation 16 gains at 10 kHz" -body {
        set ce_h [hbt_model::ce_h $ce 1e4]
        set cb_h [hbt_model::cb_h $cb 1e4]
        set ratio [expr {[invariants::stable_gain_eq16 h $ce_h] / [invariants::stable_gain_eq16 h $cb_h]}]
        within "G_e,l/G_b,l from equation 16, $order (equation 27)" [hbt_model::gain_ratio_low_eq27 $ce] $ratio 0.01
    } -result 1
}

test hbt-model-eq21 {equation 21 gives the CE G_MA at 10 kHz within 1 percent} -body {
    within "G_e,l at 10 kHz (equation 21)" [hbt_model::gain_ce_low_eq21 $unit_ce] [exact_gain ce $unit_ce 1e4] 0.01
} -result 1

test hbt-model-eq26 {equation 26 gives the CB G_MA at 10 kHz within 20 percent} -body {
    within "G_b,l at 10 kHz (equation 26)" [hbt_model::gain_cb_low_eq26 $unit_cb] [exact_gain cb $unit_cb 1e4] 0.2
} -result 1

test hbt-model-eq31 {equation 31 places k_CE = 1 within 20 percent of the exact model} -body {
    set closed [expr {1.0 / (2.0 * acos(-1.0) * [hbt_model::k_slope_ce_eq31 $unit_ce])}]
    within "f at k_CE = 1 (equation 31)" $closed [k_one_frequency ce $unit_ce] 0.2
} -result 1

test hbt-model-eq30 {equation 30 places k_CB = 1 within 20 percent of the exact model} -body {
    set closed [expr {1.0 / (2.0 * acos(-1.0) * [hbt_model::k_slope_cb_eq30 $unit_cb])}]
    within "f at k_CB = 1 (equation 30)" $closed [k_one_frequency cb $unit_cb] 0.2
} -result 1

test hbt-model-eq37 {equation 37 gives the CE G_MA at f_A within 20 percent} -body {
    set frequency [hbt_model::f_a_eq38 $unit_ce]
    within "G_e,h at f_A (equation 37)" [hbt_model::gain_ce_high_eq37 $unit_ce $frequency] \
        [exact_gain ce $unit_ce $frequency] 0.2
} -result 1

foreach {order ce cb} [list unit $unit_ce $unit_cb rb_larger $rb_ce $rb_cb] {
    test hbt-model-eq38-$order "with $order, equation 38 is within 20 percent of the crossing above which CB is higher" -body {
        lassign [compare::run $ce $cb [compare::frequency_grid 1e9 3e11 20]] rows found
        within "f_A, $order (equation 38)" [hbt_model::f_a_eq38 $ce] [crossing_below $found CE] 0.2
    } -result 1
}

test hbt-model-eq39 {with rex + re above rb, equation 39 is within 20 percent of the crossing above which CB is higher} -body {
    lassign [compare::run $rex_ce $rex_cb [compare::frequency_grid 1e6 1e10 20]] rows found
    within "f_B, rex_larger (equation 39)" [hbt_model::f_b_eq39 $rex_ce] [crossing_below $found CE] 0.2
} -result 1

test hbt-model-transit {f_T, f_A and f_B of the unit set match a hand calculation} -body {
    # f_T = 0.0386 / (2 pi 21.8e-15) = 281.8 GHz, and alpha = 501.8 / 502.8,
    # so f_A = 281.8 / (4 x 0.99801) = 70.59 GHz. beta = 501.8 gives
    # f_B = 13157 / (pi 1.8e-15 680e3 (13000 + 501.8 x 28.5)) = 0.1253 GHz.
    list [format %.1f [expr {[hbt_model::transit_frequency $unit_ce] / 1e9}]] \
        [format %.2f [expr {[hbt_model::f_a_eq38 $unit_ce] / 1e9}]] \
        [format %.4f [expr {[hbt_model::f_b_eq39 $unit_ce] / 1e9}]]
} -result {281.8 70.59 0.1253}

puts "hbt_model.test: the substrate branch, the overlap and the stacked junction"

# Take the Y matrix of a configuration
proc model_y {configuration point frequency {stacked 0}} {
    twoport::convert h y [hbt_model::h_parameters $configuration $point $frequency $stacked]
}

# Take the largest distance between two complex numbers over the first's size
proc complex_error {value expected} {
    expr {[complex::abs [complex::sub $value $expected]] / [complex::abs $expected]}
}

set substrate_elements {gm 0.0386 r_pi 13e3 c_pi 20e-15 c_mu 1.8e-15 rb 100 rex 28.5 rc 60 ro 680e3}

# In a hand calculation at 10 GHz, 1/(jw 1 fF) is -j15915.5 ohm and 400 ohm parallel to
# 20 fF is 319.32 - j160.51 ohm, so the branch is 1.2351e-6 + j6.2180e-5 S
test hbt-model-substrate-hand {the substrate branch adds its hand-calculated admittance to Y22 in CE and CB} -body {
    set plain [dict create ce [bias_point::create Q1 ce 1.2 1e-3 $substrate_elements] \
        cb [bias_point::create Q1 cb 1.2 1e-3 $substrate_elements]]
    set branch [dict merge $substrate_elements {c_cs 1e-15 r_sub 400 c_sub 2e-14}]
    set hand [complex::make 1.2351e-6 6.2180e-5]
    lmap configuration {ce cb} {
        set with [model_y $configuration [bias_point::create Q1 $configuration 1.2 1e-3 $branch] 1e10]
        set without [model_y $configuration [dict get $plain $configuration] 1e10]
        set added [complex::sub [matrix::entry $with 2 2] [matrix::entry $without 2 2]]
        set others [lmap entry {1 2 3} {
            complex::abs [complex::sub [lindex $with [expr {$entry - 1}]] [lindex $without [expr {$entry - 1}]]]
        }]
        list [expr {[complex_error $added $hand] < 1e-4}] [expr {[tcl::mathfunc::max {*}$others] < 1e-15}]
    }
} -result {{1 1} {1 1}}

test hbt-model-stacked {a stacked CB device takes c_cs_stacked, 0.5 fF, in place of c_cs} -body {
    set elements [dict merge $substrate_elements {c_cs 1e-15 r_sub 400 c_sub 2e-14 c_cs_stacked 0.5e-15}]
    set point [bias_point::create Q1 cb 1.2 1e-3 $elements]
    set change [complex::sub [matrix::entry [model_y cb $point 1e10 1] 2 2] [matrix::entry [model_y cb $point 1e10] 2 2]]
    set hand [complex::sub [complex::make 3.1197e-7 3.12552e-5] [complex::make 1.2351e-6 6.2180e-5]]
    expr {[complex_error $change $hand] < 1e-4}
} -result 1

test hbt-model-stacked-default {an element set without c_cs_stacked takes c_cs for it} -body {
    set point [bias_point::create Q1 cb 1.2 1e-3 [dict merge $substrate_elements {c_cs 1e-15 r_sub 400 c_sub 2e-14}]]
    dict get [bias_point::get $point] c_cs_stacked
} -result 1e-15

test hbt-model-overlap-hand {the base-emitter overlap adds jw C to Y11 in CE and CB, j1.2566e-5 S for 0.2 fF at 10 GHz} -body {
    lmap configuration {ce cb} {
        set with [model_y $configuration [bias_point::create Q1 $configuration 1.2 1e-3 \
            [dict merge $substrate_elements {c_pi_outer 0.2e-15}]] 1e10]
        set without [model_y $configuration [bias_point::create Q1 $configuration 1.2 1e-3 $substrate_elements] 1e10]
        set added [complex::sub [matrix::entry $with 1 1] [matrix::entry $without 1 1]]
        expr {[complex_error $added [complex::make 0.0 1.25664e-5]] < 1e-4}
    }
} -result {1 1}

test hbt-model-parasitic-refused {a negative substrate element or g_mu is refused} -body {
    lmap name {c_cs r_sub c_sub g_mu c_pi_outer c_cs_stacked} {
        error_of {bias_point::create Q1 ce 1.2 1e-3 [dict merge $substrate_elements [list $name -1e-15]]}
    }
} -result {{bias_point: Q1 has a negative c_cs of -1e-15} {bias_point: Q1 has a negative r_sub of -1e-15} {bias_point: Q1 has a negative c_sub of -1e-15} {bias_point: Q1 has a negative g_mu of -1e-15} {bias_point: Q1 has a negative c_pi_outer of -1e-15} {bias_point: Q1 has a negative c_cs_stacked of -1e-15}}

puts "hbt_model.test: the electrothermal branch"

set thermal_text [read_case elements_thermal.txt]
set thermal_names {r_th c_th dib_dt dic_dt dp_dvbe dp_dvce dp_dt}

# Take the thermal set without its thermal lines
proc isothermal_text {} {
    set lines {}
    foreach line [split $::thermal_text \n] {
        if {[lindex [regsub {#.*$} $line {}] 0] ni $::thermal_names} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Map a CE admittance matrix to the CB ports through the indefinite matrix
proc ce_to_cb {y} {
    lassign $y y11 y12 y21 y22
    return [list [complex::add $y11 $y12 $y21 $y22] [complex::neg [complex::add $y12 $y22]] \
        [complex::neg [complex::add $y21 $y22]] $y22]
}

test hbt-model-thermal-absent {a set without thermal entries and the thermal set in mode off give the same H in CE and CB} -body {
    lmap configuration {ce cb} {
        set plain [bias_point::from_text [isothermal_text] $configuration plain]
        set off [bias_point::with_thermal [bias_point::from_text $thermal_text $configuration thermal] off]
        set error [matrix_error [hbt_model::h_parameters $configuration $plain 2.4e9] \
            [hbt_model::h_parameters $configuration $off 2.4e9]]
        puts [format "hbt_model: %s without thermal entries against mode off, largest difference %.2g" $configuration $error]
        expr {$error == 0.0}
    }
} -result {1 1}

test hbt-model-thermal-cb-mapping {the CB branch equals the CE branch mapped through the indefinite matrix, in both signs} -body {
    set values [bias_point::get [bias_point::from_text $thermal_text ce thermal]]
    set omega [hbt_model::omega 2.4e9]
    lmap sign {1 -1} {
        set mapped [ce_to_cb [hbt_model::thermal_admittance ce $values $omega $sign]]
        set error [matrix_error $mapped [hbt_model::thermal_admittance cb $values $omega $sign]]
        puts [format "hbt_model: CB branch against the mapped CE branch at sign %+d, largest difference %.2g" $sign $error]
        expr {$error < 1e-12}
    }
} -result {1 1}

# Hold the CE output conductance at 1 kHz against a hand calculation
# Well below the thermal pole the branch adds dIc/dT dP/dVCE r_th / (1 - dP/dT r_th)
# with the device's sign, and -dIc/dT dP/dVCE r_th / (1 + dP/dT r_th) with the
# simulator's, 750.7 and -468.1 uS for the 3 mA set.
test hbt-model-thermal-sign {at 1 kHz the branch adds +750.7 uS to Re(y22) of CE in mode device and -468.1 uS in mode simulator, within 0.1 percent} -body {
    set point [bias_point::from_text $thermal_text ce thermal]
    set base [complex::re [matrix::entry [model_y ce [bias_point::with_thermal $point off] 1e3] 2 2]]
    lmap mode {device simulator} hand {750.69e-6 -468.10e-6} {
        set added [expr {[complex::re [matrix::entry [model_y ce [bias_point::with_thermal $point $mode] 1e3] 2 2]] - $base}]
        puts [format "hbt_model: mode %s adds %+.4g uS to Re(y22) at 1 kHz, hand calculation %+.4g uS" \
            $mode [expr {$added * 1e6}] [expr {$hand * 1e6}]]
        expr {[relative_error $hand $added] < 1e-3}
    }
} -result {1 1}

test hbt-model-thermal-parallel {three devices in parallel have three times the Y of one, thermal branch included} -body {
    set one [bias_point::from_text $thermal_text cb one]
    set values [bias_point::get $one]
    set elements [dict remove $values device role vce ic thermal beta alpha re]
    set three [bias_point::create Q1 cb 1.2 9e-3 [bias_point::parallel $elements 3]]
    lmap frequency {1e6 2.4e9} {
        set tripled [lmap entry [model_y cb $one $frequency] {complex::scale $entry 3.0}]
        set error [matrix_error $tripled [model_y cb $three $frequency]]
        puts [format "hbt_model: three in parallel against three times one at %.3g Hz, largest difference %.2g" $frequency $error]
        expr {$error < 1e-9}
    }
} -result {1 1}

cleanupTests
