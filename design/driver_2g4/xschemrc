# driver_2g4 xschem start-up

# Load the kit's set-up, then the size table that the schematics read
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

# Find the project's own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
