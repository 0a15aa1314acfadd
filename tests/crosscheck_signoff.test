# Cross-check driver tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set driver [file join $here crosscheck_signoff.tcl]
set scratch [makeDirectory crosscheck_signoff_scratch]

# lay out a sign-off tree with the given files of the res bench at tt
proc tree {name files} {
    set root [file join $::scratch $name]
    file delete -force $root
    file mkdir $root
    foreach {path text} $files {
        set full [file join $root $path]
        file mkdir [file dirname $full]
        set handle [open $full w]
        puts -nonewline $handle [subst -nocommands -novariables $text]
        close $handle
    }
    return $root
}

# run the driver from a tree's root, returning its status and its FAIL lines
proc drive {root kit} {
    set start [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] $::driver $kit 2>@1} output]
    cd $start
    set lines [lsearch -all -inline -glob [split $output \n] "*FAIL*"]
    return [list $status {*}$lines]
}

test crosscheck_signoff-1.1 "an empty tree fails on both benches" -body {
    drive [tree empty {}] sky130
} -match glob -result {1 {crosscheck: FAIL: res on sky130: cannot read *} {crosscheck: FAIL: cdac on sky130: cannot read *}}

test crosscheck_signoff-1.2 "a bench log without its worst figure fails" -body {
    set root [tree no_worst {
        build/signoff/prims_sg13g2/spec/res/tt/command.log "t0_err_pct = 0.1\n"
        build/signoff/prims_sg13g2/spec/res/tt/cells.spice "* empty\n"
        build/sg13g2/fb.lah "string 3\n"
    }]
    lrange [drive $root sg13g2] 0 1
} -result {1 {crosscheck: FAIL: res on sg13g2: build/signoff/prims_sg13g2/spec/res/tt/command.log holds no tap_err_pct or no item figures}}

test crosscheck_signoff-1.3 "a log with figures but a netlist the cross-check cannot read fails" -body {
    set root [tree garbled {
        build/signoff/prims_sg13g2/spec/res/tt/command.log "t0_err_pct = 0.1\ntap_err_pct = 0.1\n"
        build/signoff/prims_sg13g2/spec/res/tt/cells.spice "* no subcircuit\n"
        build/sg13g2/fb.lah "string 3\n"
    }]
    lrange [drive $root sg13g2] 0 1
} -result {1 {crosscheck: FAIL: res on sg13g2 disagrees with its hand calculation, or could not run}}

test crosscheck_signoff-1.4 "a kit the driver does not know is refused" -body {
    catch {exec [info nameofexecutable] $driver nokit 2>@1} output
    set output
} -result {usage: crosscheck_signoff.tcl sky130|sg13g2
child process exited abnormally}

cleanupTests
