# Capacitor array tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory caparray_scratch_[pid]]

# take the plan of an accepted call, or the message of a refused one
proc tried {kit args} {
    lah::kit $kit
    try {
        if {[catch {lah::caparray c {*}$args} message]} {
            return $message
        }
        return [dict get $lah::prims c plan]
    } finally {
        lah::reset
    }
}

# take the active cells of a plan, without its dummy rings
proc active {plan} {
    set rows [lmap row $plan {
        set cells [lmap cell $row {
            if {$cell eq "D"} continue
            set cell
        }]
        if {![llength $cells]} continue
        set cells
    }]
    return $rows
}

# sum each cell's doubled offset from the centre, by bit, with its count
proc offsets {plan} {
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]
    set sums {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cell [lindex $plan $row $column]
            set x [expr {2 * $column - ($columns - 1)}]
            set y [expr {($rows - 1) - 2 * $row}]
            lassign [expr {[dict exists $sums $cell] ? [dict get $sums $cell] : {0 0 0}}] sx sy count
            dict set sums $cell [list [expr {$sx + $x}] [expr {$sy + $y}] [incr count]]
        }
    }
    return $sums
}

# list what breaks the centroid rule in a plan: a bit of two units or more
# off the centre, a one-unit bit or T outside the cells next to the centre
proc off_centre {plan} {
    set problems {}
    dict for {cell sum} [offsets $plan] {
        lassign $sum sx sy count
        if {$count > 1 && ($sx != 0 || $sy != 0)} {
            lappend problems "$cell off by $sx/$count $sy/$count"
        } elseif {$count == 1 && (abs($sx) > 1 || abs($sy) > 1)} {
            lappend problems "$cell alone at $sx $sy"
        }
    }
    return $problems
}

# count the cells of each kind in a plan
proc tally {plan} {
    set counts {}
    foreach cell [concat {*}$plan] {
        dict incr counts $cell
    }
    return [lsort -stride 2 -index 0 $counts]
}

# list what a folder holds
proc contents {folder} {
    if {![file exists $folder]} {
        return {}
    }
    return [lsort [glob -nocomplain -tails -directory $folder *]]
}

# arrange a 6-bit array about one centre
test caparray-1.1 {6 bits make 8 by 8 active cells in one ring of dummies} -body {
    set plan [tried sky130 -dev cap_cmim -bits 6 -centroid -dummyring 1]
    list [llength $plan] [llength [lindex $plan 0]] [llength [active $plan]] [llength [lindex [active $plan] 0]] \
        [lindex $plan 0] [lmap row $plan {list [lindex $row 0] [lindex $row end]}]
} -result {10 10 8 8 {D D D D D D D D D D} {{D D} {D D} {D D} {D D} {D D} {D D} {D D} {D D} {D D} {D D}}}

test caparray-1.2 {6 bits: the plan cell by cell} -body {
    active [tried sg13g2 -dev cap_cmim -bits 6 -centroid]
} -result {{5 5 5 5 5 5 5 5} {5 5 4 4 4 4 5 5} {5 4 3 3 3 3 4 5} {5 4 2 1 0 2 4 5} {5 4 2 T 1 2 4 5} {5 4 3 3 3 3 4 5} {5 5 4 4 4 4 5 5} {5 5 5 5 5 5 5 5}}

test caparray-1.3 {6 bits: each bit has 2^k units and the terminating unit one} -body {
    tally [active [tried sky130 -dev cap_cmim -bits 6 -centroid]]
} -result {0 1 1 2 2 4 3 8 4 16 5 32 T 1}

test caparray-1.4 {6 bits: the doubled centroid offset of every bit, summed over its units} -body {
    set result {}
    dict for {cell sum} [offsets [active [tried sky130 -dev cap_cmim -bits 6 -centroid]]] {
        lappend result $cell $sum
    }
    lsort -stride 2 -index 0 $result
} -result {0 {1 1 1} 1 {0 0 2} 2 {0 0 4} 3 {0 0 8} 4 {0 0 16} 5 {0 0 32} T {-1 -1 1}}

