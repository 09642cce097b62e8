# Sizing and cascode tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

set tool [file join $root bin drive-compass]
set tclsh [info nameofexecutable]
set run_folder [file join $root build tests size]
file delete -force $run_folder
file mkdir $run_folder

lassign [compare::points $::drive_compass::compare::example example] example_ce example_cb

# Join two Y matrices through their shared middle node
proc joined_y {first second} {
    foreach {name matrix} [list a $first b $second] {
        foreach row {1 2} {
            foreach column {1 2} {
                set ${name}$row$column [matrix::entry $matrix $row $column]
            }
        }
    }
    set middle [complex::add $a22 $b11]
    return [matrix::make \
        [complex::sub $a11 [complex::div [complex::mul $a12 $a21] $middle]] \
        [complex::neg [complex::div [complex::mul $a12 $b12] $middle]] \
        [complex::neg [complex::div [complex::mul $b21 $a21] $middle]] \
        [complex::sub $b22 [complex::div [complex::mul $b12 $b21] $middle]]]
}

# Take the largest relative difference of two matrices
proc matrix_difference {first second} {
    set largest 0.0
    foreach x $first y $second {
        set scale [expr {max([complex::abs $x], [complex::abs $y], 1e-300)}]
        set largest [expr {max($largest, [complex::abs [complex::sub $x $y]] / $scale)}]
    }
    return $largest
}

puts "size.test: cascode against a nodal join"

test size-cascode-nodal {the ABCD product equals the CE and CB Y matrices joined at the middle node} -body {
    set differences {}
    foreach frequency {1e8 2.4e9 3e10} {
        set ce [twoport::convert h y [hbt_model::h_parameters ce $example_ce $frequency]]
        set cb [twoport::convert h y [hbt_model::h_parameters cb $example_cb $frequency]]
        set product [twoport::convert abcd y [compare::cascode_abcd $example_ce $example_cb $frequency]]
        lappend differences [expr {[matrix_difference [joined_y $ce $cb] $product] < 1e-9}]
    }
    set differences
} -result {1 1 1}

test size-cascode-isolation {the cascode's MSG is above the CE stage's at 2.4 GHz} -body {
    set ce [dict get [compare::gain_at $example_ce ce 2.4e9] gain_db]
    set cascode [dict get [compare::cascode_gain_at $example_ce $example_cb 2.4e9] gain_db]
    expr {$cascode > $ce + 10.0}
} -result 1

puts "size.test: swing, transducer gain and the stripe rules"

test size-swing {0 dBm into 50 ohm is 0.3162 V and 6.325 mA peak, and 7.906 mA with the margin} -body {
    set swing [size::swing 0 50]
    list [format %.4f [dict get $swing peak_volt]] [format %.4f [expr {[dict get $swing peak_current] * 1e3}]] \
        [format %.3f [expr {[dict get $swing collector_current] * 1e3}]]
} -result {0.3162 6.3246 7.906}

test size-transducer-transconductor {an ideal 0.1 S transconductor between 50 ohm gives 4 gm^2 Rs RL, 20 dB} -body {
    set zero [complex::make 0.0]
    set y [matrix::make $zero $zero [complex::make -0.1] $zero]
    format %.6f [invariants::db [size::transducer_gain $y 50 50]]
} -result 20.000000

test size-transducer-series {a 50 ohm series resistor between 50 ohm loses (100/150)^2, -3.522 dB} -body {
    set g [complex::make 0.02]
    set y [matrix::make $g [complex::neg $g] [complex::neg $g] $g]
    format %.3f [invariants::db [size::transducer_gain $y 50 50]]
} -result -3.522

test size-transducer-unequal {a transconductor into 200 ohm from 50 ohm gains four times 50 ohm's} -body {
    set zero [complex::make 0.0]
    set y [matrix::make $zero $zero [complex::make -0.1] $zero]
    format %.4f [expr {[size::transducer_gain $y 50 200] / [size::transducer_gain $y 50 50]}]
} -result 4.0000

