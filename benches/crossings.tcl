# Resistor and transistor crossings of driver_2g4

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::crossings {
    namespace path ::drive_compass
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench_folder [file join $root benches]
    variable configuration [file join $root signoff driver_2g4.toml]
    variable netlist [file join $root build netlist driver_2g4.spice]
    variable cell driver_2g4
    variable supply 3.3
    variable seed 1

    # Crossings with their kit sections and temperature
    variable crossings {
        slow_0C {temperature 0 sections {mos ss res wcs cap wcs hbt wcs dio ss}}
        fast_85C {temperature 85 sections {mos ff res bcs cap bcs hbt bcs dio ff}}
        res_bcs_hbt_wcs_0C {temperature 0 sections {mos tt res bcs cap typ hbt wcs dio tt}}
        res_bcs_hbt_wcs_85C {temperature 85 sections {mos tt res bcs cap typ hbt wcs dio tt}}
        res_wcs_hbt_bcs_0C {temperature 0 sections {mos tt res wcs cap typ hbt bcs dio tt}}
        res_wcs_hbt_bcs_85C {temperature 85 sections {mos tt res wcs cap typ hbt bcs dio tt}}
    }

    # Kit libraries of each kind of section
    variable libraries {
        cornerMOSlv.lib mos
        cornerMOShv.lib mos
        cornerRES.lib res
        cornerCAP.lib cap
        cornerHBT.lib hbt
        cornerDIO.lib dio
    }

    # Benches with the figures each prints once
    variable benches {
        sp {gain_db s11_max_db k_min mu_min cm_k_min cm_mu_min nf_db idd_ma vce_max_v vout_offset_mv trim_code trim_margin_codes}
        lsig {op1db_dbm oip3_dbm}
    }

    # Take figures as plain decimal numbers, so that nan, inf and hex are garbled
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Write the model header of a crossing
proc ::crossings::write_header {path name models} {
    variable crossings
    variable supply
    variable seed
    if {![dict exists $crossings $name]} {
        error "crossings: unknown crossing '$name', expected one of [join [dict keys $crossings] {, }]"
    }
    set text [calibrate::header_text "$name, written by benches/crossings.tcl" $models \
        [dict get $crossings $name sections] "" $seed [dict get $crossings $name temperature] $supply]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Refuse a crossing whose section the kit's library lacks
proc ::crossings::check_sections {models names} {
    variable crossings
    variable libraries
    foreach {library kind} $libraries {
        set path [file join $models $library]
        if {[catch {open $path} handle]} {
            error "crossings: can't read the kit's library $path"
        }
        set text [read $handle]
        close $handle
        set found [lmap {line section} [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)\s*$} $text] {
            string tolower $section
        }]
        foreach name $names {
            set section ${kind}_[dict get $crossings $name sections $kind]
            if {$section ni $found} {
                error "crossings: $library holds no section $section, which $name asks for"
            }
        }
    }
}

