# Monte Carlo reduction tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
source [file join $root benches monte_carlo.tcl]

set folder [file join $cases monte_carlo]

# Read a case of the monte_carlo folder
proc case_text {name} {
    return [read_case [file join monte_carlo $name]]
}

# Take the statistics of values numbered from sample 1
proc statistics_of {args} {
    set pairs {}
    set sample 0
    foreach value $args {
        lappend pairs [list [incr sample] $value]
    }
    return [monte_carlo::statistics $pairs]
}

# Tell whether two numbers agree to 1e-12
proc near {expected actual} {
    return [expr {abs($actual - $expected) < 1e-12}]
}

puts "monte_carlo.test: mean and sigma against hand calculations"

# 15.8, 16.0 and 16.2 dB have the mean 16.0 and squared deviations 0.04,
# 0 and 0.04, so the sample variance is 0.08 / 2 and sigma is 0.2
test monte-carlo-three-gains {mean, sigma and 3 sigma of three gains} -body {
    set result [statistics_of 15.8 16.0 16.2]
    list [dict get $result count] [near 16.0 [dict get $result mean]] [near 0.2 [dict get $result sigma]] \
        [near 0.6 [dict get $result three_sigma]]
} -result {3 1 1 1}

# 2, 4, 4, 4, 5, 5, 7 and 9 have the mean 5 and squared deviations that
# sum to 32, so the sample sigma is sqrt(32 / 7), not the 2 of dividing by 8
test monte-carlo-eight-values {the sample sigma divides by the count less one} -body {
    set result [statistics_of 2 4 4 4 5 5 7 9]
    list [near 5.0 [dict get $result mean]] [near [expr {sqrt(32.0 / 7.0)}] [dict get $result sigma]]
} -result {1 1}

test monte-carlo-one-value {a single value has no sigma} -body {
    error_of {statistics_of 16.0}
} -result {monte_carlo: a sigma needs 2 samples or more, and there are 1}

puts "monte_carlo.test: the worst samples in both orders"

test monte-carlo-rising {least first and greatest last} -body {
    set result [statistics_of -12.5 3.0 4.5 7.25]
    dict filter $result key least* greatest*
} -result {least -12.5 least_sample 1 greatest 7.25 greatest_sample 4}

test monte-carlo-falling {greatest first and least last} -body {
    set result [statistics_of 7.25 4.5 3.0 -12.5]
    dict filter $result key least* greatest*
} -result {least -12.5 least_sample 4 greatest 7.25 greatest_sample 1}

test monte-carlo-inside {both extremes inside the list} -body {
    set result [statistics_of 16.0 15.9 16.1 16.0]
    list [dict get $result least_sample] [dict get $result greatest_sample]
} -result {2 3}

test monte-carlo-tie {a tie keeps the first sample that reached it} -body {
    set result [statistics_of 16.1 15.9 16.1 15.9]
    list [dict get $result least_sample] [dict get $result greatest_sample]
} -result {2 1}

puts "monte_carlo.test: the window and the codes"

test monte-carlo-window-edges {the edges of the window count as inside} -body {
    monte_carlo::outside {{1 15.5} {2 16.5} {3 15.4999} {4 16.5001} {5 16.0}} 15.5 16.5
} -result 2

test monte-carlo-codes {spread, rail samples and samples of each code} -body {
    monte_carlo::codes {{1 8} {2 15} {3 0} {4 8} {5 14}}
} -result {least 0 greatest 15 on_rail {{2 15} {3 0}} per_code {0 1 8 2 14 1 15 1}}

test monte-carlo-codes-inside {no sample on a rail} -body {
    monte_carlo::codes {{1 9} {2 1} {3 14}}
} -result {least 1 greatest 14 on_rail {} per_code {1 1 9 1 14 1}}

puts "monte_carlo.test: one sample's log"

test monte-carlo-good-log {the three figures of a sample's log} -body {
    monte_carlo::figures [case_text sample_good.log]
} -result {gain_db 15.9654 vout_offset_mv -12.0249 trim_code 8}

