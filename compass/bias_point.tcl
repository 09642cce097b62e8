# HBT bias points

namespace eval ::drive_compass::bias_point {
    namespace path ::drive_compass

    # Breakdown rule: no HBT above this DC collector-emitter voltage
    variable vce_limit 1.5

    # Elements of Fig. 1 of the power gain paper, in SI units
    variable element_names {gm r_pi c_pi c_mu rb rex rc ro}
    variable roles {ce cb follower}

    # Optional elements beyond Fig. 1, with the value that leaves Fig. 1
    # as drawn. c_mu_outer is the part of c_mu that sits at the outer
    # base, ahead of rb. c_cs is the collector-substrate junction, in
    # series with r_sub parallel to c_sub, the substrate under it.
    # c_cs_stacked is the junction with the collector at twice VCE above
    # the substrate, as in a cascode's CB device, and it is c_cs where an
    # element set leaves it out.
    # The thermal elements are the electrothermal branch in CE terms: the
    # thermal resistance and capacitance, the temperature derivatives of
    # the base and collector currents at fixed terminal voltages, and the
    # derivatives of the dissipated power against VBE, VCE and temperature.
    # A set without them has no branch, the isothermal model of Fig. 1.
    # r_degeneration is a resistor outside the device in its emitter lead.
    variable optional_elements {c_mu_outer 0.0 c_pi_outer 0.0 g_mu 0.0 c_cs 0.0 r_sub 0.0 c_sub 0.0 c_cs_stacked ""
        r_th 0.0 c_th 0.0 dib_dt 0.0 dic_dt 0.0 dp_dvbe 0.0 dp_dvce 0.0 dp_dt 0.0 r_degeneration 0.0}

    # Elements that count devices in parallel multiply, the rest divide
    # Each device keeps its own thermal node, so N devices act as one
    # branch of r_th/N and N c_th driven by N times the power.
    variable parallel_elements {gm g_mu c_pi c_pi_outer c_mu c_mu_outer c_cs c_sub c_cs_stacked
        c_th dib_dt dic_dt dp_dvbe dp_dvce dp_dt}

    # Signs of the thermal branch: the device's own, the sign that
    # ngspice's .ac, .sp and .noise use, and none
    variable thermal_modes {device 1 simulator -1 off 0}

    # Mode of every point made from here on
    variable thermal_mode device

    # Points made so far, by handle
    variable points {}
    variable count 0
}

# Make a bias point and return its handle
# The VCE is the difference of the device's terminal node voltages. The
# intrinsic vbe and vbc of VBIC read lower, behind rb, re and rc.
proc ::drive_compass::bias_point::create {device role vce ic elements} {
    variable element_names
    variable optional_elements
    variable roles
    variable points
    variable count

    # Check the device and its DC bias
    if {![regexp {^[A-Za-z][A-Za-z0-9_.]*$} $device]} {
        error "bias_point: the device name '$device' is not a name"
    }
    if {$role ni $roles} {
        error "bias_point: $device has the role '$role', expected one of [join $roles {, }]"
    }
    set vce [check_vce $device $role $vce]
    set ic [number $device ic $ic]
    if {!($ic > 0.0)} {
        error "bias_point: $device ($role) has a collector current of $ic A, which must be positive"
    }

    # Check the elements
    if {[catch {dict size $elements}]} {
        error "bias_point: the elements of $device are not a list of names and values"
    }
    foreach name [dict keys $elements] {
        if {$name ni $element_names && ![dict exists $optional_elements $name]} {
            error "bias_point: $device has an unknown element '$name'"
        }
    }
    variable thermal_mode
    set values [dict create device $device role $role vce $vce ic $ic thermal $thermal_mode]
    foreach name $element_names {
        if {![dict exists $elements $name]} {
            error "bias_point: $device has no $name"
        }
        dict set values $name [number $device $name [dict get $elements $name]]
    }
    dict for {name default} $optional_elements {
        if {[dict exists $elements $name]} {
            dict set values $name [number $device $name [dict get $elements $name]]
        } elseif {$default eq ""} {
            dict set values $name [dict get $values c_cs]
        } else {
            dict set values $name $default
        }
    }
    dict with values {
        foreach name {rb rex rc} {
            if {[set $name] < 0.0} {
                error "bias_point: $device has a negative $name of [set $name] ohm"
            }
        }
        foreach name {gm r_pi ro c_mu} {
            if {!([set $name] > 0.0)} {
                error "bias_point: $device has $name = [set $name], which must be positive"
            }
        }
        if {$c_pi < 0.0} {
            error "bias_point: $device has a negative c_pi of $c_pi F"
        }
        foreach name {c_pi_outer g_mu c_cs r_sub c_sub c_cs_stacked r_th c_th r_degeneration} {
            if {[set $name] < 0.0} {
                error "bias_point: $device has a negative $name of [set $name]"
            }
        }

        # Refuse a thermal loop that runs away at DC
        if {!($r_th * $dp_dt < 1.0)} {
            error [format "bias_point: %s has a thermal loop gain r_th dp_dt of %.4g, so it runs away" \
                $device [expr {$r_th * $dp_dt}]]
        }
        if {$c_mu_outer < 0.0 || !($c_mu_outer < $c_mu)} {
            error "bias_point: $device has c_mu_outer = $c_mu_outer F, which must be from 0 to below c_mu = $c_mu F"
        }
    }

    # Derive the current gains and the emitter resistance
    set beta [expr {[dict get $values gm] * [dict get $values r_pi]}]
    set alpha [expr {$beta / (1.0 + $beta)}]
    dict set values beta $beta
    dict set values alpha $alpha
    dict set values re [expr {$alpha / [dict get $values gm]}]

    # Keep the point
    set handle "bias_point[incr count]"
    dict set points $handle $values
    return $handle
}

