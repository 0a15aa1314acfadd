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

foreach command {pair mirror guard} {
    if {[info commands ::lah::$command] ne ""} {
        trace add execution ::lah::$command leave lah::remember
    }
}

# name each role of a primitive with its gate, drain and source nets and count
proc lah::roles {prim} {
    switch [dict get $prim type] {
        pair {
            set nf [dict get $prim nf]
            return [list A [list ga da s $nf] B [list gb db s $nf]]
        }
        mirror {
            lassign [dict get $prim ratio] reference output
            return [list R [list ref ref s $reference] O [list ref out s $output]]
        }
    }
    error "lah::roles: no roles for a primitive of type [dict get $prim type]"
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
        lappend lines "call $words"
    }

    # state what the calls ask for, in nanometres
    set centroid [expr {[dict get $prim type] eq "pair" || [dict get $prim centroid]}]
    lappend lines "primitive $name [dict get $prim type]" \
        "device [dict get $prim device model] [dict get $prim device class]" \
        "finger [dict get $prim w] [dict get $prim l]" \
        "dummies [dict get $prim dummies]" \
        "centroid $centroid" \
        "row [dict get $prim row]"
    foreach {role nets} [roles $prim] {
        lappend lines "role $role $nets"
    }
    set ring [dict get $prim ring]
    lappend lines "ring [dict get $ring type] [dict get $ring net]"
    if {[dict get $ring shield] ne ""} {
        lappend lines "shield ptap [dict get $ring shield]"
    }

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