test monte-carlo-no-gain {a log without its gain line fails} -body {
    error_of {monte_carlo::figures [case_text sample_no_gain.log] sample_no_gain.log}
} -result {monte_carlo: sample_no_gain.log has no line 'gain_db = number'}

test monte-carlo-garbled-gain {a garbled gain fails} -body {
    error_of {monte_carlo::figures [case_text sample_garbled_gain.log] sample_garbled_gain.log}
} -result {monte_carlo: sample_garbled_gain.log has the garbled line 'gain_db = 15.96x4'}

test monte-carlo-two-gains {two gain lines fail} -body {
    error_of {monte_carlo::figures [case_text sample_two_gains.log] sample_two_gains.log}
} -result {monte_carlo: sample_two_gains.log prints gain_db twice}

test monte-carlo-gain-with-unit {a word after the gain fails} -body {
    error_of {monte_carlo::figures [case_text sample_gain_with_unit.log] sample_gain_with_unit.log}
} -result {monte_carlo: sample_gain_with_unit.log has the garbled line 'gain_db = 15.9654 dB'}

test monte-carlo-offset-nan {an offset of nan fails} -body {
    error_of {monte_carlo::figures [case_text sample_offset_nan.log] sample_offset_nan.log}
} -result {monte_carlo: sample_offset_nan.log has the garbled line 'vout_offset_mv = nan'}

test monte-carlo-code-off {a code off the 16 codes fails} -body {
    error_of {monte_carlo::figures [case_text sample_code_off.log] sample_code_off.log}
} -result {monte_carlo: sample_code_off.log gives trim_code 16, which is no code from 0 to 15}

puts "monte_carlo.test: the sample folders of a run"

test monte-carlo-run-complete {the figures of every sample of a run} -body {
    monte_carlo::read_samples [file join $folder run_complete] 3
} -result {{1 {gain_db 16.0000 vout_offset_mv 4.0000 trim_code 8}} {2 {gain_db 16.2000 vout_offset_mv -4.0000 trim_code 15}} {3 {gain_db 15.8000 vout_offset_mv 0.0000 trim_code 0}}}

test monte-carlo-missing-folder {a missing sample folder fails} -body {
    error_of {monte_carlo::read_samples [file join $folder run_missing] 4}
} -result "monte_carlo: there is no folder of sample 3, [file join $folder run_missing tt_sample_3]"

test monte-carlo-extra-folder {a sample beyond the count fails} -body {
    error_of {monte_carlo::read_samples [file join $folder run_complete] 2}
} -result "monte_carlo: [file join $folder run_complete tt_sample_3] is no sample of this run of 2"

test monte-carlo-table {the table of a complete run} -body {
    monte_carlo::table [monte_carlo::read_samples [file join $folder run_complete] 3]
} -result {driver_2g4 at tt, 27 C, 3 mismatch samples, each at its own trim code

figure          unit  count       mean      sigma    3 sigma      least  sample   greatest  sample
gain_db         dB        3    16.0000     0.2000     0.6000    15.8000       3    16.2000       2
vout_offset_mv  mV        3     0.0000     4.0000    12.0000    -4.0000       2     4.0000       1

gain_db outside 15.5 to 16.5 dB: 0 of 3 samples
trim_code from 0 to 15, 2 of 3 samples on a rail code (0 or 15)
samples on a rail code: 2 at code 15, 3 at code 0

trim_code samples
0               1
8               1
15              1}

puts "monte_carlo.test: signoff sim's printout and exit status"

test monte-carlo-sim-passing {a run without a failure or a missed row} -body {
    monte_carlo::check_run [case_text sim_passing.out] 0
} -result {}

test monte-carlo-sim-failed-sample {a failed sample fails} -body {
    error_of {monte_carlo::check_run [case_text sim_failed_sample.out] 1}
} -result {monte_carlo: signoff sim reports a failed run, sp tt mismatch: 1 of 3 runs failed: the command of bench sp exited with 1: no output; see build/signoff/driver_2g4.sim.sp/spec/sp/tt_sample_2/command.log}