test caparray-1.5 {6 bits: bit 0 and the terminating unit sit in two of the four cells next to the centre} -body {
    set plan [active [tried sg13g2 -dev cap_cmim -bits 6 -centroid]]
    list [lrange [lindex $plan 3] 3 4] [lrange [lindex $plan 4] 3 4]
} -result {{1 0} {T 1}}

test caparray-1.6 {every bit count from 1 to 8 keeps the centroid rule and the unit counts} -body {
    set problems {}
    for {set bits 1} {$bits <= 8} {incr bits} {
        set plan [active [tried sky130 -dev cap_cmim -bits $bits -centroid -dummyring 0]]
        lappend problems {*}[lmap problem [off_centre $plan] {list $bits $problem}]
        set counts [tally $plan]
        for {set k 0} {$k < $bits} {incr k} {
            if {[dict get $counts $k] != (1 << $k)} {
                lappend problems "$bits bits: bit $k has [dict get $counts $k] units"
            }
        }
        if {[dict get $counts T] != 1 || [llength [concat {*}$plan]] != (1 << $bits)} {
            lappend problems "$bits bits: [llength [concat {*}$plan]] cells"
        }
    }
    return $problems
} -result {}

test caparray-1.7 {1 and 2 bits put bit 0 and T, then bit 1, about the centre} -body {
    list [tried sky130 -dev cap_cmim -bits 1 -centroid -dummyring 0] [tried sky130 -dev cap_cmim -bits 2 -centroid -dummyring 0]
} -result {{{T 0}} {{1 0} {T 1}}}

# swap a corner unit of bit 3 with the unit of bit 2 below it, which moves
# bit 2 up by one cell (2 in doubled units) and bit 3 down; then swap bit 0
# into the corner, where it sits 3 doubled units from the centre
test caparray-1.8 {the centroid helper finds a moved unit and a stray bit 0} -body {
    set plan [active [tried sky130 -dev cap_cmim -bits 4 -centroid]]
    set moved [lreplace $plan 0 0 {2 3 3 3}]
    set moved [lreplace $moved 1 1 [lreplace [lindex $moved 1] 0 0 3]]
    set stray [lreplace $plan 0 0 {0 3 3 3}]
    set stray [lreplace $stray 1 1 [lreplace [lindex $stray 1] 2 2 3]]
    list $plan [off_centre $moved] [off_centre $stray]
} -result {{{3 3 3 3} {2 1 0 2} {2 T 1 2} {3 3 3 3}} {{2 off by 0/4 2/4} {3 off by 0/8 -2/8}} {{0 alone at -3 3} {3 off by 4/8 -2/8}}}

# fill the rows in order without -centroid
test caparray-2.1 {without -centroid 4 bits fill the rows from T up} -body {
    tried sg13g2 -dev cap_cmim -bits 4 -dummyring 0
} -result {{T 0 1 1} {2 2 2 2} {3 3 3 3} {3 3 3 3}}

test caparray-2.2 {two dummy rings surround the active cells} -body {
    set plan [tried sky130 -dev cap_cmim -bits 2 -dummyring 2]
    list [llength $plan] [lindex $plan 2] [lindex $plan 3] [dict get [tally $plan] D]
} -result {6 {D D T 0 D D} {D D 1 1 D D} 32}

# refuse what cannot be drawn clean
test caparray-3.1 {bits outside 1 to 8 are refused} -body {
    list [tried sky130 -dev cap_cmim -bits 0] [tried sky130 -dev cap_cmim -bits 9] [tried sg13g2 -dev cap_cmim -bits six]
} -result {{lah::caparray c: -bits must be a whole number from 1 to 8, got '0'} {lah::caparray c: -bits must be a whole number from 1 to 8, got '9'} {lah::caparray c: -bits must be a whole number from 1 to 8, got 'six'}}

test caparray-3.2 {a negative or too large dummy ring count is refused, 0 and 4 pass} -body {
    list [tried sky130 -dev cap_cmim -bits 2 -dummyring -1] [tried sg13g2 -dev cap_cmim -bits 2 -dummyring 5] \
        [llength [tried sky130 -dev cap_cmim -bits 2 -dummyring 0]] [llength [tried sg13g2 -dev cap_cmim -bits 2 -dummyring 4]]
} -result {{lah::caparray c: -dummyring must be a whole number from 0 to 4, got '-1'} {lah::caparray c: -dummyring must be a whole number from 0 to 4, got '5'} 2 10}

