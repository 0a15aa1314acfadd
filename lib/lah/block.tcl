# Blocks of primitives

namespace eval lah {
    variable block {}
}

# define the block that places and routes the list's primitives
proc lah::block {name args} {
    need_kit lah::block
    variable block
    variable prims
    set command "lah::block $name"
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "$command: a block name must start with a lower-case letter and hold only a-z, 0-9 and _"
    }
    if {[llength $block]} {
        error "$command: the list defines block [dict get $block name] already, and a list builds one block"
    }
    if {[dict exists $prims $name]} {
        error "$command: a primitive named '$name' exists already"
    }
    set o [options $command {netlist "" floorplan "" supplies {vdd vss}} {netlist floorplan} $args]
    set rows [read_floorplan $command [dict get $o floorplan]]
    set supplies [dict get $o supplies]
    if {![llength $supplies]} {
        error "$command: -supplies names no net"
    }
    set block [dict create name $name call $o netlist [dict get $o netlist] rows $rows supplies $supplies]
    return $name
}

# read the rows of a floorplan, each a list of cells or {cell pin other pin}
proc lah::read_floorplan {command floorplan} {
    if {![llength $floorplan]} {
        error "$command: -floorplan holds no row"
    }
    set rows {}
    foreach row $floorplan {
        if {![llength $row]} {
            error "$command: -floorplan has an empty row"
        }
        set cells {}
        foreach item $row {
            if {[llength $item] == 1} {
                lappend cells [list $item]
            } elseif {[llength $item] == 4} {
                lappend cells $item
            } else {
                error "$command: a floorplan cell is a primitive's name or {NAME PIN OTHER PIN}, got '$item'"
            }
        }
        lappend rows $cells
    }
    return $rows
}

# read one subcircuit of a SPICE file: its ports and its instances
proc lah::read_subckt {command path name} {
    if {![file readable $path]} {
        error "$command: cannot read netlist $path"
    }
    return [parse_subckt $command $path [read_file $path] $name]
}

# split one subcircuit of SPICE text into its ports and its instances
proc lah::parse_subckt {command path text name} {
    set text [string map {"\n+" " "} $text]
    set ports ""
    set instances {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {[string index $first 0] ne "x"} {
            error "$command: $path line $number: the block holds only subcircuit and kit device instances (X lines), got '[lindex $words 0]'"
        }
        lappend instances [read_instance $command $path $number $words]
    }
    if {!$inside} {
        error "$command: netlist $path holds no .subckt $name"
    }
    return [list $ports $instances]
}

# split an instance line into its name, nodes, model and parameters
proc lah::read_instance {command path number words} {
    set params {}
    set rest [lrange $words 1 end]
    while {[llength $rest] && [string first = [lindex $rest end]] > 0} {
        lassign [split [lindex $rest end] =] key value
        dict set params [string tolower $key] $value
        set rest [lrange $rest 0 end-1]
    }
    if {[llength $rest] < 2} {
        error "$command: $path line $number: instance [lindex $words 0] has no nodes or no model"
    }
    return [list [lindex $words 0] [lrange $rest 0 end-1] [lindex $rest end] $params]
}

