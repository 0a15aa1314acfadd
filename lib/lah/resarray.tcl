# Tapped resistor strings

namespace eval lah {
    variable resistor_tables {}
}

# define a string of equal unit resistors with taps for the given gains
proc lah::resarray {name args} {
    need_kit lah::resarray
    variable prims
    variable order
    variable largest_dummies
    set command "lah::resarray $name"
    check_name $command $name
    set o [options $command {dev "" unit "" taps "" w "" dummies 1 bound 0.12 pins near rows 1} {dev unit taps} $args]
    if {[dict get $o pins] ni {near top}} {
        error "$command: -pins must be near (each tap at the edge of its head) or top (every tap and end at the top edge), got '[dict get $o pins]'"
    }

    set device [device_of $command [dict get $o dev]]
    if {[dict get $device class] ne "res"} {
        error "$command: device [dict get $o dev] is a [dict get $device class], a resarray needs a resistor"
    }
    set ohms [resistance $command [dict get $o unit]]
    set gains [check_gains $command [dict get $o taps]]
    set bound [dict get $o bound]
    if {![string is double -strict $bound] || $bound <= 0} {
        error "$command: -bound must be a positive step error in dB, got '$bound'"
    }
    set dummies [count $command -dummies [dict get $o dummies] 0 $largest_dummies]

    # size the unit, then the string
    lassign [resistor_unit $command $device [dict get $o w] $ohms] model w l realised
    set string [choose_string $command $gains $bound]
    set rows [count $command -rows [dict get $o rows] 1 [dict get $string units]]
    fold_counts $command [dict get $string units] $rows
    report_string $name $string $gains $model $w $l $ohms $realised

    set taps {}
    set index 0
    foreach units [dict get $string taps] {
        lappend taps t$index $units
        incr index
    }
    dict set prims $name [dict create type resarray call $o device [dict merge $device [list model $model]] \
        w $w l $l ohms $realised dummies $dummies units [dict get $string units] taps $taps \
        error_db [dict get $string error] pin_side [dict get $o pins] rows $rows]
    lappend order $name
    return $name
}

# read a resistance such as 2k, 104 or 1.5meg into ohms
proc lah::resistance {command text} {
    set pattern {^([0-9]+\.?[0-9]*|\.[0-9]+)(k|meg)?$}
    if {![regexp -nocase $pattern $text -> number suffix]} {
        error "$command: -unit must be a resistance in ohms, such as 104, 2k or 1.5meg, got '$text'"
    }
    set factor [dict get {"" 1.0 k 1e3 meg 1e6} [string tolower $suffix]]
    set ohms [expr {$number * $factor}]
    if {$ohms <= 0} {
        error "$command: -unit must be positive, got '$text'"
    }
    return $ohms
}

# hold the gains to a rising list of two or more ratios of at least 1
proc lah::check_gains {command gains} {
    if {[llength $gains] < 2} {
        error "$command: -taps needs two gains or more, got '$gains'; a string of one tap has no step to hold"
    }
    set previous 0
    foreach gain $gains {
        if {![string is double -strict $gain]} {
            error "$command: -taps holds '$gain', which is no number"
        }
        if {$gain < 1} {
            error "$command: gain $gain of -taps is below 1, which a tap of an inverting string cannot give"
        }
        if {$gain <= $previous} {
            error "$command: -taps must rise, but $gain follows $previous"
        }
        set previous $gain
    }
    return $gains
}

# load the kit's table of unit resistance against length
proc lah::resistor_table {model} {
    variable resistor_tables
    variable kit
    variable home
    if {![dict exists $resistor_tables $kit]} {
        set path [file join [file dirname [file dirname $home]] characterisation $kit resistors.tcl]
        if {![file readable $path]} {
            error "lah::resarray: no resistor table $path; run characterisation/resistors.tcl $kit"
        }
        dict set resistor_tables $kit [namespace eval ::lah::tables [list source $path]]
    }
    if {![dict exists $resistor_tables $kit $model]} {
        error "lah::resarray: the resistor table of $kit holds no $model"
    }
    return [dict get $resistor_tables $kit $model]
}

# interpolate a unit's resistance at a length, or a length for a resistance
proc lah::interpolate {pairs value {inverse 0}} {
    set points {}
    foreach {length ohms} $pairs {
        lappend points [expr {$inverse ? [list $ohms $length] : [list $length $ohms]}]
    }
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first x0 y0
        lassign $second x1 y1
        if {$value >= $x0 && $value <= $x1} {
            return [expr {$y0 + ($value - $x0) * ($y1 - $y0) / double($x1 - $x0)}]
        }
    }
    error "lah::interpolate: $value lies outside the table"
}

