# Tcl test runner

# Each test file runs in a tclsh of its own, so that a file that stops at
# its top level, exits early or crashes can't hide behind the counts of the
# others. tcltest prints no count for such a file, and that is what fails it.
# A failing test passes the run only when the folder's misses file lists it
# with how it fails and a reason. A listed test that fails another way, or
# doesn't fail, is an error.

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
    set outcome [dict create name $name started 0 summary {} error {} failed {} reports {}]
    set previous ""
    set trace ""
    set current ""
    set report {}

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

        # Keep each failed test's report, from its header to its closing line
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            dict lappend outcome failed $test
            set kept [expr {[dict exists $outcome reports $test] ? [dict get $outcome reports $test] : {}}]
            dict set outcome reports $test [concat $kept [expr {$test eq $current ? $report : {}}]]
            set current ""
        } elseif {[regexp {^==== (\S+) .* FAILED$} $line -> test]} {
            set current $test
            set report {}
        } elseif {$current ne ""} {
            lappend report $line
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

# Read how a failed test failed
# Only a report that holds both halves of tcltest's result mismatch and
# nothing else is a failure by the result. Any other report line that
# starts with four dashes counts as another way, so that a report the
# runner can't read never passes as a miss.
proc read_report {report} {
    set ways {}
    set messages {}
    set result_was 0
    set result_should 0
    foreach line $report {
        switch -regexp -matchvar match -- $line {
            {^---- Result was:} {
                set result_was 1
            }
            {^---- Result should have been} {
                set result_should 1
            }
            {^---- Error testing result: (.*)$} {
                lappend ways "by an error in its result match"
                lappend messages [lindex $match 1]
            }
            {^---- Test generated error; Return code was: 1$} {
                lappend ways "by an error"
            }
            {^---- .*; Return code was: (\S+)$} {
                lappend ways "by return code [lindex $match 1]"
            }
            {^---- errorInfo(?:\((?:setup|cleanup)\))?: (.*)$} {
                if {[lindex $match 1] ne ""} {
                    lappend messages [lindex $match 1]
                }
            }
            {^---- Test setup failed:} {
                lappend ways "in its setup"
            }
            {^---- Test cleanup failed:} {
                lappend ways "in its cleanup"
            }
            {^---- (?:Output was:|Error testing output:)} {
                lappend ways "by its output"
            }
            {^---- (?:Error output was:|Error testing errorOutput:)} {
                lappend ways "by its error output"
            }
            {^---- Error code was:} {
                lappend ways "by its error code"
            }
            {^---- Core file produced} {
                lappend ways "by leaving a core file"
            }
            {^---- (?:Return code should|Error code should|Output should|Error output should|errorCode)} {
                # Pass over the second line of a pair
            }
            {^---- } {
                lappend ways "by a report line the runner can't read"
                lappend messages $line
            }
        }
    }

    # Take one half of a result mismatch as a report the runner can't read
    set result [expr {$result_was && $result_should}]
    if {$result_was != $result_should} {
        lappend ways "by a result report the runner can't read"
    }
    if {!$result && [llength $ways] == 0} {
        lappend ways "in a way the runner can't read"
    }
    return [dict create result $result ways $ways messages $messages]
}

# Check a failure against its misses line
proc failed_as_listed {outcome test how} {
    if {![dict exists $outcome reports $test]} {
        return 0
    }
    set found [read_report [dict get $outcome reports $test]]
    return [expr {$how eq "result" && [dict get $found result] && [llength [dict get $found ways]] == 0}]
}

# Describe a listed test's other failure
proc wrong_way {outcome test} {
    set report [expr {[dict exists $outcome reports $test] ? [dict get $outcome reports $test] : {}}]
    set found [read_report $report]
    set line "$test failed [join [dict get $found ways] { and }]"
    append line [expr {[dict get $found result] ? ", as well as by its result" : ", not by its result"}]
    if {[llength [dict get $found messages]] > 0} {
        append line ": [join [dict get $found messages] {; }]"
    }
    return $line
}

# Read the listed misses of a folder as a dict of file, test, how and reason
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
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> file test how reason]} {
            close $handle
            error "misses line $number is not a file, a test, how it fails and a reason: '$line'"
        }

        # Refuse any way of failing but the test's own result
        if {$how ne "result"} {
            close $handle
            error "misses line $number is not a file, a test, how it fails and a reason,\
                as how it fails must be result, not '$how': '$line'"
        }
        dict set misses $file $test [dict create how $how reason $reason]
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

    # Hold the failed tests against the listed misses and how they fail
    set unlisted [lmap test $names {expr {[dict exists $listed $test] ? [continue] : $test}}]
    set stale [lmap test [dict keys $listed] {expr {$test in $names ? [continue] : $test}}]
    set wrong {}
    foreach test [dict keys $listed] {
        if {$test in $names && ![failed_as_listed $outcome $test [dict get $listed $test how]]} {
            lappend wrong [wrong_way $outcome $test]
        }
    }
    set problems {}
    if {[llength $unlisted] > 0} {
        lappend problems "unlisted: [join $unlisted {, }]"
    }
    lappend problems {*}$wrong
    if {[llength $stale] > 0} {
        lappend problems "listed as misses but not failing: [join $stale {, }]"
    }
    if {[llength $problems] > 0} {
        return [list 0 "FAIL $name ran $counts, [join $problems {; }]"]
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

    # Print each listed miss that failed as listed, with its reason
    dict for {test miss} $listed {
        if {$test in [dict get $outcome failed] && [failed_as_listed $outcome $test [dict get $miss how]]} {
            set line "MISS [file tail $file] $test: [dict get $miss reason]"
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