test caparray-3.3 {a transistor or a resistor is refused} -body {
    list [tried sky130 -dev nfet_01v8 -bits 2] [tried sg13g2 -dev rppd -bits 2]
} -result {{lah::caparray c: device nfet_01v8 is a nmos, a capacitor array needs a capacitor} {lah::caparray c: device rppd is a res, a capacitor array needs a capacitor}}

test caparray-3.4 {a missing device or bit count is asked for} -body {
    list [tried sky130 -bits 2] [tried sg13g2 -dev cap_cmim -centroid]
} -result {{lah::caparray c: option -dev is required} {lah::caparray c: option -bits is required}}

test caparray-3.5 {a unit just under each kit's least side is refused, the least side passes} -body {
    list [tried sky130 -dev cap_cmim -bits 2 -w 2.39] [llength [tried sky130 -dev cap_cmim -bits 2 -w 2.4]] \
        [tried sg13g2 -dev cap_cmim -bits 2 -l 2.395] [llength [tried sg13g2 -dev cap_cmim -bits 2 -l 2.4]]
} -result {{lah::caparray c: -w 2.39 um is below 2.4 um, the least unit side whose top plate holds the via to the common top plate on this kit} 4 {lah::caparray c: -l 2.395 um is below 2.4 um, the least unit side whose top plate holds the via to the common top plate on this kit} 4}

test caparray-3.6 {a unit just over 30 um is refused, 30 um passes} -body {
    list [tried sg13g2 -dev cap_cmim -bits 2 -w 30.005] [llength [tried sg13g2 -dev cap_cmim -bits 2 -w 30]]
} -result {{lah::caparray c: -w 30.005 um is above 30 um, the largest unit side of the library on this kit} 4}

