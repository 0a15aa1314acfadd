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

# run signoff's DRC and LVS on a built block, from the project's root
proc signoff_drc_lvs {kit folder} {
    set config [file join $::scratch block_small_$kit.toml]
    set handle [open $config w]
    puts $handle "include = \"[file join $::root signoff prims_$kit.limits.toml]\""
    puts $handle ""
    puts $handle "\[library\]"
    puts $handle "cells = \[\"small\"\]"
    puts $handle "layout = \"[file join $folder $kit gds {{cell}.gds}]\""
    puts $handle "schematic = \"[file join $::cases block_small_$kit.spice]\""
    close $handle
    puts "running signoff drc and lvs of the small block on $kit"
    set start [pwd]
    cd $::root
    catch {exec signoff run $config --only drc,lvs 2>@1} output
    cd $start
    return $output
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

cleanupTests
