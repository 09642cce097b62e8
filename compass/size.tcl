# Stage sizing on transducer gain

namespace eval ::drive_compass::size {
    namespace path ::drive_compass

    variable configurations {ce cb cascode}
    variable outputs {collector follower}

    # Peak collector current over the peak signal current, for class A
    variable class_a_margin 1.25

    # Least VCE left at the bottom of the swing
    variable saturation_vce 0.4

    # Largest share of the emitter impedance that rex may take
    variable rex_share 0.1

    # Collector currents per stripe of the peak f_T search, Nx = 1
    variable density_grid {1e-3 1.5e-3 2e-3 2.5e-3 3e-3 3.5e-3 4e-3 5e-3}

    # Stripes of one device, and the extra stripes allowed for fewer devices
    # With Nx up to 10 the fewest devices always come within 25 percent of
    # the stripes asked for, so the slack binds only at a smaller share or
    # a larger Nx.
    variable largest_nx 10
    variable stripe_slack 0.25

    # Devices of the largest arrangement, before the current is raised
    # At 7.906 mA and 2.4 GHz the cascode's G_T peaks near 70 stripes.
    variable largest_devices 10

    # Current steps above the swing's current, each 25 percent up
    variable current_steps 8
    variable current_factor 1.25

    # Degeneration search range and its end width
    variable largest_degeneration 1000.0
    variable degeneration_width 1e-4

    # Rounds of the follower's VCE fixed point
    variable rounds 6

    # Trial counts of stripes at one current before the bisection
    variable climb_rounds 12

    # Extractions of the current run, by run folder, and its trials, by
    # current and arrangement
    variable extracted {}
    variable tried {}
}

# Check the settings of one sizing
proc ::drive_compass::size::settings {arguments} {
    variable configurations
    variable outputs
    set settings [dict create gain "" freq "" config "" source 50 load 50 power 0 corner typ temp 27 vce 1.2 \
        output collector collector_load "" termination "" differential 0 folder "" kit ""]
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
    if {$output ni $outputs} {
        error "size: the output '$output' is not one of [join $outputs {, }]"
    }
    if {![string is boolean -strict $differential]} {
        error "size: the differential setting '$differential' is not a boolean"
    }

    # Check the collector load against the output
    if {$output eq "follower" && $collector_load eq ""} {
        error "size: a follower output needs --collector-load, the gain stage's collector resistor"
    }
    if {$output eq "collector" && $collector_load ne ""} {
        error "size: --collector-load applies to a follower output only, and a collector output drives the load itself"
    }
    set numbers {gain dB freq Hz source ohm load ohm power dBm}
    set positive {freq source load}
    if {$output eq "follower"} {
        lappend numbers collector_load ohm
        lappend positive collector_load
    }
    if {$termination ne ""} {
        lappend numbers termination ohm
        lappend positive termination
    }
    foreach {name unit} $numbers {
        set value [dict get $settings $name]
        if {![string is double -strict $value]} {
            error "size: --[string map {_ -} $name] '$value' is not a number of $unit"
        }
    }
    foreach name $positive {
        if {!([dict get $settings $name] > 0.0)} {
            error "size: --[string map {_ -} $name] must be above zero"
        }
    }
    if {$folder eq ""} {
        error "size: no run folder"
    }
    dict set settings corner [extract::corner $corner]
    bias_point::check_vce Q1 $config $vce
    return $settings
}