# give the shortest strip the kit draws clean, no shorter than its table
proc lah::shortest_strip {pairs} {
    variable rules
    set shortest [lindex $pairs 0]
    if {[dict exists $rules res_lmin]} {
        set shortest [expr {max($shortest, [dict get $rules res_lmin])}]
    }
    return $shortest
}

# choose the unit's width and length for a resistance
proc lah::resistor_unit {command device width ohms} {
    variable rules
    set base [dict get $device model]
    set table [resistor_table $base]
    set widths [lsort -integer [dict keys $table]]
    if {$width eq ""} {
        set w [dict get $rules res_width]
    } else {
        set w [nm $command -w $width]
    }
    if {$w ni $widths} {
        error "$command: -w [um $w] um is not a width of $base that the kit table holds; widths: [join [lmap value $widths {um $value}] {, }] um"
    }
    set pairs [dict get $table $w]
    set lmin [shortest_strip $pairs]
    set shortest [interpolate $pairs $lmin]
    set longest [lindex $pairs end]
    if {$ohms < $shortest} {
        set widest [dict get $table [lindex $widths end]]
        set least [interpolate $widest [shortest_strip $widest]]
        error "$command: a unit of [format %g $ohms] ohm is below the smallest drawable unit of $base at W [um $w] um, [format %.2f $shortest] ohm at L [um $lmin] um with its contact heads; the smallest at any width is [format %.2f $least] ohm at W [um [lindex $widths end]] um"
    }
    if {$ohms > $longest} {
        error "$command: a unit of [format %g $ohms] ohm is above the largest that the kit table holds for $base at W [um $w] um, [format %.2f $longest] ohm at L [um [lindex $pairs end-1]] um"
    }

    # snap the length to the kit's step, which the realised value follows
    set step [expr {[dict exists $rules device_step] ? [dict get $rules device_step] : [dict get $rules grid]}]
    set l [expr {round([interpolate $pairs $ohms 1] / $step) * $step}]
    set l [expr {max($l, $lmin)}]
    set realised [interpolate $pairs $l]

    # name the model of one width where the kit has one per width
    set model $base
    if {[dict exists $rules res_model_per_width] && [dict get $rules res_model_per_width]} {
        set model ${base}_[string map {. p} [format %.2f [expr {$w / 1000.0}]]]
    }
    return [list $model $w $l $realised]
}

# find the realised step errors of a string of N units, anchored on the first tap
#
# The first tap takes the unit count nearest its gain, and each other tap the
# count nearest its gain relative to the first tap's realised gain, because a
# gain error common to every code is no step error.
proc lah::string_taps {total gains} {
    set first [expr {round($total / (1.0 + [lindex $gains 0]))}]
    if {$first < 1 || $first >= $total} {
        return {}
    }
    set anchor [expr {double($total - $first) / $first}]
    set taps [list $first]
    foreach gain [lrange $gains 1 end] {
        set wanted [expr {$anchor * $gain / [lindex $gains 0]}]
        set units [expr {round($total / (1.0 + $wanted))}]
        if {$units < 1 || $units >= [lindex $taps end]} {
            return {}
        }
        lappend taps $units
    }
    set worst 0.0
    set steps {}
    foreach previous [lrange $taps 0 end-1] units [lrange $taps 1 end] \
            low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        set realised [expr {20 * log10((double($total - $units) / $units) / (double($total - $previous) / $previous))}]
        set error [expr {$realised - 20 * log10(double($high) / $low)}]
        lappend steps $error
        set worst [expr {max($worst, abs($error))}]
    }
    return [dict create units $total taps $taps steps $steps error $worst]
}

# pick the smallest string whose worst step error is within the bound
proc lah::choose_string {command gains bound} {
    variable largest_count
    set best {}
    for {set total 2} {$total <= $largest_count} {incr total} {
        set string [string_taps $total $gains]
        if {![llength $string]} {
            continue
        }
        if {[dict get $string error] <= $bound} {
            return $string
        }
        if {![llength $best] || [dict get $string error] < [dict get $best error]} {
            set best $string
        }
    }
    set closest [expr {[llength $best] ? [format ", the best is %.3f dB at N = %d" [dict get $best error] [dict get $best units]] : ""}]
    error "$command: no string of up to $largest_count units holds every step within $bound dB$closest"
}

