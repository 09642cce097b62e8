# CE and CB gain comparison

namespace eval ::drive_compass::compare {
    namespace path ::drive_compass

    # Example element set, round values of the size of one npn13G2 of Nx = 1
    # near 1 mA. It is not an extraction.
    variable example {
        device Q1
        vce 1.2
        ic 1e-3
        gm 0.0386
        r_pi 13e3
        c_pi 20e-15
        c_mu 1.8e-15
        rb 100
        rex 28.5
        rc 60
        ro 680e3
    }

    # Largest gap in dB left across a refined crossing
    # A wider gap is a step of a gain curve, not a crossing of two curves.
    variable step_limit_db 0.01

    # Relative width at which bisection stops
    variable bisection_width 1e-9

    # Configurations of the answer, and the HBTs of each, bottom first
    variable configurations {ce cb cascode}
    variable stacks {ce {ce} cb {cb} cascode {ce cb}}
}

# Make a frequency grid with a number of points per decade
proc ::drive_compass::compare::frequency_grid {start stop per_decade} {
    foreach {name value} [list start $start stop $stop] {
        if {![string is double -strict $value] || !($value > 0.0)} {
            error "compare: the $name frequency '$value' is not a positive number of Hz"
        }
    }
    if {!($stop > $start)} {
        error "compare: the grid must end above its start, and $stop Hz is not above $start Hz"
    }
    if {![string is integer -strict $per_decade] || $per_decade < 1} {
        error "compare: '$per_decade' points per decade is not a whole number from 1"
    }

    # Space the points evenly in log scale, ending on the stop frequency
    set decades [expr {log10(double($stop) / $start)}]
    set count [expr {max(1, int(round($decades * $per_decade)))}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [expr {$index == $count ? double($stop) : $start * 10.0 ** ($decades * $index / $count)}]
    }
    return $grid
}

# Evaluate the gain figure of one configuration at one frequency
# Where k >= 1 but |delta| >= 1 there is no stable gain, so the point has
# no gain and no figure.
proc ::drive_compass::compare::gain_at {point configuration frequency} {
    return [gain_of [hbt_model::h_parameters $configuration $point $frequency] $frequency]
}

# Evaluate the cascode's gain figure at one frequency
proc ::drive_compass::compare::cascode_gain_at {ce_point cb_point frequency} {
    return [gain_of [twoport::convert abcd h [cascode_abcd $ce_point $cb_point $frequency]] $frequency]
}

# Take the gain figure of H-parameters
proc ::drive_compass::compare::gain_of {h frequency} {
    set k [invariants::rollett_k h $h]
    set size [complex::abs [invariants::delta h $h]]
    set result [dict create frequency $frequency k $k delta $size figure none gain_db "" eq16_db ""]
    if {$k < 1.0} {
        dict set result figure MSG
        dict set result gain_db [invariants::db [invariants::msg h $h]]
    } elseif {$size < 1.0} {
        dict set result figure G_MA
        dict set result gain_db [invariants::db [invariants::gma h $h]]
        dict set result eq16_db [invariants::db [invariants::stable_gain_eq16 h $h]]
    }
    return $result
}

# Sweep the three configurations over a grid
# The cascode is the CE stage into a CB stage of the same device and current.
proc ::drive_compass::compare::sweep {ce_point cb_point grid} {
    set rows {}
    foreach frequency $grid {
        lappend rows [dict create frequency $frequency \
            ce [gain_at $ce_point ce $frequency] cb [gain_at $cb_point cb $frequency] \
            cascode [cascode_gain_at $ce_point $cb_point $frequency]]
    }
    return $rows
}

# Form the cascode's ABCD matrix, the CE stage into the CB stage
proc ::drive_compass::compare::cascode_abcd {ce_point cb_point frequency} {
    set ce [twoport::convert h abcd [hbt_model::h_parameters ce $ce_point $frequency]]
    set cb [twoport::convert h abcd [hbt_model::h_parameters cb $cb_point $frequency 1]]
    return [matrix::mul $ce $cb]
}

