# Metal 2 pin tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set cases [file join $here cases]
set scratch [file normalize [makeDirectory pins_scratch_[pid]]]
set built [file join $scratch built]
set checker [file join $root lib lah check_cells.tcl]
set calls [file join $cases pins_cells.tcl]
set kits {sky130 sg13g2}

# read a committed abstract
proc unit_of {name} {
    set lines [lsearch -all -inline -not -regexp [split [lah::read_file [file join $::cases $name.tcl]] \n] {^\s*#}]
    return [string trim [join $lines \n]]
}

proc rule {name} {
    return [dict get $lah::rules $name]
}

# run a script with puts silenced, because a string call prints its taps
proc quiet {script} {
    rename ::puts ::pins_puts
    proc ::puts {args} {}
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::puts {}
        rename ::pins_puts ::puts
    }
}

# place one primitive of a call and a guard, and return its plan and ports
proc place_call {kit unit call guard} {
    lah::kit $kit
    try {
        quiet {namespace eval :: $call}
        set name [lindex $call 1]
        lah::guard $name {*}$guard
        return [list [lah::place $name [unit_of $unit]] [lah::ports $name]]
    } finally {
        lah::reset
    }
}

# place one transistor through the row placer, as a single device is placed
set device_roles {M {orient R0 g {above 0 g} d {below 0 d} s {below 1 s}}}
proc place_device {kit unit dummies guard} {
    lah::kit $kit
    try {
        set dev [expr {[dict get $guard -ring] eq "ntap" ? "pfet_01v8" : "nfet_01v8"}]
        lah::pair dev -dev $dev -w 1 -l 1 -nf 2 -pattern ABBA -dummies $dummies
        lah::guard dev {*}$guard
        dict set lah::prims dev row M
        set ports {g d s}
        foreach net [lrange [lah::ports dev] 5 end] {
            lappend ports $net
        }
        return [list [lah::place_row dev [unit_of $unit] $::device_roles {}] $ports]
    } finally {
        lah::reset
    }
}

# pick one layer's rectangles of a plan
proc shapes {plan layer} {
    return [lmap item [dict get $plan rects] {
        if {[lindex $item 0] ne $layer} continue
        lrange $item 1 end
    }]
}

proc holds {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    return [expr {$ix0 >= $ox0 && $iy0 >= $oy0 && $ix1 <= $ox1 && $iy1 <= $oy1}]
}

# the larger of the gaps in x and y between two rectangles, negative where they overlap
proc gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {max($bx0 - $ax1, $ax0 - $bx1, $by0 - $ay1, $ay0 - $by1)}]
}

