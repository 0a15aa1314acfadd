# Block placer and channel router

# Every length here is in nanometres. A channel's tracks are counted from the
# side it is filled from, so track 0 lies next to that side's row.

# assign trunks to tracks by the constrained left-edge algorithm
#
# trunks is a dict of net -> {x0 x1}; before lists pairs {a b} where a must
# lie on an earlier track than b; fixed is a dict of net -> track placed
# beforehand. Two trunks share a track only when the gap between them is
# larger than clearance, so trunks that touch never do.
proc lah::left_edge {channel trunks before limit clearance {fixed {}}} {
    set tracks $fixed
    set occupied {}
    set last_fixed -1
    dict for {net track} $fixed {
        dict lappend occupied $track [dict get $trunks $net]
        set last_fixed [expr {max($last_fixed, $track)}]
    }

    # sort by left end, then right end, then name, so the input order does not matter
    set waiting {}
    dict for {net span} $trunks {
        if {![dict exists $fixed $net]} {
            lappend waiting [list {*}$span $net]
        }
    }
    set waiting [lsort -index 2 $waiting]
    set waiting [lsort -integer -index 1 $waiting]
    set waiting [lsort -integer -index 0 $waiting]

    set track 0
    while {[llength $waiting]} {
        if {$track >= $limit} {
            set names [lsort [lmap item $waiting {lindex $item 2}]]
            error "lah::block: channel $channel needs more than its $limit tracks; nets left without a track: [join $names {, }]"
        }
        set left {}
        set placed 0
        foreach item $waiting {
            lassign $item x0 x1 net
            if {![ready_for $net $track $tracks $before] || ![fits $x0 $x1 $track $occupied $clearance]} {
                lappend left $item
                continue
            }
            dict set tracks $net $track
            dict lappend occupied $track [list $x0 $x1]
            set placed 1
        }
        if {!$placed && [llength $left] && $track > $last_fixed} {
            set names [lsort [lmap item $left {lindex $item 2}]]
            error "lah::block: channel $channel: the nets [join $names {, }] must each lie above another in a column they share, in a cycle that no track order meets"
        }
        set waiting $left
        incr track
    }
    return $tracks
}

# say whether every trunk that must come before a net lies on an earlier track
proc lah::ready_for {net track tracks before} {
    foreach pair $before {
        lassign $pair first second
        if {$second ne $net} {
            continue
        }
        if {![dict exists $tracks $first] || [dict get $tracks $first] >= $track} {
            return 0
        }
    }
    return 1
}

# say whether a trunk keeps its clearance from every trunk on a track
proc lah::fits {x0 x1 track occupied clearance} {
    if {![dict exists $occupied $track]} {
        return 1
    }
    foreach span [dict get $occupied $track] {
        lassign $span a0 a1
        if {$x0 - $a1 <= $clearance && $a0 - $x1 <= $clearance} {
            return 0
        }
    }
    return 1
}

# read a number of the kit's routing table
proc lah::route_rule {key} {
    variable rules
    if {![dict exists $rules route $key]} {
        error "lah::block: the kit table gives no routing rule $key"
    }
    return [dict get $rules route $key]
}

# round a value up to a multiple of step, for negative values too
proc lah::ceil_to {value step} {
    return [expr {int(ceil($value / double($step))) * $step}]
}

# name the matched nets of a primitive, each group by its own port names
#
# A folded string's taps are routed as plain nets. A tap carries no DC
# current, so its wire sets no ratio, and taps that leave a folded string in
# interleaved columns cannot share one track depth.
proc lah::matched_groups {prim} {
    switch [dict get $prim type] {
        pair {
            return {{da db} {ga gb}}
        }
        resarray {
            if {[dict exists $prim rows] && [dict get $prim rows] > 1} {
                return {}
            }
            return [list [dict keys [dict get $prim taps]]]
        }
    }
    return {}
}

