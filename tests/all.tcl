# Tcl test runner

# Each test file runs in a tclsh of its own, so that a file that stops at
# its top level, exits early or crashes can't hide behind the counts of the
# others. tcltest prints no count for such a file, and that is what fails it.
# A failing test passes the run only when the folder's misses file lists it
# with a reason, and a listed test that doesn't fail is an error.

set here [file dirname [file normalize [info script]]]
set folder [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : $here}]
set verbose {start pass skip error}

# Refuse a usage the runner can't serve
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/all.tcl ?FOLDER?"
    exit 2
}
if {![file isdirectory $folder]} {
    puts "tcltest: FAIL no test folder $folder"
    exit 1
}

# Run one file and return its outcome as a dict
proc run_file {file verbose} {
    set name [file tail $file]
    set outcome [dict create name $name started 0 summary {} error {} failed {}]
    set previous ""
    set trace ""

    # Stream the child's lines as they come, keeping its count line aside
    set command [list | [info nameofexecutable] $file -verbose $verbose 2>@1]
    set channel [open $command r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> \
                total passed skipped failed]} {
            dict set outcome summary [dict create total $total passed $passed skipped $skipped failed $failed]
            continue
        }
        if {[string match {---- * start} $line]} {
            dict incr outcome started
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            dict lappend outcome failed $test
        }

        # Keep the message above the last Tcl error trace
        if {$line eq "    while executing"} {
            set trace $previous
        }
        set previous $line
        puts $line
    }

    # Take a non-zero exit or a crash as an error of the file
    if {[catch {close $channel} message]} {
        dict set outcome error [expr {$trace ne "" ? $trace : [lindex [split $message \n] 0]}]
    }
    return $outcome
}

# Count a noun
proc count {number noun} {
    set plural [expr {[string match *s $noun] ? "es" : "s"}]
    return "$number $noun[expr {$number == 1 ? {} : $plural}]"
}

# Read the listed misses of a folder as a dict of file, test and reason
proc read_misses {folder} {
    set path [file join $folder misses]
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> file test reason]} {
            close $handle
            error "misses line $number is not a file, a test and a reason: '$line'"
        }
        dict set misses $file $test $reason
    }
    close $handle
    return $misses
}

# Judge one outcome and return the runner's line for it
proc judge {outcome listed} {
    set name [dict get $outcome name]
    set summary [dict get $outcome summary]
    if {[dict get $outcome error] ne ""} {
        return [list 0 "FAIL $name stopped with an error after [count [dict get $outcome started] test] started: [dict get $outcome error]"]
    }
    if {$summary eq ""} {
        return [list 0 "FAIL $name printed no test count, so it stopped after [count [dict get $outcome started] test] started"]
    }
    set names [dict get $outcome failed]
    dict with summary {
        set counts "[count $total test], $passed passed, $failed failed, $skipped skipped"
        if {$total == 0} {
            return [list 0 "FAIL $name ran no test"]
        }
        if {$skipped > 0} {
            return [list 0 "FAIL $name ran $counts"]
        }
        if {[llength $names] != $failed} {
            return [list 0 "FAIL $name ran $counts, but [count [llength $names] failed test] could be named"]
        }
    }

    # Hold the failed tests against the listed misses
    set unlisted [lmap test $names {expr {[dict exists $listed $test] ? [continue] : $test}}]
    set stale [lmap test [dict keys $listed] {expr {$test in $names ? [continue] : $test}}]
    if {[llength $unlisted] > 0} {
        return [list 0 "FAIL $name ran $counts, unlisted: [join $unlisted {, }]"]
    }
    if {[llength $stale] > 0} {
        return [list 0 "FAIL $name ran $counts, listed as misses but not failing: [join $stale {, }]"]
    }
    if {[llength $names] > 0} {
        return [list 1 "PASS $name ran $counts, each failure a listed miss"]
    }
    return [list 1 "PASS $name ran $counts"]
}

# Run every test file in name order
set files [lsort [glob -nocomplain -directory $folder -types f *.test]]
if {[llength $files] == 0} {
    puts "tcltest: FAIL no *.test file in $folder"
    exit 1
}

# Read the listed misses, refusing one of a file that is not here
if {[catch {read_misses $folder} misses]} {
    puts "tcltest: FAIL $misses"
    exit 1
}
foreach name [dict keys $misses] {
    if {$name ni [lmap file $files {file tail $file}]} {
        puts "tcltest: FAIL misses lists $name, which is not a test file of $folder"
        exit 1
    }
}
set lines {}
set failed_files {}
array set total {tests 0 passed 0 failed 0 skipped 0 misses 0}
foreach file $files {
    puts "tcltest: running [file tail $file]"
    set outcome [run_file $file $verbose]
    set listed [expr {[dict exists $misses [file tail $file]] ? [dict get $misses [file tail $file]] : {}}]
    lassign [judge $outcome $listed] passed line
    puts "tcltest: $line"
    lappend lines $line
    if {!$passed} {
        lappend failed_files [file tail $file]
    }

    # Print each listed miss that failed, with its reason
    dict for {test reason} $listed {
        if {$test in [dict get $outcome failed]} {
            set line "MISS [file tail $file] $test: $reason"
            puts "tcltest: $line"
            lappend lines $line
            incr total(misses)
        }
    }
    set summary [dict get $outcome summary]
    if {$summary ne ""} {
        incr total(tests) [dict get $summary total]
        incr total(passed) [dict get $summary passed]
        incr total(failed) [dict get $summary failed]
        incr total(skipped) [dict get $summary skipped]
    }
}

# Repeat the file lines, then the verdict
puts ""
foreach line $lines {
    puts "tcltest: $line"
}
set closing "tcltest: [count [llength $files] file], [count $total(tests) test] counted, $total(passed) passed, $total(failed) failed, $total(skipped) skipped, [count $total(misses) {listed miss}]"
if {[llength $failed_files] > 0} {
    puts "$closing; failing files: [join $failed_files {, }]"
    exit 1
}
puts $closing
exit 0
