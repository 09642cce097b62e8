# Trim code tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
load_compass

set folder [file join $cases trim]
set sizes [file join $folder sizes_with_code.tcl]
set usage "bench: usage: tclsh benches/bench.tcl ?--code N?"

# Run a script with SIGNOFF_CODE set as the settings give, else unset
proc with_signoff {settings script} {
    set saved [array get ::env SIGNOFF_CODE]
    unset -nocomplain ::env(SIGNOFF_CODE)
    array set ::env $settings
    set code [catch {uplevel 1 $script} result]
    unset -nocomplain ::env(SIGNOFF_CODE)
    array set ::env $saved
    return -code $code $result
}

# Drop the case folder from paths in a text
proc short {text} {
    return [string map [list $::folder/ ""] $text]
}

puts "trim.test: checking a code"

test trim-check-taken {codes 0 and 15, the signoff form 15.0 and other zero fractions are taken as integers} -body {
    lmap value {0 1 8 15 15.0 0.0 5.0 10.00} {
        trim::check $value --code
    }
} -result {0 1 8 15 15 0 5 10}

test trim-check-refused {a code past 15 or below 0, a fraction, a leading zero, a bare point, an exponent, hex, a sign, words, blanks and an empty value each fail} -body {
    set messages [lmap value {16 16.0 -1 5.5 8.5 015 00 5. .5 1e1 0x5 +5 eight 8x { 5} {5 } {}} {
        error_of {trim::check $value --code}
    }]
    join $messages \n
} -result {trim: the code '16' from --code is not an integer from 0 to 15
trim: the code '16.0' from --code is not an integer from 0 to 15
trim: the code '-1' from --code is not an integer from 0 to 15
trim: the code '5.5' from --code is not an integer from 0 to 15
trim: the code '8.5' from --code is not an integer from 0 to 15
trim: the code '015' from --code is not an integer from 0 to 15
trim: the code '00' from --code is not an integer from 0 to 15
trim: the code '5.' from --code is not an integer from 0 to 15
trim: the code '.5' from --code is not an integer from 0 to 15
trim: the code '1e1' from --code is not an integer from 0 to 15
trim: the code '0x5' from --code is not an integer from 0 to 15
trim: the code '+5' from --code is not an integer from 0 to 15
trim: the code 'eight' from --code is not an integer from 0 to 15
trim: the code '8x' from --code is not an integer from 0 to 15
trim: the code ' 5' from --code is not an integer from 0 to 15
trim: the code '5 ' from --code is not an integer from 0 to 15
trim: the code '' from --code is not an integer from 0 to 15}

puts "trim.test: reading a size table"

test trim-sized-table {a size table gives its code, and its ::sizes namespace stays out of the caller's} -body {
    list [trim::sized $sizes] [namespace exists ::sizes]
} -result {11 0}

test trim-sized-design-table {the design's size table gives a code from 0 to 15} -body {
    set code [trim::sized [file join $root design driver_2g4 sizes.tcl]]
    puts "trim.test: the design's size table gives code $code"
    list [string is integer -strict $code] [expr {$code >= 0 && $code <= 15}]
} -result {1 1}

test trim-sized-refused {a missing table, one that stops with an error, one without a code, one with the code as an array, a garbled code and code 16 each fail, naming the file} -body {
    set messages [lmap name {no_such_sizes.tcl sizes_broken.tcl sizes_without_code.tcl sizes_with_code_array.tcl
            sizes_with_garbled_code.tcl sizes_with_code_past.tcl} {
        short [error_of {trim::sized [file join $folder $name]}]
    }]
    join $messages \n
} -result {trim: no size table no_such_sizes.tcl
trim: the size table sizes_broken.tcl does not load: invalid command name "varable"
trim: the size table sizes_without_code.tcl holds no ::sizes::trim_code
trim: the size table sizes_with_code_array.tcl holds no ::sizes::trim_code
trim: the code '1l' from the size table sizes_with_garbled_code.tcl is not an integer from 0 to 15
trim: the code '16' from the size table sizes_with_code_past.tcl is not an integer from 0 to 15}

puts "trim.test: choosing the code"

test trim-choose-signoff-first {SIGNOFF_CODE wins over --code and the size table, and its form 15.0 is taken} -body {
    list [with_signoff {SIGNOFF_CODE 3} {trim::choose {--code 12} $sizes $usage}] \
        [with_signoff {SIGNOFF_CODE 3} {trim::choose {} $sizes $usage}] \
        [with_signoff {SIGNOFF_CODE 15.0} {trim::choose {} $sizes $usage}]
} -result {{3 SIGNOFF_CODE} {3 SIGNOFF_CODE} {15 SIGNOFF_CODE}}

test trim-choose-option-next {--code wins over the size table when SIGNOFF_CODE is unset or empty} -body {
    list [with_signoff {} {trim::choose {--code 7} $sizes $usage}] \
        [with_signoff {SIGNOFF_CODE {}} {trim::choose {--code 12} $sizes $usage}]
} -result {{7 --code} {12 --code}}

test trim-choose-sizes-last {the size table gives the code when SIGNOFF_CODE is unset or empty and --code is not given} -body {
    short [list [with_signoff {} {trim::choose {} $sizes $usage}] \
        [with_signoff {SIGNOFF_CODE {}} {trim::choose {} $sizes $usage}]]
} -result {{11 sizes_with_code.tcl} {11 sizes_with_code.tcl}}

