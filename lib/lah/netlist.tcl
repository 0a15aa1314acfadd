# Schematic writer

# Each primitive's schematic comes from its call, never from the layout.
proc lah::size {nanometres} {
    variable table
    return "[um $nanometres][dict get $table spice_unit]"
}

# write the SPICE schematic of a primitive's cell
proc lah::schematic {name} {
    variable prims
    set prim [dict get $prims $name]
    set type [dict get $prim type]
    set model [dict get $prim device model]
    set body [dict get $prim ring net]
    set size [list w=[size [dict get $prim w]] l=[size [dict get $prim l]] {*}[dict get $prim device params]]

    # give each device its drain, gate and source, and its unit count
    if {$type eq "pair"} {
        set nf [dict get $prim nf]
        set devices [list a "da ga s" $nf b "db gb s" $nf]
    } else {
        lassign [dict get $prim ratio] reference output
        set devices [list ref "ref ref s" $reference out "out ref s" $output]
    }

    set lines [list "* $name: lah $type written by lah::schematic from its call" \
        ".subckt $name [join [ports $name]]"]
    foreach {device nets count} $devices {
        lappend lines "X${name}_$device $nets $body $model [join $size] m=$count"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
