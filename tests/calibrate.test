# Trim calibration tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

set tool [file join $root bin drive-compass]
set tclsh [info nameofexecutable]
set run_folder [file join $root build tests calibrate]
set netlist [file join $root build netlist driver_2g4.spice]
file delete -force $run_folder
file mkdir $run_folder

# Give the gain of a stand-in table at a code, counting the calls
proc table_gain {gains code} {
    incr ::table_calls
    return [lindex $gains $code]
}

# Search a stand-in table of 16 gains
proc search_table {gains} {
    set ::table_calls 0
    return [calibrate::search [list table_gain $gains]]
}

# Make a table that rises by a step from a gain at code 0
proc straight_table {first step} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$first + $step * $code}}
}

# Write a text file of the run folder
proc write_text {name text} {
    set path [file join $::run_folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

puts "calibrate.test: the search on stand-in gain tables"

# 16.0 dB lies 0.03 dB above code 7 and 0.05 dB below code 8 in the first
# table, and 0.05 dB above code 7 and 0.03 dB below code 8 in the second
test calibrate-nearer-below {the search ends on code 7 when 16.0 dB lies nearer to it} -body {
    set result [search_table [lreplace [straight_table 15.27 0.1] 7 8 15.97 16.05]]
    list [dict get $result code] [dict get $result gain_db] [dict get $result margin] [dict get $result inside]
} -result {7 15.97 7 1}

test calibrate-nearer-above {the search ends on code 8 when 16.0 dB lies nearer to it} -body {
    set result [search_table [lreplace [straight_table 15.25 0.1] 7 8 15.95 16.03]]
    list [dict get $result code] [dict get $result gain_db] [dict get $result margin]
} -result {8 16.03 7}

test calibrate-tie {a tie between two codes takes the lower, the lesser current} -body {
    dict get [search_table [lreplace [straight_table 14.0 0.25] 7 8 15.75 16.25]] code
} -result 7

test calibrate-few-runs {the search runs the bench at five codes at most} -body {
    set counts {}
    foreach first {14.45 15.27 16.05 15.0} {
        search_table [straight_table $first 0.1]
        lappend counts [expr {$::table_calls <= 5}]
    }
    set counts
} -result {1 1 1 1}

test calibrate-rail-low {a table whose code 0 lies nearest ends on code 0 with a margin of 0, and says so} -body {
    set result [search_table [straight_table 16.05 0.1]]
    set printed [calibrate::report $result]
    puts "calibrate.test: [join [split $printed \n] { | }]"
    list [dict get $result code] [dict get $result margin] [dict get $result inside] \
        [string match "*0 codes from the nearer rail*" $printed] [string match "*code 0 is a rail code*" $printed]
} -result {0 0 1 1 1}

test calibrate-rail-high {a table that needs code 15 ends on it with a margin of 0} -body {
    set result [search_table [straight_table 14.45 0.1]]
    list [dict get $result code] [format %.2f [dict get $result gain_db]] [dict get $result margin] [dict get $result inside]
} -result {15 15.95 0 1}

# A curve that saturates at about 15.3 dB, below the window
test calibrate-outside-window {a table whose best code lies outside the window still ends on it and says so} -body {
    set gains [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {15.0 + 0.3 * (1.0 - exp(-$code / 3.0))}}]
    set result [search_table $gains]
    set printed [calibrate::report $result]
    puts "calibrate.test: [join [split $printed \n] { | }]"
    list [dict get $result code] [dict get $result inside] \
        [string match "*code 15 lies outside the window of 15.5 to 16.5 dB*" $printed] \
        [regexp -line {^\S+ = } $printed]
} -result {15 0 1 0}

test calibrate-not-a-gain {a command that returns no number fails the search} -body {
    error_of {calibrate::search {apply {{code} {return nan}}}}
} -result {calibrate: the gain at code 7 is 'nan', not a finite number of dB}

puts "calibrate.test: reading a trial's printout and writing headers"

test calibrate-report-gain {the gain of a trial's printout is read from its one gain line} -body {
    calibrate::gain_of_report "sp: progress\ngain_db = 15.9654\ns11_max_db = -23.4692\n" trial
} -result 15.9654

test calibrate-report-broken {a printout without a gain line, with a garbled gain or with two gains fails} -body {
    list [error_of {calibrate::gain_of_report "sp: progress\ns11_max_db = -23.4692\n" trial}] \
        [error_of {calibrate::gain_of_report "gain_db = 15,96\n" trial}] \
        [error_of {calibrate::gain_of_report "gain_db = 15.9\ngain_db = 16.1\n" trial}] \
        [error_of {calibrate::gain_of_report "gain_db = nan\n" trial}]
} -result {{calibrate: trial holds no line 'gain_db = number'} {calibrate: trial gives gain_db = '15,96', which is not a number of dB} {calibrate: trial holds 2 gain_db lines, not one} {calibrate: trial gives gain_db = 'nan', which is not a number of dB}}

test calibrate-header-at {the copy at 27 C keeps the corner sections and the seed and changes only .temp} -body {
    set source [write_text slow_85.spice "* slow temp=85\n.lib models hbt_wcs_mismatch\n.option seed=7\n.temp 85\n.param vdd=3.3\n"]
    set copy [calibrate::header_at $source 27 [file join $run_folder copy slow_27.spice]]
    set handle [open $copy]
    set text [read $handle]
    close $handle
    set text
} -result "* slow temp=85\n.lib models hbt_wcs_mismatch\n.option seed=7\n.temp 27\n.param vdd=3.3\n"

test calibrate-header-broken {a header without .temp, with two .temp lines, or missing fails} -body {
    list [error_of {calibrate::header_at [write_text no_temp.spice ".lib models hbt_typ\n"] 27 [file join $run_folder x.spice]}] \
        [error_of {calibrate::header_at [write_text two_temp.spice ".temp 0\n.temp 85\n"] 27 [file join $run_folder x.spice]}] \
        [string match "calibrate: can't read the model header *" \
            [error_of {calibrate::header_at [file join $run_folder no_such.spice] 27 [file join $run_folder x.spice]}]]
} -result [list "calibrate: the model header [file join $run_folder no_temp.spice] holds 0 .temp lines, not one" \
    "calibrate: the model header [file join $run_folder two_temp.spice] holds 2 .temp lines, not one" 1]

test calibrate-write-header {a sample takes the mismatch sections and its seed, and an unknown corner or sample fails} -body {
    set path [calibrate::write_header [file join $run_folder slow_sample_3.spice] slow 3 27 3.3]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp -all {_wcs_mismatch\n} $text] [regexp -all {mos_ss_mismatch\n} $text] [regexp {\ndio_ss\n|dio_ss\n} $text] \
        [regexp {\n\.option seed=3\n\.temp 27\n} $text] \
        [error_of {calibrate::write_header [file join $run_folder x.spice] hot "" 27 3.3}] \
        [error_of {calibrate::write_header [file join $run_folder x.spice] tt 0 27 3.3}]
} -result {3 2 1 1 {calibrate: unknown corner 'hot', expected one of tt, slow, fast} {calibrate: the sample '0' is not a whole number from 1}}

