# ngspice runner for the benches

namespace eval ::bench {}

# Run a deck in its folder beside the kit's .spiceinit, with one thread
proc ::bench::run_ngspice {deck} {
    set folder [file dirname [file normalize $deck]]
    set name [file tail $deck]
    set log [file join $folder [file rootname $name].log]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1

    # Fail on a non-zero exit and on any error line of the log
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$name' > '$log' 2>&1"} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        error "ngspice reported '$line', see $log"
    }
    return $text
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
