# Trim calibration at 27 C

namespace eval ::drive_compass::calibrate {
    namespace path ::drive_compass

    # Target and window of the gain at 2.4 GHz
    variable target_db 16.0
    variable window_db {15.5 16.5}

    # Temperature of the trim at test
    variable temperature 27

    # Corners of the command, as the specification's table names them
    variable corners {
        tt {mos tt res typ cap typ hbt typ dio tt}
        slow {mos ss res wcs cap wcs hbt wcs dio ss}
        fast {mos ff res bcs cap bcs hbt bcs dio ff}
    }
}

# Give the codes from a code to the nearer rail
proc ::drive_compass::calibrate::margin {code} {
    set largest [expr {(1 << $::drive_compass::trim::bits) - 1}]
    set code [trim::check $code "the search"]
    return [expr {min($code, $largest - $code)}]
}

# Search the code whose gain lies nearest the target
# The command prefix takes a code and returns its gain in dB. The gain
# rises with the code, since a code raises only the tail current, so a
# bisection finds the least code at or above the target, and the search
# ends on the nearer of it and the code below. A tie takes the lower code,
# the lesser current.
proc ::drive_compass::calibrate::search {command} {
    variable target_db
    variable window_db
    set largest [expr {(1 << $::drive_compass::trim::bits) - 1}]
    set gains [dict create]
    set order {}

    # Bisect for the least code at or above the target
    set low 0
    set high $largest
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[gain_at $command $middle gains order] < $target_db} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }

    # Take the nearer of that code and the code below
    set code $low
    set gain [gain_at $command $code gains order]
    if {$code > 0} {
        set below [gain_at $command [expr {$code - 1}] gains order]
        if {abs($below - $target_db) <= abs($gain - $target_db)} {
            set code [expr {$code - 1}]
            set gain $below
        }
    }
    lassign $window_db lowest highest
    return [dict create code $code gain_db $gain margin [margin $code] \
        inside [expr {$gain >= $lowest && $gain <= $highest}] trials [lmap tried $order {list $tried [dict get $gains $tried]}]]
}

# Take the gain at a code, running the command once for each code
proc ::drive_compass::calibrate::gain_at {command code gains_name order_name} {
    upvar $gains_name gains $order_name order
    if {![dict exists $gains $code]} {
        set gain [{*}$command $code]
        if {![ngspice::finite $gain]} {
            error "calibrate: the gain at code $code is '$gain', not a finite number of dB"
        }
        dict set gains $code $gain
        lappend order $code
    }
    return [dict get $gains $code]
}

# Read the one gain line of a bench's printout
proc ::drive_compass::calibrate::gain_of_report {text source} {
    set found [regexp -all -inline -line {^gain_db = (.*)$} $text]
    if {[llength $found] == 0} {
        error "calibrate: $source holds no line 'gain_db = number'"
    }
    if {[llength $found] > 2} {
        error "calibrate: $source holds [expr {[llength $found] / 2}] gain_db lines, not one"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value] || ![ngspice::finite $value]} {
        error "calibrate: $source gives gain_db = '$value', which is not a number of dB"
    }
    return $value
}

# Write a copy of a model header at another temperature
# The copy keeps every corner section and the mismatch seed, so a sample
# keeps its draw.
proc ::drive_compass::calibrate::header_at {header temperature path} {
    if {[catch {open $header} handle]} {
        error "calibrate: can't read the model header $header"
    }
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^\s*\.temp\s}]
    if {[llength $found] != 1} {
        error "calibrate: the model header $header holds [llength $found] .temp lines, not one"
    }
    set lines [lreplace $lines [lindex $found 0] [lindex $found 0] ".temp $temperature"]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# Write the model header of a corner, and of a mismatch sample
