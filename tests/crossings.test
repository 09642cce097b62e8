# Resistor and transistor crossing tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
source [file join $root benches crossings.tcl]

set folder [file join $cases crossings]
set work [file join $root build tests crossings]
file delete -force $work
file mkdir $work
set configuration [file join $root signoff driver_2g4.toml]

# Read a file whole
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Give the cells of the table line of a figure and a row
proc table_line {text figure row} {
    foreach line [split $text \n] {
        set cells [regexp -all -inline {\S+(?: \S+)*} $line]
        if {[lindex $cells 0] eq $figure && [lindex $cells 1] eq $row} {
            return $cells
        }
    }
    error "no table line for $figure and $row"
}

# Give the rows of a name
proc rows_named {rows name} {
    set found {}
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            lappend found $row
        }
    }
    return $found
}

# Give a limit moved by a step
proc moved {limit step} {
    format %.4f [expr {$limit + $step}]
}

puts "crossings.test: the model header of each crossing"

test crossings-names {the run holds the six crossings, slow and cold, fast and hot, and the resistor and transistor pairs} -body {
    dict keys $::crossings::crossings
} -result {slow_0C fast_85C res_bcs_hbt_wcs_0C res_bcs_hbt_wcs_85C res_wcs_hbt_bcs_0C res_wcs_hbt_bcs_85C}

test crossings-header {each header holds exactly the intended sections, the seed, the temperature and the supply} -body {
    set differences {}
    foreach {name temperature mos res cap hbt dio} {
        slow_0C 0 ss wcs wcs wcs ss
        fast_85C 85 ff bcs bcs bcs ff
        res_bcs_hbt_wcs_0C 0 tt bcs typ wcs tt
        res_bcs_hbt_wcs_85C 85 tt bcs typ wcs tt
        res_wcs_hbt_bcs_0C 0 tt wcs typ bcs tt
        res_wcs_hbt_bcs_85C 85 tt wcs typ bcs tt
    } {
        set expected [join [list "* $name, written by benches/crossings.tcl" \
            ".lib /kit/models/cornerMOSlv.lib mos_$mos" \
            ".lib /kit/models/cornerMOShv.lib mos_$mos" \
            ".lib /kit/models/cornerRES.lib res_$res" \
            ".lib /kit/models/cornerCAP.lib cap_$cap" \
            ".lib /kit/models/cornerHBT.lib hbt_$hbt" \
            ".lib /kit/models/cornerDIO.lib dio_$dio" \
            ".include /kit/models/sg13g2_bondpad.lib" \
            ".option seed=1" \
            ".temp $temperature" \
            ".param vdd=3.3" ""] \n]
        set path [crossings::write_header [file join $work headers $name.spice] $name /kit/models]
        foreach difference [line_differences $expected [read_text $path]] {
            lappend differences "$name $difference"
        }
    }
    puts "crossings.test: six headers written in [file join $work headers]"
    set differences
} -result {}

test crossings-sections-kit {every section of every crossing is in the kit, and a section the kit lacks fails} -body {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is unset, so the kit's libraries can't be read"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set names [dict keys $::crossings::crossings]
    set saved $::crossings::crossings
    crossings::check_sections $models $names
    dict set ::crossings::crossings res_bcs_hbt_wcs_85C sections hbt worst
    set message [error_of {crossings::check_sections $models $names}]
    set ::crossings::crossings $saved
    set message
} -result {crossings: cornerHBT.lib holds no section hbt_worst, which res_bcs_hbt_wcs_85C asks for}

puts "crossings.test: reading the rows"

test crossings-rows-signoff {the rows of the sign-off files give the limits of the specification and the own rows} -body {
    set rows [crossings::read_rows $configuration $root {sp lsig}]
    set found {}
    foreach row $rows {
        dict set found [dict get $row name] [list [dict get $row figure] \
            [expr {[dict exists $row min] ? [dict get $row min] : "-"}] \
            [expr {[dict exists $row max] ? [dict get $row max] : "-"}] [dict get $row stretch]]
    }
    lmap name {gain_db gain_window s11_db idd_ma k_min vce_max_v op1db_dbm cm_mu_min gain_window_mc pair_s11_db startup_idd_error_pct} {
        list $name [expr {[dict exists $found $name] ? [dict get $found $name] : "absent"}]
    }
} -result {{gain_db {gain_db 15.0 - 0}} {gain_window {gain_db 15.5 16.5 0}} {s11_db {s11_max_db - -10.0 0}} {idd_ma {idd_ma - 22.0 0}} {k_min {k_min 1.0 - 0}} {vce_max_v {vce_max_v - 1.5 0}} {op1db_dbm {op1db_dbm 0.0 - 0}} {cm_mu_min {cm_mu_min 1.0 - 0}} {gain_window_mc absent} {pair_s11_db absent} {startup_idd_error_pct absent}}

