# Multiport networks and the mixed-mode reduction

namespace eval ::drive_compass::multiport {
    namespace path ::drive_compass
}

# Count the ports of a square matrix given as a list of rows
proc ::drive_compass::multiport::size {m} {
    set count [llength $m]
    if {$count == 0} {
        error "multiport: the matrix is empty"
    }
    foreach row $m {
        if {[llength $row] != $count} {
            error "multiport: the matrix has a row of [llength $row] entries and $count rows"
        }
        foreach z $row {
            if {![complex::is_finite $z]} {
                error "multiport: the matrix has an entry '$z' that is not a finite complex number"
            }
        }
    }
    return $count
}

# Take one entry, rows and columns counted from 1
proc ::drive_compass::multiport::entry {m row column} {
    return [lindex $m [expr {$row - 1}] [expr {$column - 1}]]
}

# Make the identity
proc ::drive_compass::multiport::identity {count} {
    set m {}
    for {set row 0} {$row < $count} {incr row} {
        set entries {}
        for {set column 0} {$column < $count} {incr column} {
            lappend entries [complex::make [expr {$row == $column ? 1.0 : 0.0}]]
        }
        lappend m $entries
    }
    return $m
}

# Add, subtract and scale entry by entry
proc ::drive_compass::multiport::add {m n} {
    return [lmap a $m b $n {lmap x $a y $b {complex::add $x $y}}]
}

proc ::drive_compass::multiport::sub {m n} {
    return [lmap a $m b $n {lmap x $a y $b {complex::sub $x $y}}]
}

proc ::drive_compass::multiport::scale {m factor} {
    return [lmap a $m {lmap x $a {complex::scale $x $factor}}]
}

# Multiply two matrices
proc ::drive_compass::multiport::mul {m n} {
    set count [llength $m]
    set result {}
    for {set row 0} {$row < $count} {incr row} {
        set entries {}
        for {set column 0} {$column < $count} {incr column} {
            set sum [complex::make 0.0]
            for {set inner 0} {$inner < $count} {incr inner} {
                set sum [complex::add $sum [complex::mul [lindex $m $row $inner] [lindex $n $inner $column]]]
            }
            lappend entries $sum
        }
        lappend result $entries
    }
    return $result
}

# Invert by Gauss-Jordan elimination with partial pivoting
# A pivot below 1e-12 of the matrix's largest entry counts as zero, since
# the inverse would then hold rounding noise.
proc ::drive_compass::multiport::inverse {m {name matrix}} {
    set count [size $m]
    set work [lmap row $m {list {*}$row}]
    set result [identity $count]
    set largest 0.0
    foreach row $m {
        foreach z $row {
            set largest [expr {max($largest, [complex::abs $z])}]
        }
    }
    if {$largest == 0.0} {
        error "multiport: the $name is zero, so it has no inverse"
    }

    for {set column 0} {$column < $count} {incr column} {
        # Pick the largest pivot
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {[complex::abs [lindex $work $row $column]] > [complex::abs [lindex $work $pivot $column]]} {
                set pivot $row
            }
        }
        if {[complex::abs [lindex $work $pivot $column]] <= 1e-12 * $largest} {
            error "multiport: the $name is singular"
        }
        if {$pivot != $column} {
            foreach name_of {work result} {
                set rows [set $name_of]
                set swap [lindex $rows $pivot]
                lset rows $pivot [lindex $rows $column]
                lset rows $column $swap
                set $name_of $rows
            }
        }

        # Normalise the pivot row
        set reciprocal [complex::inverse [lindex $work $column $column]]
        lset work $column [lmap z [lindex $work $column] {complex::mul $z $reciprocal}]
        lset result $column [lmap z [lindex $result $column] {complex::mul $z $reciprocal}]

        # Clear the column in every other row
        for {set row 0} {$row < $count} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $work $row $column]
            lset work $row [lmap z [lindex $work $row] p [lindex $work $column] {complex::sub $z [complex::mul $factor $p]}]
            lset result $row [lmap z [lindex $result $row] p [lindex $result $column] {complex::sub $z [complex::mul $factor $p]}]
        }
    }
    return $result
}