# place the block's cells in rows, route every net and return the plan
#
# boxes holds each primitive cell's bounding box in its own coordinates.
proc lah::plan_block {boxes} {
    variable block
    variable prims
    variable rules
    set name [dict get $block name]
    set pitch [dict get $rules m2_pitch]
    set gap [route_rule gap]
    set strap [route_rule strap]
    set m4_space [route_rule m4_space]
    set trunk [route_rule trunk]
    set supplies [dict get $block supplies]

    # leave room at each side for the port labels and the supply straps
    set label_zone [expr {2 * $trunk}]
    set strap_zone [expr {$label_zone + [llength $supplies] * ($strap + $m4_space)}]
    set left [ceil_to [expr {$strap_zone + $gap}] $pitch]

    set offsets [place_rows $boxes $left]
    set rows [dict get $block rows]

    # gather each net's pins by channel, side and column
    set row_count [llength $rows]
    set pins {}
    set nets_of {}
    foreach row $rows index [lsearch -all $rows *] {
        foreach item $row {
            set prim [lindex $item 0]
            foreach pin [dict get $prims $prim pins] {
                lassign $pin own side px0 py0 px1 py1
                set net [dict get $block nets $prim $own]
                set column [expr {($px0 + $px1) / 2 + [dict get $offsets $prim]}]
                set channel [expr {$side eq "top" ? $index : $index + 1}]
                lappend pins [dict create net $net prim $prim own $own side $side column $column channel $channel \
                    box [list $px0 $py0 $px1 $py1] row $index]
                dict lappend nets_of $net $channel
            }
        }
    }
    foreach port [dict get $block ports] {
        if {![dict exists $nets_of $port]} {
            error "lah::block $name: port $port meets no pin of a primitive"
        }
    }

    lassign [place_spines $rows $offsets $boxes $nets_of] spines rightmost
    set right_straps [ceil_to [expr {$rightmost + $gap}] $pitch]
    set width [expr {$right_straps + [llength $supplies] * ($strap + $m4_space) + $label_zone}]

    # gather each channel's trunks, and the columns that each side brings in
    set channels {}
    for {set c 0} {$c <= $row_count} {incr c} {
        dict set channels $c [dict create trunks {} top {} bottom {}]
    }
    foreach pin $pins {
        set net [dict get $pin net]
        if {[llength [dict get $nets_of $net]] < 2 && $net ni [dict get $block ports] && $net ni $supplies} {
            continue
        }
        set c [dict get $pin channel]
        set from [expr {[dict get $pin side] eq "top" ? "bottom" : "top"}]
        set column [dict get $pin column]
        span_add channels $c $net $column
        dict set channels $c $from $column $net
    }
    dict for {net x} $spines {
        set used [lsort -integer -unique [dict get $nets_of $net]]
        set first [lindex $used 0]
        set last [lindex $used end]
        for {set c $first} {$c <= $last} {incr c} {
            if {$c in $used} {
                span_add channels $c $net $x
            }
            if {$c > $first} {
                dict set channels $c top $x $net
            }
            if {$c < $last} {
                dict set channels $c bottom $x $net
            }
        }
    }

    # take every port out to the nearer side in its first channel
    set port_sides {}
    foreach port [dict get $block ports] {
        if {$port in $supplies} {
            continue
        }
        set c [lindex [lsort -integer [dict get $nets_of $port]] 0]
        lassign [dict get $channels $c trunks $port] x0 x1
        set side [expr {$x0 <= $width - $x1 ? "left" : "right"}]
        span_add channels $c $port [expr {$side eq "left" ? 0 : $width}]
        dict set port_sides $port [list $c $side]
    }
    foreach net $supplies {
        for {set c 0} {$c <= $row_count} {incr c} {
            span_add channels $c $net 0
            span_add channels $c $net $width
        }
    }

    # widen every trunk shorter than the kit's least length, so that the
    # clearance between trunks holds for the drawn metal
    set least [expr {[route_rule trunk_length] - [lindex [route_rule via2_m3] 0]}]
    set grid [dict get $rules grid]
    dict for {c channel} $channels {
        dict for {net span} [dict get $channel trunks] {
            lassign $span x0 x1
            if {$x1 - $x0 < $least} {
                set grow [snap_up [expr {($least - ($x1 - $x0) + 1) / 2}] $grid]
                dict set channels $c trunks $net [list [expr {$x0 - $grow}] [expr {$x1 + $grow}]]
            }
        }
    }

    lassign [matched_channels $rows $channels] groups directions

    # put the matched groups first, each on one depth next to its primitive
    set clearance [expr {[lindex [route_rule via2_m3] 0] + [dict get $rules m3_space]}]
    set tracks [assign_tracks $channels $directions $groups $clearance]
    dict for {c assigned} $tracks {
        set listed [lmap {net track} [lsort -stride 2 -integer -index 1 $assigned] {format "%s %d" $net $track}]
        puts "lah::block $name: channel c$c, filled from the [dict get $directions $c]: [join $listed {, }]"
    }

    return [draw_block_plan $boxes $offsets $pins $spines $channels $directions $tracks $port_sides $groups $width]
}

