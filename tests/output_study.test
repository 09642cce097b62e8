# Output stage study tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases output_study]
source [file join $root tests helpers.tcl]
load_compass
source [file join $root benches output_study.tcl]

set run_folder [file join $root build tests output_study]
file delete -force $run_folder
file mkdir $run_folder

# Read a case netlist
proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Give the line of an instance in a netlist's text
proc line_of {text name} {
    return [lsearch -inline -regexp [split $text \n] "^$name\\s"]
}

# Write a run folder's figures
proc write_run {folder stage condition figures} {
    set run [file join $folder $stage $condition]
    file mkdir $run
    set handle [open [file join $run figures.txt] w]
    foreach {name value} $figures {
        puts $handle "$name $value"
    }
    close $handle
}

# Judge a table of one class-A run with the given figures
proc judge_class_a {folder figures {condition tt_27C}} {
    set saved [list $::output_study::stages $::output_study::conditions]
    set ::output_study::stages {class_a {pulldown 0 sink_units 41}}
    set ::output_study::conditions [list $condition {corner tt temperature 27 code 8}]
    file delete -force $folder
    write_run $folder class_a $condition $figures
    catch {output_study::table $folder} result
    lassign $saved ::output_study::stages ::output_study::conditions
    return $result
}

puts "output_study.test: stages from the block's netlist"

test output-study-class-a {a class-A stage drops the nine pull-down lines and takes back its sinks, RE and RL} -body {
    set text [output_study::variant [case_text block.spice] [dict get $output_study::stages class_a]]
    list [llength [lsearch -all -regexp [split $text \n] {^X(MPD|CPD|RPD|MP8|MP9)}]] \
        [line_of $text XMFP] [line_of $text XRE] [line_of $text XRLN]
} -result {0 {XMFP OUTP follower_gate VSS VSS sg13_hv_nmos w=0.000656 l=1e-6 ng=41 m=1} {XRE EP EN VSS rppd w=20e-6 l=1.685e-6 m=1 b=0} {XRLN VCC coln VSS rppd w=4e-6 l=2.66e-6 m=1 b=0}}

