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

    # pick each net's pin track and its column, and widen the tracks to reach it
    lassign $reach rx0 -> rx1
    lassign [pin_tracks $roles $joins] pinned columns long
    set m2_width [dict get $rules m2_width]
    set centre [on_pitch [expr {($rx0 + $rx1) / 2.0}]]
    set spans [dict create reach [list $rx0 $rx1] long [list [expr {$left - $half}] [expr {$right + $half}]]]
    dict for {net choice} $pinned {
        lassign $choice key crossings
        set x [expr {$centre + [dict get $columns [lindex $key 1]]}]
        set pad [expr {$crossings ? $v2 : $m2_width}]
        set span [expr {$key in $long ? "long" : "reach"}]
        lassign [dict get $spans $span] x0 x1
        dict set spans $span [list [expr {min($x0, $x - $pad / 2)}] [expr {max($x1, $x + $pad / 2)}]]
        dict set pinned $net [list $key $crossings $x]
    }
    lassign [dict get $spans long] lx0 lx1
    lassign [dict get $spans reach] rx0 rx1
    dict set spans long [list [expr {min($lx0, $rx0)}] [expr {max($lx1, $rx1)}]]

    # run source and joined tracks to the row ends, and the others over one
    # span, so that matched tracks see the same coupling
    set tracks {}
    dict for {role table} $roles {
        foreach terminal {g d s} {
            lassign [dict get $table $terminal] side index net
            set key [list $side $index]
            if {[dict exists $tracks $key]} {
                continue
            }
            lassign [dict get $levels $key] y0 y1
            lassign [dict get $spans [expr {$key in $long ? "long" : "reach"}]] x0 x1
            lappend rects [list m2 $x0 $y0 $x1 $y1]
            set content [rect_union $content [list $x0 $y0 $x1 $y1]]
            dict set tracks $key [list $net $x0 $y0 $x1 $y1]
        }
    }

    # ring the content, then the well and the shield
    set width [dict get $rules ring_width]
    lassign [rings_round $content $ring] rings well box outer
    check_tie_reach $name $prim $unit $units $outer
    foreach placed $rings {
        lassign $placed type net x0 y0 x1 y1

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

    # take each track's pin to the edge of its side, on metal 3 over the
    # tracks outside it and down onto metal 2 past the rings
    set pins {}
    set labels {}
    lassign $box -> by0 -> by1
    dict for {net choice} $pinned {
        lassign $choice key crossings x
        lassign [dict get $tracks $key] -> -> ty0 -> ty1
        set cy [expr {($ty0 + $ty1) / 2}]
        set side [dict get {above top below bottom} [lindex $key 0]]
        set wires {}
        set cuts {}
        if {!$crossings} {
            lassign [edge_pin $net $side $x [expr {$side eq "top" ? $ty0 : $ty1}] $m2_width $box] wire pin label
        } else {
            set land [expr {$side eq "top" ? $by1 + $half : $by0 - $half}]
            set jumper [list [expr {$x - $half}] [expr {min($cy, $land) - $half}] [expr {$x + $half}] [expr {max($cy, $land) + $half}]]
            check_jumper $name $net $jumper $joins $levels $tracks $left $right
            lappend wires [list m2 {*}[square $x $cy $v2]] [list m3 {*}$jumper]
            lappend cuts [list via2 $x $cy] [list via2 $x $land]
            lassign [edge_pin $net $side $x [expr {$side eq "top" ? $by1 : $by0}] $v2 $box] wire pin label
        }
        take_outlet [list [lappend wires $wire] $cuts $pin $label]
    }

    # take each ring's net up from the ring, where no track carries it
    foreach placed $rings {
        if {[lindex $placed 1] ni [lmap pin $pins {lindex $pin 0}]} {
            take_outlet [ring_pin $placed $box]
        }
    }

    return [dict create name $name pitch $pitch units $units rects $rects vias $vias \
        rings $rings labels $labels well $well box [pin_box $box] pins $pins]
}

