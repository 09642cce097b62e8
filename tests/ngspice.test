# ngspice runner tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests ngspice]
source [file join $root tests helpers.tcl]
load_compass

# Keep PDK_ROOT as the caller set it
proc save_pdk_root {} {
    set ::saved_pdk_root [array get ::env PDK_ROOT]
}

# Put PDK_ROOT back as it was
proc restore_pdk_root {} {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $::saved_pdk_root
}

# Copy a case deck into a run folder of its own
proc case_deck {name} {
    set folder [file join $::runs [file rootname $name]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $name] $folder
    return [file join $folder $name]
}

# Format table values for an exact comparison
proc rounded {values} {
    lmap value $values {format %.4g $value}
}

puts "ngspice.test: values"

test values-garbled {a garbled value is refused} -body {
    ngspice::values "ac_r_ohm = -1.0e3ohm\nac_x_ohm = 2" {ac_r_ohm ac_x_ohm}
} -returnCodes error -result "unparsed value in 'ac_r_ohm = -1.0e3ohm'"

test values-not-finite {a nan or an inf is refused, although Tcl reads both as numbers} -body {
    puts "ngspice.test: miss = nan, ic = inf and ic = -1e999"
    list [error_of {ngspice::values "miss = nan" {miss}}] [error_of {ngspice::values "ic = inf" {ic}}] \
        [error_of {ngspice::values "ic = -1e999" {ic}}] [dict get [ngspice::values "ic = -1.7e308" {ic}] ic]
} -result {{a value that is not finite in 'miss = nan'} {a value that is not finite in 'ic = inf'} {a value that is not finite in 'ic = -1e999'} -1.7e308}

test table-not-finite {a nan in a table row is refused} -body {
    puts "ngspice.test: a table row with -nan"
    ngspice::table "Index   frequency   gain\n0\t1.0e9\t-nan\n" {frequency gain}
} -returnCodes error -result "a value that is not finite, '-nan', in table row '0\t1.0e9\t-nan'"

test values-missing {a missing value is refused} -body {
    ngspice::values "ac_r_ohm = -1.0e3" {ac_r_ohm ac_x_ohm}
} -returnCodes error -result "no value for ac_x_ohm"

test values-none {a log with no value at all is refused} -body {
    ngspice::values "\nCircuit: a deck\n" {ac_r_ohm}
} -returnCodes error -result "no value for ac_r_ohm"

test values-twice {a value printed twice is refused, because either could be the one meant} -body {
    ngspice::values "ic = 1.0e-3\nvbe = 0.85\nic = 1.1e-3" {ic vbe}
} -returnCodes error -result "ic is printed twice"

test values-other-names {a line of another name is left alone, even when it holds no number} -body {
    ngspice::values "note = text\nac_r_ohm = -1.0e3" {ac_r_ohm}
} -result {ac_r_ohm -1.0e3}

test values-read {values are read by name, whatever their order} -body {
    set found [ngspice::values "b_ohm = 2\n a_ohm = 1 at= 5" {a_ohm b_ohm}]
    list [dict get $found a_ohm] [dict get $found b_ohm]
} -result {1 2}

test values-plot-prefix {the plot name that ngspice puts before a vector of an older plot is dropped} -body {
    set found [ngspice::values "op6.ic = 1.0e-3\n@q.x1.qnpn13g2\[gm\] = 3.8e-2" {ic @q.x1.qnpn13g2\[gm\]}]
    list [dict get $found ic] [dict get $found @q.x1.qnpn13g2\[gm\]]
} -result {1.0e-3 3.8e-2}

puts "ngspice.test: kit set-up file"

test spiceinit-found {the kit's set-up file is found under PDK_ROOT} -body {
    set path [ngspice::spiceinit]
    list [expr {$path eq [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]}] [file isfile $path]
} -result {1 1}

test spiceinit-pdk-root-unset {an unset PDK_ROOT is refused} -setup {
    save_pdk_root
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    ngspice::spiceinit
} -cleanup {
    restore_pdk_root
} -returnCodes error -result "ngspice: PDK_ROOT is unset, so the ihp-sg13g2 kit can't be found"

