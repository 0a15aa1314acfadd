# Block drawing tests on SG13G2

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
source [file join $lah::home klayout.tcl]
set reader [file join $here block_gds.py]
set calls [file join $here cases block_draw_cells.tcl]

# keep every file of the run outside the repository, because signoff writes
# its reports under the folder it runs in
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary lah_block_draw_[pid]]
file delete -force $scratch
file mkdir $scratch
set built [file join $scratch built sg13g2]
set folder [file join $built gds]

# build the primitives once
puts "building [file tail $calls] on sg13g2"
exec [info nameofexecutable] [file join $root lib lah build.tcl] sg13g2 $calls [file join $scratch built] >/dev/null 2>@1
lah::kit sg13g2
set route [dict get $lah::rules route]
set prims {in tail sw bias}
set joined {in s tail out sw d bias d}

proc route {key} {
    return [dict get $::route $key]
}

proc gds_of {prim} {
    return [file join $::folder $prim.gds]
}

# read one pin of a primitive from its call record
proc pin_of {prim net} {
    foreach line [split [lah::read_file [file join $::built $prim.lah]] \n] {
        if {[lindex $line 0] eq "pin" && [lindex $line 1] eq $net} {
            return [lrange $line 4 7]
        }
    }
    error "no pin $net in the record of $prim"
}

# read every primitive's box from its GDS
set boxes {}
foreach line [split [exec $env(PYTHON_EXE) $reader boxes {*}[lmap prim $prims {gds_of $prim}]] \n] {
    dict set boxes [lindex $line 1] [lrange $line 2 5]
}

# place the primitives in a row, their boxes a gap apart, and join one
# bottom pin of each to a trunk below the row
proc hand_plan {name {gap ""}} {
    if {$gap eq ""} {
        set gap [route gap]
    }
    set cells {}
    set offsets {}
    set edge 0
    set bottom 0
    set top 0
    foreach prim $::prims {
        lassign [dict get $::boxes $prim] x0 y0 x1 y1
        set x [expr {$edge - $x0}]
        lappend cells [list $prim [gds_of $prim] $x 0]
        dict set offsets $prim $x
        set edge [expr {$x + $x1 + $gap}]
        set bottom [expr {min($bottom, $y0)}]
        set top [expr {max($top, $y1)}]
    }

    # run the trunk a margin below the lowest box
    set trunk_top [expr {$bottom - [route margin]}]
    set cy [expr {$trunk_top - [route trunk] / 2}]
    set rects {}
    set vias {}
    set right 0
    foreach {prim net} $::joined {
        lassign [pin_of $prim $net] px0 py0 px1 py1
        set x [expr {[dict get $offsets $prim] + ($px0 + $px1) / 2}]
        set half [expr {[route branch] / 2}]
        lappend rects [list m2 [expr {$x - $half}] $cy [expr {$x + $half}] $py1]
        lappend rects [list m2 {*}[land $x $cy via2_m2]] [list m3 {*}[land $x $cy via2_m3]]
        lappend vias [list via2 $x $cy]
        set right [expr {max($right, $x + [lindex [route via2_m3] 0] / 2)}]
    }
    lappend rects [list m3 0 [expr {$trunk_top - [route trunk]}] $right $trunk_top]

    # strap the trunk on metal 4 in the middle of the first gap, up past the row
    lassign $::prims first second
    set left_edge [expr {[dict get $offsets $first] + [lindex [dict get $::boxes $first] 2]}]
    set right_edge [expr {[dict get $offsets $second] + [lindex [dict get $::boxes $second] 0]}]
    set strap_x [lah::snap [expr {($left_edge + $right_edge) / 2}]]
    set half [expr {[route strap] / 2}]
    lappend rects [list m3 {*}[land $strap_x $cy via3_m3]] [list m4 {*}[land $strap_x $cy via3_m4]]
    lappend rects [list m4 [expr {$strap_x - $half}] [expr {$cy - $half}] [expr {$strap_x + $half}] $top]
    lappend vias [list via3 $strap_x $cy]

    # label the trunk at the left edge and the strap at its top
    set labels [list [list m3 0 [expr {$trunk_top - [route trunk]}] [lindex [route via2_m3] 0] $trunk_top common] \
        [list m4 [expr {$strap_x - $half}] [expr {$top - [route strap]}] [expr {$strap_x + $half}] $top common]]
    return [dict create name $name cells $cells rects $rects vias $vias labels $labels]
}

