# ngspice runner for the benches

namespace eval ::bench {}

# Run a deck in its folder beside the kit's .spiceinit, with one thread
proc ::bench::run_ngspice {deck} {
    if {![file isfile $deck]} {
        error "ngspice: no deck $deck"
    }
    set folder [file dirname [file normalize $deck]]
    set name [file tail $deck]
    set log [file join $folder [file rootname $name].log]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1

    # Fail on a non-zero exit and on any error line of the log
    set failed [catch {exec sh -c "cd '$folder' && ngspice -b '$name' > '$log' 2>&1"}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed} {
        error "ngspice failed on $deck: [first_error $text], see $log"
    }
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        error "ngspice reported '[string trim $line]', see $log"
    }
    return $text
}

# Find the first error line of an ngspice log
proc ::bench::first_error {text} {
    set pattern {error|undefined|unknown|too many|too few|cannot|can't|could not|not found|no such|fatal|abort|singular|too small}
    set previous ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase $pattern $line]} {
            # Name the netlist line that ngspice gives on the line above
            if {[regexp {^Netlist line no\. (\d+):$} $previous -> number]} {
                return "netlist line $number: $line"
            }
            return $line
        }
        if {$line ne ""} {
            set previous $line
        }
    }
    return "no error line in the log"
}

# Read named values printed as "name = number" from a log
proc ::bench::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unparsed value in '[string trim $line]'"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value for $name"
        }
    }
    return $found
}
