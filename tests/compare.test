# CE and CB comparison tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

set tool [file join $root bin drive-compass]
set tclsh [info nameofexecutable]
set run_folder [file join $root build tests compare]
file delete -force $run_folder
file mkdir $run_folder

# Stand-in differences in dB around 3 GHz
proc rising {frequency} {
    expr {20.0 * log10($frequency / 3e9)}
}
proc falling {frequency} {
    expr {-20.0 * log10($frequency / 3e9)}
}
proc stepping {frequency} {
    expr {$frequency < 3e9 ? 1.5 : -1.5}
}

# Make a swept row from a frequency and two gains
proc row {frequency ce cb} {
    dict create frequency $frequency ce [dict create gain_db $ce] cb [dict create gain_db $cb]
}

lassign [compare::points $::drive_compass::compare::example example] example_ce example_cb

puts "compare.test: grid, bisection, crossings and the command"

test compare-grid {the grid is even in log scale and ends on its stop} -body {
    lmap frequency [compare::frequency_grid 1e9 1e11 2] {format %.4g $frequency}
} -result {1e+09 3.162e+09 1e+10 3.162e+10 1e+11}

test compare-grid-refuses {a start of zero, a stop below the start and no points are refused} -body {
    list [error_of {compare::frequency_grid 0 1e9 10}] [error_of {compare::frequency_grid 2e9 1e9 10}] \
        [error_of {compare::frequency_grid 1e9 2e9 0}]
} -result [list "compare: the start frequency '0' is not a positive number of Hz" \
    "compare: the grid must end above its start, and 1e9 Hz is not above 2e9 Hz" \
    "compare: '0' points per decade is not a whole number from 1"]

foreach order {rising falling} {
    test compare-bisect-$order "a $order difference crosses at 3 GHz" -body {
        set result [compare::bisect $order 1e9 1e10]
        list [dict get $result kind] [format %.6f [expr {[dict get $result frequency] / 1e9}]]
    } -result {crossing 3.000000}
}

test compare-bisect-step {a step of 3 dB is returned as a step, not a crossing} -body {
    set result [compare::bisect stepping 1e9 1e10]
    list [dict get $result kind] [format %.2f [dict get $result gap_db]]
} -result {step 3.00}

test compare-bisect-one-sign {a bracket without a sign change is refused} -body {
    error_of {compare::bisect rising 4e9 1e10}
} -result "compare: the difference has one sign from 4e9 to 1e10 Hz, so there is nothing to bisect"

test compare-crossings-both-orders {the side that is higher below a crossing is named either way} -body {
    set down [list [row 1e9 20 18] [row 1e10 10 12]]
    set up [list [row 1e9 18 20] [row 1e10 12 10]]
    list [dict get [lindex [compare::crossings $down rising] 0] below] \
        [dict get [lindex [compare::crossings $up falling] 0] below]
} -result {CE CB}

test compare-crossings-on-grid-point {a crossing on a grid point is found once, also on the first} -body {
    set middle [compare::crossings [list [row 1e9 20 18] [row 3e9 15 15] [row 1e10 10 12]] rising]
    set first [compare::crossings [list [row 3e9 15 15] [row 1e10 10 12]] rising]
    list [llength $middle] [format %.4g [dict get [lindex $middle 0] frequency]] \
        [llength $first] [format %.4g [dict get [lindex $first 0] frequency]]
} -result {1 3e+09 1 3e+09}

test compare-crossings-gap {a point with no gain breaks the bracket} -body {
    set rows [list [row 1e9 20 18] [row 3e9 "" 15] [row 1e10 10 12]]
    llength [compare::crossings $rows rising]
} -result 0

test compare-example-crossing {the example set crosses once near f_T/4, with CE higher below} -body {
    lassign [compare::run $example_ce $example_cb [compare::frequency_grid 1e8 2e11 20]] rows found
    set crossing [lindex $found 0]
    puts [format "compare: example crossing at %.4g GHz, gap %.2g dB" [expr {[dict get $crossing frequency] / 1e9}] \
        [dict get $crossing gap_db]]
    list [llength $found] [dict get $crossing kind] [dict get $crossing below] \
        [format %.2f [expr {[dict get $crossing frequency] / 1e9}]]
} -result {1 crossing CE 59.37}

