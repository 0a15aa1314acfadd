# lah::check tests on a block

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory block_check_scratch]
set built [file join $scratch built]
set clean [file join $scratch clean]
set checker [file join $root lib lah check_cells.tcl]
set calls [file join $here cases block_cells.tcl]

# layers of each kit that a ring cut goes through, tap diffusion first
set ring_layers {
    sky130 {65/44 66/44 67/20 67/44 68/20}
    sg13g2 {1/0 6/0 8/0}
}

# build the primitives once on each kit
puts "building [file tail $calls] on sky130 in magic"
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(LAH_ARGS) [list sky130 $calls $built]
exec magic -dnull -noconsole -rcfile $magicrc [file join $root lib lah build.tcl] </dev/null >/dev/null 2>@1
unset env(LAH_ARGS)
puts "building [file tail $calls] on sg13g2"
exec [info nameofexecutable] [file join $root lib lah build.tcl] sg13g2 $calls $built >/dev/null 2>@1

# assemble the block blk on each kit, in and tail in the top row and the single devices below
foreach kit {sky130 sg13g2} {
    lah::kit $kit
    set layers [list [dict get $lah::table check layers m2] [dict get $lah::table check layers m3] \
        [dict get $lah::table check labels m3]]
    dict set m3_label $kit [lindex $layers 2]
    puts [exec $env(PYTHON_EXE) [file join $here assemble_block.py] $built $clean $kit blk {*}$layers in,tail sw,rz,cc]
}

# copy the clean block into a case folder of its own
proc case {kit name} {
    set folder [file join $::scratch $kit.$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::clean $kit] $folder
    return $folder
}

# damage a case's block GDS, in its cell CELL
proc damage {folder kit cell args} {
    exec $::env(PYTHON_EXE) [file join $::here damage.py] [file join $folder $kit gds blk.gds] $cell {*}$args
}

# rewrite a case's block record by a string map
proc rewrite {folder kit map} {
    set path [file join $folder $kit blk.lah]
    set text [lah::read_file $path]
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
    close $handle
}

# read the box of one primitive from a case's block record
proc box_of {folder kit prim} {
    foreach line [split [lah::read_file [file join $folder $kit blk.lah]] \n] {
        if {[lrange $line 0 1] eq [list place $prim]} {
            return [lrange $line 5 8]
        }
    }
    error "the record of blk places no $prim"
}

# read one place line of a case's block record
proc place_line {folder kit prim} {
    return [lsearch -inline -glob [split [lah::read_file [file join $folder $kit blk.lah]] \n] "place $prim *"]
}

# run the checker and return its exit status, its failure lines and the block's summary
proc check {folder kit} {
    set status [catch {exec [info nameofexecutable] $::checker $kit $folder blk 2>@1} output]
    set lines [lmap line [split $output \n] {
        if {![string match "*FAIL*" $line] && ![string match "lah::check: block blk *" $line]} continue
        set line
    }]
    return "$status [join $lines \n]"
}

