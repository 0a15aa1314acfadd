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

# write the kit's SPICE of a kit-neutral schematic with its sizing parameters
proc lah::netlist {source args} {
    need_kit lah::netlist
    set o [options "lah::netlist $source" {params "" out ""} {params} $args]
    set params [read_params [dict get $o params]]
    set lines {}
    set number 0
    set heading 1
    foreach line [split [read_file $source] \n] {
        incr number
        set where "$source:$number"
        set line [string trim $line]

        # leave out the source's own heading, which describes its syntax
        if {$heading && ($line eq "" || [string index $line 0] eq "*")} {
            continue
        }
        set heading 0
        if {[string index $line 0] eq "*"} {
            lappend lines $line
            continue
        }
        set line [fill_params $where $line $params]
        if {[regexp {^[Xx]} $line]} {
            lappend lines {*}[netlist_device $where $line]
        } else {
            lappend lines $line
        }
    }
    set text "* written by lah::netlist from $source and [dict get $o params]\n[join $lines \n]\n"
    if {[dict get $o out] ne ""} {
        file mkdir [file dirname [dict get $o out]]
        set channel [open [dict get $o out] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $text
}

# read a parameters file, a Tcl script that returns a dict
proc lah::read_params {path} {
    if {![file readable $path]} {
        error "lah::netlist: cannot read the parameters file '$path'"
    }
    if {[catch {namespace eval ::lah::params [list source $path]} params] || [catch {dict size $params}]} {
        error "lah::netlist: the parameters file '$path' does not return a dict: $params"
    }
    return $params
}

# replace each {NAME} with its parameter
proc lah::fill_params {where line params} {
    set filled ""
    while {[regexp -indices {\{([A-Za-z_][A-Za-z0-9_]*)\}} $line whole name]} {
        set key [string range $line {*}$name]
        if {![dict exists $params $key]} {
            error "lah::netlist: $where names parameter '$key', which the parameters file lacks"
        }
        append filled [string range $line 0 [lindex $whole 0]-1] [join [dict get $params $key] ,]
        set line [string range $line [lindex $whole 1]+1 end]
    }
    if {[string first "\{" $line] >= 0 || [string first "\}" $line] >= 0} {
        error "lah::netlist: $where has a brace that is no parameter: $line"
    }
    return "$filled$line"
}

# turn one kit-neutral device line into the kit's lines
proc lah::netlist_device {where line} {
    variable devices
    variable rules
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set nodes {}
    set call ""
    set values [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([a-z]+)=(.+)$} $word -> key value]} {
            if {$call eq ""} {
                error "lah::netlist: $where: $key= before the device name"
            }
            dict set values $key $value
        } elseif {$call eq "" && [dict exists $devices $word]} {
            set call $word
        } elseif {$call eq ""} {
            lappend nodes $word
        } else {
            error "lah::netlist: $where: '$word' after the device name is no key=value"
        }
    }
    if {$call eq ""} {
        error "lah::netlist: $where: $name names no device of kit [dict get $lah::table name]; known: [join [lsort [dict keys $devices]] {, }]"
    }
    set device [dict get $devices $call]
    set class [dict get $device class]
    foreach key [dict keys $values] {
        if {$key ni {w l m units taps}} {
            error "lah::netlist: $where: unknown key $key="
        }
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "lah::netlist: $where: $name has no $key="
        }
        dict set values $key [nm "lah::netlist $where" $key [dict get $values $key]]
    }

    # take the kit's model and size words
    set model [dict get $device model]
    set w [dict get $values w]
    set l [dict get $values l]
    set params {}
    if {$class in {pmos nmos}} {
        check_finger "lah::netlist $where" $device $w $l
        set params [dict get $device params]
    }
    if {$class eq "res" && ![dict exists $device pcell]} {
        if {[dict exists $rules res_model_per_width] && [dict get $rules res_model_per_width]} {
            append model _[string map {. p} [format %.2f [expr {$w / 1000.0}]]]
        }
        set size [list l=[size $l]]
    } else {
        set size [list w=[size $w] l=[size $l]]
    }
    set size [concat $size $params]
    if {[dict exists $values m]} {
        set m [count "lah::netlist $where" m [dict get $values m] 1 $lah::largest_count]
        lappend size m=$m

        # the SKY130 models divide a device's mismatch by the root of mult, not of m
        if {$class in {pmos nmos} && [dict exists $rules mos_mult] && [dict get $rules mos_mult]} {
            lappend size mult=$m
        }
    }

    # write a string of equal units, or one device
    if {[dict exists $values units]} {
        if {$class ne "res"} {
            error "lah::netlist: $where: units= serves a resistor string only"
        }
        return [netlist_string $where $name $nodes $model $size $values]
    }
    if {[dict exists $values taps]} {
        error "lah::netlist: $where: taps= without units="
    }
    return [list "$name [join $nodes] $model [join $size]"]
}

# write a string's units, with each tap at its unit count from the first node
proc lah::netlist_string {where name nodes model size values} {
    variable largest_count
    if {[dict exists $values m]} {
        error "lah::netlist: $where: a string takes no m="
    }
    set total [count "lah::netlist $where" units [dict get $values units] 1 $largest_count]
    set taps [expr {[dict exists $values taps] ? [split [dict get $values taps] ,] : {}}]
    if {[llength $nodes] != [llength $taps] + 3} {
        error "lah::netlist: $where: a string of [llength $taps] taps needs [expr {[llength $taps] + 3}] nodes (ends, taps, body), got [llength $nodes]"
    }
    set body [lindex $nodes end]
    set nets [lrepeat [expr {$total + 1}] ""]
    lset nets 0 [lindex $nodes 0]
    lset nets $total [lindex $nodes 1]
    foreach tap $taps net [lrange $nodes 2 end-1] {
        set units [count "lah::netlist $where" taps $tap 1 [expr {$total - 1}]]
        if {[lindex $nets $units] ne ""} {
            error "lah::netlist: $where: two taps at unit $units"
        }
        lset nets $units $net
    }
    set prefix [string tolower [string range $name 1 end]]
    for {set j 1} {$j < $total} {incr j} {
        if {[lindex $nets $j] eq ""} {
            lset nets $j ${prefix}_n$j
        }
    }
    set lines {}
    for {set j 1} {$j <= $total} {incr j} {
        lappend lines "${name}_$j [lindex $nets $j-1] [lindex $nets $j] $body $model [join $size]"
    }
    return $lines
}
