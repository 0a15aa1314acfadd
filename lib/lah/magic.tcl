# SKY130 back end in Magic

namespace eval lah::magic {}

proc lah::magic::um {nanometres} {
    return "[format %.3f [expr {$nanometres / 1000.0}]]um"
}

# set the box quietly, in internal units
proc lah::magic::box {x0 y0 x1 y1} {
    variable step

    # name the units each time, because a kit generator's snap command
    # switches box values between lambda and internal units
    ::magic::units internal
    if {![info exists step]} {
        ::magic::box 0 0 1um 1um
        set step [expr {1000 / [lindex [::magic::box values] 2]}]
    }
    ::magic::box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value / $step}}]
}

proc lah::magic::paint_rect {type rect} {
    box {*}$rect
    ::magic::paint $type
}

# draw a unit cell with the kit's generator, write its GDS and read the abstract that a script takes of it
proc lah::magic::generate {model name params folder script layers} {
    ::magic::load $name
    box 0 0 0 0
    sky130::${model}_draw $params
    ::magic::save $name
    ::magic::gds write [file join $folder $name.gds]

    set out [file join $folder $name.tcl]
    exec $::env(PYTHON_EXE) [file join $lah::home $script] \
        [file join $folder $name.gds] $name $out {*}$layers
    return [list $name [lah::read_file $out]]
}

# draw one unit finger with the kit's generator and read its abstract
proc lah::magic::unit {prim folder} {
    set name [lah::unit_name $prim]
    set model [dict get $prim device model]
    set defaults [sky130::${model}_defaults]
    set params [dict merge $defaults [dict create \
        w [lah::um [dict get $prim w]] l [lah::um [dict get $prim l]] \
        nf 1 m 1 guard 0 topc 1 botc 0]]
    set layers [lah::layer_arguments [dict remove [dict get $lah::table layers] resbody]]
    return [generate $model $name $params $folder abstract.py $layers]
}

# draw one unit resistor with the kit's generator and read its abstract
proc lah::magic::unit_res {prim folder} {
    set model [dict get $prim device model]
    set name "lah_[string map {sky130_fd_pr__ ""} $model]_l[string map {. p} [lah::um [dict get $prim l]]]"
    set params [dict merge [sky130::${model}_defaults] [dict create \
        l [lah::um [dict get $prim l]] nx 1 m 1 guard 0]]
    set layers [list m1=[join [dict get $lah::table layers m1] /] resbody=[join [dict get $lah::table layers resbody] /]]
    return [generate $model $name $params $folder abstract.py $layers]
}

# draw a placed resistor string flat
#
# Magic writes the implant and resistor markers of each unit cell on its own,
# and the parent cell then fills only the gaps between them, so the markers
# come out broken. Flat, the markers of neighbouring units merge as they do
# in the kit generator's own arrays.
proc lah::magic::draw_res {plan unit folder} {
    set name [dict get $plan name]
    ::magic::load ${name}_units
    place_units $plan $unit
    ::magic::flatten $name
    ::magic::load $name
    paint_plan $plan
    ::magic::save $name
    ::magic::gds write [file join $folder $name.gds]
}

# paint a ring of tap diffusion, contacts, local interconnect and metal 1
proc lah::magic::ring {type outer} {
    set rules $lah::rules
    set width [dict get $rules ring_width]
    set metal [dict get $rules ring_metal]
    set diffusion [expr {$type eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$type eq "ntap" ? "nsc" : "psc"}]
    set cut 170
    lassign $outer x0 y0 x1 y1

    # end the side cuts a cut space short of the top and bottom cuts, because
    # the corners would otherwise bring two cuts too close on the diagonal
    set corner [expr {($width - $cut) / 2 + $cut + 190}]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    foreach side $sides horizontal {1 1 0 0} {
        paint_rect $diffusion $side
        set end [expr {$horizontal ? $width : $corner}]
        foreach {type size trim} [list locali $cut 0 $contact $cut $end mcon $cut $end metal1 $metal 0] {
            paint_rect $type [strip $side $horizontal $size $trim]
        }
    }
}

# a centred strip of a side, its ends trimmed
proc lah::magic::strip {side horizontal size trim} {
    lassign $side x0 y0 x1 y1
    if {$horizontal} {
        set inset [expr {($y1 - $y0 - $size) / 2}]
        return [list [expr {$x0 + $trim}] [expr {$y0 + $inset}] [expr {$x1 - $trim}] [expr {$y1 - $inset}]]
    }
    set inset [expr {($x1 - $x0 - $size) / 2}]
    return [list [expr {$x0 + $inset}] [expr {$y0 + $trim}] [expr {$x1 - $inset}] [expr {$y1 - $trim}]]
}

# draw a placed pair into its own cell
proc lah::magic::draw {plan unit folder} {
    set name [dict get $plan name]
    ::magic::load $name
    place_units $plan $unit
    paint_plan $plan
    ::magic::save $name
    ::magic::gds write [file join $folder $name.gds]
}

