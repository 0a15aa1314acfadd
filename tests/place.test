# Row placer tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lah
set cases [file join $here cases]

# name each case's calls
set calls {
    example {
        label {the example pair}
        class pmos
        pair {-dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2}
        guard {-ring ntap -shield vss}
    }
    bare {
        label {the pair without dummies}
        class pmos
        pair {-dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 0}
        guard {-ring ntap -shield vss}
    }
    nmos {
        label {an NMOS pair in a ptap ring}
        class nmos
        pair {-dev nfet_01v8 -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2}
        guard {-ring ptap}
    }
    reversed {
        label {the pair in pattern BAAB}
        class pmos
        pair {-dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern BAAB -dummies 2}
        guard {-ring ntap -shield vss}
    }
}
set kits {sg13g2 sky130}

# read a committed abstract
proc unit_of {kit class} {
    set handle [open [file join $::cases place_${kit}_$class.tcl]]
    set text [read $handle]
    close $handle
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}]
    return [string trim [join $lines \n]]
}

# place one case's calls
proc plan {kit case} {
    lah::kit $kit
    set call [dict get $::calls $case]
    try {
        lah::pair in {*}[dict get $call pair]
        lah::guard in {*}[dict get $call guard]
        return [lah::place_pair in [unit_of $kit [dict get $call class]]]
    } finally {
        lah::reset
    }
}

# read a pair option
proc option {case name} {
    return [dict get $::calls $case pair -$name]
}

proc rule {name} {
    return [dict get $lah::rules $name]
}

# place a unit rectangle
proc placed {rect orient x dy} {
    lassign $rect x0 y0 x1 y1
    if {$orient eq "MX"} {
        return [list [expr {$x0 + $x}] [expr {$dy - $y1}] [expr {$x1 + $x}] [expr {$dy - $y0}]]
    }
    return [list [expr {$x0 + $x}] [expr {$y0 + $dy}] [expr {$x1 + $x}] [expr {$y1 + $dy}]]
}

# reflect about y = sum / 2
proc reflect {rect sum} {
    lassign $rect x0 y0 x1 y1
    return [list $x0 [expr {$sum - $y1}] $x1 [expr {$sum - $y0}]]
}

proc grow {rect distance} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $distance}] [expr {$y0 - $distance}] \
        [expr {$x1 + $distance}] [expr {$y1 + $distance}]]
}

proc square {cx cy size} {
    return [grow [list $cx $cy $cx $cy] [expr {$size / 2.0}]]
}

# tell whether rectangles touch
proc touches {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# test strict containment
proc within {inner outer} {
    lassign $inner ix0 iy0 ix1 iy1
    lassign $outer ox0 oy0 ox1 oy1
    return [expr {$ix0 > $ox0 && $iy0 > $oy0 && $ix1 < $ox1 && $iy1 < $oy1}]
}

# test loose containment
proc holds {outer inner} {
    lassign $inner ix0 iy0 ix1 iy1
    lassign $outer ox0 oy0 ox1 oy1
    return [expr {$ix0 >= $ox0 && $iy0 >= $oy0 && $ix1 <= $ox1 && $iy1 <= $oy1}]
}

proc point_in {x y rect} {
    return [touches [list $x $y $x $y] $rect]
}

# pick one layer's rectangles
proc shapes {plan layer} {
    set result {}
    foreach item [dict get $plan rects] {
        if {[lindex $item 0] eq $layer} {
            lappend result [lrange $item 1 end]
        }
    }
    return $result
}

proc via_centres {plan kind} {
    set result {}
    foreach item [dict get $plan vias] {
        if {[lindex $item 0] eq $kind} {
            lappend result [lrange $item 1 end]
        }
    }
    return $result
}

# take long wires as tracks, one to a band; a via land is narrower than a pitch
proc tracks {plan} {
    set pitch [dict get $plan pitch]
    set bands {}
    foreach rect [shapes $plan m2] {
        lassign $rect x0 y0 x1 y1
        if {$x1 - $x0 <= $pitch} {
            continue
        }
        if {[dict exists $bands "$y0 $y1"]} {
            lassign [dict get $bands "$y0 $y1"] bx0 -> bx1
            set x0 [expr {min($x0, $bx0)}]
            set x1 [expr {max($x1, $bx1)}]
        }
        dict set bands "$y0 $y1" [list $x0 $y0 $x1 $y1]
    }
    return [dict values $bands]
}

proc on_tracks {tracks x y} {
    return [lmap track $tracks {
        if {![point_in $x $y $track]} continue
        set track
    }]
}

# bound a ring's metal
proc ring_metal {outer} {
    set inset [expr {([rule ring_width] - [rule ring_metal]) / 2}]
    set far [grow $outer -$inset]
    set near [grow $outer [expr {$inset - [rule ring_width]}]]
    return [list $far $near]
}

proc ring_inner {ring} {
    return [grow [lrange $ring 2 end] -[rule ring_width]]
}

# follow terminals to their tracks, by geometry rather than the plan's names
proc wiring {plan unit {keys {Ag Ad As Bg Bd Bs}}} {
    set m1 [shapes $plan m1]
    set tracks [tracks $plan]
    set vias [via_centres $plan via1]
    set result [dict create problems {}]
    foreach item [dict get $plan units] {
        lassign $item role orient x dy
        if {$role eq "D"} {
            continue
        }
        foreach terminal {g d s} {
            set pin [placed [dict get $unit $terminal] $orient $x $dy]
            set straps [lmap rect $m1 {
                if {![touches $rect $pin]} continue
                set rect
            }]
            set reached {}
            foreach via $vias {
                foreach strap $straps {
                    if {[point_in {*}$via $strap]} {
                        lappend reached $via
                        break
                    }
                }
            }
            if {[llength $reached] != 1} {
                dict lappend result problems "$role at $x: $terminal reaches [llength $reached] via1"
                continue
            }
            set found [on_tracks $tracks {*}[lindex $reached 0]]
            if {[llength $found] != 1} {
                dict lappend result problems "$role at $x: $terminal via lies on [llength $found] tracks"
                continue
            }
            dict lappend result $role$terminal [lindex $found 0]
        }
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            dict lappend result problems "no $key finger reaches a track"
            dict set result $key {}
        }
        dict set result $key [lsort -unique [dict get $result $key]]
        if {[llength [dict get $result $key]] != 1} {
            dict lappend result problems "$key fingers reach [llength [dict get $result $key]] tracks"
        }
    }
    return $result
}