# stand the rows' cells left to right from x = left, each after the cell
# before it in its row and the cell it is aligned to, and return their offsets
proc lah::place_rows {boxes left} {
    variable block
    variable rules
    set name [dict get $block name]
    set pitch [dict get $rules m2_pitch]
    set gap [route_rule gap]
    set items {}
    set before {}
    foreach row [dict get $block rows] {
        set previous ""
        foreach item $row {
            dict set items [lindex $item 0] $item
            dict set before [lindex $item 0] $previous
            set previous [lindex $item 0]
        }
    }

    set offsets {}
    foreach prim [placing_order "lah::block $name"] {
        set item [dict get $items $prim]
        set previous [dict get $before $prim]
        set cursor $left
        if {$previous ne ""} {
            set cursor [expr {[dict get $offsets $previous] + [lindex [dict get $boxes $previous] 2] + $gap}]
        }
        lassign [dict get $boxes $prim] bx0
        set x [ceil_to [expr {$cursor - $bx0}] $pitch]
        if {[llength $item] == 4} {
            lassign $item - pin other other_pin
            set wanted [expr {[pin_column $other $other_pin] + [dict get $offsets $other] - [pin_column $prim $pin]}]
            if {$wanted < $x && $previous ne ""} {
                error "lah::block $name: $prim cannot stand with its $pin in the column of $other's $other_pin, because the cell before it in its row reaches past that column"
            }
            set x $wanted
        }
        dict set offsets $prim $x
    }

    # move every cell right by whole pitches where an aligned cell that
    # stands first in its row reaches past the left margin
    set reach [tcl::mathfunc::min {*}[lmap {prim x} $offsets {expr {$x + [lindex [dict get $boxes $prim] 0]}}]]
    if {$reach < $left} {
        set shift [ceil_to [expr {$left - $reach}] $pitch]
        set offsets [dict map {prim x} $offsets {expr {$x + $shift}}]
    }
    return $offsets
}

# give each net of several channels a spine just right of the rows it
# crosses, and return the spines' columns and the right edge they reach
proc lah::place_spines {rows offsets boxes nets_of} {
    variable block
    variable rules
    set pitch [dict get $rules m2_pitch]
    set gap [route_rule gap]
    set supplies [dict get $block supplies]

    # find each row's right edge
    set row_rights {}
    foreach row $rows {
        set right 0
        foreach item $row {
            set prim [lindex $item 0]
            set right [expr {max($right, [dict get $offsets $prim] + [lindex [dict get $boxes $prim] 2])}]
        }
        lappend row_rights $right
    }
    set rows_right [tcl::mathfunc::max {*}$row_rights]

    # stand each spine right of the rows between its first and last channel
    set spines {}
    set spine_spans {}
    set rightmost [ceil_to [expr {$rows_right + $gap}] $pitch]
    foreach net [lsort [dict keys $nets_of]] {
        set used [lsort -integer -unique [dict get $nets_of $net]]
        if {$net in $supplies || [llength $used] < 2} {
            continue
        }
        set first [lindex $used 0]
        set last [lindex $used end]
        set crossed [lrange $row_rights $first [expr {$last - 1}]]
        set x [ceil_to [expr {[tcl::mathfunc::max {*}$crossed] + $gap}] $pitch]

        # keep apart from spines that share a channel
        while {[spine_taken $spine_spans $x $first $last]} {
            incr x $pitch
        }
        dict set spines $net $x
        lappend spine_spans [list $x $first $last]
        set rightmost [expr {max($rightmost, $x + $pitch)}]
    }
    return [list $spines $rightmost]
}