test compare-example-k-one {the CE gain curve is continuous where k reaches 1, and equation 16 would step by 3 dB} -body {
    set command [list apply {{point frequency} {
        expr {[dict get [compare::gain_at $point ce $frequency] k] - 1.0}
    }} $example_ce]
    set frequency [dict get [compare::bisect $command 1e10 1e11] frequency]
    set below [compare::gain_at $example_ce ce [expr {$frequency * (1.0 - 1e-6)}]]
    set above [compare::gain_at $example_ce ce [expr {$frequency * (1.0 + 1e-6)}]]
    puts [format "compare: CE k = 1 at %.4g GHz, %s %.3f dB below and %s %.3f dB above, equation 16 %.3f dB" \
        [expr {$frequency / 1e9}] [dict get $below figure] [dict get $below gain_db] \
        [dict get $above figure] [dict get $above gain_db] [dict get $above eq16_db]]
    list [dict get $below figure] [dict get $above figure] \
        [expr {abs([dict get $above gain_db] - [dict get $below gain_db]) < 0.01}] \
        [format %.2f [expr {[dict get $below gain_db] - [dict get $above eq16_db]}]]
} -result {MSG G_MA 1 3.01}

test compare-eq16-curve-step {a CE curve built from equation 16 above k = 1 gives a step, not a crossing} -body {
    # The stand-in CB curve lies 1.5 dB under the CE MSG at the k = 1 point,
    # between MSG and equation 16 there.
    set command [list apply {{point frequency} {
        set result [compare::gain_at $point ce $frequency]
        set gain [expr {[dict get $result figure] eq "MSG" ? [dict get $result gain_db] : [dict get $result eq16_db]}]
        set reference [expr {10.0 * log10(1.0 / (2.0 * acos(-1.0) * $frequency * 1.8e-15 * 54.4)) - 1.5}]
        expr {$gain - $reference}
    }} $example_ce]
    dict get [compare::bisect $command 3e10 1e11] kind
} -result step

test compare-command-example {drive-compass compare prints the table, the crossing and f_A and f_B} -body {
    lassign [run_command $tclsh $tool compare] status output
    set lines [split $output \n]
    puts "compare: [llength $lines] lines, [lindex $lines end-3]"
    list $status [llength [lsearch -all -regexp $lines {^\s+[0-9.e+]+\s+(MSG|G_MA)\s}]] \
        [lsearch -inline -glob $lines crossing:*] [lsearch -inline -glob $lines f_A*] [lsearch -inline -glob $lines f_B*]
} -result {0 67 {crossing: CE and CB cross at 59.37 GHz with 11.59 dB, and CE is higher below it} {f_A, f_T over 4 alpha (equation 38): 70.59 GHz} {f_B (equation 39): 0.1253 GHz}}

test compare-command-elements {drive-compass compare reads an element set of the cases} -body {
    lassign [run_command $tclsh $tool compare --elements [file join $cases elements_rex_larger.txt] \
        --from 1e6 --to 1e10 --per-decade 10] status output
    list $status [lsearch -inline -glob [split $output \n] crossing:*]
} -result {0 {crossing: CE and CB cross at 0.04033 GHz with 44.06 dB, and CE is higher below it}}

test compare-command-plot {drive-compass compare --plot writes a PNG} -body {
    set folder [file join $run_folder plot]
    lassign [run_command $tclsh $tool compare --plot $folder] status output
    set image [file join $folder compare.png]
    set handle [open $image rb]
    set signature [read $handle 4]
    close $handle
    puts "compare: [lindex [split $output \n] end]"
    list $status [string range $signature 1 3] [expr {[file size $image] > 10000}]
} -result {0 PNG 1}

test compare-command-no-gnuplot {without gnuplot on the path the plot fails the command} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $run_folder empty_path]
    set outcome [run_command $tclsh $tool compare --plot [file join $run_folder no_plot]]
    set ::env(PATH) $saved
    list [lindex $outcome 0] [lindex [split [lindex $outcome 1] \n] end]
} -result {1 {drive-compass: compare: gnuplot is not installed, so no plot can be made (make setup installs it)}}

test compare-command-garbled {a garbled element set fails the command with its line} -body {
    set path [file join $run_folder garbled.txt]
    set handle [open $path w]
    puts $handle [string map {"gm 0.0386" "gm 0,0386"} [read_case elements_unit.txt]]
    close $handle
    run_command $tclsh $tool compare --elements $path
} -result {1 {drive-compass: bias_point: Q1 has gm = '0,0386', which is not a number}}

test compare-command-missing-elements {a missing element set fails the command} -body {
    run_command $tclsh $tool compare --elements [file join $run_folder no_such_elements.txt]
} -result [list 1 "drive-compass: bias_point: can't read the element set [file join $run_folder no_such_elements.txt]"]