puts "calibrate.test: the search on the driver_2g4 schematic at tt"

# Run the sp bench at every code at tt, 27 C once for the file
proc sweep_codes {} {
    if {![info exists ::sweep]} {
        if {![file isfile $::netlist]} {
            error "no netlist $::netlist; run make netlist"
        }
        calibrate::load_bench
        set header [write_header [file join $::run_folder header_tt.spice] calibrate.test]
        set ::sweep {}
        for {set code 0} {$code <= 15} {incr code} {
            set result [::sp::run $header $::netlist [file join $::run_folder sweep code_$code] 3.3 $code]
            lappend ::sweep [dict get $result gain_db]
        }
        puts "calibrate.test: gains at codes 0 to 15, [join [lmap gain $::sweep {format %.3f $gain}] { }] dB"
    }
    return $::sweep
}

# The search reads each trial's gain from its printout, rounded to 0.1 mdB
test calibrate-against-sweep {runs ngspice: at tt, 27 C the search ends on the best code of a sweep of all 16} -body {
    set gains [sweep_codes]
    set best 0
    for {set code 1} {$code <= 15} {incr code} {
        if {abs([lindex $gains $code] - 16.0) < abs([lindex $gains $best] - 16.0)} {
            set best $code
        }
    }
    set header [write_header [file join $run_folder header_search.spice] calibrate.test]
    set result [calibrate::run $header $netlist [file join $run_folder search] 3.3]
    puts "calibrate.test: the search chose code [dict get $result code], the sweep's best is code $best"
    list [expr {[dict get $result code] == $best}] \
        [expr {abs([dict get $result gain_db] - [lindex $gains $best]) <= 5e-5}] \
        [file isfile [file join $run_folder search search.txt]]
} -result {1 1 1}

test calibrate-bench-prints-once {runs ngspice: the sp bench at 0 C prints each figure once, from the final run at the held code} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set header [write_header [file join $run_folder header_cold.spice] calibrate.test]
    set copy [calibrate::header_at $header 0 [file join $run_folder header_0C.spice]]
    set folder [file join $run_folder bench_0C]
    array set ::env [list SIGNOFF_HEADER $copy SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_VDD 3.3]
    lassign [run_command $tclsh [file join $root benches sp.tcl]] status output
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set figures [regexp -all -inline -line {^(\w+) = \S+$} $output]
    set names [lmap {line name} $figures {set name}]
    regexp -line {^trim_code = (\d+)$} $output -> code
    set trials [glob -nocomplain -directory [file join $folder calibration] code_*]
    puts "calibrate.test: held code $code, [llength $trials] trial runs, figures [join $names {, }]"
    list $status [llength $names] [llength [lsort -unique $names]] [lsearch -all -inline $names gain_db] \
        [expr {[llength $trials] >= 4}] [file isfile [file join $folder calibration code_$code report.txt]]
} -result {0 13 13 gain_db 1 1}

test calibrate-command {runs ngspice: drive-compass calibrate prints the code, its gain and its margin, and refuses an unknown corner} -body {
    lassign [run_command $tclsh $tool calibrate --corner tt --folder [file join $run_folder command]] status output
    set lines [split $output \n]
    puts "calibrate.test: [lsearch -inline -glob $lines {calibrate: chose *}]"
    lassign [run_command $tclsh $tool calibrate --corner hot --folder [file join $run_folder hot]] refused message
    list $status [llength [lsearch -all -regexp $lines {^trim_code\s+\d+$}]] \
        [llength [lsearch -all -regexp $lines {^gain_db\s+[0-9.]+ dB$}]] \
        [llength [lsearch -all -regexp $lines {^trim_margin_codes\s+\d+$}]] $refused $message
} -result {0 1 1 1 1 {drive-compass: calibrate: unknown corner 'hot', expected one of tt, slow, fast}}

cleanupTests