# hold each primitive to its instances in the block's netlist, and map its ports to the block's nets
proc lah::claim_instances {} {
    variable block
    variable prims
    variable order
    set name [dict get $block name]
    set command "lah::block $name"
    lassign [read_subckt $command [dict get $block netlist] $name] ports instances
    set by_name {}
    foreach instance $instances {
        dict set by_name [lindex $instance 0] $instance
    }

    set claimed {}
    set nets {}
    set inner {}
    set touched {}
    foreach prim $order {
        lassign [parse_subckt $command "the schematic of $prim" [schematic $prim] $prim] own_ports own
        set terminals [terminal_nets [dict get $prims $prim]]
        if {[has_source [dict get $prims $prim]]} {
            lappend terminals s
        }

        # a device of one strip keeps its own name in a block
        if {[llength $own] == 1 && [lindex $own 0 0] eq "X${prim}_1"} {
            lset own 0 0 X$prim
        }
        set map {}
        set origin {}
        foreach instance $own {
            lassign $instance instance_name own_nodes model params
            if {![dict exists $by_name $instance_name]} {
                error "$command: primitive $prim needs instance $instance_name, which netlist [dict get $block netlist] lacks"
            }
            if {[dict exists $claimed $instance_name]} {
                error "$command: instance $instance_name is claimed by two primitives, [dict get $claimed $instance_name] and $prim"
            }
            dict set claimed $instance_name $prim
            lassign [dict get $by_name $instance_name] - nodes block_model block_params
            compare_instance $command $prim $instance_name $model $params $block_model $block_params
            if {[llength $nodes] != [llength $own_nodes]} {
                error "$command: instance $instance_name has [llength $nodes] nodes in the netlist and [llength $own_nodes] in $prim"
            }
            foreach own_net $own_nodes net $nodes {
                if {[dict exists $map $own_net] && [dict get $map $own_net] ne $net} {
                    error "$command: net $own_net of $prim meets [dict get $map $own_net] at [dict get $origin $own_net] and $net at $instance_name in the netlist"
                }
                if {![dict exists $map $own_net]} {
                    dict set map $own_net $net
                    dict set origin $own_net $instance_name
                }
                dict lappend touched $net $prim $instance_name
            }
        }

        # ring and shield nets are block nets of their own name
        foreach port $own_ports {
            if {$port in $terminals} {
                continue
            }
            if {[dict exists $map $port] && [dict get $map $port] ne $port} {
                error "$command: ring net $port of $prim is [dict get $map $port] at [dict get $origin $port] in the netlist"
            }
            dict set map $port $port
        }
        dict set nets $prim [dict filter $map script {key value} {expr {$key in $own_ports}}]
        dict set inner $prim [dict filter $map script {key value} {expr {$key ni $own_ports}}]
    }

    # keep each primitive's inner nets inside it, so that a tap moved along a string is refused here
    dict for {prim map} $inner {
        dict for {own_net net} $map {
            set own [instances_on $touched $net $prim 1]
            set others [instances_on $touched $net $prim 0]
            if {$net in $ports || [llength $others]} {
                set where [expr {$net in $ports ? "a port of the block" : "met by [join $others {, }]"}]
                error "$command: inner net $own_net of $prim ([join $own {, }]) is $net in the netlist, which is $where"
            }
        }
    }
    set unclaimed [lmap instance $instances {
        set instance_name [lindex $instance 0]
        if {[dict exists $claimed $instance_name]} continue
        set instance_name
    }]
    if {[llength $unclaimed]} {
        error "$command: no primitive of the call list claims [join $unclaimed {, }]"
    }
    dict set block ports $ports
    dict set block nets $nets
}

# name the instances on a net, of one primitive or of every other, as
# "Xname" or "prim (Xname, ...)"
proc lah::instances_on {touched net prim own} {
    set found {}
    foreach {other instance} [dict get $touched $net] {
        if {($other eq $prim) == $own} {
            dict lappend found $other $instance
        }
    }
    if {$own} {
        return [lsort -unique -dictionary [dict get $found $prim]]
    }
    return [lmap {other names} $found {format "%s (%s)" $other [join [lsort -unique -dictionary $names] {, }]}]
}

# hold one instance's model and sizes to the netlist's
proc lah::compare_instance {command prim instance model params block_model block_params} {
    if {$model ne $block_model} {
        error "$command: instance $instance is $block_model in the netlist but $model in $prim"
    }

    # a size that the primitive leaves at its default must be absent, or m=1
    foreach key {w l m} {
        if {[dict exists $params $key] || ![dict exists $block_params $key]} {
            continue
        }
        set value [dict get $block_params $key]
        if {$key ne "m" || [spice_number $value] != 1} {
            error "$command: instance $instance has $key=$value in the netlist, which $prim does not give"
        }
    }
    dict for {key value} $params {
        if {![dict exists $block_params $key]} {
            error "$command: instance $instance has no $key in the netlist, but $key=$value in $prim"
        }
        set other [dict get $block_params $key]
        set a [spice_number $value]
        set b [spice_number $other]
        if {$a eq "" || $b eq "" || abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
            error "$command: instance $instance has $key=$other in the netlist but $key=$value in $prim"
        }
    }
}

# read a SPICE number with an optional scale suffix
proc lah::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        return ""
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# refuse a block whose floorplan or netlist disagrees with the list
proc lah::check_block {} {
    variable block
    variable prims
    variable order
    set command "lah::block [dict get $block name]"

    # every primitive stands in exactly one place of the floorplan
    set placed {}
    foreach row [dict get $block rows] {
        foreach item $row {
            set prim [lindex $item 0]
            if {![dict exists $prims $prim]} {
                error "$command: the floorplan names $prim, which the list does not define"
            }
            if {$prim in $placed} {
                error "$command: the floorplan places $prim twice"
            }
            lappend placed $prim
        }
    }
    set missing {}
    foreach prim $order {
        if {$prim ni $placed} {
            lappend missing $prim
        }
    }
    if {[llength $missing]} {
        error "$command: the floorplan leaves out [join $missing {, }]"
    }

    claim_instances
    check_alignments $command
}

