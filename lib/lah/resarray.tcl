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
    set o [options $command {dev "" unit "" taps "" w "" dummies 1 bound 0.12 pins near} {dev unit taps} $args]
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
    report_string $name $string $gains $model $w $l $ohms $realised

    set taps {}
    set index 0
    foreach units [dict get $string taps] {
        lappend taps t$index $units
        incr index
    }
    dict set prims $name [dict create type resarray call $o device [dict merge $device [list model $model]] \
        w $w l $l ohms $realised dummies $dummies units [dict get $string units] taps $taps \
        error_db [dict get $string error] pin_side [dict get $o pins]]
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
        "string [dict get $prim units]"]
    dict for {tap units} [dict get $prim taps] {
        lappend lines "tap $tap $units"
    }
    lappend lines "ends vin vfb" "ring ptap [dict get $prim ring net]"
    return $lines
}

# place a string: units side by side, joined head to head at the top and bottom in turn
proc lah::place_resarray {name unit} {
    variable prims
    variable rules
    set prim [dict get $prims $name]
    set k [dict get $prim dummies]
    set total [dict get $prim units]
    set count [expr {$total + 2 * $k}]
    lassign [dict get $unit body] bx0 by0 bx1 by1
    set pitch [snap_up [expr {$bx1 - $bx0 + [dict get $rules res_space]}] [expr {2 * [dict get $rules grid]}]]

    # put every unit upright, dummies at both ends
    set units {}
    set content {}
    for {set i 0} {$i < $count} {incr i} {
        set role [expr {$i < $k || $i >= $k + $total ? "D" : "R"}]
        set x [expr {$i * $pitch}]
        lappend units [list $role R0 $x 0]
        set content [rect_union $content [rect_place [dict get $unit ext] R0 $x 0]]
    }

    # join unit j to unit j + 1 at the top for odd j and at the bottom for even j
    set rects {}
    set heads {}
    foreach side {top bottom} {
        lassign [dict get $unit $side] hx0 hy0 hx1 hy1
        dict set heads $side [list $hx0 $hy0 $hx1 $hy1]
    }
    set nets [string_nets $prim]
    set ports [ports $name]
    set pieces {}
    for {set j 1} {$j < $total} {incr j} {
        set side [expr {$j % 2 ? "top" : "bottom"}]
        lassign [dict get $heads $side] hx0 hy0 hx1 hy1
        set left [expr {($k + $j - 1) * $pitch}]
        lappend rects [list m1 [expr {$left + $hx0}] $hy0 [expr {$left + $pitch + $hx1}] $hy1]
        if {[lindex $nets $j] in $ports} {
            lappend pieces [list [lindex $nets $j] $side [expr {$left + $hx0}] [expr {$left + $pitch + $hx1}] [expr {($hy0 + $hy1) / 2}]]
        }
    }

    # take the string's ends from their heads
    foreach net [list [lindex $nets 0] [lindex $nets end]] j [list 1 $total] side [list bottom [expr {$total % 2 ? "top" : "bottom"}]] {
        lassign [dict get $heads $side] hx0 hy0 hx1 hy1
        set left [expr {($k + $j - 1) * $pitch}]
        lappend pieces [list $net $side [expr {$left + $hx0}] [expr {$left + $hx1}] [expr {($hy0 + $hy1) / 2}]]
    }

    # ring the string
    set ring [dict get $prim ring]
    set width [dict get $rules ring_width]
    lassign [rings_round $content $ring] rings well box outer

    # tie both heads of every dummy to the ring by plates from its two sides
    if {$k > 0} {
        lassign $outer ox0 -> ox1
        set middle [expr {$width / 2}]
        foreach side {top bottom} {
            lassign [dict get $heads $side] hx0 hy0 hx1 hy1
            lappend rects [list m1 [expr {$ox0 + $middle}] $hy0 [expr {($k - 1) * $pitch + $hx1}] $hy1]
            lappend rects [list m1 [expr {($count - $k) * $pitch + $hx0}] $hy0 [expr {$ox1 - $middle}] $hy1]
        }
    }

    # take each tap and end out to the edge of its head, or over the string to the top edge,
    # and the ring's net up from the ring
    set vias {}
    set pins {}
    set labels {}
    if {[dict exists $prim pin_side] && [dict get $prim pin_side] eq "top"} {
        set pieces [lmap piece $pieces {lreplace $piece 1 1 top}]
    }
    set outlets [lmap piece $pieces {piece_pin {*}$piece $box}]
    foreach placed $rings {
        lappend outlets [ring_pin $placed $box]
    }
    foreach outlet $outlets {
        take_outlet $outlet
    }

    return [dict create name $name pitch $pitch units $units rects $rects vias $vias \
        rings $rings labels $labels well $well box [pin_box $box] pins $pins]
}
