# Shared test helpers

# Read a text case without its final newline
proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return [string trimright $text \n]
}

# List the lines where two texts differ
proc line_differences {expected actual} {
    set expected_lines [split $expected \n]
    set actual_lines [split $actual \n]
    set differences {}
    set count [expr {max([llength $expected_lines], [llength $actual_lines])}]
    for {set index 0} {$index < $count} {incr index} {
        set want [lindex $expected_lines $index]
        set got [lindex $actual_lines $index]
        if {$index >= [llength $expected_lines] || $index >= [llength $actual_lines] || $want ne $got} {
            lappend differences "line [expr {$index + 1}]: expected '$want', got '$got'"
        }
    }
    return $differences
}

# Run a command and return its exit status and output
# exec alone fails on any stderr line, which would hide the exit status.
proc run_command {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "could not run '[join $args]': $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# Keep a copy of what passes through a channel
oo::class create ::recorder {
    variable text
    constructor {} {
        set text ""
    }
    method initialize {handle mode} {
        return {initialize finalize write}
    }
    method finalize {handle} {}
    method write {handle buffer} {
        append text $buffer
        return $buffer
    }
    method text {} {
        return $text
    }
}

# Run a script and return its code, its value and what it printed
proc capture_stdout {script} {
    set recorder [::recorder new]
    chan push stdout $recorder
    set code [catch {uplevel 1 $script} value]
    chan pop stdout
    set printed [$recorder text]
    $recorder destroy
    return [list $code $value $printed]
}

# Load the drive_compass package of this tree
proc load_compass {} {
    lappend ::auto_path [file join $::root compass]
    package require drive_compass
    namespace eval :: {namespace path ::drive_compass}
}

# Make a complex matrix from eight real numbers, by rows
proc complex_matrix {args} {
    set entries {}
    foreach {real imaginary} $args {
        lappend entries [complex::make $real $imaginary]
    }
    return $entries
}

# Take the largest relative difference of two complex matrices
proc matrix_error {expected actual} {
    set largest 0.0
    foreach want $expected got $actual {
        set size [expr {max([complex::abs $want], 1e-300)}]
        set largest [expr {max($largest, [complex::abs [complex::sub $got $want]] / $size)}]
    }
    return $largest
}

# Take the relative difference of two numbers
proc relative_error {expected actual} {
    return [expr {abs($actual - $expected) / abs($expected)}]
}

# Run a script that must fail and return its message
proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, the script returned '$message'"
    }
    return $message
}

# Write a model header like signoff's, at tt and 27 C
proc write_header {path writer} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open $path w]
    puts $handle "* tt, written by $writer"
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        puts $handle ".lib [file join $models $library] $section"
    }
    puts $handle ".option seed=1"
    puts $handle ".temp 27"
    close $handle
    return $path
}
