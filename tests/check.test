# lah::check tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory check_scratch]
set built [file join $scratch built]
set checker [file join $root lib lah check_cells.tcl]
set calls [file join $here cases check_cells.tcl]

# layers of each kit that a ring cut goes through, tap diffusion first
set ring_layers {
    sky130 {65/44 66/44 67/20 67/44 68/20}
    sg13g2 {1/0 6/0 8/0}
}
set diffusion {sky130 65/20 sg13g2 1/0}
set via1 {sky130 68/44 sg13g2 19/0}
set pimplant {sky130 94/20 sg13g2 14/0}
set nwell {sky130 64/20 sg13g2 31/0}

# build the test cells once on each kit
puts "building [file tail $calls] on sky130 in magic"
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(LAH_ARGS) [list sky130 $calls $built]
exec magic -dnull -noconsole -rcfile $magicrc [file join $root lib lah build.tcl] </dev/null >/dev/null 2>@1
unset env(LAH_ARGS)
puts "building [file tail $calls] on sg13g2"
exec [info nameofexecutable] [file join $root lib lah build.tcl] sg13g2 $calls $built >/dev/null 2>@1

# copy one built cell into a case folder of its own
proc case {kit cell name} {
    set folder [file join $::scratch $name]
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

# run the checker and return its exit status and its failure lines
proc check {folder kit cell} {
    set status [catch {exec [info nameofexecutable] $::checker $kit $folder $cell 2>@1} output]
    set lines [lmap line [split $output \n] {
        if {![string match "*FAIL*" $line]} continue
        set line
    }]
    return "$status [join $lines \n]"
}

# take one figure line of the checker's report
proc report {folder kit cell pattern} {
    catch {exec [info nameofexecutable] $::checker $kit $folder $cell 2>@1} output
    return [lsearch -all -inline -glob [split $output \n] $pattern]
}

foreach kit {sky130 sg13g2} {
    # pass the clean cells
    foreach cell {pair ringed mirror} {
        test check-$kit-1.$cell "a clean $cell passes on $kit" -body {
            check [case $kit $cell clean] $kit $cell
        } -result {0 }
    }

    # find a dummy missing at each row end in turn
    test check-$kit-2.1 "a pair short of its left dummy fails on $kit" -body {
        set folder [case $kit pair drop_left]
        damage $folder $kit pair drop 0
        check $folder $kit pair
    } -match glob -result {1 *FAIL dummy: pair: the left row end * has 0 of the 1 dummy fingers tied to vdd**}

    test check-$kit-2.2 "a pair short of its right dummy fails on $kit" -body {
        set folder [case $kit pair drop_right]
        damage $folder $kit pair drop -1
        check $folder $kit pair
    } -match glob -result {1 *FAIL dummy: pair: the right row end * has 0 of the 1 dummy fingers tied to vdd**}

    # find dummies on another net than the record's ring net
    test check-$kit-2.3 "dummies tied to another net than the call's fail on $kit" -body {
        set folder [case $kit pair other_rail]
        set path [file join $folder $kit pair.lah]
        set text [lah::read_file $path]
        set handle [open $path w]
        puts -nonewline $handle [string map {"ring ntap vdd" "ring ntap vbias"} $text]
        close $handle
        check $folder $kit pair
    } -match glob -result {1 *FAIL dummy: pair: a finger at * has its gate on vdd and its sides on vdd and vdd, so it is no A or B and no dummy tied to vbias*FAIL ring: pair: the guard ring (ntap on vbias) is on net vdd, not on vbias*}

    # hold the centroid to one grid step, with A moved left and with B moved left
    # (row D A B B A A B B A D: A at 1 4 5 8, B at 2 3 6 7)
    test check-$kit-3.1 "A one grid step left of B passes on $kit" -body {
        set folder [case $kit pair a_one_step]
        damage $folder $kit pair move -5 1 4 5 8
        check $folder $kit pair
    } -result {0 }

    test check-$kit-3.2 "A two grid steps left of B fails on $kit" -body {
        set folder [case $kit pair a_two_steps]
        damage $folder $kit pair move -10 1 4 5 8
        check $folder $kit pair
    } -match glob -result {1 *FAIL centroid: pair: the centroid of B * is +10.0 nm in x and +0.0 nm in y off the centre; at most 5 nm**}

    test check-$kit-3.3 "B one grid step left of A passes on $kit" -body {
        set folder [case $kit pair b_one_step]
        damage $folder $kit pair move -5 2 3 6 7
        check $folder $kit pair
    } -result {0 }

    test check-$kit-3.4 "B two grid steps left of A fails on $kit" -body {
        set folder [case $kit pair b_two_steps]
        damage $folder $kit pair move -10 2 3 6 7
        check $folder $kit pair
    } -match glob -result {1 *FAIL centroid: pair: the centroid of B * is -10.0 nm in x and +0.0 nm in y off the centre**}

    # lift every B finger: the centre of the row moves up half as far, so each
    # device alone stays within one grid step of it while A and B part by two
    test check-$kit-3.7 "B one grid step up passes on $kit" -body {
        set folder [case $kit pair b_up_one]
        damage $folder $kit pair lift 5 2 3 6 7
        check $folder $kit pair
    } -result {0 }

    test check-$kit-3.8 "B two grid steps up fails on $kit" -body {
        set folder [case $kit pair b_up_two]
        damage $folder $kit pair lift 10 2 3 6 7
        check $folder $kit pair
    } -match glob -result {1 *FAIL centroid: pair: the centroids of A and B are +0.0 nm in x and -10.0 nm in y apart; at most 5 nm is allowed*}

    # compare the centroid figures with a hand calculation: the leftmost A
    # moved 40 nm left moves A's centroid 40/4 = 10 nm left and the centre of
    # the active row 40/2 = 20 nm left, so A sits 10 nm and B 20 nm right of it
    test check-$kit-3.5 "the centroid figures agree with a hand calculation on $kit" -body {
        set folder [case $kit pair hand]
        damage $folder $kit pair move -40 1
        list [report $folder $kit pair "lah::check: pair: centroid of A*"] \
            [report $folder $kit pair "lah::check: pair: centroid of B*"]
    } -match glob -result {{{*off the centre by +10.0 nm in x and +0.0 nm in y}} {{*off the centre by +20.0 nm in x and +0.0 nm in y}}}

    test check-$kit-3.6 "a mirror's reference two grid steps off fails on $kit" -body {
        set folder [case $kit mirror reference_off]
        damage $folder $kit mirror move -10 3
        check $folder $kit mirror
    } -match glob -result {1 *FAIL centroid: mirror: the centroid of R * is -10.0 nm in x**}

    # find a gap in each ring
    test check-$kit-4.1 "a guard ring with a gap fails on $kit" -body {
        set folder [case $kit pair gap]
        damage $folder $kit pair gap inner {*}[dict get $ring_layers $kit]
        check $folder $kit pair
    } -match glob -result {1 *FAIL ring: pair: the guard ring (ntap on vdd) is no closed loop of tap diffusion round the fingers, cut at (**}

    test check-$kit-4.2 "a shield ring with a gap fails on $kit" -body {
        set folder [case $kit ringed shield_gap]
        damage $folder $kit ringed gap outer {*}[dict get $ring_layers $kit]
        check $folder $kit ringed
    } -match glob -result {1 *FAIL ring: ringed: the shield ring (ptap on vss) is no closed loop**}

    # hold each ring to its kind, its corners and its net
    test check-$kit-4.3 "a guard ring closed only at a corner point fails on $kit" -body {
        set folder [case $kit pair corner]
        damage $folder $kit pair corner inner {*}[dict get $ring_layers $kit]
        check $folder $kit pair
    } -match glob -result {1 *FAIL ring: pair: the guard ring (ntap on vdd) is no closed loop of tap diffusion round the fingers*}

    test check-$kit-4.4 "an ntap guard ring under p+ implant fails on $kit" -body {
        set folder [case $kit pair implant]
        damage $folder $kit pair cover inner [lindex [dict get $ring_layers $kit] 0] [dict get $pimplant $kit]
        check $folder $kit pair
    } -match glob -result {1 *FAIL ring: pair: the guard ring (ntap on vdd) is drawn with p+ implant*}

    # s carries one label, on its pin, so the ring cut off its tracks is on no named net
    test check-$kit-4.5 "a ring on s cut off the source tracks fails on $kit" -body {
        set folder [case $kit ringed untied]
        damage $folder $kit ringed strip inner [lindex [dict get $ring_layers $kit] 0] [dict get $via1 $kit]
        check $folder $kit ringed
    } -match glob -result {1 *FAIL ring: ringed: the guard ring (ntap on s) is on net ?, not on s*}

    # flatten one finger and cut the n-well under it, its own well included
    test check-$kit-4.7 "a PMOS finger with the n-well cut from under it fails on $kit" -body {
        set folder [case $kit pair no_well]
        damage $folder $kit pair inner 2 [dict get $nwell $kit]
        check $folder $kit pair
    } -match glob -result {1 *FAIL ring: pair: the guard ring (ntap on vdd) ties an n-well that leaves 1 finger outside it, the first at *}

    test check-$kit-4.6 "a short tap stub below a ring passes on $kit" -body {
        set folder [case $kit pair stub]
        damage $folder $kit pair stub inner [lindex [dict get $ring_layers $kit] 0]
        check $folder $kit pair
    } -result {0 }

    # find a finger drawn 10 nm narrow
    test check-$kit-5.1 "a finger 10 nm narrow fails on $kit" -body {
        set folder [case $kit pair narrow]
        damage $folder $kit pair narrow 1 10 [dict get $diffusion $kit]
        check $folder $kit pair
    } -match glob -result {1 *FAIL finger: pair: the finger at * is drawn W 0.99 um, L 0.5 um; the call asked for W 1 um, L 0.5 um*}
}

# fail on inputs that cannot be read
test check-6.1 {a missing GDS fails} -body {
    set folder [case sg13g2 pair no_gds]
    file delete [file join $folder sg13g2 gds pair.gds]
    check $folder sg13g2 pair
} -match glob -result {1 *FAIL: pair: cannot read *pair.gds*}

test check-6.2 {a missing record fails} -body {
    set folder [case sg13g2 pair no_record]
    file delete [file join $folder sg13g2 pair.lah]
    check $folder sg13g2 pair
} -match glob -result {1 *FAIL: pair: cannot read *pair.lah*}

test check-6.3 {a garbled record fails} -body {
    set folder [case sg13g2 pair garbled]
    set handle [open [file join $folder sg13g2 pair.lah] a]
    puts $handle "finger wide 500"
    close $handle
    check $folder sg13g2 pair
} -match glob -result {1 *FAIL: *finger width 'wide' is no whole number*}

test check-6.4 {a record without its finger line fails} -body {
    set folder [case sg13g2 pair no_finger]
    set path [file join $folder sg13g2 pair.lah]
    set text [lah::read_file $path]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^finger .*\n} $text ""]
    close $handle
    check $folder sg13g2 pair
} -match glob -result {1 *FAIL: *primitive pair has no 'w' line*}