test size-stripes-density {7.906 mA at 2.5 mA per stripe needs 4 stripes, and 7.5 mA needs 3} -body {
    list [size::stripes_for 7.906e-3 2.5e-3 0.0 1e6 27] [size::stripes_for 7.5e-3 2.5e-3 0.0 1e6 27]
} -result {4 3}

test size-stripes-rex {the rex rule gives the least count whose rex share is at or below 10 percent} -body {
    set re [expr {$::drive_compass::extract::volt_per_kelvin * 300.15 / 7.906e-3}]
    set stripes [size::stripes_for 7.906e-3 1.0 28.5 10.4 27]
    set share [expr {(28.5 / $stripes) / (10.4 + $re + 28.5 / $stripes)}]
    set fewer [expr {(28.5 / ($stripes - 1)) / (10.4 + $re + 28.5 / ($stripes - 1))}]
    list $stripes [expr {$share <= 0.1}] [expr {$fewer > 0.1}]
} -result {19 1 1}

test size-arrangement {the fewest devices within the stripe slack, then the fewest stripes} -body {
    lmap stripes {1 4 19 31 11} {lrange [size::arrangement $stripes] 0 1}
} -result {{1 1} {4 1} {10 2} {8 4} {6 2}}

puts "size.test: refusals"

test size-refuse-vce {a VCE above 1.5 V is refused before any run} -body {
    error_of {size::run gain 16 freq 2.4e9 config ce vce 1.6 folder [file join $run_folder refused]}
} -result {bias_point: Q1 (ce) has a VCE of 1.6 V, above the 1.5 V limit of the breakdown rule}

test size-refuse-swing {12 dBm into 50 ohm needs 0.4 V + 1.259 V of VCE, which is refused} -body {
    error_of {size::run gain 16 freq 2.4e9 config cascode power 12 folder [file join $run_folder swing]}
} -result {bias_point: Q1 (cb) has a VCE of 1.659 V, above the 1.5 V limit of the breakdown rule}

test size-refuse-input {an unknown configuration, a garbled gain and a missing folder fail} -body {
    list [error_of {size::run gain 16 freq 2.4e9 config ec folder x}] \
        [error_of {size::run gain 16dB freq 2.4e9 config ce folder x}] \
        [error_of {size::run gain 16 freq 2.4e9 config ce}]
} -result {{size: the configuration 'ec' is not one of ce, cb, cascode} {size: --gain '16dB' is not a number of dB} {size: no run folder}}

puts "size.test: sizing runs at tt"