# Read one TOML value from a text at an index
# It reads strings, numbers, true and false, arrays and inline tables, each
# on one line, which is all that the sign-off files use.
proc ::crossings::toml_value {text index_name} {
    upvar $index_name index
    set rest [string range $text $index end]
    set skipped [expr {[string length $rest] - [string length [string trimleft $rest]]}]
    incr index $skipped
    set rest [string trimleft $rest]

    # Take a string
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $rest whole inner]} {
        incr index [string length $whole]
        return [string map {\\\" \" \\\\ \\} $inner]
    }

    # Take a number, true or false
    if {[regexp {^([-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?|true|false)(?=\s*[,\]\}#]|\s*$)} $rest whole]} {
        incr index [string length $whole]
        return [string map {_ ""} $whole]
    }

    # Take an array or an inline table
    set opening [string index $rest 0]
    if {$opening in {[ \{}} {
        set closing [expr {$opening eq "\[" ? "\]" : "\}"}]
        incr index
        set result {}
        while 1 {
            regexp -start $index {\A\s*} $text blank
            incr index [string length $blank]
            if {[string index $text $index] eq $closing} {
                incr index
                return $result
            }
            if {$opening eq "\["} {
                lappend result [toml_value $text index]
            } else {
                if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=} $text whole key]} {
                    error "no key at '[string range $text $index end]'"
                }
                incr index [string length $whole]
                dict set result $key [toml_value $text index]
            }
            regexp -start $index {\A\s*(,?)} $text blank comma
            incr index [string length $blank]
            if {$comma eq "" && [string index $text $index] ne $closing} {
                error "no comma or '$closing' at '[string range $text $index end]'"
            }
        }
    }
    error "no value at '$rest'"
}

# Read a sign-off TOML file into its top keys and its arrays of tables
# A line that this small reader can't take stops it, so no row is lost.
proc ::crossings::read_toml {path} {
    if {[catch {open $path} handle]} {
        error "crossings: can't read $path"
    }
    set lines [split [read $handle] \n]
    close $handle
    set top [dict create]
    set arrays [dict create]
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        # Start a table of an array, or a plain table
        if {[regexp {^\[\[\s*([A-Za-z0-9_]+)\s*\]\]$} $trimmed -> kind]} {
            dict lappend arrays $kind [dict create]
            set current [list $kind [expr {[llength [dict get $arrays $kind]] - 1}]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $trimmed -> kind]} {
            set current [list table $kind]
            continue
        }

        # Read a key and its value, and what follows it
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*} $trimmed whole key]} {
            error "crossings: $path line $number is no key and value: '$trimmed'"
        }
        set index [string length $whole]
        if {[catch {toml_value $trimmed index} value]} {
            error "crossings: $path line $number holds a value that can't be read, $value"
        }
        set after [string trim [string range $trimmed $index end]]
        if {$after ne "" && [string index $after 0] ne "#"} {
            error "crossings: $path line $number holds '$after' after its value"
        }
        if {$current eq ""} {
            dict set top $key $value
        } elseif {[lindex $current 0] eq "table"} {
            dict set top [lindex $current 1] $key $value
        } else {
            lassign $current kind position
            set tables [dict get $arrays $kind]
            set table [lindex $tables $position]
            if {[dict exists $table $key]} {
                error "crossings: $path line $number gives $key a second time"
            }
            dict set table $key $value
            dict set arrays $kind [lreplace $tables $position $position $table]
        }
    }
    return [dict create top $top arrays $arrays]
}