test crossings-rows-standin {the included rows come first, and rows of samples, other cells and other benches are left out} -body {
    set rows [crossings::read_rows [file join $folder config.toml] $cases {sp lsig}]
    lmap row $rows {
        list [dict get $row name] [dict get $row temperatures] [dict get $row stretch] [crossings::limit_text $row]
    }
} -result {{gain_db {0 27 85} 0 {>= 15 dB}} {oip3_dbm {0 85} 1 {measured, stretch}} {cm_mu_min {} 0 {>= 1}}}

test crossings-rows-refused {a line the reader can't take and a row judged at a supply each stop the run} -body {
    list [string map [list $folder/ ""] [error_of {crossings::read_toml [file join $folder garbled.toml]}]] \
        [string map [list $folder/ ""] [error_of {crossings::read_rows [file join $folder supply.toml] $cases sp}]]
} -result [list "crossings: garbled.toml line 6 holds a value that can't be read, no value at ''" \
    "crossings: row gain_low_supply of supply.toml is judged at vdd, which a crossing does not set"]

puts "crossings.test: marking the table"

# Each row of the sign-off gets a value just past its limit at slow_0C and
# one just inside at fast_85C, from the limits the reader found
test crossings-table-limits {a figure just past a min or max limit is marked FAIL and one just inside is not} -body {
    set rows [crossings::read_rows $configuration $root {sp lsig}]
    set marks {}
    foreach {row figure bench side} {
        gain_db gain_db sp min
        gain_window gain_db sp min
        gain_window gain_db sp max
        s11_db s11_max_db sp max
        idd_ma idd_ma sp max
        k_min k_min sp min
        vce_max_v vce_max_v sp max
        cm_mu_min cm_mu_min sp min
        op1db_dbm op1db_dbm lsig min
    } {
        set chosen [lsearch -inline -index 1 $rows $row]
        set limit [dict get $chosen $side]
        set step [expr {$side eq "min" ? -1e-4 : 1e-4}]
        set results [dict create]
        dict set results slow_0C $bench figures $figure [moved $limit $step]
        dict set results fast_85C $bench figures $figure [moved $limit [expr {-$step}]]
        dict set results slow_0C $bench problems {}
        dict set results fast_85C $bench problems {}
        set text [crossings::table {slow_0C fast_85C} [list $bench] [rows_named $rows $row] $results]
        lappend marks [list $row $side {*}[lrange [table_line $text $bench.$figure $row] 3 end]]
    }
    puts "crossings.test: [join [lmap mark $marks {join $mark {, }}] { | }]"
    set marks
} -result {{gain_db min {14.9999 FAIL} 15.0001} {gain_window min {15.4999 FAIL} 15.5001} {gain_window max {16.5001 FAIL} 16.4999} {s11_db max {-9.9999 FAIL} -10.0001} {idd_ma max {22.0001 FAIL} 21.9999} {k_min min {0.9999 FAIL} 1.0001} {vce_max_v max {1.5001 FAIL} 1.4999} {cm_mu_min min {0.9999 FAIL} 1.0001} {op1db_dbm min {-0.0001 FAIL} 0.0001}}

test crossings-judge-edges {a value on the limit passes, a stretch row misses, and a negative value fails a lone positive max} -body {
    set row [dict create name idd_ma stretch 0 max 22.0 temperatures {}]
    set stretch [dict create name mu_min stretch 1 min 1.0 temperatures {}]
    set measured [dict create name oip3_dbm stretch 1 temperatures {}]
    list [crossings::judge $row 22.0] [crossings::judge $row -0.5] [crossings::judge $stretch 0.9999] \
        [crossings::judge $measured -40.0]
} -result {pass fail miss measured}

test crossings-failures-listed {the list of failures names each binding failure and each stretch miss, and counts only the first} -body {
    set rows [crossings::read_rows $configuration $root {sp}]
    set results [dict create]
    dict set results slow_0C sp figures {gain_db 15.4999 mu_min 0.9999 k_min 1.2}
    dict set results slow_0C sp problems {}
    lassign [crossings::failures {slow_0C} {sp} $rows $results] binding lines
    list $binding $lines
} -result {1 {{crossings: slow_0C, sp.gain_db = 15.4999 fails row gain_window, 15.5 to 16.5 dB} {crossings: slow_0C, sp.mu_min = 0.9999 misses stretch row mu_min, >= 1, stretch}}}

puts "crossings.test: reading a bench's printout"

test crossings-printout-good {a printout with every figure once gives them all and no problem} -body {
    set result [crossings::figures [read_case crossings/sp_good.txt] sp [dict get $::crossings::benches sp]]
    list [dict size [dict get $result figures]] [dict get $result figures gain_db] [dict get $result problems]
} -result {12 16.0512 {}}

test crossings-printout-missing {a printout without a figure fails} -body {
    dict get [crossings::figures [read_case crossings/sp_missing.txt] sp [dict get $::crossings::benches sp]] problems
} -result {{sp printed no k_min}}

