# Print the pair's mixed-mode figures of a Touchstone file

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root compass]
package require drive_compass
namespace path ::drive_compass
source [file join $root benches pair_sp.tcl]

# Read the file
set data [multiport::read_touchstone [lindex $argv 0]]
set reference [dict get $data reference]

# Print Sdd11 and Sdd21 of every point
foreach row [dict get $data rows] {
    lassign $row frequency s
    set sdd [multiport::differential $s {{1 2} {3 4}}]
    puts [format "point %.9e %.9f %.9f" $frequency \
        [expr {20.0 * log10([complex::abs [multiport::entry $sdd 1 1]])}] \
        [expr {20.0 * log10([complex::abs [multiport::entry $sdd 2 1]])}]]
}

# Print the transadmittance at 2.4 GHz and the figures
set y [multiport::s_to_y [lindex [multiport::row_at [dict get $data rows] 2.4e9] 1] $reference]
foreach {name row column} {y31 3 1 y42 4 2} {
    set z [multiport::entry $y $row $column]
    puts [format "%s %.12e %.12e" $name [complex::re $z] [complex::im $z]]
}
dict for {name value} [pair_sp::figures [dict get $data rows] $reference] {
    puts "figure $name $value"
}