foreach kit {sky130 sg13g2} {
    test block_check-$kit-1.1 "a clean block passes on $kit" -body {
        check [case $kit clean] $kit
    } -result "0 lah::check: block blk on $kit: clean, 5 primitives"

    # move one primitive's instance and leave its record as it was
    test block_check-$kit-2.1 "in moved 1 um right fails on $kit" -body {
        set folder [case $kit in_right]
        damage $folder $kit blk budge in 1000 0
        check $folder $kit
    } -match glob -result "1 *FAIL ring: in: the shield ring (ptap on vss) is no closed loop*FAIL pin: in: no metal 2 shape covers the pin of da*lah::check: block blk on $kit: 1 of 5 primitives failed (in)"

    test block_check-$kit-2.2 "tail moved 1 um down fails on $kit" -body {
        set folder [case $kit tail_down]
        damage $folder $kit blk budge tail 0 -1000
        check $folder $kit
    } -match glob -result "1 *FAIL finger: tail: R has 0 fingers*FAIL pin: tail: *lah::check: block blk on $kit: 1 of 5 primitives failed (tail)"

    test block_check-$kit-2.3 "tail moved one grid step up fails on $kit" -body {
        set folder [case $kit tail_up]
        damage $folder $kit blk budge tail 0 5
        check $folder $kit
    } -match glob -result "1 *FAIL pin: tail: no metal 2 shape covers the pin of out*lah::check: block blk on $kit: 1 of 5 primitives failed (tail)"

    test block_check-$kit-2.4 "sw moved one grid step left fails on $kit" -body {
        set folder [case $kit sw_left]
        damage $folder $kit blk budge sw -5 0
        check $folder $kit
    } -match glob -result "1 *FAIL pin: sw: no metal 2 shape covers the pin of d*lah::check: block blk on $kit: 1 of 5 primitives failed (sw)"

    test block_check-$kit-2.5 "cc moved one grid step up fails on $kit" -body {
        set folder [case $kit cc_up]
        damage $folder $kit blk budge cc 0 5
        check $folder $kit
    } -match glob -result "1 *FAIL pin: cc: no metal 2 shape covers the pin of top*lah::check: block blk on $kit: 1 of 5 primitives failed (cc)"

    test block_check-$kit-2.6 "rz moved one grid step up fails on $kit" -body {
        set folder [case $kit rz_up]
        damage $folder $kit blk budge rz 0 5
        check $folder $kit
    } -match glob -result "1 *FAIL pin: rz: no metal 2 shape covers the pin of p*lah::check: block blk on $kit: 1 of 5 primitives failed (rz)"

    # damage the flattened block inside the box of in
    test block_check-$kit-3.1 "a guard ring of in cut in the flattened block fails on $kit" -body {
        set folder [case $kit ring_cut]
        damage $folder $kit blk flat {*}[box_of $folder $kit in] gap inner {*}[dict get $ring_layers $kit]
        check $folder $kit
    } -match glob -result "1 *FAIL ring: in: the guard ring (ntap on vdd) is no closed loop of tap diffusion round the fingers, cut at (*lah::check: block blk on $kit: 1 of 5 primitives failed (in)"

    test block_check-$kit-3.2 "a dummy of in removed fails on $kit" -body {
        set folder [case $kit dummy]
        damage $folder $kit in drop 0
        check $folder $kit
    } -match glob -result "1 *FAIL dummy: in: the left row end * has 1 of the 2 dummy fingers tied to vdd*lah::check: block blk on $kit: 1 of 5 primitives failed (in)"

    # a block label that strays into a box is a second label of that primitive
    test block_check-$kit-3.3 "a block label vss inside the box of tail fails on $kit" -body {
        set folder [case $kit stray_label]
        lassign [box_of $folder $kit tail] x0 y0 x1 y1
        damage $folder $kit blk label vss [dict get $m3_label $kit] [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
        check $folder $kit
    } -match glob -result "1 *FAIL pin: tail: net vss carries 2 labels*lah::check: block blk on $kit: 1 of 5 primitives failed (tail)"

    # fail on inputs that cannot be read
    test block_check-$kit-4.1 "a garbled place line fails on $kit" -body {
        set folder [case $kit garbled]
        set line [place_line $folder $kit tail]
        rewrite $folder $kit [list $line [lreplace $line 3 3 x]]
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: *blk.lah line 7: place coordinate 'x' is no whole number*"

    test block_check-$kit-4.2 "a place line short of a corner fails on $kit" -body {
        set folder [case $kit short_line]
        set line [place_line $folder $kit tail]
        rewrite $folder $kit [list $line [lrange $line 0 end-1]]
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: *blk.lah line 7: cannot read 'place tail *', which needs PRIM RECORD X Y X0 Y0 X1 Y1*"

    test block_check-$kit-4.3 "a missing primitive record fails on $kit" -body {
        set folder [case $kit no_record]
        file delete [file join $folder $kit blk tail.lah]
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: tail: cannot read record *tail.lah*lah::check: block blk on $kit: 1 of 5 primitives failed (tail)"

    test block_check-$kit-4.4 "a place line that points at another primitive's record fails on $kit" -body {
        set folder [case $kit other_record]
        rewrite $folder $kit {blk/tail.lah blk/sw.lah}
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: tail: *sw.lah is the record of sw, not of tail*"

    # move the box of sw 20 um left of the block, where nothing is drawn
    test block_check-$kit-4.5 "an empty box fails on $kit" -body {
        set folder [case $kit empty_box]
        set line [place_line $folder $kit sw]
        lassign [lrange $line 5 8] x0 y0 x1 y1
        rewrite $folder $kit [list $line [lreplace $line 5 8 [expr {$x0 - 20000}] $y0 [expr {$x1 - 20000}] $y1]]
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: sw: the box of sw at * holds no shape*lah::check: block blk on $kit: 1 of 5 primitives failed (sw)"

    test block_check-$kit-4.6 "a block record without place lines fails on $kit" -body {
        set folder [case $kit no_place]
        foreach prim {in tail sw rz cc} {
            rewrite $folder $kit [list [place_line $folder $kit $prim]\n {}]
        }
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: *blk.lah: the record of block blk has no place line*"

    test block_check-$kit-4.7 "a block GDS without the top cell fails on $kit" -body {
        set folder [case $kit no_top]
        file copy -force [file join $folder $kit blk gds in.gds] [file join $folder $kit gds blk.gds]
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: GDS *blk.gds has no cell blk*"

    test block_check-$kit-4.8 "an upside-down box fails on $kit" -body {
        set folder [case $kit upside_down]
        set line [place_line $folder $kit sw]
        lassign [lrange $line 5 8] x0 y0 x1 y1
        rewrite $folder $kit [list $line [lreplace $line 5 8 $x0 $y1 $x1 $y0]]
        check $folder $kit
    } -match glob -result "1 lah::check: FAIL: *blk.lah line 8: the box of sw at * is empty*"
}

cleanupTests