# Read the rows of the sign-off that a crossing can judge
# The included files come first, so the specification's rows come before
# the project's own. A row of mismatch samples or of other cells is left
# out, since a crossing is one run of the block without mismatch.
proc ::crossings::read_rows {configuration root benches} {
    variable cell
    set rows {}
    set read [read_toml $configuration]
    set files {}
    if {[dict exists $read top include]} {
        foreach include [dict get $read top include] {
            lappend files [file join $root $include]
        }
    }
    foreach path [concat $files [list $configuration]] {
        set parsed [expr {$path eq $configuration ? $read : [read_toml $path]}]
        if {![dict exists $parsed arrays spec]} {
            continue
        }
        foreach spec [dict get $parsed arrays spec] {
            foreach key {name figure} {
                if {![dict exists $spec $key]} {
                    error "crossings: a row of $path has no $key"
                }
            }
            set name [dict get $spec name]
            if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $spec figure] -> bench figure]} {
                continue
            }

            # Leave out rows of other benches, cells, samples and corners
            if {$bench ni $benches || [dict exists $spec samples]} {
                continue
            }
            if {[dict exists $spec cell] && [dict get $spec cell] ne $cell} {
                continue
            }
            if {[dict exists $spec corners]} {
                puts "crossings: row $name names its corners, so no crossing judges it"
                continue
            }

            # Keep the limits and the temperatures of the row
            set row [dict create name $name bench $bench figure $figure unit "" \
                stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}] temperatures {}]
            foreach key {min max unit} {
                if {[dict exists $spec $key]} {
                    dict set row $key [dict get $spec $key]
                }
            }
            foreach key {min max} {
                if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                    error "crossings: row $name of $path has $key '[dict get $row $key]', not a number"
                }
            }
            if {[dict exists $spec at]} {
                foreach {key values} [dict get $spec at] {
                    if {$key ne "temp"} {
                        error "crossings: row $name of $path is judged at $key, which a crossing does not set"
                    }
                    dict set row temperatures $values
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# Judge a printed value against a row
# A lone positive max is not met by a negative value, as signoff holds it,
# since a current or a voltage that changed sign is a broken run.
proc ::crossings::judge {row value} {
    if {![dict exists $row min] && ![dict exists $row max]} {
        return measured
    }
    set past 0
    if {[dict exists $row min] && $value < [dict get $row min]} {
        set past 1
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        set past 1
    }
    if {![dict exists $row min] && [dict exists $row max] && [dict get $row max] > 0 && $value < 0} {
        set past 1
    }
    if {!$past} {
        return pass
    }
    return [expr {[dict get $row stretch] ? "miss" : "fail"}]
}

# Tell whether a row judges a crossing at its temperature
proc ::crossings::applies {row temperature} {
    set temperatures [dict get $row temperatures]
    if {[llength $temperatures] == 0} {
        return 1
    }
    foreach allowed $temperatures {
        if {$allowed == $temperature} {
            return 1
        }
    }
    return 0
}

# Write a row's limit as text
proc ::crossings::limit_text {row} {
    set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text [format "%g to %g%s" [dict get $row min] [dict get $row max] $unit]
    } elseif {[dict exists $row min]} {
        set text [format ">= %g%s" [dict get $row min] $unit]
    } elseif {[dict exists $row max]} {
        set text [format "<= %g%s" [dict get $row max] $unit]
    } else {
        set text measured
    }
    if {[dict get $row stretch]} {
        append text ", stretch"
    }
    return $text
}

# Read the figures of a bench's printout
# A figure is a line "name = number". An expected name with no number,
# printed twice or not at all is a problem that fails the run. Another
# name with a number is kept as a figure the bench added.
proc ::crossings::figures {text bench expected} {
    variable number
    set found [dict create]
    set counts [dict create]
    set problems {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        set numeric [regexp $number $value]
        if {!$numeric && $name ni $expected} {
            continue
        }
        dict incr counts $name
        if {!$numeric} {
            lappend problems "$bench printed $name = '$value', which is not a number"
        } elseif {![dict exists $found $name]} {
            dict set found $name $value
        }
    }
    foreach name [lsort [dict keys $counts]] {
        if {[dict get $counts $name] > 1} {
            lappend problems "$bench printed $name [dict get $counts $name] times, not once"
            dict unset found $name
        }
    }
    foreach name $expected {
        if {![dict exists $counts $name]} {
            lappend problems "$bench printed no $name"
        }
    }
    return [dict create figures $found problems $problems]
}

# Run a script with the crossing's SIGNOFF variables
# Every SIGNOFF variable of the caller is dropped first, because a stray
# SIGNOFF_CODE would hold its code in place of the calibration at 27 C.
proc ::crossings::with_environment {settings script} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    catch {uplevel 1 $script} result options
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -options $options $result
}

# Run one bench at one crossing as a child tclsh in its own folder
proc ::crossings::run_bench {bench name folder models netlist rows} {
    variable crossings
    variable bench_folder
    variable root
    variable supply
    variable seed

    # Start from an empty run folder
    file delete -force $folder
    file mkdir $folder
    set header [write_header [file join $folder header.spice] $name $models]
    set settings [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_VDD $supply SIGNOFF_TEMP [dict get $crossings $name temperature] SIGNOFF_CORNER $name \
        SIGNOFF_PROCESS [dict get $crossings $name sections mos] SIGNOFF_SEED $seed]

    # Run the bench from the project's root, keeping its lines in its log
    set script [file join $bench_folder $bench.tcl]
    set here [pwd]
    cd $root
    set started [clock milliseconds]
    set failed [catch {
        with_environment $settings {
            open |[list [info nameofexecutable] $script 2>@1] r
        }
    } channel]
    cd $here
    if {$failed} {
        return [dict create figures {} problems [list "$bench could not start, $channel"] seconds 0.0]
    }
    set log [open [file join $folder command.log] w]
    set text ""
    while {[gets $channel line] >= 0} {
        puts $log $line
        append text $line \n
        if {![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} {
            puts "    $line"
        }
    }
    close $log
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "'$message'"}]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Read the figures, and fail a bench that exited non-zero
    set result [figures $text $bench [expected $bench $rows]]
    if {$status ne "0"} {
        dict set result problems [linsert [dict get $result problems] 0 "$bench exited with status $status"]
    }
    dict set result seconds $seconds
    return $result
}