test spiceinit-pdk-root-empty {a PDK_ROOT that holds no kit is refused} -setup {
    save_pdk_root
    set empty [file join $runs empty_pdk_root]
    file delete -force $empty
    file mkdir $empty
    set ::env(PDK_ROOT) $empty
} -body {
    expr {[error_of {ngspice::spiceinit}] eq "ngspice: PDK_ROOT=$empty holds no kit ihp-sg13g2"}
} -cleanup {
    restore_pdk_root
} -result 1

test spiceinit-unknown-kit {a kit that is not under PDK_ROOT is refused} -body {
    expr {[error_of {ngspice::spiceinit nokit}] eq "ngspice: PDK_ROOT=$::env(PDK_ROOT) holds no kit nokit"}
} -result 1

test write-deck-unknown-kit {a deck for an unknown kit is refused before anything is written} -setup {
    set folder [file join $runs unknown_kit_deck]
    file delete -force $folder
} -body {
    list [error_of {ngspice::write_deck $folder deck.sp "a deck\n.end\n" nokit}] [file exists $folder]
} -result [list "ngspice: PDK_ROOT=$::env(PDK_ROOT) holds no kit nokit" 0]

test write-deck {a deck is written with the kit's set-up file beside it} -setup {
    set folder [file join $runs written_deck]
    file delete -force $folder
} -body {
    set deck [ngspice::write_deck $folder deck.sp "a deck\n.end\n"]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    list [file tail $deck] $text [file isfile [file join $folder .spiceinit]]
} -result [list deck.sp "a deck\n.end\n" 1]

puts "ngspice.test: runs"

test ngspice-no-deck {a deck that does not exist is refused} -body {
    ngspice::run [file join $runs no_such_folder no_such_deck.sp]
} -returnCodes error -match glob -result "ngspice: no deck *no_such_deck.sp"

test ngspice-pdk-root-unset {a run with PDK_ROOT unset is refused} -setup {
    set deck [case_deck two_page_table_deck.sp]
    save_pdk_root
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    ngspice::run $deck
} -cleanup {
    restore_pdk_root
} -returnCodes error -result "ngspice: PDK_ROOT is unset, so the ihp-sg13g2 kit can't be found"

test ngspice-unknown-kit {a run for a kit that is not under PDK_ROOT is refused before ngspice starts} -setup {
    set deck [case_deck two_page_table_deck.sp]
} -body {
    list [error_of {ngspice::run $deck nokit}] [file exists [file join [file dirname $deck] two_page_table_deck.log]]
} -result [list "ngspice: PDK_ROOT=$::env(PDK_ROOT) holds no kit nokit" 0]

test ngspice-error {an ngspice error fails the run and names the missing file} -body {
    ngspice::run [case_deck broken_deck.sp]
} -returnCodes error -match glob -result "ngspice failed on *broken_deck.sp: Error: Could not find include file no_such_netlist.spice, see *broken_deck.log"

# ngspice exits 0 on an error in the control script, so only the log shows it
test ngspice-control-error {an error line in the log of a finished run fails the run} -body {
    ngspice::run [case_deck control_error_deck.sp]
} -returnCodes error -match glob -result "ngspice reported 'Error: no such function as no_such_function,', see *control_error_deck.log"

puts "ngspice.test: tables"

# The divider puts v(mid) at 3/4 of v(in), and the sweep steps 25 mV from 0 to 2 V
test table-two-pages {a print that runs over two pages is read as one table} -body {
    set text [ngspice::run [case_deck two_page_table_deck.sp]]
    set headers [regexp -all -line {^Index\s} $text]
    set columns [ngspice::table $text {v(in) v(mid)}]
    set inputs [dict get $columns v(in)]
    set misses {}
    foreach index {0 1 54 55 56 80} {
        set input [lindex $inputs $index]
        set middle [lindex [dict get $columns v(mid)] $index]
        if {abs($input - 0.025 * $index) > 1e-9 || abs($middle - 0.75 * $input) > 1e-9} {
            lappend misses "row $index: v(in) $input, v(mid) $middle"
        }
    }
    list [expr {$headers >= 2}] [llength $inputs] [llength [dict get $columns v(mid)]] $misses
} -result {1 81 81 {}}

test table-garbled-value {a table row with a garbled number is refused} -body {
    ngspice::table "Index   v-sweep         v(out)\n0\t0.0e+00\t1.0e+00\n1\t5.0e-01\t1.2e+0x\n" {v(out)}
} -returnCodes error -result "unparsed value '1.2e+0x' in table row '1\t5.0e-01\t1.2e+0x'"

