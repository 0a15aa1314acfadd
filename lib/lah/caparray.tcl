# Binary-weighted capacitor array

# Every length here is in nanometres. A plan is a list of rows of unit cells,
# top row first; each cell is a bit index, T for the terminating unit or D
# for a dummy.

namespace eval lah {
    variable largest_bits 8
    variable largest_dummyring 4
    variable dummy_net vss
}

# load the selected kit's capacitor array table
proc lah::cap_table {} {
    variable kit
    variable home
    need_kit lah::caparray
    return [namespace eval ::lah::tables [list source [file join $home kits ${kit}_cap.tcl]]]
}

# define a binary-weighted array of unit capacitors
proc lah::caparray {name args} {
    need_kit lah::caparray
    variable prims
    variable order
    variable largest_bits
    variable largest_dummyring
    set command "lah::caparray $name"
    check_name $command $name
    set o [options $command {dev "" bits "" w "" l "" dummyring 1 centroid 0} {dev bits} $args centroid]

    # take a capacitor of the kit
    set device [device_of $command [dict get $o dev]]
    if {[dict get $device class] ne "cap"} {
        error "$command: device [dict get $o dev] is a [dict get $device class], a capacitor array needs a capacitor"
    }
    set bits [count $command -bits [dict get $o bits] 1 $largest_bits]
    set ring [count $command -dummyring [dict get $o dummyring] 0 $largest_dummyring]

    # hold the unit's sides to what the kit and the array's wiring can draw
    set table [cap_table]
    set sides {}
    foreach option {w l} {
        set value [dict get $o $option]
        if {$value eq ""} {
            set value [um [dict get $table side_default]]
            dict set o $option $value
        }
        lappend sides [cap_side $command $option $value $table]
    }
    lassign $sides w l
    set centroid [dict get $o centroid]
    set plan [ring_plan [arrange_caparray $bits $centroid] $ring]

    dict set prims $name [dict create type caparray call $o device $device \
        w $w l $l bits $bits dummyring $ring centroid $centroid plan $plan]
    lappend order $name
    return $name
}

# hold a unit's side to what the kit and the array's wiring can draw
proc lah::cap_side {command option value table} {
    variable rules
    set side [nm $command -$option $value]
    set least [dict get $table side_min]
    set most [dict get $table side_max]
    if {$side < $least} {
        error "$command: -$option [um $side] um is below [um $least] um, the least unit side whose top plate holds the via to the common top plate on this kit"
    }
    if {$side > $most} {
        error "$command: -$option [um $side] um is above [um $most] um, the largest unit side of the library on this kit"
    }
    if {[dict exists $rules device_step] && $side % [dict get $rules device_step]} {
        error "$command: -$option [um $side] um is no multiple of [dict get $rules device_step] nm; the kit's generator grows each side from the centre"
    }
    return $side
}

