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

# probe one unit finger and read its abstract
proc lah::klayout::unit {prim folder} {
    set name [lah::unit_name $prim]
    set request [file join $folder $name.request]
    set handle [open $request w]
    puts $handle "$name [dict get $prim device pcell] [dict get $prim w] [dict get $prim l]"
    close $handle
    set abstract [file join $folder $name.tcl]
    file delete $abstract
    set output [run [file join $lah::home probe.py] request [file normalize $request] folder [file normalize $folder]]
    if {![file exists $abstract]} {
        error "lah::klayout: the probe of $name wrote no abstract; klayout said: $output"
    }
    return [list $name [lah::read_file $abstract]]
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

# write the cell's KLayout script and run it
proc lah::klayout::draw {plan unit folder} {
    upvar 0 lah::prims prims
    set name [dict get $plan name]
    set prim [dict get $prims $name]
    set script [file join [file dirname $folder] $name.py]
    set gds [file normalize [file join $folder $name.gds]]
    set rules {}
    foreach key {ring_width ring_metal} {
        lappend rules "\"$key\": [dict get $lah::rules $key]"
    }

    set handle [open $script w]
    puts $handle "# $name on SG13G2, written by lah::klayout::draw"
    puts $handle "import sys"
    puts $handle "sys.path.insert(0, \"[file normalize $lah::home]\")"
    puts $handle "import sg13g2"
    puts $handle ""
    puts $handle "plan = \{"
    puts $handle "    \"name\": \"$name\","
    puts $handle "    \"units\": [python [dict get $plan units] 2],"
    puts $handle "    \"rects\": [python [dict get $plan rects] 2],"
    puts $handle "    \"vias\": [python [dict get $plan vias] 2],"
    puts $handle "    \"rings\": [python [dict get $plan rings] 2],"
    puts $handle "    \"labels\": [python [dict get $plan labels] 2],"
    puts $handle "    \"well\": [python [dict get $plan well] 1],"
    puts $handle "\}"
    puts $handle "unit = (\"$unit\", \"[dict get $prim device pcell]\", [dict get $prim w], [dict get $prim l])"
    puts $handle "sg13g2.guarded(lambda: sg13g2.draw(plan, unit, \{[join $rules {, }]\}, \"$gds\"))"
    close $handle
    file delete $gds
    set output [run $script]
    if {![file exists $gds]} {
        error "lah::klayout: drawing $name wrote no GDS; klayout said: $output"
    }
}

# probe one unit capacitor and read its abstract
proc lah::klayout::unit_cap {prim folder} {
    set name [lah::unit_name $prim]
    set layers {}
    dict for {layer pair} [dict get [lah::cap_table] layers] {
        lappend layers "$layer=[join $pair /]"
    }
    set request [file join $folder $name.request]
    set handle [open $request w]
    puts $handle "$name [dict get $prim device pcell] [dict get $prim w] [dict get $prim l] [join $layers]"
    close $handle
    set abstract [file join $folder $name.tcl]
    file delete $abstract
    set output [run [file join $lah::home probe_cap.py] request [file normalize $request] folder [file normalize $folder]]
    if {![file exists $abstract]} {
        error "lah::klayout: the probe of $name wrote no abstract; klayout said: $output"
    }
    return [list $name [lah::read_file $abstract]]
}

# write a capacitor array's KLayout script and run it
proc lah::klayout::draw_cap {plan unit folder} {
    upvar 0 lah::prims prims
    set name [dict get $plan name]
    set prim [dict get $prims $name]
    set table [lah::cap_table]
    set script [file join [file dirname $folder] $name.py]
    set gds [file normalize [file join $folder $name.gds]]
    set metals [lmap {key pair} [dict get $table metals] {format {"%s": (%s)} $key [join $pair {, }]}]
    set vias [lmap {key entry} [dict get $table vias] {
        lassign $entry pair size
        format {"%s": ((%s), %s)} $key [join $pair {, }] $size
    }]
    set pins [lmap {key pair} [dict get $table pins] {format {"%s": (%s)} $key [join $pair {, }]}]

    set handle [open $script w]
    puts $handle "# $name on SG13G2, written by lah::klayout::draw_cap"
    puts $handle "import sys"
    puts $handle "sys.path.insert(0, \"[file normalize $lah::home]\")"
    puts $handle "import sg13g2"
    puts $handle ""
    puts $handle "plan = \{"
    puts $handle "    \"name\": \"$name\","
    puts $handle "    \"units\": [python [dict get $plan units] 2],"
    puts $handle "    \"rects\": [python [dict get $plan rects] 2],"
    puts $handle "    \"vias\": [python [dict get $plan vias] 2],"
    puts $handle "    \"labels\": [python [dict get $plan labels] 2],"
    puts $handle "\}"
    puts $handle "table = \{"
    puts $handle "    \"metals\": \{[join $metals {, }]\},"
    puts $handle "    \"vias\": \{[join $vias {, }]\},"
    puts $handle "    \"pins\": \{[join $pins {, }]\},"
    puts $handle "\}"
    puts $handle "unit = (\"$unit\", \"[dict get $prim device pcell]\", [dict get $prim w], [dict get $prim l])"
    puts $handle "sg13g2.guarded(lambda: sg13g2.draw_cap(plan, unit, table, \"$gds\"))"
    close $handle
    file delete $gds
    set output [run $script]
    if {![file exists $gds]} {
        error "lah::klayout: drawing $name wrote no GDS; klayout said: $output"
    }
}
