# Trim codes of the driver

namespace eval ::drive_compass::trim {
    namespace path ::drive_compass

    # TRIM pins of the block
    variable bits 4
}

# Check a trim code and return it as an integer
# signoff passes --at code=15 as 15.0, so a zero fraction is taken. A
# leading zero, a bare point, an exponent or a hex prefix is refused, since
# expr would read 015 as octal and 1e1 as a double.
proc ::drive_compass::trim::check {value source} {
    variable bits
    set largest [expr {(1 << $bits) - 1}]
    if {![regexp {^(0|[1-9][0-9]*)(\.0+)?$} $value -> whole] || $whole > $largest} {
        error "trim: the code '$value' from $source is not an integer from 0 to $largest"
    }
    return $whole
}

# Read the trim code of a size table
# The table runs in a child interpreter, so that its ::sizes namespace
# stays out of the caller's.
proc ::drive_compass::trim::sized {path} {
    if {![file isfile $path]} {
        error "trim: no size table $path"
    }
    set reader [interp create]
    try {
        if {[catch {$reader eval [list source $path]} message]} {
            error "trim: the size table $path does not load: $message"
        }
        if {![$reader eval {info exists ::sizes::trim_code}] || [$reader eval {array exists ::sizes::trim_code}]} {
            error "trim: the size table $path holds no ::sizes::trim_code"
        }
        set value [$reader eval {set ::sizes::trim_code}]
    } finally {
        interp delete $reader
    }
    return [check $value "the size table $path"]
}

# Take the trim code that a caller asks for and say where it came from
# SIGNOFF_CODE comes first when set and not empty, then --code N. The
# result is empty where neither is given. The arguments are checked before
# SIGNOFF_CODE is read, so a stray one fails under signoff as well.
proc ::drive_compass::trim::requested {arguments usage} {
    set given [expr {[llength $arguments] == 2 && [lindex $arguments 0] eq "--code"}]
    if {[llength $arguments] != 0 && !$given} {
        error $usage
    }

    # Take SIGNOFF_CODE
    if {[info exists ::env(SIGNOFF_CODE)] && $::env(SIGNOFF_CODE) ne ""} {
        return [list [check $::env(SIGNOFF_CODE) SIGNOFF_CODE] SIGNOFF_CODE]
    }

    # Take --code N
    if {$given} {
        return [list [check [lindex $arguments 1] --code] --code]
    }
    return {}
}

# Choose the trim code and say where it came from
# The code asked for comes first, then the size table's.
proc ::drive_compass::trim::choose {arguments sizes usage} {
    set requested [requested $arguments $usage]
    if {[llength $requested] > 0} {
        return $requested
    }
    return [list [sized $sizes] $sizes]
}

# Give the level of each TRIM pin at a code, TRIM0 the LSB first
# The supply may be any source value, such as the pwl of a supply ramp,
# since a pin that is on follows VCC. It is passed on as written, because
# expr would turn 3.30 into 3.3.
proc ::drive_compass::trim::levels {code supply} {
    variable bits
    set code [check $code "the caller"]
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend levels $supply
        } else {
            lappend levels 0
        }
    }
    return $levels
}

# Write the TRIM sources of a testbench at a code
# Each source drives the net PREFIX0 to PREFIX3 from the reference net.
proc ::drive_compass::trim::sources {code supply {prefix trim} {reference 0}} {
    set lines {}
    set bit 0
    foreach level [levels $code $supply] {
        lappend lines "Vtrim$bit $prefix$bit $reference $level"
        incr bit
    }
    return $lines
}
