# Single devices

namespace eval lah {
    variable device_kinds {nmos mos pmos mos res res cap cap}
    variable device_words {mos transistor res resistor cap capacitor}
    variable device_options {mos {w l nf dummies} res {unit w l dummies} cap {w l count}}
}

# define one unmatched transistor, resistor or capacitor in a cell of its own
proc lah::device {name args} {
    need_kit lah::device
    variable prims
    variable order
    variable device_kinds
    variable device_words
    variable device_options
    set command "lah::device $name"
    check_name $command $name
    set o [options $command {dev "" w "" l "" nf "" dummies "" unit "" count ""} {dev} $args]

    # refuse the options of another kind of device
    set device [device_of $command [dict get $o dev]]
    set kind [dict get $device_kinds [dict get $device class]]
    set word [dict get $device_words $kind]
    set allowed [dict get $device_options $kind]
    dict for {option value} $o {
        if {$option ne "dev" && $value ne "" && $option ni $allowed} {
            error "$command: -$option is no option of a $word such as [dict get $o dev]; a $word takes -[join $allowed { -}]"
        }
    }

    set prim [device_$kind $command $device $o]
    dict set prims $name [dict merge $prim [dict create type device kind $kind call $o]]
    lappend order $name
    report_device $name
    return $name
}

# size a transistor of N fingers joined in parallel
proc lah::device_mos {command device o} {
    variable largest_count
    foreach option {w l} {
        if {[dict get $o $option] eq ""} {
            error "$command: option -$option is required for a transistor"
        }
    }
    if {[dict get $o dummies] eq ""} {
        dict set o dummies 0
    }
    lassign [unit_finger $command device $o] device w l dummies
    set nf [dict get $o nf]
    set nf [count $command -nf [expr {$nf eq "" ? 1 : $nf}] 1 $largest_count]
    return [dict create device $device w $w l $l nf $nf dummies $dummies row [string repeat M $nf]]
}

# size a resistor from its value, or take its strip as drawn
#
# A value above the longest strip of the kit's table at the width is split
# into K equal strips in series, the fewest that reach it.
proc lah::device_res {command device o} {
    variable largest_count
    variable largest_dummies
    variable rules
    set dummies [dict get $o dummies]
    set dummies [count $command -dummies [expr {$dummies eq "" ? 0 : $dummies}] 0 $largest_dummies]
    set base [dict get $device model]
    set table [resistor_table $base]

    if {[dict get $o unit] ne ""} {
        if {[dict get $o l] ne ""} {
            error "$command: a resistor takes -unit or -l, not both; -unit chooses the length"
        }
        set ohms [resistance $command [dict get $o unit]]
        set width [dict get $o w]
        set w [expr {$width eq "" ? [dict get $rules res_width] : [nm $command -w $width]}]
        if {[dict exists $table $w]} {
            set longest [lindex [dict get $table $w] end]
            set strips [expr {int(ceil($ohms / $longest))}]
        } else {
            set strips 1
        }
        if {$strips > $largest_count} {
            error "$command: a resistor of [format %g $ohms] ohm needs $strips strips of $base at W [um $w] um, more than the library's $largest_count"
        }
        lassign [resistor_unit $command $device $width [expr {$ohms / $strips}]] model w l realised
    } else {
        foreach option {w l} {
            if {[dict get $o $option] eq ""} {
                error "$command: a resistor needs -unit, or -w and -l"
            }
        }
        lassign [resistor_strip $command $device $table [dict get $o w] [dict get $o l]] model w l realised
        set strips 1
    }
    return [dict create device [dict merge $device [list model $model]] w $w l $l ohms $realised \
        units $strips taps {} ends {p n} dummies $dummies]
}

# hold a drawn strip to the kit's resistor table and give its value
proc lah::resistor_strip {command device table width length} {
    variable rules
    set base [dict get $device model]
    set w [nm $command -w $width]
    set l [nm $command -l $length]
    set widths [lsort -integer [dict keys $table]]
    if {$w ni $widths} {
        error "$command: -w [um $w] um is not a width of $base that the kit table holds; widths: [join [lmap value $widths {um $value}] {, }] um"
    }
    set pairs [dict get $table $w]
    set shortest [shortest_strip $pairs]
    set longest [lindex $pairs end-1]
    if {$l < $shortest || $l > $longest} {
        error "$command: -l [um $l] um lies outside [um $shortest] to [um $longest] um, the strips of $base at W [um $w] um that the kit draws clean and its table holds; ask for a longer resistor with -unit, which joins strips in series"
    }
    if {[dict exists $rules device_step] && $l % [dict get $rules device_step]} {
        error "$command: -l [um $l] um is no multiple of [dict get $rules device_step] nm; the kit's generator grows each side from the centre"
    }
    set model $base
    if {[dict exists $rules res_model_per_width] && [dict get $rules res_model_per_width]} {
        set model ${base}_[string map {. p} [format %.2f [expr {$w / 1000.0}]]]
    }
    return [list $model $w $l [interpolate $pairs $l]]
}

