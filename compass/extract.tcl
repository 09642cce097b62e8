# npn13G2 small-signal extraction

namespace eval ::drive_compass::extract {
    namespace path ::drive_compass

    # Sections of cornerHBT.lib, and the names a designer also types
    variable corners {typ bcs wcs}
    variable aliases {tt typ}

    # Frequencies of the CE and CB .sp runs
    variable sweep {lin 20 1e9 20e9}

    # VCE step of the output conductance check
    variable vce_step 0.01

    # VBE and temperature steps of the thermal derivatives, each taken
    # to both sides of the bias
    variable vbe_step 1e-4
    variable temperature_step 2.0

    # Steps of the bias search, and its relative error at the end
    variable search_steps 40
    variable search_error 1e-7

    # Boltzmann constant over the electron charge
    variable volt_per_kelvin 8.617333262e-5

    # Instance and model values read from the .op run
    variable instance_values {gm go gpi gmu gx cbe cbc cbcx cbep cbcp vbc}
    # ngspice prints cth after raising a value below 1 pJ/K to 1 pJ/K.
    variable model_values {cbco cbeo re rbx rbi rcx rci xre xrbx xrbi xrcx xrci tnom rth cth}

    # Substrate network of the kit's npn13G2 subcircuit, by short name
    variable substrate_values {rsub @r.x1.rsub[resistance] csub @c.x1.csub[capacitance]}

    # Largest share by which the summed C_mu may miss -Im(Y12)/w
    variable c_mu_tolerance 0.05

    # Largest forward bias of the intrinsic base-collector junction
    # Past 0.4 V the npn13G2 is deep in quasi-saturation. f_T has fallen
    # about a fifth from its peak, and a little further on the summed C_mu
    # leaves the .sp data.
    variable forward_bias_limit 0.4
}

# Take the section name of a corner
proc ::drive_compass::extract::corner {name} {
    variable corners
    variable aliases
    if {[dict exists $aliases $name]} {
        set name [dict get $aliases $name]
    }
    if {$name ni $corners} {
        error "extract: unknown corner '$name', expected one of [join $corners {, }]"
    }
    return $name
}

