# HBT small-signal models and closed forms

namespace eval ::drive_compass::hbt_model {
    namespace path ::drive_compass
    variable pi [expr {acos(-1.0)}]
}

# Take the angular frequency of a positive frequency
proc ::drive_compass::hbt_model::omega {frequency} {
    variable pi
    if {![string is double -strict $frequency] || !($frequency > 0.0) || $frequency > 1e300} {
        error "hbt_model: the frequency '$frequency' is not a positive number of Hz"
    }
    return [expr {2.0 * $pi * $frequency}]
}

# Z1 = r_pi / (1 + jw r_pi C_pi)
proc ::drive_compass::hbt_model::z1 {values omega} {
    dict with values {
        return [complex::div [complex::make $r_pi] [complex::make 1.0 [expr {$omega * $r_pi * $c_pi}]]]
    }
}

# Z2 = r_e / (1 + jw r_e C_pi)
proc ::drive_compass::hbt_model::z2 {values omega} {
    dict with values {
        return [complex::div [complex::make $re] [complex::make 1.0 [expr {$omega * $re * $c_pi}]]]
    }
}

# Take a point's values with the C_mu of Fig. 1, the part behind rb
proc ::drive_compass::hbt_model::inner_values {point role} {
    set values [bias_point::get_as $point $role]
    dict set values c_mu [expr {[dict get $values c_mu] - [dict get $values c_mu_outer]}]
    return $values
}

# CE H-parameters, equations 1 to 4 and Fig. 1(a) of "On the Operation
# Configuration of SiGe HBTs Based on Power Gain Analysis"
# Every model takes a bias point handle, never bare elements, so a point
# that the breakdown rule refused can't be evaluated.
proc ::drive_compass::hbt_model::ce_h {point frequency} {
    set values [inner_values $point ce]
    set omega [omega $frequency]
    set z1 [z1 $values $omega]
    dict with values {}

    # Form the terms shared by the four equations
    set cmu_impedance [complex::inverse [complex::make $g_mu [expr {$omega * $c_mu}]] "g_mu + jw C_mu"]
    set gain_term [complex::add [complex::make 1.0] [complex::scale $z1 $gm]]
    set emitter_term [complex::scale $gain_term $rex]
    set denominator [complex::add $cmu_impedance $z1 [complex::scale $gain_term [expr {$rex + $rc}]]]

    # Equation 1
    set h11 [complex::add [complex::make $rb] [complex::div \
        [complex::mul [complex::add $cmu_impedance [complex::make $rc]] [complex::add $z1 $emitter_term]] \
        $denominator "the denominator of equation 1"]]

    # Equation 2
    set h12 [complex::div [complex::add $emitter_term $z1] $denominator "the denominator of equation 2"]

    # Equation 3
    set h21 [complex::div [complex::sub [complex::mul [complex::scale $z1 $gm] $cmu_impedance] $z1 $emitter_term] \
        $denominator "the denominator of equation 3"]

    # Equation 4
    set h22 [complex::add [complex::div $gain_term $denominator "the denominator of equation 4"] \
        [complex::make [expr {1.0 / $ro}]]]
    return [list $h11 $h12 $h21 $h22]
}

# CB H-parameters, equations 5 to 8, Fig. 1(b)
proc ::drive_compass::hbt_model::cb_h {point frequency} {
    set values [inner_values $point cb]
    set omega [omega $frequency]
    set z2 [z2 $values $omega]
    dict with values {}

    # Form the terms shared by the four equations
    set one [complex::make 1.0]
    set jw_cmu [complex::make $g_mu [expr {$omega * $c_mu}]]
    set source_term [complex::sub $one [complex::scale $z2 $gm]]
    set output_path [complex::add $z2 [complex::make $ro]]
    set output_term [complex::div $source_term $output_path "Z2 + r_o"]
    set base_collector [complex::add $one [complex::scale $jw_cmu [expr {$rb + $rc}]]]

    # Equation 5
    set h11 [complex::add [complex::div [complex::scale [complex::add $source_term [complex::scale $jw_cmu $rc]] $rb] \
        $base_collector "the denominator of equation 5"] [complex::make $rex] $z2]

    # Equation 6
    set feedback [complex::add $output_term $jw_cmu]
    set h12 [complex::div [complex::add [complex::scale $feedback $rb] [complex::div $z2 $output_path "Z2 + r_o"]] \
        [complex::add $one [complex::scale $feedback [expr {$rb + $rc}]]] "the denominator of equation 6"]

    # Equation 7
    set h21 [complex::neg [complex::div [complex::add [complex::scale $z2 $gm] [complex::scale $jw_cmu $rb]] \
        $base_collector "the denominator of equation 7"]]

    # Equation 8
    set h22 [complex::inverse [complex::add [complex::make [expr {$rb + $rc}]] \
        [complex::inverse $feedback "jw C_mu + (1 - gm Z2) / (Z2 + r_o)"]] "the denominator of equation 8"]
    return [list $h11 $h12 $h21 $h22]
}