# list off-grid numbers
proc off_grid {plan grid} {
    set numbers [list [dict get $plan pitch] {*}[dict get $plan well] {*}[dict get $plan box]]
    foreach item [dict get $plan units] {
        lappend numbers {*}[lrange $item 2 3]
    }
    foreach key {rects vias labels} count {4 2 2} {
        foreach item [dict get $plan $key] {
            lappend numbers {*}[lrange $item 1 $count]
        }
    }
    foreach item [dict get $plan rings] {
        lappend numbers {*}[lrange $item 2 end]
    }
    return [lmap value $numbers {
        if {[string is integer -strict $value] && $value % $grid == 0} continue
        set value
    }]
}

# check the row
proc row_problems {plan unit case} {
    set k [option $case dummies]
    set pattern [option $case pattern]
    set repeats [expr {2 * [option $case nf] / [string length $pattern]}]
    set expected [split [string repeat D $k][string repeat $pattern $repeats][string repeat D $k] ""]
    set pitch [dict get $plan pitch]
    lassign [dict get $unit diff] dx0 dy0 dx1 dy1
    set problems {}
    set roles [lmap item [dict get $plan units] {lindex $item 0}]
    if {$roles ne $expected} {
        lappend problems "roles [join $roles {}], expected [join $expected {}]"
    }
    set index 0
    foreach item [dict get $plan units] {
        lassign $item role orient x dy
        set want [expr {$role eq "B" ? "MX" : "R0"}]
        if {$orient ne $want} {
            lappend problems "unit $index ($role) is $orient"
        }
        if {$x != $index * $pitch} {
            lappend problems "unit $index at x $x, not [expr {$index * $pitch}]"
        }
        set diff [placed [dict get $unit diff] $orient $x $dy]
        if {[lindex $diff 1] != $dy0 || [lindex $diff 3] != $dy1} {
            lappend problems "unit $index diffusion at y [lindex $diff 1] [lindex $diff 3]"
        }
        incr index
    }
    set least [expr {$dx1 - $dx0 + [dict get [rule pitch_space] diff]}]
    if {$pitch < $least} {
        lappend problems "pitch $pitch below $least"
    }
    return $problems
}

# check the matched tracks
proc track_problems {plan unit} {
    set wires [wiring $plan $unit]
    set problems [dict get $wires problems]
    lassign [dict get $unit diff] -> dy0 -> dy1
    set sum [expr {$dy0 + $dy1}]
    foreach terminal {g d s} {
        set a [lindex [dict get $wires A$terminal] 0]
        set b [lindex [dict get $wires B$terminal] 0]
        if {[reflect $a $sum] ne $b} {
            lappend problems "A $terminal track {$a} does not mirror B's {$b}"
        }
    }
    set spans [lsort -unique [lmap key {Ag Bg Ad Bd} {
        set track [lindex [dict get $wires $key] 0]
        list [lindex $track 0] [lindex $track 2]
    }]]
    if {[llength $spans] != 1} {
        lappend problems "ga, gb, da and db span [join $spans {, }]"
    }

    # check each track's side
    set middle [expr {$sum / 2.0}]
    foreach key {Ag Bd Bs} {
        if {[lindex [dict get $wires $key] 0 1] <= $middle} {
            lappend problems "$key track is not above the row"
        }
    }
    foreach key {Bg Ad As} {
        if {[lindex [dict get $wires $key] 0 3] >= $middle} {
            lappend problems "$key track is not below the row"
        }
    }
    return $problems
}