# give each unit cell its bit, about one centre or in order
proc lah::arrange_caparray {bits centroid} {
    set rows [expr {1 << ($bits / 2)}]
    set columns [expr {1 << (($bits + 1) / 2)}]

    # fill the rows in order: the terminating unit, then each bit's units
    if {!$centroid} {
        set cells T
        for {set k 0} {$k < $bits} {incr k} {
            lappend cells {*}[lrepeat [expr {1 << $k}] $k]
        }
        set plan {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend plan [lrange $cells [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        }
        return $plan
    }

    # group the cells that mirror into each other about both centre lines,
    # in doubled coordinates from the centre, nearest group first
    set groups {}
    for {set y [expr {$rows - 1}]} {$y >= 0} {incr y -2} {
        for {set x [expr {$columns - 1}]} {$x >= 1} {incr x -2} {
            lappend groups [list [expr {$x * $x + $y * $y}] $y $x]
        }
    }
    set groups [lsort -integer -index 0 [lsort -integer -index 1 \
        [lsort -integer -index 2 $groups]]]

    # put bit 0 and the terminating unit on one diagonal of the centre group,
    # and bit 1 on the other
    set grid [lrepeat $rows [lrepeat $columns ""]]
    set assign {{grid x y value} {
        upvar 1 $grid cells
        set rows [llength $cells]
        set columns [llength [lindex $cells 0]]
        lset cells [expr {($rows - 1 - $y) / 2}] [expr {($columns - 1 + $x) / 2}] $value
    }}
    apply $assign grid 1 [expr {$rows > 1}] 0
    apply $assign grid -1 [expr {$rows > 1 ? -1 : 0}] T
    if {$bits > 1} {
        apply $assign grid -1 1 1
        apply $assign grid 1 -1 1
    }

    # give each further bit of 2^k units 2^(k-2) groups of four
    set next 1
    for {set k 2} {$k < $bits} {incr k} {
        for {set j 0} {$j < (1 << ($k - 2))} {incr j} {
            lassign [lindex $groups $next] -> y x
            incr next
            foreach sx {1 -1} {
                foreach sy {1 -1} {
                    apply $assign grid [expr {$sx * $x}] [expr {$sy * $y}] $k
                }
            }
        }
    }
    return $grid
}

# surround a plan with K rings of dummy cells
proc lah::ring_plan {plan ring} {
    set columns [expr {[llength [lindex $plan 0]] + 2 * $ring}]
    set full [lrepeat $ring [lrepeat $columns D]]
    set side [lrepeat $ring D]
    set result $full
    foreach row $plan {
        lappend result [concat $side $row $side]
    }
    return [concat $result $full]
}

# name the nets of a capacitor array: top, bits, terminating unit, dummies
proc lah::terminal_nets_caparray {prim} {
    variable dummy_net
    set nets top
    for {set k 0} {$k < [dict get $prim bits]} {incr k} {
        lappend nets b$k
    }
    lappend nets bt
    if {[dict get $prim dummyring] > 0} {
        lappend nets $dummy_net
    }
    return $nets
}

# name the net of a plan cell
proc lah::cell_net {cell} {
    variable dummy_net
    if {$cell eq "D"} {
        return $dummy_net
    }
    return [expr {$cell eq "T" ? "bt" : "b$cell"}]
}

# write the schematic of a capacitor array, top plate first on each unit
proc lah::schematic_caparray {name} {
    variable prims
    set prim [dict get $prims $name]
    set model [dict get $prim device model]
    set size "w=[size [dict get $prim w]] l=[size [dict get $prim l]]"
    set lines [list "* $name: lah caparray written by lah::schematic from its call" \
        ".subckt $name [join [ports $name]]"]
    for {set k 0} {$k < [dict get $prim bits]} {incr k} {
        lappend lines "X${name}_b$k top b$k $model $size m=[expr {1 << $k}]"
    }
    lappend lines "X${name}_bt top bt $model $size m=1" ".ends $name"
    return "[join $lines \n]\n"
}

# state what a capacitor array's call asks for, in nanometres
proc lah::record_caparray {name} {
    variable prims
    variable dummy_net
    set prim [dict get $prims $name]
    set lines [list "primitive $name caparray" \
        "device [dict get $prim device model] cap" \
        "unit [dict get $prim w] [dict get $prim l]" \
        "dummyring [dict get $prim dummyring]" \
        "centroid [dict get $prim centroid]" \
        "top top"]
    for {set k 0} {$k < [dict get $prim bits]} {incr k} {
        lappend lines "bit b$k [expr {1 << $k}]"
    }
    lappend lines "bit bt 1"
    if {[dict get $prim dummyring] > 0} {
        lappend lines "dummy $dummy_net"
    }
    foreach row [dict get $prim plan] {
        lappend lines "plan [join $row]"
    }
    return $lines
}

# place a capacitor array on a grid of unit cells and route its nets
#
# Each unit's bottom plate drops on a stub to a track of its net in the
# channel below its row, and the tracks end on one spine per net at the
# left. Each active top plate rises by one via to a bar over its row, and
# the bars meet at the right. A dummy's top plate drops onto its own stub.
# Every spine and the right bar rise above the top row to a stack of vias
# down to a metal 2 pin, which runs up to the cell's top edge.
proc lah::place_caparray {name unit} {
    variable prims
    set prim [dict get $prims $name]
    set table [cap_table]
    set rules [dict get $table rules]
    foreach key [dict keys $rules] {
        set $key [dict get $rules $key]
    }
    set plan [dict get $prim plan]
    lassign [dict get $unit cap] cx0 cy0 cx1 cy1
    lassign [dict get $unit bottom] bx0 by0 bx1 by1
    lassign [dict get $unit top] tx0 ty0 tx1 ty1
    lassign [dict get $unit ext] ex0 ey0 ex1 ey1

    # put the stub under the capacitor's centre and the dummy's short below the plate
    set stub_x [snap [expr {($cx0 + $cx1) / 2.0}]]
    set up_x [snap [expr {($tx0 + $tx1) / 2.0}]]
    set up_y [snap [expr {($ty0 + $ty1) / 2.0}]]
    set land [expr {max($stub_land, $short_width)}]
    set short_y [expr {$by0 - $short_gap - $land / 2}]
    set short_bottom [expr {$short_y - $land / 2}]
    set overlap [snap [expr {($cy0 - $by0) / 2.0}]]

    # stack as many tracks in each channel as the busiest row has nets
    set bits [lsort -integer [lmap cell [lsort -unique [concat {*}$plan]] {
        if {![string is integer -strict $cell]} continue
        set cell
    }]]
    set order [lmap cell [concat D T $bits] {cell_net $cell}]
    set slots {}
    set count 0
    foreach row $plan {
        set nets [lsort -unique [lmap cell $row {cell_net $cell}]]
        set present [lmap net $order {
            if {$net ni $nets} continue
            set net
        }]
        lappend slots $present
        set count [expr {max($count, [llength $present])}]
    }
    set channel_top [expr {min($by0, $short_bottom) - $track_space}]
    set channel_bottom [expr {$channel_top - $count * $track_width - ($count - 1) * $track_space}]

    # space the cells by every layer's rule
    set pitch_x [snap_up [expr {max($ex1 - $ex0 + $stub_space, $tx1 - $tx0 + $plate_space, \
        $cx1 - $cx0 + $cap_space)}] 10]
    set pitch_y [snap_up [expr {max($ey1 - $channel_bottom + $stub_space, \
        $ty1 - $short_bottom + $plate_space, $cy1 - $cy0 + $cap_space)}] 10]

    set units {}
    set rects {}
    set vias {}
    set tracks {}
    set bars {}
    set columns [llength [lindex $plan 0]]
    set rows [llength $plan]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {-$row * $pitch_y}]
        set reach {}
        for {set column 0} {$column < $columns} {incr column} {
            set cell [lindex $plan $row $column]
            set net [cell_net $cell]
            set x [expr {$column * $pitch_x}]
            lappend units [list $cell $column $row $x $y]

            # drop the bottom plate to its track
            set slot [lsearch -exact [lindex $slots $row] $net]
            set track_y1 [expr {$y + $channel_top - $slot * ($track_width + $track_space)}]
            set track_y0 [expr {$track_y1 - $track_width}]
            set sx [expr {$x + $stub_x}]
            lappend rects [list stub [expr {$sx - $stub_width / 2}] $track_y0 \
                [expr {$sx + $stub_width / 2}] [expr {$y + $by0 + $overlap}]]
            lappend vias [list track $sx [expr {($track_y0 + $track_y1) / 2}]]
            dict lappend reach $net $sx

            # tie a dummy's top plate to its stub, and raise an active one
            if {$cell eq "D"} {
                set half [expr {$short_width / 2}]
                set sy [expr {$y + $short_y}]
                lappend rects [list plate [expr {$sx - $half}] [expr {$y + $short_bottom}] \
                    [expr {$sx + $half}] [expr {$y + $ty0 + $overlap}]]
                lappend rects [list stub {*}[square $sx $sy $stub_land]]
                lappend vias [list short $sx $sy]
            } else {
                lappend vias [list up [expr {$x + $up_x}] [expr {$y + $up_y}]]
                dict lappend bars $row [expr {$x + $up_x}]
            }
        }
        dict for {net xs} $reach {
            set slot [lsearch -exact [lindex $slots $row] $net]
            set track_y1 [expr {$y + $channel_top - $slot * ($track_width + $track_space)}]
            dict lappend tracks $net [list [tcl::mathfunc::max {*}$xs] [expr {$track_y1 - $track_width}] $track_y1]
        }
    }

    # raise every pin stack to one height above the top row, clear of its shapes
    set stacks [dict get $table stacks]
    set widest $up_width
    foreach stack [dict values $stacks] {
        foreach pad [dict get $stack pads] {
            set widest [expr {max($widest, [lindex $pad 1])}]
        }
    }
    set stack_y [expr {$ey1 + $pin_space + $widest / 2}]
    set edge [expr {$stack_y + $widest / 2 + $pin_reach}]

    # run each track left to its net's spine, each spine on a metal 2 track
    set m2_pitch [dict get $lah::rules m2_pitch]
    set first [expr {($ex0 - $stub_space - $stub_width / 2) / $m2_pitch * $m2_pitch}]
    set spine_pitch [snap_up [expr {$stub_width + $stub_space}] $m2_pitch]
    set spine_nets [lmap net $order {
        if {![dict exists $tracks $net]} continue
        set net
    }]
    set pins {}
    set index 0
    foreach net $spine_nets {
        set spine_x [expr {$first - $index * $spine_pitch}]
        set low {}
        foreach wire [dict get $tracks $net] {
            lassign $wire right y0 y1
            lappend rects [list track [expr {$spine_x - $stub_width / 2}] $y0 \
                [expr {$right + $stub_width / 2}] $y1]
            lappend vias [list track $spine_x [expr {($y0 + $y1) / 2}]]
            lappend low $y0
        }
        lappend rects [list stub [expr {$spine_x - $stub_width / 2}] [tcl::mathfunc::min {*}$low] \
            [expr {$spine_x + $stub_width / 2}] [expr {$stack_y + $stub_width / 2}]]
        dict set pins $net [pin_stack [dict get $stacks stub] $spine_x $stack_y $edge $pin_width]
        incr index
    }

    # join the top plate bars by one bar at the right, which rises to its stack
    set join_x [snap_up [expr {($columns - 1) * $pitch_x + $ex1 + $up_width / 2}] $m2_pitch]
    set half [expr {$up_width / 2}]
    set ys {}
    dict for {row xs} $bars {
        set y [expr {-$row * $pitch_y + $up_y}]
        lappend rects [list up [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] \
            [expr {$join_x + $half}] [expr {$y + $half}]]
        lappend ys $y
    }
    lappend rects [list up [expr {$join_x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$join_x + $half}] [expr {$stack_y + $half}]]
    dict set pins top [pin_stack [dict get $stacks up] $join_x $stack_y $edge $pin_width]

    # draw each stack and its pin, in the order of the ports
    set labels {}
    set listed {}
    foreach net [concat top [lmap cell [concat $bits T D] {cell_net $cell}]] {
        if {![dict exists $pins $net]} {
            continue
        }
        lassign [dict get $pins $net] stack_rects stack_vias pin
        lappend rects {*}$stack_rects
        lappend vias {*}$stack_vias
        lappend labels [list pin {*}$pin $net]
        lappend listed [list $net top {*}$pin]
    }

    return [dict create name $name pitch [list $pitch_x $pitch_y] units $units rects $rects \
        vias $vias labels $labels pins $listed]
}

# give the pads, vias and metal 2 pin of one stack from a net's metal down to
# a pin that runs up to the cell's edge
proc lah::pin_stack {stack x y edge width} {
    set rects [lmap pad [dict get $stack pads] {
        lassign $pad metal size
        list $metal {*}[square $x $y $size]
    }]
    set vias [lmap kind [dict get $stack vias] {list $kind $x $y}]
    set half [expr {$width / 2}]
    set pin [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $edge]
    lappend rects [list pin {*}$pin]
    return [list $rects $vias $pin]
}

# pass the capacitor array's layers, labels and connections to lah::check
proc lah::cap_check_arguments {} {
    variable kit
    variable home
    if {![file exists [file join $home kits ${kit}_cap.tcl]]} {
        return {}
    }
    set check [dict get [cap_table] check]
    set arguments {}
    dict for {name pair} [dict get $check layers] {
        lappend arguments cap.$name=$pair
    }
    dict for {name pair} [dict get $check labels] {
        lappend arguments cap.$name.label=$pair
    }
    lappend arguments capstack=[join [dict get $check stack] ,] capcut=[dict get $check cut]
    return $arguments
}
