# SPICE subcircuit hierarchy

namespace eval ::drive_compass::netlist {
    namespace path ::drive_compass

    # Nets that ngspice takes for ground in every subcircuit
    variable grounds {0 gnd}
}

# Read the subcircuits of a netlist
# Names come back in lower case, as ngspice reads them. A line that the
# walk could misread stops the parse: an element outside a subcircuit,
# which the including deck would take as its own, and an include, which
# could hide a subcircuit.
proc ::drive_compass::netlist::read {path} {
    if {[catch {open $path} handle]} {
        error "netlist: can't read $path"
    }
    set text [::read $handle]
    close $handle

    # Join continuation lines, keeping the number of the first
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {(;|\s\$).*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist: $path line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Collect subcircuits and global nets
    set subckts [dict create]
    set globals {}
    set current ""
    foreach entry $lines {
        lassign $entry number line
        set line [string tolower [regsub -all {\s*=\s*} $line =]]
        set words [regexp -all -inline {\S+} $line]
        set card [lindex $words 0]
        switch -glob -- $card {
            .subckt {
                if {$current ne ""} {
                    error "netlist: $path line $number opens a subcircuit inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "netlist: $path line $number names no subcircuit"
                }
                if {[dict exists $subckts $current]} {
                    error "netlist: $path line $number defines $current a second time"
                }
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                set ports [lsearch -all -inline -not -exact $ports params:]
                dict set subckts $current [dict create ports $ports instances {} line $number]
            }
            .ends {
                if {$current eq ""} {
                    error "netlist: $path line $number ends no subcircuit"
                }
                if {[llength $words] > 1 && [lindex $words 1] ne $current} {
                    error "netlist: $path line $number ends [lindex $words 1] inside $current"
                }
                set current ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            .include - .inc - .lib {
                error "netlist: $path line $number includes another file, which the parse does not follow"
            }
            .* {
            }
            x* {
                if {$current eq ""} {
                    error "netlist: $path line $number places [lindex $words 0] outside every subcircuit"
                }
                set fields [lsearch -all -inline -not [lrange $words 1 end] *=*]
                set fields [lsearch -all -inline -not -exact $fields params:]
                if {[llength $fields] < 2} {
                    error "netlist: $path line $number is an instance without nodes or a subcircuit: '$line'"
                }
                set instances [dict get $subckts $current instances]
                lappend instances [list [lindex $words 0] [lindex $fields end] [lrange $fields 0 end-1] $number]
                dict set subckts $current instances $instances
            }
            default {
                if {$current eq ""} {
                    error "netlist: $path line $number places [lindex $words 0] outside every subcircuit"
                }
            }
        }
    }
    if {$current ne ""} {
        error "netlist: $path opens subcircuit $current on line [dict get $subckts $current line] and never ends it"
    }
    return [dict create path $path subckts $subckts globals $globals]
}

# Name a net as ngspice does inside an instance of a subcircuit
# A port takes the net of the parent, ground and global nets keep their
# names, and any other net is the instance path, a dot and its name.
proc ::drive_compass::netlist::node {net ports prefix globals} {
    variable grounds
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    if {$net in $grounds} {
        return 0
    }
    if {$net in $globals} {
        return $net
    }
    return $prefix.$net
}

# List every instance of a device under a subcircuit
# The top subcircuit is placed as instance with its ports on the given
# nets. Each device comes back as its instance path and the ngspice names
# of its nodes. A subcircuit not defined in the netlist, such as a kit
# device, is a leaf.
proc ::drive_compass::netlist::devices {parsed top device terminals instance nets} {
    set subckts [dict get $parsed subckts]
    set top [string tolower $top]
    set device [string tolower $device]
    if {![dict exists $subckts $top]} {
        error "netlist: [dict get $parsed path] has no subcircuit $top"
    }
    set ports [dict get $subckts $top ports]
    if {[llength $ports] != [llength $nets]} {
        error "netlist: $top has [llength $ports] ports ([join $ports]) and the bench gives it [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port [string tolower $net]
    }
    set found [walk $parsed $top $map [string tolower $instance] $device $terminals {}]
    if {[llength $found] == 0} {
        error "netlist: [dict get $parsed path] holds no $device under $top"
    }
    return $found
}

# Walk one subcircuit for the devices under it
proc ::drive_compass::netlist::walk {parsed cell ports prefix device terminals stack} {
    set subckts [dict get $parsed subckts]
    set globals [dict get $parsed globals]
    if {$cell in $stack} {
        error "netlist: $cell holds itself through [join [concat $stack $cell] { -> }]"
    }
    if {[dict exists $subckts $device]} {
        error "netlist: [dict get $parsed path] defines $device itself, so its devices are not the kit's"
    }
    set found {}
    foreach entry [dict get $subckts $cell instances] {
        lassign $entry name child nodes number
        set path $prefix.$name
        set named [lmap net $nodes {node $net $ports $prefix $globals}]
        if {$child eq $device} {
            if {[llength $nodes] != $terminals} {
                error "netlist: [dict get $parsed path] line $number gives $device $name [llength $nodes] nodes, and it has $terminals"
            }
            lappend found [list $path $named]
        } elseif {[dict exists $subckts $child]} {
            set child_ports [dict get $subckts $child ports]
            if {[llength $child_ports] != [llength $nodes]} {
                error "netlist: [dict get $parsed path] line $number gives $child $name [llength $nodes] nodes, and it has [llength $child_ports] ports"
            }
            set map [dict create]
            foreach port $child_ports net $named {
                dict set map $port $net
            }
            lappend found {*}[walk $parsed $child $map $path $device $terminals [concat $stack $cell]]
        }
    }
    return $found
}

# Refuse a netlist whose block lacks the ports that a bench drives
proc ::drive_compass::netlist::check_block {path cell ports who} {
    set parsed [read $path]
    if {![dict exists $parsed subckts $cell]} {
        error "$who: $path has no subcircuit $cell"
    }
    set found [dict get $parsed subckts $cell ports]
    if {$found ne $ports} {
        error "$who: $cell in $path has the ports '$found', and the bench drives '$ports'"
    }
}