# Take the CE gain over the CB gain in dB
proc ::drive_compass::compare::difference_db {ce_point cb_point frequency} {
    set ce [dict get [gain_at $ce_point ce $frequency] gain_db]
    set cb [dict get [gain_at $cb_point cb $frequency] gain_db]
    if {$ce eq "" || $cb eq ""} {
        error "compare: no gain to compare at $frequency Hz"
    }
    return [expr {$ce - $cb}]
}

# Refine a sign change of a difference by bisection on a log scale
# The command prefix takes a frequency and returns the difference in dB. The
# result is a crossing only where the difference is near zero at the end;
# a step of a curve, such as equation 16 taking over from MSG at k = 1,
# keeps its size however narrow the bracket, and is returned as a step.
proc ::drive_compass::compare::bisect {command low high} {
    variable step_limit_db
    variable bisection_width
    set low_value [{*}$command $low]
    set high_value [{*}$command $high]
    if {$low_value * $high_value > 0.0} {
        error "compare: the difference has one sign from $low to $high Hz, so there is nothing to bisect"
    }
    for {set step 0} {$step < 200 && $high / $low > 1.0 + $bisection_width} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set value [{*}$command $middle]
        if {$value == 0.0} {
            set low $middle
            set high $middle
            set low_value $value
            set high_value $value
            break
        }
        if {($value > 0.0) == ($low_value > 0.0)} {
            set low $middle
            set low_value $value
        } else {
            set high $middle
            set high_value $value
        }
    }
    set frequency [expr {sqrt($low * $high)}]
    set gap [expr {abs($high_value - $low_value)}]
    set kind [expr {$gap <= $step_limit_db ? "crossing" : "step"}]
    return [dict create kind $kind frequency $frequency gap_db $gap]
}

# Find where the CE and CB curves cross on a swept grid
# The command prefix takes a frequency and returns the CE gain over the CB
# gain in dB, for bisection between grid points.
proc ::drive_compass::compare::crossings {rows command} {
    set found {}
    set previous ""
    set zero_counted 0
    foreach row $rows {
        set ce [dict get $row ce gain_db]
        set cb [dict get $row cb gain_db]
        if {$ce eq "" || $cb eq ""} {
            set previous ""
            set zero_counted 0
            continue
        }
        set current [list [dict get $row frequency] [expr {$ce - $cb}]]
        if {$previous ne ""} {
            lassign $previous low low_value
            lassign $current high high_value

            # Count a zero on a grid point once
            set ends_on_zero [expr {$high_value == 0.0 && $low_value != 0.0}]
            set starts_on_zero [expr {$low_value == 0.0 && $high_value != 0.0 && !$zero_counted}]
            set zero_counted $ends_on_zero
            if {$low_value * $high_value < 0.0 || $ends_on_zero || $starts_on_zero} {
                set result [bisect $command $low $high]
                dict set result below [expr {$low_value > 0.0 || $high_value < 0.0 ? "CE" : "CB"}]
                lappend found $result
            }
        }
        set previous $current
    }
    return $found
}

# Sweep an element set and find its crossings
proc ::drive_compass::compare::run {ce_point cb_point grid} {
    set rows [sweep $ce_point $cb_point $grid]
    set found {}
    foreach result [crossings $rows [list difference_db $ce_point $cb_point]] {
        if {[dict get $result kind] eq "crossing"} {
            dict set result gain_db [dict get [gain_at $ce_point ce [dict get $result frequency]] gain_db]
        }
        lappend found $result
    }
    return [list $rows $found]
}

# Make the CE and CB points of an element set
proc ::drive_compass::compare::points {text source} {
    return [list [bias_point::from_text $text ce $source] [bias_point::from_text $text cb $source]]
}

