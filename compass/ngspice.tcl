# ngspice deck writer and runner

namespace eval ::drive_compass::ngspice {
    # Kit of every deck unless a caller names another
    variable default_kit ihp-sg13g2
}

# Find the kit's ngspice set-up file
proc ::drive_compass::ngspice::spiceinit {{kit ""}} {
    variable default_kit
    if {$kit eq ""} {
        set kit $default_kit
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ngspice: PDK_ROOT is unset, so the $kit kit can't be found"
    }
    set root $::env(PDK_ROOT)
    if {![file isdirectory [file join $root $kit]]} {
        error "ngspice: PDK_ROOT=$root holds no kit $kit"
    }
    set path [file join $root $kit libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        error "ngspice: the $kit kit under PDK_ROOT=$root has no ngspice set-up file $path"
    }
    return $path
}

# Write a deck into its run folder beside the kit's .spiceinit
proc ::drive_compass::ngspice::write_deck {folder name text {kit ""}} {
    set init [spiceinit $kit]
    file mkdir $folder
    set deck [file join [file normalize $folder] $name]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    file copy -force $init $folder
    return $deck
}

# Run a deck in its folder with one thread and return the log
proc ::drive_compass::ngspice::run {deck {kit ""}} {
    variable default_kit
    if {$kit eq ""} {
        set kit $default_kit
    }
    if {![file isfile $deck]} {
        error "ngspice: no deck $deck"
    }
    set folder [file dirname [file normalize $deck]]
    set name [file tail $deck]
    set log [file join $folder [file rootname $name].log]
    file copy -force [spiceinit $kit] $folder
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1

    # Fail on a non-zero exit and on any error line of the log
    # The title line that ngspice echoes is left out, since a title may
    # hold the word.
    set failed [catch {exec sh -c "cd '$folder' && ngspice -b '$name' > '$log' 2>&1"}]
    if {![file isfile $log]} {
        error "ngspice: no log of $deck, so ngspice did not start"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed} {
        error "ngspice failed on $deck: [first_error $text], see $log"
    }
    foreach line [split $text \n] {
        if {[regexp {[Ee]rror} $line] && ![string match "Circuit: *" $line]} {
            error "ngspice reported '[string trim $line]', see $log"
        }
    }
    return $text
}

# Find the first error line of an ngspice log
proc ::drive_compass::ngspice::first_error {text} {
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

# Tell a finite number from nan, inf and words
# Tcl takes nan and inf for doubles, and nan compares false with anything.
proc ::drive_compass::ngspice::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1.7976931348623157e308}]
}

# Read the rows of a table that wrdata wrote
# Each row must hold width finite numbers, and row names what a row is in
# messages. With header set, a first line that starts with a word that is
# no number is a line of names and is skipped. The result is a list of
# line numbers and rows.
proc ::drive_compass::ngspice::read_table {path width who row {header 0}} {
    if {[catch {open $path} handle]} {
        error "$who: can't read $path"
    }
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }

        # Skip a line of names
        if {$header && $number == 1 && ![string is double -strict [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != $width} {
            error "$who: $path line $number has [llength $words] numbers, and $row has $width"
        }
        foreach word $words {
            if {![finite $word]} {
                error "$who: $path line $number has '$word', which is not a finite number"
            }
        }
        lappend rows $number $words
    }
    return $rows
}

# Read named values printed as "name = number" from a log
# ngspice puts the plot's name before a vector of an older plot, as in
# op6.ic, so that prefix is dropped.
proc ::drive_compass::ngspice::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:[a-z]+\d*\.)?([\w@\[\].:()#]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unparsed value in '[string trim $line]'"
        }
        if {![finite $value]} {
            error "a value that is not finite in '[string trim $line]'"
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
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

# Read the columns of a table printed by ngspice's print command
# ngspice repeats the header on every page, and splits a wide print into
# column groups that each repeat every row, so the rows of all pages and
# groups are joined by their index. A column given twice at one index
# must agree, which the sweep column of each group does.
proc ::drive_compass::ngspice::table {text names} {
    set columns {}
    set rows [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }

        # Take the columns from a header line
        if {[lindex $words 0] eq "Index"} {
            set columns [lrange $words 1 end]
            continue
        }
        if {$columns eq "" || ![string is integer -strict [lindex $words 0]]} {
            continue
        }

        # Read one row of the current page
        if {[llength $words] != [llength $columns] + 1} {
            error "unparsed table row '[string trim $line]'"
        }
        set index [lindex $words 0]
        foreach column $columns value [lrange $words 1 end] {
            if {![string is double -strict $value]} {
                error "unparsed value '$value' in table row '[string trim $line]'"
            }
            if {![finite $value]} {
                error "a value that is not finite, '$value', in table row '[string trim $line]'"
            }
            if {[dict exists $rows $index $column] && [dict get $rows $index $column] != $value} {
                error "the table gives $column two values at index $index"
            }
            dict set rows $index $column $value
        }
    }
    if {[dict size $rows] == 0} {
        error "no table in the log"
    }

    # Return each named column in index order
    set result [dict create]
    foreach name $names {
        set values {}
        foreach index [lsort -integer [dict keys $rows]] {
            set row [dict get $rows $index]
            if {![dict exists $row $name]} {
                error "the table has no column $name"
            }
            lappend values [dict get $row $name]
        }
        dict set result $name $values
    }
    return $result
}
