# Latch-up reach tests of the row placer

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lah

# read the committed abstract of a finger 37.02 um wide and 100 um long
proc unit {} {
    set handle [open [file join $::here cases reach_sg13g2_nmos.tcl]]
    set text [read $handle]
    close $handle
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}]
    return [string trim [join $lines \n]]
}

# make a unit abstract DW nanometres wider, as the probe draws a wider
# finger: every top edge and the gate contact above it move up
proc wider {unit dw} {
    foreach key {diff poly m1 ext s d} {
        lassign [dict get $unit $key] x0 y0 x1 y1
        dict set unit $key [list $x0 $y0 $x1 [expr {$y1 + $dw}]]
    }
    lassign [dict get $unit g] x0 y0 x1 y1
    dict set unit g [list $x0 [expr {$y0 + $dw}] $x1 [expr {$y1 + $dw}]]
    return $unit
}

# place one device on sg13g2 with a unit abstract, and give the plan or the refusal
proc placed {dev w unit {fingers 1} {rules {}}} {
    lah::kit sg13g2
    try {
        dict for {key value} $rules {
            if {$value eq "-"} {
                dict unset lah::rules $key
            } else {
                dict set lah::rules $key $value
            }
        }
        lah::device d -dev $dev -w $w -l 100 -nf $fingers
        lah::guard d -ring [expr {[string match n* $dev] ? "ptap" : "ntap"}]
        return [lah::place d $unit]
    } finally {
        lah::reset
        lah::kit sg13g2
    }
}

# distance from a point to a rectangle, zero inside it
proc to_rect {x y rect} {
    lassign $rect x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0, $y - $y1)}]
    return [expr {hypot($dx, $dy)}]
}