# give a rectangle of a width and height around its centre
proc around {x y width height} {
    return [list [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]]
}

# give a via's land of the route entry around its centre
proc land {x y key} {
    return [around $x $y {*}[route $key]]
}

# draw a plan and read back what its GDS holds
proc drawn {plan} {
    lah::klayout::draw_block $plan $::folder
    set arguments [lmap prim $::prims {format %s=%s $prim [gds_of $prim]}]
    return [split [exec $::env(PYTHON_EXE) $::reader summary [file join $::folder [dict get $plan name].gds] \
        [dict get $plan name] {*}$arguments] \n]
}

proc lines {summary kind} {
    return [lsort [lmap line $summary {
        if {[lindex $line 0] ne $kind} continue
        lrange $line 1 end
    }]]
}

puts "drawing the hand-made block trio"
set plan [hand_plan trio]
set summary [drawn $plan]

test block_draw-1.1 "the block's GDS has the block as its one top cell" -body {
    lines $summary top
} -result trio

test block_draw-1.2 "every primitive is placed at its offset" -body {
    set expected [lsort [lmap cell [dict get $plan cells] {
        lassign $cell prim -> x y
        list $prim $x $y
    }]]
    expr {[lines $summary instance] eq $expected ? "placed" : [lines $summary instance]}
} -result placed

test block_draw-1.3 "every placed primitive equals its own GDS on every layer" -body {
    lines $summary same
} -result {bias in sw tail}

# count the block, four primitives, three unit fingers and three PCell
# variants: in and bias share one finger, and tail keeps its own variant
test block_draw-1.4 "a unit cell of two primitives is copied once, and a variant of the same name but another length apart" -body {
    lines $summary cells
} -result 11

test block_draw-1.5 "every via is a cut of the kit's size at its centre" -body {
    set expected [lsort [lmap via [dict get $plan vias] {
        lassign $via kind x y
        list $kind [route $kind] [route $kind] $x $y
    }]]
    expr {[lines $summary cut] eq $expected ? "cuts" : [lines $summary cut]}
} -result cuts

test block_draw-1.6 "each pin is drawn on its metal's pin layer with its text on the pin and text layers" -body {
    set expected {}
    foreach label [dict get $plan labels] {
        lassign $label metal x0 y0 x1 y1 text
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        lappend expected [list pin [list $metal $x0 $y0 $x1 $y1]]
        set layer [dict get $lah::table pins $metal]
        lappend expected [list pintext [list [join $layer /] $text $x $y]]
        set layer [dict get $lah::table texts $metal]
        lappend expected [list text [list [join $layer /] $text $x $y]]
    }
    set found [concat {*}[lmap kind {pin pintext text} {
        lmap line [lines $summary $kind] {list $kind $line}
    }]]
    expr {[lsort $found] eq [lsort $expected] ? "labelled" : $found}
} -result labelled

