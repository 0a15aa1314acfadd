# Routed block build tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file normalize [makeDirectory block_build_scratch_[pid]]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# build a call list on a kit into a folder, and return the log and the exit status
proc build {kit calls folder} {
    puts "building [file tail $calls] on $kit into [file tail $folder]"
    file delete -force $folder
    file mkdir $folder
    if {$kit eq "sky130"} {
        set ::env(LAH_ARGS) [list sky130 $calls $folder]
        set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc [file join $::root lib lah build.tcl] </dev/null 2>@1} log]
        unset ::env(LAH_ARGS)
    } else {
        set status [catch {exec [info nameofexecutable] [file join $::root lib lah build.tcl] $kit $calls $folder 2>@1} log]
    }
    return [list $status $log]
}

# write a call list that builds the small block against a netlist
proc small_list {name netlist} {
    set lines [lrange [split [string trim [lah_read [file join $::cases block_small.tcl]]] \n] 0 end-1]
    lappend lines "lah::block small -netlist $netlist -floorplan {{ld tail} {in}}"
    return [makeFile [join $lines \n] $name.tcl $::scratch]
}

proc lah_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# run signoff's checks on a built block, from the project's root
proc signoff_checks {kit cell folder schematic only} {
    set config [file join $::scratch ${cell}_$kit.toml]
    set handle [open $config w]
    puts $handle "include = \"[file join $::root signoff prims_$kit.limits.toml]\""
    puts $handle ""
    puts $handle "\[library\]"
    puts $handle "cells = \[\"$cell\"\]"
    puts $handle "layout = \"[file join $folder $kit gds {{cell}.gds}]\""
    puts $handle "schematic = \"$schematic\""
    close $handle
    puts "running signoff $only of block $cell on $kit"
    set start [pwd]
    cd $::root
    catch {exec signoff run $config --only $only 2>@1} output
    cd $start
    return $output
}

proc signoff_drc_lvs {kit folder} {
    return [signoff_checks $kit small $folder [file join $::cases block_small_$kit.spice] drc,lvs]
}

# read the x offset of each primitive from a block record
proc offsets {record} {
    set found {}
    foreach line [split [lah_read $record] \n] {
        if {[lindex $line 0] eq "place"} {
            dict set found [lindex $line 1] [lindex $line 3]
        }
    }
    return $found
}

foreach kit {sky130 sg13g2} {
    set folder [file join $scratch small_$kit]
    lassign [build $kit [file join $cases block_small.tcl] $folder] status log

    test build-$kit-1 "the small block builds on $kit with equal matched branches" -body {
        list $status [file exists [file join $folder $kit gds small.gds]] \
            [regexp {matched nets da, db of in have branches of ([0-9.]+), \1 um} $log] \
            [regexp {matched nets ga, gb of in have branches of ([0-9.]+), \1 um} $log]
    } -result {0 1 1 1}

    test build-$kit-2 "the block record places every primitive on $kit" -body {
        set lines [split [lah_read [file join $folder $kit small.lah]] \n]
        lsort [lmap line [lsearch -all -inline $lines {place *}] {lrange $line 1 2}]
    } -result {{in small/in.lah} {ld small/ld.lah} {tail small/tail.lah}}

    test build-$kit-3 "the small block passes signoff's DRC and LVS on $kit" -body {
        set output [signoff_drc_lvs $kit $folder]
        list [regexp {PASS  drc } $output] [regexp {PASS  lvs } $output] [regexp {SIGNOFF PARTIAL} $output]
    } -result {1 1 1}
}