# gather the matched groups of the block's primitives, each member as
# {net channel side port}, and fill each channel from the side its matched nets
# enter, top down otherwise
proc lah::matched_channels {rows channels} {
    variable block
    variable prims
    set name [dict get $block name]
    set supplies [dict get $block supplies]

    # list each group's members with the side they enter from
    set groups {}
    foreach row $rows index [lsearch -all $rows *] {
        foreach item $row {
            set prim [lindex $item 0]
            foreach group [matched_groups [dict get $prims $prim]] {
                set members {}
                foreach own $group {
                    set net [dict get $block nets $prim $own]
                    if {$net in $supplies} {
                        continue
                    }
                    set pin [lsearch -inline -index 0 [dict get $prims $prim pins] $own]
                    set side [lindex $pin 1]
                    set c [expr {$side eq "top" ? $index : $index + 1}]
                    if {![dict exists $channels $c trunks $net]} {
                        continue
                    }
                    lappend members [list $net $c [expr {$side eq "top" ? "bottom" : "top"}] $own]
                }
                if {[llength $members] > 1} {
                    lappend groups [list $prim $group $members]
                }
            }
        }
    }

    # fill each channel from the side its matched nets enter, top down otherwise
    set directions {}
    foreach c [dict keys $channels] {
        set sides {}
        foreach group $groups {
            foreach member [lindex $group 2] {
                lassign $member net channel from
                if {$channel == $c} {
                    lappend sides $from
                }
            }
        }
        set sides [lsort -unique $sides]
        if {[llength $sides] > 1} {
            error "lah::block $name: channel c$c holds matched nets of the rows above and below it, and can be filled towards only one of them; move one of those primitives to another row"
        }
        dict set directions $c [expr {[llength $sides] ? [lindex $sides 0] : "top"}]
    }

    return [list $groups $directions]
}

# assign every trunk a track, the matched groups first
#
# A group's depth must leave room for every trunk that must lie before one of
# its members. Where the left-edge fill still puts such a trunk at or past the
# group's depth, the group moves one track further and the channels are filled
# again, until every constraint holds or a group runs out of tracks.
proc lah::assign_tracks {channels directions groups clearance} {
    variable block
    set name [dict get $block name]
    set limit [route_rule tracks]
    set before [column_constraints $channels $directions]
    lassign [group_units $groups] units owner
    set preceding [constraint_graph $owner $before]
    check_unit_order $name $units $preceding

    set floors [dict map {unit members} $units {expr 0}]
    while 1 {
        lassign [unit_depths $name $units $preceding $floors $channels $clearance $limit] fixed depths
        set tracks {}
        set late {}
        dict for {c channel} $channels {
            set own_fixed [expr {[dict exists $fixed $c] ? [dict get $fixed $c] : {}}]
            set assigned [left_edge c$c [dict get $channel trunks] [dict get $before $c] $limit $clearance $own_fixed]
            foreach pair [dict get $before $c] {
                lassign $pair first second
                if {[dict get $assigned $first] < [dict get $assigned $second]} {
                    continue
                }
                if {![dict exists $owner $c $second]} {
                    error "lah::block $name: channel c$c cannot put $first before $second where their branches share a column"
                }
                lappend late [dict get $owner $c $second]
            }
            dict set tracks $c $assigned
        }
        if {![llength $late]} {
            return $tracks
        }
        foreach unit [lsort -unique $late] {
            dict set floors $unit [expr {[dict get $depths $unit] + 1}]
        }
    }
}

# list each channel's pairs {first second} of nets whose branches share a
# column, where first must lie on the earlier track
proc lah::column_constraints {channels directions} {
    set before {}
    dict for {c channel} $channels {
        set pairs {}
        set down [expr {[dict get $directions $c] eq "top"}]
        dict for {column upper} [dict get $channel top] {
            if {[dict exists $channel bottom $column]} {
                set lower [dict get $channel bottom $column]
                if {$lower ne $upper} {
                    lappend pairs [expr {$down ? [list $upper $lower] : [list $lower $upper]}]
                }
            }
        }
        dict set before $c $pairs
    }
    return $before
}