# hold a plan's pins to the conventions
proc pin_problems {plan ports} {
    set problems {}
    set pitch [rule m2_pitch]
    set margin [lah::pin_margin]
    lassign [dict get $plan box] bx0 bottom bx1 top
    set pins [dict get $plan pins]
    set labels [dict get $plan labels]
    set wires {}

    # give each port one pin at its edge, on the pitch, under its label
    foreach port $ports {
        set mine [lsearch -all -inline -index 0 -exact $pins $port]
        if {[llength $mine] != 1} {
            lappend problems "$port has [llength $mine] pins"
            continue
        }
        lassign [lindex $mine 0] net side x0 y0 x1 y1
        set box [list $x0 $y0 $x1 $y1]
        if {($x0 + $x1) % (2 * $pitch)} {
            lappend problems "$port pin {$box} is off the $pitch nm pitch"
        }
        if {$side ni {top bottom} || ($side eq "top" ? $y1 != $top : $y0 != $bottom)} {
            lappend problems "$port pin {$box} on side $side does not end at the edge"
        }
        set covers [lmap rect [shapes $plan m2] {
            if {![holds $rect $box]} continue
            set rect
        }]
        if {![llength $covers]} {
            lappend problems "$port pin {$box} lies on no metal 2"
        }
        lappend wires {*}$covers
        set found [lsearch -all -inline -index 3 -exact $labels $port]
        if {[llength $found] != 1} {
            lappend problems "$port has [llength $found] labels"
        } else {
            lassign [lindex $found 0] layer x y
            if {$layer ne "m2" || ![holds $box [list $x $y $x $y]]} {
                lappend problems "$port label on $layer at $x $y is not on its pin"
            }
        }
    }
    foreach pin $pins {
        if {[lindex $pin 0] ni $ports} {
            lappend problems "pin of [lindex $pin 0], which is no port"
        }
    }
    if {[llength $labels] != [llength $ports]} {
        lappend problems "[llength $labels] labels for [llength $ports] ports"
    }

    # let nothing but the pins reach the edges
    foreach item [concat [dict get $plan rects] [lmap ring [dict get $plan rings] {concat ring [lrange $ring 2 end]}]] {
        set rect [lrange $item 1 end]
        if {$rect in $wires} {
            continue
        }
        lassign $rect -> y0 -> y1
        if {$y1 >= $top || $y0 <= $bottom} {
            lappend problems "[lindex $item 0] {$rect} reaches an edge"
        }
    }

    # space the pins of one side by the metal 2 rules
    foreach first $pins {
        foreach second $pins {
            lassign $first net side ax0 -> ax1
            lassign $second other other_side cx0 -> cx1
            if {[string compare $net $other] >= 0 || $side ne $other_side} {
                continue
            }
            set space [expr {max($cx0 - $ax1, $ax0 - $cx1)}]
            if {$space < [rule m2_space]} {
                lappend problems "pins of $net and $other are $space nm apart"
            }
        }
    }

    # space the metal 3 jumpers from each other and from the joins
    set inner [list $bx0 [expr {$bottom + $margin}] $bx1 [expr {$top - $margin}]]
    set metal3 [shapes $plan m3]
    foreach first $metal3 {
        foreach second $metal3 {
            if {[string compare $first $second] >= 0} {
                continue
            }
            set jumps [expr {![holds $inner $first] || ![holds $inner $second]}]
            set space [gap $first $second]
            if {$space < [rule m3_space] && ($jumps || $space >= 0)} {
                lappend problems "metal 3 {$first} and {$second} are $space nm apart"
            }
        }
    }
    return $problems
}

# tell each pin's column and side, for the matched nets
proc columns {plan nets} {
    return [lmap net $nets {
        set pin [lsearch -inline -index 0 -exact [dict get $plan pins] $net]
        lassign $pin -> side x0 -> x1
        list $side [expr {($x0 + $x1) / 2}]
    }]
}

# place the example's primitives and hold their pins to the conventions
set example {
    {lah::pair in -dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2} {-ring ntap -shield vss} pmos
    {lah::mirror tail -dev sg13_lv_nmos -ratio 1:4 -l 1 -centroid} {-ring ptap} nmos
}
foreach kit $kits {
    foreach {call guard class} $example {
        set name [lindex $call 1]
        test pins-$kit-1.$name "the example's $name on $kit has one pin for each port at its edge" -body {
            pin_problems {*}[place_call $kit place_${kit}_$class $call $guard]
        } -result {}
    }

    test pins-$kit-1.matched "ga and gb, and da and db, share a column on opposite sides on $kit" -body {
        lassign [place_call $kit place_${kit}_pmos [lindex $example 0] [lindex $example 1]] plan
        lassign [columns $plan {ga gb da db}] ga gb da db
        list [lindex $ga 0] [lindex $gb 0] [expr {[lindex $ga 1] == [lindex $gb 1]}] \
            [lindex $da 0] [lindex $db 0] [expr {[lindex $da 1] == [lindex $db 1]}]
    } -result {top bottom 1 bottom top 1}

    # jump every inner track's pin on metal 3, and none of the outermost
    test pins-$kit-1.jumps "the pair jumps ga, gb, da and db on metal 3 and takes s straight out on $kit" -body {
        lassign [place_call $kit place_${kit}_pmos [lindex $example 0] [lindex $example 1]] plan
        set margin [lah::pin_margin]
        lassign [dict get $plan box] -> bottom -> top
        set jumpers [lmap rect [shapes $plan m3] {
            lassign $rect x0 y0 x1 y1
            if {$y1 < $top - $margin && $y0 > $bottom + $margin} continue
            expr {($x0 + $x1) / 2}
        }]
        lmap net {ga gb da db s vdd vss} {
            set pin [lsearch -inline -index 0 -exact [dict get $plan pins] $net]
            expr {([lindex $pin 2] + [lindex $pin 4]) / 2 in $jumpers}
        }
    } -result {1 1 1 1 0 0 0}

    test pins-$kit-1.source "the pair's source takes one pin, at the bottom, on $kit" -body {
        lassign [place_call $kit place_${kit}_pmos [lindex $example 0] [lindex $example 1]] plan
        lmap pin [lsearch -all -inline -index 0 -exact [dict get $plan pins] s] {lindex $pin 1}
    } -result bottom

    test pins-$kit-1.rings "ring and shield nets take pins at the top through via1 on their ring on $kit" -body {
        lassign [place_call $kit place_${kit}_pmos [lindex $example 0] [lindex $example 1]] plan
        set half [expr {[rule ring_width] / 2}]
        lmap ring [dict get $plan rings] {
            lassign $ring type net x0 y0 x1 y1
            set pin [lsearch -inline -index 0 -exact [dict get $plan pins] $net]
            set x [expr {([lindex $pin 2] + [lindex $pin 4]) / 2}]
            list $net [lindex $pin 1] [expr {[list via1 $x [expr {$y1 - $half}]] in [dict get $plan vias]}]
        }
    } -result {{vdd top 1} {vss top 1}}

    # place a single transistor with the roles a device gives the row placer
    test pins-$kit-1.device "a single device's g, d and s take pins by the row placer's roles on $kit" -body {
        lassign [place_device $kit pins_${kit}_small 0 {-ring ptap}] plan ports
        list [pin_problems $plan $ports] [columns $plan {g d s vss}]
    } -match glob -result {{} {{top *} {bottom *} {bottom *} {top *}}}
}