# count the via1
proc via_problems {plan unit case} {
    set n [option $case nf]
    set wires [wiring $plan $unit]
    set problems [dict get $wires problems]
    set inner [ring_inner [lindex [dict get $plan rings] 0]]
    set vias [lmap via [via_centres $plan via1] {
        if {![within [list {*}$via {*}$via] $inner]} continue
        set via
    }]
    foreach key {Ag Bg Ad Bd As Bs} {
        set track [lindex [dict get $wires $key] 0]
        dict set counts $key [llength [lmap via $vias {
            if {![point_in {*}$via $track]} continue
            set via
        }]]
    }
    foreach key {Ag Bg Ad Bd} {
        if {[dict get $counts $key] != $n} {
            lappend problems "$key track holds [dict get $counts $key] via1, not $n"
        }
    }
    set sources [expr {[dict get $counts As] + [dict get $counts Bs]}]
    if {$sources != 2 * $n} {
        lappend problems "source tracks hold $sources via1, not [expr {2 * $n}]"
    }
    if {[llength $vias] != 6 * $n} {
        lappend problems "[llength $vias] via1 inside the ring, not [expr {6 * $n}]"
    }
    return $problems
}

# take as straps the metal 3 inside the ring, which leaves out the pins' jumpers
proc straps {plan} {
    set inner [ring_inner [lindex [dict get $plan rings] 0]]
    return [lmap rect [shapes $plan m3] {
        if {![within $rect $inner]} continue
        set rect
    }]
}

# keep the via2 that lie on given tracks
proc vias_on {plan tracks} {
    return [lmap via [via_centres $plan via2] {
        if {![llength [on_tracks $tracks {*}$via]]} continue
        set via
    }]
}

# check the metal 3 straps
proc strap_problems {plan unit} {
    set wires [wiring $plan $unit]
    set problems {}
    set sources [list [lindex [dict get $wires As] 0] [lindex [dict get $wires Bs] 0]]
    set straps [straps $plan]
    set vias [vias_on $plan $sources]
    if {[llength $straps] != 2} {
        lappend problems "[llength $straps] metal 3 straps, not 2"
    }
    foreach strap $straps {
        foreach source $sources {
            set on [lmap via $vias {
                if {![point_in {*}$via $strap] || ![point_in {*}$via $source]} continue
                set via
            }]
            if {[llength $on] != 1} {
                lappend problems "strap {$strap} has [llength $on] via2 on source track {$source}"
            }
        }
    }
    if {[llength $vias] != 4} {
        lappend problems "[llength $vias] via2 on the source tracks, not 4"
    }
    return $problems
}

# take as plates the metal 1 that touches a dummy's metal 1
proc plates {plan unit} {
    set dummies [lmap item [dict get $plan units] {
        lassign $item role orient x dy
        if {$role ne "D"} continue
        placed [dict get $unit m1] $orient $x $dy
    }]
    return [lmap rect [shapes $plan m1] {
        set hit 0
        foreach dummy $dummies {
            if {[touches $rect $dummy]} {
                set hit 1
            }
        }
        if {!$hit} continue
        set rect
    }]
}

# tell whether a rectangle lies in the column of a pin, which runs out to the edge
proc in_pin_column {plan rect} {
    set half [expr {max([rule via1_land], [rule via2_land]) / 2}]
    lassign $rect x0 -> x1
    foreach pin [dict get $plan pins] {
        set middle [expr {([lindex $pin 2] + [lindex $pin 4]) / 2}]
        if {$x0 >= $middle - $half && $x1 <= $middle + $half} {
            return 1
        }
    }
    return 0
}

# check containment in the ring, apart from the pins' columns
proc containment_problems {plan unit} {
    set inner [ring_inner [lindex [dict get $plan rings] 0]]
    set plates [plates $plan $unit]
    set named {}
    foreach item [dict get $plan units] {
        lassign $item role orient x dy
        lappend named "$role ext at $x" [placed [dict get $unit ext] $orient $x $dy]
    }
    foreach item [dict get $plan rects] {
        set rect [lrange $item 1 end]
        if {[lindex $item 0] eq "m1" && $rect in $plates} {
            continue
        }
        lappend named "[lindex $item 0] rectangle" $rect
    }
    foreach item [dict get $plan vias] {
        lassign $item kind cx cy
        lappend named "$kind land" [square $cx $cy [rule ${kind}_land]]
    }
    set problems {}
    foreach {name rect} $named {
        if {![within $rect $inner] && ![in_pin_column $plan $rect]} {
            lappend problems "$name {$rect} is not inside {$inner}"
        }
    }
    return $problems
}

