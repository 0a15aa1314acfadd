# Folded resistor string tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [file normalize [makeDirectory resarray_fold_scratch_[pid]]]
set built [file join $scratch built]
set checker [file join $root lib lah check_cells.tcl]
set builder [file join $root lib lah build.tcl]
set calls [file join $here cases fold_cells.tcl]

set example {1 1.41 2 2.82 4 5.62 8}

# layers of each kit
set body {sky130 66/13 sg13g2 128/0}
set poly {sky130 66/20 sg13g2 5/0}
set metal {sky130 68/20 sg13g2 8/0}
set via {sky130 68/44 sg13g2 19/0}
set via_size {sky130 150 sg13g2 190}
set metal2 {sky130 69/20 sg13g2 10/0}

# run a script with puts silenced, because a call prints its taps
proc quiet {script} {
    rename ::puts ::lah_puts
    proc ::puts {args} {}
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::puts {}
        rename ::lah_puts ::puts
    }
}

# refuse a fold, in the interpreter and in a build that must write nothing
#
# A build runs its call list before it picks the kit's back end, so tclsh
# stands in for magic on sky130 where the list is refused.
proc refusal {kit taps rows} {
    lah::kit $kit
    set status [catch {quiet {lah::resarray s -dev rppd -unit 2k -taps $taps -rows $rows}} message]
    lah::reset

    set list [makeFile "lah::resarray s -dev rppd -unit 2k -taps {$taps} -rows {$rows}" refused.tcl $::scratch]
    set folder [file join $::scratch refused]
    file delete -force $folder
    file mkdir $folder
    set failed [catch {exec [info nameofexecutable] $::builder $kit $list $folder 2>@1} log]
    set named [expr {[string first $message $log] >= 0}]
    return [list $status $message $failed $named [glob -nocomplain -directory $folder *]]
}

foreach kit {sky130 sg13g2} {
    foreach {case taps rows message} [list \
        1 {1 2 4} 0 {-rows must be a whole number from 1 to 30, got '0'} \
        2 {1 2 4} 31 {-rows must be a whole number from 1 to 30, got '31'} \
        3 {1 2 4} 2.5 {-rows must be a whole number from 1 to 30, got '2.5'} \
        4 {1 2 4} 0x4 {-rows must be a whole number from 1 to 30, got '0x4'} \
        5 {1 2 4} abc {-rows must be a whole number from 1 to 30, got 'abc'} \
        6 $example 10 {-rows 10 leaves row 10 empty: each of the first 9 rows holds 11 units, an odd count because a middle row enters at its top and leaves at its bottom, and those 99 units leave none of the 97 for the last row; ask for fewer rows}] {
        test fold-1.$kit.$case "-rows $rows is refused on $kit and nothing is written" -body {
            refusal $kit $taps $rows
        } -result [list 1 "lah::resarray s: $message" 1 1 {}]
    }
}

