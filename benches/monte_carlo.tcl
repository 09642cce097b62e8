# driver_2g4 Monte Carlo

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::monte_carlo {
    namespace path ::drive_compass

    # Project root and the run of signoff sim
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/driver_2g4.toml
    variable bench sp
    variable corner tt
    variable netlist build/netlist/driver_2g4.spice

    # Folder of the sample runs, from the project root
    # signoff sim empties it as it starts and locks it while it runs, so
    # another signoff sim of the sp bench meanwhile is refused, and one
    # started later clears these samples.
    variable runs build/signoff/driver_2g4.sim.sp/spec/sp

    # Figures of each sample, in the order of the table
    variable names {gain_db vout_offset_mv trim_code}
    variable units {gain_db dB vout_offset_mv mV}

    # Gain window of gain_window_mc, and the rail codes
    variable window {15.5 16.5}
    variable rails {0 15}

    # Seconds between progress lines
    variable poll_seconds 60
}

# Take the sample count from its text
# signoff sim takes --samples 0, or 2 or more, and a sigma needs two
# samples, so one sample is refused as well.
proc ::monte_carlo::count_of {text} {
    if {![regexp {^[0-9]+$} $text]} {
        error "monte_carlo: the sample count '$text' is not a whole number from 2"
    }
    scan $text %d count
    if {$count < 2} {
        error "monte_carlo: the sample count $count is too small, since signoff sim takes 2 samples or more"
    }
    return $count
}

# Read the figures of one sample's log
# A line counts as a figure when signoff would read it as "name = number",
# so a doubled or garbled line fails here as it would be judged there.
proc ::monte_carlo::figures {text {where "the log"}} {
    variable names
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }

        # Refuse a second line, a garbled number and trailing words
        if {[dict exists $found $name]} {
            error "monte_carlo: $where prints $name twice"
        }
        if {![ngspice::finite $value] || [string trim $rest] ne ""} {
            error "monte_carlo: $where has the garbled line '[string trim $line]'"
        }
        dict set found $name $value
    }

    # Refuse a missing figure and a code off the trim's 16 codes
    foreach name $names {
        if {![dict exists $found $name]} {
            error "monte_carlo: $where has no line '$name = number'"
        }
    }
    set code [dict get $found trim_code]
    if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 15} {
        error "monte_carlo: $where gives trim_code $code, which is no code from 0 to 15"
    }
    dict set found trim_code [scan $code %d]
    return $found
}

# Read the figures of samples 1 to count from the run folder
# Each element is {sample figures}.
proc ::monte_carlo::read_samples {folder count} {
    set samples {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [file join $folder tt_sample_$sample command.log]
        if {![file isdirectory [file dirname $log]]} {
            error "monte_carlo: there is no folder of sample $sample, [file dirname $log]"
        }
        if {[catch {open $log} handle]} {
            error "monte_carlo: sample $sample has no log $log"
        }
        set text [read $handle]
        close $handle
        lappend samples [list $sample [figures $text $log]]
    }

    # Refuse a folder that holds more samples than were asked for
    foreach extra [glob -nocomplain -directory $folder -types d tt_sample_*] {
        if {![regexp {_([0-9]+)$} $extra -> number] || [scan $number %d] > $count} {
            error "monte_carlo: $extra is no sample of this run of $count"
        }
    }
    return $samples
}

# Take one figure of every sample as {sample value}
proc ::monte_carlo::column {samples name} {
    return [lmap entry $samples {list [lindex $entry 0] [dict get [lindex $entry 1] $name]}]
}