# H-parameters of a configuration, with the outer parts and the substrate
# The outer part joins the base and collector terminals. In CE it bridges
# the two ports, and in CB, where the base is common, it shunts the output.
# The collector-substrate branch shunts the output in both, because the
# substrate sits at the common terminal's AC ground. A stacked device, the
# CB device of a cascode, takes the junction of its higher collector.
proc ::drive_compass::hbt_model::h_parameters {configuration point frequency {stacked 0}} {
    switch -- $configuration {
        ce {
            set h [ce_h $point $frequency]
        }
        cb {
            set h [cb_h $point $frequency]
        }
        default {
            error "hbt_model: unknown configuration '$configuration', expected ce or cb"
        }
    }
    set values [bias_point::get $point]
    if {$stacked} {
        dict set values c_cs [dict get $values c_cs_stacked]
    }
    set outer [dict get $values c_mu_outer]
    set overlap [dict get $values c_pi_outer]
    set sign [bias_point::thermal_sign $point]
    set thermal [expr {$sign != 0 && [bias_point::has_thermal $point]}]
    set degeneration [dict get $values r_degeneration]
    if {$outer == 0.0 && $overlap == 0.0 && [dict get $values c_cs] == 0.0 && !$thermal && $degeneration == 0.0} {
        return $h
    }
    set omega [omega $frequency]
    set zero [complex::make 0.0]

    # Add the outer part of C_mu as an admittance in parallel
    set admittance [complex::j [expr {$omega * $outer}]]
    if {$configuration eq "ce"} {
        set bridge [matrix::make $admittance [complex::neg $admittance] [complex::neg $admittance] $admittance]
    } else {
        set bridge [matrix::make $zero $zero $zero $admittance]
    }

    # Add the base-emitter overlap across the input, which it shunts in both
    set input [matrix::make [complex::j [expr {$omega * $overlap}]] $zero $zero $zero]

    set y [matrix::add [matrix::add [twoport::convert h y $h] $bridge] $input]

    # Add the electrothermal branch
    if {$thermal} {
        set y [matrix::add $y [thermal_admittance $configuration $values $omega $sign]]
    }

    # Add the degeneration in the emitter lead, outside the thermal loop
    # In CE the emitter is common to both ports, in CB it is port 1.
    if {$degeneration != 0.0} {
        set r [complex::make $degeneration]
        set lead [expr {$configuration eq "ce" ? [matrix::make $r $r $r $r] : [matrix::make $r $zero $zero $zero]}]
        set y [twoport::convert z y [matrix::add [twoport::convert y z $y] $lead]]
    }

    # Add the substrate branch from the collector to ground
    set substrate [matrix::make $zero $zero $zero [substrate_admittance $values $omega]]
    return [twoport::convert y h [matrix::add $y $substrate]]
}

# Y of the electrothermal loop, a dI/dT dP/dV^T Z_th / (1 - dP/dT Z_th)
# The power raises the temperature through Z_th = r_th / (1 + jw r_th c_th),
# and the temperature moves the terminal currents. The loop is the same
# device in CE and CB, so the CE derivatives are mapped to the CB ports,
# the emitter taking -(dIb/dT + dIc/dT) and VBE = -V1, VCE = V2 - V1. The
# simulator's sign negates the temperature derivatives of the currents
# and of the power, which reproduces ngspice's .ac of a self-heated device.
proc ::drive_compass::hbt_model::thermal_admittance {configuration values omega sign} {
    dict with values {}
    set current_slopes [list [expr {$sign * $dib_dt}] [expr {$sign * $dic_dt}]]
    set power_slopes [list $dp_dvbe $dp_dvce]
    if {$configuration eq "cb"} {
        lassign $current_slopes base collector
        set current_slopes [list [expr {-($base + $collector)}] $collector]
        set power_slopes [list [expr {-($dp_dvbe + $dp_dvce)}] $dp_dvce]
    }

    # Close the loop through the thermal impedance
    set impedance [complex::div [complex::make $r_th] [complex::make 1.0 [expr {$omega * $r_th * $c_th}]]]
    set loop [complex::sub [complex::make 1.0] [complex::scale $impedance [expr {$sign * $dp_dt}]]]
    set gain [complex::div $impedance $loop "1 - dP/dT Z_th"]
    set entries {}
    foreach current $current_slopes {
        foreach power $power_slopes {
            lappend entries [complex::scale $gain [expr {$current * $power}]]
        }
    }
    return [matrix::make {*}$entries]
}

# Y = 1 / (1/(jw C_cs) + r_sub / (1 + jw r_sub C_sub))
# C_cs is the collector-substrate junction and r_sub with C_sub the
# substrate network under it. A point without C_cs has no branch.
proc ::drive_compass::hbt_model::substrate_admittance {values omega} {
    dict with values {}
    if {$c_cs == 0.0} {
        return [complex::make 0.0]
    }
    set junction [complex::j [expr {-1.0 / ($omega * $c_cs)}]]
    set network [complex::div [complex::make $r_sub] [complex::make 1.0 [expr {$omega * $r_sub * $c_sub}]]]
    return [complex::inverse [complex::add $junction $network] "the substrate branch"]
}

