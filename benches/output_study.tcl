# Output stage study of driver_2g4

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] compass]
package require drive_compass

namespace eval ::output_study {
    namespace path ::drive_compass
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable netlist [file join $root build netlist driver_2g4.spice]
    variable supply 3.3

    # Conditions of the table, each at a trim code
    # Code 8 is the code of the class-A figures of the design review. The
    # resistor crossing at code 15 is where the class-A block drew the
    # most current, 21.90 mA.
    variable conditions {
        slow_0C {corner slow temperature 0 code 8}
        slow_85C {corner slow temperature 85 code 8}
        tt_27C {corner tt temperature 27 code 8}
        fast_0C {corner fast temperature 0 code 8}
        fast_85C {corner fast temperature 85 code 8}
        crossing_85C {sections {mos ff res bcs cap typ hbt wcs dio ff} temperature 85 code 15}
    }

    # Instances of the pull-down, left out of a class-A stage
    variable pulldown_instances {XMPDP XMPDN XCPDP XCPDN XRPDP XRPDN XMPDB XMP8 XMP9}

    # Width of one sink unit
    variable unit_w 16e-6

    # Stages of the table
    # Class A is the block before the pull-down, with its RE and RL. A
    # pull-down stage keeps the drawn sizes but for a device width, its
    # fingers and the replica's width, which hold the mirror ratio of 5.56.
    variable class_a_edits {XRE {l 1.685e-6} XRLP {l 2.66e-6} XRLN {l 2.66e-6}}
    variable stages {
        class_a {pulldown 0 sink_units 41}
        class_a_large {pulldown 0 sink_units 50}
        pulldown_150 {pulldown 1 width 150e-6 fingers 15 replica 27e-6}
        pulldown_200 {pulldown 1}
        pulldown_250 {pulldown 1 width 250e-6 fingers 25 replica 45e-6}
    }

    # Figures of the table, from the sp and lsig benches and the .op
    variable columns {
        op1db_dbm lsig %.2f
        psat_dbm lsig %.2f
        gain_db sp %.2f
        s11_max_db sp %.2f
        nf_db sp %.2f
        zout_real_min_ohm sp %.1f
        k_min sp %.3f
        cm_mu_min sp %.3f
        idd_ma sp %.2f
        idd_p1db_ma lsig %.2f
        vce_max_v sp %.3f
        sink_ma op %.3f
        pulldown_ma op %.3f
        common_ns op %.2f
        hand_common_ns op %.2f
        differential_ns op %.2f
    }

    # Steps past the lsig bench's last, in dBm of available input power
    # The bench stops at -7 dBm, where the class-A output still rises by
    # 0.1 dB a step, short of its saturation.
    variable extra_powers_dbm {-5 -3 -1 1 3}

    # Class-A saturated output against the hand figure from the sink current
    # Only the stage as drawn is held, as finding R29 asks. The 50-unit
    # sinks read 0.8 to 1.4 dB under the figure, which takes the sink alone
    # as the limit of the swing.
    variable hand_stage class_a
    variable hand_db 0.5

