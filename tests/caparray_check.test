# lah::check tests on a built capacitor array

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory caparray_check_scratch]
set built [file join $scratch built]
set checker [file join $root lib lah check_cells.tcl]
set calls [file join $here cases caparray_cells.tcl]

# build the test arrays once on each kit
puts "building [file tail $calls] on sky130 in magic"
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(LAH_ARGS) [list sky130 $calls $built]
exec magic -dnull -noconsole -rcfile $magicrc [file join $root lib lah build.tcl] </dev/null >/dev/null 2>@1
unset env(LAH_ARGS)
puts "building [file tail $calls] on sg13g2"
exec [info nameofexecutable] [file join $root lib lah build.tcl] sg13g2 $calls $built >/dev/null 2>@1

# copy one built cell into a case folder of its own
proc case {kit cell name} {
    set folder [file join $::scratch $kit.$name]
    file delete -force $folder
    file mkdir [file join $folder $kit gds]
    file copy [file join $::built $kit gds $cell.gds] [file join $folder $kit gds]
    file copy [file join $::built $kit $cell.lah] [file join $folder $kit]
    return $folder
}

# damage a case's GDS
proc damage {folder kit cell args} {
    exec $::env(PYTHON_EXE) [file join $::here damage.py] [file join $folder $kit gds $cell.gds] $cell {*}$args
}

# rewrite a case's record by a string map
proc edit_record {folder kit cell map} {
    set path [file join $folder $kit $cell.lah]
    set text [lah::read_file $path]
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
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

# find the index that damage.py gives the unit of a plan cell: it counts
# units by column from the left and within a column from the bottom
proc unit_index {kit cell wanted} {
    set plan {}
    foreach line [split [lah::read_file [file join $::built $kit $cell.lah]] \n] {
        if {[lindex $line 0] eq "plan"} {
            lappend plan [lrange $line 1 end]
        }
    }
    set rows [llength $plan]
    for {set column 0} {$column < [llength [lindex $plan 0]]} {incr column} {
        for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
            if {[lindex $plan $row $column] eq $wanted} {
                return [expr {$column * $rows + ($rows - 1 - $row)}]
            }
        }
    }
    error "no cell $wanted in the plan of $cell"
}