test check-6.5 {a GDS that is no GDS fails} -body {
    set folder [case sg13g2 pair not_gds]
    set handle [open [file join $folder sg13g2 gds pair.gds] w]
    puts $handle "not a layout"
    close $handle
    check $folder sg13g2 pair
} -match glob -result {1 *FAIL: cannot read GDS **}

test check-6.6 {a GDS without the record's cell fails} -body {
    set folder [case sg13g2 pair other_cell]
    file copy -force [file join $built sg13g2 gds mirror.gds] [file join $folder sg13g2 gds pair.gds]
    check $folder sg13g2 pair
} -match glob -result {1 *FAIL: GDS * has no cell pair*}

test check-6.9 {a record of another kit fails} -body {
    set folder [case sg13g2 pair other_kit]
    file copy -force [file join $built sky130 pair.lah] [file join $folder sg13g2 pair.lah]
    check $folder sg13g2 pair
} -match glob -result {1 *FAIL: *pair.lah records a build on sky130, not on sg13g2*}

test check-6.7 {an empty build folder fails} -body {
    lah::kit sg13g2
    lah::check -build [file join $scratch nothing]
} -returnCodes error -match glob -result {lah::check: no built cell in *}

test check-6.8 {a check without PYTHON_EXE fails} -setup {
    set saved $env(PYTHON_EXE)
    unset env(PYTHON_EXE)
} -body {
    lah::kit sg13g2
    lah::check -build $built pair
} -cleanup {
    set env(PYTHON_EXE) $saved
} -returnCodes error -result {lah::check: PYTHON_EXE must name a Python with the klayout module}