# Give the figures a bench must print, with those of its binding rows
proc ::crossings::expected {bench rows} {
    variable benches
    set names [dict get $benches $bench]
    foreach row $rows {
        if {[dict get $row bench] eq $bench && ![dict get $row stretch] && [dict get $row figure] ni $names} {
            lappend names [dict get $row figure]
        }
    }
    return $names
}

# Print a table of every figure at every crossing, with its rows
# A cell reads FAIL past a binding row and miss past a stretch row, and
# none where the bench printed no such figure.
proc ::crossings::table {names chosen rows results} {
    variable benches

    # List the figures of each bench, its own first, then any added
    set lines [list [concat {figure row limit} $names]]
    foreach bench $chosen {
        set figures [dict get $benches $bench]
        foreach row $rows {
            if {[dict get $row bench] eq $bench && [dict get $row figure] ni $figures} {
                lappend figures [dict get $row figure]
            }
        }
        set added {}
        foreach name $names {
            if {[dict exists $results $name $bench]} {
                foreach figure [dict keys [dict get $results $name $bench figures]] {
                    if {$figure ni $figures && $figure ni $added} {
                        lappend added $figure
                    }
                }
            }
        }

        # Give each figure a line for each of its rows, or one bare line
        foreach figure [concat $figures [lsort $added]] {
            set matching {}
            foreach row $rows {
                if {[dict get $row bench] eq $bench && [dict get $row figure] eq $figure} {
                    lappend matching $row
                }
            }
            if {[llength $matching] == 0} {
                set matching [list {}]
            }
            foreach row $matching {
                if {$row eq ""} {
                    set cells [list $bench.$figure - -]
                } else {
                    set cells [list $bench.$figure [dict get $row name] [limit_text $row]]
                }
                foreach name $names {
                    lappend cells [cell $row $bench $figure $name $results]
                }
                lappend lines $cells
            }
        }
    }

    # Align the columns
    set widths [lrepeat [llength [lindex $lines 0]] 0]
    foreach cells $lines {
        set index 0
        foreach cell $cells {
            lset widths $index [expr {max([string length $cell], [lindex $widths $index])}]
            incr index
        }
    }
    set text {}
    foreach cells $lines {
        set padded {}
        foreach cell $cells width $widths {
            lappend padded [format "%-*s" $width $cell]
        }
        lappend text [string trimright [join $padded "  "]]
    }
    return [join $text \n]
}

# Give one cell of the table
proc ::crossings::cell {row bench figure name results} {
    variable crossings
    if {![dict exists $results $name $bench figures $figure]} {
        return none
    }
    set value [dict get $results $name $bench figures $figure]
    if {$row eq "" || ![applies $row [dict get $crossings $name temperature]]} {
        return $value
    }
    switch -- [judge $row $value] {
        fail {
            return "$value FAIL"
        }
        miss {
            return "$value miss"
        }
    }
    return $value
}

# List each value past a row's limit and each bench that failed
proc ::crossings::failures {names chosen rows results} {
    variable crossings
    set lines {}
    set binding 0
    foreach name $names {
        foreach bench $chosen {
            if {![dict exists $results $name $bench]} {
                continue
            }
            foreach problem [dict get $results $name $bench problems] {
                lappend lines "crossings: $name, $problem"
            }
            foreach row $rows {
                set figure [dict get $row figure]
                if {[dict get $row bench] ne $bench || ![dict exists $results $name $bench figures $figure]
                        || ![applies $row [dict get $crossings $name temperature]]} {
                    continue
                }
                set value [dict get $results $name $bench figures $figure]
                set verdict [judge $row $value]
                if {$verdict eq "fail"} {
                    incr binding
                    lappend lines "crossings: $name, $bench.$figure = $value fails row [dict get $row name], [limit_text $row]"
                } elseif {$verdict eq "miss"} {
                    lappend lines "crossings: $name, $bench.$figure = $value misses stretch row [dict get $row name], [limit_text $row]"
                }
            }
        }
    }
    return [list $binding $lines]
}