# refuse a row whose diffusion reaches farther from its guard ring's taps
# than the kit's latch-up rule allows
#
# The rule counts every part of the diffusion, the channel under the gate
# included. A kit without the rule's key leaves it to its own DRC deck.
proc lah::check_tie_reach {name prim unit units outer} {
    variable rules
    if {![dict exists $rules tie_reach]} {
        return
    }
    set reach [dict get $rules tie_reach]
    if {![string is integer -strict $reach] || $reach <= 0} {
        error "lah::place $name: the kit's tie_reach must be a positive whole number of nanometres, got '$reach'"
    }
    set rects [lmap placed $units {
        lassign $placed role orient x dy
        rect_place [dict get $unit diff] $orient $x $dy
    }]
    set inner [rect_grow $outer [expr {-[dict get $rules ring_width]}]]
    lassign [tie_distance $rects $inner] far index to_side to_end
    if {$far <= $reach} {
        return
    }

    # a narrower finger brings the middle of its diffusion nearer the ring's
    # top and bottom sides by half the width it loses
    set w [dict get $prim w]
    set step [expr {[dict exists $rules device_step] ? [dict get $rules device_step] : [dict get $rules grid]}]
    set narrower [expr {int(floor(($w - 2.0 * ($to_end - $reach)) / $step)) * $step}]
    set class [dict get $prim device class]
    lassign [dict get {nmos {N+ ptap LU.b} pmos {P+ ntap LU.a}} $class] implant tap rule
    error "lah::place $name: the $implant diffusion of unit $index from the left, dummies counted, lies [format %.3f [expr {$far / 1000.0}]] um\
        from the $tap ring's taps, past the kit's latch-up reach of [um $reach] um ($rule), which counts the\
        channel too; fingers of -w [um $narrower] um or less, more of them, or a shorter row keep it in reach"
}

# give the point of a set of rectangles inside a ring's hole that lies
# farthest from the ring, as its distance, the rectangle's index, and its
# gaps to the nearer of the hole's left and right sides and to the nearer of
# its bottom and top, in nanometres
#
# The nearest point of a ring to a point in its hole lies straight across on
# one of the hole's sides, so the distance is the least of the four gaps. The
# gap to the left or right side depends on x alone and the gap to the bottom
# or top on y alone, so each rectangle's farthest point is the one nearest
# the hole's centre.
proc lah::tie_distance {rects inner} {
    lassign $inner ix0 iy0 ix1 iy1
    set cx [expr {($ix0 + $ix1) / 2.0}]
    set cy [expr {($iy0 + $iy1) / 2.0}]
    set far -1
    set found {-1 -1 -1 -1}
    set index 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set px [expr {min(max($cx, double($x0)), double($x1))}]
        set py [expr {min(max($cy, double($y0)), double($y1))}]
        set to_side [expr {min($px - $ix0, $ix1 - $px)}]
        set to_end [expr {min($py - $iy0, $iy1 - $py)}]
        set distance [expr {min($to_side, $to_end)}]
        if {$distance > $far} {
            set far $distance
            set found [list $distance $index $to_side $to_end]
        }
        incr index
    }
    return $found
}