# hold single devices to their records
set resistor_body {sky130 66/13 sg13g2 128/0}
set untraced_text {sky130 71/5 sg13g2 10/25}
set cap_via2 {sky130 69/44 sg13g2 29/0}
set bar_label {sky130 72/5 sg13g2 134/2}

# read the box of one port's pin from a built cell's record
proc pin_box {kit cell net} {
    foreach line [split [lah::read_file [file join $::built $kit $cell.lah]] \n] {
        if {[lrange $line 0 1] eq [list pin $net]} {
            return [lrange $line 4 7]
        }
    }
    error "the record of $cell has no pin of $net"
}

foreach kit {sky130 sg13g2} {
    foreach cell {sw rz cc} {
        test check-$kit-9.$cell "a clean device $cell passes on $kit" -body {
            check [case $kit $cell clean] $kit $cell
        } -result {0 }
    }

    test check-$kit-9.1 "a transistor short of a finger fails on $kit" -body {
        set folder [case $kit sw finger]
        damage $folder $kit sw drop 2
        check $folder $kit sw
    } -result "1 lah::check: FAIL finger: sw: M has 2 fingers; the call asked for 3"

    test check-$kit-9.2 "a capacitor short of a unit fails on $kit" -body {
        set folder [case $kit cc unit]
        damage $folder $kit cc drop 1
        check $folder $kit cc
    } -match glob -result "1 *FAIL finger: cc: bit bottom has 3 units; the call asked for 4*"

    test check-$kit-9.3 "a resistor strip 5 nm short fails on $kit" -body {
        set folder [case $kit rz strip]
        damage $folder $kit rz trim 1 [dict get $resistor_body $kit] 5
        check $folder $kit rz
    } -match glob -result "1 *FAIL finger: rz: the unit at * is drawn W *, L *; the call asked for W *"

    # label a port again on a text layer that the check does not trace
    test check-$kit-9.4 "a transistor with s labelled again on [dict get $untraced_text $kit] fails on $kit" -body {
        set folder [case $kit sw second_label]
        damage $folder $kit sw label s [dict get $untraced_text $kit] 0 0
        check $folder $kit sw
    } -match glob -result "1 *FAIL pin: sw: net s carries 2 labels*"

    test check-$kit-9.5 "a resistor with p labelled again on [dict get $untraced_text $kit] fails on $kit" -body {
        set folder [case $kit rz second_label]
        damage $folder $kit rz label p [dict get $untraced_text $kit] 0 0
        check $folder $kit rz
    } -match glob -result "1 *FAIL pin: rz: net p carries 2 labels*"

    # cut the pin of top off its stack and label top again 2 um below the
    # pin, where the top plate's bar runs
    test check-$kit-9.6 "a capacitor with its top pin cut off and top labelled on its bar fails on $kit" -body {
        set folder [case $kit cc pin_stray]
        set pin [pin_box $kit cc top]
        lassign $pin x0 y0 x1 y1
        damage $folder $kit cc window {*}$pin [dict get $cap_via2 $kit]
        damage $folder $kit cc label top [dict get $bar_label $kit] [expr {($x0 + $x1) / 2}] [expr {$y0 - 2000}]
        check $folder $kit cc
    } -match glob -result "1 *FAIL pin: cc: net top carries 2 labels*"
}