# Take one half-circuit of a differential driver
# The source, the load and the power are given for the whole driver, so
# each half takes half the resistance and half the power. The collector
# load is one side's resistor and stays as given. The half-circuit's G_T is
# the differential G_T. The termination is one side's resistor to the
# input bias node, which is a virtual ground for the differential signal,
# so it too stays as given.
proc ::drive_compass::size::half_circuit {settings} {
    if {![dict get $settings differential]} {
        return $settings
    }
    dict set settings whole [dict create source [dict get $settings source] load [dict get $settings load] \
        power [dict get $settings power]]
    dict set settings source [expr {[dict get $settings source] / 2.0}]
    dict set settings load [expr {[dict get $settings load] / 2.0}]
    dict set settings power [expr {[dict get $settings power] - 10.0 * log10(2.0)}]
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
# A size that the run has extracted already is taken again from its folder.
proc ::drive_compass::size::extract_at {settings nx current {group ""}} {
    variable extracted
    set folder [file normalize [file join [dict get $settings folder] {*}$group \
        [format "nx%d_ic%.6g_vce%.6g" $nx $current [dict get $settings vce]]]]
    if {![dict exists $extracted $folder]} {
        dict set extracted $folder [extract::run corner [dict get $settings corner] temp [dict get $settings temp] \
            nx $nx ic $current vce [dict get $settings vce] folder $folder kit [dict get $settings kit]]
    }
    return [dict get $extracted $folder]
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
proc ::drive_compass::size::parallel_point {result count degeneration role {device Q1}} {
    set scaled [bias_point::parallel [dict get $result elements] $count]
    dict set scaled r_degeneration $degeneration
    return [bias_point::create $device $role [dict get $result vce] [expr {[dict get $result ic] * $count}] $scaled]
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

# Form the common-collector Y matrix from the common-emitter one
# The CE matrix is the indefinite admittance matrix of base, collector and
# emitter with the emitter row and column struck out. Restoring them and
# striking out the collector leaves base to emitter with the collector at
# AC ground.
proc ::drive_compass::size::common_collector_y {ce_y} {
    lassign $ce_y y11 y12 y21 y22
    return [matrix::make $y11 [complex::neg [complex::add $y11 $y12]] \
        [complex::neg [complex::add $y11 $y21]] [complex::add $y11 $y12 $y21 $y22]]
}

# Find the follower's voltage gain and input resistance into its load
# Both are taken with the load on the emitter, so neither depends on the
# impedance that drives the base.
proc ::drive_compass::size::follower_load {follower_y load} {
    lassign $follower_y y11 y12 y21 y22
    set output [complex::add $y22 [complex::make [expr {1.0 / $load}]]]
    set gain [complex::neg [complex::div $y21 $output "the follower's loaded output admittance"]]
    set input [complex::sub $y11 [complex::div [complex::mul $y12 $y21] $output "the follower's loaded output admittance"]]

    # Refuse an input that gives power back, since RL in parallel with it is no load
    if {!([complex::re $input] > 0.0)} {
        error [format "size: the follower's input conductance is %.4g S into %g ohm, which is not positive" \
            [complex::re $input] $load]
    }
    if {!([complex::abs $gain] > 0.0)} {
        error "size: the follower has no voltage gain into $load ohm"
    }
    return [dict create voltage_gain [complex::abs $gain] input_resistance [expr {1.0 / [complex::re $input]}]]
}

# Put the collector load on a stage and drive the follower with it
proc ::drive_compass::size::follower_chain {stage_y collector_load follower_y} {
    set zero [complex::make 0.0]
    set shunt [matrix::make $zero $zero $zero [complex::make [expr {1.0 / $collector_load}]]]
    set loaded [twoport::convert y abcd [matrix::add $stage_y $shunt]]
    return [twoport::convert abcd y [matrix::mul $loaded [twoport::convert y abcd $follower_y]]]
}

# Count the follower's stripes at the density of peak f_T
proc ::drive_compass::size::follower_arrangement {current density} {
    set stripes [expr {max(1, int(ceil($current / $density - 1e-9)))}]
    lassign [arrangement $stripes] nx count
    return [dict create stripes $stripes nx $nx count $count]
}

# Size the follower and the gain stage's current that drives it
# The follower takes no class-A margin. Its sink clips only the negative
# peak, and a wave clipped on one side loses 1 dB of its fundamental only
# at 1.5 times the clipping amplitude, about 2.5 dB of output power above
# the onset, so the 1 dB compression point lies above the given power.
proc ::drive_compass::size::follower_size {settings swing peak} {
    variable class_a_margin
    set current [dict get $swing peak_current]
    set arrangement [follower_arrangement $current [dict get $peak density]]
    dict with arrangement {}
    set result [extract_at $settings $nx [expr {$current / $count}] follower]

    # Form the follower's two-port from the device's CE matrix
    set point [parallel_point $result $count 0.0 ce Q2]
    set ce_y [twoport::convert h y [hbt_model::h_parameters ce $point [dict get $settings freq]]]
    set y [common_collector_y $ce_y]
    set loaded [follower_load $y [dict get $settings load]]

    # Carry the collector swing into RL in parallel with the follower
    set collector_volt [expr {[dict get $swing peak_volt] / [dict get $loaded voltage_gain]}]
    set collector_load [dict get $settings collector_load]
    set input_resistance [dict get $loaded input_resistance]
    set node_resistance [expr {1.0 / (1.0 / $collector_load + 1.0 / $input_resistance)}]
    return [dict merge $arrangement $loaded [dict create current $current y $y collector_volt $collector_volt \
        node_resistance $node_resistance stage_current [expr {$class_a_margin * $collector_volt / $node_resistance}]]]
}

# Take the two-port between the source and the load
proc ::drive_compass::size::chain_y {settings stage_y} {
    set y $stage_y
    if {[dict get $settings output] eq "follower"} {
        set y [follower_chain $y [dict get $settings collector_load] [dict get $settings follower_y]]
    }
    return [terminated_input $y [dict get $settings termination]]
}

# Put a shunt termination across the input of a two-port
proc ::drive_compass::size::terminated_input {y termination} {
    if {$termination eq ""} {
        return $y
    }
    set zero [complex::make 0.0]
    return [matrix::add $y [matrix::make [complex::make [expr {1.0 / $termination}]] $zero $zero $zero]]
}

# Take the gain in dB of one size with a degeneration
proc ::drive_compass::size::gain_db {settings result count degeneration} {
    set y [chain_y $settings [sized_y $settings $result $count $degeneration]]
    return [invariants::db [transducer_gain $y [dict get $settings source] [dict get $settings load]]]
}

# Form the gain stage's Y matrix of one size with a degeneration
proc ::drive_compass::size::sized_y {settings result count degeneration} {
    set ce_point [parallel_point $result $count $degeneration ce]
    set cb_point [parallel_point $result $count [expr {[dict get $settings config] eq "cb" ? $degeneration : 0.0}] cb]
    return [stage_y [dict get $settings config] $ce_point $cb_point [dict get $settings freq]]
}

# Find k, mu, S11 and S22 between the source and the load
# S is taken with each port referred to its own resistance, so S11 is the
# input's reflection against the source with the load on the output, and
# S22 the output's against the load with the source on the input.
proc ::drive_compass::size::terminated_figures {y source load} {
    set scale [dict create 11 $source 12 [expr {sqrt($source * $load)}] 21 [expr {sqrt($source * $load)}] 22 $load]
    set normal {}
    foreach entry $y position {11 12 21 22} {
        lappend normal [complex::scale $entry [dict get $scale $position]]
    }
    set s [twoport::convert y s $normal 1.0]
    return [dict create k [invariants::rollett_k y $y] mu [invariants::mu s $s 1.0] \
        s11 [matrix::entry $s 1 1] s22 [matrix::entry $s 2 2]]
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
    variable tried
    upvar $trials_name trials
    lassign [arrangement $stripes] nx count

    # Take an arrangement tried before at this current from the run's record
    set key [list $current $nx $count]
    if {[dict exists $tried $key]} {
        lassign [dict get $tried $key] entry answer
        lappend trials $entry
        return $answer
    }
    set result [extract_at $settings $nx [expr {$current / $count}]]
    set highest [gain_db $settings $result $count 0.0]
    set found [degeneration_for $settings $result $count]
    puts [format "size: %.4g mA in %d device(s) of Nx=%d, G_T %.2f dB without degeneration" \
        [expr {$current * 1e3}] $count $nx $highest]
    set entry [list $current $nx $count $highest $found]
    lappend trials $entry
    set answer ""
    if {$found ne ""} {
        set needed [stripes_for $current [dict get $peak density] [dict get $peak rex_per_stripe] $found \
            [dict get $settings temp]]
        set answer [dict create holds [expr {$needed <= $nx * $count}] needed $needed nx $nx count $count \
            current $current degeneration $found gain_db [gain_db $settings $result $count $found] result $result]
    }
    dict set tried $key [list $entry $answer]
    return $answer
}

# Take the G_T without degeneration of the last trial
proc ::drive_compass::size::last_highest {trials} {
    return [lindex $trials end 3]
}

# Find the count of stripes of the highest gain between two counts
# The gain at a fixed current rises with the stripe count up to a peak and
# falls beyond it, so a ternary search on whole counts finds the peak. Near
# the peak the curve is flat to a tenth of a dB over many stripes, so a
# count found on a flat stretch costs little.
proc ::drive_compass::size::peak_stripes {settings current low high peak trials_name} {
    upvar $trials_name trials
    while {$high - $low > 2} {
        set first [expr {$low + ($high - $low) / 3}]
        set second [expr {$high - ($high - $low) / 3}]
        try_stripes $settings $current $first $peak trials
        set first_gain [last_highest $trials]
        try_stripes $settings $current $second $peak trials
        if {$first_gain < [last_highest $trials]} {
            set low $first
        } else {
            set high $second
        }
    }
    set best ""
    for {set stripes $low} {$stripes <= $high} {incr stripes} {
        try_stripes $settings $current $stripes $peak trials
        if {$best eq "" || [last_highest $trials] > [lindex $best 1]} {
            set best [list $stripes [last_highest $trials]]
        }
    }
    return [lindex $best 0]
}

# Find the least count of stripes whose gain reaches the target at a current
# The climb doubles the count from the density's count while the gain falls
# short. Where a doubling lowers the gain, the peak has been passed, and
# the peak's count is tried. The result is the least count and its trial,
# or empty where no count up to the largest arrangement reaches the gain.
proc ::drive_compass::size::least_reaching {settings current low largest peak trials_name} {
    upvar $trials_name trials
    set tried {}
    set stripes $low
    while 1 {
        set trial [try_stripes $settings $current $stripes $peak trials]
        if {$trial ne ""} {
            break
        }
        set gain [last_highest $trials]
        if {[llength $tried] > 0 && $gain <= [lindex $tried end 1]} {
            set from [expr {[llength $tried] > 1 ? [lindex $tried end-1 0] : $low}]
            set stripes [peak_stripes $settings $current $from $stripes $peak trials]
            set trial [try_stripes $settings $current $stripes $peak trials]
            if {$trial eq ""} {
                return ""
            }
            break
        }
        if {$stripes >= $largest} {
            return ""
        }
        lappend tried [list $stripes $gain]
        set stripes [expr {min(2 * $stripes, $largest)}]
    }

    # Bisect between the greatest short count below it and the count
    set failing [expr {$low - 1}]
    foreach entry $tried {
        if {[lindex $entry 0] < $stripes} {
            set failing [lindex $entry 0]
        }
    }
    while {$stripes - $failing > 1} {
        set middle [expr {($failing + $stripes) / 2}]
        set attempt [try_stripes $settings $current $middle $peak trials]
        if {$attempt ne ""} {
            set stripes $middle
            set trial $attempt
        } else {
            set failing $middle
        }
    }
    return [list $stripes $trial]
}

# Find the least count of stripes that holds at a current
# The trial holds where the gain reaches the target and the rex rule holds
# with the degeneration that brings it down. More stripes lower rex, which
# needs more degeneration, which lets rex take fewer stripes, so the rule
# holds from some count on. The climb takes the rex rule's count, and a
# bisection then finds the least. The result is empty where the largest
# arrangement falls short.
proc ::drive_compass::size::least_stripes {settings current peak trials_name} {
    variable climb_rounds
    variable largest_nx
    variable largest_devices
    upvar $trials_name trials
    set largest [expr {$largest_nx * $largest_devices}]
    set low [expr {max(1, int(ceil($current / [dict get $peak density] - 1e-9)))}]
    if {$low > $largest} {
        error [format "size: %.4g mA needs %d stripes at the density of peak f_T, more than the %d of the largest arrangement" \
            [expr {$current * 1e3}] $low $largest]
    }

    # Find the least count that reaches the gain
    set reached [least_reaching $settings $current $low $largest $peak trials]
    if {$reached eq ""} {
        return ""
    }
    lassign $reached stripes trial
    if {[dict get $trial holds]} {
        return $trial
    }

    # Climb to a count that the rex rule holds at
    set failing $stripes
    set best ""
    for {set round 0} {$round < $climb_rounds} {incr round} {
        if {$stripes >= $largest} {
            return ""
        }
        set stripes [expr {min(max($stripes + 1, [dict get $trial needed]), $largest)}]
        set trial [try_stripes $settings $current $stripes $peak trials]
        if {$trial eq ""} {
            return ""
        }
        if {[dict get $trial holds]} {
            set best $trial
            break
        }
        set failing $stripes
    }
    if {$best eq ""} {
        error [format "size: the rex rule found no count of stripes in %d rounds at %.4g mA" $climb_rounds \
            [expr {$current * 1e3}]]
    }

    # Bisect between a count that fails and one that holds
    while {$stripes - $failing > 1} {
        set middle [expr {($failing + $stripes) / 2}]
        set trial [try_stripes $settings $current $middle $peak trials]
        if {$trial ne "" && [dict get $trial holds]} {
            set stripes $middle
            set best $trial
        } else {
            set failing $middle
        }
    }
    return $best
}

# Find the VCE and the peak f_T density of a follower output
# The gain stage's swing comes from the follower's voltage gain, which
# comes from an extraction at the VCE, so the VCE is raised and the devices
# extracted again until the swing fits.
proc ::drive_compass::size::follower_output {settings swing} {
    variable saturation_vce
    variable rounds
    set given [dict get $settings vce]
    set role [expr {[dict get $settings config] eq "cascode" ? "cb" : [dict get $settings config]}]
    set vce [expr {max($given, $saturation_vce + [dict get $swing peak_volt])}]
    for {set round 0} {$round < $rounds} {incr round} {
        bias_point::check_vce Q1 $role $vce
        bias_point::check_vce Q2 follower $vce
        dict set settings vce $vce

        # Size the follower at this VCE
        puts [format "size: finding the current per stripe of peak f_T at a VCE of %.4g V" $vce]
        set peak [peak_density $settings]
        set follower [follower_size $settings $swing $peak]
        puts [format "size: follower of %d device(s) of Nx=%d, voltage gain %.4f, input resistance %.4g kohm" \
            [dict get $follower count] [dict get $follower nx] [dict get $follower voltage_gain] \
            [expr {[dict get $follower input_resistance] / 1e3}]]

        # Keep the VCE once the collector swing fits under it
        set needed [expr {max($given, $saturation_vce + [dict get $follower collector_volt])}]
        if {$needed <= $vce} {
            dict set settings follower_y [dict get $follower y]
            return [list $settings $peak $follower]
        }

        # Raise it to the next millivolt and size again
        # The follower's gain barely moves with VCE, so the rounding lets
        # the next round settle.
        set vce [expr {ceil($needed * 1e3) / 1e3}]
    }
    error "size: the VCE of the collector swing did not settle in $rounds rounds"
}

# Size a stage
proc ::drive_compass::size::run {args} {
    variable saturation_vce
    variable current_steps
    variable current_factor
    variable extracted
    variable tried
    set extracted {}
    set tried {}
    set settings [half_circuit [settings $args]]
    dict with settings {}
    set swing [swing $power $load]
    set follower ""

    # Fit the swing under the breakdown rule and find the starting current
    if {$output eq "collector"} {
        set needed_vce [expr {$saturation_vce + [dict get $swing peak_volt]}]
        set vce [expr {max($vce, $needed_vce)}]
        bias_point::check_vce Q1 [expr {$config eq "cascode" ? "cb" : $config}] $vce
        dict set settings vce $vce
        puts "size: finding the current per stripe of peak f_T"
        set peak [peak_density $settings]
        set current [dict get $swing collector_current]
    } else {
        lassign [follower_output $settings $swing] settings peak follower
        set current [dict get $follower stage_current]
    }
    set start $current

    # Raise the current only where the largest arrangement falls short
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

    # Take the figures of the sized chain
    set y [chain_y $settings [sized_y $settings [dict get $answer result] [dict get $answer count] \
        [dict get $answer degeneration]]]
    set figures [terminated_figures $y [dict get $settings source] [dict get $settings load]]
    return [dict merge $settings [dict remove $answer holds needed] [dict create swing $swing peak $peak \
        trials $trials start_current $start follower $follower figures $figures]]
}

# Print a table of quantities, each row a label, a value format and a value
proc ::drive_compass::size::print_table {width rows} {
    foreach row $rows {
        lassign $row label form value
        puts [format "%-*s $form" $width $label $value]
    }
}

# Print the sizing
proc ::drive_compass::size::report {sized} {
    dict with sized {}
    puts ""
    set stage [expr {$output eq "follower" ? "$config with an emitter-follower output" : $config}]
    puts [format "drive-compass size: %s, %.4g dB at %.4g GHz, source %g ohm, load %g ohm, %.4g dBm out, corner %s, %s C" \
        $stage $gain [expr {$freq / 1e9}] $source $load $power $corner $temp]
    if {$differential} {
        puts [format "differential: one half-circuit of a driver with %g ohm of source, %g ohm of load and %.4g dBm out in all" \
            [dict get $whole source] [dict get $whole load] [dict get $whole power]]
    }
    if {$output eq "collector"} {
        puts [format "swing: %.3g V and %.3g mA peak into the load, so %.3g mA of collector current with the class-A margin" \
            [dict get $swing peak_volt] [expr {[dict get $swing peak_current] * 1e3}] \
            [expr {[dict get $swing collector_current] * 1e3}]]
    } else {
        puts [format "swing: %.3g V peak into the load, and %.3g V peak at the collector over the follower's voltage gain of %.4f" \
            [dict get $swing peak_volt] [dict get $follower collector_volt] [dict get $follower voltage_gain]]
        puts [format "collector node: RL in parallel with the follower's input resistance of %.4g kohm is %.4g ohm" \
            [expr {[dict get $follower input_resistance] / 1e3}] [dict get $follower node_resistance]]
    }
    if {$current > $start_current * (1.0 + 1e-9)} {
        puts [format "current: raised from the swing's %.4g mA, because no arrangement of up to %d stripes meets the gain and the rex rule there" \
            [expr {$start_current * 1e3}] [expr {$::drive_compass::size::largest_nx * $::drive_compass::size::largest_devices}]]
    }
    puts [format "peak f_T: %.4g GHz at %.4g mA per stripe" [expr {[dict get $peak f_t] / 1e9}] \
        [expr {[dict get $peak density] * 1e3}]]
    puts ""
    if {$output eq "collector"} {
        print_table 28 [list \
            [list quantity %s value] \
            [list "Nx (stripes per device)" %d $nx] \
            [list "emitter length, Nx x 0.90" "%.3g um" [expr {$nx * 0.9}]] \
            [list "devices" %d $count] \
            [list "collector current" "%.4g mA" [expr {$current * 1e3}]] \
            [list "current per stripe" "%.4g mA" [expr {$current * 1e3 / ($nx * $count)}]] \
            [list "emitter degeneration" "%.4g ohm" $degeneration] \
            [list "VCE of each HBT" "%.3g V" $vce] \
            {*}[termination_row $termination] \
            [list "transducer gain G_T" "%.2f dB" $gain_db] \
            {*}[figure_rows $figures]]
        return
    }

    # Print the gain stage, the follower and the chain
    set side [expr {$differential ? "quantity, one side" : "quantity"}]
    set follower_nx [dict get $follower nx]
    set follower_count [dict get $follower count]
    print_table 40 [list \
        [list $side %s value] \
        [list "gain stage Nx (stripes per device)" %d $nx] \
        [list "gain stage emitter length, Nx x 0.90" "%.3g um" [expr {$nx * 0.9}]] \
        [list "gain stage devices" %d $count] \
        [list "gain stage collector current" "%.4g mA" [expr {$current * 1e3}]] \
        [list "gain stage current per stripe" "%.4g mA" [expr {$current * 1e3 / ($nx * $count)}]] \
        [list "emitter degeneration" "%.4g ohm" $degeneration] \
        [list "RL, the collector load" "%g ohm" $collector_load] \
        [list "follower Nx (stripes per device)" %d $follower_nx] \
        [list "follower emitter length, Nx x 0.90" "%.3g um" [expr {$follower_nx * 0.9}]] \
        [list "follower devices" %d $follower_count] \
        [list "follower current, the peak load current" "%.4g mA" [expr {[dict get $follower current] * 1e3}]] \
        [list "follower current per stripe" "%.4g mA" \
            [expr {[dict get $follower current] * 1e3 / ($follower_nx * $follower_count)}]] \
        [list "VCE of each HBT" "%.3g V" $vce] \
        {*}[termination_row $termination] \
        [list "transducer gain G_T" "%.2f dB" $gain_db] \
        {*}[figure_rows $figures]]
}

# Make the row of the input termination, if there is one
proc ::drive_compass::size::termination_row {termination} {
    if {$termination eq ""} {
        return {}
    }
    return [list [list "input termination, shunt" "%g ohm" $termination]]
}

# Make the rows of k, mu, S11 and S22
proc ::drive_compass::size::figure_rows {figures} {
    return [list \
        [list "Rollett's k" %.4g [dict get $figures k]] \
        [list "mu, at the source and load" %.4g [dict get $figures mu]] \
        [list "S11 against the source" "%.2f dB" [invariants::db [expr {[complex::abs [dict get $figures s11]] ** 2}]]] \
        [list "S22 against the load" "%.2f dB" [invariants::db [expr {[complex::abs [dict get $figures s22]] ** 2}]]]]
}
