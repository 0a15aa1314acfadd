# Array bench test helpers

# The res_taps and cdac_weights tests source this file after setting
# ::script (the bench), ::cell (the record's cell name) and ::scratch.

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

# compare lists of numbers to within 1e-5
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > 1e-5} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch within within

# lay out a run folder, an empty header and the record under the cell's name
proc prepare {record} {
    set folder [file join $::scratch run]
    file delete -force $folder
    file mkdir $folder
    set header [file join $::scratch header.spice]
    close [open $header w]
    set copy [file join $::scratch $::cell.lah]
    file delete -force $copy
    if {$record ne ""} {
        file copy [file join $::cases $record] $copy
    }
    return [list $folder $header $copy]
}

# run a command with its output and errors sent to files, and collect status, output and errors
proc collect {command} {
    set outputFile [file join $::scratch output.txt]
    set errorFile [file join $::scratch errors.txt]
    set status 0
    if {[catch {exec {*}$command >$outputFile 2>$errorFile}]} {
        set status -1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $::errorCode 2]
        }
    }
    set result [dict create status $status]
    foreach {key path} [list output $outputFile errors $errorFile] {
        set channel [open $path r]
        dict set result $key [read $channel]
        close $channel
        file delete $path
    }
    return $result
}

# run the bench on a record and a netlist of the cases, with extra environment
proc run {record netlist args} {
    lassign [prepare $record] folder header copy
    set names [concat SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER [dict keys $args]]
    set saved {}
    foreach name $names {
        lappend saved {*}[array get ::env $name]
    }
    array set ::env [list SIGNOFF_NETLIST [file join $::cases $netlist] \
        SIGNOFF_HEADER $header SIGNOFF_DIR $folder SIGNOFF_CORNER tt]

    # an empty value takes a variable away
    foreach {name value} $args {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        return [collect [list [info nameofexecutable] $::script $copy]]
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
}

# read the name = number lines of a run into a dictionary
proc figures {result} {
    set values [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# pick some figures of a successful run, or its status and errors
proc measure {record netlist args} {
    set result [run $record $netlist]
    if {[dict get $result status] != 0} {
        return "exit [dict get $result status]: [dict get $result errors]"
    }
    set values [figures $result]
    return [lmap figure $args {
        if {[dict exists $values $figure]} {
            dict get $values $figure
        } else {
            string cat missing
        }
    }]
}

# tell whether a run exited non-zero without printing its worst figure
proc refused {result worst} {
    return [expr {[dict get $result status] != 0
        && ![string match *$worst* [dict get $result output]]}]
}

# put a stand-in ngspice on the PATH that prints the given lines and exits 0
proc fake_ngspice {lines} {
    set folder [file join $::scratch fake]
    file mkdir $folder
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    foreach line $lines {
        puts $channel "echo '$line'"
    }
    close $channel
    file attributes $path -permissions 0755
    return "$folder:$::env(PATH)"
}

# run a cross-check on its arguments and collect status, output and errors
proc run_check {check args} {
    return [collect [list [info nameofexecutable] $check {*}$args]]
}

# write a typical-corner header of a kit's models, as signoff's header at tt reads
proc kit_header {kit} {
    set root $::env(PDK_ROOT)
    if {$kit eq "sky130"} {
        set combined [file join $root sky130A libs.tech combined]
        set lines {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1}
            {.param process_mc_factor=1} {.param mismatch_factor=1}}
        foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global
                models_fet models_bjt models_diodes models_resistors models_capacitors} {
            lappend lines ".include [file join $combined continuous $name.spice]"
        }
        foreach name {corners/tt.spice corners/tt/specialized_cells.spice
                rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice} {
            lappend lines ".include [file join $combined $name]"
        }
    } else {
        set models [file join $root ihp-sg13g2 libs.tech ngspice models]
        set lines {}
        foreach {name section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
            lappend lines ".lib [file join $models $name] $section"
        }
    }
    lappend lines ".option seed=1" ".temp 27"
    set path [file join $::scratch header_$kit.spice]
    set channel [open $path w]
    puts $channel "* typical corner of $kit\n[join $lines \n]"
    close $channel
    return $path
}

# run a bench on a kit netlist of the cases under a kit header and return its figures
proc kit_figures {record netlist kit} {
    set result [run $record $netlist SIGNOFF_HEADER [kit_header $kit]]
    if {[dict get $result status] != 0} {
        return -code error "the bench failed: [dict get $result errors]"
    }
    return [figures $result]
}
