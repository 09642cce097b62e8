# Gain prediction of an element set

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

# Read the element set, the thermal mode and the frequencies
if {[llength $argv] < 3} {
    puts stderr "usage: predict.tcl ELEMENTS device|simulator|off HZ..."
    exit 2
}
set frequencies [lassign $argv path mode]
if {[catch {
    set text [::drive_compass::bias_point::read_text $path]
    puts [join [::drive_compass::extract::prediction_lines $text $mode $frequencies] \n]
} message]} {
    puts stderr "predict: $message"
    exit 1
}