# Take the count, mean, sample sigma and both extremes with their samples
# A tie keeps the first sample that reached the extreme.
proc ::monte_carlo::statistics {pairs} {
    set count [llength $pairs]
    if {$count < 2} {
        error "monte_carlo: a sigma needs 2 samples or more, and there are $count"
    }

    # Sum for the mean, keeping both extremes
    set sum 0.0
    lassign [lindex $pairs 0] least_sample least
    lassign [lindex $pairs 0] greatest_sample greatest
    foreach pair $pairs {
        lassign $pair sample value
        set sum [expr {$sum + $value}]
        if {$value < $least} {
            set least $value
            set least_sample $sample
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_sample $sample
        }
    }
    set mean [expr {$sum / $count}]

    # Sum the squared deviations about the mean
    set squares 0.0
    foreach pair $pairs {
        set squares [expr {$squares + ([lindex $pair 1] - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma three_sigma [expr {3.0 * $sigma}] \
        least $least least_sample $least_sample greatest $greatest greatest_sample $greatest_sample]
}

# Count the values outside a closed window
proc ::monte_carlo::outside {pairs low high} {
    set count 0
    foreach pair $pairs {
        set value [lindex $pair 1]
        if {$value < $low || $value > $high} {
            incr count
        }
    }
    return $count
}

# Take the spread of the trim codes, the samples on a rail and the count on each code
proc ::monte_carlo::codes {pairs} {
    variable rails
    set per_code [dict create]
    foreach code [lsort -integer [lmap pair $pairs {lindex $pair 1}]] {
        dict incr per_code $code
    }
    set on_rail {}
    foreach pair $pairs {
        if {[lindex $pair 1] in $rails} {
            lappend on_rail $pair
        }
    }
    set codes [dict keys $per_code]
    return [dict create least [lindex $codes 0] greatest [lindex $codes end] on_rail $on_rail per_code $per_code]
}

# Write the table of a run's samples
proc ::monte_carlo::table {samples} {
    variable units
    variable window
    variable rails
    variable corner
    set count [llength $samples]
    set lines [list "driver_2g4 at $corner, 27 C, $count mismatch samples, each at its own trim code" ""]

    # Tabulate the two figures
    lappend lines [format "%-15s %-4s %6s %10s %10s %10s %10s %7s %10s %7s" \
        figure unit count mean sigma "3 sigma" least sample greatest sample]
    foreach {name unit} $units {
        set result [statistics [column $samples $name]]
        lappend lines [format "%-15s %-4s %6d %10.4f %10.4f %10.4f %10.4f %7d %10.4f %7d" $name $unit \
            [dict get $result count] [dict get $result mean] [dict get $result sigma] [dict get $result three_sigma] \
            [dict get $result least] [dict get $result least_sample] [dict get $result greatest] [dict get $result greatest_sample]]
    }

    # Count the gains outside the window
    lassign $window low high
    lappend lines "" [format "gain_db outside %g to %g dB: %d of %d samples" $low $high \
        [outside [column $samples gain_db] $low $high] $count]

    # Give the spread of the codes and the samples on each code
    set spread [codes [column $samples trim_code]]
    set on_rail [dict get $spread on_rail]
    lappend lines [format "trim_code from %d to %d, %d of %d samples on a rail code (%s)" \
        [dict get $spread least] [dict get $spread greatest] [llength $on_rail] $count [join $rails " or "]]
    set named [lmap pair $on_rail {format "%d at code %d" {*}$pair}]
    lappend lines "samples on a rail code: [expr {[llength $named] > 0 ? [join $named {, }] : {none}}]" ""
    lappend lines [format "%-9s %7s" trim_code samples]
    dict for {code number} [dict get $spread per_code] {
        lappend lines [format "%-9d %7d" $code $number]
    }
    return [join $lines \n]
}

# Judge what signoff sim printed and its exit status
# signoff sim also exits 1 when a sample misses gain_window_mc, which is a
# result of the study, so that exit passes when no run failed and a row
# is missed. The missed rows are returned for a progress line. A row that
# is not measured is left aside, since the stretch row nf_db never is.
proc ::monte_carlo::check_run {output status} {
    variable bench
    variable corner
    if {$status ni {0 1}} {
        error "monte_carlo: signoff sim exits $status: [lindex [split [string trim $output] \n] end]"
    }

    # Refuse any run that failed, nominal or sample
    set mismatch 0
    set missed {}
    foreach line [split $output \n] {
        if {[regexp "^($bench \[^:\]*): (.*)\$" $line -> label summary]} {
            if {![regexp {^[A-Za-z_]\w*=} $summary]} {
                error "monte_carlo: signoff sim reports a failed run, $label: $summary"
            }
            if {[regexp {(?:^|, )([A-Za-z_]\w*)=none(?:,|$)} $summary -> name]} {
                error "monte_carlo: signoff sim reads no number for $name in $label"
            }
            if {$label eq "$bench $corner mismatch"} {
                incr mismatch
            }
        } elseif {[regexp {^row (\S+), (missed[^:]*):} $line -> row row_status]} {
            lappend missed "$row $row_status"
        }
    }
    if {$mismatch != 1} {
        error "monte_carlo: signoff sim prints $mismatch lines for '$bench $corner mismatch', not one"
    }
    if {$status == 1 && [llength $missed] == 0} {
        error "monte_carlo: signoff sim exits 1 with no failed run and no missed row"
    }
    return $missed
}

# Hold the table's gain figures against signoff's row gain_window_mc
# The row prints the count, least and greatest with %.5g, and the count
# outside the window when there is one.
proc ::monte_carlo::check_row {output samples} {
    variable window
    set pattern {^row gain_window_mc, [^:]*: .*; ([0-9]+) values from ([^,\s]+) to ([^,\s]+)(?:, ([0-9]+) outside)?$}
    set found [regexp -all -inline -line $pattern $output]
    if {[llength $found] != 5} {
        error "monte_carlo: signoff sim prints no single row gain_window_mc with its count and spread"
    }
    lassign $found -> count least greatest missed
    if {$missed eq ""} {
        set missed 0
    }
    set gains [column $samples gain_db]
    set result [statistics $gains]
    set own [list [llength $gains] [format %.5g [dict get $result least]] [format %.5g [dict get $result greatest]] \
        [outside $gains {*}$window]]
    if {$own ne [list $count $least $greatest $missed]} {
        error "monte_carlo: the logs give $own as count, least, greatest and outside, and signoff's row gives [list $count $least $greatest $missed]"
    }
}

# Count the samples whose log already holds its last figure
proc ::monte_carlo::done_samples {folder} {
    set done 0
    foreach log [glob -nocomplain -directory $folder -- tt_sample_*/command.log] {
        if {[catch {open $log} handle]} {
            continue
        }
        set text [read $handle]
        close $handle
        if {[regexp -line {^trim_margin_codes = } $text]} {
            incr done
        }
    }
    return $done
}

# Print a progress line while signoff sim runs
proc ::monte_carlo::poll {folder count started last} {
    variable poll_seconds
    set done [done_samples $folder]
    if {$done != $last} {
        puts [format "monte_carlo: %d of %d samples done after %s" $done $count [duration [expr {[clock seconds] - $started}]]]
        flush stdout
    }
    set ::monte_carlo::timer [after [expr {$poll_seconds * 1000}] [list ::monte_carlo::poll $folder $count $started $done]]
}

# Pass one line of signoff sim through, keeping it
proc ::monte_carlo::take_line {channel} {
    if {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        append ::monte_carlo::output $line \n
    } elseif {[eof $channel]} {
        set ::monte_carlo::finished 1
    }
}

# Write seconds as minutes and seconds
proc ::monte_carlo::duration {seconds} {
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Run signoff sim with the samples and return its exit status and printout
proc ::monte_carlo::simulate {count} {
    variable root
    variable config
    variable bench
    variable corner
    variable runs
    variable poll_seconds
    set command [list signoff sim $config $bench --corner $corner --schematic --samples $count]
    puts "monte_carlo: running [join $command] in $root"
    flush stdout

    # Stream the printout, with a progress line each poll
    set started [clock seconds]
    set ::monte_carlo::output ""
    set ::monte_carlo::finished 0
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list ::monte_carlo::take_line $channel]
    set ::monte_carlo::timer [after [expr {$poll_seconds * 1000}] \
        [list ::monte_carlo::poll [file join $root $runs] $count $started 0]]
    vwait ::monte_carlo::finished
    after cancel $::monte_carlo::timer

    # Take the exit status from the closed pipe
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "monte_carlo: signoff sim did not finish: $message"
        }
        set status [lindex $code 2]
    }
    set seconds [expr {[clock seconds] - $started}]
    puts "monte_carlo: signoff sim took [duration $seconds] and exits $status"
    return [list $status $::monte_carlo::output $seconds]
}

# Run the samples and print the table
proc ::monte_carlo::main {arguments} {
    variable root
    variable netlist
    variable runs
    if {[llength $arguments] != 1} {
        error "monte_carlo: usage: tclsh benches/monte_carlo.tcl N"
    }
    set count [count_of [lindex $arguments 0]]
    cd $root
    if {![file isfile $netlist]} {
        error "monte_carlo: no netlist $netlist; run make netlist"
    }

    # Run the samples and refuse a failed run
    lassign [simulate $count] status output seconds
    set missed [check_run $output $status]
    if {[llength $missed] > 0} {
        puts "monte_carlo: no run failed, and signoff reports missed rows: [join $missed {; }]"
    }

    # Read every sample's figures and hold them against signoff's row
    puts "monte_carlo: reading $count sample logs in $runs"
    set samples [read_samples $runs $count]
    check_row $output $samples
    puts "monte_carlo: the logs agree with signoff's row gain_window_mc"
    puts ""
    puts [table $samples]
    puts ""
    puts "monte_carlo: $count samples in [duration $seconds]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::monte_carlo::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