test size-cascode-run {a cascode for 16 dB at 2.4 GHz meets the gain, holds the rex rule with the least stripes, and writes no le or we} -body {
    set folder [file join $run_folder cascode]
    lassign [capture_stdout {size::run gain 16 freq 2.4e9 config cascode folder $folder}] code sized printed
    if {$code != 0} {
        error $sized
    }
    dict with sized {}
    set stripes [expr {$nx * $count}]
    set re [expr {$::drive_compass::extract::volt_per_kelvin * (27 + 273.15) / $current}]
    set rex_per_stripe [dict get $peak rex_per_stripe]
    set share [expr {($rex_per_stripe / $stripes) / ($degeneration + $re + $rex_per_stripe / $stripes)}]

    # Look for le= or we= in every deck the sizing wrote
    set decks [glob -directory $folder */*.sp]
    set marked {}
    foreach deck $decks {
        set handle [open $deck]
        if {[regexp -nocase {\m(le|we)\s*=} [read $handle]]} {
            lappend marked $deck
        }
        close $handle
    }
    puts "size.test: Nx $nx, $count devices, [format %.3g [expr {$current * 1e3}]] mA, [format %.3g $degeneration] ohm, rex share [format %.3f $share], [llength $decks] decks"
    list [expr {abs($gain_db - 16.0) < 0.01}] [expr {$share <= 0.1}] [expr {[llength $decks] > 0}] $marked
} -result {1 1 1 {}}

test size-grid-ends {the f_T grid ends at the first current that the extraction refuses as quasi-saturation} -setup {
    set saved $::drive_compass::size::density_grid
} -body {
    set settings [dict create corner typ temp 27 vce 1.2 kit "" folder [file join $run_folder grid]]
    set ::drive_compass::size::density_grid {1e-3 2.5e-3 0.011 2e-3}
    lassign [capture_stdout {size::peak_density $settings}] code peak printed
    set ::drive_compass::size::density_grid {0.011 1e-3}
    set message [error_of {size::peak_density $settings}]
    puts "size.test: [string trim $printed]"
    list $code [llength [dict get $peak rows]] [dict get $peak density] [string match "*ends below 11 mA per stripe*" $printed] \
        [string match "size: the least current of the f_T grid is refused. extract: the intrinsic base-collector junction is forward-biased by *" $message]
} -cleanup {
    set ::drive_compass::size::density_grid $saved
} -result {0 2 2.5e-3 1 1}

test size-cb-unreachable {a CB stage between 50 ohm can't reach 16 dB, and the command says so} -body {
    set result [run_command $tclsh $tool size --gain 16 --freq 2.4e9 --config cb --folder [file join $run_folder cb]]
    list [lindex $result 0] [regexp {no cb stage reaches 16 dB at 2.4 GHz between 50 and 50 ohm, and the highest G_T found is [0-9.]+ dB} [lindex $result 1]]
} -result {1 1}

puts "size.test: stripes before current, the slack rule and the termination"

test size-arrangement-slack {11 stripes are 2 devices of Nx=6 at a slack of 1/11 and 11 of Nx=1 just under it} -setup {
    set saved $::drive_compass::size::stripe_slack
} -body {
    set ::drive_compass::size::stripe_slack [expr {1.0 / 11.0 + 1e-9}]
    set at [lrange [size::arrangement 11] 0 1]
    set ::drive_compass::size::stripe_slack [expr {1.0 / 11.0 - 1e-9}]
    list $at [lrange [size::arrangement 11] 0 1]
} -cleanup {
    set ::drive_compass::size::stripe_slack $saved
} -result {{6 2} {1 11}}

test size-stripes-first {19 dB at 2.4 GHz comes at the swing's 7.906 mA in more stripes, not at a higher current} -body {
    lassign [capture_stdout {size::run gain 19 freq 2.4e9 config cascode folder [file join $run_folder stripes_first]}] \
        code sized printed
    if {$code != 0} {
        error $sized
    }
    dict with sized {}
    set currents [lsort -unique -real [lmap trial $trials {lindex $trial 0}]]
    puts "size.test: 19 dB in $count x Nx=$nx at [format %.4g [expr {$current * 1e3}]] mA with [format %.4g $degeneration] ohm"
    list [expr {abs($current - $start_current) < 1e-12}] [format %.3f [expr {$current * 1e3}]] \
        [expr {$nx * $count >= 20}] [llength $currents] [expr {abs($gain_db - 19.0) < 0.01}]
} -result {1 7.906 1 1 1}

test size-peak-below-largest {27.2 dB, above the gain of 100 stripes at 7.906 mA but below its peak, stays at 7.906 mA} -body {
    lassign [capture_stdout {size::run gain 27.2 freq 2.4e9 config cascode folder [file join $run_folder peak]}] \
        code sized printed
    if {$code != 0} {
        error $sized
    }
    set stripes [expr {[dict get $sized nx] * [dict get $sized count]}]
    puts "size.test: 27.2 dB in [dict get $sized count] x Nx=[dict get $sized nx]"
    list [format %.3f [expr {[dict get $sized current] * 1e3}]] [expr {$stripes < 100}]
} -result {7.906 1}

# Stand in for a trial with a gain of 30 - ((stripes - 40) / 20)^2 dB
# The trial holds wherever the gain reaches the target.
proc stand_in_trial {settings current stripes peak trials_name} {
    upvar $trials_name trials
    set gain [expr {30.0 - (($stripes - 40.0) / 20.0) ** 2}]
    lappend trials [list $current 0 0 $gain ""]
    if {$gain < [dict get $settings gain]} {
        return ""
    }
    return [dict create holds 1 needed $stripes stripes $stripes]
}

test size-peak-search {the ternary search finds the peak at 40 stripes from either side of the bracket} -setup {
    rename ::drive_compass::size::try_stripes ::saved_try_stripes
    proc ::drive_compass::size::try_stripes [info args ::stand_in_trial] [info body ::stand_in_trial]
} -body {
    set trials {}
    list [size::peak_stripes {gain 99} 1e-3 8 100 {} trials] [size::peak_stripes {gain 99} 1e-3 16 64 {} trials] \
        [size::peak_stripes {gain 99} 1e-3 39 41 {} trials]
} -cleanup {
    rename ::drive_compass::size::try_stripes {}
    rename ::saved_try_stripes ::drive_compass::size::try_stripes
} -result {40 40 40}

test size-reaching-past-peak {a target just below the peak is found at 36 stripes after a doubling passes the peak} -setup {
    rename ::drive_compass::size::try_stripes ::saved_try_stripes
    proc ::drive_compass::size::try_stripes [info args ::stand_in_trial] [info body ::stand_in_trial]
} -body {
    set trials {}
    set reached [size::least_reaching {gain 29.95} 1e-3 4 100 {} trials]
    set trials {}
    set beyond [size::least_reaching {gain 30.01} 1e-3 4 100 {} trials]
    list [lindex $reached 0] $beyond
} -cleanup {
    rename ::drive_compass::size::try_stripes {}
    rename ::saved_try_stripes ::drive_compass::size::try_stripes
} -result {36 {}}

test size-current-rises {27.35 dB is above every arrangement at 7.906 mA, so the current rises by one step} -body {
    set folder [file join $run_folder current_rises]
    set result [run_command $tclsh $tool size --gain 27.35 --freq 2.4e9 --config cascode --folder $folder]
    lassign $result status output
    set short [lmap line [split $output \n] {
        if {![regexp {^size: 7.906 mA in .* G_T ([0-9.]+) dB} $line -> gain]} continue
        expr {$gain < 27.35}
    }]
    list $status [regexp {collector current\s+9.882 mA} $output] \
        [regexp {current: raised from the swing's 7.906 mA, because no arrangement of up to 100 stripes meets the gain} $output] \
        [expr {[llength $short] >= 5}] [lsort -unique $short]
} -result {0 1 1 1 1}

# The stand-in has 1 uS of feedback, so that k exists, which moves G_T by
# about 0.001 dB and S11 by about 0.001
test size-termination-hand {a 50 ohm shunt at the input of a transconductor halves its drive, 6.02 dB, and matches it} -body {
    set zero [complex::make 0.0]
    set stage [matrix::make $zero [complex::make -1e-6] [complex::make -0.1] $zero]
    set y [size::terminated_input $stage 50.0]
    set figures [size::terminated_figures $y 50.0 50.0]
    set drop [expr {[invariants::db [size::transducer_gain $stage 50 50]] - [invariants::db [size::transducer_gain $y 50 50]]}]
    list [format %.2f $drop] [expr {[complex::abs [dict get $figures s11]] < 0.01}] \
        [expr {[size::terminated_input $stage ""] eq $stage}]
} -result {6.02 1 1}

test size-termination-refused {a garbled or non-positive termination fails} -body {
    list [error_of {size::run gain 16 freq 2.4e9 config cascode termination 50R folder x}] \
        [error_of {size::run gain 16 freq 2.4e9 config cascode termination 0 folder x}]
} -result {{size: --termination '50R' is not a number of ohm} {size: --termination must be above zero}}

test size-command-figures {the command prints the termination, k, mu, S11 and S22 of a collector output once each} -body {
    set folder [file join $run_folder figures]
    lassign [run_command $tclsh $tool size --gain 16 --freq 2.4e9 --config cascode --termination 50 --folder $folder] \
        status output
    set lines [split $output \n]
    list $status {*}[lmap label {"input termination, shunt" "Rollett's k" "mu, at the source and load" \
        "S11 against the source" "S22 against the load"} {
        llength [lsearch -all -glob $lines "$label *"]
    }]
} -result {0 1 1 1 1 1}

cleanupTests