# refuse a jumper within the metal 3 space of a join of another net, in x and in y
proc jumper_near {kit jumper net} {
    lah::kit $kit
    set levels {{above 0} {1000 1370} {below 0} {-1370 -1000}}
    set tracks {{above 0} {s -500 1000 5000 1370} {below 0} {s -500 -1370 5000 -1000}}
    lah::check_jumper cell $net $jumper {{{above 0} {below 0}}} $levels $tracks 0 4000
}

test pins-1.6 "a jumper at the metal 3 space from a join passes beside it and above it" -body {
    list [jumper_near sky130 {485 -500 855 500} ga] [jumper_near sky130 {-185 1670 185 3000} ga]
} -result {{} {}}

test pins-1.7 "a jumper one grid step inside the metal 3 space beside a join is refused" -body {
    jumper_near sky130 {480 -500 850 500} ga
} -returnCodes error -result {lah::place cell: the metal 3 jumper of the ga pin at x 0.665 um comes within 0.3 um of the metal 3 join at x 0 um}

test pins-1.8 "a jumper one grid step inside the metal 3 space above a join is refused" -body {
    jumper_near sky130 {-185 1665 185 3000} ga
} -returnCodes error -result {lah::place cell: the metal 3 jumper of the ga pin at x 0 um comes within 0.3 um of the metal 3 join at x 0 um}

test pins-1.9 "a jumper of the join's own net may touch it" -body {
    jumper_near sky130 {100 -500 470 500} s
} -result {}

# jog a pin from a head narrower than the via's land to the nearest column
test pins-1.10 "a string's end on a narrow head takes its via in the middle and jogs to its column" -body {
    lassign [place_call sky130 pins_sky130_res {lah::resarray r -dev rppd -unit 2k -taps {1 2 4} -dummies 0} {-ring ptap}] plan ports
    set pin [lsearch -inline -index 0 -exact [dict get $plan pins] vfb]
    set x [expr {([lindex $pin 2] + [lindex $pin 4]) / 2}]
    set vias [lmap via [dict get $plan vias] {
        lassign $via kind vx vy
        if {$kind ne "via1" || abs($vx - $x) >= [rule m2_pitch]} continue
        set vx
    }]
    set jogs [lmap rect [shapes $plan m2] {
        lassign $rect x0 y0 x1 y1
        if {$y1 - $y0 != [rule m2_width] || $x0 > min($x, [lindex $vias 0]) || $x1 < max($x, [lindex $vias 0])} continue
        set rect
    }]
    list [expr {$x % [rule m2_pitch]}] [llength $vias] [expr {[lindex $vias 0] != $x}] [llength $jogs] [pin_problems $plan $ports]
} -result {0 1 1 1 {}}