# choose each net's pin track and each track index's column
#
# A net takes its pin on the track that crosses the fewest tracks outside it,
# at the bottom on a tie, because the ring pins take the top. Tracks of one
# index share a column on both sides, so that matched tracks are pinned alike,
# and indices whose pins jump take the columns nearest the centre.
proc lah::pin_tracks {roles joins} {
    variable rules
    set outermost {above -1 below -1}
    set long {}
    dict for {role table} $roles {
        foreach terminal {g d s} {
            lassign [dict get $table $terminal] side index
            dict set outermost $side [expr {max([dict get $outermost $side], $index)}]
            if {$terminal eq "s" || [list $side $index] in [concat {*}$joins]} {
                lappend long [list $side $index]
            }
        }
    }
    set pinned {}
    dict for {role table} $roles {
        foreach terminal {g d s} {
            lassign [dict get $table $terminal] side index net
            set crossings [expr {[dict get $outermost $side] - $index}]
            if {[dict exists $pinned $net]} {
                lassign [dict get $pinned $net] key old
                if {$crossings > $old || ($crossings == $old && $side ne "below")} {
                    continue
                }
            }
            dict set pinned $net [list [list $side $index] $crossings]
        }
    }

    # give jumping indices the central columns, two metal 2 pitches apart
    set last [expr {max([dict get $outermost above], [dict get $outermost below])}]
    set jumping {}
    set straight {}
    for {set index 0} {$index <= $last} {incr index} {
        set jumps [llength [lmap choice [dict values $pinned] {
            lassign $choice key crossings
            if {[lindex $key 1] != $index || !$crossings} continue
            set key
        }]]
        if {$jumps} {
            lappend jumping $index
        } else {
            lappend straight $index
        }
    }
    set columns {}
    set slot 0
    foreach index [concat $jumping $straight] {
        set steps [expr {2 * (($slot + 1) / 2)}]
        dict set columns $index [expr {($slot % 2 ? $steps : -$steps) * [dict get $rules m2_pitch]}]
        incr slot
    }
    return [list $pinned $columns [lsort -unique $long]]
}

# refuse a jumper that comes within the metal 3 space of a join of another net
proc lah::check_jumper {name net jumper joins levels tracks left right} {
    variable rules
    set space [dict get $rules m3_space]
    set half [expr {[dict get $rules via2_land] / 2}]
    lassign $jumper jx0 jy0 jx1 jy1
    foreach join $joins {
        if {[lindex [dict get $tracks [lindex $join 0]] 0] eq $net} {
            continue
        }
        lassign [dict get $levels [lindex $join 0]] ay0 ay1
        lassign [dict get $levels [lindex $join 1]] by0 by1
        set sy0 [expr {min($ay0, $by0)}]
        set sy1 [expr {max($ay1, $by1)}]
        foreach x [list $left $right] {
            set gap_x [expr {max($jx0 - $x - $half, $x - $half - $jx1)}]
            set gap_y [expr {max($jy0 - $sy1, $sy0 - $jy1)}]
            if {max($gap_x, $gap_y) < $space} {
                error "lah::place $name: the metal 3 jumper of the $net pin at x [um [expr {($jx0 + $jx1) / 2}]] um comes within [um $space] um of the metal 3 join at x [um $x] um"
            }
        }
    }
}

# snap a length to the nearest multiple of the metal 2 pitch
proc lah::on_pitch {value} {
    variable rules
    set pitch [dict get $rules m2_pitch]
    return [expr {int(floor($value / double($pitch) + 0.5)) * $pitch}]
}

# room beyond the box on each side for a via2 landing and its pin
#
# Twice the track width keeps a pin that stands alone above the kit's least
# metal 2 area.
proc lah::pin_margin {} {
    variable rules
    return [expr {2 * max([dict get $rules via1_land], [dict get $rules via2_land])}]
}

# grow a box to the cell's top and bottom edge, where the pins end
proc lah::pin_box {box} {
    set margin [pin_margin]
    lassign $box x0 y0 x1 y1
    return [list $x0 [expr {$y0 - $margin}] $x1 [expr {$y1 + $margin}]]
}

# run a metal 2 pin from height y out to the edge of its side, and label it there
#
# Returns the wire, the pin as a plan lists it, and the label. The pin is the
# part of the wire beyond the box.
proc lah::edge_pin {net side x y width box} {
    set margin [pin_margin]
    set half [expr {$width / 2}]
    lassign $box -> by0 -> by1
    if {$side eq "top"} {
        set edge [expr {$by1 + $margin}]
        set wire [list m2 [expr {$x - $half}] $y [expr {$x + $half}] $edge]
        set pin [list $net top [expr {$x - $half}] $by1 [expr {$x + $half}] $edge]
        set label [list m2 $x [expr {$by1 + $margin / 2}] $net]
    } else {
        set edge [expr {$by0 - $margin}]
        set wire [list m2 [expr {$x - $half}] $edge [expr {$x + $half}] $y]
        set pin [list $net bottom [expr {$x - $half}] $edge [expr {$x + $half}] $by0]
        set label [list m2 $x [expr {$by0 - $margin / 2}] $net]
    }
    return [list $wire $pin $label]
}