# keep what each call asked for in its record
test check-7.1 {the record holds the calls and what they ask for} -body {
    lrange [split [lah::read_file [file join $built sky130 ringed.lah]] \n] 1 end
} -result {{kit sky130} {grid 5} {call lah::pair ringed -dev pfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1} {call lah::guard ringed -ring ntap -net s -shield vss} {primitive ringed pair} {device sky130_fd_pr__pfet_01v8 pmos} {finger 1000 500} {dummies 1} {centroid 1} {row ABBA} {role A ga da s 2} {role B gb db s 2} {ring ntap s} {shield ptap vss} {ports da db ga gb s vss} {pin ga m2 top 3035 3955 3405 4695} {pin da m2 bottom 3955 -5055 4325 -4315} {pin s m2 bottom 2230 -5055 2370 -4315} {pin gb m2 bottom 3035 -5055 3405 -4315} {pin db m2 top 3955 3955 4325 4695} {pin vss m2 top -1910 3955 -1770 4695} {}}

# hold the bits of a 6-bit capacitor array to the centroid rule
proc array_case {name} {
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) [file join $::here array_centroid.py] \
            [file join $::here cases array6_$name.txt] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return "$status $output"
}

test check-8.1 {a 6-bit array with each bit turned about the centre passes} -body {
    array_case centred
} -result {0 }

test check-8.2 {bit 0 and the terminating unit swapped, both next to the centre, pass} -body {
    array_case bit0_next
} -result {0 }

test check-8.3 {bit 0 in a corner fails} -body {
    array_case bit0_corner
} -match glob -result {1 FAIL centroid: the single unit of 0 at (0.000, 70.000) um is -35000.0 nm in x and +35000.0 nm in y off the centre, not in a unit cell next to it*}