# Scale an element set to a count of devices in parallel
# The count need not be whole. Every Y-parameter scales by it.
proc ::drive_compass::bias_point::parallel {elements count} {
    variable parallel_elements
    if {![string is double -strict $count] || !($count > 0.0)} {
        error "bias_point: the count of parallel devices '$count' is not a positive number"
    }
    set scaled [dict create]
    dict for {name value} $elements {
        if {$name in $parallel_elements} {
            dict set scaled $name [expr {double($value) * $count}]
        } else {
            dict set scaled $name [expr {double($value) / $count}]
        }
    }
    return $scaled
}

# Check the name of a thermal mode
proc ::drive_compass::bias_point::check_thermal_mode {mode} {
    variable thermal_modes
    if {![dict exists $thermal_modes $mode]} {
        error "bias_point: unknown thermal mode '$mode', expected one of [join [dict keys $thermal_modes] {, }]"
    }
    return $mode
}

# Set the thermal mode of the points made from here on
proc ::drive_compass::bias_point::set_thermal_mode {mode} {
    variable thermal_mode
    set thermal_mode [check_thermal_mode $mode]
}

# Make a copy of a point with another sign of its thermal branch
proc ::drive_compass::bias_point::with_thermal {handle mode} {
    variable points
    variable count
    set values [get $handle]
    dict set values thermal [check_thermal_mode $mode]
    set copy "bias_point[incr count]"
    dict set points $copy $values
    return $copy
}

# Take the sign of a point's thermal branch
proc ::drive_compass::bias_point::thermal_sign {handle} {
    variable thermal_modes
    return [dict get $thermal_modes [dict get [get $handle] thermal]]
}

# Tell whether a point carries a thermal branch
proc ::drive_compass::bias_point::has_thermal {handle} {
    return [expr {[dict get [get $handle] r_th] > 0.0}]
}

# Check a DC VCE against the breakdown rule
proc ::drive_compass::bias_point::check_vce {device role vce} {
    variable vce_limit
    set vce [number $device vce $vce]
    if {$vce > $vce_limit} {
        error [format "bias_point: %s (%s) has a VCE of %.4g V, above the %.1f V limit of the breakdown rule" \
            $device $role $vce $vce_limit]
    }
    if {!($vce > 0.0)} {
        error "bias_point: $device ($role) has a VCE of $vce V, so it is not in forward operation"
    }
    return $vce
}

# Check one number
proc ::drive_compass::bias_point::number {device name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "bias_point: $device has $name = '$value', which is not a number"
    }
    return [expr {double($value)}]
}

# Return the values of a point, refusing anything not made by create
proc ::drive_compass::bias_point::get {handle} {
    variable points
    if {![dict exists $points $handle]} {
        error "bias_point: '$handle' is not a bias point made by bias_point::create"
    }
    return [dict get $points $handle]
}

# Return the values of a point in one role
proc ::drive_compass::bias_point::get_as {handle role} {
    set values [get $handle]
    if {[dict get $values role] ne $role} {
        error "bias_point: [dict get $values device] is a [dict get $values role] device, not $role"
    }
    return $values
}

# Read an element set and make a point of it
# Each line is a name and a number in SI units, and # starts a comment.
proc ::drive_compass::bias_point::read_file {path role} {
    return [from_text [read_text $path] $role $path]
}

# Read the text of an element set
proc ::drive_compass::bias_point::read_text {path} {
    if {[catch {open $path} handle]} {
        error "bias_point: can't read the element set $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Make a point from the text of an element set
proc ::drive_compass::bias_point::from_text {text role source} {
    variable element_names
    variable optional_elements
    set known [list device vce ic {*}$element_names {*}[dict keys $optional_elements]]
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} words] || $words != 2} {
            error "bias_point: $source line $number is not a name and a value: '$line'"
        }
        lassign $line name value
        if {$name ni $known} {
            error "bias_point: $source line $number has the unknown name '$name'"
        }
        if {[dict exists $values $name]} {
            error "bias_point: $source line $number gives $name a second time"
        }
        dict set values $name $value
    }
    foreach name {device vce ic} {
        if {![dict exists $values $name]} {
            error "bias_point: $source has no $name"
        }
    }
    set device [dict get $values device]
    set vce [dict get $values vce]
    set ic [dict get $values ic]
    set elements [dict remove $values device vce ic]
    return [create $device $role $vce $ic $elements]
}