# join matched groups that share a trunk into units, which keep one depth;
# return the units' members {net c} and each member's unit by channel and net
proc lah::group_units {groups} {
    set units {}
    set names {}
    set owner {}
    foreach group $groups index [lsearch -all $groups *] {
        lassign $group prim group_ports members
        set unit $index
        dict set units $unit {}
        dict set names $unit [list "[join $group_ports {, }] of $prim"]
        foreach member $members {
            lassign $member net c
            if {![dict exists $owner $c $net]} {
                dict set owner $c $net $unit
                dict lappend units $unit [list $net $c]
                continue
            }

            # take over the unit that holds this trunk already
            set other [dict get $owner $c $net]
            if {$other == $unit} {
                continue
            }
            foreach moved [dict get $units $other] {
                lassign $moved other_net other_c
                dict set owner $other_c $other_net $unit
            }
            dict set units $unit [concat [dict get $units $other] [dict get $units $unit]]
            dict set names $unit [concat [dict get $names $other] [dict get $names $unit]]
            dict unset units $other
            dict unset names $other
        }
    }
    return [list [dict map {unit members} $units {list $members [dict get $names $unit]}] $owner]
}

# name the node of a trunk in the graph of track constraints: its unit, or
# the trunk itself
proc lah::track_node {owner c net} {
    if {[dict exists $owner $c $net]} {
        return [list unit [dict get $owner $c $net]]
    }
    return [list trunk $c $net]
}

# give each node of the constraint graph the nodes that must lie before it
proc lah::constraint_graph {owner before} {
    set preceding {}
    dict for {c pairs} $before {
        foreach pair $pairs {
            lassign $pair first second
            dict lappend preceding [track_node $owner $c $second] [track_node $owner $c $first]
            if {![dict exists $preceding [track_node $owner $c $first]]} {
                dict set preceding [track_node $owner $c $first] {}
            }
        }
    }
    return $preceding
}

# refuse units that must lie before themselves, because a unit keeps one depth
proc lah::check_unit_order {name units preceding} {
    set caught {}
    dict for {unit entry} $units {
        set start [list unit $unit]
        if {![dict exists $preceding $start]} {
            continue
        }
        set seen {}
        set front [dict get $preceding $start]
        while {[llength $front]} {
            set node [lindex $front 0]
            set front [lrange $front 1 end]
            if {$node eq $start} {
                lappend caught {*}[lindex $entry 1]
                break
            }
            if {[dict exists $seen $node] || ![dict exists $preceding $node]} {
                continue
            }
            dict set seen $node 1
            lappend front {*}[dict get $preceding $node]
        }
    }
    if {[llength $caught]} {
        error "lah::block $name: the columns that branches share ask the matched nets [join $caught { and }] to lie both before and after one another, and the nets of a group keep one depth, so no depth order of the groups meets them; move a cell so that those columns part"
    }
}

# give each unit the first depth from its floor that leaves room for the
# trunks that must lie before it and where every member fits, in the order
# the constraints allow and in the groups' order otherwise
proc lah::unit_depths {name units preceding floors channels clearance limit} {
    set trunks [lsearch -all -inline -index 0 [dict keys $preceding] trunk]
    set waiting [lmap unit [dict keys $units] {list unit $unit}]
    set levels {}
    set fixed {}
    set depths {}
    while 1 {
        set trunks [level_trunks $trunks $preceding levels]
        if {![llength $waiting]} {
            break
        }

        # take the first ready unit; where a cycle among trunks alone leaves
        # none ready, take the first, and the left-edge fill refuses the cycle
        set next [lindex $waiting 0]
        foreach node $waiting {
            if {[is_ready $node $preceding $levels]} {
                set next $node
                break
            }
        }
        set unit [lindex $next 1]
        set earliest [expr {max([dict get $floors $unit], [least_level $next $preceding $levels])}]
        set depth [unit_fit $name [dict get $units $unit] $fixed $channels $clearance $earliest $limit]
        foreach member [lindex [dict get $units $unit] 0] {
            lassign $member net c
            dict set fixed $c $net $depth
        }
        dict set depths $unit $depth
        dict set levels $next $depth
        set waiting [lsearch -all -inline -not -exact $waiting $next]
    }
    return [list $fixed $depths]
}