test output-study-pulldown-size {a pull-down stage changes the device and its replica only} -body {
    set original [case_text block.spice]
    set text [output_study::variant $original [dict get $output_study::stages pulldown_250]]
    set changed {}
    foreach old [split $original \n] new [split $text \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    set changed
} -result {{XMPDP OUTP pd_gate_p VSS VSS sg13_hv_nmos w=250e-6 l=0.45e-6 ng=25 m=1} {XMPDN OUTN pd_gate_n VSS VSS sg13_hv_nmos w=250e-6 l=0.45e-6 ng=25 m=1} {XMPDB pd_bias pd_bias VSS VSS sg13_hv_nmos w=45e-6 l=0.45e-6 ng=1 m=1}}

test output-study-drawn-unchanged {the drawn pull-down stage is the block's netlist as it stands} -body {
    set original [case_text block.spice]
    expr {[output_study::variant $original [dict get $output_study::stages pulldown_200]] eq $original}
} -result 1

test output-study-missing-instance {a netlist without the replica stops a class-A and a resized stage, and one with it twice too} -body {
    set text [case_text no_replica.spice]
    set twice "[case_text block.spice]\n[line_of [case_text block.spice] XMPDB]"
    list [error_of {output_study::variant $text [dict get $output_study::stages class_a]}] \
        [error_of {output_study::variant $text [dict get $output_study::stages pulldown_150]}] \
        [error_of {output_study::variant $twice [dict get $output_study::stages pulldown_150]}]
} -result {{output_study: the block's netlist holds 0 lines of XMPDB, not one} {output_study: the block's netlist holds 0 lines of XMPDB, not one} {output_study: the block's netlist holds 2 lines of XMPDB, not one}}

test output-study-bias-resistor {the bias resistor's size comes from the stage's netlist, and a line without it stops the study} -body {
    set broken [string map {"XRPDP pd_bias pd_gate_p VSS rppd w=2e-6 l=2e-6" "XRPDP pd_bias pd_gate_p VSS rppd w=2e-6"} \
        [case_text block.spice]]
    list [output_study::bias_resistor [case_text block.spice] {pulldown 1}] \
        [error_of {output_study::bias_resistor $broken {pulldown 1}}]
} -result {{2e-6 2e-6} {output_study: the line of XRPDP gives no w and l: 'XRPDP pd_bias pd_gate_p VSS rppd w=2e-6 m=1 b=0'}}

puts "output_study.test: hand figures"

test output-study-hand-psat {4.44 mA of sink gives a square wave of 0.444 V peak across 100 ohm, +2.0356 dBm at the fundamental} -body {
    format %.4f [output_study::hand_psat_dbm 4.44]
} -result 2.0356

test output-study-hand-common {294.22 ohm of rppd and 1 kohm of replica into 0.93 pF give 1.2036 ns} -body {
    format %.4f [output_study::hand_common_ns 2e-6 2e-6 2e-3 0.2e-12 0.73e-12]
} -result 1.2036

puts "output_study.test: the table"

test output-study-hand-just-inside {a saturated output 0.49 dB above or below the hand figure passes} -body {
    set hand [output_study::hand_psat_dbm 4.0]
    list [judge_class_a [file join $run_folder inside_high] [list psat_dbm [expr {$hand + 0.49}] sink_ma 4.0]] \
        [judge_class_a [file join $run_folder inside_low] [list psat_dbm [expr {$hand - 0.49}] sink_ma 4.0]]
} -result {0 0}

test output-study-hand-just-past {a saturated output 0.51 dB above or below the hand figure fails} -body {
    set hand [output_study::hand_psat_dbm 4.0]
    list [judge_class_a [file join $run_folder past_high] [list psat_dbm [expr {$hand + 0.51}] sink_ma 4.0]] \
        [judge_class_a [file join $run_folder past_low] [list psat_dbm [expr {$hand - 0.51}] sink_ma 4.0]]
} -result {1 1}

test output-study-hand-listed {a listed condition past the tolerance passes the table, and one within it fails, so that it leaves the list} -body {
    set hand [output_study::hand_psat_dbm 4.8]
    list [judge_class_a [file join $run_folder listed_past] [list psat_dbm [expr {$hand - 0.69}] sink_ma 4.8] fast_0C] \
        [judge_class_a [file join $run_folder listed_inside] [list psat_dbm [expr {$hand - 0.3}] sink_ma 4.8] fast_0C]
} -result {0 1}

test output-study-hand-missing {a class-A run without its saturated output, or without any figures, fails} -body {
    set folder [file join $run_folder missing]
    list [judge_class_a $folder {sink_ma 4.0}] \
        [judge_class_a $folder {}] \
        [apply {{folder} {
            file delete -force [file join $folder class_a]
            set saved [list $::output_study::stages $::output_study::conditions]
            set ::output_study::stages {class_a {pulldown 0 sink_units 41}}
            set ::output_study::conditions {tt_27C {corner tt temperature 27 code 8}}
            set result [output_study::table $folder]
            lassign $saved ::output_study::stages ::output_study::conditions
            return $result
        }} $folder]
} -result {1 1 1}

test output-study-figures-garbled {a figures file that is missing, holds a nan or a line of three words fails} -body {
    set folder [file join $run_folder garbled]
    file mkdir $folder
    set messages [list [string map [list $folder FOLDER] [error_of {output_study::read_figures $folder}]]]
    foreach text {"op1db_dbm nan" "op1db_dbm 3.1 dBm"} {
        set handle [open [file join $folder figures.txt] w]
        puts $handle $text
        close $handle
        lappend messages [string map [list $folder FOLDER] [error_of {output_study::read_figures $folder}]]
    }
    join $messages \n
} -result {output_study: FOLDER holds no figures.txt
output_study: FOLDER/figures.txt holds an unparsed line 'op1db_dbm nan'
output_study: FOLDER/figures.txt holds an unparsed line 'op1db_dbm 3.1 dBm'}

puts "output_study.test: the gates' time constant in ngspice"

test output-study-common-against-hand {runs ngspice: the drawn block's common-mode gate time constant at tt, 27 C lies within 1.0 to 1.6 times the hand figure, which leaves out the replica node's own capacitance} -setup {
    set folder [file join $run_folder op]
    write_header [file join $run_folder header.spice] output_study.test
} -body {
    set netlist [file join $root build netlist driver_2g4.spice]
    set names {replica_gm gate_farad coupling_farad common_ns differential_ns}
    set values [ngspice::values [ngspice::run [ngspice::write_deck $folder sink.sp \
        [output_study::op_deck [file join $run_folder header.spice] $netlist 1 8]]] $names]
    set text [case_text block.spice]
    set hand [output_study::hand_common_ns {*}[output_study::bias_resistor [output_study::variant \
        [read [set handle [open $netlist]]][close $handle] {pulldown 1}] {pulldown 1}] \
        [dict get $values replica_gm] [dict get $values gate_farad] [dict get $values coupling_farad]]
    set ratio [expr {[dict get $values common_ns] / $hand}]
    puts [format "output_study.test: common mode %.3f ns against %.3f ns by hand, a ratio of %.3f; differential mode %.3f ns" \
        [dict get $values common_ns] $hand $ratio [dict get $values differential_ns]]
    list [expr {$ratio >= 1.0 && $ratio <= 1.6}] [expr {[dict get $values common_ns] <= 2.0}] \
        [expr {[dict get $values differential_ns] < [dict get $values common_ns]}]
} -result {1 1 1}

cleanupTests