# Print the table, the crossings and the closed forms
proc ::drive_compass::compare::report {ce_point cb_point rows found title} {
    set values [bias_point::get $ce_point]
    dict with values {
        puts [format "drive-compass compare: %s, %s, VCE %.3g V, Ic %.4g mA" $title $device $vce [expr {$ic * 1e3}]]
    }
    puts "Gain is MSG where k < 1 and G_MA where k >= 1 and |delta| < 1. Equation 16 is printed beside G_MA only."
    puts ""
    puts [format "%10s  %-5s %8s %8s %8s   %-5s %8s %8s %8s   %-5s %8s %8s %8s" freq_ghz \
        ce ce_db ce_k ce_eq16 cb cb_db cb_k cb_eq16 casc casc_db casc_k casc_eq16]
    foreach row $rows {
        set line [format "%10.4g" [expr {[dict get $row frequency] / 1e9}]]
        foreach configuration {ce cb cascode} {
            dict with row $configuration {
                append line [format "  %-5s %8s %8.4g %8s " $figure [decibels $gain_db] $k [decibels $eq16_db]]
            }
        }
        puts [string trimright $line]
    }
    puts ""

    # Print the crossings and the steps that were not taken for one
    if {[llength $found] == 0} {
        puts "crossing: the CE and CB curves do not cross on this grid"
    }
    foreach result $found {
        set ghz [expr {[dict get $result frequency] / 1e9}]
        if {[dict get $result kind] eq "crossing"} {
            puts [format "crossing: CE and CB cross at %.4g GHz with %.2f dB, and %s is higher below it" \
                $ghz [dict get $result gain_db] [dict get $result below]]
        } else {
            puts [format "step: the difference jumps by %.2f dB at %.4g GHz, which is not a crossing" \
                [dict get $result gap_db] $ghz]
        }
    }
    puts [format "f_T, gm over 2 pi (C_pi + C_mu): %.4g GHz" [expr {[hbt_model::transit_frequency $ce_point] / 1e9}]]
    puts [format "f_A, f_T over 4 alpha (equation 38): %.4g GHz" [expr {[hbt_model::f_a_eq38 $ce_point] / 1e9}]]
    puts [format "f_B (equation 39): %.4g GHz" [expr {[hbt_model::f_b_eq39 $ce_point] / 1e9}]]
}

# Print the crossings of the three thermal modes
# The device's sign is the one that the answer uses, the simulator's is
# where ngspice's .sp data put the crossing. The mode of the table above
# takes its crossings as found, the other two are swept again.
proc ::drive_compass::compare::report_thermal_crossings {ce_point cb_point grid table_found} {
    if {![bias_point::has_thermal $ce_point]} {
        puts "thermal branch: this element set has none, so every crossing above is the isothermal one"
        return
    }
    set table_mode [dict get [bias_point::get $ce_point] thermal]
    foreach mode {off device simulator} label {"without the thermal branch" "with the thermal branch, device sign" \
        "with the thermal branch, simulator sign"} {
        if {$mode eq $table_mode} {
            set found $table_found
        } else {
            lassign [run [bias_point::with_thermal $ce_point $mode] [bias_point::with_thermal $cb_point $mode] $grid] \
                rows found
        }
        set words {}
        foreach result $found {
            if {[dict get $result kind] eq "crossing"} {
                lappend words [format "%.4g GHz (%s higher below)" [expr {[dict get $result frequency] / 1e9}] \
                    [dict get $result below]]
            }
        }
        puts [format "crossing %s: %s" $label [expr {[llength $words] ? [join $words ", "] : "none on this grid"}]]
    }
    puts "thermal branch: the table above and the answer below use mode $table_mode"
}

# Print a gain in dB or a dash
proc ::drive_compass::compare::decibels {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format "%.2f" $value]
}