# print each tap's unit count and rounding error
proc lah::report_string {name string gains model w l ohms realised} {
    set total [dict get $string units]
    puts [format "lah::resarray %s: %d units of %s, W %s um, L %s um, %.1f ohm (asked %g)" \
        $name $total $model [um $w] [um $l] $realised $ohms]
    set index 0
    foreach units [dict get $string taps] gain $gains step [concat {{}} [dict get $string steps]] {
        set realised_gain [expr {double($total - $units) / $units}]
        set line [format "lah::resarray %s: tap t%d at %d units, gain %.4f for %g, %+.3f dB" \
            $name $index $units $realised_gain $gain [expr {20 * log10($realised_gain / $gain)}]]
        if {$step ne ""} {
            append line [format ", step error %+.3f dB" $step]
        }
        puts $line
        incr index
    }
    puts [format "lah::resarray %s: worst step error %.3f dB" $name [dict get $string error]]
}

# name the nets at both ends of the string and at its taps
proc lah::terminal_nets_resarray {prim} {
    return [concat vin vfb [dict keys [dict get $prim taps]]]
}

# name the net after each unit of the string, counted from vin
proc lah::string_nets {prim} {
    set total [dict get $prim units]
    set ends [expr {[dict exists $prim ends] ? [dict get $prim ends] : {vin vfb}}]
    set nets [lrepeat [expr {$total + 1}] ""]
    lset nets 0 [lindex $ends 0]
    lset nets $total [lindex $ends 1]
    dict for {tap units} [dict get $prim taps] {
        lset nets $units $tap
    }
    for {set j 1} {$j < $total} {incr j} {
        if {[lindex $nets $j] eq ""} {
            lset nets $j n$j
        }
    }
    return $nets
}

# write the SPICE schematic of a resistor string
proc lah::schematic_resarray {name} {
    variable prims
    set prim [dict get $prims $name]
    set lines [list "* $name: lah resarray written by lah::schematic from its call" \
        ".subckt $name [join [ports $name]]" {*}[string_units $name $prim] ".ends $name"]
    return "[join $lines \n]\n"
}

# write the instance lines of a string's units, from its first end
proc lah::string_units {name prim} {
    set model [dict get $prim device model]
    set body [dict get $prim ring net]
    set size [expr {[dict exists $prim device pcell] ? "w=[size [dict get $prim w]] l=[size [dict get $prim l]]" : "l=[size [dict get $prim l]]"}]
    set nets [string_nets $prim]
    set lines {}
    for {set j 1} {$j <= [dict get $prim units]} {incr j} {
        lappend lines "X${name}_$j [lindex $nets $j-1] [lindex $nets $j] $body $model $size"
    }
    return $lines
}

# state what a resistor string's calls ask for
proc lah::record_resarray {name} {
    variable prims
    set prim [dict get $prims $name]
    set lines [list "primitive $name resarray" \
        "device [dict get $prim device model] res" \
        "unit [dict get $prim w] [dict get $prim l] [format %.3f [dict get $prim ohms]]" \
        "dummies [dict get $prim dummies]" \
        "string [dict get $prim units]" \
        "rows [dict get $prim rows]"]
    dict for {tap units} [dict get $prim taps] {
        lappend lines "tap $tap $units"
    }
    lappend lines "ends vin vfb" "ring ptap [dict get $prim ring net]"
    return $lines
}

# count the units of each row of a string folded into R rows
#
# Every row but the last holds c units and leaves at its bottom head, where
# the link to the next row starts. A row between the first and the last
# enters at its top head, so it must hold an odd count.
proc lah::fold_counts {command total rows} {
    if {$rows == 1} {
        return [list $total]
    }
    set full [expr {($total + $rows - 1) / $rows}]
    if {$rows > 2 && $full % 2 == 0} {
        incr full
    }
    set last [expr {$total - ($rows - 1) * $full}]
    if {$last < 1} {
        set odd [expr {$rows > 2 ? ", an odd count because a middle row enters at its top and leaves at its bottom" : ""}]
        error "$command: -rows $rows leaves row $rows empty: each of the first [expr {$rows - 1}] rows holds $full units$odd, and those [expr {($rows - 1) * $full}] units leave none of the $total for the last row; ask for fewer rows"
    }
    return [concat [lrepeat [expr {$rows - 1}] $full] $last]
}

