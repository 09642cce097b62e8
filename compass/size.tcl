# Stage sizing on transducer gain

namespace eval ::drive_compass::size {
    namespace path ::drive_compass

    variable configurations {ce cb cascode}

    # Peak collector current over the peak signal current, for class A
    variable class_a_margin 1.25

    # Least VCE left at the bottom of the swing
    variable saturation_vce 0.4

    # Largest share of the emitter impedance that rex may take
    variable rex_share 0.1

    # Collector currents per stripe of the peak f_T search, Nx = 1
    variable density_grid {1e-3 1.5e-3 2e-3 2.5e-3 3e-3 3.5e-3 4e-3 5e-3}

    # Stripes of one device, and the extra stripes allowed for fewer devices
    variable largest_nx 10
    variable stripe_slack 0.25

    # Current steps above the swing's current, each 25 percent up
    variable current_steps 8
    variable current_factor 1.25

    # Degeneration search range and its end width
    variable largest_degeneration 1000.0
    variable degeneration_width 1e-4

    # Rounds of the rex rule and the degeneration fixed point
    variable rounds 6
}

# Check the settings of one sizing
proc ::drive_compass::size::settings {arguments} {
    variable configurations
    set settings [dict create gain "" freq "" config "" source 50 load 50 power 0 corner typ temp 27 vce 1.2 \
        folder "" kit ""]
    foreach {name value} $arguments {
        if {![dict exists $settings $name]} {
            error "size: unknown setting '$name'"
        }
        dict set settings $name $value
    }
    dict with settings {}
    if {$config ni $configurations} {
        error "size: the configuration '$config' is not one of [join $configurations {, }]"
    }
    foreach {name unit} {gain dB freq Hz source ohm load ohm power dBm} {
        set value [dict get $settings $name]
        if {![string is double -strict $value]} {
            error "size: --$name '$value' is not a number of $unit"
        }
    }
    foreach name {freq source load} {
        if {!([dict get $settings $name] > 0.0)} {
            error "size: --$name must be above zero"
        }
    }
    if {$folder eq ""} {
        error "size: no run folder"
    }
    dict set settings corner [extract::corner $corner]
    bias_point::check_vce Q1 $config $vce
    return $settings
}

# Find the swing and the collector current that carries it
proc ::drive_compass::size::swing {power_dbm load} {
    variable class_a_margin
    set watt [expr {1e-3 * 10.0 ** ($power_dbm / 10.0)}]
    set peak_volt [expr {sqrt(2.0 * $watt * $load)}]
    set peak_current [expr {$peak_volt / $load}]
    return [dict create peak_volt $peak_volt peak_current $peak_current \
        collector_current [expr {$class_a_margin * $peak_current}]]
}

# Find the current per stripe of peak f_T on the grid
# The grid ends at the first current that drives the device into
# quasi-saturation, since f_T only falls from there on.
proc ::drive_compass::size::peak_density {settings} {
    variable density_grid
    set best ""
    set rows {}
    foreach current $density_grid {
        try {
            set result [extract_at $settings 1 $current]
        } trap {DRIVE_COMPASS QUASI_SATURATION} {message} {
            if {$best eq ""} {
                error "size: the least current of the f_T grid is refused. $message"
            }
            puts [format "size: the f_T grid ends below %.4g mA per stripe, where the extraction refuses quasi-saturation" \
                [expr {$current * 1e3}]]
            break
        }
        set f_t [dict get $result f_t]
        lappend rows [list $current $f_t]
        if {$best eq "" || $f_t > [lindex $best 1]} {
            set best [list $current $f_t [dict get [dict get $result elements] rex]]
        }
    }
    lassign $best current f_t rex
    return [dict create density $current f_t $f_t rex_per_stripe $rex rows $rows]
}

# Extract one device of a size in a folder of its own
proc ::drive_compass::size::extract_at {settings nx current} {
    set folder [file join [dict get $settings folder] [format "nx%d_ic%.6g" $nx $current]]
    return [extract::run corner [dict get $settings corner] temp [dict get $settings temp] nx $nx \
        ic $current vce [dict get $settings vce] folder $folder kit [dict get $settings kit]]
}

# Choose Nx and the count of devices for a count of stripes
# The fewest devices win among those within the stripe slack, because each
# device is a route of its own in the layout; the fewest stripes break a tie.
proc ::drive_compass::size::arrangement {stripes} {
    variable largest_nx
    variable stripe_slack
    set best ""
    for {set nx 1} {$nx <= $largest_nx} {incr nx} {
        set count [expr {int(ceil(double($stripes) / $nx))}]
        set total [expr {$nx * $count}]
        if {$total > $stripes * (1.0 + $stripe_slack)} {
            continue
        }
        if {$best eq "" || $count < [lindex $best 1]
                || ($count == [lindex $best 1] && $total < [lindex $best 2])} {
            set best [list $nx $count $total]
        }
    }
    return $best
}