# the farthest that a point of the plan's diffusion lies from its guard
# ring's tap diffusion, found by trying points 5 nm apart over each finger's
# diffusion and its centre, with the ring as its four sides
proc farthest {plan unit} {
    set width [dict get $lah::rules ring_width]
    lassign [lrange [lindex [dict get $plan rings] 0] 2 end] x0 y0 x1 y1
    set sides [list [list $x0 $y0 $x1 [expr {$y0 + $width}]] [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    set far 0
    foreach placed [dict get $plan units] {
        lassign $placed role orient dx dy
        lassign [lah::rect_place [dict get $unit diff] $orient $dx $dy] rx0 ry0 rx1 ry1
        set xs [list [expr {($rx0 + $rx1) / 2.0}]]
        set ys [list [expr {($ry0 + $ry1) / 2.0}]]
        for {set x $rx0} {$x <= $rx1} {incr x 5} {lappend xs $x}
        for {set y $ry0} {$y <= $ry1} {incr y 5} {lappend ys $y}
        set mid_x [lindex $xs 0]
        set mid_y [lindex $ys 0]
        # the gap to the left or right side depends on x alone, and to the
        # bottom or top on y alone, so a row and a column through the centre
        # hold the farthest point
        foreach {x y} [concat {*}[lmap x $xs {list $x $mid_y}] {*}[lmap y $ys {list $mid_x $y}]] {
            set near [tcl::mathfunc::min {*}[lmap side $sides {to_rect $x $y $side}]]
            set far [expr {max($far, $near)}]
        }
    }
    return $far
}

lah::kit sg13g2

test tie_reach-1.1 {a rectangle over the hole's centre lies as far as the centre's nearer gap} -body {
    lah::tie_distance {{10000 10000 90000 50000}} {0 0 100000 60000}
} -result {30000.0 0 50000.0 30000.0}

test tie_reach-1.2 {a rectangle beside the centre lies as far as its edge nearest the centre} -body {
    lah::tie_distance {{0 0 10000 60000}} {0 0 100000 60000}
} -result {10000.0 0 10000.0 30000.0}

test tie_reach-1.3 {the farther of two rectangles is found when it comes last} -body {
    lah::tie_distance {{0 0 1000 1000} {40000 20000 60000 40000}} {0 0 100000 60000}
} -result {30000.0 1 50000.0 30000.0}

test tie_reach-1.4 {the farther of two rectangles is found when it comes first} -body {
    lah::tie_distance {{40000 20000 60000 40000} {0 0 1000 1000}} {0 0 100000 60000}
} -result {30000.0 0 50000.0 30000.0}

test tie_reach-2.1 {a finger whose middle lies 20.000 um from the ring is placed} -body {
    set unit [unit]
    set plan [placed nfet_01v8_lvt 37.02 $unit]
    format %.3f [expr {[farthest $plan $unit] / 1000.0}]
} -result {20.000}

test tie_reach-2.2 {a finger 10 nm wider, whose middle lies 20.005 um from the ring, is refused} -body {
    placed nfet_01v8_lvt 37.03 [wider [unit] 10]
} -returnCodes error -result {lah::place d: the N+ diffusion of unit 0 from the left, dummies counted, lies 20.005 um from the ptap ring's taps, past the kit's latch-up reach of 20 um (LU.b), which counts the channel too; fingers of -w 37.02 um or less, more of them, or a shorter row keep it in reach}

test tie_reach-2.3 {a finger 100 um wide and long is refused with the width that comes in reach} -body {
    placed nfet_01v8_lvt 100 [wider [unit] 62980]
} -returnCodes error -match glob -result {lah::place d: the N+ diffusion of unit 0 from the left, dummies counted, lies 51.* um from the ptap ring's taps, * fingers of -w 37.02 um or less, *}

test tie_reach-2.4 {the placer's figure agrees within 5 nm with points tried over the diffusion of each finger} -body {
    set unit [wider [unit] -7020]
    set figures {}
    foreach fingers {1 3} {
        set plan [placed nfet_01v8_lvt 30 $unit $fingers]
        set rects [lmap placed [dict get $plan units] {
            lassign $placed role orient dx dy
            lah::rect_place [dict get $unit diff] $orient $dx $dy
        }]
        set inner [lah::rect_grow [lrange [lindex [dict get $plan rings] 0] 2 end] [expr {-[dict get $lah::rules ring_width]}]]
        set placer [lindex [lah::tie_distance $rects $inner] 0]
        lappend figures [format %.3f [expr {$placer / 1000.0}]] [expr {abs($placer - [farthest $plan $unit]) <= 5}]
    }
    set figures
} -result {16.490 1 16.490 1}

test tie_reach-2.5 {two fingers of 100 um in a row are refused at the first from the left} -body {
    placed nfet_01v8_lvt 100 [wider [unit] 62980] 2
} -returnCodes error -match glob -result {lah::place d: the N+ diffusion of unit 0 from the left, dummies counted, lies * um from the ptap ring's taps,*}

test tie_reach-3.1 {a PMOS finger past the reach is refused by the n-tap rule} -body {
    placed pfet_01v8 37.03 [wider [unit] 10]
} -returnCodes error -match glob -result {lah::place d: the P+ diffusion of unit 0 from the left, dummies counted, lies 20.* um from the ntap ring's taps, past the kit's latch-up reach of 20 um (LU.a),*}

test tie_reach-3.2 {a kit table without the reach leaves the rule to the kit's deck} -body {
    set plan [placed nfet_01v8_lvt 100 [wider [unit] 62980] 1 {tie_reach -}]
    llength [dict get $plan units]
} -result 1

test tie_reach-3.3 {a garbled reach in the kit table is refused} -body {
    placed nfet_01v8_lvt 37.02 [unit] 1 {tie_reach 20um}
} -returnCodes error -result {lah::place d: the kit's tie_reach must be a positive whole number of nanometres, got '20um'}

test tie_reach-3.4 {a reach of zero in the kit table is refused} -body {
    placed nfet_01v8_lvt 37.02 [unit] 1 {tie_reach 0}
} -returnCodes error -result {lah::place d: the kit's tie_reach must be a positive whole number of nanometres, got '0'}

# Listed miss, which does not fail CI: SKY130 has no reach in its kit table,
# so a row of long source and drain strips is placed and then fails Magic's
# LU.2 in sign-off (design review L2).
testConstraint knownMiss 0
set root [file dirname $here]
set scratch [makeDirectory tie_reach_scratch]
set long_row [makeFile {lah::device n -dev nfet_01v8 -w 100 -l 0.15 -nf 64
lah::guard n -ring ptap} long_row.tcl $scratch]
test tie_reach-4.1 {a SKY130 row of 64 fingers 100 um wide is refused by LU.2} -constraints knownMiss -body {
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(LAH_ARGS) [list sky130 $long_row [file join $scratch built]]
    catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root lib lah build.tcl] </dev/null 2>@1} log
    unset env(LAH_ARGS)
    set log
} -match glob -result {*lah::place n: *(LU.2)*}

cleanupTests