test table-garbled-row {a table row with a number too few is refused} -body {
    ngspice::table "Index   v-sweep         v(out)\n0\t0.0e+00\t1.0e+00\n1\t5.0e-01\n" {v(out)}
} -returnCodes error -result "unparsed table row '1\t5.0e-01'"

test table-missing-column {a column that the table does not hold is refused} -body {
    ngspice::table "Index   v-sweep         v(out)\n0\t0.0e+00\t1.0e+00\n" {v(out) v(in)}
} -returnCodes error -result "the table has no column v(in)"

test table-none {a log with no table is refused} -body {
    ngspice::table "\nCircuit: a deck\nv(out) = 1.0e+00\n" {v(out)}
} -returnCodes error -result "no table in the log"

# ngspice splits a print wider than its 80 columns into column groups, each
# with its own header and every row again, so v(in), v(a) and v(b) come
# first and v(c) and v(d) after them
test table-column-groups {a print split into two column groups is read as one table} -body {
    set columns [ngspice::table [ngspice::run [case_deck wide_table_deck.sp]] {v(a) v(d)}]
    list [rounded [dict get $columns v(a)]] [rounded [dict get $columns v(d)]]
} -result {{0 0.4 0.8 1.2 1.6} {0 0.1 0.2 0.3 0.4}}

test table-column-conflict {a column given two values at one index is refused} -body {
    error_of {ngspice::table "Index v-sweep v(a)\n0 0.0 1.0\nIndex v-sweep v(a)\n0 0.0 2.0\n" {v(a)}}
} -result {the table gives v(a) two values at index 0}

test run-title-with-error {a clean deck whose title holds the word error runs} -body {
    dict get [ngspice::values [ngspice::run [case_deck error_title_deck.sp]] {v(b)}] v(b)
} -result 5.000000e-01

puts "ngspice.test: first error line"

test first-error-netlist-line {the first error line carries the netlist line above it} -body {
    ngspice::first_error "\nNote: No compatibility mode selected!\nNetlist line no. 2:\nUndefined parameter \[one\]\nNetlist line no. 2:\n Formula() error.\n"
} -result {netlist line 2: Undefined parameter [one]}

test first-error-plain {the first error line stands alone without a netlist line above it} -body {
    ngspice::first_error "Too many parameters for subcircuit type \"cascode_pair\"\n    Simulation interrupted due to error!\n"
} -result {Too many parameters for subcircuit type "cascode_pair"}

test first-error-indented {the first error line is given without its indent} -body {
    ngspice::first_error "\nCircuit: a deck\n    Simulation interrupted due to error!\n"
} -result {Simulation interrupted due to error!}

test first-error-none {a log with no error line says so} -body {
    ngspice::first_error "\nCircuit: a deck\nDoing analysis at TEMP = 27\n"
} -result {no error line in the log}

puts "ngspice.test: wrdata tables"

# Write a table into the test's run folder
proc table_file {name text} {
    file mkdir $::runs
    set path [file join $::runs $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test read-table-header {with header set a first line of names is skipped, and the rows keep their line numbers} -body {
    ngspice::read_table [table_file header.data "time v(out)\n0 1.5\n\n1e-12 1.6\n"] 2 bench "a row" 1
} -result {2 {0 1.5} 4 {1e-12 1.6}}

test read-table-refused {a line of names without header set, a nan, a garbled number and a short row fail} -body {
    lmap {name text} {names.data "time v(out)\n0 1.5\n" nan.data "nan nan\n0 1.5\n" garbled.data "0 1.5\n1e-12 1,6\n" \
            short.data "0 1.5\n1e-12\n"} {
        string map [list $::runs/ {}] [error_of {ngspice::read_table [table_file $name $text] 2 bench "a row"}]
    }
} -result {{bench: names.data line 1 has 'time', which is not a finite number} {bench: nan.data line 1 has 'nan', which is not a finite number} {bench: garbled.data line 2 has '1,6', which is not a finite number} {bench: short.data line 2 has 1 numbers, and a row has 2}}

test read-table-missing {a missing table fails with its path} -body {
    string map [list $::runs/ {}] [error_of {ngspice::read_table [file join $::runs no_such.data] 2 bench "a row"}]
} -result {bench: can't read no_such.data}

cleanupTests
