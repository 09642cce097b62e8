# Bench time tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root benches bench_times.tcl]

set run_folder [file join $root build tests bench_times]
file delete -force $run_folder

# Make a run folder that started and ended at the given seconds
proc make_run {bench run started ended} {
    set folder [file join $::run_folder spec $bench $run]
    file mkdir $folder
    foreach {name time} [list command.log.cmd $started command.log $ended] {
        set handle [open [file join $folder $name] w]
        puts $handle "stand-in"
        close $handle
        file mtime [file join $folder $name] $time
    }
}

puts "bench_times.test: sums of the runs of each bench"

test bench-times-sums {two runs of 30 and 50 s sum to 80 s with the longer as longest, in either order} -body {
    make_run sp tt_temp_0 1000 1030
    make_run sp tt_temp_85 2000 2050
    make_run lsig slow_temp_0 3000 3090
    make_run lsig fast_temp_0 4000 4010
    bench_times [file join $run_folder spec]
} -result {{lsig 2 100 90} {sp 2 80 50}}

test bench-times-broken {a run without its command file, and a folder without runs, fail} -body {
    file mkdir [file join $run_folder broken sp tt_temp_0]
    set handle [open [file join $run_folder broken sp tt_temp_0 command.log] w]
    close $handle
    file mkdir [file join $run_folder empty]
    list [error_of {bench_times [file join $run_folder broken]}] [error_of {bench_times [file join $run_folder empty]}] \
        [error_of {bench_times [file join $run_folder no_such]}]
} -result [list "bench_times: [file join $run_folder broken sp tt_temp_0] holds no command.log.cmd and command.log" \
    "bench_times: [file join $run_folder empty] holds no run of a command bench" \
    "bench_times: no folder [file join $run_folder no_such]"]

cleanupTests