# Convert S at a real reference impedance to Y
proc ::drive_compass::multiport::s_to_y {s z0} {
    set count [size $s]
    set identity [identity $count]
    if {[catch {inverse [add $identity $s] "matrix I + S"} inverse]} {
        error "multiport: the network has no Y-parameters at $z0 ohm ($inverse)"
    }
    return [scale [mul [sub $identity $s] $inverse] [expr {1.0 / $z0}]]
}

# Convert Y to S at a real reference impedance
proc ::drive_compass::multiport::y_to_s {y z0} {
    set count [size $y]
    set identity [identity $count]
    set normal [scale $y $z0]
    if {[catch {inverse [add $identity $normal] "matrix I + z0 Y"} inverse]} {
        error "multiport: the network has no S-parameters at $z0 ohm ($inverse)"
    }
    return [mul [sub $identity $normal] $inverse]
}

# Check port pairs against the ports of a network
proc ::drive_compass::multiport::check_pairs {count pairs} {
    foreach pair $pairs {
        foreach port $pair {
            if {![string is integer -strict $port] || $port < 1 || $port > $count} {
                error "multiport: port '$port' of pair {$pair} is not one of the $count ports"
            }
        }
        if {[llength $pair] != 2 || [lindex $pair 0] == [lindex $pair 1]} {
            error "multiport: '{$pair}' is not a pair of two ports"
        }
    }
}

# Reduce single-ended S to the mixed-mode S of port pairs in one mode
# Each pair is {plus minus}. A sign of -1 gives the differential mode, and
# +1 the common mode, as sum = S_pp + S_mm + sign (S_pm + S_mp).
proc ::drive_compass::multiport::mode {s pairs sign} {
    check_pairs [size $s] $pairs
    set result {}
    foreach row_pair $pairs {
        lassign $row_pair plus_row minus_row
        set entries {}
        foreach column_pair $pairs {
            lassign $column_pair plus_column minus_column
            set cross [complex::add [entry $s $plus_row $minus_column] [entry $s $minus_row $plus_column]]
            set sum [complex::add [entry $s $plus_row $plus_column] [entry $s $minus_row $minus_column] \
                [complex::scale $cross $sign]]
            lappend entries [complex::scale $sum 0.5]
        }
        lappend result $entries
    }
    return $result
}

# Reduce single-ended S to the differential-mode S of port pairs
# The differential reference is twice the single-ended one, so
# Sdd_ij = (S_pp - S_pm - S_mp + S_mm) / 2.
proc ::drive_compass::multiport::differential {s pairs} {
    return [mode $s $pairs -1.0]
}

# Reduce single-ended S to the common-mode S of port pairs
# The common-mode reference is half the single-ended one, so
# Scc_ij = (S_pp + S_pm + S_mp + S_mm) / 2.
proc ::drive_compass::multiport::common {s pairs} {
    return [mode $s $pairs 1.0]
}

# Name the S vectors of an ngspice .sp run, row by row
proc ::drive_compass::multiport::sweep_vectors {count} {
    set vectors {}
    for {set row 1} {$row <= $count} {incr row} {
        for {set column 1} {$column <= $count} {incr column} {
            lappend vectors S_${row}_$column
        }
    }
    return $vectors
}

# Read the S matrices that ngspice's wrdata wrote
# With wr_singlescale each line holds the frequency once, then the real and
# imaginary parts of S_1_1, S_1_2 ... in the order of sweep_vectors.
proc ::drive_compass::multiport::read_sweep {path count} {
    if {![file isfile $path]} {
        error "multiport: can't read the sweep $path"
    }
    set width [expr {1 + 2 * $count * $count}]
    set rows {}
    foreach {number words} [ngspice::read_table $path $width multiport "a row of [expr {$count * $count}] S-parameters" 1] {
        set s {}
        for {set row 0} {$row < $count} {incr row} {
            set entries {}
            for {set column 0} {$column < $count} {incr column} {
                set index [expr {1 + 2 * ($count * $row + $column)}]
                lappend entries [complex::make [lindex $words $index] [lindex $words [expr {$index + 1}]]]
            }
            lappend s $entries
        }
        if {[llength $rows] > 0 && !([lindex $words 0] > [lindex $rows end 0])} {
            error "multiport: $path line $number does not rise in frequency"
        }
        lappend rows [list [lindex $words 0] $s]
    }
    if {[llength $rows] == 0} {
        error "multiport: $path holds no sweep"
    }
    return $rows
}

