# Touchstone two-port reader

namespace eval ::drive_compass::touchstone {
    namespace path ::drive_compass
}

# Read a two-port Touchstone file as rows of frequency and S matrix
# Only the form that ngspice's wrs2p writes is read: Hz, S, real and
# imaginary parts, one reference resistance.
proc ::drive_compass::touchstone::read {path} {
    if {[catch {open $path} handle]} {
        error "touchstone: can't read $path"
    }
    set text [::read $handle]
    close $handle

    set option ""
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {!.*$} $line {}]]
        if {$line eq ""} {
            continue
        }

        # Read the option line
        if {[string index $line 0] eq "#"} {
            if {$option ne ""} {
                error "touchstone: $path line $number is a second option line"
            }
            set option [string tolower [regexp -all -inline {\S+} [string range $line 1 end]]]
            if {[llength $option] != 5 || [lrange $option 0 3] ne {hz s ri r}
                    || ![string is double -strict [lindex $option 4]] || !([lindex $option 4] > 0.0)} {
                error "touchstone: $path line $number is '$line', and only '# Hz S RI R <ohm>' is read"
            }
            continue
        }
        if {$option eq ""} {
            error "touchstone: $path line $number comes before the option line"
        }

        # Read one frequency of data
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 9} {
            error "touchstone: $path line $number has [llength $words] numbers, and a two-port row has 9"
        }
        foreach word $words {
            if {![ngspice::finite $word]} {
                error "touchstone: $path line $number has '$word', which is not a finite number"
            }
        }
        lassign $words frequency s11r s11i s21r s21i s12r s12i s22r s22i
        if {[llength $rows] > 0 && !($frequency > [lindex $rows end 0])} {
            error "touchstone: $path line $number does not rise in frequency"
        }
        lappend rows [list $frequency [matrix::make [complex::make $s11r $s11i] [complex::make $s12r $s12i] \
            [complex::make $s21r $s21i] [complex::make $s22r $s22i]]]
    }
    if {[llength $rows] == 0} {
        error "touchstone: $path holds no data"
    }
    return [dict create reference [lindex $option 4] rows $rows]
}