# Plot both curves into a PNG with gnuplot
# Each mark is a frequency and a label, drawn as a dashed vertical line.
proc ::drive_compass::compare::plot {rows marks folder title} {
    if {[auto_execok gnuplot] eq ""} {
        error "compare: gnuplot is not installed, so no plot can be made (make setup installs it)"
    }
    file mkdir $folder
    set data [file join $folder compare.dat]
    set script [file join $folder compare.gp]
    set image [file join $folder compare.png]
    file delete $image

    # Write the curves, NaN where a point has no gain
    set handle [open $data w]
    puts $handle "# freq_ghz ce_db cb_db cascode_db"
    foreach row $rows {
        set values [list [expr {[dict get $row frequency] / 1e9}]]
        foreach configuration {ce cb cascode} {
            set gain [dict get $row $configuration gain_db]
            lappend values [expr {$gain eq "" ? "NaN" : $gain}]
        }
        puts $handle [join $values " "]
    }
    close $handle

    # Draw each mark, the label of the lowest to the left of its line
    set lines {}
    set side "right offset -0.5,0"
    foreach mark [lsort -real -index 0 $marks] {
        lassign $mark frequency label
        set ghz [expr {$frequency / 1e9}]
        lappend lines [format "set arrow from %.6g, graph 0 to %.6g, graph 1 nohead dashtype 2" $ghz $ghz]
        lappend lines [format "set label '%s' at %.6g, graph 0.95 %s" $label $ghz $side]
        set side "left offset 0.5,0"
    }

    set handle [open $script w]
    puts $handle [join [list \
        "set terminal pngcairo size 900,600 noenhanced" \
        "set output '[file normalize $image]'" \
        "set title '$title'" \
        "set logscale x" \
        "set autoscale xfix" \
        "set xlabel 'frequency (GHz)'" \
        "set ylabel 'MSG or G_MA (dB)'" \
        "set grid" \
        "set key bottom left" \
        {*}$lines \
        "plot '[file normalize $data]' using 1:2 with lines linewidth 2 title 'CE', \\" \
        "     '' using 1:3 with lines linewidth 2 title 'CB', \\" \
        "     '' using 1:4 with lines linewidth 2 title 'cascode'"] \n]
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "compare: gnuplot failed on $script: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        error "compare: gnuplot wrote no $image"
    }
    return $image
}

# Make a point of the elements of another, scaled to a collector current
proc ::drive_compass::compare::scaled_point {point role current} {
    set values [bias_point::get $point]
    set names [list {*}$::drive_compass::bias_point::element_names \
        {*}[dict keys $::drive_compass::bias_point::optional_elements]]
    set elements [dict filter $values script {name value} {expr {$name in $names}}]
    set count [expr {$current / [dict get $values ic]}]
    return [bias_point::create [dict get $values device] $role [dict get $values vce] $current \
        [bias_point::parallel $elements $count]]
}

# Take V1 / V2 of a two-port's ABCD matrix into a load resistance
proc ::drive_compass::compare::input_over_output {abcd load} {
    return [complex::add [matrix::entry $abcd 1 1] [complex::scale [matrix::entry $abcd 1 2] [expr {1.0 / $load}]]]
}

# Find the peak collector-emitter swing of each HBT of a configuration
# The output swing sits across the top HBT's collector and its common
# terminal. A CE device has its emitter at AC ground, so it swings by its
# collector. A CB device swings by its collector less its emitter.
proc ::drive_compass::compare::hbt_swings {configuration ce_point cb_point frequency load peak} {
    switch -- $configuration {
        ce {
            return [list $peak]
        }
        cb {
            set cb [twoport::convert h abcd [hbt_model::h_parameters cb $cb_point $frequency]]
            set emitter [input_over_output $cb $load]
            return [list [expr {$peak * [complex::abs [complex::sub [complex::make 1.0] $emitter]]}]]
        }
        cascode {
            set cb [twoport::convert h abcd [hbt_model::h_parameters cb $cb_point $frequency 1]]
            set middle [input_over_output $cb $load]
            return [list [expr {$peak * [complex::abs $middle]}] \
                [expr {$peak * [complex::abs [complex::sub [complex::make 1.0] $middle]]}]]
        }
    }
    error "compare: unknown configuration '$configuration'"
}