# give every trunk whose predecessors all have levels the least track it can
# take, until no more are ready, and return the trunks left
proc lah::level_trunks {trunks preceding levels_name} {
    upvar 1 $levels_name levels
    set progress 1
    while {$progress} {
        set progress 0
        set left {}
        foreach node $trunks {
            if {[is_ready $node $preceding $levels]} {
                dict set levels $node [least_level $node $preceding $levels]
                set progress 1
            } else {
                lappend left $node
            }
        }
        set trunks $left
    }
    return $trunks
}

# say whether every node that must lie before a node has its level
proc lah::is_ready {node preceding levels} {
    if {![dict exists $preceding $node]} {
        return 1
    }
    foreach other [dict get $preceding $node] {
        if {![dict exists $levels $other]} {
            return 0
        }
    }
    return 1
}

# give the least track a node can take after the levelled nodes before it
proc lah::least_level {node preceding levels} {
    set least 0
    if {[dict exists $preceding $node]} {
        foreach other [dict get $preceding $node] {
            if {[dict exists $levels $other]} {
                set least [expr {max($least, [dict get $levels $other] + 1)}]
            }
        }
    }
    return $least
}

# find the first depth from earliest at which every member of a unit fits
proc lah::unit_fit {name entry fixed channels clearance earliest limit} {
    lassign $entry members names
    for {set depth $earliest} {$depth < $limit} {incr depth} {
        set fits 1
        set trial $fixed
        foreach member $members {
            lassign $member net c
            lassign [dict get $channels $c trunks $net] x0 x1
            set occupied {}
            if {[dict exists $trial $c]} {
                dict for {other track} [dict get $trial $c] {
                    dict lappend occupied $track [dict get $channels $c trunks $other]
                }
            }
            if {![fits $x0 $x1 $depth $occupied $clearance]} {
                set fits 0
                break
            }
            dict set trial $c $net $depth
        }
        if {$fits} {
            return $depth
        }
    }
    error "lah::block $name: the matched nets [join $names { and }] find no common track depth"
}

# say whether a spine stands in a column over a range of channels already
proc lah::spine_taken {spans x first last} {
    foreach span $spans {
        lassign $span other_x other_first other_last
        if {$other_x == $x && $other_first <= $last && $first <= $other_last} {
            return 1
        }
    }
    return 0
}

# add a column to a net's trunk in a channel
proc lah::span_add {channels_name c net x} {
    upvar 1 $channels_name channels
    if {[dict exists $channels $c trunks $net]} {
        lassign [dict get $channels $c trunks $net] x0 x1
        dict set channels $c trunks $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set channels $c trunks $net [list $x $x]
    }
}

# give a pin's column in its cell's own coordinates
proc lah::pin_column {prim port} {
    variable prims
    set pin [lsearch -inline -index 0 [dict get $prims $prim pins] $port]
    if {![llength $pin]} {
        error "lah::block: $prim has no pin for port $port"
    }
    lassign $pin - - x0 - x1
    return [expr {($x0 + $x1) / 2}]
}

