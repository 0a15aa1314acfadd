# Schematic writer

# Each primitive's schematic comes from its call, never from the layout.
proc lah::size {nanometres} {
    variable table
    return "[um $nanometres][dict get $table spice_unit]"
}

# write the SPICE schematic of a pair cell
proc lah::schematic {name} {
    variable prims
    set prim [dict get $prims $name]
    set model [dict get $prim device model]
    set body [dict get $prim ring net]
    set w [size [dict get $prim w]]
    set l [size [dict get $prim l]]
    set nf [dict get $prim nf]
    set extra [dict get $prim device params]

    set lines [list "* $name: lah pair written by lah::schematic from its call" \
        ".subckt $name [join [ports $name]]"]
    foreach device {a b} {
        set params [string trim "w=$w l=$l $extra m=$nf"]
        lappend lines "X${name}_$device d$device g$device s $body $model $params"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
