# SG13G2 back end in KLayout

namespace eval lah::klayout {}

# give each run a temporary folder of its own, because the kit's PCell
# library writes and deletes fixed file names there and parallel runs collide
proc lah::klayout::run {script args} {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set private [file join $temporary lah_klayout_[pid]]
    file mkdir $private
    set command [list env TMPDIR=$private klayout -zz -r $script]
    foreach {key value} $args {
        lappend command -rd $key=$value
    }
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    try {
        return [exec {*}$command 2>@1]
    } finally {
        file delete -force $private
    }
}

# write a unit's request, with any further words, run a probe script on it and read its abstract
proc lah::klayout::probe {prim folder script words} {
    set name [lah::unit_name $prim]
    set request [file join $folder $name.request]
    set handle [open $request w]
    puts $handle [join [list $name [dict get $prim device pcell] [dict get $prim w] [dict get $prim l] {*}$words]]
    close $handle
    set abstract [file join $folder $name.tcl]
    file delete $abstract
    set output [run [file join $lah::home $script] request [file normalize $request] folder [file normalize $folder]]
    if {![file exists $abstract]} {
        error "lah::klayout: the probe of $name wrote no abstract; klayout said: $output"
    }
    return [list $name [lah::read_file $abstract]]
}

# probe one unit finger and read its abstract
proc lah::klayout::unit {prim folder} {
    return [probe $prim $folder probe.py {}]
}

# probe and draw a resistor string as a row of fingers, by its PCell
proc lah::klayout::unit_res {prim folder} {
    return [unit $prim $folder]
}

proc lah::klayout::draw_res {plan unit folder} {
    draw $plan $unit $folder
}

# turn a Tcl list of lists into a Python literal
proc lah::klayout::python {value depth} {
    if {$depth == 0} {
        if {[string is integer -strict $value]} {
            return $value
        }
        return "\"$value\""
    }
    set items [lmap item $value {python $item [expr {$depth - 1}]}]
    return "\[[join $items {, }]\]"
}

# open a cell's KLayout script and write its head
proc lah::klayout::open_script {script name drawer} {
    set handle [open $script w]
    puts $handle "# $name on SG13G2, written by lah::klayout::$drawer"
    puts $handle "import sys"
    puts $handle "sys.path.insert(0, \"[file normalize $lah::home]\")"
    puts $handle "import sg13g2"
    puts $handle ""
    return $handle
}

# run a cell's script, and fail where KLayout fails or writes no GDS
proc lah::klayout::run_script {name script gds} {
    file delete $gds
    if {[catch {run $script} output]} {
        error "lah::klayout: drawing $name failed; klayout said: $output"
    }
    if {![file exists $gds]} {
        error "lah::klayout: drawing $name wrote no GDS; klayout said: $output"
    }
}

# write a cell's KLayout script and run it
# The script calls the sg13g2 function of the drawing proc's name with the
# plan's items, each key with its list depth, and the further argument after
# the unit. The lines come between the plan and the unit.
proc lah::klayout::draw_script {drawer plan unit folder items lines argument} {
    upvar 0 lah::prims prims
    set name [dict get $plan name]
    set prim [dict get $prims $name]
    set script [file join [file dirname $folder] $name.py]
    set gds [file normalize [file join $folder $name.gds]]

    set handle [open_script $script $name $drawer]
    puts $handle "plan = \{"
    puts $handle "    \"name\": \"$name\","
    foreach {key depth} $items {
        puts $handle "    \"$key\": [python [dict get $plan $key] $depth],"
    }
    puts $handle "\}"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle "unit = (\"$unit\", \"[dict get $prim device pcell]\", [dict get $prim w], [dict get $prim l])"
    puts $handle "sg13g2.guarded(lambda: sg13g2.$drawer\(plan, unit, $argument, \"$gds\"))"
    close $handle
    run_script $name $script $gds
}

# write the cell's KLayout script and run it
proc lah::klayout::draw {plan unit folder} {
    set rules {}
    foreach key {ring_width ring_metal} {
        lappend rules "\"$key\": [dict get $lah::rules $key]"
    }
    draw_script draw $plan $unit $folder {units 2 rects 2 vias 2 rings 2 labels 2 well 1} {} \
        "\{[join $rules {, }]\}"
}

# probe one unit capacitor and read its abstract
proc lah::klayout::unit_cap {prim folder} {
    set layers [lah::layer_arguments [dict get [lah::cap_table] layers]]
    return [probe $prim $folder probe_cap.py $layers]
}

# give each key of a kit table's entry as a Python pair of layer numbers
proc lah::klayout::layer_pairs {entry} {
    return [join [lmap {key pair} $entry {format {"%s": (%s)} $key [join $pair {, }]}] {, }]
}