# refuse a fold whose taps find no metal 2 column only when it is placed, after a
# clean string of the same list, and write no cell, schematic or record
set crowded [makeFile {lah::resarray clean -dev rppd -unit 2k -taps {1 2 4} -rows 2
lah::guard clean -ring ptap
lah::resarray crowded -dev rppd -unit 2k -taps {1 3} -pins top -rows 4
lah::guard crowded -ring ptap} crowded.tcl $scratch]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach kit {sky130 sg13g2} {
    test fold-1.$kit.7 "a fold refused while placing writes no cell of its list on $kit" -body {
        set folder [file join $scratch crowded_$kit]
        file delete -force $folder
        file mkdir $folder
        if {$kit eq "sky130"} {
            set env(LAH_ARGS) [list sky130 $crowded $folder]
            set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc $builder </dev/null 2>@1} log]
            unset env(LAH_ARGS)
        } else {
            set failed [catch {exec [info nameofexecutable] $builder sg13g2 $crowded $folder 2>@1} log]
        }
        set written [lmap path [glob -nocomplain -directory [file join $folder $kit] -types f *.gds *.spice *.lah */*.gds] {
            file tail $path
        }]
        list [regexp {lah::resarray crowded: -rows 4 leaves no free metal 2 column} $log] $written
    } -result {1 {}}
}

# Listed miss, which does not fail CI: a tap takes a metal 2 column only
# over its own head or link, so a fold of one unit a row is refused although
# metal 2 over the dummy columns beside it is free (design review F24).
testConstraint knownMiss 0
set narrow [makeFile {lah::resarray narrow -dev rppd -unit 2k -taps {1 3} -pins top -rows 4
lah::guard narrow -ring ptap} narrow.tcl $scratch]
test fold-1.sg13g2.8 "four units in four rows, with free metal 2 over the dummies, build on sg13g2" -constraints knownMiss -body {
    set folder [file join $scratch narrow]
    file delete -force $folder
    file mkdir $folder
    catch {exec [info nameofexecutable] $builder sg13g2 $narrow $folder 2>@1} log
    file exists [file join $folder sg13g2 gds narrow.gds]
} -result 1

# call the example string in a number of rows, and keep its record, schematic and printed lines
proc fold_of {kit rows} {
    lah::kit $kit
    set ::printed {}
    rename ::puts ::lah_puts
    proc ::puts {args} {lappend ::printed [lindex $args end]}
    try {
        lah::resarray s -dev rppd -unit 2k -taps $::example -rows $rows
        lah::guard s -ring ptap
        set record [lah::record_resarray s]
        set schematic [lah::schematic s]
    } finally {
        rename ::puts {}
        rename ::lah_puts ::puts
        lah::reset
    }
    return [dict create record $record schematic $schematic printed $::printed]
}

foreach kit {sky130 sg13g2} {
    set folds [dict create]
    foreach rows {1 2 4} {
        dict set folds $rows [fold_of $kit $rows]
    }

    test fold-2.$kit.1 "the record in 1, 2 and 4 rows differs only in its rows line on $kit" -body {
        set records [lmap rows {1 2 4} {dict get $folds $rows record}]
        set others [lmap record $records {lsearch -all -inline -not -glob $record "rows *"}]
        list [llength [lsort -unique $others]] [lmap record $records {lsearch -inline -glob $record "rows *"}] \
            [lsearch -all -inline -regexp [lindex $records 2] {^(string|tap) }]
    } -result {1 {{rows 1} {rows 2} {rows 4}} {{string 97} {tap t0 49} {tap t1 41} {tap t2 33} {tap t3 26} {tap t4 20} {tap t5 15} {tap t6 11}}}

    test fold-2.$kit.2 "the schematic in 1, 2 and 4 rows is one subcircuit of 97 units on $kit" -body {
        set schematics [lmap rows {1 2 4} {dict get $folds $rows schematic}]
        set lines [split [string trim [lindex $schematics 2]] \n]
        list [llength [lsort -unique $schematics]] [llength $lines] [lindex $lines 1] [lindex $lines end]
    } -result {1 100 {.subckt s vin vfb t0 t1 t2 t3 t4 t5 t6 vss} {.ends s}}

    test fold-2.$kit.3 "the printed tap errors in 1, 2 and 4 rows are the same on $kit" -body {
        set printed [lmap rows {1 2 4} {dict get $folds $rows printed}]
        list [llength [lsort -unique $printed]] [llength [lindex $printed 0]] [lindex $printed 0 end]
    } -result {1 9 {lah::resarray s: worst step error 0.097 dB}}
}

# build the folded strings on each kit and hold damaged copies to their records
puts "building [file tail $calls] on sky130 in magic"
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(LAH_ARGS) [list sky130 $calls $built]
exec magic -dnull -noconsole -rcfile $magicrc $builder </dev/null >/dev/null 2>@1
unset env(LAH_ARGS)
puts "building [file tail $calls] on sg13g2"
exec [info nameofexecutable] $builder sg13g2 $calls $built >/dev/null 2>@1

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
    puts [exec $::env(PYTHON_EXE) [file join $::here damage.py] [file join $folder $kit gds $cell.gds] $cell {*}$args]
}

# change one line of a case's record
proc rewrite {folder kit cell from to} {
    set path [file join $folder $kit $cell.lah]
    set lines [split [lah::read_file $path] \n]
    set index [lsearch -exact $lines $from]
    if {$index < 0} {
        error "the record of $cell holds no line '$from'"
    }
    set handle [open $path w]
    puts -nonewline $handle [join [lreplace $lines $index $index $to] \n]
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

# run lah::check's own call of check.py once more, for the exit status that the checker folds into 1
proc checker_status {kit folder cell} {
    lah::kit $kit
    trace add execution exec enter keep_checker_call
    try {
        catch {quiet {lah::check -build $folder $cell}}
    } finally {
        trace remove execution exec enter keep_checker_call
        lah::reset
    }
    catch {uplevel #0 $::checker_call} output options
    return [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 0}]
}

# keep the command line of lah::check's call of check.py
proc keep_checker_call {command operation} {
    if {[string match "*check.py*" $command]} {
        set ::checker_call $command
    }
}

# The bodies of a cell are counted row by row from the top left. The string
# two has 2 rows of 17 bodies, its link in column 15. The string three has
# 7 rows of 15 bodies: 2 rows of dummies, 3 of units and 2 of dummies. Its
# first link stands in column 12 of row 3 and its second in column 2 of row
# 4, and its last row of units holds 8 units in columns 2 to 9 and fillers
# in columns 10 to 12.
foreach kit {sky130 sg13g2} {
    foreach {cell rows dummies} {two 2 4 three 3 75 bare 2 0} {
        test fold-3.$kit.$cell "the clean string $cell passes on $kit, reported in $rows rows" -body {
            set folder [case $kit $cell clean_$cell]
            set status [catch {exec [info nameofexecutable] $checker $kit $folder $cell 2>@1} output]
            set lines [split $output \n]
            list $status [lsearch -all -inline -glob $lines "*FAIL*"] [lsearch -inline -glob $lines "*a string of*"]
        } -result [list 0 {} "lah::check: $cell: a string of 30 units in $rows rows from vin to vfb, dummies $dummies, taps at t0 15, t1 10, t2 6"]
    }

    # cut each link, turn it aside and carry it on metal 2
    test fold-4.$kit.1 "the link of two rows cut fails on $kit" -body {
        set folder [case $kit two cut]
        damage $folder $kit two below 15 [dict get $body $kit] [dict get $metal $kit]
        check $folder $kit two
    } -match glob -result {1 *FAIL string: two: the string breaks after unit 15, where its net t0 leads on to 0 units, not one*}

    test fold-4.$kit.2 "the link from row 2 to row 3 cut fails on $kit" -body {
        set folder [case $kit three cut]
        damage $folder $kit three below 47 [dict get $body $kit] [dict get $metal $kit]
        check $folder $kit three
    } -match glob -result {1 *FAIL string: three: the string breaks after unit 22, where its net ? leads on to 0 units, not one*}

    test fold-4.$kit.3 "a link that detours out of its column fails on $kit" -body {
        set folder [case $kit two detour]
        damage $folder $kit two detour 15 [dict get $body $kit] [dict get $metal $kit]
        check $folder $kit two
    } -match glob -result {1 lah::check: FAIL string: two: the link from row 1 to row 2 at (*) um strays out of the column of its two units*}

    test fold-4.$kit.4 "the link from row 2 to row 3 detoured fails on $kit" -body {
        set folder [case $kit three detour]
        damage $folder $kit three detour 47 [dict get $body $kit] [dict get $metal $kit]
        check $folder $kit three
    } -match glob -result {1 lah::check: FAIL string: three: the link from row 2 to row 3 at (*) um strays out of the column of its two units*}

    test fold-4.$kit.5 "a link carried over its gap on metal 2 fails on $kit" -body {
        set folder [case $kit two bridge]
        damage $folder $kit two bridge 15 [dict get $body $kit] [dict get $metal $kit] \
            [dict get $via $kit] [dict get $via_size $kit] [dict get $metal2 $kit]
        check $folder $kit two
    } -match glob -result {1 lah::check: FAIL string: two: the link from row 1 to row 2 at (*) um is no straight strip of metal 1 across the gap between the rows*}

    test fold-4.$kit.6 "the link from row 1 to row 2 of three carried on metal 2 fails on $kit" -body {
        set folder [case $kit three bridge]
        damage $folder $kit three bridge 42 [dict get $body $kit] [dict get $metal $kit] \
            [dict get $via $kit] [dict get $via_size $kit] [dict get $metal2 $kit]
        check $folder $kit three
    } -match glob -result {1 lah::check: FAIL string: three: the link from row 1 to row 2 at (*) um is no straight strip of metal 1 across the gap between the rows*}

    test fold-4.$kit.7 "the one link of two rows widened by 100 nm fails on $kit" -body {
        set folder [case $kit two widen]
        damage $folder $kit two widen 15 [dict get $body $kit] [dict get $metal $kit] 100
        check $folder $kit two
    } -match glob -result {1 lah::check: FAIL string: two: the link from row 1 to row 2 at (*) um *}

    # move one column of bodies, in every row alike
    test fold-4.$kit.8 "a column moved 10 nm in every row fails on $kit" -body {
        set folder [case $kit three column]
        damage $folder $kit three column 5 [dict get $body $kit] 10
        check $folder $kit three
    } -match glob -result {1 *FAIL string: three: the columns stand at 3 pitches from * um, not at one*}

    # remove a dummy at a row end, in the short last row and in the dummy rows
    test fold-5.$kit.1 "the left dummy of row 2 of two removed fails on $kit" -body {
        set folder [case $kit two drop_left]
        damage $folder $kit two pluck 17 [dict get $body $kit] [dict get $poly $kit]
        check $folder $kit two
    } -match glob -result {1 *FAIL dummy: two: the left end of row 2 at (*) um has 0 of the 1 dummy units tied to vss that the call asked for*}

    test fold-5.$kit.2 "the right dummy of row 2 of two removed fails on $kit" -body {
        set folder [case $kit two drop_right]
        damage $folder $kit two pluck -1 [dict get $body $kit] [dict get $poly $kit]
        check $folder $kit two
    } -match glob -result {1 *FAIL dummy: two: the right end of row 2 at (*) um has 0 of the 1 dummy units tied to vss that the call asked for*}

    test fold-5.$kit.3 "a dummy removed from a row end names no unit out of place on $kit" -body {
        set folder [case $kit two drop_place]
        damage $folder $kit two pluck 17 [dict get $body $kit] [dict get $poly $kit]
        lsearch -all -inline -glob [split [check $folder $kit two] \n] "*of the string stands*"
    } -result {}

    test fold-5.$kit.4 "the outer left dummy of the middle row of three removed fails on $kit" -body {
        set folder [case $kit three drop_middle]
        damage $folder $kit three pluck 45 [dict get $body $kit] [dict get $poly $kit]
        check $folder $kit three
    } -match glob -result {1 *FAIL dummy: three: the left end of row 4 at (*) um has 1 of the 2 dummy units tied to vss that the call asked for*}

    test fold-5.$kit.5 "a filler of the short last row of three removed fails on $kit" -body {
        set folder [case $kit three drop_filler]
        damage $folder $kit three pluck 70 [dict get $body $kit] [dict get $poly $kit]
        check $folder $kit three
    } -match glob -result {1 *FAIL finger: three: the cell holds 104 unit resistors; the call asked for 30 and 2 dummies at each end in 3 rows of 15 bodies and 2 rows of dummies above and below*FAIL string: three: row 5 at (*) um holds 14 bodies off the * columns that the other rows share*}

    test fold-5.$kit.6 "a dummy of the inner dummy row above three removed fails on $kit" -body {
        set folder [case $kit three drop_above]
        damage $folder $kit three pluck 22 [dict get $body $kit] [dict get $poly $kit]
        check $folder $kit three
    } -match glob -result {1 *FAIL finger: three: the cell holds 104 unit resistors*FAIL string: three: row 2 at (*) um holds 14 bodies off the * columns that the other rows share*}

    test fold-5.$kit.7 "a dummy of the outer dummy row above three removed names row 1 alone on $kit" -body {
        set folder [case $kit three drop_top]
        damage $folder $kit three pluck 7 [dict get $body $kit] [dict get $poly $kit]
        lsearch -all -inline -glob [split [check $folder $kit three] \n] "*off the * columns*"
    } -match glob -result {{*FAIL string: three: row 1 at (*) um holds 14 bodies*}}

    # change the record's rows line
    test fold-6.$kit.1 "a record of 3 rows for a string of 2 fails on $kit" -body {
        set folder [case $kit two three_rows]
        rewrite $folder $kit two "rows 2" "rows 3"
        check $folder $kit two
    } -match glob -result {1 *FAIL finger: two: the cell holds 34 unit resistors; the call asked for 30 and 1 dummies at each end in 3 rows of 13 bodies and 1 rows of dummies above and below*FAIL string: two: the bodies stand in 2 rows; the record's 3 rows of units and 1 rows of dummies above and below make 5*}

    test fold-6.$kit.2 "a record of 1 row for a string of 2 fails on $kit" -body {
        set folder [case $kit two one_row]
        rewrite $folder $kit two "rows 2" "rows 1"
        check $folder $kit two
    } -match glob -result {1 *FAIL finger: two: the cell holds 34 unit resistors; the call asked for 30 and 1 dummies at each end*}

    test fold-6.$kit.3 "a record of 2 rows for a string of 3 fails on $kit" -body {
        set folder [case $kit three two_rows]
        rewrite $folder $kit three "rows 3" "rows 2"
        check $folder $kit three
    } -match glob -result {1 *FAIL string: three: the bodies stand in 7 rows; the record's 2 rows of units and 0 rows of dummies above and below make 2*}

    foreach {case line message} {
        4 {rows two} {*/two.lah line *: string rows 'two' is no whole number}
        5 {rows 2 2} {*/two.lah line *: cannot read 'rows 2 2'}
        6 {rows 0} {primitive two records 0 rows for a string of 30 units}
        7 {rows 31} {primitive two records 31 rows for a string of 30 units}
    } {
        test fold-6.$kit.$case "a record with the line '$line' cannot be read on $kit" -body {
            set folder [case $kit two garbled_$case]
            rewrite $folder $kit two "rows 2" $line
            list [check $folder $kit two] [checker_status $kit $folder two]
        } -match glob -result [list "1 lah::check: FAIL: $message" 2]
    }

    test fold-7.$kit.1 "a string of 2 rows without dummies against a record of 3 rows fails on $kit" -body {
        set folder [case $kit bare bare_three]
        rewrite $folder $kit bare "rows 2" "rows 3"
        check $folder $kit bare
    } -match glob -result {1 *FAIL string: bare: the bodies stand in 2 rows; the record's 3 rows of units and 0 rows of dummies above and below make 3*}

    test fold-7.$kit.2 "a string of 2 rows without dummies against a record of 1 row fails on $kit" -body {
        set folder [case $kit bare bare_one]
        rewrite $folder $kit bare "rows 2" "rows 1"
        check $folder $kit bare
    } -match glob -result {1 *FAIL string: bare: the bodies stand in 2 rows*}
}

cleanupTests