test crossings-printout-garbled {a figure with a decimal comma or nan fails} -body {
    dict get [crossings::figures [read_case crossings/sp_garbled.txt] sp [dict get $::crossings::benches sp]] problems
} -result {{sp printed s11_max_db = '-21,3489', which is not a number} {sp printed k_min = 'nan', which is not a number}}

test crossings-printout-doubled {a figure printed twice fails and is left out of the table} -body {
    set result [crossings::figures [read_case crossings/sp_doubled.txt] sp [dict get $::crossings::benches sp]]
    list [dict exists $result figures gain_db] [dict get $result problems]
} -result {0 {{sp printed gain_db 2 times, not once}}}

test crossings-printout-added {a figure that no list names is kept, and a progress line with an equals sign is not a figure} -body {
    set result [crossings::figures [read_case crossings/sp_added.txt] sp [dict get $::crossings::benches sp]]
    list [dict get $result figures idd_p1db_ma] [dict exists $result figures k] [dict get $result problems]
} -result {15.1200 0 {}}

puts "crossings.test: a whole run on stand-in benches"

test crossings-run-standin {a run prints every figure, names each failure, drops a stray SIGNOFF_CODE and exits non-zero} -setup {
    set saved_folder $::crossings::bench_folder
    set saved_code [array get ::env SIGNOFF_CODE]
    set ::crossings::bench_folder [file join $folder benches]
    set ::env(SIGNOFF_CODE) 3
} -body {
    lassign [capture_stdout {crossings::main [list [file join $work run] --netlist [file join $cases sp standin_driver.spice]]}] \
        code status printed
    if {$code != 0} {
        error "the run stopped: $status"
    }
    puts "crossings.test: [llength [split $printed \n]] lines from the stand-in run"
    set listed [lsearch -all -inline -regexp [split $printed \n] {^crossings: \S+, (sp|lsig)(\.| printed | exited )}]
    list $status $listed \
        [regexp -line {^crossings: FAIL, 2 values past a binding row and 3 of 12 runs broken, in \d+ s$} $printed] \
        [llength [regexp -all -inline -line {^    standin sp: SIGNOFF_CODE unset$} $printed]] \
        [llength [lsearch -all -regexp [split $printed \n] "^    standin sp: header \\.temp (0|85), in \\S+, from [string map {. \\.} $root]\$"]] \
        [lrange [table_line $printed sp.gain_db gain_window] 3 end] \
        [lrange [table_line $printed lsig.oip3_dbm oip3_dbm] 3 end] \
        [file isfile [file join $work run table.txt]] \
        [file isfile [file join $work run res_wcs_hbt_bcs_85C lsig command.log]]
} -cleanup {
    set ::crossings::bench_folder $saved_folder
    unset -nocomplain ::env(SIGNOFF_CODE)
    array set ::env $saved_code
} -result {1 {{crossings: slow_0C, sp.gain_db = 15.4999 fails row gain_window, 15.5 to 16.5 dB} {crossings: fast_85C, sp exited with status 1} {crossings: res_bcs_hbt_wcs_0C, sp printed idd_ma 2 times, not once} {crossings: res_bcs_hbt_wcs_85C, lsig printed no oip3_dbm} {crossings: res_wcs_hbt_bcs_85C, lsig.op1db_dbm = -0.0001 fails row op1db_dbm, >= 0 dBm}} 1 6 6 {{15.4999 FAIL} 16.0512 16.0512 16.0512 16.0512 16.0512} {10.2000 10.2000 10.2000 none 10.2000 10.2000} 1 1}

test crossings-missing-bench {a run that asks for a bench without its file stops before any run} -setup {
    set saved_folder $::crossings::bench_folder
    set ::crossings::bench_folder [file join $work sp_only]
    file mkdir $::crossings::bench_folder
    file copy -force [file join $folder benches sp.tcl] $::crossings::bench_folder
} -body {
    set message [error_of {crossings::main [list [file join $work missing] --netlist [file join $cases sp standin_driver.spice]]}]
    list [string map [list $work/ ""] $message] [file exists [file join $work missing]]
} -cleanup {
    set ::crossings::bench_folder $saved_folder
} -result {{crossings: no bench sp_only/lsig.tcl, so the rows of lsig can't be judged, and --benches sp would leave them out} 0}

test crossings-usage {an unknown option, an unknown bench and a bench named twice are refused} -body {
    list [error_of {crossings::main {folder --bench sp}}] [error_of {crossings::main {folder --benches sp,ac}}] \
        [error_of {crossings::main {folder --benches sp,sp}}]
} -result {{crossings: usage: tclsh benches/crossings.tcl FOLDER ?--benches sp,lsig? ?--netlist FILE?} {crossings: unknown bench 'ac', expected sp or lsig} {crossings: usage: tclsh benches/crossings.tcl FOLDER ?--benches sp,lsig? ?--netlist FILE?}}

cleanupTests