# give each unit of a folded string its row, its column and the head it enters by
#
# Odd rows run left to right and even rows right to left, so a row's last
# unit and the next row's first unit stand in one column.
proc lah::string_slots {counts dummies} {
    set full [lindex $counts 0]
    set entry [expr {[llength $counts] > 1 && $full % 2 ? "top" : "bottom"}]
    set slots {}
    set row 0
    foreach count $counts {
        for {set position 0} {$position < $count} {incr position} {
            set column [expr {$row % 2 ? $dummies + $full - 1 - $position : $dummies + $position}]
            lappend slots [list $row $column $entry]
            set entry [other_side $entry]
        }
        set entry top
        incr row
    }
    return $slots
}

proc lah::other_side {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# place a string: units in rows, joined head to head and from row to row by a link in one column
proc lah::place_resarray {name unit} {
    variable prims
    variable rules
    set prim [dict get $prims $name]
    set k [dict get $prim dummies]
    set rows [expr {[dict exists $prim rows] ? [dict get $prim rows] : 1}]
    set counts [fold_counts "lah::resarray $name" [dict get $prim units] $rows]
    set columns [expr {[lindex $counts 0] + 2 * $k}]
    set step [expr {2 * [dict get $rules grid]}]
    lassign [dict get $unit body] bx0 by0 bx1 by1
    lassign [dict get $unit ext] ex0 ey0 ex1 ey1
    set pitch [snap_up [expr {$bx1 - $bx0 + [dict get $rules res_space]}] $step]
    set height [snap_up [expr {$ey1 - $ey0 + [dict get $rules res_row_space]}] $step]

    # put every unit upright, row 1 on top, dummies in the columns that no unit of the row takes
    #
    # A string of three rows or more has K rows of dummies above and below,
    # so that its outer rows face a row as the inner ones do.
    set margin [expr {$rows > 2 ? $k : 0}]
    set slots [lmap slot [string_slots $counts $k] {lreplace $slot 0 0 [expr {[lindex $slot 0] + $margin}]}]
    lassign [fold_units $slots [expr {$rows + 2 * $margin}] $columns $pitch $height [dict get $unit ext]] units content
    foreach side {top bottom} {
        dict set heads $side [dict get $unit $side]
    }
    lassign [string_joins $prim [ports $name] $slots $heads $pitch $height $margin] rects pieces

    # ring the string
    lassign [rings_round $content [dict get $prim ring]] rings well box outer
    lappend rects {*}[dummy_ties $units $heads $pitch $columns $outer]

    # take each tap and end out to its edge, each in a metal 2 column of its own, and the ring's net up from the ring
    set vias {}
    set pins {}
    set labels {}
    set to_top [expr {[dict exists $prim pin_side] && [dict get $prim pin_side] eq "top"}]
    foreach outlet [string_outlets "lah::resarray $name" $pieces $rows $to_top $box] {
        take_outlet $outlet
    }
    foreach placed $rings {
        take_outlet [ring_pin $placed $box]
    }

    return [dict create name $name pitch $pitch units $units rects $rects vias $vias \
        rings $rings labels $labels well $well box [pin_box $box] pins $pins]
}

# stand a unit in every column of every row, and give the units and their extent
proc lah::fold_units {slots rows columns pitch height ext} {
    set taken {}
    foreach slot $slots {
        lassign $slot row column
        dict set taken $row,$column 1
    }
    set units {}
    set content {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {-$row * $height}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            lappend units [list [expr {[dict exists $taken $row,$column] ? "R" : "D"}] R0 $x $y]
            set content [rect_union $content [rect_place $ext R0 $x $y]]
        }
    }
    return [list $units $content]
}

# join each unit to the next across their heads, or by a link down to the next row, and name the pieces of every port
proc lah::string_joins {prim ports slots heads pitch height margin} {
    set nets [string_nets $prim]
    set rects {}
    set pieces {}
    for {set j 1} {$j < [llength $slots]} {incr j} {
        lassign [lindex $slots $j-1] row column entry
        lassign [lindex $slots $j] next_row next_column
        set side [other_side $entry]
        set y [expr {-$row * $height}]
        if {$next_row == $row} {
            lassign [dict get $heads $side] hx0 hy0 hx1 hy1
            set left [expr {min($column, $next_column) * $pitch}]
            set plate [list [expr {$left + $hx0}] [expr {$y + $hy0}] [expr {$left + $pitch + $hx1}] [expr {$y + $hy1}]]
        } else {
            set plate [string_link $heads [expr {$column * $pitch}] $y [expr {$y - $height}]]
        }
        lappend rects [list m1 {*}$plate]
        if {[lindex $nets $j] in $ports} {
            lappend pieces [string_piece [lindex $nets $j] [expr {$row - $margin}] $side $heads $y $plate]
        }
    }

    # take the string's ends from the heads where it enters and leaves
    foreach net [list [lindex $nets 0] [lindex $nets end]] slot [list [lindex $slots 0] [lindex $slots end]] \
            leaves {0 1} {
        lassign $slot row column entry
        set side [expr {$leaves ? [other_side $entry] : $entry}]
        lassign [dict get $heads $side] hx0 hy0 hx1 hy1
        set x [expr {$column * $pitch}]
        set y [expr {-$row * $height}]
        set plate [list [expr {$x + $hx0}] [expr {$y + $hy0}] [expr {$x + $hx1}] [expr {$y + $hy1}]]
        lappend pieces [string_piece $net [expr {$row - $margin}] $side $heads $y $plate]
    }
    return [list $rects $pieces]
}