# place the unit cells of a plan in the edit cell
proc lah::magic::place_units {plan unit} {
    set index 0
    foreach placed [dict get $plan units] {
        lassign $placed role orient x dy
        box $x $dy $x $dy
        ::magic::getcell $unit [expr {$orient eq "MX" ? "v" : "0"}] child 0 0 parent [um $x] [um $dy]
        ::magic::identify "${role}_$index"
        incr index
    }
}

# paint wires on the paint type of their layer, and each via as a square contact of its type and size
proc lah::magic::paint_wires {rects types vias sizes} {
    foreach item $rects {
        lassign $item layer x0 y0 x1 y1
        paint_rect [dict get $types $layer] [list $x0 $y0 $x1 $y1]
    }
    foreach item $vias {
        lassign $item via cx cy
        lassign [dict get $sizes $via] type size
        paint_rect $type [lah::square $cx $cy $size]
    }
}

# paint wells, wires, vias, rings and port labels
proc lah::magic::paint_plan {plan} {
    if {[llength [dict get $plan well]]} {
        paint_rect nwell [dict get $plan well]
    }
    set names {m1 metal1 m2 metal2 m3 metal3}
    paint_wires [dict get $plan rects] $names [dict get $plan vias] {via1 {via1 260} via2 {via2 280}}
    foreach item [dict get $plan rings] {
        lassign $item type net x0 y0 x1 y1
        ring $type [list $x0 $y0 $x1 $y1]
    }

    # label every port on its metal
    foreach item [dict get $plan labels] {
        lassign $item layer x y text
        box [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
        ::magic::label $text FreeSans 0.2um 0 0 0 c [dict get $names $layer]
        ::magic::port make
    }
}

# draw one unit capacitor with the kit's generator and read its abstract
proc lah::magic::unit_cap {prim folder} {
    set model [dict get $prim device model]
    set name [lah::unit_name $prim]
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w [lah::um [dict get $prim w]] l [lah::um [dict get $prim l]] nx 1 ny 1 guard 0]]
    set layers [lah::layer_arguments [dict get [lah::cap_table] layers]]
    return [generate $model $name $params $folder capunit.py $layers]
}

# draw a placed capacitor array into its own cell
proc lah::magic::draw_cap {plan unit folder} {
    set table [lah::cap_table]
    set metals [dict get $table metals]
    set name [dict get $plan name]
    ::magic::load $name

    # place the unit capacitors
    set index 0
    foreach placed [dict get $plan units] {
        lassign $placed cell column row x y
        box $x $y $x $y
        ::magic::getcell $unit 0 child 0 0 parent [um $x] [um $y]
        ::magic::identify "${cell}_$index"
        incr index
    }

    # paint wires and vias
    paint_wires [dict get $plan rects] $metals [dict get $plan vias] [dict get $table vias]

    # label every port over its whole pin
    label_pins [dict get $plan labels] $metals
    ::magic::save $name
    ::magic::gds write [file join $folder $name.gds]
}

# label each port over its whole pin box, on the paint type of its layer
proc lah::magic::label_pins {labels types} {
    foreach item $labels {
        lassign $item layer x0 y0 x1 y1 text
        box $x0 $y0 $x1 $y1
        ::magic::label $text FreeSans 0.2um 0 0 0 c [dict get $types $layer]
        ::magic::port make
    }
}

# draw a routed block: its primitive cells, wires, vias and port labels
proc lah::magic::draw_block {plan folder} {
    set name [dict get $plan name]
    set types {m2 metal2 m3 metal3 m4 metal4}
    ::magic::load $name
    foreach cell [dict get $plan cells] {
        lassign $cell prim gds x y
        box $x $y $x $y
        ::magic::getcell $prim 0 child 0 0 parent [um $x] [um $y]
        ::magic::identify ${prim}_0
    }
    set sizes [list via2 [list via2 [lah::route_rule via2]] via3 [list via3 [lah::route_rule via3]]]
    paint_wires [dict get $plan rects] $types [dict get $plan vias] $sizes
    label_pins [dict get $plan labels] $types
    ::magic::save $name
    set gds [file join $folder $name.gds]
    ::magic::gds write $gds

    # Magic writes a resistor cell's marker (79/20 or 86/20, by model) only
    # where that cell is the top, so copy it from each resistor cell's own GDS
    set resistors {}
    foreach cell [dict get $plan cells] {
        lassign $cell prim own
        set device [lah::device_of "lah::block" [dict get $lah::prims $prim call dev]]
        if {[dict get $device class] eq "res"} {
            dict lappend resistors [resistor_marker [dict get $device model]] $prim=$own
        }
    }
    dict for {marker cells} $resistors {
        exec $::env(PYTHON_EXE) [file join $lah::home markers.py] $gds $marker {*}$cells
    }
}

# name the marker layer of a resistor model, the last of the layers that make it in the kit table
proc lah::magic::resistor_marker {model} {
    if {![dict exists $lah::table check devices $model]} {
        error "lah::block: the kit table gives no layers of resistor $model"
    }
    return [lindex [dict get $lah::table check devices $model] end]
}