# check ring and well
proc well_problems {plan case} {
    set type [dict get $::calls $case guard -ring]
    set net [dict get {ntap vdd ptap vss} $type]
    set problems {}
    lassign [lindex [dict get $plan rings] 0] kind name
    if {$kind ne $type || $name ne $net} {
        lappend problems "guard ring is $kind on $name, not $type on $net"
    }
    set outer [lrange [lindex [dict get $plan rings] 0] 2 end]
    set well [dict get $plan well]
    if {$type eq "ptap"} {
        if {[llength $well]} {
            lappend problems "an NMOS pair has an n-well {$well}"
        }
    } elseif {![llength $well] || ![holds $well [grow $outer [rule well_enclose_tap]]]} {
        lappend problems "well {$well} does not enclose ring {$outer} by [rule well_enclose_tap]"
    }
    return $problems
}

# check the shield ring
proc shield_problems {plan case} {
    set guard [dict get $::calls $case guard]
    set shield [expr {[dict exists $guard -shield] ? [dict get $guard -shield] : ""}]
    set rings [dict get $plan rings]
    set problems {}
    if {[llength $rings] != ($shield eq "" ? 1 : 2)} {
        lappend problems "[llength $rings] rings"
    }
    if {$shield ne ""} {
        lassign [lindex $rings 1] kind name
        if {$kind ne "ptap" || $name ne $shield} {
            lappend problems "shield ring is $kind on $name, not ptap on $shield"
        }
        set inner [ring_inner [lindex $rings 1]]
        set well [dict get $plan well]
        if {![llength $well] || ![holds $inner [grow $well [rule well_space_ptap]]]} {
            lappend problems "shield's inner edge {$inner} is not [rule well_space_ptap] clear of well {$well}"
        }
    }
    return $problems
}

# check self-mirrored shapes
proc outline_problems {plan unit} {
    lassign [dict get $unit diff] -> dy0 -> dy1
    set sum [expr {$dy0 + $dy1}]
    set named {}
    foreach ring [dict get $plan rings] {
        lappend named "[lindex $ring 0] ring" [lrange $ring 2 end]
    }
    lappend named well [dict get $plan well] box [dict get $plan box]
    foreach rect [plates $plan $unit] {
        lappend named rectangle $rect
    }
    set problems {}
    foreach {name rect} $named {
        if {[llength $rect] && [reflect $rect $sum] ne $rect} {
            lappend problems "$name {$rect} mirrors to {[reflect $rect $sum]}"
        }
    }

    # mirror the metal 3 as a whole, because the pins of A and B jump alike
    set metal3 [shapes $plan m3]
    foreach rect $metal3 {
        if {[reflect $rect $sum] ni $metal3} {
            lappend problems "metal 3 {$rect} mirrors to {[reflect $rect $sum]}, which is not drawn"
        }
    }
    return $problems
}

# check the dummy plates
proc plate_problems {plan unit k} {
    set plates [plates $plan $unit]
    set guard [lindex [dict get $plan rings] 0]
    set inner [ring_inner $guard]
    lassign [ring_metal [lrange $guard 2 end]] far near
    set problems {}
    if {$k == 0} {
        if {[llength $plates]} {
            lappend problems "plates {$plates} without dummies"
        }
        foreach rect [shapes $plan m1] {
            if {![within $rect $inner]} {
                lappend problems "metal 1 {$rect} reaches the ring without dummies"
            }
        }
        return $problems
    }
    if {[llength $plates] != 2} {
        lappend problems "[llength $plates] plates, not 2"
    }
    foreach plate $plates {
        if {![touches $plate $far] || [within $plate $near]} {
            lappend problems "plate {$plate} does not reach the ring's metal"
        }
    }
    set others [lmap rect [shapes $plan m1] {
        if {$rect in $plates} continue
        set rect
    }]
    foreach item [dict get $plan units] {
        lassign $item role orient x dy
        foreach terminal {g d s} {
            set pin [placed [dict get $unit $terminal] $orient $x $dy]
            set hits [llength [lmap plate $plates {
                if {![touches $plate $pin]} continue
                set plate
            }]]
            if {$role eq "D" && !$hits} {
                lappend problems "dummy at $x: $terminal is on no plate"
            }
            if {$role ne "D" && $hits} {
                lappend problems "$role at $x: $terminal touches a plate"
            }
        }
    }
    foreach plate $plates {
        foreach rect $others {
            if {[touches $plate $rect]} {
                lappend problems "plate {$plate} touches metal 1 {$rect}"
            }
        }
    }
    return $problems
}