# draw random legal calls from a fixed seed and hold every plan to the conventions
proc random_call {kit index} {
    set pick {apply {{items} {lindex $items [expr {int(rand() * [llength $items])}]}}}
    set kind [{*}$pick {pair pair mirror mirror device string}]
    set class [{*}$pick {nmos pmos}]
    set unit [{*}$pick [list place_${kit}_$class pins_${kit}_small]]
    set dev [expr {$class eq "nmos" ? "nfet_01v8" : "pfet_01v8"}]
    set guard [expr {$class eq "nmos" ? {-ring ptap} : {-ring ntap}}]
    lappend guard {*}[{*}$pick {{} {} {-net s} {-net tail}}]
    set plain $guard
    if {$class eq "pmos" && rand() < 0.5} {
        lappend guard -shield [{*}$pick {vss sub}]
    }
    set dummies [{*}$pick {0 1 2 3 16}]
    switch $kind {
        pair {
            set pattern [{*}$pick {ABBA BAAB ABBABAAB}]
            set nf [expr {[string length $pattern] / 2 * (1 + int(rand() * 3))}]
            return [list call $unit "lah::pair c$index -dev $dev -w 1 -l 1 -nf $nf -pattern $pattern -dummies $dummies" $guard]
        }
        mirror {
            set ratio [{*}$pick {1:1 1:3 2:2 1:4 2:6 8:1}]
            set centroid [expr {$ratio in {1:1 1:3} ? "" : [{*}$pick {{} -centroid}]}]
            return [list call $unit "lah::mirror c$index -dev $dev -ratio $ratio -l 1 -dummies $dummies $centroid" $guard]
        }
        device {
            return [list device $unit [{*}$pick {0 1 2}] $plain]
        }
        string {
            set taps [{*}$pick {{1 2 4} {1 3} {1 1.5 2} {2 4 8 16} {1 1.41 2 2.82 4 5.62 8}}]
            set net [{*}$pick {{} {-net sub}}]
            set unit [{*}$pick [list pins_${kit}_res pins_${kit}_res_wide]]
            return [list call $unit "lah::resarray c$index -dev rppd -unit 2k -taps {$taps} -dummies [{*}$pick {0 1 3}]" [concat -ring ptap $net]]
        }
    }
}

foreach kit $kits {
    test pins-$kit-2.1 "forty random legal plans on $kit keep every pin convention" -body {
        expr {srand(14)}
        set failing {}
        for {set index 0} {$index < 40} {incr index} {
            set drawn [random_call $kit $index]
            if {[lindex $drawn 0] eq "device"} {
                lassign [place_device $kit {*}[lrange $drawn 1 end]] plan ports
            } else {
                lassign [place_call $kit {*}[lrange $drawn 1 end]] plan ports
            }
            set problems [pin_problems $plan $ports]
            if {[llength $problems]} {
                lappend failing "[lrange $drawn 1 end]: [join $problems {; }]"
            }
        }
        join $failing \n
    } -result {}
}

# build the test cells once on each kit
puts "building [file tail $calls] on sky130 in magic"
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(LAH_ARGS) [list sky130 $calls $built]
exec magic -dnull -noconsole -rcfile $magicrc [file join $root lib lah build.tcl] </dev/null >/dev/null 2>@1
unset env(LAH_ARGS)
puts "building [file tail $calls] on sg13g2"
exec [info nameofexecutable] [file join $root lib lah build.tcl] sg13g2 $calls $built >/dev/null 2>@1

# find each metal 2 label of a GDS and the edge its shape touches
set reader {
import sys

import klayout.db as db

gds, name, metal, label = sys.argv[1:5]


def layer(layout, text):
    return layout.layer(*(int(part) for part in text.split("/")))


layout = db.Layout()
layout.read(gds)
top = layout.cell(name)
layout.flatten(top.cell_index(), -1, True)
edge = db.Box()
for index in layout.layer_indexes():
    edge += db.Region(top.begin_shapes_rec(index)).bbox()
pieces = db.Region(top.shapes(layer(layout, metal))).merged()
for shape in top.shapes(layer(layout, label)).each():
    if not shape.is_text():
        continue
    found = [piece.bbox() for piece in pieces.each() if piece.inside(shape.text_pos)]
    if not found:
        side = "bare"
    elif found[0].top == edge.top:
        side = "top"
    elif found[0].bottom == edge.bottom:
        side = "bottom"
    else:
        side = "inner"
    print(shape.text_string, side)
}
set reader_script [makeFile $reader pin_reader.py $scratch]
set metal2 {sky130 {69/20 69/5} sg13g2 {10/0 10/2}}
set metal1_label {sky130 68/5 sg13g2 8/2}
set boundary {sky130 235/4 sg13g2 189/4}

