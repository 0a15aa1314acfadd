# Block placer, router and netlist claim tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set cases [file join $here cases]
set scratch [file normalize [makeDirectory block_scratch_[pid]]]

# sort a track assignment so that dicts in any order compare
proc sorted {tracks} {
    return [lsort -stride 2 -index 0 $tracks]
}

# define the small block's primitives on a kit
proc small_prims {kit} {
    lah::kit $kit
    lah::pair in -dev nfet_01v8 -w 2 -l 0.5 -nf 2 -pattern ABBA -dummies 1
    lah::guard in -ring ptap
    lah::mirror tail -dev nfet_01v8 -ratio 1:2 -w 2 -l 1 -centroid
    lah::guard tail -ring ptap
    lah::device ld -dev pfet_01v8 -w 2 -l 0.5 -nf 2
    lah::guard ld -ring ntap
}

# write the small block's netlist with some lines changed, and return its path
proc netlist {kit name changes} {
    set text [string map $changes [lah::read_file [file join $::cases block_small_$kit.spice]]]
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# run the claim of the small block against a netlist, and return the error or ok
proc claim {kit path {floorplan {{ld tail} {in}}}} {
    small_prims $kit
    try {
        lah::block small -netlist $path -floorplan $floorplan
        lah::ready
        return ok
    } on error message {
        return $message
    } finally {
        lah::reset
    }
}

# left-edge assignment on hand cases

test left-edge-order-1 {unequal intervals give the same tracks in either order} -body {
    set one [lah::left_edge c1 {a {0 10} b {5 30} c {20 40} d {45 50}} {} 8 0]
    set two [lah::left_edge c1 {d {45 50} c {20 40} b {5 30} a {0 10}} {} 8 0]
    list [sorted $one] [expr {[sorted $one] eq [sorted $two]}]
} -result {{a 0 b 1 c 0 d 0} 1}

test left-edge-touch-1 {two intervals that touch at one end share no track} -body {
    sorted [lah::left_edge c1 {a {0 10} b {10 20}} {} 8 0]
} -result {a 0 b 1}

test left-edge-touch-2 {a gap of one step past the clearance shares a track} -body {
    list [sorted [lah::left_edge c1 {a {0 10} b {16 20}} {} 8 5]] \
        [sorted [lah::left_edge c1 {a {0 10} b {15 20}} {} 8 5]]
} -result {{a 0 b 0} {a 0 b 1}}

test left-edge-limit-1 {a channel one track short fails with its name} -body {
    lah::left_edge c3 {a {0 10} b {5 15} c {8 20}} {} 2 0
} -returnCodes error -result {lah::block: channel c3 needs more than its 2 tracks; nets left without a track: c}

test left-edge-limit-2 {the same channel with enough tracks passes} -body {
    sorted [lah::left_edge c3 {a {0 10} b {5 15} c {8 20}} {} 3 0]
} -result {a 0 b 1 c 2}

test left-edge-constraint-1 {a net that must lie above waits for it, given in both orders} -body {
    list [sorted [lah::left_edge c1 {a {10 20} b {0 5}} {{a b}} 8 0]] \
        [sorted [lah::left_edge c1 {a {10 20} b {0 5}} {{b a}} 8 0]]
} -result {{a 0 b 1} {a 1 b 0}}

test left-edge-cycle-1 {a cycle of vertical constraints fails with the channel's name} -body {
    lah::left_edge c2 {a {0 10} b {20 30}} {{a b} {b a}} 8 0
} -returnCodes error -result {lah::block: channel c2: the nets a, b must each lie above another in a column they share, in a cycle that no track order meets}

test left-edge-fixed-1 {a net placed beforehand keeps its track and blocks others there} -body {
    sorted [lah::left_edge c1 {a {0 10} b {5 15}} {} 8 0 {b 0}]
} -result {a 1 b 0}

test left-edge-fixed-2 {a net that must lie above a net placed beforehand may come later} -body {
    sorted [lah::left_edge c1 {a {0 10} b {20 30}} {{b a}} 8 0 {b 2}]
} -result {a 3 b 2}

# matched groups' depths against the columns that branches share

# select a kit for the router's rules and name a block for its messages
proc hand_router {} {
    lah::kit sky130
    set ::lah::block [dict create name hand]
}

# build a channel of trunks and of the columns that each side brings in
proc channel {trunks top bottom} {
    return [dict create trunks $trunks top $top bottom $bottom]
}

set source_over_gate [dict create 0 [channel {da {0 1000} gb {5000 30000} s {0 40000}} {25000 s} {25000 gb}]]
set drain [list in {da db} {{da 0 top}}]
set gate [list in {ga gb} {{gb 0 top}}]

test groups-depth-1 {a group waits for a trunk that must lie before it, given in both orders} -body {
    hand_router
    set one [lah::assign_tracks $source_over_gate {0 top} [list $drain $gate] 400]
    set two [lah::assign_tracks $source_over_gate {0 top} [list $gate $drain] 400]
    list [sorted [dict get $one 0]] [sorted [dict get $two 0]]
} -result {{da 0 gb 2 s 1} {da 0 gb 2 s 1}}

test groups-depth-2 {with the column parted the groups take the first tracks} -body {
    hand_router
    set parted [dict create 0 [channel {da {0 1000} gb {5000 30000} s {0 40000}} {25000 s} {26000 gb}]]
    sorted [dict get [lah::assign_tracks $parted {0 top} [list $drain $gate] 400] 0]
} -result {da 0 gb 0 s 1}

test groups-depth-3 {a channel filled from the bottom turns the constraint round} -body {
    hand_router
    set channels [dict create 0 [channel {da {0 1000} gb {5000 30000} s {0 40000}} {25000 gb} {25000 s}]]
    sorted [dict get [lah::assign_tracks $channels {0 bottom} [list $drain $gate] 400] 0]
} -result {da 0 gb 2 s 1}

test groups-depth-4 {without constraints the groups take depths in their given order, given in both orders} -body {
    hand_router
    set channels [dict create 0 [channel {da {0 1000} gb {500 2000}} {} {}]]
    list [sorted [dict get [lah::assign_tracks $channels {0 top} [list $drain $gate] 400] 0]] \
        [sorted [dict get [lah::assign_tracks $channels {0 top} [list $gate $drain] 400] 0]]
} -result {{da 0 gb 1} {da 1 gb 0}}

test groups-depth-5 {a group that a shared column puts before another takes its depth first} -body {
    hand_router
    set channels [dict create 0 [channel {da {0 1000} gb {500 2000}} {800 gb} {800 da}]]
    sorted [dict get [lah::assign_tracks $channels {0 top} [list $drain $gate] 400] 0]
} -result {da 1 gb 0}

test groups-order-1 {groups that must each lie before the other in two channels are refused with both} -body {
    hand_router
    set channels [dict create \
        0 [channel {ga {0 5000} db {3000 9000}} {4000 db} {4000 ga}] \
        1 [channel {da {0 5000} gb {3000 9000}} {4000 da} {4000 gb}]]
    lah::assign_tracks $channels {0 bottom 1 top} [list [list in {da db} {{da 1 top} {db 0 bottom}}] [list in {ga gb} {{ga 0 bottom} {gb 1 top}}]] 400
} -returnCodes error -result {lah::block hand: the columns that branches share ask the matched nets da, db of in and ga, gb of in to lie both before and after one another, and the nets of a group keep one depth, so no depth order of the groups meets them; move a cell so that those columns part}

test groups-order-2 {one group whose members must lie before and after another trunk is refused} -body {
    hand_router
    set channels [dict create 0 [channel {t0 {0 1000} x {500 9000} t1 {8000 12000}} {500 t0 8000 x} {500 x 8000 t1}]]
    lah::assign_tracks $channels {0 top} [list [list fb {t0 t1} {{t0 0 top} {t1 0 top}}]] 400
} -returnCodes error -result {lah::block hand: the columns that branches share ask the matched nets t0, t1 of fb to lie both before and after one another, and the nets of a group keep one depth, so no depth order of the groups meets them; move a cell so that those columns part}

test groups-merge-1 {groups that share a trunk keep one depth, which the later group's other channel sets} -body {
    hand_router
    set channels [dict create \
        0 [channel {t0 {0 1000} t1 {3000 4000}} {} {}] \
        1 [channel {q {0 9000} other {2000 5000}} {} {}]]
    set groups [list [list mr {q r} {{q 1 top}}] [list fb {t0 t1} {{t0 0 top} {t1 0 top}}] [list in {ga gb} {{other 1 top} {t1 0 top}}]]
    set tracks [lah::assign_tracks $channels {0 top 1 top} $groups 400]
    list [sorted [dict get $tracks 0]] [sorted [dict get $tracks 1]]
} -result {{t0 1 t1 1} {other 1 q 0}}

test groups-fit-1 {a group whose members overlap in one channel finds no depth} -body {
    hand_router
    set channels [dict create 0 [channel {t0 {0 5000} t1 {3000 8000}} {} {}]]
    lah::assign_tracks $channels {0 top} [list [list fb {t0 t1} {{t0 0 top} {t1 0 top}}]] 400
} -returnCodes error -result {lah::block hand: the matched nets t0, t1 of fb find no common track depth}

# claims of the netlist's instances

foreach kit {sky130 sg13g2} {
    test claim-$kit-1 "the small block's netlist matches its list on $kit" -body {
        claim $kit [file join $cases block_small_$kit.spice]
    } -result ok
}

test claim-size-1 {a size changed in the netlist is refused with the instance's name} -body {
    claim sky130 [netlist sky130 wider {"Xtail_out tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2" "Xtail_out tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5"}]
} -result {lah::block small: instance Xtail_out has w=2.5 in the netlist but w=2 in tail}

test claim-size-2 {a unit count changed in the netlist is refused} -body {
    claim sky130 [netlist sky130 count {"l=0.5 m=2 mult=2\nXtail_ref" "l=0.5 m=3 mult=3\nXtail_ref"}]
} -result {lah::block small: instance Xin_b has m=3 in the netlist but m=2 in in}

test claim-model-1 {a model changed in the netlist is refused} -body {
    claim sky130 [netlist sky130 model {"Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8 " "Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8_lvt "}]
} -result {lah::block small: instance Xld is sky130_fd_pr__pfet_01v8_lvt in the netlist but sky130_fd_pr__pfet_01v8 in ld}

test claim-unclaimed-1 {an instance left out of the call list is refused with its name} -body {
    claim sky130 [netlist sky130 extra {".ends small" "Xspare outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2\n.ends small"}]
} -result {lah::block small: no primitive of the call list claims Xspare}

test claim-missing-1 {a primitive whose instance the netlist lacks is refused} -body {
    claim sky130 [netlist sky130 missing {"Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2\n" ""}]
} -result "lah::block small: primitive ld needs instance Xld, which netlist [file join $scratch missing.spice] lacks"

test claim-net-1 {a primitive port that meets two nets of the netlist is refused} -body {
    claim sky130 [netlist sky130 split {"Xin_b outp inn tail vss" "Xin_b outp inn tail2 vss"}]
} -result {lah::block small: net s of in meets tail at Xin_a and tail2 at Xin_b in the netlist}

test claim-ring-1 {a ring net that is another net of the netlist is refused} -body {
    claim sky130 [netlist sky130 ring {"Xld outp vb vdd vdd" "Xld outp vb vdd vdd2"}]
} -result {lah::block small: ring net vdd of ld is vdd2 at Xld in the netlist}

test claim-net-2 {a mirror's gate that meets two nets names the instance whose pin differs} -body {
    claim sky130 [netlist sky130 gate {"Xtail_out tail ibias vss vss" "Xtail_out tail bias2 vss vss"}]
} -result {lah::block small: net ref of tail meets ibias at Xtail_ref and bias2 at Xtail_out in the netlist}

test claim-nodes-1 {an instance with a node too few is refused with its name} -body {
    claim sky130 [netlist sky130 nodes {"Xld outp vb vdd vdd" "Xld outp vb vdd"}]
} -result {lah::block small: instance Xld has 3 nodes in the netlist and 4 in ld}

test claim-key-1 {an instance without a size the primitive gives is refused with its name} -body {
    claim sky130 [netlist sky130 nokey {"Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5" "Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=2"}]
} -result {lah::block small: instance Xld has no l in the netlist, but l=0.5 in ld}

test claim-twice-1 {an instance that two primitives claim is refused with both} -body {
    small_prims sky130
    try {
        lah::device tail_ref -dev nfet_01v8 -w 2 -l 1
        lah::guard tail_ref -ring ptap
        lah::block small -netlist [file join $cases block_small_sky130.spice] -floorplan {{ld tail tail_ref} {in}}
        lah::ready
    } finally {
        lah::reset
    }
} -returnCodes error -result {lah::block small: instance Xtail_ref is claimed by two primitives, tail and tail_ref}

test claim-instance-1 {an instance line without a model is refused with its name} -body {
    claim sky130 [netlist sky130 bare {".ends small" "Xbare outp\n.ends small"}]
} -result "lah::block small: [file join $scratch bare.spice] line 8: instance Xbare has no nodes or no model"

# claim a one-strip resistor against a netlist
proc resistor_claim {changes} {
    lah::kit sky130
    try {
        lah::device rz -dev rppd -unit 2k
        lah::guard rz -ring ptap
        lah::block twice -netlist [netlist_of block_res_count_sky130 twice_$::claims $changes] -floorplan {{rz}} -supplies vss
        lah::ready
        return ok
    } on error message {
        return $message
    } finally {
        incr ::claims
        lah::reset
    }
}

# write a case netlist with some text changed, and return its path
proc netlist_of {case name changes} {
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts -nonewline $handle [string map $changes [lah::read_file [file join $::cases $case.spice]]]
    close $handle
    return $path
}
set claims 0

test claim-count-1 {a resistor that the netlist doubles with m=2 is refused with its instance} -body {
    resistor_claim {}
} -result {lah::block twice: instance Xrz has m=2 in the netlist, which rz does not give}

test claim-count-2 {the same resistor with m=1 or without m passes, and with w given is refused} -body {
    list [resistor_claim {m=2 m=1}] [resistor_claim {" m=2" ""}] [resistor_claim {m=2 w=1.41}]
} -result {ok ok {lah::block twice: instance Xrz has w=1.41 in the netlist, which rz does not give}}

test claim-file-1 {a missing netlist is refused} -body {
    claim sky130 [file join $scratch none.spice]
} -result "lah::block small: cannot read netlist [file join $scratch none.spice]"

test claim-subckt-1 {a netlist without the block's subcircuit is refused} -body {
    claim sky130 [netlist sky130 renamed {".subckt small " ".subckt other "}]
} -result "lah::block small: netlist [file join $scratch renamed.spice] holds no .subckt small"

# define a string of six units with two taps, and a switch on its first tap
proc string_claim {block} {
    lah::kit sky130
    try {
        lah::resarray fb -dev res_high_po -unit 104 -w 5.73 -taps {1 2} -dummies 0
        lah::guard fb -ring ptap
        lah::device sw -dev nfet_01v8 -w 1 -l 0.15
        lah::guard sw -ring ptap
        lah::block $block -netlist [file join $::cases block_tap_${block}_sky130.spice] -floorplan {{sw} {fb}}
        lah::ready
        return ok
    } on error message {
        return $message
    } finally {
        lah::reset
    }
}

test claim-inner-1 {a string whose taps sit where the list asks passes} -body {
    string_claim exact
} -result ok

test claim-inner-2 {a tap moved by one unit along the string is refused before drawing} -body {
    string_claim moved
} -result {lah::block moved: inner net n4 of fb (Xfb_4, Xfb_5) is t0 in the netlist, which is met by sw (Xsw)}

test claim-inner-3 {an inner net of a string that is a port of the block is refused with its instances} -body {
    string_claim port
} -result {lah::block port: inner net n5 of fb (Xfb_5, Xfb_6) is n5 in the netlist, which is a port of the block}

# floorplans

test floorplan-missing-1 {a primitive left out of the floorplan is refused} -body {
    claim sky130 [file join $cases block_small_sky130.spice] {{ld} {in}}
} -result {lah::block small: the floorplan leaves out tail}

test floorplan-twice-1 {a primitive placed twice is refused} -body {
    claim sky130 [file join $cases block_small_sky130.spice] {{ld tail} {in tail}}
} -result {lah::block small: the floorplan places tail twice}

test floorplan-unknown-1 {a floorplan naming an unknown primitive is refused} -body {
    claim sky130 [file join $cases block_small_sky130.spice] {{ld tail} {in nokit}}
} -result {lah::block small: the floorplan names nokit, which the list does not define}

test floorplan-align-1 {a cell aligned to a cell of its own row is refused} -body {
    claim sky130 [file join $cases block_small_sky130.spice] {{ld {tail ref ld g}} {in}}
} -result {lah::block small: tail is aligned to ld in its own row}

test floorplan-align-2 {a cell aligned to a port it lacks is refused} -body {
    claim sky130 [file join $cases block_small_sky130.spice] {{ld tail} {{in gate ld g}}}
} -result {lah::block small: in has no port gate to align; ports: da, db, ga, gb, s, vss}

# order the cells of a floorplan as the placer does
proc placing {floorplan} {
    set ::lah::block [dict create rows [lah::read_floorplan test $floorplan]]
    try {
        return [lah::placing_order test]
    } finally {
        lah::reset
    }
}

test floorplan-order-1 {a target in a later row with an alignment of its own is placed first} -body {
    placing {{{xa d xb d}} {{xc d xd d} xb} {xe xd}}
} -result {xe xd xc xb xa}

test floorplan-order-2 {a chain of alignments places each target before its cell, given in both orders} -body {
    list [placing {{{a p b q}} {{b p c q}} {c}}] [placing {{c} {{b p c q}} {{a p b q}}}]
} -result {{c b a} {c b a}}

test floorplan-order-3 {two cells aligned to each other are refused with both names} -body {
    placing {{{a p b q}} {{b q a p}}}
} -returnCodes error -result {test: the floorplan's alignments and rows form a cycle, so no cell of it can stand first: a waits for b, b waits for a}

test floorplan-order-4 {a cycle through the rows' order is refused with its cells} -body {
    placing {{{a p d q} b} {{c p b q} d}}
} -returnCodes error -result {test: the floorplan's alignments and rows form a cycle, so no cell of it can stand first: a waits for d, d waits for c, c waits for b, b waits for a}

test floorplan-align-3 {a cell aligned to a cell that is aligned itself passes the claim} -body {
    claim sky130 [file join $cases block_small_sky130.spice] {{{ld g tail ref}} {{tail ref in ga}} {in}}
} -result ok

test floorplan-syntax-1 {a floorplan cell of three words is refused} -body {
    small_prims sky130
    try {
        lah::block small -netlist x -floorplan {{ld tail} {{in ga ld}}}
    } finally {
        lah::reset
    }
} -returnCodes error -result {lah::block small: a floorplan cell is a primitive's name or {NAME PIN OTHER PIN}, got 'in ga ld'}

cleanupTests