# size a capacitor of K equal MIM units in parallel
proc lah::device_cap {command device o} {
    variable largest_count
    set table [cap_table]
    set sides {}
    foreach option {w l} {
        if {[dict get $o $option] eq ""} {
            error "$command: option -$option is required for a capacitor"
        }
        lappend sides [cap_side $command $option [dict get $o $option] $table]
    }
    lassign $sides w l
    set units [dict get $o count]
    set units [count $command -count [expr {$units eq "" ? 1 : $units}] 1 $largest_count]

    # stand the units in the rows and columns nearest a square that hold them exactly
    set columns $units
    for {set rows 1} {$rows * $rows <= $units} {incr rows} {
        if {$units % $rows == 0} {
            set columns [expr {$units / $rows}]
        }
    }
    set rows [expr {$units / $columns}]
    set plan [lrepeat $rows [lrepeat $columns 0]]
    return [dict create device $device w $w l $l units $units plan $plan bits 1 dummyring 0 \
        farads [capacitance $table $w $l $units]]
}

# work out a capacitor's value from the kit's area and side figures
proc lah::capacitance {table w l units} {
    lassign [dict get $table value] area grow side
    set wc [expr {($w + $grow) / 1000.0}]
    set lc [expr {($l + $grow) / 1000.0}]
    return [expr {$units * ($area * $wc * $lc + $side * 2 * ($wc + $lc)) * 1e-15}]
}

# name a device's signal nets, which no ring may take
proc lah::terminal_nets_device {prim} {
    return [dict get {mos {d g} res {p n} cap {top bottom}} [dict get $prim kind]]
}

# write the SPICE schematic of a single device
proc lah::schematic_device {name} {
    variable prims
    set prim [dict get $prims $name]
    set kind [dict get $prim kind]
    set model [dict get $prim device model]
    set lines [list "* $name: lah device written by lah::schematic from its call" \
        ".subckt $name [join [ports $name]]"]
    switch $kind {
        mos {
            set size [list w=[size [dict get $prim w]] l=[size [dict get $prim l]] {*}[dict get $prim device params]]
            lappend lines "X$name d g s [dict get $prim ring net] $model [join $size] m=[dict get $prim nf]"
        }
        res {
            lappend lines {*}[string_units $name $prim]
        }
        cap {
            lappend lines "X$name top bottom $model w=[size [dict get $prim w]] l=[size [dict get $prim l]] m=[dict get $prim units]"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# state what a device's call asks for, in nanometres
proc lah::record_device {name} {
    variable prims
    set prim [dict get $prims $name]
    set kind [dict get $prim kind]
    set lines [list "primitive $name device" "kind $kind" \
        "device [dict get $prim device model] [dict get $prim device class]"]
    switch $kind {
        mos {
            lappend lines "finger [dict get $prim w] [dict get $prim l]" \
                "dummies [dict get $prim dummies]" "centroid 0" "row [dict get $prim row]" \
                "role M g d s [dict get $prim nf]"
        }
        res {
            lappend lines "unit [dict get $prim w] [dict get $prim l] [format %.3f [dict get $prim ohms]]" \
                "dummies [dict get $prim dummies]" "string [dict get $prim units]" "ends p n"
        }
        cap {
            lappend lines "unit [dict get $prim w] [dict get $prim l]" "dummyring 0" "centroid 0" \
                "top top" "bit bottom [dict get $prim units]"
            foreach row [dict get $prim plan] {
                lappend lines "plan [join [lmap cell $row {string map {0 bottom} $cell}]]"
            }
            return $lines
        }
    }
    set ring [dict get $prim ring]
    lappend lines "ring [dict get $ring type] [dict get $ring net]"
    if {[dict get $ring shield] ne ""} {
        lappend lines "shield ptap [dict get $ring shield]"
    }
    return $lines
}

# place a device: a transistor as a row of fingers, the others as an array or string
proc lah::place_device {name unit} {
    variable prims
    switch [dict get $prims $name kind] {
        mos {
            set roles {M {orient R0 g {above 0 g} d {below 0 d} s {below 1 s}}}
            return [place_row $name $unit $roles {}]
        }
        res {
            return [place_resarray $name $unit]
        }
        cap {
            set plan [place_caparray $name $unit]
            return [rename_nets $plan {b0 bottom}]
        }
    }
}

# rename nets in a plan's labels and pins
proc lah::rename_nets {plan names} {
    set labels [lmap label [dict get $plan labels] {
        lset label end [string map $names [lindex $label end]]
    }]
    dict set plan labels $labels
    if {[dict exists $plan pins]} {
        dict set plan pins [lmap pin [dict get $plan pins] {
            lset pin 0 [string map $names [lindex $pin 0]]
        }]
    }
    return $plan
}

# say what a device realises
proc lah::report_device {name} {
    variable prims
    set prim [dict get $prims $name]
    set model [dict get $prim device model]
    switch [dict get $prim kind] {
        mos {
            set nf [dict get $prim nf]
            set text [format "%d finger%s of %s by %s um %s" $nf [expr {$nf > 1 ? "s" : ""}] \
                [um [dict get $prim w]] [um [dict get $prim l]] $model]
        }
        res {
            set strips [dict get $prim units]
            set text [format "%d strip%s of %s, W %s um, L %s um, %.1f ohm" $strips \
                [expr {$strips > 1 ? "s in series" : ""}] $model [um [dict get $prim w]] \
                [um [dict get $prim l]] [expr {$strips * [dict get $prim ohms]}]]
        }
        cap {
            set units [dict get $prim units]
            set text [format "%d unit%s of %s by %s um %s, %.4g pF" $units [expr {$units > 1 ? "s" : ""}] \
                [um [dict get $prim w]] [um [dict get $prim l]] $model [expr {[dict get $prim farads] * 1e12}]]
        }
    }
    puts "lah::device $name: $text"
}
