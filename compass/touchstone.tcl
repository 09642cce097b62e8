# Touchstone readers

namespace eval ::drive_compass::touchstone {
    namespace path ::drive_compass
}

# Read the option line and the data lines of a Touchstone file
# Only the form that ngspice writes is read: Hz, S, real and imaginary
# parts, one reference resistance. Each data line comes back as its line
# number and its words, comments and blank lines left out.
proc ::drive_compass::touchstone::data_lines {path} {
    if {[catch {open $path} handle]} {
        error "touchstone: can't read $path"
    }
    set text [::read $handle]
    close $handle

    set option ""
    set lines {}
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
        lappend lines [list $number [regexp -all -inline {\S+} $line]]
    }
    if {[llength $lines] == 0} {
        error "touchstone: $path holds no data"
    }
    return [list [lindex $option 4] $lines]
}

# Refuse a word of a data line that is not a finite number
proc ::drive_compass::touchstone::check_finite {path number words} {
    foreach word $words {
        if {![ngspice::finite $word]} {
            error "touchstone: $path line $number has '$word', which is not a finite number"
        }
    }
}

# Read a two-port Touchstone file as rows of frequency and S matrix
proc ::drive_compass::touchstone::read {path} {
    lassign [data_lines $path] reference lines
    set rows {}
    foreach line $lines {
        lassign $line number words

        # Read one frequency of data
        if {[llength $words] != 9} {
            error "touchstone: $path line $number has [llength $words] numbers, and a two-port row has 9"
        }
        check_finite $path $number $words
        lassign $words frequency s11r s11i s21r s21i s12r s12i s22r s22i
        if {[llength $rows] > 0 && !($frequency > [lindex $rows end 0])} {
            error "touchstone: $path line $number does not rise in frequency"
        }
        lappend rows [list $frequency [matrix::make [complex::make $s11r $s11i] [complex::make $s12r $s12i] \
            [complex::make $s21r $s21i] [complex::make $s22r $s22i]]]
    }
    return [dict create reference $reference rows $rows]
}