# Take the values of a point, refusing a zero divisor
proc ::drive_compass::hbt_model::divisors_nonzero {point equation args} {
    set values [bias_point::get $point]
    foreach name $args {
        if {[dict get $values $name] == 0.0} {
            error "hbt_model: equation $equation needs $name above zero"
        }
    }
    return $values
}

# Transit frequency gm / (2 pi (C_pi + C_mu))
proc ::drive_compass::hbt_model::transit_frequency {point} {
    variable pi
    set values [bias_point::get $point]
    dict with values {
        return [expr {$gm / (2.0 * $pi * ($c_pi + $c_mu))}]
    }
}

# MSG_e = 1 / (w C_mu (r_ex + r_e)), equation 11
proc ::drive_compass::hbt_model::msg_ce_eq11 {point frequency} {
    set omega [omega $frequency]
    set values [bias_point::get $point]
    dict with values {
        return [expr {1.0 / ($omega * $c_mu * ($rex + $re))}]
    }
}

# MSG_b = alpha / (w r_b C_mu), equation 14
proc ::drive_compass::hbt_model::msg_cb_eq14 {point frequency} {
    set omega [omega $frequency]
    set values [divisors_nonzero $point 14 rb]
    dict with values {
        return [expr {$alpha / ($omega * $rb * $c_mu)}]
    }
}

# MSG_b / MSG_e = alpha (r_ex + 1/gm) / r_b, equation 15
proc ::drive_compass::hbt_model::msg_ratio_eq15 {point} {
    set values [divisors_nonzero $point 15 rb]
    dict with values {
        return [expr {$alpha * ($rex + 1.0 / $gm) / $rb}]
    }
}

# G_e,l = r_o beta^2 / (4 (r_b + r_pi + beta r_ex)), equation 21
proc ::drive_compass::hbt_model::gain_ce_low_eq21 {point} {
    set values [bias_point::get $point]
    dict with values {
        return [expr {$ro * $beta ** 2 / (4.0 * ($rb + $r_pi + $beta * $rex))}]
    }
}

# G_b,l, the full form of equation 26
proc ::drive_compass::hbt_model::gain_cb_low_eq26 {point} {
    set values [bias_point::get $point]
    dict with values {
        set base [expr {$rb + $r_pi}]
        return [expr {$alpha * $beta * $ro / (2.0 * $alpha * $base + 4.0 * $rex + 4.0 * $alpha * $base / $beta)}]
    }
}

# G_e,l / G_b,l, equation 27
proc ::drive_compass::hbt_model::gain_ratio_low_eq27 {point} {
    set values [bias_point::get $point]
    dict with values {
        set base [expr {$rb + $r_pi}]
        return [expr {($beta * $base + 2.0 * $beta * $rex) / (2.0 * $base + 2.0 * $beta * $rex)}]
    }
}

# Slope k_b of the CB stability factor, K = k_b w, equation 30
proc ::drive_compass::hbt_model::k_slope_cb_eq30 {point} {
    set values [bias_point::get $point]
    dict with values {
        return [expr {($rb + 2.0 * $rex) * $c_mu + $re * $c_pi}]
    }
}

# Slope k_e of the CE stability factor, K = k_e w, equation 31
proc ::drive_compass::hbt_model::k_slope_ce_eq31 {point} {
    set values [divisors_nonzero $point 31 rex]
    dict with values {
        return [expr {($rex + 2.0 * $rb) * $c_mu + $re * $c_pi * (1.0 + 2.0 * $rb / $rex)}]
    }
}

# G_e,h = gm / (4 w^2 r_b C_mu (C_mu + C_pi)), equation 37
proc ::drive_compass::hbt_model::gain_ce_high_eq37 {point frequency} {
    set omega [omega $frequency]
    set values [divisors_nonzero $point 37 rb]
    dict with values {
        return [expr {$gm / (4.0 * $omega ** 2 * $rb * $c_mu * ($c_mu + $c_pi))}]
    }
}

# f_A = f_T / (4 alpha), equation 38
# Equating 14 and 37 gives exactly this with f_T = gm / (2 pi (C_pi + C_mu)).
proc ::drive_compass::hbt_model::f_a_eq38 {point} {
    set transit [transit_frequency $point]
    set values [bias_point::get $point]
    dict with values {
        return [expr {$transit / (4.0 * $alpha)}]
    }
}

# f_B, equation 39
proc ::drive_compass::hbt_model::f_b_eq39 {point} {
    variable pi
    set values [bias_point::get $point]
    dict with values {
        return [expr {($rb + $r_pi + 2.0 * $rex) / ($pi * $c_mu * $ro * ($r_pi + $beta * $rex))}]
    }
}