proc ::drive_compass::calibrate::write_header {path corner sample temperature supply} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "calibrate: unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
    }
    if {$sample ne "" && (![string is integer -strict $sample] || $sample < 1)} {
        error "calibrate: the sample '$sample' is not a whole number from 1"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "calibrate: PDK_ROOT is unset, so the kit's models can't be found"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set title "$corner[expr {$sample eq "" ? "" : " sample $sample"}], written by drive-compass calibrate"
    set lines [list [header_text $title $models [dict get $corners $corner] [expr {$sample eq "" ? "" : "_mismatch"}] \
        [expr {$sample eq "" ? 1 : $sample}] $temperature $supply]]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Give the text of a model header from its sections
# The sections name mos, res, cap, hbt and dio, and the suffix picks the
# mismatch sections of all but dio.
proc ::drive_compass::calibrate::header_text {title models sections suffix seed temperature supply} {
    set lines [list "* $title"]
    foreach {library kind} {cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt} {
        lappend lines ".lib [file join $models $library] ${kind}_[dict get $sections $kind]$suffix"
    }
    lappend lines ".lib [file join $models cornerDIO.lib] dio_[dict get $sections dio]" \
        ".include [file join $models sg13g2_bondpad.lib]" \
        ".option seed=$seed" \
        ".temp $temperature" \
        ".param vdd=$supply"
    return [join $lines \n]
}

# Load the sp bench where it is not loaded yet
proc ::drive_compass::calibrate::load_bench {} {
    if {[llength [info procs ::sp::run]] == 1} {
        return
    }
    set bench [file join [file dirname $::drive_compass::home] benches sp.tcl]
    if {![file isfile $bench]} {
        error "calibrate: no sp bench $bench"
    }
    uplevel #0 [list source $bench]
}

# Run one trial of the sp bench and keep its printout in its folder
# The printout goes to a file and never to stdout, because signoff judges
# every "name = number" line that a bench prints.
proc ::drive_compass::calibrate::trial {header netlist folder supply code} {
    set run [file join $folder code_$code]
    set result [::sp::run $header $netlist $run $supply $code 0]
    set path [file join $run report.txt]
    set handle [open $path w]
    puts $handle [::sp::report $result [lsearch -all -inline -not $::sp::names nf_db]]
    close $handle
    set handle [open $path]
    set text [read $handle]
    close $handle
    set gain [gain_of_report $text $path]
    puts [format "calibrate: code %d gives %.4f dB at 27 C" $code $gain]
    return $gain
}

# Search the trim code at 27 C for a model header's corner or sample
proc ::drive_compass::calibrate::run {header netlist folder supply} {
    variable temperature
    load_bench
    set folder [file normalize $folder]
    set header_27 [header_at $header $temperature [file join $folder header_${temperature}C.spice]]
    puts "calibrate: searching the trim code at $temperature C in $folder"
    set result [search [list [namespace current]::trial $header_27 $netlist $folder $supply]]

    # Keep the trials in the run folder
    set handle [open [file join $folder search.txt] w]
    puts $handle "# code gain_db, in the order tried, written by drive-compass calibrate"
    foreach tried [dict get $result trials] {
        puts $handle [format "%d %.6f" {*}$tried]
    }
    close $handle
    return $result
}

# Print the outcome of a search as progress lines
proc ::drive_compass::calibrate::report {result {prefix calibrate}} {
    variable target_db
    variable window_db
    dict with result {}
    lassign $window_db lowest highest
    set lines [list [format "%s: chose code %d, %.4f dB at 27 C against %.1f dB, %d codes from the nearer rail" \
        $prefix $code $gain_db $target_db $margin]]
    if {!$inside} {
        lappend lines [format "%s: code %d lies outside the window of %.1f to %.1f dB, and no code lies nearer %.1f dB" \
            $prefix $code $lowest $highest $target_db]
    }
    if {$margin == 0} {
        lappend lines "$prefix: code $code is a rail code, so no trim is left on that side"
    }
    return [join $lines \n]
}

# Take the code that a bench is asked for, else search it at 27 C
# The search runs in calibration/ of the bench's run folder on signoff's
# header, and its code is held for the measurement at the header's own
# temperature, as a part is trimmed once at test.
proc ::drive_compass::calibrate::held {arguments usage prefix} {
    set requested [trim::requested $arguments $usage]
    if {[llength $requested] > 0} {
        return $requested
    }
    set folder [file join $::env(SIGNOFF_DIR) calibration]
    set result [run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $folder $::env(SIGNOFF_VDD)]
    puts [report $result $prefix]
    return [list [dict get $result code] "the calibration at 27 C"]
}