test compare-command-usage {an unknown option or subcommand stops with the usage} -body {
    list [lindex [run_command $tclsh $tool compare --elemnts x] 0] \
        [lindex [split [lindex [run_command $tclsh $tool sizes] 1] \n] 0] \
        [lindex [split [lindex [run_command $tclsh $tool size --gain 16] 1] \n] 0] \
        [lindex [run_command $tclsh $tool] 0]
} -result {2 {drive-compass: unknown subcommand 'sizes'} {drive-compass: size needs --freq} 2}

puts "compare.test: the answer among CE, CB and the cascode"

# Make a judged configuration for the selection rule
proc judged {configuration gain fits} {
    dict create configuration $configuration gain_db $gain fits $fits
}

# Make an ideal HBT: gm 0.1 S, no base, emitter or collector resistance
# Its CB input is r_e = alpha / gm, about 10 ohm, so into 50 ohm the emitter
# swings by 10/50 of the collector, in phase.
proc ideal_point {role} {
    bias_point::create Q1 $role 1.2 2.6e-3 {gm 0.1 r_pi 1e9 c_pi 0 c_mu 1e-18 rb 0 rex 0 rc 0 ro 1e12}
}

# Run compare on the extraction at tt, 27 C and 1 mA and read its answer
proc answer_of {name args} {
    set folder [file join $::run_folder $name]
    lassign [run_command $::tclsh $::tool compare --extract --corner tt --folder $folder {*}$args] status output
    set lines [split [string trimright $output \n] \n]
    puts "compare.test: $name: [lindex $lines end-1]"
    return [list $status [lindex $lines end] $lines]
}

test compare-choose-both-orders {the higher gain wins whichever configuration comes first} -body {
    list [dict get [compare::choose [list [judged ce 30.0 1] [judged cb 31.0 1]]] configuration] \
        [dict get [compare::choose [list [judged ce 31.0 1] [judged cb 30.0 1]]] configuration]
} -result {cb ce}

test compare-choose-fit-first {a higher gain that does not fit loses, and none that fits gives no answer} -body {
    list [dict get [compare::choose [list [judged ce 20.0 1] [judged cascode 50.0 0]]] configuration] \
        [compare::choose [list [judged ce 20.0 0] [judged cb 25.0 0]]]
} -result {ce {}}

test compare-choose-garbled {a judged row without a gain or with a gain that is no number fails} -body {
    list [error_of {compare::choose [list [dict create configuration ce fits 1]]}] \
        [error_of {compare::choose [list [judged ce 20dB 1]]}]
} -result {{compare: a judged configuration has no gain_db} {compare: ce fits with the gain '20dB', which is not a number of dB}}

test compare-swing-hand {the ideal CB swings by 0.8 of the output and a cascode's CE by 0.2, as r_e / RL gives} -body {
    set ce [ideal_point ce]
    set cb [ideal_point cb]
    set cb_alone [compare::hbt_swings cb $ce $cb 1e6 50.0 1.0]
    set cascode [compare::hbt_swings cascode $ce $cb 1e6 50.0 1.0]
    puts "compare.test: CB [format %.5f [lindex $cb_alone 0]], cascode CE [format %.5f [lindex $cascode 0]] and CB [format %.5f [lindex $cascode 1]]"
    list [expr {abs([lindex $cb_alone 0] - 0.8) < 1e-3}] [expr {abs([lindex $cascode 0] - 0.2) < 1e-3}] \
        [expr {abs([lindex $cascode 1] - 0.8) < 1e-3}] [compare::hbt_swings ce $ce $cb 1e6 50.0 1.0]
} -result {1 1 1 1.0}

# In a hand calculation, a 50 ohm series resistor between 50 ohm ports passes
# S12 = 100 / 150, which is 3.522 dB of isolation, and 150 ohm passes 0.4
test compare-isolation-hand {the isolation of a series resistor is 3.522 dB at 50 ohm and 7.959 dB at 150 ohm} -body {
    lmap resistance {50.0 150.0} {
        set h [matrix::make [complex::make $resistance] [complex::make 1.0] [complex::make -1.0] [complex::make 0.0]]
        format %.3f [compare::isolation_db $h 50.0]
    }
} -result {3.522 7.959}

test compare-scaled-invariant {scaling to three times the current keeps MSG and k and divides rb by three} -body {
    set scaled [compare::scaled_point $example_ce ce 3e-3]
    set plain [compare::gain_at $example_ce ce 2.4e9]
    set three [compare::gain_at $scaled ce 2.4e9]
    list [expr {abs([dict get $plain gain_db] - [dict get $three gain_db]) < 1e-9}] \
        [expr {abs([dict get $plain k] - [dict get $three k]) < 1e-9}] \
        [format %.4f [dict get [bias_point::get $scaled] rb]] [format %.4g [dict get [bias_point::get $scaled] ic]]
} -result {1 1 33.3333 0.003}