    # Conditions whose hand check is a listed miss, with the reason
    # A listed miss that comes within the tolerance fails the study, so
    # that it leaves this list.
    variable hand_misses {
        fast_0C {the hand figure takes the sink alone as the limit of the swing, and at fast, 0 C the bench reads 0.69 dB under it; the pair's own limit there was not worked out}
    }
}

# Replace or add one parameter of an instance line
proc ::output_study::set_parameter {line name value} {
    if {[regsub "\\m$name=\\S+" $line "$name=$value" line] == 0} {
        append line " $name=$value"
    }
    return $line
}

# Write the netlist of a stage from the block's netlist
# Each named instance must stand on exactly one line of the block, so a
# renamed instance stops the study instead of leaving a size unchanged.
proc ::output_study::variant {text stage} {
    variable pulldown_instances
    variable unit_w
    variable class_a_edits
    set edits [dict create]
    if {[dict exists $stage sink_units]} {
        set units [dict get $stage sink_units]
        foreach name {XMFP XMFN} {
            dict set edits $name [list w [format %.6g [expr {$unit_w * $units}]] ng $units]
        }
    }
    set dropped {}
    if {![dict get $stage pulldown]} {
        set dropped $pulldown_instances
        set edits [dict merge $edits $class_a_edits]
    } elseif {[dict exists $stage width]} {
        foreach name {XMPDP XMPDN} {
            dict set edits $name [list w [dict get $stage width] ng [dict get $stage fingers]]
        }
        dict set edits XMPDB [list w [dict get $stage replica]]
    }

    # Edit and drop the named instances
    set found [dict create]
    set lines {}
    foreach line [split $text \n] {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        if {$name in $dropped || [dict exists $edits $name]} {
            dict incr found $name
        }
        if {$name in $dropped} {
            continue
        }
        if {[dict exists $edits $name]} {
            foreach {parameter value} [dict get $edits $name] {
                set line [set_parameter $line $parameter $value]
            }
        }
        lappend lines $line
    }
    foreach name [concat $dropped [dict keys $edits]] {
        set count [expr {[dict exists $found $name] ? [dict get $found $name] : 0}]
        if {$count != 1} {
            error "output_study: the block's netlist holds $count lines of $name, not one"
        }
    }
    return [join $lines \n]
}

# Write the deck of the sink's operating point and the gates' time constants
# A pull-down stage also gets a current of 1 A AC into each gate, in
# phase for the common mode and in opposition for the differential mode.
# Each time constant is 1 / (2 pi f) where the gate's impedance turns
# through -45 degrees.
proc ::output_study::op_deck {header netlist pulldown code} {
    variable supply
    set lines [list "driver_2g4 follower sink" ".include [file normalize $header]" ".include [file normalize $netlist]" \
        "Vcc vcc 0 $supply" {*}[trim::sources $code $supply] \
        "X1 vcc 0 inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4" "Rload outp outn 100"]
    if {$pulldown} {
        lappend lines "Igatep 0 x1.pd_gate_p dc 0 ac 1" "Igaten 0 x1.pd_gate_n dc 0 ac 1"
    }
    lappend lines ".control" "set num_threads=1" "option numdgt=9" "op" \
        "let sink = @n.x1.xmfp.nsg13_hv_nmos\[ids\]" "print sink"
    if {$pulldown} {
        lappend lines "let pulldown = @n.x1.xmpdp.nsg13_hv_nmos\[ids\]" "print pulldown" \
            "let replica_gm = @n.x1.xmpdb.nsg13_hv_nmos\[gm\]" "print replica_gm" \
            "let gate_farad = @n.x1.xmpdp.nsg13_hv_nmos\[cgg\]" "print gate_farad" \
            "let coupling_farad = @c.x1.xcpdp.c1\[capacitance\]" "print coupling_farad"
        foreach {mode magnitude} {common 1 differential -1} {
            lappend lines "alter igaten acmag = $magnitude" "ac dec 100 1e6 10e9" \
                "meas ac ${mode}_hz when vp(x1.pd_gate_p)=-0.785398163" \
                "let ${mode}_ns = 1e9 / (2 * pi * ${mode}_hz)" "print ${mode}_ns"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Give the coupling's common-mode time constant by hand
# Each gate sees its bias resistor in series with the replica, which the
# two gates share, so twice 1 / gm, and the coupling cmim beside the
# gate's own capacitance. The resistor is the kit's rppd at 260 ohm a
# square with 35 ohm um at each head.
proc ::output_study::hand_common_ns {bias_w bias_l replica_gm gate_farad coupling_farad} {
    set resistor [expr {260.0 * $bias_l / ($bias_w + 0.006e-6) + 2.0 * 35e-6 / $bias_w}]
    return [expr {1e9 * ($resistor + 2.0 / $replica_gm) * ($gate_farad + $coupling_farad)}]
}

# Give the width and length of a stage's bias resistor in m
proc ::output_study::bias_resistor {text stage} {
    set line [lsearch -inline -regexp [split [variant $text $stage] \n] {^XRPDP\s}]
    if {![regexp {\mw=(\S+)} $line -> width] || ![regexp {\ml=(\S+)} $line -> length]} {
        error "output_study: the line of XRPDP gives no w and l: '$line'"
    }
    return [list [expr {$width}] [expr {$length}]]
}

# Write the model header of a condition, a corner or a crossing of sections
proc ::output_study::write_header {path condition} {
    variable supply
    if {[dict exists $condition corner]} {
        return [calibrate::write_header $path [dict get $condition corner] "" [dict get $condition temperature] $supply]
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open $path w]
    puts $handle [calibrate::header_text "crossing, written by benches/output_study.tcl" $models \
        [dict get $condition sections] "" 1 [dict get $condition temperature] $supply]
    close $handle
    return $path
}

# Run one stage at one condition in its folder and write its figures
proc ::output_study::run_one {stage_name condition_name folder} {
    variable stages
    variable conditions
    variable netlist
    variable supply
    if {![file isfile $netlist]} {
        error "output_study: no netlist $netlist; run make netlist"
    }
    set stage [dict get $stages $stage_name]
    set condition [dict get $conditions $condition_name]
    file delete -force $folder
    file mkdir $folder

    # Write the stage's netlist and the condition's header
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set path [file join $folder driver_2g4.spice]
    set handle [open $path w]
    puts $handle [variant $text $stage]
    close $handle
    set code [dict get $condition code]
    set header [write_header [file join $folder header.spice] $condition]

    # Run the sink's .op, the sp bench and the lsig bench
    set pulldown [dict get $stage pulldown]
    set names [expr {$pulldown ? {sink pulldown replica_gm gate_farad coupling_farad common_ns differential_ns} : {sink}}]
    set values [ngspice::values [ngspice::run [ngspice::write_deck [file join $folder op] sink.sp \
        [op_deck $header $path $pulldown $code]]] $names]
    set figures [dict create sink_ma [expr {[dict get $values sink] * 1e3}]]
    if {$pulldown} {
        dict set figures pulldown_ma [expr {[dict get $values pulldown] * 1e3}]
        dict set figures common_ns [dict get $values common_ns]
        dict set figures differential_ns [dict get $values differential_ns]
        set bias [bias_resistor $text $stage]
        dict set figures hand_common_ns [hand_common_ns {*}$bias [dict get $values replica_gm] \
            [dict get $values gate_farad] [dict get $values coupling_farad]]
    }
    calibrate::load_bench
    set figures [dict merge $figures [::sp::run $header $path [file join $folder sp] $supply $code]]
    uplevel #0 [list source [file join [file dirname $::output_study::script] lsig.tcl]]
    set ::lsig::powers_dbm [concat $::lsig::powers_dbm $::output_study::extra_powers_dbm]
    set figures [dict merge $figures [::lsig::run $header $path [file join $folder lsig] $supply $code]]
    set handle [open [file join $folder figures.txt] w]
    foreach {name bench format} $::output_study::columns {
        if {[dict exists $figures $name]} {
            puts $handle "$name [dict get $figures $name]"
        }
    }
    close $handle
}

# Read the figures that one run wrote
proc ::output_study::read_figures {folder} {
    set path [file join $folder figures.txt]
    if {![file isfile $path]} {
        error "output_study: $folder holds no figures.txt"
    }
    set handle [open $path]
    set figures [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![ngspice::finite [lindex $line 1]]} {
            error "output_study: $path holds an unparsed line '$line'"
        }
        dict set figures {*}$line
    }
    close $handle
    return $figures
}

# Give the saturated output of a class-A stage by hand
# A follower that cuts off leaves its sink pulling the whole sink current
# through the 100 ohm load, a square wave of I R peak whose fundamental
# is 4 I R / pi.
proc ::output_study::hand_psat_dbm {sink_ma} {
    set peak [expr {4.0 * $sink_ma * 1e-3 * 100.0 / acos(-1.0)}]
    return [expr {10.0 * log10($peak ** 2 / 200.0 / 1e-3)}]
}

# Run every stage at every condition, a few runs at a time
proc ::output_study::run_all {folder jobs} {
    variable stages
    variable conditions
    variable script
    set queue {}
    foreach stage [dict keys $stages] {
        foreach condition [dict keys $conditions] {
            lappend queue [list $stage $condition]
        }
    }
    set ::output_study::running 0
    set failed {}
    while {[llength $queue] > 0 || $::output_study::running > 0} {

        # Start runs up to the count of jobs
        while {[llength $queue] > 0 && $::output_study::running < $jobs} {
            lassign [lindex $queue 0] stage condition
            set queue [lrange $queue 1 end]
            set run [file join $folder $stage $condition]
            file mkdir [file dirname $run]
            set channel [open |[list [info nameofexecutable] $script --one $stage $condition $run 2>@1] r]
            fconfigure $channel -blocking 0 -buffering line
            set log [open [file join [file dirname $run] $condition.log] w]
            fileevent $channel readable [list ::output_study::relay $channel $log "$stage $condition"]
            incr ::output_study::running
            puts "output_study: started $stage at $condition"
        }
        vwait ::output_study::running
    }
    return [llength $::output_study::failures]
}

# Pass a run's lines on, and count the run out when it ends
proc ::output_study::relay {channel log label} {
    if {[gets $channel line] >= 0} {
        puts $log $line
        if {[string match "lsig: steps ran*" $line] || [string match "*rror*" $line]} {
            puts "output_study: $label, $line"
        }
        return
    }
    if {![eof $channel]} {
        return
    }
    close $log
    if {[catch {close $channel} message]} {
        lappend ::output_study::failures $label
        puts "output_study: $label failed, $message"
    } else {
        puts "output_study: $label done"
    }
    incr ::output_study::running -1
}

# Print the table and hold the class-A saturated output against the hand figure
proc ::output_study::table {folder} {
    variable stages
    variable conditions
    variable columns
    variable hand_stage
    variable hand_db
    variable hand_misses
    set names [list stage condition]
    foreach {name bench format} $columns {
        lappend names $name
    }
    puts [join $names "  "]
    set notes {}
    set failures 0
    foreach stage [dict keys $stages] {
        foreach condition [dict keys $conditions] {
            set run [file join $folder $stage $condition]
            if {[catch {read_figures $run} figures]} {
                lappend notes [regsub {^output_study: } $figures {}]
                incr failures
                continue
            }
            set cells [list $stage $condition]
            foreach {name bench format} $columns {
                lappend cells [expr {[dict exists $figures $name] ? [format $format [dict get $figures $name]] : "none"}]
            }
            puts [join $cells "  "]

            # Check the class-A saturated output by hand
            if {$stage eq $hand_stage} {
                if {![dict exists $figures psat_dbm] || ![dict exists $figures sink_ma]} {
                    lappend notes "$stage $condition: no saturated output or sink current to check by hand"
                    incr failures
                    continue
                }
                set hand [hand_psat_dbm [dict get $figures sink_ma]]
                set error [expr {[dict get $figures psat_dbm] - $hand}]
                set past [expr {!(abs($error) <= $hand_db)}]
                set listed [dict exists $hand_misses $condition]
                if {$past && $listed} {
                    set verdict ", more than $hand_db dB off, a listed miss: [dict get $hand_misses $condition]"
                } elseif {$past} {
                    set verdict ", more than $hand_db dB off"
                    incr failures
                } elseif {$listed} {
                    set verdict ", within $hand_db dB although listed as a miss, so take it off the list"
                    incr failures
                } else {
                    set verdict ""
                }
                lappend notes [format "%s %s: saturated output %.2f dBm, hand figure %.2f dBm from %.3f mA, %+.2f dB%s" \
                    $stage $condition [dict get $figures psat_dbm] $hand [dict get $figures sink_ma] $error $verdict]
            }
        }
    }
    foreach line $notes {
        puts "output_study: $line"
    }
    return $failures
}

# Run the study, or one run of it
proc ::output_study::main {arguments} {
    set ::output_study::failures {}
    if {[lindex $arguments 0] eq "--one"} {
        if {[llength $arguments] != 4} {
            error "output_study: usage: tclsh benches/output_study.tcl --one STAGE CONDITION FOLDER"
        }
        run_one {*}[lrange $arguments 1 end]
        return
    }
    if {[llength $arguments] ni {1 2}} {
        error "output_study: usage: tclsh benches/output_study.tcl FOLDER ?JOBS?"
    }
    set folder [file normalize [lindex $arguments 0]]
    set jobs [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : 2}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "output_study: the count of jobs '$jobs' is not a whole number from 1"
    }
    set started [clock seconds]
    set failed [run_all $folder $jobs]
    puts "output_study: runs took [expr {[clock seconds] - $started}] s"
    set missed [table $folder]
    if {$failed > 0 || $missed > 0} {
        error "output_study: $failed runs failed, and $missed runs gave no figures or missed the hand check"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::output_study::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
