# Folded string build tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file normalize [makeDirectory fold_build_scratch_[pid]]]
set calls [file join $here cases fold_build.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set cells {fold1 fold2 fold4}

proc lah_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# build the VGA's string in 1, 2 and 4 rows on a kit, and return the exit status
proc build {kit folder} {
    puts "building [file tail $::calls] on $kit into [file tail $folder]"
    file delete -force $folder
    file mkdir $folder
    if {$kit eq "sky130"} {
        set ::env(LAH_ARGS) [list sky130 $::calls $folder]
        set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $::root lib lah build.tcl] </dev/null 2>@1}]
        unset ::env(LAH_ARGS)
    } else {
        set status [catch {exec [info nameofexecutable] [file join $::root lib lah build.tcl] $kit $::calls $folder 2>@1}]
    }
    return $status
}

# hold every cell to its record, and return the exit status and the report lines of the strings
proc check {kit folder} {
    puts "checking [join $::cells {, }] on $kit"
    set status [catch {exec [info nameofexecutable] [file join $::root lib lah check_cells.tcl] $kit $folder {*}$::cells 2>@1} output]
    return [list $status [lsearch -all -inline -glob [split $output \n] "*a string of*"]]
}

# run signoff's DRC, LVS and extraction on every cell, from the project's root
proc signoff_checks {kit folder} {
    set config [file join $::scratch fold_$kit.toml]
    set handle [open $config w]
    puts $handle "include = \"[file join $::root signoff prims_$kit.limits.toml]\""
    puts $handle ""
    puts $handle "\[library\]"
    puts $handle "cells = \[[join [lmap cell $::cells {string cat \"$cell\"}] {, }]\]"
    puts $handle "layout = \"[file join $folder $kit gds {{cell}.gds}]\""
    puts $handle "schematic = \"[file join $folder $kit {{cell}.spice}]\""

    # extract the wiring's resistance, on which the string's ratio rests
    foreach cell $::cells {
        puts $handle ""
        puts $handle "\[\[cell\]\]"
        puts $handle "name = \"$cell\""
        puts $handle "parasitics = \"rc\""
    }
    close $handle
    puts "running signoff drc, lvs and pex of [join $::cells {, }] on $kit"
    set start [pwd]
    cd $::root
    catch {exec signoff run $config --only drc,lvs,pex -j 2 --out [file join $::scratch signoff_$kit] 2>@1} output
    cd $start
    puts [join [lsearch -all -inline -regexp [split $output \n] {^(PASS|FAIL|SIGNOFF) }] \n]
    return $output
}

foreach kit {sky130 sg13g2} {
    set folder [file join $scratch $kit]
    set status [build $kit $folder]

    test fold-build-$kit-1 "the string builds in 1, 2 and 4 rows on $kit" -body {
        set rows [lmap cell $cells {
            lsearch -inline -glob [split [lah_read [file join $folder $kit $cell.lah]] \n] "rows *"
        }]
        list $status [lmap cell $cells {file exists [file join $folder $kit gds $cell.gds]}] $rows
    } -result {0 {1 1 1} {{rows 1} {rows 2} {rows 4}}}

    test fold-build-$kit-2 "the three cells have one schematic but for their names on $kit" -body {
        set schematics [lmap cell $cells {string map [list $cell fold] [lah_read [file join $folder $kit $cell.spice]]}]
        llength [lsort -unique $schematics]
    } -result 1

    test fold-build-$kit-3 "lah::check holds each cell clean on $kit" -body {
        check $kit $folder
    } -result [list 0 [lmap cell $cells rows {1 2 4} {
        string cat "lah::check: $cell: a string of 97 units" [expr {$rows > 1 ? " in $rows rows" : ""}] \
            " from vin to vfb, dummies [dict get {1 2 2 5 4 65} $rows], taps at t0 49, t1 41, t2 33, t3 26, t4 20, t5 15, t6 11"
    }]]

    test fold-build-$kit-4 "every cell passes signoff's DRC, LVS and extraction on $kit" -body {
        set output [signoff_checks $kit $folder]
        lmap check {drc lvs pex} {regexp "PASS  $check +3 of 3 items passed" $output}
    } -result {1 1 1}
}

cleanupTests