foreach kit {sky130 sg13g2} {
    # pass the clean arrays
    foreach cell {cdac small bare} {
        test caparray_check-$kit-1.$cell "a clean $cell passes on $kit" -body {
            check [case $kit $cell clean] $kit $cell
        } -result {0 }
    }

    # find a dummy missing from the ring, at a corner and on a side
    test caparray_check-$kit-2.1 "cdac short of its corner dummy fails dummy on $kit" -body {
        set folder [case $kit cdac drop_corner]
        damage $folder $kit cdac drop 0
        check $folder $kit cdac
    } -match glob -result {1 *FAIL dummy: cdac: ring 1 of the 1 dummy rings round the active units lacks 1 unit-size dummies with both plates on vss, the first at (*}

    test caparray_check-$kit-2.2 "cdac short of a dummy on its left side fails dummy on $kit" -body {
        set folder [case $kit cdac drop_side]
        damage $folder $kit cdac drop 4
        check $folder $kit cdac
    } -match glob -result {1 *FAIL dummy: cdac: ring 1 of the 1 dummy rings * lacks 1 unit-size dummies*}

    test caparray_check-$kit-2.3 "small short of a dummy of its outer ring fails only that ring on $kit" -body {
        set folder [case $kit small drop_outer]
        damage $folder $kit small drop -1
        check $folder $kit small
    } -match glob -result {1 *FAIL dummy: small: ring 2 of the 2 dummy rings * lacks 1 unit-size dummies*}

    test caparray_check-$kit-2.4 "dummies on another net than the record's fail on $kit" -body {
        set folder [case $kit cdac other_net]
        edit_record $folder $kit cdac {"dummy vss" "dummy vdd"}
        check $folder $kit cdac
    } -match glob -result {1 *FAIL dummy: cdac: a unit at * has its top plate on vss and its bottom plate on vss, so it is no unit of a bit and no dummy with both plates on vdd*FAIL dummy: cdac: ring 1 of the 1 dummy rings * lacks 36 unit-size dummies with both plates on vdd*}

    # hold each bit to the centre: 40 nm over the 8 units of bit 3 is one
    # grid step, 50 nm is 6.25 nm
    test caparray_check-$kit-3.1 "a unit of bit 3 moved 40 nm left passes on $kit" -body {
        set folder [case $kit cdac b3_one_step]
        damage $folder $kit cdac move -40 [unit_index $kit cdac 3]
        check $folder $kit cdac
    } -result {0 }

    test caparray_check-$kit-3.2 "a unit of bit 3 moved 50 nm left fails centroid on $kit" -body {
        set folder [case $kit cdac b3_off]
        damage $folder $kit cdac move -50 [unit_index $kit cdac 3]
        check $folder $kit cdac
    } -match glob -result {1 *FAIL centroid: cdac: the centroid of b3 at * is -6.2 nm in x and +0.0 nm in y off the centre; at most 5 nm is allowed*}

    test caparray_check-$kit-3.3 "a unit of bit 2 moved 50 nm up fails centroid on $kit" -body {
        set folder [case $kit cdac b2_up]
        damage $folder $kit cdac lift 50 [unit_index $kit cdac 2]
        check $folder $kit cdac
    } -match glob -result {1 *FAIL centroid: cdac: the centroid of b2 at * is +0.0 nm in x and +12.5 nm in y off the centre*}

    # count each bit's units and hold their size to the record
    test caparray_check-$kit-4.1 "cdac short of a unit of bit 5 fails finger on $kit" -body {
        set folder [case $kit cdac drop_b5]
        damage $folder $kit cdac drop [unit_index $kit cdac 5]
        check $folder $kit cdac
    } -match glob -result {1 *FAIL finger: cdac: bit b5 has 31 units; the call asked for 32*}

    test caparray_check-$kit-4.2 "units 10 nm shorter than the record fail finger on $kit" -body {
        set folder [case $kit bare longer]
        edit_record $folder $kit bare {"unit 4000 4000" "unit 4000 4010"}
        check $folder $kit bare
    } -match glob -result {1 *FAIL finger: bare: the unit at * is drawn W 4 um, L 4 um; the call asked for W 4 um, L 4.01 um*}
}

foreach kit {sky130 sg13g2} {
    set cut [dict get {sky130 70/44 sg13g2 129/0} $kit]
    set bottom [dict get {sky130 70/20 sg13g2 67/0} $kit]

    # join each unit's dielectric to the common top plate through its own vias
    test caparray_check-$kit-7.1 "a unit of bit 3 without its top-plate vias fails on $kit" -body {
        set folder [case $kit cdac lifted]
        damage $folder $kit cdac inner [unit_index $kit cdac 3] $cut
        check $folder $kit cdac
    } -match glob -result {1 *FAIL dummy: cdac: a unit at * has its top plate on ? and its bottom plate on b3*FAIL finger: cdac: bit b3 has 7 units; the call asked for 8*}

    # hold the bottom plate under the whole dielectric: 1.5 um off a 4 um
    # square leaves 1.5 x 4 = 6 um2 bare
    test caparray_check-$kit-7.2 "a unit whose bottom plate is cut back fails on $kit" -body {
        set folder [case $kit cdac cut_back]
        damage $folder $kit cdac clip [unit_index $kit cdac 4] [dict get {sky130 89/44 sg13g2 36/0} $kit] 1500 $bottom
        check $folder $kit cdac
    } -match glob -result {1 *FAIL finger: cdac: the bottom plate of the unit at * leaves 6 um2 of its dielectric bare*}

    # hold a bit to one net, whatever its labels say: a unit of bit 5 cut
    # from its stub 1 um below its plate, and its plate labelled b5, which
    # the pin rule also fails as a second label of b5
    test caparray_check-$kit-7.4 "a unit of bit 5 cut off and labelled b5 fails on $kit" -body {
        set folder [case $kit cdac split]
        damage $folder $kit cdac sever [unit_index $kit cdac 5] [dict get {sky130 89/44 sg13g2 36/0} $kit] \
            1000 $bottom b5 [dict get {sky130 70/5 sg13g2 67/2} $kit]
        check $folder $kit cdac
    } -match glob -result {1 lah::check: FAIL finger: cdac: the net b5 of the units lies in 2 pieces that are not joined
lah::check: FAIL pin: cdac: net b5 carries 2 labels; only the label on its pin at * may name it}

    test caparray_check-$kit-7.5 "the same unit cut off without a label fails on $kit" -body {
        set folder [case $kit cdac severed]
        damage $folder $kit cdac sever [unit_index $kit cdac 5] [dict get {sky130 89/44 sg13g2 36/0} $kit] \
            1000 $bottom - [dict get {sky130 70/5 sg13g2 67/2} $kit]
        check $folder $kit cdac
    } -match glob -result {1 *FAIL dummy: cdac: a unit at * has its top plate on top and its bottom plate on ?*FAIL finger: cdac: bit b5 has 31 units; the call asked for 32*}

    # hold every unit to its cell of the plan: units of bits 2 and 3 swapped
    # with their mirror images keep every centroid, but not the plan
    test caparray_check-$kit-7.3 "units swapped against the plan fail on $kit" -body {
        set folder [case $kit bare swapped]
        edit_record $folder $kit bare {"plan 2 T 1 2" "plan 2 1 T 2" "plan 2 1 0 2" "plan 2 0 1 2"}
        check $folder $kit bare
    } -match glob -result {1 *FAIL centroid: bare: the unit at * is * where the plan puts *}
}

# read a built cell's ports and the pins that its record lists
proc record_pins {kit cell} {
    set ports {}
    set pins {}
    foreach line [split [lah::read_file [file join $::built $kit $cell.lah]] \n] {
        switch -- [lindex $line 0] {
            ports {set ports [lrange $line 1 end]}
            pin {lappend pins [lrange $line 1 end]}
        }
    }
    return [list $ports $pins]
}

# read a built cell's box, the top of each layer, the boxes of the layers named and its labels
proc shapes {kit cell args} {
    set path [file join $::built $kit gds $cell.gds]
    set result {box {} reach {} shapes {} texts {}}
    foreach line [split [exec $::env(PYTHON_EXE) [file join $::here cell_shapes.py] $path $cell {*}$args] \n] {
        switch -- [lindex $line 0] {
            box {dict set result box [lrange $line 1 end]}
            reach {dict set result reach [lindex $line 1] [lindex $line 2]}
            shape {dict lappend result shapes [lrange $line 2 end]}
            text {dict lappend result texts [lrange $line 1 end]}
        }
    }
    return $result
}

foreach kit {sky130 sg13g2} {
    set metal2 [dict get {sky130 69/20 sg13g2 10/0} $kit]
    set label [dict get {sky130 69/5 sg13g2 10/2} $kit]
    set pin_layers [dict get {sky130 {69/20 69/16} sg13g2 {10/0 10/2}} $kit]
    set pitch [dict get {sky130 460 sg13g2 480} $kit]
    set via2 [dict get {sky130 69/44 sg13g2 29/0} $kit]
    set via3 [dict get {sky130 70/44 sg13g2 49/0} $kit]

    foreach cell {cdac small bare} {
        # give every port one metal 2 pin that ends on the top edge, on the pitch
        test caparray_check-$kit-8.1.$cell "each port of $cell has one metal 2 pin at the top edge on $kit" -body {
            lassign [record_pins $kit $cell] ports pins
            set drawn [shapes $kit $cell $metal2]
            set top [lindex [dict get $drawn box] 3]
            set problems {}
            if {[lsort [lmap pin $pins {lindex $pin 0}]] ne [lsort $ports]} {
                lappend problems "pins [lmap pin $pins {lindex $pin 0}] against ports $ports"
            }
            foreach pin $pins {
                lassign $pin net layer side x0 y0 x1 y1
                if {$layer ne "m2" || $side ne "top" || $y1 != $top} {
                    lappend problems "$net is $layer $side to $y1, the top edge is $top"
                }
                if {[list $x0 $y0 $x1 $y1] ni [dict get $drawn shapes]} {
                    lappend problems "$net has no metal 2 shape of its box"
                }
                if {($x0 + $x1) % (2 * $pitch)} {
                    lappend problems "$net is centred off the $pitch nm pitch"
                }
            }
            return $problems
        } -result {}

        # label each net once, on its pin
        test caparray_check-$kit-8.2.$cell "each net of $cell is labelled once, on metal 2 over its pin on $kit" -body {
            lassign [record_pins $kit $cell] ports pins
            set boxes {}
            foreach pin $pins {
                dict set boxes [lindex $pin 0] [lrange $pin 3 6]
            }
            set problems {}
            set seen {}
            foreach text [dict get [shapes $kit $cell] texts] {
                lassign $text layer net x y
                lappend seen $net
                if {$layer ne $label || ![dict exists $boxes $net]} {
                    lappend problems "$net labelled on $layer"
                    continue
                }
                lassign [dict get $boxes $net] x0 y0 x1 y1
                if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} {
                    lappend problems "$net labelled off its pin at $x $y"
                }
            }
            if {[lsort $seen] ne [lsort $ports]} {
                lappend problems "labels [lsort $seen] against ports [lsort $ports]"
            }
            return $problems
        } -result {}

        # keep every other shape below the pins' ends
        test caparray_check-$kit-8.3.$cell "nothing but the pins of $cell reaches its top edge on $kit" -body {
            lassign [record_pins $kit $cell] ports pins
            set drawn [shapes $kit $cell $metal2]
            set top [lindex [dict get $drawn box] 3]
            set problems {}
            dict for {layer reach} [dict get $drawn reach] {
                if {$reach >= $top && $layer ni $pin_layers} {
                    lappend problems "$layer reaches $reach"
                }
            }
            set ends [lmap shape [dict get $drawn shapes] {
                if {[lindex $shape 3] != $top} continue
                set shape
            }]
            if {[llength $ends] != [llength $pins]} {
                lappend problems "[llength $ends] metal 2 shapes end on the edge for [llength $pins] pins"
            }
            return $problems
        } -result {}
    }

    # trace each net from its pin only: a pin without its via leaves its net unlabelled
    test caparray_check-$kit-8.4 "cdac with the via under the pin of b3 deleted fails on $kit" -body {
        set folder [case $kit cdac pin_via]
        set pin [lsearch -inline -index 0 [lindex [record_pins $kit cdac] 1] b3]
        damage $folder $kit cdac window {*}[lrange $pin 3 6] $via2
        check $folder $kit cdac
    } -match glob -result {1 *FAIL dummy: cdac: a unit at * has its top plate on top and its bottom plate on ?*FAIL finger: cdac: bit b3 has 0 units; the call asked for 8*}

    # cut the pin of b3 off and label b3 again on its spine, which joins them by name only
    test caparray_check-$kit-8.6 "cdac with the pin of b3 cut off and b3 labelled on its spine fails on $kit" -body {
        set folder [case $kit cdac pin_stray]
        set pin [lsearch -inline -index 0 [lindex [record_pins $kit cdac] 1] b3]
        lassign [lrange $pin 3 6] x0 y0 x1 y1
        damage $folder $kit cdac window $x0 $y0 $x1 $y1 $via2
        damage $folder $kit cdac label b3 [dict get {sky130 70/5 sg13g2 67/2} $kit] [expr {($x0 + $x1) / 2}] [expr {$y0 - 2000}]
        check $folder $kit cdac
    } -match glob -result {1 *FAIL*}

    test caparray_check-$kit-8.5 "cdac with the stack of top cut at its via3 fails on $kit" -body {
        set folder [case $kit cdac top_stack]
        set pin [lsearch -inline -index 0 [lindex [record_pins $kit cdac] 1] top]
        damage $folder $kit cdac window {*}[lrange $pin 3 6] $via3
        check $folder $kit cdac
    } -match glob -result {1 *FAIL dummy: cdac: a unit at * has its top plate on ? and its bottom plate on b*}
}