# find the label of a net on its pin, and the pin's column
proc pin_label {plan net} {
    set found [lsearch -all -inline -index 3 -exact [dict get $plan labels] $net]
    set pins [lsearch -all -inline -index 0 -exact [dict get $plan pins] $net]
    if {[llength $found] != 1 || [llength $pins] != 1} {
        return [list "" "[llength $found] labels and [llength $pins] pins for $net"]
    }
    lassign [lindex $found 0] layer x y
    lassign [lindex $pins 0] -> side x0 y0 x1 y1
    if {$layer ne "m2" || ![point_in $x $y [list $x0 $y0 $x1 $y1]]} {
        return [list "" "$net label on $layer at $x $y is not on its pin"]
    }
    return [list [expr {($x0 + $x1) / 2}] ""]
}

# check the port labels: each on its pin, over one of the net's tracks or its ring
proc label_problems {plan unit} {
    set wires [wiring $plan $unit]
    set problems [dict get $wires problems]
    set places [dict create ga Ag gb Bg da Ad db Bd s {As Bs}]
    dict for {net keys} $places {
        lassign [pin_label $plan $net] x problem
        if {$problem ne ""} {
            lappend problems $problem
            continue
        }
        set over [lmap key $keys {
            lassign [lindex [dict get $wires $key] 0] x0 -> x1
            if {$x < $x0 || $x > $x1} continue
            set key
        }]
        if {![llength $over]} {
            lappend problems "$net pin at x $x is over none of its tracks"
        }
    }
    foreach ring [dict get $plan rings] {
        lassign $ring type net x0 y0 x1 y1
        lassign [pin_label $plan $net] x problem
        if {$problem ne ""} {
            lappend problems $problem
            continue
        }
        lassign [ring_metal [lrange $ring 2 end]] far near
        set y [expr {$y1 - [rule ring_width] / 2}]
        if {![point_in $x $y $far] || [within [list $x $y $x $y] $near]} {
            lappend problems "$net pin at x $x is not over its ring's metal"
        }
    }
    set expected [expr {5 + [llength [dict get $plan rings]]}]
    if {[llength [dict get $plan labels]] != $expected} {
        lappend problems "[llength [dict get $plan labels]] labels, not $expected"
    }
    return $problems
}

# number the runs
set runs {}
set index 0
foreach kit $kits {
    foreach case [dict keys $calls] {
        lappend runs [incr index] $kit $case
    }
}

proc about {kit case} {
    return "[dict get $::calls $case label] on $kit"
}

proc unit_for {kit case} {
    return [unit_of $kit [dict get $::calls $case class]]
}

# put every coordinate on the grid
foreach {index kit case} $runs {
    test place-1.$index "[about $kit $case]: every coordinate is on the grid" -body {
        set plan [plan $kit $case]
        off_grid $plan [rule grid]
    } -result {}
}

# order the row
foreach {index kit case} $runs {
    test place-2.$index "[about $kit $case]: the row holds its units in order at one pitch" -body {
        set plan [plan $kit $case]
        row_problems $plan [unit_for $kit $case] $case
    } -result {}
}

# mirror the matched tracks
foreach {index kit case} $runs {
    test place-3.$index "[about $kit $case]: A and B tracks mirror each other and span alike" -body {
        set plan [plan $kit $case]
        track_problems $plan [unit_for $kit $case]
    } -result {}
}

# mirror rings and straps
foreach {index kit case} $runs {
    test place-4.$index "[about $kit $case]: rings, well, metal 3 and plates are symmetric" -body {
        set plan [plan $kit $case]
        outline_problems $plan [unit_for $kit $case]
    } -result {}
}

# count vias per finger
foreach {index kit case} $runs {
    test place-5.$index "[about $kit $case]: each finger has one via1 per terminal on its track" -body {
        set plan [plan $kit $case]
        via_problems $plan [unit_for $kit $case] $case
    } -result {}
}

# join the source tracks
foreach {index kit case} $runs {
    test place-6.$index "[about $kit $case]: two metal 3 straps join the source tracks" -body {
        set plan [plan $kit $case]
        strap_problems $plan [unit_for $kit $case]
    } -result {}
}

# keep shapes inside the ring
foreach {index kit case} $runs {
    test place-7.$index "[about $kit $case]: every shape but the pins lies inside the ring's inner edge" -body {
        set plan [plan $kit $case]
        containment_problems $plan [unit_for $kit $case]
    } -result {}
}

# enclose the ring
foreach {index kit case} $runs {
    test place-8.$index "[about $kit $case]: the ring sits in the well with the enclosure" -body {
        set plan [plan $kit $case]
        well_problems $plan $case
    } -result {}
}

# space the shield
foreach {index kit case} $runs {
    test place-9.$index "[about $kit $case]: the shield ring keeps its spacing from the well" -body {
        set plan [plan $kit $case]
        shield_problems $plan $case
    } -result {}
}