test trim-choose-refused {a refused code fails with its source, and a refused SIGNOFF_CODE is never passed over for --code or the table} -body {
    set messages {}
    foreach value {16 -1 5.5 8x 0x5} {
        lappend messages [with_signoff [list SIGNOFF_CODE $value] {error_of {trim::choose {--code 7} $sizes $usage}}]
    }
    foreach value {16 1e1 {}} {
        lappend messages [with_signoff {} {error_of {trim::choose [list --code $value] $sizes $usage}}]
    }
    foreach name {sizes_with_garbled_code.tcl sizes_without_code.tcl no_such_sizes.tcl} {
        lappend messages [short [with_signoff {} {error_of {trim::choose {} [file join $folder $name] $usage}}]]
    }
    join $messages \n
} -result {trim: the code '16' from SIGNOFF_CODE is not an integer from 0 to 15
trim: the code '-1' from SIGNOFF_CODE is not an integer from 0 to 15
trim: the code '5.5' from SIGNOFF_CODE is not an integer from 0 to 15
trim: the code '8x' from SIGNOFF_CODE is not an integer from 0 to 15
trim: the code '0x5' from SIGNOFF_CODE is not an integer from 0 to 15
trim: the code '16' from --code is not an integer from 0 to 15
trim: the code '1e1' from --code is not an integer from 0 to 15
trim: the code '' from --code is not an integer from 0 to 15
trim: the code '1l' from the size table sizes_with_garbled_code.tcl is not an integer from 0 to 15
trim: the size table sizes_without_code.tcl holds no ::sizes::trim_code
trim: no size table no_such_sizes.tcl}

test trim-choose-usage {a lone --code, a misspelt option, a code without --code, --code twice and a trailing word fail with the caller's usage, with SIGNOFF_CODE set or not} -body {
    set messages {}
    foreach arguments {--code {--cod 5} {--codes 5} 5 {--code 5 --code 6} {--code 5 extra}} {
        lappend messages [with_signoff {} {error_of {trim::choose $arguments $sizes $usage}}]
        lappend messages [with_signoff {SIGNOFF_CODE 3} {error_of {trim::choose $arguments $sizes $usage}}]
    }
    list [llength $messages] [lsort -unique $messages]
} -result {12 {{bench: usage: tclsh benches/bench.tcl ?--code N?}}}

puts "trim.test: the TRIM levels"

test trim-levels {TRIM0 is the LSB and TRIM3 the MSB, high at the supply} -body {
    list [trim::levels 5 3.3] [trim::levels 10 3.3] [trim::levels 8 3.3] [trim::levels 1 3.3] \
        [trim::levels 0 3.3] [trim::levels 15 3.3]
} -result {{3.3 0 3.3 0} {0 3.3 0 3.3} {0 0 0 3.3} {3.3 0 0 0} {0 0 0 0} {3.3 3.3 3.3 3.3}}

test trim-levels-supply {the supply is passed on as written, a pwl ramp included, and the code 15.0 is taken} -body {
    list [trim::levels 9 3.30] [trim::levels 6 "pwl(0 0 1e-07 3.3)"] [trim::levels 15.0 3.3]
} -result {{3.30 0 0 3.30} {0 {pwl(0 0 1e-07 3.3)} {pwl(0 0 1e-07 3.3)} 0} {3.3 3.3 3.3 3.3}}

test trim-levels-refused {codes 16 and -1 and a garbled code fail rather than lose a bit} -body {
    lmap code {16 -1 1l} {
        error_of {trim::levels $code 3.3}
    }
} -result {{trim: the code '16' from the caller is not an integer from 0 to 15} {trim: the code '-1' from the caller is not an integer from 0 to 15} {trim: the code '1l' from the caller is not an integer from 0 to 15}}

test trim-sources {the sources drive each bit's net from the reference net at its level} -body {
    list [trim::sources 9 3.3] [trim::sources 6 3.3 TRIM] [trim::sources 1 3.3 trim vss_chip]
} -result {{{Vtrim0 trim0 0 3.3} {Vtrim1 trim1 0 0} {Vtrim2 trim2 0 0} {Vtrim3 trim3 0 3.3}} {{Vtrim0 TRIM0 0 0} {Vtrim1 TRIM1 0 3.3} {Vtrim2 TRIM2 0 3.3} {Vtrim3 TRIM3 0 0}} {{Vtrim0 trim0 vss_chip 3.3} {Vtrim1 trim1 vss_chip 0} {Vtrim2 trim2 vss_chip 0} {Vtrim3 trim3 vss_chip 0}}}

test trim-sources-refused {a code past the rail fails rather than write a source} -body {
    error_of {trim::sources 16 3.3}
} -result {trim: the code '16' from the caller is not an integer from 0 to 15}

puts "trim.test: the code asked for, before the calibration"

test trim-requested {SIGNOFF_CODE comes before --code, and neither gives no code, which leaves the calibration to run} -body {
    list [with_signoff {SIGNOFF_CODE 11} {trim::requested {--code 4} $usage}] \
        [with_signoff {} {trim::requested {--code 4} $usage}] \
        [with_signoff {SIGNOFF_CODE ""} {trim::requested {} $usage}] \
        [with_signoff {} {error_of {trim::requested {--cod 4} $usage}}]
} -result [list {11 SIGNOFF_CODE} {4 --code} {} $usage]

test trim-margin {the margin is the codes to the nearer rail, and a code off the table fails} -body {
    list {*}[lmap code {0 1 7 8 14 15} {calibrate::margin $code}] [error_of {calibrate::margin 16}]
} -result {0 1 7 7 1 0 {trim: the code '16' from the search is not an integer from 0 to 15}}

cleanupTests