# The CE device of the example set swings by the whole output, so 0.8 V
# of swing leaves its 1.2 V of VCE at the 0.4 V saturation limit
test compare-judge-saturation-edge {0.799 V of CE swing fits and 0.801 V does not} -body {
    lmap peak {0.799 0.801} {
        dict get [compare::judge ce $example_ce $example_cb 2.4e9 3.3 50.0 $peak 0.4] fits
    }
} -result {1 0}

test compare-judge-supply-edge {a CE stack of 1.2 V fits a 1.2 V supply and not a 1.199 V one} -body {
    lmap supply {1.2 1.199} {
        dict get [compare::judge ce $example_ce $example_cb 2.4e9 $supply 50.0 0.3 0.4] fits
    }
} -result {1 0}

test compare-answer-refuses {a supply or a load that is no number or not positive fails the command} -body {
    lmap arguments {{--supply 3.3V} {--supply 0} {--load -50} {--power high}} {
        lindex [split [lindex [run_command $tclsh $tool compare {*}$arguments] 1] \n] end
    }
} -result {{drive-compass: compare: the supply '3.3V' is not a number of V} {drive-compass: compare: the supply must be above zero} {drive-compass: compare: the load must be above zero} {drive-compass: compare: the power 'high' is not a number of dBm}}

test compare-answer-ce {with the headroom of one device at 0.1 GHz the answer is CE} -body {
    lassign [answer_of answer_ce --freq 1e8 --supply 1.8] status last
    list $status $last
} -result {0 {answer: ce}}

test compare-answer-cb {with the headroom of one device at 2.4 GHz the answer is CB} -body {
    lassign [answer_of answer_cb --freq 2.4e9 --supply 1.8] status last
    list $status $last
} -result {0 {answer: cb}}

test compare-answer-cascode {from 3.3 V at 2.4 GHz the answer is the cascode, with each HBT's peak VCE printed} -body {
    lassign [answer_of answer_cascode] status last lines
    set hbts [lsearch -all -inline -regexp $lines {^(ce|cb|cascode)\s+Q[12] \((ce|cb)\)\s}]
    set peaks [lmap line $hbts {
        lassign $line configuration name role vce swing peak
        expr {abs($peak - $vce - $swing) < 2e-3}
    }]
    list $status $last [llength $hbts] $peaks
} -result {0 {answer: cascode} 4 {1 1 1 1}}

puts "compare.test: the crossing in the three thermal modes"

# Hold the three crossings at 3 mA against the design review's figures
# The review found 0.17 GHz isothermal, about 0.65 GHz with a right-sign
# term and 1.39 GHz in ngspice's self-heated .sp data (finding R25).
test compare-thermal-crossings {at 3 mA the crossings without the branch, with the device's sign and with the simulator's lie within 3 percent of 0.17, 0.65 and 1.39 GHz} -body {
    lassign [answer_of thermal_crossings --ic 3e-3] status last lines
    set outcome [list $status]
    foreach label {"without the thermal branch" "with the thermal branch, device sign" \
        "with the thermal branch, simulator sign"} review {0.17 0.65 1.39} {
        set line [lsearch -inline $lines "crossing $label: *"]
        puts "compare.test: $line, review $review GHz"
        if {![regexp {: ([0-9.]+) GHz \(CE higher below\)$} $line -> ghz]} {
            lappend outcome "no crossing $label"
            continue
        }
        lappend outcome [expr {[relative_error $review $ghz] <= 0.03}]
    }
    lappend outcome [expr {"thermal branch: the table above and the answer below use mode device" in $lines}]
} -result {0 1 1 1 1}

test compare-thermal-none {an element set without the branch says so and prints one crossing} -body {
    lassign [run_command $::tclsh $::tool compare] status output
    set lines [split [string trimright $output \n] \n]
    list $status [lsearch -inline $lines "thermal branch: *"] [llength [lsearch -all $lines "crossing with*"]]
} -result {0 {thermal branch: this element set has none, so every crossing above is the isothermal one} 0}

test compare-thermal-mode-refused {an unknown thermal mode stops the command} -body {
    lassign [run_command $::tclsh $::tool compare --thermal hot] status output
    list $status [string match "*unknown thermal mode 'hot'*" $output]
} -result {1 1}

cleanupTests
