# Bench times of a signoff run

# Time each run from its command file to its last log line
# signoff writes command.log.cmd as a run starts and command.log as it
# runs, so the difference of their times is the run's length.
proc run_seconds {folder} {
    set started [file join $folder command.log.cmd]
    set ended [file join $folder command.log]
    if {![file isfile $started] || ![file isfile $ended]} {
        error "bench_times: $folder holds no command.log.cmd and command.log"
    }
    return [expr {[file mtime $ended] - [file mtime $started]}]
}

# Sum the runs of each command bench of a run folder
proc bench_times {spec} {
    if {![file isdirectory $spec]} {
        error "bench_times: no folder $spec"
    }
    set rows {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs [glob -nocomplain -types d -directory $bench *]
        set timed [lsearch -all -inline -glob [lmap run $runs {expr {[file isfile [file join $run command.log]] ? $run : ""}}] ?*]
        if {[llength $timed] == 0} {
            continue
        }
        set total 0
        set longest 0
        foreach run $timed {
            set seconds [run_seconds $run]
            incr total $seconds
            set longest [expr {max($longest, $seconds)}]
        }
        lappend rows [list [file tail $bench] [llength $timed] $total $longest]
    }
    if {[llength $rows] == 0} {
        error "bench_times: $spec holds no run of a command bench"
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/bench_times.tcl SPEC_FOLDER"
        exit 2
    }
    if {[catch {bench_times [lindex $argv 0]} rows]} {
        puts stderr $rows
        exit 1
    }
    puts [format "%-10s %6s %10s %10s" bench runs seconds longest]
    foreach row $rows {
        puts [format "%-10s %6d %10d %10d" {*}$row]
    }
}