# refuse a broken plan before or while it is drawn
test block_draw-2.1 "a primitive whose GDS is missing is refused" -body {
    set broken [hand_plan missing]
    dict set broken cells [lreplace [dict get $broken cells] 0 0 [list in [file join $::scratch none.gds] 0 0]]
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -match glob -result {*the GDS */none.gds of primitive in cannot be read}

test block_draw-2.2 "a plan with no labels is refused" -body {
    lah::klayout::draw_block [dict remove [hand_plan nolabels] labels] $::folder
} -returnCodes error -result {lah::klayout::draw_block: the plan has no labels}

test block_draw-2.3 "a rectangle of four words is refused" -body {
    set broken [hand_plan short]
    dict lappend broken rects {m3 0 0 500}
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -result {lah::klayout::draw_block: block short: each of rects has 5 words, got 'm3 0 0 500'}

test block_draw-2.4 "a wire on metal 1 is refused" -body {
    set broken [hand_plan metal1]
    dict lappend broken rects {m1 0 0 500 500}
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -result {lah::klayout::draw_block: block metal1: m1 in rects is not one of m2, m3, m4}

test block_draw-2.5 "a label on metal 2 is refused" -body {
    set broken [hand_plan pin2]
    dict lappend broken labels {m2 0 0 500 500 common}
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -result {lah::klayout::draw_block: block pin2: m2 in labels is not one of m3, m4}

test block_draw-2.6 "a GDS that does not hold its primitive's cell fails in KLayout" -body {
    set broken [hand_plan wrong]
    dict set broken cells [lreplace [dict get $broken cells] 0 0 [list in [gds_of sw] 0 0]]
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -match glob -result {lah::klayout: drawing wrong failed; klayout said: sg13g2: */sw.gds holds no cell in*}

test block_draw-2.7 "a garbled GDS fails in KLayout" -body {
    set garbled [file join $::scratch garbled.gds]
    set handle [open $garbled w]
    puts $handle "this is no GDS stream"
    close $handle
    set broken [hand_plan garbled]
    dict set broken cells [lreplace [dict get $broken cells] 0 0 [list in $garbled 0 0]]
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -match glob -result {lah::klayout: drawing garbled failed; klayout said: *Stream has unknown format*}

test block_draw-2.8 "a wire off the 5 nm grid fails in KLayout" -body {
    set broken [hand_plan offgrid]
    dict lappend broken rects {m3 0 0 502 290}
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -match glob -result {*a wire on m3 (0 0 502 290) is empty or off the 5 nm grid*}

test block_draw-2.9 "a block named as one of its primitives is refused, and leaves the primitive's GDS" -body {
    catch {lah::klayout::draw_block [hand_plan tail] $::folder} message
    list $message [file exists [gds_of tail]]
} -result {{lah::klayout::draw_block: block tail holds a primitive of its own name, whose GDS the block's would replace} 1}

test block_draw-2.10 "a length that is no whole number is refused" -body {
    set broken [hand_plan fraction]
    dict lappend broken vias {via2 10.5 20}
    lah::klayout::draw_block $broken $::folder
} -returnCodes error -result {lah::klayout::draw_block: block fraction: 'via2 10.5 20' in vias holds a length that is no whole number of nanometres}

test block_draw-2.11 "the SKY130 kit is refused" -body {
    lah::kit sky130
    try {
        lah::klayout::draw_block $plan $::folder
    } finally {
        lah::kit sg13g2
    }
} -returnCodes error -result {lah::klayout::draw_block: the KLayout back end draws blocks on sg13g2 only, not on sky130}

# write a SPICE deck of the block from its primitives' own, with the joined
# pins on one port and every other pin on a net of its own
proc block_spice {name joins} {
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts $handle "* $name: block drawing test, written by block_draw.test"
    set lines {}
    foreach prim $::prims {
        set text [lah::read_file [file join $::built $prim.spice]]
        puts -nonewline $handle $text
        set ports [lrange [lsearch -inline -regexp [split $text \n] {^\.subckt }] 2 end]
        set nets [lmap port $ports {
            expr {[dict exists $joins $prim] && [dict get $joins $prim] eq $port ? "common" : "${prim}_$port"}
        }]
        lappend lines "X$prim [join $nets] $prim"
    }
    puts $handle ".subckt $name common"
    puts $handle [join $lines \n]
    puts $handle ".ends $name"
    close $handle
    return $path
}

# run signoff on cells, from a configuration outside the repository, and
# return each check's verdict and each failing item's rule
proc signoff {cells schematic only} {
    set config [file join $::scratch [lindex $cells 0].toml]
    set handle [open $config w]
    puts $handle "include = \"[file join $::root signoff prims_sg13g2.limits.toml]\""
    puts $handle ""
    puts $handle "\[library\]"
    puts $handle "cells = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $handle "layout = \"[file join $::folder {{cell}.gds}]\""
    puts $handle "schematic = \"$schematic\""
    close $handle
    catch {exec sh -c "cd '$::scratch' && signoff run '$config' --only $only" 2>@1} output
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL)\s+(\S+)} $line -> verdict check]} {
            lappend found $check [string tolower $verdict]
        } elseif {[regexp {^\s+fail ([^:]+):} $line -> item]} {
            lappend found $item
        }
    }
    if {![llength $found]} {
        error "signoff gave no verdict: $output"
    }
    return $found
}

puts "running signoff's DRC and LVS on trio"
test block_draw-3.1 "the block passes the kit's DRC and LVS" -body {
    signoff trio [block_spice trio $joined] drc,lvs
} -result {lvs pass drc pass}

# join the gate, because LVS may swap a transistor's source and drain
puts "running signoff's LVS on trio against a schematic that joins another pin"
test block_draw-3.2 "a schematic that joins bias by its gate fails LVS" -body {
    set wrong [dict replace $joined bias g]
    file copy -force [block_spice trio $wrong] [file join $::scratch wrong.spice]
    signoff trio [file join $::scratch wrong.spice] lvs
} -result {lvs fail trio}

# draw each land of the route entry standing alone, the metal 2 land at the
# end of a branch, and with shrink one land of each stack a step smaller:
# the via2 land on metal 2 shorter than its end cap, and the others below
# the least metal area
proc lands {name shrink} {
    set stacks {
        via2 via2_m2 {0 10} via2_m3 {0 0}
        via2 via2_m2 {0 0} via2_m3 {10 0}
        via3 via3_m3 {10 0} via3_m4 {0 0}
        via3 via3_m3 {0 0} via3_m4 {10 10}
    }
    set rects {}
    set vias {}
    set x 0
    foreach {via lower lower_step upper upper_step} $stacks {
        foreach key [list $lower $upper] step [list $lower_step $upper_step] {
            lassign [route $key] width height
            if {$shrink} {
                incr width -[lindex $step 0]
                incr height -[lindex $step 1]
            }
            lappend rects [list [lindex [split $key _] 1] {*}[around $x 0 $width $height]]
        }
        if {$via eq "via2"} {
            set half [expr {[route branch] / 2}]
            lappend rects [list m2 [expr {$x - $half}] 0 [expr {$x + $half}] 1000]
        }
        lappend vias [list $via $x 0]
        incr x 5000
    }
    lah::klayout::draw_block [dict create name $name cells {} rects $rects vias $vias labels {}] $::folder
}

puts "drawing the route entry's lands alone and one step smaller, and trio one pitch closer"
lands lands 0
lands short_lands 1
lah::klayout::draw_block [hand_plan close [expr {[route gap] - [dict get $lah::rules m2_pitch]}]] $folder
set handle [open [file join $scratch lands.spice] w]
puts $handle "* lands: block drawing test, written by block_draw.test"
puts $handle ".subckt lands\n.ends lands\n.subckt short_lands\n.ends short_lands"
close $handle

puts "running signoff's DRC on the lands and the close row"
test block_draw-3.3 "lands alone pass the kit's DRC, and lands one step smaller and a row one pitch closer fail their rules" -body {
    set found [signoff {lands short_lands close} [file join $scratch lands.spice] drc]
    list [lrange $found 0 1] [lsort [lrange $found 2 end]]
} -result {{drc fail} {close/NW.b1 short_lands/M3.d short_lands/M4.d short_lands/V2.c1}}

file delete -force $scratch
cleanupTests