test check-8.4 {bit 0 one cell past the centre's cells fails} -body {
    array_case bit0_second
} -match glob -result {1 FAIL centroid: the single unit of 0 at (30.000, 50.000) um is -5000.0 nm in x and +15000.0 nm in y off the centre*}

# move one unit of bit 4 left and right: 10 um over 16 units is 625 nm
test check-8.5 {a unit of bit 4 moved left fails} -body {
    array_case bit4_left
} -match glob -result {1 FAIL centroid: the centroid of 4 at (34.375, 35.000) um is -625.0 nm in x*}

test check-8.6 {a unit of bit 4 moved right fails} -body {
    array_case bit4_right
} -match glob -result {1 FAIL centroid: the centroid of 4 at (35.625, 35.000) um is +625.0 nm in x*}

test check-8.7 {a ragged array fails to read} -body {
    array_case ragged
} -match glob -result {2 array_centroid: *has no rows of equal length*}

test check-8.8 {a missing array fails to read} -body {
    array_case missing
} -match glob -result {2 array_centroid: cannot read *}

# hold the N+ diffusion of an SG13G2 cell within the latch-up reach of a
# p-tap (LU.b), with a square of N+ diffusion added right of the mirror's ring
test check-sg13g2-10.1 {N+ diffusion whose far side lies 20.000 um from the p-tap ring passes} -body {
    set folder [case sg13g2 mirror reach_in]
    damage $folder sg13g2 mirror beside outer 1/0 1/0 20000
    check $folder sg13g2 mirror
} -result {0 }

test check-sg13g2-10.2 {N+ diffusion whose far side lies 20.005 um from the p-tap ring fails} -body {
    set folder [case sg13g2 mirror reach_out]
    damage $folder sg13g2 mirror beside outer 1/0 1/0 20005
    check $folder sg13g2 mirror
} -match glob -result {1 *FAIL latchup: mirror: 1 part of its N+ diffusion lies more than 20 um from every p-tap (LU.b), the first at (*) to (*) um*}

test check-sg13g2-10.3 {the same square of P+ diffusion 30 um from the ring passes, because it is no N+} -body {
    set folder [case sg13g2 mirror reach_ptap]
    damage $folder sg13g2 mirror beside outer 1/0 1/0 30000
    damage $folder sg13g2 mirror beside outer 1/0 14/0 30000
    check $folder sg13g2 mirror
} -result {0 }

# run the layout rules of one cell with the kit's arguments, one of them changed or left out
proc check_with {folder cell change} {
    lah::kit sg13g2
    set table $lah::table
    set arguments [list kit=sg13g2]
    dict for {name pair} [dict get $table check layers] {
        lappend arguments $name=$pair
    }
    dict for {name pair} [dict get $table check labels] {
        lappend arguments $name.label=$pair
    }
    lappend arguments stack=[join [dict get $table check stack] ,] m2_pitch=[dict get $table rules m2_pitch] \
        tie_reach=[dict get $table rules tie_reach]
    lassign $change key value
    set arguments [lmap argument $arguments {
        if {[string match $key=* $argument]} {
            if {$value eq "-"} continue
            set argument $key=$value
        }
        set argument
    }]
    set status [catch {exec $::env(PYTHON_EXE) [file join $::root lib lah check.py] \
        [file join $folder sg13g2 gds $cell.gds] [file join $folder sg13g2 $cell.lah] {*}$arguments 2>@1} output]
    return "$status [lsearch -all -inline -glob [split $output \n] *FAIL*]"
}

test check-sg13g2-10.4 {the kit's arguments as lah::check passes them hold the clean mirror clean} -body {
    check_with [case sg13g2 mirror reach_args] mirror {}
} -result {0 }

test check-sg13g2-10.5 {a garbled latch-up reach fails} -body {
    check_with [case sg13g2 mirror reach_garbled] mirror {tie_reach 20um}
} -match glob -result {1 *FAIL: cannot read the latch-up reach 'tie_reach=20um'*}

test check-sg13g2-10.6 {a latch-up reach of zero fails} -body {
    check_with [case sg13g2 mirror reach_zero] mirror {tie_reach 0}
} -match glob -result {1 *FAIL: the latch-up reach 'tie_reach=0' is not positive*}

test check-sg13g2-10.7 {a latch-up reach without the p+ implant layer fails} -body {
    check_with [case sg13g2 mirror reach_no_implant] mirror {pimplant -}
} -match glob -result {1 *FAIL: the kit gives a latch-up reach but no 'pimplant' layer*}

cleanupTests
