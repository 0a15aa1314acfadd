# Row placer and router

# Every length here is in nanometres; a rectangle is {x0 y0 x1 y1}.

proc lah::rect_union {a b} {
    if {![llength $a]} {
        return $b
    }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
        [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

proc lah::rect_grow {r d} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

# move a unit's rectangle to its place, mirrored about y = 0 for MX
proc lah::rect_place {r orient dx dy} {
    lassign $r x0 y0 x1 y1
    if {$orient eq "MX"} {
        return [list [expr {$x0 + $dx}] [expr {$dy - $y1}] [expr {$x1 + $dx}] [expr {$dy - $y0}]]
    }
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc lah::square {cx cy size} {
    set half [expr {$size / 2}]
    return [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
}

proc lah::snap_up {value step} {
    return [expr {(($value + $step - 1) / $step) * $step}]
}

proc lah::snap {value} {
    variable rules
    set grid [dict get $rules grid]
    return [expr {int(floor(double($value) / $grid + 0.5)) * $grid}]
}

proc lah::centre_x {r} {
    lassign $r x0 y0 x1 y1
    return [snap [expr {($x0 + $x1) / 2.0}]]
}

# unit pitch: each layer's width plus the kit's spacing for it
proc lah::unit_pitch {unit} {
    variable rules
    set pitch 0
    dict for {layer space} [dict get $rules pitch_space] {
        if {[dict exists $unit span $layer]} {
            lassign [dict get $unit span $layer] x0 x1
            set pitch [expr {max($pitch, $x1 - $x0 + $space)}]
        }
    }
    return [snap_up $pitch [expr {2 * [dict get $rules grid]}]]
}

# place a primitive by its type
proc lah::place {name unit} {
    variable prims
    return [place_[dict get $prims $name type] $name $unit]
}

# place a pair: A gate up, B mirrored, the two source tracks joined
proc lah::place_pair {name unit} {
    set roles {
        A {orient R0 g {above 0 ga} d {below 1 da} s {below 2 s}}
        B {orient MX g {below 0 gb} d {above 1 db} s {above 2 s}}
    }
    return [place_row $name $unit $roles {{{below 2} {above 2}}}]
}

# place a mirror: every unit gate up, the gate track joined to the reference drains
proc lah::place_mirror {name unit} {
    set roles {
        R {orient R0 g {above 0 ref} d {below 0 ref} s {below 2 s}}
        O {orient R0 g {above 0 ref} d {below 1 out} s {below 2 s}}
    }
    return [place_row $name $unit $roles {{{above 0} {below 0}}}]
}

# put a guard ring round the content, its well and its shield ring
proc lah::rings_round {content ring} {
    variable rules
    set width [dict get $rules ring_width]
    set inner [rect_grow $content [dict get $rules ring_space]]
    set outer [rect_grow $inner $width]
    set rings [list [list [dict get $ring type] [dict get $ring net] {*}$outer]]
    set well {}
    set box $outer
    if {[dict get $ring type] eq "ntap"} {
        set well [rect_grow $outer [dict get $rules well_enclose_tap]]
        set box $well
    }
    if {[dict get $ring shield] ne ""} {
        set shield [rect_grow $box [expr {[dict get $rules well_space_ptap] + $width}]]
        lappend rings [list ptap [dict get $ring shield] {*}$shield]
        set box $shield
    }
    return [list $rings $well $box $outer]
}

# place a row of units with its tracks, dummies and rings
#
# Each role names its orientation and, for each terminal g, d and s, the side
# (above or below the row), the index and the net of the track it is strapped
# to. Each join is a pair of tracks that metal 3 joins at both row ends.
proc lah::place_row {name unit roles joins} {
    variable prims
    variable rules
    set prim [dict get $prims $name]
    set ring [dict get $prim ring]
    set k [dict get $prim dummies]
    set row [concat [lrepeat $k D] [split [dict get $prim row] ""] [lrepeat $k D]]
    set count [llength $row]

    set pitch [unit_pitch $unit]
    lassign [dict get $unit diff] dx0 dy0 dx1 dy1
    set mirror [expr {$dy0 + $dy1}]
    set unit_x [centre_x [dict get $unit diff]]
    set v1 [dict get $rules via1_land]
    set v2 [dict get $rules via2_land]
    set track [expr {max($v1, $v2)}]

    # orient each unit by its role, dummies gate up
    set units {}
    set content {}
    for {set i 0} {$i < $count} {incr i} {
        set role [lindex $row $i]
        set orient [expr {$role eq "D" ? "R0" : [dict get $roles $role orient]}]
        set dy [expr {$orient eq "MX" ? $mirror : 0}]
        set x [expr {$i * $pitch}]
        lappend units [list $role $orient $x $dy]
        set content [rect_union $content [rect_place [dict get $unit ext] $orient $x $dy]]
    }

    # stack the tracks on each side, mirrored about the row
    set last 0
    dict for {role table} $roles {
        foreach terminal {g d s} {
            set last [expr {max($last, [lindex [dict get $table $terminal] 1])}]
        }
    }
    lassign $content -> bottom -> top
    set top [expr {max($top, $mirror - $bottom)}]
    set base [expr {$top + [dict get $rules m1_space]}]
    set step [expr {$track + [dict get $rules m2_space]}]
    set levels {}
    for {set index 0} {$index <= $last} {incr index} {
        set y0 [expr {$base + $index * $step}]
        set y1 [expr {$y0 + $track}]
        dict set levels [list above $index] [list $y0 $y1]
        dict set levels [list below $index] [list [expr {$mirror - $y1}] [expr {$mirror - $y0}]]
    }

    # strap each active terminal to its track
    set rects {}
    set vias {}
    set reach {}
    foreach placed $units {
        lassign $placed role orient x dy
        if {$role eq "D"} {
            continue
        }
        foreach terminal {g d s} {
            set pin [rect_place [dict get $unit $terminal] $orient $x $dy]
            lassign $pin px0 py0 px1 py1
            lassign [dict get $levels [lrange [dict get $roles $role $terminal] 0 1]] ty0 ty1
            set cx [centre_x $pin]
            set cy [expr {($ty0 + $ty1) / 2}]
            if {$terminal eq "g"} {
                set half [expr {$v1 / 2}]
                set px0 [expr {$cx - $half}]
                set px1 [expr {$cx + $half}]
            }
            if {$ty0 > $py1} {
                lappend rects [list m1 $px0 $py0 $px1 $ty1]
            } else {
                lappend rects [list m1 $px0 $ty0 $px1 $py1]
            }
            lappend rects [list m1 {*}[square $cx $cy $v1]] [list m2 {*}[square $cx $cy $v1]]
            lappend vias [list via1 $cx $cy]
            set reach [rect_union $reach [square $cx $cy $v1]]
        }
    }

    # join each pair of tracks by metal 3 at both row ends, over the end
    # dummies or just past the outer terminals, because a whole pitch past
    # a long finger leaves its diffusion out of the kit's latch-up reach
    set half [expr {$v2 / 2}]
    if {$k > 0} {
        set left [expr {$unit_x}]
        set right [expr {($count - 1) * $pitch + $unit_x}]
    } else {
        lassign $reach rx0 -> rx1
        set clear [expr {[dict get $rules m2_space] + $half}]
        set left [expr {-[snap_up [expr {$clear - $rx0}] [dict get $rules grid]]}]
        set right [snap_up [expr {$rx1 + $clear}] [dict get $rules grid]]
    }
    foreach join $joins {
        lassign [dict get $levels [lindex $join 0]] ay0 ay1
        lassign [dict get $levels [lindex $join 1]] by0 by1
        set strap_y0 [expr {min($ay0, $by0)}]
        set strap_y1 [expr {max($ay1, $by1)}]
        foreach x [list $left $right] {
            lappend rects [list m3 [expr {$x - $half}] $strap_y0 [expr {$x + $half}] $strap_y1]
            foreach y [list [expr {($ay0 + $ay1) / 2}] [expr {($by0 + $by1) / 2}]] {
                lappend rects [list m2 {*}[square $x $y $v2]]
                lappend vias [list via2 $x $y]
            }
            set content [rect_union $content [list [expr {$x - $half}] $strap_y0 [expr {$x + $half}] $strap_y1]]
        }
    }

    # run source and joined tracks to the row ends, and the others over one
    # span, so that matched tracks see the same coupling
    lassign $reach rx0 -> rx1
    set joined [concat {*}$joins]
    set tracks {}
    dict for {role table} $roles {
        foreach terminal {g d s} {
            lassign [dict get $table $terminal] side index net
            set key [list $side $index]
            if {[dict exists $tracks $key]} {
                continue
            }
            lassign [dict get $levels $key] y0 y1
            if {$terminal eq "s" || $key in $joined} {
                set x0 [expr {$left - $half}]
                set x1 [expr {$right + $half}]
            } else {
                set x0 $rx0
                set x1 $rx1
            }
            lappend rects [list m2 $x0 $y0 $x1 $y1]
            set content [rect_union $content [list $x0 $y0 $x1 $y1]]
            dict set tracks $key [list $net $x0 $y0 $x1 $y1]
        }
    }

    # label each net once, on the last of its tracks
    set labels {}
    set nets [lmap wire [dict values $tracks] {lindex $wire 0}]
    set index 0
    foreach wire [dict values $tracks] {
        lassign $wire net x0 y0 x1 y1
        incr index
        if {$net ni [lrange $nets $index end]} {
            lappend labels [list m2 [snap [expr {($x0 + $x1) / 2.0}]] [expr {($y0 + $y1) / 2}] $net]
        }
    }

    # ring the content, then the well and the shield
    set width [dict get $rules ring_width]
    lassign [rings_round $content $ring] rings well box outer
    foreach placed $rings {
        lassign $placed type net x0 y0 x1 y1
        lappend labels [list m1 [expr {$x0 + $width / 2}] [expr {$y1 - $width / 2}] $net]

        # run each track on the ring's net out to the ring's two sides
        set ends [list [expr {$x0 + $width / 2}] [expr {$x1 - $width / 2}]]
        foreach wire [dict values $tracks] {
            lassign $wire track_net -> ty0 -> ty1
            if {$track_net ne $net} {
                continue
            }
            set cy [expr {($ty0 + $ty1) / 2}]
            lappend rects [list m2 [expr {[lindex $ends 0] - $v1 / 2}] $ty0 [expr {[lindex $ends 1] + $v1 / 2}] $ty1]
            foreach x $ends {
                lappend rects [list m1 {*}[square $x $cy $v1]] [list m2 {*}[square $x $cy $v1]]
                lappend vias [list via1 $x $cy]
            }
        }
    }

    # tie each row end's dummies to the ring, by a plate symmetric about the row
    if {$k > 0} {
        lassign [dict get $unit m1] mx0 my0 mx1 my1
        set my0 [expr {min($my0, $mirror - $my1)}]
        set my1 [expr {$mirror - $my0}]
        set middle [expr {$width / 2}]
        lassign $outer ox0 -> ox1
        lappend rects [list m1 [expr {$ox0 + $middle}] $my0 [expr {($k - 1) * $pitch + $mx1}] $my1]
        lappend rects [list m1 [expr {($count - $k) * $pitch + $mx0}] $my0 [expr {$ox1 - $middle}] $my1]
    }

    return [dict create name $name pitch $pitch units $units rects $rects vias $vias \
        rings $rings labels $labels well $well box $box]
}