# hold each alignment of the floorplan to known pins of cells in other rows
proc lah::check_alignments {command} {
    variable block
    variable prims
    foreach row [dict get $block rows] {
        foreach item $row {
            if {[llength $item] != 4} {
                continue
            }
            lassign $item prim pin other other_pin
            if {![dict exists $prims $other]} {
                error "$command: $prim is aligned to $other, which the list does not define"
            }
            if {[lsearch -exact [lmap cell $row {lindex $cell 0}] $other] >= 0} {
                error "$command: $prim is aligned to $other in its own row"
            }
            foreach {cell port} [list $prim $pin $other $other_pin] {
                if {$port ni [ports $cell]} {
                    error "$command: $cell has no port $port to align; ports: [join [ports $cell] {, }]"
                }
            }
        }
    }
    placing_order $command
}

# order the floorplan's cells so that each follows the cell before it in its
# row and the cell it is aligned to, and refuse a cycle with its cells
proc lah::placing_order {command} {
    variable block
    set waits {}
    foreach row [dict get $block rows] {
        set previous ""
        foreach item $row {
            set prim [lindex $item 0]
            dict set waits $prim {}
            if {$previous ne ""} {
                dict lappend waits $prim $previous
            }
            if {[llength $item] == 4} {
                dict lappend waits $prim [lindex $item 2]
            }
            set previous $prim
        }
    }

    # take the first cell in floorplan order whose cells are all placed
    set order {}
    set left [dict keys $waits]
    while {[llength $left]} {
        set next ""
        foreach prim $left {
            if {![llength [unplaced [dict get $waits $prim] $left]]} {
                set next $prim
                break
            }
        }
        if {$next eq ""} {
            set cycle [waiting_cycle $waits $left]
            set steps [lmap prim [lrange $cycle 0 end-1] other [lrange $cycle 1 end] {list $prim waits for $other}]
            error "$command: the floorplan's alignments and rows form a cycle, so no cell of it can stand first: [join $steps {, }]"
        }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    return $order
}

# keep the cells of a list that are still left unplaced
proc lah::unplaced {cells left} {
    return [lmap prim $cells {
        if {$prim ni $left} continue
        set prim
    }]
}

# follow the waits among cells left unplaced until a cell comes round again;
# every such cell waits for another one left
proc lah::waiting_cycle {waits left} {
    set path [list [lindex $left 0]]
    while 1 {
        set other [lindex [unplaced [dict get $waits [lindex $path end]] $left] 0]
        set seen [lsearch -exact $path $other]
        lappend path $other
        if {$seen >= 0} {
            return [lrange $path $seen end]
        }
    }
}

# place, route and draw the block from its built primitive cells
proc lah::build_block {backend cells_out out} {
    variable block
    variable order
    variable home
    set name [dict get $block name]
    puts "lah: placing and routing block $name"

    # read each primitive cell's box from its GDS
    set boxes {}
    foreach prim $order {
        set gds [file join $cells_out gds $prim.gds]
        if {[catch {exec $::env(PYTHON_EXE) [file join $home bbox.py] $gds $prim 2>@1} output]} {
            error "lah::block $name: cannot read the box of $prim: $output"
        }
        dict set boxes $prim [lrange $output 1 4]
    }

    set plan [plan_block $boxes]
    dict set plan cells [lmap cell [dict get $plan cells] {
        lassign $cell prim x y
        list $prim [file join $cells_out gds $prim.gds] $x $y
    }]
    foreach entry [dict get $plan matched] {
        lassign $entry prim ports lengths
        puts "lah::block $name: matched nets [join $ports {, }] of $prim have branches of [join [lmap length $lengths {um $length}] {, }] um"
        if {[llength [lsort -unique $lengths]] > 1} {
            error "lah::block $name: the matched nets [join $ports {, }] of $prim have branches of unequal length: [join $lengths {, }] nm"
        }
    }
    ${backend}::draw_block $plan [file join $out gds]
    record_block $plan [file join $out $name.lah] [file tail $cells_out]
    puts "lah: wrote [file join $out gds $name.gds] and [file join $out $name.lah]"
}

# write the block's record: its calls and where each primitive stands
proc lah::record_block {plan path folder} {
    variable kit
    variable rules
    variable calls
    variable block
    set name [dict get $block name]
    set lines [list "# block record of $name on $kit, written by lah::build from the calls below" \
        "kit $kit" "grid [dict get $rules grid]"]
    foreach words [dict get $calls $name] {
        lappend lines [call_line $words]
    }
    lappend lines "block $name"
    foreach place [dict get $plan places] {
        set prim [lindex $place 0]
        lappend lines "place $prim [file join $folder $prim.lah] [join [lrange $place 1 end]]"
    }
    write_lines $path $lines
}