# Find the row of a sweep at a frequency
proc ::drive_compass::multiport::row_at {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) <= 1e-6 * $frequency} {
            return $row
        }
    }
    error "multiport: the sweep has no point at [format %.4g [expr {$frequency / 1e9}]] GHz"
}

# Read a Touchstone file of three or more ports
# Only Hz, S, real and imaginary parts and one reference resistance are
# read. The port count comes from the name, as in pair.s4p. Each matrix row
# starts a line and holds at most four entries to a line, as Touchstone 1.1
# writes it.
proc ::drive_compass::multiport::read_touchstone {path} {
    if {![regexp -nocase {\.s(\d+)p$} $path -> count] || $count < 3} {
        error "touchstone: $path is not named .sNp with N of 3 or more"
    }
    lassign [touchstone::data_lines $path] reference lines

    # List the line lengths of one frequency
    # A matrix row starts a line and runs on over lines of four entries.
    set lengths {}
    for {set row 0} {$row < $count} {incr row} {
        for {set left $count} {$left > 0} {incr left -4} {
            lappend lengths [expr {2 * min($left, 4)}]
        }
    }
    lset lengths 0 [expr {[lindex $lengths 0] + 1}]

    # Check each line's count and numbers
    set numbers {}
    set starts {}
    set position 0
    set per_frequency [expr {1 + 2 * $count * $count}]
    foreach line $lines {
        lassign $line number words
        set expected [lindex $lengths $position]
        if {[llength $words] != $expected} {
            error "touchstone: $path line $number has [llength $words] numbers where a $count-port file has $expected"
        }
        touchstone::check_finite $path $number $words
        if {$position == 0} {
            lappend starts $number
        }
        set position [expr {($position + 1) % [llength $lengths]}]
        lappend numbers {*}$words
    }
    if {[llength $numbers] % $per_frequency != 0} {
        error "touchstone: $path ends inside the frequency that starts on line [lindex $starts end]"
    }

    # Build one S matrix for each frequency
    set rows {}
    for {set index 0} {$index < [llength $numbers]} {incr index $per_frequency} {
        set frequency [lindex $numbers $index]
        if {[llength $rows] > 0 && !($frequency > [lindex $rows end 0])} {
            error "touchstone: $path line [lindex $starts [llength $rows]] does not rise in frequency"
        }
        set s {}
        set next [expr {$index + 1}]
        for {set row 0} {$row < $count} {incr row} {
            set entries {}
            for {set column 0} {$column < $count} {incr column} {
                lappend entries [complex::make [lindex $numbers $next] [lindex $numbers [expr {$next + 1}]]]
                incr next 2
            }
            lappend s $entries
        }
        lappend rows [list $frequency $s]
    }
    return [dict create reference $reference ports $count rows $rows]
}

# Write a Touchstone file of three or more ports
proc ::drive_compass::multiport::write_touchstone {path reference rows {comment ""}} {
    set count [size [lindex $rows 0 1]]
    if {![regexp -nocase {\.s(\d+)p$} $path -> named] || $named != $count} {
        error "touchstone: $path is not named .s${count}p for a $count-port network"
    }
    set lines {}
    foreach line [split $comment \n] {
        lappend lines "! $line"
    }
    lappend lines "# Hz S RI R $reference"
    foreach row $rows {
        lassign $row frequency s
        size $s
        for {set index 0} {$index < $count} {incr index} {
            set words {}
            if {$index == 0} {
                lappend words [format %.9e $frequency]
            }
            set entries [lindex $s $index]
            for {set column 0} {$column < $count} {incr column} {
                set z [lindex $entries $column]
                lappend words [format %.9e [complex::re $z]] [format %.9e [complex::im $z]]
                if {$column % 4 == 3 && $column < $count - 1} {
                    lappend lines [join $words]
                    set words {}
                }
            }
            lappend lines [join $words]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
