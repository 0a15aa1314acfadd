# Schematic writer

# Each primitive's schematic comes from its call, never from the layout.
proc lah::size {nanometres} {
    variable table
    return "[um $nanometres][dict get $table spice_unit]"
}

# name each device of a primitive: its role in the row, its instance suffix,
# its drain, gate and source nets and its unit count
proc lah::devices {prim} {
    switch [dict get $prim type] {
        pair {
            set nf [dict get $prim nf]
            return [list [list A a da ga s $nf] [list B b db gb s $nf]]
        }
        mirror {
            lassign [dict get $prim ratio] reference output
            return [list [list R ref ref ref s $reference] [list O out out ref s $output]]
        }
    }
    error "lah::devices: no devices for a primitive of type [dict get $prim type]"
}

# write the SPICE schematic of a primitive's cell
proc lah::schematic {name} {
    variable prims
    set prim [dict get $prims $name]
    set type [dict get $prim type]
    if {$type ni {pair mirror}} {
        return [schematic_$type $name]
    }
    set model [dict get $prim device model]
    set body [dict get $prim ring net]
    set size [list w=[size [dict get $prim w]] l=[size [dict get $prim l]] {*}[dict get $prim device params]]

    set lines [list "* $name: lah $type written by lah::schematic from its call" \
        ".subckt $name [join [ports $name]]"]
    foreach device [devices $prim] {
        lassign $device role suffix drain gate source count
        lappend lines "X${name}_$suffix $drain $gate $source $body $model [join $size] m=$count"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