# Make a bias point of count devices in parallel with a degeneration
proc ::drive_compass::size::parallel_point {result count degeneration role} {
    set elements [dict get $result elements]
    set scaled [dict create]
    dict for {name value} $elements {
        switch -- $name {
            gm - c_pi - c_mu - c_mu_outer {
                dict set scaled $name [expr {$value * $count}]
            }
            default {
                dict set scaled $name [expr {$value / $count}]
            }
        }
    }
    dict set scaled rex [expr {[dict get $scaled rex] + $degeneration}]
    return [bias_point::create Q1 $role [dict get $result vce] [expr {[dict get $result ic] * $count}] $scaled]
}

# Form the Y matrix of a configuration
proc ::drive_compass::size::stage_y {configuration ce_point cb_point frequency} {
    switch -- $configuration {
        ce {
            return [twoport::convert h y [hbt_model::h_parameters ce $ce_point $frequency]]
        }
        cb {
            return [twoport::convert h y [hbt_model::h_parameters cb $cb_point $frequency]]
        }
        cascode {
            return [twoport::convert abcd y [compare::cascode_abcd $ce_point $cb_point $frequency]]
        }
    }
    error "size: unknown configuration '$configuration'"
}

# Transducer gain between real source and load resistances
proc ::drive_compass::size::transducer_gain {y source load} {
    set source_conductance [complex::make [expr {1.0 / $source}]]
    set load_conductance [complex::make [expr {1.0 / $load}]]
    set y11 [complex::add [matrix::entry $y 1 1] $source_conductance]
    set y22 [complex::add [matrix::entry $y 2 2] $load_conductance]
    set denominator [complex::product_difference $y11 $y22 [matrix::entry $y 1 2] [matrix::entry $y 2 1] \
        "the loaded determinant"]
    set transfer [complex::abs [complex::div [matrix::entry $y 2 1] $denominator "the loaded determinant"]]
    return [expr {4.0 * $transfer ** 2 / ($source * $load)}]
}

# Take the gain in dB of one size with a degeneration
proc ::drive_compass::size::gain_db {settings result count degeneration} {
    set ce_point [parallel_point $result $count $degeneration ce]
    set cb_point [parallel_point $result $count [expr {[dict get $settings config] eq "cb" ? $degeneration : 0.0}] cb]
    set y [stage_y [dict get $settings config] $ce_point $cb_point [dict get $settings freq]]
    return [invariants::db [transducer_gain $y [dict get $settings source] [dict get $settings load]]]
}

# Find the degeneration that brings the gain down to the target
# The gain falls as the degeneration rises, so a bisection finds it.
proc ::drive_compass::size::degeneration_for {settings result count} {
    variable largest_degeneration
    variable degeneration_width
    set target [dict get $settings gain]
    if {[gain_db $settings $result $count 0.0] < $target} {
        return ""
    }
    set low 0.0
    set high $largest_degeneration
    if {[gain_db $settings $result $count $high] > $target} {
        error "size: even $high ohm of degeneration leaves the gain above [dict get $settings gain] dB"
    }
    while {$high - $low > $degeneration_width} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gain_db $settings $result $count $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Count the stripes that the density and the rex rule need
proc ::drive_compass::size::stripes_for {current density rex_per_stripe degeneration temp} {
    variable rex_share
    set by_density [expr {int(ceil($current / $density - 1e-9))}]

    # Keep rex / (degeneration + re + rex) at or below the share
    set re [expr {$::drive_compass::extract::volt_per_kelvin * ($temp + 273.15) / $current}]
    set by_rex [expr {int(ceil((1.0 - $rex_share) * $rex_per_stripe / ($rex_share * ($degeneration + $re)) - 1e-9))}]
    return [expr {max(1, $by_density, $by_rex)}]
}

# Try a count of stripes at a current
# The trial holds where the target gain is reached with a degeneration that
# leaves rex within its share. It is empty where the gain falls short.
proc ::drive_compass::size::try_stripes {settings current stripes peak trials_name} {
    upvar $trials_name trials
    lassign [arrangement $stripes] nx count
    set result [extract_at $settings $nx [expr {$current / $count}]]
    set highest [gain_db $settings $result $count 0.0]
    set found [degeneration_for $settings $result $count]
    puts [format "size: %.4g mA in %d device(s) of Nx=%d, G_T %.2f dB without degeneration" \
        [expr {$current * 1e3}] $count $nx $highest]
    lappend trials [list $current $nx $count $highest $found]
    if {$found eq ""} {
        return ""
    }
    set needed [stripes_for $current [dict get $peak density] [dict get $peak rex_per_stripe] $found \
        [dict get $settings temp]]
    return [dict create holds [expr {$needed <= $nx * $count}] needed $needed nx $nx count $count \
        current $current degeneration $found gain_db [gain_db $settings $result $count $found] result $result]
}

# Find the least count of stripes that holds at a current
# More stripes lower rex, which needs more degeneration, which lets rex take
# fewer stripes, so the rule holds from some count on and a bisection finds it.
proc ::drive_compass::size::least_stripes {settings current peak trials_name} {
    variable rounds
    upvar $trials_name trials
    set low [expr {max(1, int(ceil($current / [dict get $peak density] - 1e-9)))}]

    # Try the density's count, then climb to a count that holds
    set trial [try_stripes $settings $current $low $peak trials]
    if {$trial eq "" || [dict get $trial holds]} {
        return $trial
    }
    set high ""
    set stripes [dict get $trial needed]
    for {set round 0} {$round < $rounds} {incr round} {
        set trial [try_stripes $settings $current $stripes $peak trials]
        if {$trial eq ""} {
            return ""
        }
        if {[dict get $trial holds]} {
            set high $stripes
            set best $trial
            break
        }
        set low $stripes
        set stripes [expr {max($stripes + 1, [dict get $trial needed])}]
    }
    if {$high eq ""} {
        error "size: the rex rule found no count of stripes in $rounds rounds at [expr {$current * 1e3}] mA"
    }

    # Bisect between a count that fails and one that holds
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set trial [try_stripes $settings $current $middle $peak trials]
        if {$trial ne "" && [dict get $trial holds]} {
            set high $middle
            set best $trial
        } else {
            set low $middle
        }
    }
    return $best
}