# Count a noun
proc ::crossings::count {number noun} {
    if {$number == 0} {
        return "no $noun"
    }
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

# Run every bench at every crossing and print the table
proc ::crossings::main {arguments} {
    variable crossings
    variable benches
    variable bench_folder
    variable configuration
    variable root
    variable netlist
    set usage "crossings: usage: tclsh benches/crossings.tcl FOLDER ?--benches sp,lsig? ?--netlist FILE?"

    # Read the options
    if {[llength $arguments] % 2 != 1} {
        error $usage
    }
    set folder [file normalize [lindex $arguments 0]]
    set chosen [dict keys $benches]
    set block $netlist
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            --benches {
                set chosen [split $value ,]
            }
            --netlist {
                set block [file normalize $value]
            }
            default {
                error $usage
            }
        }
    }

    # Refuse an unknown or missing bench before any run
    if {[llength $chosen] == 0 || [llength [lsort -unique $chosen]] != [llength $chosen]} {
        error $usage
    }
    foreach bench $chosen {
        if {![dict exists $benches $bench]} {
            error "crossings: unknown bench '$bench', expected [join [dict keys $benches] { or }]"
        }
    }
    foreach bench $chosen {
        set path [file join $bench_folder $bench.tcl]
        if {![file isfile $path]} {
            set others {}
            foreach other $chosen {
                if {[file isfile [file join $bench_folder $other.tcl]]} {
                    lappend others $other
                }
            }
            set message "crossings: no bench $path, so the rows of $bench can't be judged"
            if {[llength $others] > 0} {
                append message ", and --benches [join $others ,] would leave them out"
            }
            error $message
        }
    }
    if {![file isfile $block]} {
        error "crossings: no netlist $block; run make netlist"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "crossings: PDK_ROOT is unset, so the kit's models can't be found"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set names [dict keys $crossings]
    check_sections $models $names

    # Read the rows of the specification and the project's own
    set rows [read_rows $configuration $root $chosen]
    puts "crossings: [llength $rows] rows of [join $chosen {, }] from [file tail $configuration] and its includes"
    foreach bench [dict keys $benches] {
        if {$bench ni $chosen} {
            puts "crossings: $bench is left out, so none of its rows is judged"
        }
    }

    # Run each bench at each crossing, one at a time
    set started [clock milliseconds]
    set results [dict create]
    foreach name $names {
        foreach bench $chosen {
            set run [file join $folder $name $bench]
            puts "crossings: $name, $bench at [dict get $crossings $name temperature] C in $run"
            set result [run_bench $bench $name $run $models $block $rows]
            dict set results $name $bench $result
            set problems [dict get $result problems]
            puts [format "crossings: %s, %s took %.1f s, %s, %s" $name $bench [dict get $result seconds] \
                [count [dict size [dict get $result figures]] figure] [count [llength $problems] problem]]
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Print the table, what failed and the verdict, and keep them in the folder
    lassign [failures $names $chosen $rows $results] binding lines
    set broken 0
    foreach name $names {
        foreach bench $chosen {
            if {[llength [dict get $results $name $bench problems]] > 0} {
                incr broken
            }
        }
    }
    set runs [expr {[llength $names] * [llength $chosen]}]
    if {$binding == 0 && $broken == 0} {
        lappend lines [format "crossings: PASS, %d runs of %s within every binding row, in %.0f s" \
            $runs [join $chosen {, }] $seconds]
    } else {
        lappend lines [format "crossings: FAIL, %d values past a binding row and %d of %d runs broken, in %.0f s" \
            $binding $broken $runs $seconds]
    }
    set text "[table $names $chosen $rows $results]\n\n[join $lines \n]"
    puts ""
    puts $text
    set handle [open [file join $folder table.txt] w]
    puts $handle $text
    close $handle
    return [expr {$binding == 0 && $broken == 0 ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    if {[catch {::crossings::main $argv} status]} {
        puts stderr $status
        exit [expr {[string match "crossings: usage:*" $status] ? 2 : 1}]
    }
    exit $status
}
