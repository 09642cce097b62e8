# Run the sp bench on a netlist at the size table's trim code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sp.tcl]

# Run the bench and print its lines as signoff would see them
lassign $argv header netlist folder
set code [::drive_compass::trim::sized [file join $root design driver_2g4 sizes.tcl]]
puts [sp::report [sp::run $header $netlist $folder 3.3 $code]]
