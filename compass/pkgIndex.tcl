# drive_compass package index

package ifneeded drive_compass 0.1 [list source [file join $dir drive_compass.tcl]]
