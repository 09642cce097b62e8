# Model H-parameters for a test

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

# Refuse a usage the script can't serve
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tests/print_model.tcl ELEMENTS ce|cb FREQUENCY..."
    exit 2
}
set frequencies [lassign $argv elements configuration]

# Print the frequency and the parts of h11, h12, h21 and h22 a line
set point [::drive_compass::bias_point::read_file $elements $configuration]
foreach frequency $frequencies {
    set values [list $frequency]
    foreach entry [::drive_compass::hbt_model::h_parameters $configuration $point $frequency] {
        lappend values {*}[lmap part $entry {format %.17g $part}]
    }
    puts [join $values " "]
}