# draw the metal 1 link from a unit's bottom head down to the top head of the unit under it
proc lah::string_link {heads x y below} {
    lassign [dict get $heads bottom] bx0 by0 bx1 by1
    lassign [dict get $heads top] tx0 ty0 tx1 ty1
    return [list [expr {$x + max($bx0, $tx0)}] [expr {$below + $ty0}] [expr {$x + min($bx1, $tx1)}] [expr {$y + $by1}]]
}

# name a tap's or an end's metal 1 piece: its net, row, head side, span in x and the height of its via
#
# A link's via sits on the head it leaves from, where metal 1 is as wide as on any head.
proc lah::string_piece {net row side heads y plate} {
    lassign $plate px0 -> px1
    lassign [dict get $heads $side] -> hy0 -> hy1
    return [list $net $row $side $px0 $px1 [expr {$y + ($hy0 + $hy1) / 2}]]
}

# tie both heads of every dummy to the ring by plates from its two sides, row by row
proc lah::dummy_ties {units heads pitch columns outer} {
    variable rules
    lassign $outer ox0 -> ox1
    set middle [expr {[dict get $rules ring_width] / 2}]
    set roles {}
    foreach placed $units {
        dict lappend roles [lindex $placed 3] [lindex $placed 0]
    }
    set rects {}
    dict for {y row} $roles {
        set left [lsearch -not $row D]
        set right [expr {$columns - 1 - [lsearch -not [lreverse $row] D]}]
        foreach side {top bottom} {
            lassign [dict get $heads $side] hx0 hy0 hx1 hy1
            if {$left < 0} {
                lappend rects [list m1 [expr {$ox0 + $middle}] [expr {$y + $hy0}] [expr {$ox1 - $middle}] [expr {$y + $hy1}]]
                continue
            }
            if {$left > 0} {
                lappend rects [list m1 [expr {$ox0 + $middle}] [expr {$y + $hy0}] [expr {($left - 1) * $pitch + $hx1}] [expr {$y + $hy1}]]
            }
            if {$right < $columns - 1} {
                lappend rects [list m1 [expr {($right + 1) * $pitch + $hx0}] [expr {$y + $hy0}] [expr {$ox1 - $middle}] [expr {$y + $hy1}]]
            }
        }
    }
    return $rects
}

# take every tap and end to an edge of the string, each in a metal 2 column of its own
#
# A one-row string takes each piece out at the edge of its head, unless every
# pin goes to the top. A folded string takes the pieces of its upper half of
# rows to the top and the rest to the bottom. Columns go to the narrowest
# pieces first, because a column runs over the rows that it passes.
proc lah::string_outlets {command pieces rows to_top box} {
    set order [lsort -integer -indices [lmap piece $pieces {expr {[lindex $piece 4] - [lindex $piece 3]}}]]
    set taken {}
    set outlets [lrepeat [llength $pieces] {}]
    foreach index $order {
        lassign [lindex $pieces $index] net row side x0 x1 y
        if {$to_top} {
            set side top
        } elseif {$rows > 1} {
            set side [expr {2 * $row < $rows ? "top" : "bottom"}]
        }
        set outlet [piece_pin $net $side $x0 $x1 $y $box $taken]
        if {![llength $outlet]} {
            error "$command: -rows $rows leaves no free metal 2 column to take $net from row [expr {$row + 1}] to the $side edge, because the columns of other taps take every track over its metal; ask for fewer rows"
        }
        lassign [lindex $outlet 2] -> -> px0 -> px1
        lappend taken [list [expr {($px0 + $px1) / 2}] {*}[column_span $side $y $box]]
        lset outlets $index $outlet
    }
    return $outlets
}