test refuse-size-1 {a size changed in the netlist is refused before anything is drawn} -body {
    set changed [file join $scratch wider.spice]
    set handle [open $changed w]
    puts -nonewline $handle [string map {"Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 " "Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=3 "} \
        [lah_read [file join $cases block_small_sky130.spice]]]
    close $handle
    set folder [file join $scratch wider]
    lassign [build sky130 [small_list wider $changed] $folder] status log
    list $status [regexp {instance Xld has w=3 in the netlist but w=2 in ld} $log] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test refuse-unclaimed-1 {an instance that no primitive of the list claims is refused before drawing} -body {
    set changed [file join $scratch extra.spice]
    set handle [open $changed w]
    puts -nonewline $handle [string map {".ends small" "Xspare outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2\n.ends small"} \
        [lah_read [file join $cases block_small_sky130.spice]]]
    close $handle
    set folder [file join $scratch extra]
    lassign [build sky130 [small_list extra $changed] $folder] status log
    list $status [regexp {no primitive of the call list claims Xspare} $log] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

# resistor markers by model

set folder [file join $scratch res_sky130]
lassign [build sky130 [file join $cases block_res_sky130.tcl] $folder] status log

test markers-sky130-1 "a block of res_xhigh_po and res_high_po resistors builds on sky130" -body {
    list $status [file exists [file join $folder sky130 gds rmix.gds]]
} -result {0 1}

test markers-sky130-2 "the block of both resistor models passes signoff's DRC, LVS and extraction" -body {
    set output [signoff_checks sky130 rmix $folder [file join $cases block_res_sky130.spice] drc,lvs,pex]
    list [regexp {PASS  drc } $output] [regexp {PASS  lvs } $output] [regexp {PASS  pex } $output]
} -result {1 1 1}

# floorplans whose alignments reach into later rows

foreach kit {sky130 sg13g2} {
    set folder [file join $scratch align_$kit]
    lassign [build $kit [file join $cases block_align.tcl] $folder] status log

    test align-$kit-1 "a cell aligned to a cell of a later row that is aligned itself stands in its column on $kit" -body {
        set x [offsets [file join $folder $kit align.lah]]
        list $status [expr {[dict get $x xa] == [dict get $x xb]}] [expr {[dict get $x xc] == [dict get $x xd]}]
    } -result {0 1 1}

    test align-$kit-2 "the aligned block passes signoff's DRC and LVS on $kit" -body {
        set output [signoff_checks $kit align $folder [file join $cases block_align_$kit.spice] drc,lvs]
        list [regexp {PASS  drc } $output] [regexp {PASS  lvs } $output]
    } -result {1 1}

    test align-$kit-3 "alignments that form a cycle are refused with both cells on $kit, and nothing is written" -body {
        set calls [makeFile [string map [list {[info script]} [file join $cases block_align.tcl] \
            "{{{xa d xb d}} {{xc d xd d} xb} {xe xd}}" "{{{xa d xb d}} {{xb d xa d}} {xc xd xe}}"] \
            [lah_read [file join $cases block_align.tcl]]] align_cycle_$kit.tcl $scratch]
        set folder [file join $scratch align_cycle_$kit]
        lassign [build $kit $calls $folder] status log
        list $status [regexp {lah::block align: the floorplan's alignments and rows form a cycle, so no cell of it can stand first: (xa waits for xb, xb waits for xa|xb waits for xa, xa waits for xb)} $log] \
            [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

# matched groups whose depths follow the columns that branches share

set folder [file join $scratch paircap_sg13g2]
lassign [build sg13g2 [file join $cases block_paircap.tcl] $folder] status log

test groups-sg13g2-1 "a pair over a capacitor whose top shares the source's column routes on sg13g2, gate B below the source" -body {
    list $status [regexp {channel c1, filled from the top: .*\ms ([0-9]+), inn ([0-9]+)} $log -> source gate] \
        [expr {$source < $gate}] \
        [regexp {matched nets ga, gb of in have branches of ([0-9.]+), \1 um} $log]
} -result {0 1 1 1}

test groups-sg13g2-2 "the pair over the capacitor passes signoff's DRC and LVS on sg13g2" -body {
    set output [signoff_checks sg13g2 paircap $folder [file join $cases block_paircap_sg13g2.spice] drc,lvs]
    list [regexp {PASS  drc } $output] [regexp {PASS  lvs } $output]
} -result {1 1}

test groups-sg13g2-3 "a pair whose columns ask each matched group before the other is refused with both groups" -body {
    set folder [file join $scratch pairloop_sg13g2]
    lassign [build sg13g2 [file join $cases block_pairloop.tcl] $folder] status log
    list $status [regexp {lah::block pairloop: the columns that branches share ask the matched nets da, db of in and ga, gb of in to lie both before and after one another} $log] \
        [file exists [file join $folder sg13g2 gds pairloop.gds]]
} -result {1 1 0}

# blocks from a probe of random small blocks

# build a case on a kit and hold it to signoff's DRC and LVS
proc build_and_sign {kit case cell} {
    set folder [file join $::scratch ${case}_$kit]
    lassign [build $kit [file join $::cases block_$case.tcl] $folder] status log
    set output [signoff_checks $kit $cell $folder [file join $::cases block_${case}_$kit.spice] drc,lvs]
    return [list $status $log [regexp {PASS  drc } $output] [regexp {PASS  lvs } $output] $folder]
}

foreach kit {sky130 sg13g2} {
    test probe-$kit-1 "a string tap that meets nothing is no matched net, and the block routes on $kit" -body {
        lassign [build_and_sign $kit tap_unused tapfree] status log drc lvs
        list $status [regexp {matched nets t1, t2 of fb have branches of ([0-9.]+), \1 um} $log] $drc $lvs
    } -result {0 1 1 1}

    test probe-$kit-2 "a string tap on a supply is no matched net, and the block routes on $kit" -body {
        lassign [build_and_sign $kit tap_supply tapsupply] status log drc lvs
        list $status [regexp {matched nets t1, t2 of fb have branches of ([0-9.]+), \1 um} $log] $drc $lvs
    } -result {0 1 1 1}

    test probe-$kit-3 "a cell first in its row aligned near the left edge moves the block right on $kit" -body {
        lassign [build_and_sign $kit align_first first] status log drc lvs folder
        set record [split [lah_read [file join $folder $kit first.lah]] \n]
        set boxes [lmap line [lsearch -all -inline $record {place *}] {lindex $line 5}]
        list $status $drc $lvs [expr {[tcl::mathfunc::min {*}$boxes] > 0}]
    } -result {0 1 1 1}
}

test probe-sg13g2-4 "a pair beside a cell taller by an odd number of grid steps keeps equal branches" -body {
    lassign [build_and_sign sg13g2 parity parity] status log drc lvs
    list $status [regexp {matched nets da, db of in have branches of ([0-9.]+), \1 um} $log] $drc $lvs
} -result {0 1 1 1}

test probe-sg13g2-5 "two pairs in one row whose heights differ by one grid step are refused with both names" -body {
    set folder [file join $scratch parity_mixed_sg13g2]
    lassign [build sg13g2 [file join $cases block_parity_mixed.tcl] $folder] status log
    list $status [regexp {lah::block mixed: (wide and in|in and wide) hold matched nets at their top and bottom, and their heights differ by an odd number of grid steps} $log] \
        [file exists [file join $folder sg13g2 gds mixed.gds]]
} -result {1 1 0}

cleanupTests
