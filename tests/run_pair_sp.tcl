# Run the pair_sp bench on a netlist and print its figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pair_table.tcl]

# Run the bench, then read the sweep back for Sdd11 at each frequency
lassign $argv header netlist folder
pair_sp::run $header $netlist $folder 3.3
dict for {name value} [pair_table::column $folder] {
    puts "figure $name $value"
}