# tie the dummies
foreach {index kit case} $runs {
    test place-10.$index "[about $kit $case]: dummy plates reach the ring and no active terminal" -body {
        set plan [plan $kit $case]
        plate_problems $plan [unit_for $kit $case] [option $case dummies]
    } -result {}
}

# label every port
foreach {index kit case} $runs {
    test place-11.$index "[about $kit $case]: each port label lies on its pin over its track or ring" -body {
        set plan [plan $kit $case]
        label_problems $plan [unit_for $kit $case]
    } -result {}
}

# join a ring on the source net to both source tracks
proc source_joins {kit pair guard} {
    lah::kit $kit
    try {
        lah::pair in {*}$pair
        lah::guard in {*}$guard
        set plan [lah::place_pair in [unit_of $kit [expr {[string match *ntap* $guard] ? "pmos" : "nmos"}]]]
    } finally {
        lah::reset
    }
    set rows [lsort -integer -unique [lmap centre [via_centres $plan via2] {lindex $centre 1}]]
    return [ring_joins $plan $rows]
}

# count the rows at given heights that run out to both sides of each ring
proc ring_joins {plan rows} {
    set half [expr {[rule ring_width] / 2}]
    set vias [via_centres $plan via1]
    set result {}
    foreach ring [dict get $plan rings] {
        lassign $ring type net x0 y0 x1 y1
        set ends [list [expr {$x0 + $half}] [expr {$x1 - $half}]]
        set joined 0

        # take the ring's metal on each side as the back end draws it
        set inset [expr {([rule ring_width] - [rule ring_metal]) / 2}]
        set sides [list \
            [list [expr {$x0 + $inset}] $y0 [expr {$x0 + [rule ring_width] - $inset}] $y1] \
            [list [expr {$x1 - [rule ring_width] + $inset}] $y0 [expr {$x1 - $inset}] $y1]]
        foreach y $rows {
            set spans 0
            foreach rect [shapes $plan m2] {
                if {[point_in [lindex $ends 0] $y $rect] && [point_in [lindex $ends 1] $y $rect]} {
                    incr spans
                }
            }
            set landed 0
            foreach x $ends side $sides {
                if {[list $x $y] in $vias && [point_in $x $y $side]} {
                    incr landed
                }
            }
            incr joined [expr {$spans > 0 && $landed == 2}]
        }
        lappend result $net $joined
    }
    return $result
}

foreach kit $kits {
    test place-12.$kit.1 "$kit: an ntap ring on s meets both source tracks at both sides" -body {
        source_joins $kit {-dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 0} {-ring ntap -net s}
    } -result {s 2}

    test place-12.$kit.2 "$kit: a ptap ring on s with dummies meets both source tracks" -body {
        source_joins $kit {-dev nfet_01v8 -w 1 -l 0.5 -nf 4 -pattern BAAB -dummies 2} {-ring ptap -net s}
    } -result {s 2}

    test place-12.$kit.3 "$kit: a shield on s is joined and its ntap ring on vdd is not" -body {
        source_joins $kit {-dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1} {-ring ntap -shield s}
    } -result {vdd 0 s 2}

    test place-12.$kit.4 "$kit: a ring on tail stays apart from the source" -body {
        source_joins $kit {-dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1} {-ring ntap -net tail -shield vss}
    } -result {tail 0 vss 0}
}

# name each mirror case's calls
set mirrors {
    tail {
        label {the example mirror 1:4}
        class nmos
        mirror {-dev sg13_lv_nmos -ratio 1:4 -w 4 -l 0.5 -centroid}
        guard {-ring ptap}
    }
    load {
        label {a 2:2 PMOS mirror on a ring on s}
        class pmos
        mirror {-dev pfet_01v8 -ratio 2:2 -w 4 -l 0.5 -centroid}
        guard {-ring ntap -net s}
    }
    wide {
        label {a 2:6 mirror with two dummies and a shield}
        class pmos
        mirror {-dev pfet_01v8 -ratio 2:6 -w 4 -l 0.5 -dummies 2 -centroid}
        guard {-ring ntap -shield vss}
    }
    plain {
        label {a 1:4 mirror in order without dummies}
        class nmos
        mirror {-dev nfet_01v8 -ratio 1:4 -w 4 -l 0.5 -dummies 0}
        guard {-ring ptap}
    }
}

# place one mirror case, and keep its row and dummies
proc mirror_plan {kit case} {
    lah::kit $kit
    set call [dict get $::mirrors $case]
    try {
        lah::mirror m {*}[dict get $call mirror]
        lah::guard m {*}[dict get $call guard]
        set prim [dict get $lah::prims m]
        set plan [lah::place m [unit_of $kit [dict get $call class]]]
        return [dict merge $plan [dict create row [dict get $prim row] dummies [dict get $prim dummies]]]
    } finally {
        lah::reset
    }
}

