# Call records

# A record holds what the calls asked for, never what was drawn, so that
# lah::check can hold the layout to it.

namespace eval lah {
    variable calls {}
}

# keep the words of every accepted call, by primitive
proc lah::remember {words code result operation} {
    variable calls
    if {$code == 0} {
        dict lappend calls [lindex $words 1] $words
    }
}

foreach command {pair mirror resarray caparray device guard block} {
    if {[info commands ::lah::$command] ne ""} {
        trace add execution ::lah::$command leave lah::remember
    }
}

# give a call as one record line, its white space run together
proc lah::call_line {words} {
    return "call [regsub -all {\s+} [string trim $words] { }]"
}

# write the call record of one primitive
proc lah::record {name path} {
    variable kit
    variable rules
    variable prims
    variable calls
    set prim [dict get $prims $name]
    set lines [list "# call record of $name on $kit, written by lah::build from the calls below" \
        "kit $kit" "grid [dict get $rules grid]"]
    foreach words [dict get $calls $name] {
        lappend lines [call_line $words]
    }

    # state what the calls ask for, in nanometres
    set type [dict get $prim type]
    if {$type ni {pair mirror}} {
        lappend lines {*}[record_$type $name]
        write_lines $path [concat $lines [record_pins $name]]
        return
    }
    set centroid [expr {[dict get $prim type] eq "pair" || [dict get $prim centroid]}]
    lappend lines "primitive $name [dict get $prim type]" \
        "device [dict get $prim device model] [dict get $prim device class]" \
        "finger [dict get $prim w] [dict get $prim l]" \
        "dummies [dict get $prim dummies]" \
        "centroid $centroid" \
        "row [dict get $prim row]"
    foreach device [devices $prim] {
        lassign $device role suffix drain gate source count
        lappend lines "role $role $gate $drain $source $count"
    }
    set ring [dict get $prim ring]
    lappend lines "ring [dict get $ring type] [dict get $ring net]"
    if {[dict get $ring shield] ne ""} {
        lappend lines "shield ptap [dict get $ring shield]"
    }

    write_lines $path [concat $lines [record_pins $name]]
}

# list the cell's ports and the metal 2 pin that the placer gave each
proc lah::record_pins {name} {
    variable prims
    set lines [list "ports [ports $name]"]
    if {[dict exists $prims $name pins]} {
        foreach pin [dict get $prims $name pins] {
            lassign $pin net side x0 y0 x1 y1
            lappend lines "pin $net m2 $side $x0 $y0 $x1 $y1"
        }
    }
    return $lines
}

proc lah::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