# Check the settings of one extraction
proc ::drive_compass::extract::settings {arguments} {
    set settings [dict create corner typ temp 27 nx 1 ic "" vbe "" vce 1.2 folder "" kit ""]
    foreach {name value} $arguments {
        if {![dict exists $settings $name]} {
            error "extract: unknown setting '$name'"
        }
        dict set settings $name $value
    }
    dict set settings corner [corner [dict get $settings corner]]
    dict with settings {}

    # Check the numbers
    if {![string is double -strict $temp] || $temp < -55.0 || $temp > 150.0} {
        error "extract: the temperature '$temp' is not a number of degrees C from -55 to 150"
    }
    if {![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
        error "extract: Nx '$nx' is not a whole number from 1 to 10"
    }
    if {($ic eq "") == ($vbe eq "")} {
        error "extract: give a collector current or a VBE, not both or neither"
    }
    if {$ic ne "" && (![string is double -strict $ic] || !($ic > 0.0) || $ic > 1.0)} {
        error "extract: the collector current '$ic' is not a positive number of A"
    }
    if {$vbe ne "" && (![string is double -strict $vbe] || $vbe < 0.0 || $vbe > 1.2)} {
        error "extract: the VBE '$vbe' is not a number of V from 0 to 1.2"
    }
    if {$folder eq ""} {
        error "extract: no run folder"
    }

    # Refuse a VCE that the breakdown rule refuses before any run
    bias_point::check_vce Q1 ce $vce
    return $settings
}

# Write the lines that load the corner
proc ::drive_compass::extract::header {title settings} {
    dict with settings {
        return [list $title \
            ".lib cornerHBT.lib hbt_$corner" \
            ".lib cornerRES.lib res_$corner" \
            ".temp $temp" \
            ".csparam Rbase=50"]
    }
}

# Write the control lines that find VBE for a collector current
# Each print names one vector, because ngspice prints nothing at all for
# a list of vectors that belong to different plots.
# The search is a secant on ln(Ic), which converges in a few steps
# because ln(Ic) is nearly straight in VBE.
proc ::drive_compass::extract::search_lines {ic start} {
    variable search_steps
    variable search_error
    return [list \
        "let vbase = $start" \
        "let target = $ic" \
        "let steps = 0" \
        "let vlast = 0" \
        "let llast = 0" \
        "let miss = 1" \
        "while steps < $search_steps" \
        "  alter vbias dc = vbase" \
        "  op" \
        "  let lnow = ln(-i(vcollector) / target)" \
        "  let miss = abs(lnow)" \
        "  if miss < $search_error" \
        "    break" \
        "  end" \
        "  let slope = 1 / 0.026" \
        "  if steps > 0" \
        "    if abs(lnow - llast) > 1e-12" \
        "      let slope = (lnow - llast) / (vbase - vlast)" \
        "    end" \
        "  end" \
        "  let vnext = vbase - lnow / slope" \
        "  if vnext > vbase + 0.05" \
        "    let vnext = vbase + 0.05" \
        "  end" \
        "  if vnext < vbase - 0.05" \
        "    let vnext = vbase - 0.05" \
        "  end" \
        "  let vlast = vbase" \
        "  let llast = lnow" \
        "  let vbase = vnext" \
        "  let steps = steps + 1" \
        "end" \
        "print miss"]
}

# Guess VBE from the current per stripe
proc ::drive_compass::extract::start_vbe {settings} {
    return [expr {0.85 + 0.026 * log([dict get $settings ic] / (0.6e-3 * [dict get $settings nx]))}]
}

# Write the testbench of a .sp deck up to its bias
# The deck searches VBE for a current where one is given, and otherwise
# runs at the VBE given.
proc ::drive_compass::extract::bench {title configuration settings vbe device current} {
    set lines [header $title $settings]
    lappend lines "Vcollector vc 0 [dict get $settings vce]" "Lcollector vc c 1" "Ccollector p2 c 1"

    # Drive the base in CE and the emitter in CB
    # The bias tees are ideal and exist only in this testbench. The CE
    # device's substrate has a source of its own, which the CE deck lowers
    # at its end to find the junction of a stacked collector.
    if {$configuration eq "ce"} {
        lappend lines "Vbias vb 0 $vbe" "Lbase vb b 1" "Cbase p1 b 1" "Vsubstrate s 0 0" "X1 c b 0 s $device"
    } else {
        lappend lines "Vbias b 0 $vbe" "Lemitter e 0 1" "Cemitter p1 e 1" "X1 c b e 0 $device"
    }
    lappend lines \
        "Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50" \
        "Vport2 p2 0 dc 0 ac 1 portnum 2 z0 50" \
        ".control" \
        "set num_threads=1" \
        "option numdgt=7"

    # Find the bias, or take it
    if {$current ne ""} {
        lappend lines {*}[search_lines $current $vbe]
    } else {
        lappend lines "let vbase = $vbe" "op"
    }
    return $lines
}

# Write the CE deck: bias search, operating point and .sp run
proc ::drive_compass::extract::ce_deck {settings} {
    variable sweep
    variable instance_values
    variable model_values
    variable substrate_values
    set vbe [dict get $settings vbe]
    if {$vbe eq ""} {
        set vbe [start_vbe $settings]
    }
    set lines [bench "npn13G2 CE extraction" ce $settings $vbe \
        "npn13G2 Nx=[dict get $settings nx]" [dict get $settings ic]]

    # Print the terminal bias, the heating and the VBIC values
    lappend lines \
        "let ic = -i(vcollector)" \
        "let ib = -i(vbias)" \
        "let rise = v(x1.t)"
    foreach name {vbase ic ib rise} {
        lappend lines "print $name"
    }
    foreach name $instance_values {
        lappend lines "print @q.x1.qnpn13g2\[$name\]"
    }
    foreach name $model_values {
        lappend lines "print @x1:npn13g2_nx_vbic\[$name\]"
    }
    foreach name [dict values $substrate_values] {
        lappend lines "print $name"
    }
    lappend lines "sp $sweep" "wrs2p ce.s2p"

    # Lower the substrate by VCE, so the collector sits at twice VCE above it
    lappend lines \
        "alter vsubstrate dc = -[dict get $settings vce]" \
        "op" \
        "let cbcp_stacked = @q.x1.qnpn13g2\[cbcp\]" \
        "print cbcp_stacked" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# Write a .sp deck at the CE deck's bias
# An isothermal deck switches self-heating off and gives the heating of
# the .op run as dtemp. Away from the model's tnom, such a device carries
# up to a few tenths of a percent more current than the self-heated one at
# the same VBE, so the isothermal CE deck finds its own VBE for the CE
# deck's current, and the isothermal CB deck takes that VBE.
proc ::drive_compass::extract::two_port_deck {configuration settings vbe {rise ""} {current ""}} {
    variable sweep
    set device "npn13G2 Nx=[dict get $settings nx]"
    set name $configuration
    if {$rise ne ""} {
        append device " selft=0 dtemp=$rise"
        append name _isothermal
    }
    set lines [bench "npn13G2 $name extraction" $configuration $settings $vbe $device $current]
    lappend lines \
        "let ic = -i(vcollector)" \
        "print vbase" \
        "print ic" \
        "sp $sweep" \
        "wrs2p $name.s2p" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# Run a .sp deck and check that it sits at the CE deck's current
# The deck searches its own VBE where a current is given, and the search
# must then have converged.
proc ::drive_compass::extract::run_two_port {folder configuration settings vbe ce_current {rise ""} {current ""}} {
    set kit [dict get $settings kit]
    set name [expr {$rise eq "" ? $configuration : "${configuration}_isothermal"}]
    set deck [ngspice::write_deck $folder $name.sp [two_port_deck $configuration $settings $vbe $rise $current] $kit]
    set log [file join $folder $name.log]
    set names [expr {$current eq "" ? {vbase ic} : {vbase ic miss}}]
    set printed [read_values [ngspice::run $deck $kit] $names $log]
    if {$current ne ""} {
        check_search [dict get $printed miss] $current $log
    }
    set ic [dict get $printed ic]
    if {!(abs($ic / $ce_current - 1.0) <= 1e-3)} {
        error "extract: the $name deck carries $ic A against $ce_current A in the CE deck, see $log"
    }
    set path [file join $folder $name.s2p]
    if {![file isfile $path]} {
        error "extract: ngspice wrote no $name.s2p, see $log"
    }
    return [dict create path $path vbe [dict get $printed vbase]]
}

# Check that a bias search converged
# The comparison is written so that a value that is not a number fails.
proc ::drive_compass::extract::check_search {miss current log} {
    if {!($miss <= 1e-6)} {
        error "extract: the bias search ended $miss in ln(Ic) from $current A, see $log"
    }
}

# Write the deck of the output conductance check and the thermal derivatives
# Self-heating is switched off and the heating of the .op run is given
# as dtemp, because the thermal feedback of a DC step would otherwise
# add hundreds of uS to an output conductance of a few uS. Each copy of
# the device has its own sources and takes one step, all in one run. The
# VCE step goes down from the requested VCE, so that no deck puts an HBT
# above the breakdown rule's limit. Every device of the deck is
# isothermal, since an isothermal npn13G2 ahead of a self-heated one in
# the same deck heats anyway.
proc ::drive_compass::extract::difference_deck {settings vbe rise} {
    variable vce_step
    variable vbe_step
    variable temperature_step
    set vce [dict get $settings vce]
    set nx [dict get $settings nx]
    set lines [header "npn13G2 output conductance check and thermal derivatives" $settings]
    foreach {name base collector heating} [list \
        low $vbe [expr {$vce - $vce_step}] $rise \
        high $vbe $vce $rise \
        vbe_low [expr {$vbe - $vbe_step}] $vce $rise \
        vbe_high [expr {$vbe + $vbe_step}] $vce $rise \
        cool $vbe $vce [expr {$rise - $temperature_step}] \
        warm $vbe $vce [expr {$rise + $temperature_step}]] {
        lappend lines \
            "Vc_$name c_$name 0 $collector" \
            "Vb_$name b_$name 0 $base" \
            "X_$name c_$name b_$name 0 0 npn13G2 Nx=$nx selft=0 dtemp=$heating"
    }
    lappend lines ".control" "set num_threads=1" "option numdgt=9" "op"
    foreach name [difference_names] {
        lappend lines "let ic_$name = -i(vc_$name)" "print ic_$name" "let ib_$name = -i(vb_$name)" "print ib_$name"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Name the devices of the difference deck
proc ::drive_compass::extract::difference_names {} {
    return {low high vbe_low vbe_high cool warm}
}

# Take the thermal derivatives from the currents of the difference deck
# The dissipated power is the terminal power IB VBE + IC VCE, with the
# emitter and substrate at ground.
proc ::drive_compass::extract::thermal_derivatives {currents vbe vce} {
    variable vce_step
    variable vbe_step
    variable temperature_step
    foreach name [difference_names] {
        set ib [dict get $currents ib_$name]
        set ic [dict get $currents ic_$name]
        set base_drive [expr {$name in {vbe_low vbe_high} ? $vbe + ($name eq "vbe_low" ? -1 : 1) * $vbe_step : $vbe}]
        set collector_drive [expr {$name eq "low" ? $vce - $vce_step : $vce}]
        set power($name) [expr {$ib * $base_drive + $ic * $collector_drive}]
    }
    dict with currents {}
    return [dict create \
        dib_dt [expr {($ib_warm - $ib_cool) / (2.0 * $temperature_step)}] \
        dic_dt [expr {($ic_warm - $ic_cool) / (2.0 * $temperature_step)}] \
        dp_dvbe [expr {($power(vbe_high) - $power(vbe_low)) / (2.0 * $vbe_step)}] \
        dp_dvce [expr {($power(high) - $power(low)) / $vce_step}] \
        dp_dt [expr {($power(warm) - $power(cool)) / (2.0 * $temperature_step)}]]
}

# Write the deck of the self-heated output conductance
# The device heats itself at VBE with VCE one step down, and the CE deck
# gives the current at VCE.
proc ::drive_compass::extract::heated_step_deck {settings vbe} {
    variable vce_step
    set lines [header "npn13G2 output conductance with self-heating" $settings]
    lappend lines \
        "Vcollector c 0 [expr {[dict get $settings vce] - $vce_step}]" \
        "Vbase b 0 $vbe" \
        "X1 c b 0 0 npn13G2 Nx=[dict get $settings nx]" \
        ".control" "set num_threads=1" "option numdgt=9" "op" \
        "let ic_stepped = -i(vcollector)" "print ic_stepped" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# Refuse a forward-biased intrinsic base-collector junction
proc ::drive_compass::extract::check_junction {vbc log} {
    variable forward_bias_limit
    if {!($vbc <= $forward_bias_limit)} {
        set message [format "extract: the intrinsic base-collector junction is forward-biased by %.3f V, above the %.3g V that the tool accepts, so the device is in quasi-saturation, see %s" \
            $vbc $forward_bias_limit $log]
        error $message "" {DRIVE_COMPASS QUASI_SATURATION}
    }
}

# Hold the summed C_mu against -Im(Y12)/w
proc ::drive_compass::extract::check_c_mu {summed measured log} {
    variable c_mu_tolerance
    if {!(abs($summed - $measured) <= $c_mu_tolerance * abs($measured))} {
        error [format "extract: the summed C_mu is %.4g fF and -Im(Y12)/w of the CE data %.4g fF, more than %.0f percent apart, see %s" \
            [expr {$summed * 1e15}] [expr {$measured * 1e15}] [expr {100.0 * $c_mu_tolerance}] $log]
    }
}

# Read values from a log, naming the log on failure
proc ::drive_compass::extract::read_values {text names log} {
    if {[catch {ngspice::values $text $names} found]} {
        error "extract: $found, see $log"
    }
    return $found
}

# Scale a model resistance to the device temperature
proc ::drive_compass::extract::at_temperature {value exponent kelvin nominal_kelvin} {
    return [expr {$value * ($kelvin / $nominal_kelvin) ** $exponent}]
}

# Map the VBIC values to the elements of Fig. 1 and the substrate branch
# The branch leaves out VBIC's rbp and rs, a few ohm in series with the
# kilohm of the subcircuit's Rsub.
proc ::drive_compass::extract::elements {op} {
    dict with op {}

    # VBIC books go against the internal base-collector voltage
    set output_conductance [expr {-$go}]
    if {!($output_conductance > 0.0)} {
        error [format "extract: VBIC gives go = %.4g S, so the output conductance -go is not positive" $go]
    }

    # Scale the model card's resistances to the heated device
    set kelvin [expr {$temp + $rise + 273.15}]
    set nominal [expr {$tnom + 273.15}]
    set rbx_hot [at_temperature $rbx $xrbx $kelvin $nominal]
    set rcx_hot [at_temperature $rcx $xrcx $kelvin $nominal]
    set rci_hot [at_temperature $rci $xrci $kelvin $nominal]

    # Take the intrinsic base resistance as modulated at the bias
    if {!($gx > 0.0)} {
        error "extract: VBIC gives gx = $gx S, so the intrinsic base resistance is unknown"
    }
    return [dict create \
        gm [expr {$gm + $go}] \
        r_pi [expr {1.0 / $gpi}] \
        c_pi $cbe \
        c_mu [expr {$cbc + $cbcx + $cbep + $cbco}] \
        c_mu_outer [expr {$cbco + $cbep * (1.0 / $gx) / ($rbx_hot + 1.0 / $gx)}] \
        c_pi_outer $cbeo \
        g_mu $gmu \
        rb [expr {$rbx_hot + 1.0 / $gx}] \
        rex [at_temperature $re $xre $kelvin $nominal] \
        rc [expr {$rcx_hot + $rci_hot}] \
        ro [expr {1.0 / $output_conductance}] \
        c_cs $cbcp \
        r_sub $rsub \
        c_sub $csub \
        c_cs_stacked $cbcp_stacked \
        r_th $rth \
        c_th $cth]
}

# Convert the S data of a Touchstone file to another kind
proc ::drive_compass::extract::touchstone_as {path kind} {
    set data [touchstone::read $path]
    set rows {}
    foreach row [dict get $data rows] {
        lassign $row frequency s
        lappend rows [list $frequency [twoport::convert s $kind $s [dict get $data reference]]]
    }
    return $rows
}

# Find C_mu as -Im(Y12)/w at the first frequency of the CE data
proc ::drive_compass::extract::c_mu_of_y12 {path} {
    lassign [lindex [touchstone_as $path y] 0] frequency y
    set omega [hbt_model::omega $frequency]
    return [expr {-[complex::im [matrix::entry $y 1 2]] / $omega}]
}

# Find f_T as f |h21| at the last frequency of the CE data
proc ::drive_compass::extract::transit_frequency_of_h21 {path} {
    lassign [lindex [touchstone_as $path h] end] frequency h
    return [expr {$frequency * [complex::abs [matrix::entry $h 2 1]]}]
}

# Extract one npn13G2 and write its element set into the run folder
proc ::drive_compass::extract::run {args} {
    variable instance_values
    variable model_values
    variable substrate_values
    variable vce_step
    set settings [settings $args]
    set folder [file normalize [dict get $settings folder]]
    set kit [dict get $settings kit]
    file mkdir $folder
    dict set settings folder $folder

    # Run the CE deck
    set deck [ngspice::write_deck $folder ce.sp [ce_deck $settings] $kit]
    set text [ngspice::run $deck $kit]
    set log [file join $folder ce.log]
    set names [list vbase ic ib rise]
    foreach name $instance_values {
        lappend names "@q.x1.qnpn13g2\[$name\]"
    }
    foreach name $model_values {
        lappend names "@x1:npn13g2_nx_vbic\[$name\]"
    }
    lappend names {*}[dict values $substrate_values] cbcp_stacked
    if {[dict get $settings ic] ne ""} {
        lappend names miss
    }
    set printed [read_values $text $names $log]
    if {[dict get $settings ic] ne ""} {
        check_search [dict get $printed miss] [dict get $settings ic] $log
    }

    # Gather the operating point under short names
    set op [dict create temp [dict get $settings temp]]
    foreach name $names {
        regsub {^@[^\[]*\[(\w+)\]$} $name {\1} short
        dict set op $short [dict get $printed $name]
    }
    dict for {short name} $substrate_values {
        dict set op $short [dict get $printed $name]
    }
    check_junction [dict get $op vbc] $log
    set ce_path [file join $folder ce.s2p]
    if {![file isfile $ce_path]} {
        error "extract: ngspice wrote no ce.s2p, see $log"
    }

    # Hold the summed C_mu against the CE data
    set elements [elements $op]
    set c_mu_y12 [c_mu_of_y12 $ce_path]
    check_c_mu [dict get $elements c_mu] $c_mu_y12 $log

    # Run CB at the same terminal voltages, and both without the thermal loop
    set vbe [dict get $op vbase]
    set ce_current [dict get $op ic]
    set rise [dict get $op rise]
    set cb_path [dict get [run_two_port $folder cb $settings $vbe $ce_current] path]
    set isothermal_ce [run_two_port $folder ce $settings $vbe $ce_current $rise $ce_current]
    set isothermal_vbe [dict get $isothermal_ce vbe]
    set isothermal_cb [run_two_port $folder cb $settings $isothermal_vbe $ce_current $rise]

    # Step VCE, VBE and temperature at fixed terminal voltages
    set log [file join $folder difference.log]
    set deck [ngspice::write_deck $folder difference.sp [difference_deck $settings $isothermal_vbe $rise] $kit]
    set current_names {}
    foreach name [difference_names] {
        lappend current_names ic_$name ib_$name
    }
    set currents [read_values [ngspice::run $deck $kit] $current_names $log]
    set terminal_conductance [expr {([dict get $currents ic_high] - [dict get $currents ic_low]) / $vce_step}]
    if {!($terminal_conductance > 0.0)} {
        error "extract: a VCE step gives a terminal output conductance of $terminal_conductance S, which is not positive, see $log"
    }
    set elements [dict merge $elements \
        [thermal_derivatives $currents $isothermal_vbe [dict get $settings vce]]]

    # Step VCE at fixed VBE with the device heating itself
    set log [file join $folder heated_step.log]
    set deck [ngspice::write_deck $folder heated_step.sp [heated_step_deck $settings $vbe] $kit]
    set stepped [dict get [read_values [ngspice::run $deck $kit] ic_stepped $log] ic_stepped]
    set hot_conductance [expr {($ce_current - $stepped) / $vce_step}]
    check_deck_kinds $folder

    # Make the bias point
    set point [bias_point::create Q1 ce [dict get $settings vce] $ce_current $elements]

    # Gather the figures beside the elements
    set result [dict merge $settings [dict create \
        point $point \
        elements $elements \
        vbe $vbe \
        isothermal_vbe $isothermal_vbe \
        vbc [dict get $op vbc] \
        ic $ce_current \
        beta [expr {[dict get $op ic] / [dict get $op ib]}] \
        f_t [transit_frequency_of_h21 $ce_path] \
        f_t_model [hbt_model::transit_frequency $point] \
        rise $rise \
        go [dict get $op go] \
        terminal_conductance $terminal_conductance \
        hot_conductance $hot_conductance \
        c_mu_parts [dict create cbc [dict get $op cbc] cbcx [dict get $op cbcx] \
            cbep [dict get $op cbep] cbco [dict get $op cbco]] \
        c_mu_y12 $c_mu_y12 \
        ce_touchstone $ce_path \
        cb_touchstone $cb_path \
        ce_isothermal_touchstone [dict get $isothermal_ce path] \
        cb_isothermal_touchstone [dict get $isothermal_cb path]]]
    write_elements [file join $folder elements.txt] $result
    write_prediction [file join $folder prediction.txt] $result simulator
    write_prediction [file join $folder prediction_isothermal.txt] $result off
    return $result
}

# Take Re(y22) of the CE model with its thermal branch at 1 kHz
proc ::drive_compass::extract::low_frequency_conductance {point} {
    set y [twoport::convert h y [hbt_model::h_parameters ce $point 1e3]]
    return [complex::re [matrix::entry $y 2 2]]
}

# Refuse a deck of a run folder that mixes isothermal and self-heated devices
# An isothermal npn13G2 ahead of a self-heated one in the same deck heats
# anyway, so its current is wrong without a word from ngspice.
proc ::drive_compass::extract::check_deck_kinds {folder} {
    set decks [lsort [glob -nocomplain -directory $folder *.sp]]
    if {[llength $decks] == 0} {
        error "extract: the run folder $folder holds no deck"
    }
    foreach deck $decks {
        set handle [open $deck]
        set text [read $handle]
        close $handle
        set isothermal 0
        set heated 0
        foreach line [split $text \n] {
            if {![regexp -nocase {^x\S*\s.*\mnpn13g2\M} $line]} {
                continue
            }
            if {[regexp -nocase {\mselft\s*=\s*0\M} $line]} {
                incr isothermal
            } else {
                incr heated
            }
        }
        if {$isothermal > 0 && $heated > 0} {
            error "extract: $deck holds $isothermal isothermal and $heated self-heated npn13G2 devices, and an isothermal device ahead of a self-heated one heats anyway"
        }
    }
}

# Write the element set that compare --elements reads
proc ::drive_compass::extract::write_elements {path result} {
    set lines [list "# npn13G2 element set written by drive-compass extract" \
        [format "# corner %s, %s C, Nx %d, VBE %.6f V, beta %.1f, f_T %.4g Hz" \
            [dict get $result corner] [dict get $result temp] [dict get $result nx] \
            [dict get $result vbe] [dict get $result beta] [dict get $result f_t]] \
        "device Q1" \
        "vce [dict get $result vce]" \
        [format "ic %.7g" [dict get $result ic]]]
    dict for {name value} [dict get $result elements] {
        lappend lines [format "%s %.7g" $name $value]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Write the tool's gain figures at the frequencies of the .sp data
# The thermal mode is simulator for the .sp data of a self-heated device,
# whose thermal term ngspice linearizes with the wrong sign, and off for
# the isothermal data.
proc ::drive_compass::extract::write_prediction {path result mode} {
    set text [bias_point::read_text [file join [file dirname $path] elements.txt]]
    set frequencies [lmap row [dict get [touchstone::read [dict get $result ce_touchstone]] rows] {lindex $row 0}]
    set lines [list "# drive-compass prediction from elements.txt of this folder, thermal branch $mode, written by drive-compass extract"]
    lappend lines {*}[prediction_lines $text $mode $frequencies]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Form the header and rows of a prediction of an element set
proc ::drive_compass::extract::prediction_lines {text mode frequencies} {
    lassign [compare::points $text "the extracted element set"] ce_point cb_point
    set ce_point [bias_point::with_thermal $ce_point $mode]
    set cb_point [bias_point::with_thermal $cb_point $mode]
    set lines [list "frequency_hz configuration figure gain_db msg_db k"]
    foreach frequency $frequencies {
        foreach configuration {ce cb} point [list $ce_point $cb_point] {
            set gain [compare::gain_at $point $configuration $frequency]
            set h [hbt_model::h_parameters $configuration $point $frequency]
            set figure [dict get $gain figure]
            if {$figure eq "none"} {
                error "extract: the $configuration model has k >= 1 and |delta| >= 1 at $frequency Hz, so it has no gain figure"
            }
            lappend lines [format "%.7g %s %s %.6f %.6f %.6f" $frequency $configuration $figure \
                [dict get $gain gain_db] [invariants::db [invariants::msg h $h]] [dict get $gain k]]
        }
    }
    return $lines
}

# Print the extracted elements and their checks
proc ::drive_compass::extract::report {result} {
    dict with result {}
    puts [format "drive-compass extract: npn13G2 Nx=%d, corner %s, %s C, VCE %.3g V" $nx $corner $temp $vce]
    puts [format "bias: Ic %.4g mA, VBE %.5f V, beta %.1f, self-heating %.2f K" \
        [expr {$ic * 1e3}] $vbe $beta $rise]
    puts [format "intrinsic VBC: %+.4f V, refused above %+.2f V" $vbc $::drive_compass::extract::forward_bias_limit]
    puts [format "isothermal decks: VBE %.5f V for the same Ic with self-heating off at %.2f K of dtemp" \
        $isothermal_vbe $rise]
    puts ""
    set units {gm S r_pi ohm c_pi F c_mu F c_mu_outer F c_pi_outer F g_mu S rb ohm rex ohm rc ohm ro ohm c_cs F r_sub ohm c_sub F c_cs_stacked F
        r_th K/W c_th J/K dib_dt A/K dic_dt A/K dp_dvbe W/V dp_dvce W/V dp_dt W/K}
    puts [format "%-12s %14s %s" element value unit]
    dict for {name value} $elements {
        puts [format "%-12s %14.5g %s" $name $value [dict get $units $name]]
    }
    puts ""
    puts [format "f_T, f |h21| of the CE data at its last frequency: %.4g GHz" [expr {$f_t / 1e9}]]
    puts [format "f_T, gm over 2 pi (C_pi + C_mu): %.4g GHz" [expr {$f_t_model / 1e9}]]
    puts [format "C_mu, cbc + cbcx + cbep + cbco: %.4g fF, and -Im(Y12)/w of the CE data: %.4g fF" \
        [expr {[dict get $elements c_mu] * 1e15}] [expr {$c_mu_y12 * 1e15}]]
    puts [format "output conductance, -go: %.4g uS, and a VCE step at the terminals: %.4g uS" \
        [expr {1e6 / [dict get $elements ro]}] [expr {$terminal_conductance * 1e6}]]
    puts [format "output conductance with self-heating, a VCE step at fixed VBE: %.4g uS, and Re(y22) of the thermal branch at 1 kHz: %.4g uS" \
        [expr {$hot_conductance * 1e6}] [expr {[low_frequency_conductance $point] * 1e6}]]
    puts "files: $folder"
}