# Take the two-port of a configuration as H-parameters
proc ::drive_compass::compare::configuration_h {configuration ce_point cb_point frequency} {
    switch -- $configuration {
        ce {
            return [hbt_model::h_parameters ce $ce_point $frequency]
        }
        cb {
            return [hbt_model::h_parameters cb $cb_point $frequency]
        }
        cascode {
            return [twoport::convert abcd h [cascode_abcd $ce_point $cb_point $frequency]]
        }
    }
    error "compare: unknown configuration '$configuration'"
}

# Take the reverse isolation, -20 log |S12| with both ports at the load
proc ::drive_compass::compare::isolation_db {h load} {
    set s [twoport::convert h s $h $load]
    return [expr {-[invariants::db [expr {[complex::abs [matrix::entry $s 1 2]] ** 2}]]}]
}

# Judge one configuration at a supply, a load and a peak output swing
# Every HBT of the stack sits at the element set's DC VCE, which the
# bias-point constructor holds at or below 1.5 V. The stack fits where its
# DC VCEs sum to no more than the supply and every HBT keeps at least the
# saturation limit above the bottom of its swing.
proc ::drive_compass::compare::judge {configuration ce_point cb_point frequency supply load peak saturation} {
    variable stacks
    set h [configuration_h $configuration $ce_point $cb_point $frequency]
    set gain [gain_of $h $frequency]
    set isolation [isolation_db $h $load]

    # Judge each HBT's swing and the stack's sum
    set hbts {}
    set stack 0.0
    set fits 1
    set index 0
    foreach role [dict get $stacks $configuration] \
            swing [hbt_swings $configuration $ce_point $cb_point $frequency $load $peak] {
        set vce [dict get [bias_point::get [expr {$role eq "ce" ? $ce_point : $cb_point}]] vce]
        set headroom [expr {$vce - $swing}]
        set stack [expr {$stack + $vce}]
        if {!($headroom >= $saturation)} {
            set fits 0
        }
        lappend hbts [dict create name "Q[incr index]" role $role vce $vce swing $swing \
            peak [expr {$vce + $swing}] headroom $headroom]
    }
    if {!($stack <= $supply)} {
        set fits 0
    }
    if {[dict get $gain gain_db] eq ""} {
        set fits 0
    }
    return [dict merge $gain [dict create configuration $configuration isolation_db $isolation \
        stack $stack fits $fits hbts $hbts]]
}

# Choose the configuration of the highest available gain among those that fit
# The result is empty where none fits.
proc ::drive_compass::compare::choose {judged} {
    set best ""
    foreach row $judged {
        foreach name {configuration fits gain_db} {
            if {![dict exists $row $name]} {
                error "compare: a judged configuration has no $name"
            }
        }
        if {![dict get $row fits]} {
            continue
        }
        set gain [dict get $row gain_db]
        if {![string is double -strict $gain]} {
            error "compare: [dict get $row configuration] fits with the gain '$gain', which is not a number of dB"
        }
        if {$best eq "" || $gain > [dict get $best gain_db]} {
            set best $row
        }
    }
    return $best
}

# Judge the three configurations at a frequency, a supply and an output power
# Each stage is scaled to the class-A current of the swing, which leaves
# MSG, G_MA and k as they are and sets the swing of each HBT.
proc ::drive_compass::compare::answer {ce_point cb_point frequency supply power load} {
    variable configurations
    foreach {name value unit} [list supply $supply V load $load ohm power $power dBm] {
        if {![string is double -strict $value]} {
            error "compare: the $name '$value' is not a number of $unit"
        }
    }
    foreach {name value} [list supply $supply load $load] {
        if {!($value > 0.0)} {
            error "compare: the $name must be above zero"
        }
    }
    set swing [size::swing $power $load]
    set current [dict get $swing collector_current]
    set ce_scaled [scaled_point $ce_point ce $current]
    set cb_scaled [scaled_point $cb_point cb $current]
    set saturation $::drive_compass::size::saturation_vce
    set judged {}
    foreach configuration $configurations {
        lappend judged [judge $configuration $ce_scaled $cb_scaled $frequency $supply $load \
            [dict get $swing peak_volt] $saturation]
    }
    return [dict create frequency $frequency supply $supply power $power load $load swing $swing \
        saturation $saturation judged $judged best [choose $judged]]
}