# turn placed rows and assigned tracks into shapes
proc lah::draw_block_plan {boxes offsets pins spines channels directions tracks port_sides groups width} {
    variable block
    variable rules
    set supplies [dict get $block supplies]
    set rows [dict get $block rows]
    set row_count [llength $rows]
    set margin [route_rule margin]
    set trunk [route_rule trunk]
    set pitch_3 [route_rule track]
    set branch [route_rule branch]
    set strap [route_rule strap]
    set m4_space [route_rule m4_space]
    lassign [route_rule via2_m2] m2_land_x m2_land_y
    lassign [route_rule via2_m3] m3_land_x
    set half [expr {$trunk / 2}]

    # stack the channels and rows from the bottom
    set y 0
    set channel_spans {}
    set row_spans {}
    for {set c $row_count} {$c >= 0} {incr c -1} {
        set count [expr {[dict size [dict get $tracks $c]] ? [tcl::mathfunc::max {*}[dict values [dict get $tracks $c]]] + 1 : 1}]
        set height [expr {2 * $margin + $trunk + ($count - 1) * $pitch_3}]
        dict set channel_spans $c [list $y [expr {$y + $height}]]
        set y [expr {$y + $height}]
        if {$c > 0} {
            set r [expr {$c - 1}]
            set tallest [row_height [lindex $rows $r] $boxes]
            dict set row_spans $r [list $y [expr {$y + $tallest}]]
            set y [expr {$y + $tallest}]
        }
    }
    set height $y

    # centre each cell on its row
    set cells {}
    set places {}
    foreach row $rows r [lsearch -all $rows *] {
        lassign [dict get $row_spans $r] ry0 ry1
        foreach item $row {
            set prim [lindex $item 0]
            lassign [dict get $boxes $prim] bx0 by0 bx1 by1
            set x [dict get $offsets $prim]
            set y [snap [expr {($ry0 + $ry1 - $by0 - $by1) / 2.0}]]
            dict set offsets_y $prim $y
            lappend places [list $prim $x $y [expr {$bx0 + $x}] [expr {$by0 + $y}] [expr {$bx1 + $x}] [expr {$by1 + $y}]]
        }
    }

    # find each trunk's height
    set track_y {}
    dict for {c assigned} $tracks {
        lassign [dict get $channel_spans $c] cy0 cy1
        dict for {net track} $assigned {
            if {[dict get $directions $c] eq "top"} {
                set ty [expr {$cy1 - $margin - $half - $track * $pitch_3}]
            } else {
                set ty [expr {$cy0 + $margin + $half + $track * $pitch_3}]
            }
            dict set track_y $c $net $ty
        }
    }

    set rects {}
    set vias {}
    set labels {}

    # run each trunk and rail on metal 3
    dict for {c assigned} $tracks {
        dict for {net track} $assigned {
            lassign [dict get $channels $c trunks $net] x0 x1
            set ty [dict get $track_y $c $net]
            set left [expr {$x0 == 0 ? 0 : $x0 - $m3_land_x / 2}]
            set right [expr {$x1 == $width ? $width : $x1 + $m3_land_x / 2}]
            lappend rects [list m3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]]
        }
    }

    # run each pin's branch on metal 2 to its trunk
    set branch_lengths {}
    foreach pin $pins {
        set net [dict get $pin net]
        set c [dict get $pin channel]
        if {![dict exists $track_y $c $net]} {
            continue
        }
        set prim [dict get $pin prim]
        set x [dict get $pin column]
        set ty [dict get $track_y $c $net]
        lassign [dict get $pin box] - py0 - py1
        set cell_y [dict get $offsets_y $prim]
        if {[dict get $pin side] eq "top"} {
            set edge [expr {$py1 + $cell_y}]
            lappend rects [list m2 [expr {$x - $branch / 2}] $edge [expr {$x + $branch / 2}] [expr {$ty + $m2_land_y / 2}]]
        } else {
            set edge [expr {$py0 + $cell_y}]
            lappend rects [list m2 [expr {$x - $branch / 2}] [expr {$ty - $m2_land_y / 2}] [expr {$x + $branch / 2}] $edge]
        }
        dict set branch_lengths $prim [dict get $pin own] [expr {abs($ty - $edge)}]
        via2_at $x $ty
    }

    # run each spine on metal 2 through the channels of its net
    dict for {net x} $spines {
        set heights {}
        dict for {c assigned} $tracks {
            if {[dict exists $assigned $net]} {
                set ty [dict get $track_y $c $net]
                lappend heights $ty
                via2_at $x $ty
            }
        }
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        lappend rects [list m2 [expr {$x - $branch / 2}] [expr {$low - $m2_land_y / 2}] [expr {$x + $branch / 2}] [expr {$high + $m2_land_y / 2}]]
    }

    # strap each supply's rails on metal 4 at both sides
    set label_zone [expr {2 * $trunk}]
    set right_straps [expr {$width - $label_zone - [llength $supplies] * ($strap + $m4_space)}]
    foreach net $supplies k [lsearch -all $supplies *] {
        set heights [lmap c [dict keys $tracks] {dict get $track_y $c $net}]
        set low [expr {[tcl::mathfunc::min {*}$heights] - $half}]
        set high [expr {[tcl::mathfunc::max {*}$heights] + $half}]
        foreach start [list $label_zone $right_straps] {
            set x0 [expr {$start + $k * ($strap + $m4_space)}]
            set x [expr {$x0 + $strap / 2}]
            lappend rects [list m4 $x0 $low [expr {$x0 + $strap}] $high]
            foreach ty $heights {
                via3_at $x $ty
            }
        }
    }

    # label every port at its side of the block
    dict for {port where} $port_sides {
        lassign $where c side
        set ty [dict get $track_y $c $port]
        set x0 [expr {$side eq "left" ? 0 : $width - $trunk}]
        lappend labels [list m3 $x0 [expr {$ty - $half}] [expr {$x0 + $trunk}] [expr {$ty + $half}] $port]
    }
    foreach net $supplies {
        if {$net in [dict get $block ports]} {
            set ty [dict get $track_y 0 $net]
            lappend labels [list m3 0 [expr {$ty - $half}] $trunk [expr {$ty + $half}] $net]
        }
    }

    # measure the branch of each matched net that is routed as one
    set matched {}
    foreach group $groups {
        lassign $group prim - members
        set routed [lmap member $members {lindex $member 3}]
        set lengths [lmap own $routed {dict get $branch_lengths $prim $own}]
        lappend matched [list $prim $routed $lengths]
    }

    set cells [lmap place $places {lrange $place 0 2}]
    return [dict create name [dict get $block name] cells $cells places $places rects $rects vias $vias \
        labels $labels matched $matched box [list 0 0 $width $height]]
}