# Size a stage
proc ::drive_compass::size::run {args} {
    variable saturation_vce
    variable current_steps
    variable current_factor
    set settings [settings $args]
    dict with settings {}

    # Fit the swing under the breakdown rule
    set swing [swing $power $load]
    set needed_vce [expr {$saturation_vce + [dict get $swing peak_volt]}]
    set vce [expr {max($vce, $needed_vce)}]
    bias_point::check_vce Q1 [expr {$config eq "cascode" ? "cb" : $config}] $vce
    dict set settings vce $vce

    # Find the peak f_T density
    puts "size: finding the current per stripe of peak f_T"
    set peak [peak_density $settings]

    # Raise the current until the target gain is in reach
    set current [dict get $swing collector_current]
    set trials {}
    for {set step 0} {$step <= $current_steps} {incr step} {
        set answer [least_stripes $settings $current $peak trials]
        if {$answer ne ""} {
            break
        }
        set current [expr {$current * $current_factor}]
    }
    if {$answer eq ""} {
        set highest [tcl::mathfunc::max {*}[lmap trial $trials {lindex $trial 3}]]
        error [format "size: no %s stage reaches %.4g dB at %.4g GHz between %g and %g ohm, and the highest G_T found is %.2f dB" \
            $config $gain [expr {$freq / 1e9}] $source $load $highest]
    }
    return [dict merge $settings [dict remove $answer holds needed] [dict create swing $swing peak $peak trials $trials]]
}

# Print the sizing
proc ::drive_compass::size::report {sized} {
    dict with sized {}
    puts ""
    puts [format "drive-compass size: %s, %.4g dB at %.4g GHz, source %g ohm, load %g ohm, %g dBm out, corner %s, %s C" \
        $config $gain [expr {$freq / 1e9}] $source $load $power $corner $temp]
    puts [format "swing: %.3g V and %.3g mA peak into the load, so %.3g mA of collector current with the class-A margin" \
        [dict get $swing peak_volt] [expr {[dict get $swing peak_current] * 1e3}] \
        [expr {[dict get $swing collector_current] * 1e3}]]
    puts [format "peak f_T: %.4g GHz at %.4g mA per stripe" [expr {[dict get $peak f_t] / 1e9}] \
        [expr {[dict get $peak density] * 1e3}]]
    puts ""
    puts [format "%-28s %s" quantity value]
    puts [format "%-28s %d" "Nx (stripes per device)" $nx]
    puts [format "%-28s %.3g um" "emitter length, Nx x 0.90" [expr {$nx * 0.9}]]
    puts [format "%-28s %d" "devices" $count]
    puts [format "%-28s %.4g mA" "collector current" [expr {$current * 1e3}]]
    puts [format "%-28s %.4g mA" "current per stripe" [expr {$current * 1e3 / ($nx * $count)}]]
    puts [format "%-28s %.4g ohm" "emitter degeneration" $degeneration]
    puts [format "%-28s %.3g V" "VCE of each HBT" $vce]
    puts [format "%-28s %.2f dB" "transducer gain G_T" $gain_db]
}