test monte-carlo-sim-failed-nominal {a failed run at a temperature fails} -body {
    error_of {monte_carlo::check_run [case_text sim_failed_nominal.out] 1}
} -result {monte_carlo: signoff sim reports a failed run, sp tt temp=85: the command of bench sp exited with 1: no output; see build/signoff/driver_2g4.sim.sp/spec/sp/tt_temp_85/command.log}

test monte-carlo-sim-unread-gain {a gain that signoff can't read fails} -body {
    error_of {monte_carlo::check_run [case_text sim_unread_gain.out] 0}
} -result {monte_carlo: signoff sim reads no number for gain_db in sp tt mismatch}

test monte-carlo-sim-missed-row {exit 1 from a missed row passes and names the row} -body {
    monte_carlo::check_run [case_text sim_missed_row.out] 1
} -result {{gain_window_mc missed on the schematic}}

test monte-carlo-sim-unexplained-exit {exit 1 without a failure or a missed row fails} -body {
    error_of {monte_carlo::check_run [case_text sim_passing.out] 1}
} -result {monte_carlo: signoff sim exits 1 with no failed run and no missed row}

test monte-carlo-sim-error {exit 2 fails with signoff's last line} -body {
    error_of {monte_carlo::check_run "SIGNOFF ERROR: --at takes NAME=VALUES, and --samples 0, or 2 or more\n" 2}
} -result {monte_carlo: signoff sim exits 2: SIGNOFF ERROR: --at takes NAME=VALUES, and --samples 0, or 2 or more}

test monte-carlo-sim-no-mismatch {a printout without the mismatch line fails} -body {
    set text [join [lsearch -all -inline -not -glob [split [case_text sim_passing.out] \n] {sp tt mismatch:*}] \n]
    error_of {monte_carlo::check_run $text 0}
} -result {monte_carlo: signoff sim prints 0 lines for 'sp tt mismatch', not one}

test monte-carlo-row-agrees {the logs agree with signoff's row gain_window_mc} -body {
    monte_carlo::check_row [case_text sim_passing.out] [monte_carlo::read_samples [file join $folder run_complete] 3]
} -result {}

test monte-carlo-row-disagrees {logs that signoff's row does not match fail} -body {
    error_of {monte_carlo::check_row [case_text sim_missed_row.out] [monte_carlo::read_samples [file join $folder run_complete] 3]}
} -result {monte_carlo: the logs give 3 15.8 16.2 0 as count, least, greatest and outside, and signoff's row gives 3 15.4 16.2 1}

test monte-carlo-row-missing {a printout without the row fails} -body {
    set text [join [lsearch -all -inline -not -glob [split [case_text sim_passing.out] \n] {row gain_window_mc,*}] \n]
    error_of {monte_carlo::check_row $text [monte_carlo::read_samples [file join $folder run_complete] 3]}
} -result {monte_carlo: signoff sim prints no single row gain_window_mc with its count and spread}

puts "monte_carlo.test: the sample count"

test monte-carlo-count {a whole number from 2 is taken in decimal} -body {
    list [monte_carlo::count_of 200] [monte_carlo::count_of 2] [monte_carlo::count_of 010]
} -result {200 2 10}

test monte-carlo-count-refused {counts that are no whole number from 2 are refused} -body {
    lmap text {0 1 -3 2.5 20x "" " 20"} {error_of {monte_carlo::count_of $text}}
} -result {{monte_carlo: the sample count 0 is too small, since signoff sim takes 2 samples or more} {monte_carlo: the sample count 1 is too small, since signoff sim takes 2 samples or more} {monte_carlo: the sample count '-3' is not a whole number from 2} {monte_carlo: the sample count '2.5' is not a whole number from 2} {monte_carlo: the sample count '20x' is not a whole number from 2} {monte_carlo: the sample count '' is not a whole number from 2} {monte_carlo: the sample count ' 20' is not a whole number from 2}}

test monte-carlo-usage {the script refuses a bad count before it runs signoff} -body {
    run_command [info nameofexecutable] [file join $root benches monte_carlo.tcl] 1.5
} -result {1 {monte_carlo: the sample count '1.5' is not a whole number from 2}}

cleanupTests