# add an outlet's wires, vias, pin and label to the plan that the caller builds
proc lah::take_outlet {outlet} {
    upvar 1 rects rects vias vias pins pins labels labels
    lassign $outlet wires cuts pin label
    lappend rects {*}$wires
    lappend vias {*}$cuts
    lappend pins $pin
    lappend labels $label
}

# take a ring's net through via1 from the ring's top side up to the top edge,
# in the first metal 2 column over its metal from the left
#
# The via takes no metal 1 land of its own, because the ring's metal encloses
# it and a land near the ring's corner would leave a notch.
proc lah::ring_pin {placed box} {
    variable rules
    lassign $placed type net x0 y0 x1 y1
    set width [dict get $rules ring_width]
    set v1 [dict get $rules via1_land]
    set inset [expr {($width - [dict get $rules ring_metal]) / 2}]
    set x [snap_up [expr {$x0 + $inset + $v1 / 2}] [dict get $rules m2_pitch]]
    set y [expr {$y1 - $width / 2}]
    lassign [edge_pin $net top $x $y [dict get $rules m2_width] $box] wire pin label
    set wires [list [list m2 {*}[square $x $y $v1]] $wire]
    return [list $wires [list [list via1 $x $y]] $pin $label]
}

# take a metal 1 piece of a net up through via1 and out on metal 2 to the edge of its side
#
# The via sits in the metal 2 column nearest the middle of the piece that
# holds its land and keeps a pitch from every column already taken. On a
# piece narrower than that, it sits in the middle and metal 2 jogs over to
# the nearest column. Returns nothing where every column is taken.
proc lah::piece_pin {net side x0 x1 y box {taken {}}} {
    variable rules
    set v1 [dict get $rules via1_land]
    set width [dict get $rules m2_width]
    set pitch [dict get $rules m2_pitch]
    set middle [expr {($x0 + $x1) / 2.0}]
    set span [column_span $side $y $box]
    set x ""
    set fits 0
    for {set column [snap_up [expr {$x0 + $v1 / 2}] $pitch]} {$column + $v1 / 2 <= $x1} {incr column $pitch} {
        set fits 1
        if {[column_taken $column $span $taken $pitch]} {
            continue
        }
        if {$x eq "" || abs($column - $middle) < abs($x - $middle)} {
            set x $column
        }
    }
    if {$x eq "" && $fits} {
        return {}
    }
    if {$x eq ""} {
        set x [on_pitch $middle]
        set via [snap $middle]
        if {[column_taken $x $span $taken $pitch]} {
            return {}
        }
    } else {
        set via $x
    }
    set wires [list [list m1 {*}[square $via $y $v1]] [list m2 {*}[square $via $y $v1]]]
    if {$via != $x} {
        set half [expr {$width / 2}]
        lappend wires [list m2 [expr {min($x, $via) - $half}] [expr {$y - $half}] [expr {max($x, $via) + $half}] [expr {$y + $half}]]
    }
    lassign [edge_pin $net $side $x $y $width $box] wire pin label
    lappend wires $wire
    return [list $wires [list [list via1 $via $y]] $pin $label]
}

# give the heights that a pin's metal 2 column takes, from its via land to the edge of its side
proc lah::column_span {side y box} {
    variable rules
    set v1 [dict get $rules via1_land]
    lassign [pin_box $box] -> by0 -> by1
    return [expr {$side eq "top" ? [list [expr {$y - $v1}] $by1] : [list $by0 [expr {$y + $v1}]]}]
}

# tell whether a metal 2 column lies within a pitch of a column already taken over the same heights
proc lah::column_taken {column span taken pitch} {
    lassign $span y0 y1
    foreach other $taken {
        lassign $other x other0 other1
        if {abs($column - $x) < $pitch && $y0 < $other1 && $other0 < $y1} {
            return 1
        }
    }
    return 0
}
