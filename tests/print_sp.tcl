# Print the common-mode S of a four-port Touchstone file

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root compass]
package require drive_compass
namespace path ::drive_compass

# Read the file
set data [multiport::read_touchstone [lindex $argv 0]]

# Print Scc of every point, real and imaginary parts by rows
foreach row [dict get $data rows] {
    lassign $row frequency s
    set words [list point [format %.9e $frequency]]
    foreach z [join [multiport::common $s {{1 2} {3 4}}]] {
        lappend words [format %.12e [complex::re $z]] [format %.12e [complex::im $z]]
    }
    puts [join $words]
}