# write a capacitor array's KLayout script and run it
proc lah::klayout::draw_cap {plan unit folder} {
    set table [lah::cap_table]
    set vias [lmap {key entry} [dict get $table vias] {
        lassign $entry pair size
        format {"%s": ((%s), %s)} $key [join $pair {, }] $size
    }]
    set lines [list "table = \{" \
        "    \"metals\": \{[layer_pairs [dict get $table metals]]\}," \
        "    \"vias\": \{[join $vias {, }]\}," \
        "    \"pins\": \{[layer_pairs [dict get $table pins]]\}," \
        "\}"]
    draw_script draw_cap $plan $unit $folder {units 2 rects 2 vias 2 labels 2} $lines table
}

# hold a block's plan to its form before anything is written
proc lah::klayout::check_block {plan} {
    set command "lah::klayout::draw_block"
    lah::need_kit $command
    if {$lah::kit ne "sg13g2"} {
        error "$command: the KLayout back end draws blocks on sg13g2 only, not on $lah::kit"
    }
    foreach key {name cells rects vias labels} {
        if {![dict exists $plan $key]} {
            error "$command: the plan has no $key"
        }
    }
    set name [dict get $plan name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: a block's name must start with a letter and hold only letters, digits and _, got '$name'"
    }

    # give each key the words of an item, the names that its first word may
    # take, and the places of its lengths
    set forms {
        cells {4 {} {2 3}}
        rects {5 {m2 m3 m4} {1 2 3 4}}
        vias {3 {via2 via3} {1 2}}
        labels {6 {m3 m4} {1 2 3 4}}
    }
    dict for {key form} $forms {
        lassign $form size names lengths
        foreach item [dict get $plan $key] {
            if {[llength $item] != $size} {
                error "$command: block $name: each of $key has $size words, got '$item'"
            }
            if {[llength $names] && [lindex $item 0] ni $names} {
                error "$command: block $name: [lindex $item 0] in $key is not one of [join $names {, }]"
            }
            foreach position $lengths {
                if {![string is integer -strict [lindex $item $position]]} {
                    error "$command: block $name: '$item' in $key holds a length that is no whole number of nanometres"
                }
            }
        }
    }
    foreach item [dict get $plan cells] {
        lassign $item prim gds
        if {![regexp {^[a-z][a-z0-9_]*$} $prim]} {
            error "$command: block $name: '$prim' in cells is no primitive name"
        }
        if {$prim eq $name} {
            error "$command: block $name holds a primitive of its own name, whose GDS the block's would replace"
        }
        if {[file pathtype $gds] ne "absolute" || [string match {*["\\]*} $gds]} {
            error "$command: block $name: the GDS path of primitive $prim must be absolute, with no quote or backslash, got '$gds'"
        }
        if {![file readable $gds]} {
            error "$command: block $name: the GDS $gds of primitive $prim cannot be read"
        }
    }
    foreach item [dict get $plan labels] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $item 5]]} {
            error "$command: block $name: the pin '[lindex $item 5]' is no port name"
        }
    }
}

# write a block's KLayout script, which places its primitives' own GDS files
# and draws its routing and pins, and run it
proc lah::klayout::draw_block {plan folder} {
    check_block $plan
    set name [dict get $plan name]
    set script [file join [file dirname $folder] $name.py]
    set gds [file normalize [file join $folder $name.gds]]
    set route [dict get $lah::rules route]
    set layers [dict get $lah::table layers]

    set handle [open_script $script $name draw_block]
    puts $handle "plan = \{"
    puts $handle "    \"name\": \"$name\","
    foreach key {cells rects vias labels} {
        puts $handle "    \"$key\": [python [dict get $plan $key] 2],"
    }
    puts $handle "\}"
    puts $handle "table = \{"
    puts $handle "    \"metals\": \{[layer_pairs [dict filter $layers key m2 m3 m4]]\},"
    set vias [lmap kind {via2 via3} {
        format {"%s": ((%s), %s)} $kind [join [dict get $layers $kind] {, }] [dict get $route $kind]
    }]
    puts $handle "    \"vias\": \{[join $vias {, }]\},"
    puts $handle "    \"pins\": \{[layer_pairs [dict filter [dict get $lah::table pins] key m3 m4]]\},"
    puts $handle "    \"texts\": \{[layer_pairs [dict filter [dict get $lah::table texts] key m3 m4]]\},"
    puts $handle "\}"
    puts $handle "sg13g2.guarded(lambda: sg13g2.draw_block(plan, table, \"$gds\"))"
    close $handle
    run_script $name $script $gds
}