proc mirror_unit {kit case} {
    return [unit_of $kit [dict get $::mirrors $case class]]
}

# check the mirror's row: dummies at both ends, every unit gate up
proc mirror_row_problems {plan} {
    set k [dict get $plan dummies]
    set expected [string repeat D $k][dict get $plan row][string repeat D $k]
    set roles [join [lmap item [dict get $plan units] {lindex $item 0}] ""]
    set problems {}
    if {$roles ne $expected} {
        lappend problems "roles $roles, expected $expected"
    }
    set index 0
    foreach item [dict get $plan units] {
        lassign $item role orient x dy
        if {$orient ne "R0" || $dy != 0} {
            lappend problems "unit $index ($role) is $orient at dy $dy"
        }
        if {$x != $index * [dict get $plan pitch]} {
            lappend problems "unit $index at x $x"
        }
        incr index
    }
    return $problems
}

# check the mirror's tracks: one gate track above, then ref, out and s below
proc mirror_track_problems {plan unit} {
    set wires [wiring $plan $unit {Rg Rd Rs Og Od Os}]
    set problems [dict get $wires problems]
    foreach key {Rg Rd Rs Og Od Os} {
        set $key [lindex [dict get $wires $key] 0]
    }
    if {$Rg ne $Og} {
        lappend problems "R and O gates reach different tracks {$Rg} {$Og}"
    }
    if {$Rs ne $Os} {
        lappend problems "R and O sources reach different tracks {$Rs} {$Os}"
    }
    lassign [dict get $unit diff] -> dy0 -> dy1
    set sum [expr {$dy0 + $dy1}]
    if {[lindex [reflect $Rg $sum] 1] != [lindex $Rd 1] || [lindex [reflect $Rg $sum] 3] != [lindex $Rd 3]} {
        lappend problems "ref drain track {$Rd} does not mirror the gate track {$Rg}"
    }
    if {[lindex $Rg 1] <= $sum / 2.0} {
        lappend problems "gate track is not above the row"
    }
    if {!([lindex $Rd 1] > [lindex $Od 3] && [lindex $Od 1] > [lindex $Rs 3] && [lindex $Rd 3] < $sum / 2.0)} {
        lappend problems "below the row the tracks are not ref, out, s from the row down"
    }
    return $problems
}

# count each track's via1 and check its span
proc mirror_span_problems {plan unit} {
    set wires [wiring $plan $unit {Rg Rd Rs Og Od Os}]
    set problems [dict get $wires problems]
    set reference [regexp -all R [dict get $plan row]]
    set output [regexp -all O [dict get $plan row]]
    set vias [via_centres $plan via1]
    set half [expr {[rule via1_land] / 2}]
    set straps [lsort -integer -index 0 [shapes $plan m3]]
    set ends [list [lindex $straps 0 0] [lindex $straps end 2]]
    set reach {}
    foreach key {Rg Rd Od Rs} want [list [expr {$reference + $output}] $reference $output [expr {$reference + $output}]] {
        set track [lindex [dict get $wires $key] 0]
        set on [lmap via $vias {
            if {![point_in {*}$via $track] || [lindex $via 0] < [lindex $ends 0] || [lindex $via 0] > [lindex $ends 1]} continue
            lindex $via 0
        }]
        if {[llength $on] != $want} {
            lappend problems "$key track holds [llength $on] via1, not $want"
        }
        lappend reach {*}$on
    }

    # run gate and ref drain from strap to strap, and out over every finger's via1
    foreach key {Rg Rd} {
        set track [lindex [dict get $wires $key] 0]
        if {[list [lindex $track 0] [lindex $track 2]] ne $ends} {
            lappend problems "$key track spans [lindex $track 0] to [lindex $track 2], not the straps' $ends"
        }
    }
    set out [lindex [dict get $wires Od] 0]
    set span [list [expr {[tcl::mathfunc::min {*}$reach] - $half}] [expr {[tcl::mathfunc::max {*}$reach] + $half}]]
    if {[list [lindex $out 0] [lindex $out 2]] ne $span} {
        lappend problems "out track spans [lindex $out 0] to [lindex $out 2], not the fingers' via1 from $span"
    }
    set source [lindex [dict get $wires Rs] 0]
    if {[lindex $source 0] > [lindex $ends 0] || [lindex $source 2] < [lindex $ends 1]} {
        lappend problems "s track does not run to the row ends"
    }
    return $problems
}