# list each metal 2 label of a built cell with the edge it reaches
proc labels_found {folder kit cell} {
    set output [exec $::env(PYTHON_EXE) $::reader_script [file join $folder $kit gds $cell.gds] $cell {*}[dict get $::metal2 $kit]]
    return [lsort [split [string trim $output] \n]]
}

# list each port of a cell's record with the side of its pin
proc ports_recorded {folder kit cell} {
    set lines [split [lah::read_file [file join $folder $kit $cell.lah]] \n]
    set ports [lrange [lsearch -inline -glob $lines "ports *"] 1 end]
    return [lsort [lmap port $ports {
        set pin [lsearch -inline -glob $lines "pin $port *"]
        list $port [lindex $pin 3]
    }]]
}

# copy one built cell into a case folder of its own
proc case {kit cell name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder $kit gds]
    file copy [file join $::built $kit gds $cell.gds] [file join $folder $kit gds]
    file copy [file join $::built $kit $cell.lah] [file join $folder $kit]
    return $folder
}

proc damage {folder kit cell args} {
    exec $::env(PYTHON_EXE) [file join $::here damage.py] [file join $folder $kit gds $cell.gds] $cell {*}$args
}

# change a case's record by a script on its lines
proc edit_record {folder kit cell script} {
    set path [file join $folder $kit $cell.lah]
    set lines [split [string trimright [lah::read_file $path] \n] \n]
    set lines [apply [list lines $script] $lines]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# run the checker and return its exit status and its failure lines
proc check {folder kit cell} {
    set status [catch {exec [info nameofexecutable] $::checker $kit $folder $cell 2>@1} output]
    set lines [lmap line [split $output \n] {
        if {![string match "*FAIL*" $line]} continue
        set line
    }]
    return "$status [join $lines \n]"
}

foreach kit $kits {
    # find every port as a metal 2 label on a shape at its pin's edge
    foreach cell {pair mirror str} {
        test pins-$kit-3.$cell "every port of $cell is a metal 2 label at its pin's edge on $kit" -body {
            set found [labels_found $built $kit $cell]
            set recorded [ports_recorded $built $kit $cell]
            expr {$found eq $recorded && [llength $found] > 3 ? "" : "found {$found}, recorded {$recorded}"}
        } -result {}

        test pins-$kit-4.$cell "a clean $cell passes on $kit" -body {
            check [case $kit $cell clean_$cell] $kit $cell
        } -result {0 }
    }

    # cut one pin of each cell short of its edge
    foreach {cell net} {pair ga mirror out str t1} {
        test pins-$kit-5.$cell "a pin of $cell cut one grid step short of its edge fails on $kit" -body {
            set folder [case $kit $cell inward_$cell]
            damage $folder $kit $cell inward $net [lindex [dict get $metal2 $kit] 1] [lindex [dict get $metal2 $kit] 0] 5
            check $folder $kit $cell
        } -match glob -result "1 *FAIL pin: $cell: no metal 2 shape covers the pin of $net at (*) um*"
    }

    # move one label of each cell onto metal 1
    foreach {cell net} {pair da mirror ref str vss} {
        test pins-$kit-6.$cell "the $net label of $cell moved onto metal 1 fails on $kit" -body {
            set folder [case $kit $cell metal1_$cell]
            damage $folder $kit $cell relabel $net [lindex [dict get $metal2 $kit] 1] [dict get $metal1_label $kit]
            check $folder $kit $cell
        } -match glob -result "1 *FAIL pin: $cell: the pin of $net at (*) um carries no label $net on its metal 2*"
    }

    test pins-$kit-7.1 "a port without its pin line fails on $kit" -body {
        set folder [case $kit pair no_pin]
        edit_record $folder $kit pair {lsearch -all -inline -not -glob $lines "pin vss *"}
        check $folder $kit pair
    } -result {1 lah::check: FAIL pin: pair: port vss has 0 pins in the record, not one}

    test pins-$kit-7.2 "a port with two pin lines fails on $kit" -body {
        set folder [case $kit pair two_pins]
        edit_record $folder $kit pair {concat $lines [list [lsearch -inline -glob $lines "pin gb *"]]}
        check $folder $kit pair
    } -result {1 lah::check: FAIL pin: pair: port gb has 2 pins in the record, not one}

    test pins-$kit-7.3 "a pin line short of a corner cannot be read on $kit" -body {
        set folder [case $kit pair garbled]
        edit_record $folder $kit pair {lmap line $lines {expr {[string match "pin ga *" $line] ? [lrange $line 0 end-1] : $line}}}
        check $folder $kit pair
    } -match glob -result {1 lah::check: FAIL: *pair.lah line *: cannot read 'pin ga m2 top *'}

    test pins-$kit-7.4 "a pin line with a corner that is no number cannot be read on $kit" -body {
        set folder [case $kit pair garbled_number]
        edit_record $folder $kit pair {lmap line $lines {expr {[string match "pin db *" $line] ? [lreplace $line 4 4 4k] : $line}}}
        check $folder $kit pair
    } -match glob -result {1 lah::check: FAIL: *pair.lah line *: pin corner '4k' is no whole number}

    test pins-$kit-7.7 "a pin line whose box is empty fails on $kit" -body {
        set folder [case $kit pair empty_box]
        edit_record $folder $kit pair {lmap line $lines {
            if {![string match "pin ga *" $line]} {set line} else {lreplace $line 6 6 [lindex $line 4]}
        }}
        check $folder $kit pair
    } -match regexp -result {^1 lah::check: FAIL pin: pair: the pin of ga at \([-0-9., ]+\) to \([-0-9., ]+\) um is an empty box$}

    # hold the centre to the pitch: one grid step off fails, on it passes
    test pins-$kit-7.5 "a pin whose recorded centre is one grid step off the pitch fails on $kit" -body {
        set folder [case $kit pair off_pitch]
        edit_record $folder $kit pair {lmap line $lines {
            if {![string match "pin s *" $line]} {set line} else {lreplace $line 6 6 [expr {[lindex $line 6] - 10}]}
        }}
        check $folder $kit pair
    } -match glob -result "1 lah::check: FAIL pin: pair: the pin of s at (*) um has its centre x at * um, off the [expr {[dict get {sky130 460 sg13g2 480} $kit] / 1000.0}] um metal 2 pitch"

    test pins-$kit-7.6 "a pin line of a net that is no port fails on $kit" -body {
        set folder [case $kit pair stray]
        edit_record $folder $kit pair {concat $lines [list [string map {"pin s " "pin tail "} [lsearch -inline -glob $lines "pin s *"]]]}
        check $folder $kit pair
    } -match glob -result {1 lah::check: FAIL pin: pair: the pin of tail at (*) um is the pin of no port}

    # hold pins to the outline: a shape at the edge passes, one grid step past it fails
    foreach side {top bottom} {
        test pins-$kit-8.$side.0 "a boundary drawn up to the $side edge passes on $kit" -body {
            set folder [case $kit pair at_$side]
            damage $folder $kit pair stick [dict get $boundary $kit] $side 0
            check $folder $kit pair
        } -result {0 }

        test pins-$kit-8.$side.5 "a boundary one grid step past the $side edge fails on $kit" -body {
            set folder [case $kit pair past_$side]
            damage $folder $kit pair stick [dict get $boundary $kit] $side 5
            check $folder $kit pair
        } -match glob -result "1 *FAIL pin: pair: the pin of * at (*) um ends at y * um, not at the cell's $side edge at y * um*"
    }

    test pins-$kit-9.1 "a second label of s fails on $kit" -body {
        set folder [case $kit pair twin]
        damage $folder $kit pair twin s [lindex [dict get $metal2 $kit] 1] 0 300
        check $folder $kit pair
    } -match glob -result {1 lah::check: FAIL pin: pair: net s carries 2 labels; only the label on its pin at (*) um may name it}
}

# fail where the kit gives no metal 2 pitch
test pins-10.1 "a kit table without its metal 2 pitch cannot check pins" -body {
    set folder [case sg13g2 pair no_pitch]
    lah::kit sg13g2
    dict unset lah::table rules m2_pitch
    try {
        lah::check -build $folder pair
    } finally {
        lah::kit sg13g2
    }
} -returnCodes error -match glob -result {*m2_pitch*}

cleanupTests