# Print the answer's tables, its reason and the answer as the last line
proc ::drive_compass::compare::report_answer {answer} {
    dict with answer {}
    puts ""
    puts [format "answer at %.4g GHz from %g V with %.4g dBm into %g ohm, %.4g V peak, each stage at the class-A current of %.4g mA" \
        [expr {$frequency / 1e9}] $supply $power $load [dict get $swing peak_volt] \
        [expr {[dict get $swing collector_current] * 1e3}]]
    puts [format "%-13s %8s %-6s %9s %13s %8s  %s" configuration gain_db figure k isolation_db stack_v fits]
    foreach row $judged {
        dict with row {
            puts [format "%-13s %8s %-6s %9.4g %13.2f %8.3g  %s" $configuration [decibels $gain_db] $figure $k \
                $isolation_db $stack [expr {$fits ? "yes" : "no"}]]
        }
    }
    puts ""
    puts [format "Each HBT keeps its DC VCE at or below 1.5 V and its DC VCE less its swing at or above %.2g V. The peak VCE is shown, not judged." \
        $saturation]
    puts [format "%-13s %-8s %8s %8s %10s %10s" configuration HBT vce_dc_v swing_v vce_peak_v headroom_v]
    foreach row $judged {
        foreach hbt [dict get $row hbts] {
            dict with hbt {
                puts [format "%-13s %-8s %8.3g %8.3f %10.3f %10.3f" [dict get $row configuration] "$name ($role)" \
                    $vce $swing $peak $headroom]
            }
        }
    }
    puts ""
    puts "reason: [reason $answer]"
    if {$best eq ""} {
        puts "answer: none"
    } else {
        puts "answer: [dict get $best configuration]"
    }
}

# Say in one line why the answer is what it is
proc ::drive_compass::compare::reason {answer} {
    dict with answer {}
    set others {}
    set refused {}
    foreach row $judged {
        set name [dict get $row configuration]
        if {$best ne "" && $name eq [dict get $best configuration]} {
            continue
        }
        if {[dict get $row fits]} {
            lappend others [format "%.2f dB for %s" [dict get $row gain_db] $name]
        } else {
            lappend refused "$name [refusal $row $supply $saturation]"
        }
    }
    if {$best eq ""} {
        return "no configuration fits: [join $refused {, and }]"
    }
    set text [format "%s has the highest available gain of those that fit, %.2f dB of %s" \
        [dict get $best configuration] [dict get $best gain_db] [dict get $best figure]]
    if {[llength $others] > 0} {
        append text " against [join $others { and }]"
    }
    if {[llength $refused] > 0} {
        append text ", while [join $refused {, and }]"
    }
    return $text
}

# Say why a configuration does not fit
proc ::drive_compass::compare::refusal {row supply saturation} {
    if {[dict get $row gain_db] eq ""} {
        return "has no stable gain figure"
    }
    if {[dict get $row stack] > $supply} {
        return [format "needs %.3g V of DC VCE, more than the %g V supply" [dict get $row stack] $supply]
    }
    foreach hbt [dict get $row hbts] {
        if {!([dict get $hbt headroom] >= $saturation)} {
            return [format "leaves %s %.3f V above the bottom of its swing, under the %.2g V saturation limit" \
                [dict get $hbt name] [dict get $hbt headroom] $saturation]
        }
    }
    return "does not fit"
}