# check the metal 3 joins of the gate track to the ref drain track
proc mirror_strap_problems {plan unit} {
    set wires [wiring $plan $unit {Rg Rd Rs Og Od Os}]
    set problems [dict get $wires problems]
    set joined [list [lindex [dict get $wires Rg] 0] [lindex [dict get $wires Rd] 0]]
    set straps [straps $plan]
    set vias [vias_on $plan $joined]
    if {[llength $straps] != 2} {
        lappend problems "[llength $straps] metal 3 straps, not 2"
    }
    foreach strap $straps {
        foreach track $joined {
            set on [lmap via $vias {
                if {![point_in {*}$via $strap] || ![point_in {*}$via $track]} continue
                set via
            }]
            if {[llength $on] != 1} {
                lappend problems "strap {$strap} has [llength $on] via2 on track {$track}"
            }
        }
    }
    if {[llength $vias] != 4} {
        lappend problems "[llength $vias] via2 on the joined tracks, not 4"
    }
    return $problems
}

# check the mirror's labels: each net once on its pin, over a track that carries it
proc mirror_label_problems {plan unit} {
    set wires [wiring $plan $unit {Rg Rd Rs Og Od Os}]
    set problems [dict get $wires problems]
    set nets {}
    dict for {net keys} {ref {Rg Rd} out Od s Rs} {
        lappend nets $net
        lassign [pin_label $plan $net] x problem
        if {$problem ne ""} {
            lappend problems $problem
            continue
        }
        set over [lmap key $keys {
            lassign [lindex [dict get $wires $key] 0] x0 -> x1
            if {$x < $x0 || $x > $x1} continue
            set key
        }]
        if {![llength $over]} {
            lappend problems "$net pin at x $x is over none of its tracks"
        }
    }
    foreach ring [dict get $plan rings] {
        if {[lindex $ring 1] ni $nets} {
            lappend nets [lindex $ring 1]
        }
    }
    set labelled [lmap label [dict get $plan labels] {lindex $label 3}]
    if {[lsort $labelled] ne [lsort $nets]} {
        lappend problems "labels {$labelled} do not name each of {$nets} once"
    }
    return $problems
}

# number the mirror runs
set runs {}
set index 0
foreach kit $kits {
    foreach case [dict keys $mirrors] {
        lappend runs [incr index] $kit $case
    }
}

proc mirror_about {kit case} {
    return "[dict get $::mirrors $case label] on $kit"
}

foreach {index kit case} $runs {
    test place-13.$index "[mirror_about $kit $case]: the row holds its units gate up at one pitch" -body {
        mirror_row_problems [mirror_plan $kit $case]
    } -result {}

    test place-14.$index "[mirror_about $kit $case]: gates above, ref drains mirrored below, then out and s" -body {
        mirror_track_problems [mirror_plan $kit $case] [mirror_unit $kit $case]
    } -result {}

    test place-15.$index "[mirror_about $kit $case]: each track holds its via1 and keeps its span" -body {
        mirror_span_problems [mirror_plan $kit $case] [mirror_unit $kit $case]
    } -result {}

    test place-16.$index "[mirror_about $kit $case]: two metal 3 straps join the gate track to the ref drains" -body {
        mirror_strap_problems [mirror_plan $kit $case] [mirror_unit $kit $case]
    } -result {}

    test place-17.$index "[mirror_about $kit $case]: ref, out and s are labelled once on their pins" -body {
        mirror_label_problems [mirror_plan $kit $case] [mirror_unit $kit $case]
    } -result {}

    test place-18.$index "[mirror_about $kit $case]: dummy plates reach the ring and no active terminal" -body {
        set plan [mirror_plan $kit $case]
        plate_problems $plan [mirror_unit $kit $case] [dict get $plan dummies]
    } -result {}

    test place-19.$index "[mirror_about $kit $case]: a ring on s meets the s track at both sides, other rings do not" -body {
        set plan [mirror_plan $kit $case]
        set wires [wiring $plan [mirror_unit $kit $case] {Rg Rd Rs Og Od Os}]
        lassign [lindex [dict get $wires Rs] 0] -> y0 -> y1
        set joins [ring_joins $plan [list [expr {($y0 + $y1) / 2}]]]
        set guard [dict get $::mirrors $case guard]
        set expected [dict create [expr {[dict exists $guard -net] ? [dict get $guard -net] : [dict get {ntap vdd ptap vss} [dict get $guard -ring]]}] 0]
        if {[dict exists $guard -shield]} {
            dict set expected [dict get $guard -shield] 0
        }
        if {[dict exists $expected s]} {
            dict set expected s 1
        }
        expr {$joins eq $expected ? "" : "joins $joins, expected $expected"}
    } -result {}
}

# keep the shapes of a mirror without a ring on s inside the ring, apart from the pins
foreach {index kit case} $runs {
    if {[string match "*-net s*" [dict get $mirrors $case guard]]} {
        continue
    }
    test place-20.$index "[mirror_about $kit $case]: every shape but the pins lies inside the ring's inner edge" -body {
        containment_problems [mirror_plan $kit $case] [mirror_unit $kit $case]
    } -result {}
}

cleanupTests