test caparray-3.7 {sky130 refuses a side off its 10 nm step, sg13g2 takes it} -body {
    list [tried sky130 -dev cap_cmim -bits 2 -w 4.005] [llength [tried sg13g2 -dev cap_cmim -bits 2 -w 4.005]]
} -result {{lah::caparray c: -w 4.005 um is no multiple of 10 nm; the kit's generator grows each side from the centre} 4}

test caparray-3.8 {-centroid takes no value, and an unknown option lists the known ones} -body {
    list [tried sky130 -dev cap_cmim -bits 2 -centroid -centroid] [tried sky130 -dev cap_cmim -bits 2 -nf 4]
} -result {{lah::caparray c: option -centroid is given twice} {lah::caparray c: unknown option '-nf'; known: -dev -bits -w -l -dummyring -centroid}}

test caparray-3.9 {a guard ring on a capacitor array is refused} -setup {
    lah::kit sky130
    lah::caparray c -dev cap_cmim -bits 2
} -body {
    lah::guard c -ring ptap
} -cleanup {
    lah::reset
} -returnCodes error -result {lah::guard c: a capacitor sits in no well of its own, so no guard ring ties it}

test caparray-3.10 {a refused array after a good one writes nothing} -body {
    lah::kit sg13g2
    set calls [makeFile "lah::caparray a -dev cap_cmim -bits 2\nlah::caparray b -dev cap_cmim -bits 9" refused.tcl $scratch]
    set folder [file join $scratch refused]
    file mkdir $folder
    list [catch {lah::build $calls $folder} message] $message [contents $folder]
} -cleanup {
    lah::reset
} -result {1 {lah::caparray b: -bits must be a whole number from 1 to 8, got '9'} {}}

# write the schematic and the record from the call
test caparray-4.1 {sky130: the schematic, top plate first, m only on the kit device} -setup {
    lah::kit sky130
    lah::caparray cdac -dev cap_cmim -bits 3 -centroid
} -body {
    lah::schematic cdac
} -cleanup {
    lah::reset
} -result {* cdac: lah caparray written by lah::schematic from its call
.subckt cdac top b0 b1 b2 bt vss
Xcdac_b0 top b0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
Xcdac_b1 top b1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
Xcdac_b2 top b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
Xcdac_bt top bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
.ends cdac
}

test caparray-4.2 {sg13g2: the schematic of a rectangular unit without dummies has no vss} -setup {
    lah::kit sg13g2
    lah::caparray c -dev cap_mim_m3_1 -bits 1 -w 3 -l 5.5 -dummyring 0
} -body {
    lah::schematic c
} -cleanup {
    lah::reset
} -result {* c: lah caparray written by lah::schematic from its call
.subckt c top b0 bt
Xc_b0 top b0 cap_cmim w=3u l=5.5u m=1
Xc_bt top bt cap_cmim w=3u l=5.5u m=1
.ends c
}

test caparray-4.3 {the ports are top, the bits, bt and the dummy net} -setup {
    lah::kit sky130
    lah::caparray c -dev cap_cmim -bits 6 -dummyring 1
    lah::caparray d -dev cap_cmim -bits 2 -dummyring 0
} -body {
    list [lah::ports c] [lah::ports d]
} -cleanup {
    lah::reset
} -result {{top b0 b1 b2 b3 b4 b5 bt vss} {top b0 b1 bt}}

test caparray-4.4 {the record of a 2-bit array} -setup {
    lah::kit sg13g2
    lah::caparray c -dev cap_cmim -bits 2 -centroid -w 5 -l 6
} -body {
    lah::record_caparray c
} -cleanup {
    lah::reset
} -result {{primitive c caparray} {device cap_cmim cap} {unit 5000 6000} {dummyring 1} {centroid 1} {top top} {bit b0 1} {bit b1 2} {bit bt 1} {dummy vss} {plan D D D D} {plan D 1 0 D} {plan D T 1 D} {plan D D D D}}

test caparray-4.5 {the record file starts with the kit, the grid and the call} -setup {
    lah::kit sky130
} -body {
    lah::caparray c -dev cap_cmim -bits 1 -dummyring 0
    set path [file join $scratch record.lah]
    lah::record c $path
    lrange [split [lah::read_file $path] \n] 1 end
} -cleanup {
    lah::reset
} -result {{kit sky130} {grid 5} {call lah::caparray c -dev cap_cmim -bits 1 -dummyring 0} {primitive c caparray} {device sky130_fd_pr__cap_mim_m3_1 cap} {unit 4000 4000} {dummyring 0} {centroid 0} {top top} {bit b0 1} {bit bt 1} {plan T 0} {ports top b0 bt} {}}

# hold the front end's 6-bit plan to lah::check's centroid rule
test caparray-5.1 {lah::check's centroid rule passes the 6-bit plan} -body {
    set rows [active [tried sky130 -dev cap_cmim -bits 6 -centroid]]
    set path [makeFile [join [lmap row $rows {join $row}] \n] array6_plan.txt $scratch]
    list [catch {exec $env(PYTHON_EXE) [file join $here array_centroid.py] $path 2>@1} output] $output
} -result {0 {}}

# the abstracts that the probes of both kits record for a unit of 4 um
set abstracts {
    sky130 {cap {-2730 -2000 1270 2000} bottom {-2930 -2200 2930 2200} top {-2535 -1805 1075 1805} ext {-2930 -2200 2930 2200}}
    sg13g2 {cap {0 0 4000 4000} bottom {-600 -600 4600 4600} top {110 110 3890 3890} ext {-600 -600 4600 4600}}
}

# place an accepted call, with a plan of its own where one is given
proc placed {kit plan args} {
    lah::kit $kit
    try {
        lah::caparray c -dev cap_cmim {*}$args
        if {[llength $plan]} {
            dict set lah::prims c plan $plan
        }
        return [lah::place_caparray c [dict get $::abstracts $kit]]
    } finally {
        lah::reset
    }
}

# list what breaks the pin conventions in a placed array
proc pin_problems {placement} {
    set table [lah::cap_table]
    set pitch [dict get $lah::rules m2_pitch]
    set problems {}

    # find the highest shape that is no pin
    set highest {}
    foreach rect [dict get $placement rects] {
        if {[lindex $rect 0] ne "pin"} {
            lappend highest [lindex $rect 4]
        }
    }
    foreach via [dict get $placement vias] {
        lassign $via kind cx cy
        lappend highest [expr {$cy + [lindex [dict get $table vias $kind] 1] / 2}]
    }
    set highest [tcl::mathfunc::max {*}$highest]

    set ends [lsort -unique [lmap pin [dict get $placement pins] {lindex $pin 5}]]
    if {[llength $ends] != 1 || $ends <= $highest} {
        lappend problems "pins end at $ends, other shapes at $highest"
    }
    foreach pin [dict get $placement pins] {
        lassign $pin net side x0 y0 x1 y1
        if {$side ne "top"} {
            lappend problems "$net on the $side side"
        }
        if {($x0 + $x1) % (2 * $pitch)} {
            lappend problems "$net centred off the $pitch nm pitch"
        }
        if {[list pin $x0 $y0 $x1 $y1] ni [dict get $placement rects]} {
            lappend problems "$net has no pin metal"
        }
    }
    set labels [lmap pin [dict get $placement pins] {list pin {*}[lrange $pin 2 5] [lindex $pin 0]}]
    if {$labels ne [dict get $placement labels]} {
        lappend problems "labels [dict get $placement labels]"
    }
    return $problems
}

# take the shapes of each pin's stack above the top row, from the pin's corner
proc stacks {kit placement} {
    set table [lah::cap_table]
    set top [lindex [dict get $::abstracts $kit ext] 3]
    set result {}
    foreach pin [dict get $placement pins] {
        lassign $pin net side x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set shapes {}
        foreach rect [dict get $placement rects] {
            lassign $rect metal rx0 ry0 rx1 ry1
            if {$rx0 + $rx1 == 2 * $x && $ry1 > $top} {
                lappend shapes [list $metal [expr {$rx0 - $x0}] [expr {max($ry0, $top) - $y0}] \
                    [expr {$rx1 - $x0}] [expr {$ry1 - $y0}]]
            }
        }
        foreach via [dict get $placement vias] {
            lassign $via kind cx cy
            if {$cx == $x && $cy > $top} {
                lappend shapes [list $kind [expr {$cx - $x0}] [expr {$cy - $y0}]]
            }
        }
        dict set result $net [lsort $shapes]
    }
    return $result
}

foreach kit {sky130 sg13g2} {
    test caparray-6.1-$kit "$kit: each port of a 6-bit array has one pin at the top edge, on the pitch" -body {
        set placement [placed $kit {} -bits 6 -centroid -dummyring 1]
        list [lmap pin [dict get $placement pins] {lindex $pin 0}] [pin_problems $placement]
    } -result {{top b0 b1 b2 b3 b4 b5 bt vss} {}}

    test caparray-6.2-$kit "$kit: every bit, bt and vss rise to their pins on stacks of one shape" -body {
        set shapes [stacks $kit [placed $kit {} -bits 6 -centroid -dummyring 1]]
        list [llength [lsort -unique [dict values [dict remove $shapes top]]]] [llength [dict get $shapes b0]] \
            [expr {[dict get $shapes top] ne [dict get $shapes b0]}]
    } -result [dict get {sky130 {1 3 1} sg13g2 {1 7 1}} $kit]

    # keep a plan of one bit without the terminating unit or dummies, as a
    # single device of K units in parallel takes it
    test caparray-6.3-$kit "$kit: a plan of one bit only gets pins for top and that bit" -body {
        set placement [placed $kit {{0 0 0 0}} -bits 1 -dummyring 0]
        list [lmap pin [dict get $placement pins] {lindex $pin 0}] [pin_problems $placement] \
            [llength [dict get $placement units]]
    } -result {{top b0} {} 4}

    test caparray-6.4-$kit "$kit: a plan of one unit gets pins for top and its bit" -body {
        set placement [placed $kit {{0}} -bits 1 -dummyring 0]
        list [lmap pin [dict get $placement pins] {lindex $pin 0}] [pin_problems $placement]
    } -result {{top b0} {}}

    test caparray-6.5-$kit "$kit: two rows of one bit keep the pins" -body {
        set placement [placed $kit {{0 0} {0 0}} -bits 1 -dummyring 0 -w 6 -l 3]
        list [lmap pin [dict get $placement pins] {lindex $pin 0}] [pin_problems $placement]
    } -result {{top b0} {}}
}

removeDirectory caparray_scratch_[pid]
cleanupTests