# give a row the height of its tallest cell, grown by one grid step where
# that lets every cell with matched nets on both sides stand exactly
# centred, so that its top and bottom branches are alike
proc lah::row_height {row boxes} {
    variable block
    variable prims
    variable rules
    set grid [dict get $rules grid]
    set tallest 0
    foreach item $row {
        lassign [dict get $boxes [lindex $item 0]] - by0 - by1
        set tallest [expr {max($tallest, $by1 - $by0)}]
    }

    # sort the two-sided matched cells by the parity of their spare height
    set parities {}
    foreach item $row {
        set prim [lindex $item 0]
        if {![matched_both_sides [dict get $prims $prim]]} {
            continue
        }
        lassign [dict get $boxes $prim] - by0 - by1
        dict lappend parities [expr {(($tallest - $by1 + $by0) / $grid) % 2}] $prim
    }
    if {[dict size $parities] > 1} {
        error "lah::block [dict get $block name]: [join [dict get $parities 0] {, }] and [join [dict get $parities 1] {, }] hold matched nets at their top and bottom, and their heights differ by an odd number of grid steps, so they cannot all stand centred in one row; put them in different rows"
    }
    if {[dict exists $parities 1]} {
        incr tallest $grid
    }
    return $tallest
}

# say whether a primitive has a matched group with pins at its top and its bottom
proc lah::matched_both_sides {prim} {
    foreach group [matched_groups $prim] {
        set sides {}
        foreach own $group {
            lappend sides [lindex [lsearch -inline -index 0 [dict get $prim pins] $own] 1]
        }
        if {[llength [lsort -unique $sides]] > 1} {
            return 1
        }
    }
    return 0
}

# put a via2 with its metal 2 and metal 3 lands at a point of the plan that the caller builds
proc lah::via2_at {x y} {
    upvar 1 rects rects vias vias
    lappend vias [list via2 $x $y]
    lappend rects [list m2 {*}[land $x $y [route_rule via2_m2]]] [list m3 {*}[land $x $y [route_rule via2_m3]]]
}

proc lah::via3_at {x y} {
    upvar 1 rects rects vias vias
    lappend vias [list via3 $x $y]
    lappend rects [list m3 {*}[land $x $y [route_rule via3_m3]]] [list m4 {*}[land $x $y [route_rule via3_m4]]]
}

proc lah::land {x y size} {
    lassign $size width height
    return [list [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]]
}