# fail on records that cannot be read
test caparray_check-5.1 {a plan row one cell short fails to read} -body {
    set folder [case sg13g2 bare ragged]
    edit_record $folder sg13g2 bare {"plan 2 T 1 2" "plan 2 T 1"}
    check $folder sg13g2 bare
} -match glob -result {1 *FAIL: *the plan of bare has rows of unequal length*}

test caparray_check-5.2 {a record without the bit line of bit 2 fails to read} -body {
    set folder [case sg13g2 bare no_bit]
    edit_record $folder sg13g2 bare {"bit b2 4\n" ""}
    check $folder sg13g2 bare
} -match glob -result {1 *FAIL: *the plan of bare names a unit '2' of no bit*}

test caparray_check-5.3 {a record without its unit line fails to read} -body {
    set folder [case sky130 bare no_unit]
    edit_record $folder sky130 bare {"unit 4000 4000\n" ""}
    check $folder sky130 bare
} -match glob -result {1 *FAIL: *capacitor array bare has no 'w' line*}

test caparray_check-5.4 {a garbled bit line fails to read} -body {
    set folder [case sky130 bare garbled]
    edit_record $folder sky130 bare {"bit b1 2" "bit b1 two"}
    check $folder sky130 bare
} -match glob -result {1 *FAIL: *bit units 'two' is no whole number*}

test caparray_check-5.5 {a record whose plan holds too few units of a bit fails to read} -body {
    set folder [case sky130 bare short_bit]
    edit_record $folder sky130 bare {"bit b2 4" "bit b2 5"}
    check $folder sky130 bare
} -match glob -result {1 *FAIL: *the plan of bare does not hold each bit's units*}

# keep the array's figures in the checker's report
test caparray_check-6.1 {the report names each bit's units and the complete rings} -body {
    catch {exec [info nameofexecutable] $checker sky130 $built cdac 2>@1} output
    list [lsearch -all -inline -glob [split $output \n] "*units b0*"] [lsearch -all -inline -glob [split $output \n] "*rings complete*"]
} -result {{{lah::check: cdac: units b0 1, b1 2, b2 4, b3 8, b4 16, b5 32, bt 1, dummies 36}} {{lah::check: cdac: 1 of 1 dummy rings complete round the active units}}}

cleanupTests
