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

    set handle [open $script w]
    puts $handle "# $name on SG13G2, written by lah::klayout::$drawer"
    puts $handle "import sys"
    puts $handle "sys.path.insert(0, \"[file normalize $lah::home]\")"
    puts $handle "import sg13g2"
    puts $handle ""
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
    file delete $gds
    set output [run $script]
    if {![file exists $gds]} {
        error "lah::klayout: drawing $name wrote no GDS; klayout said: $output"
    }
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

# write a capacitor array's KLayout script and run it
proc lah::klayout::draw_cap {plan unit folder} {
    set table [lah::cap_table]
    set metals [lmap {key pair} [dict get $table metals] {format {"%s": (%s)} $key [join $pair {, }]}]
    set vias [lmap {key entry} [dict get $table vias] {
        lassign $entry pair size
        format {"%s": ((%s), %s)} $key [join $pair {, }] $size
    }]
    set pins [lmap {key pair} [dict get $table pins] {format {"%s": (%s)} $key [join $pair {, }]}]
    set lines [list "table = \{" \
        "    \"metals\": \{[join $metals {, }]\}," \
        "    \"vias\": \{[join $vias {, }]\}," \
        "    \"pins\": \{[join $pins {, }]\}," \
        "\}"]
    draw_script draw_cap $plan $unit $folder {units 2 rects 2 vias 2 labels 2} $lines table
}
